# Wide DRV strips too close to the S/D straps

**Seen.** The first layout joined the DRV poly contacts of two neighbouring inverter slices with one m1 strip 4.2 um wide. Magic gave about 2,000 met1.3a and met1.3b errors along the ends of the S/D straps.

**Cause.** m1 wider than 3 um needs 0.28 um to other m1, and the poly contacts leave only 0.16 um between the DRV strip and the ends of the 5 um S/D straps.

**Fix.** Each slice has its own DRV strips, 0.94 um wide, at the top and at the bottom, each with its own via to the DRV bus.
