# Drain overshoot when the carrier starts

**Seen.** With VDRAIN settled and the carrier starting within 20 ps, the first cycles drive the drain higher than the steady state. At ff_hot the whole-run peak was 5.58 V against 5.33 V settled (design load 110 ohm).

**Cause.** In the first on-time, Lfeed charges from zero while the series resonator holds no current yet, so at the first turn-off nearly all of Lfeed's current goes into the drain capacitance.

**Fix.** VDRAIN is an envelope supply, and it must rise only once the carrier, VDDA and VDRV are present. A late VDRV is an abrupt start too: in a review outside the repository, VDRV rising 1, 10 and 100 ns after a settled VDRAIN gave 6.09, 5.69 and 5.32 V at ff_hot. The top and band benches now bring VDRAIN up in 10 ns, starting 1 ns after the carrier, and take the peak over the whole run. The peak at ff_hot is then 5.35 V (a 5 ns ramp gave 5.48 V).
