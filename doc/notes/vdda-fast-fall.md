# Switch on during a fast VDDA fall

**Seen.** With VDRV and VDRAIN up and no carrier, VDDA falling to 0 V in 3 to 15 ns turned the switch on for about 5 ns at tt, drawing 110-127 mA, and at turn-off the drain flew to 12.2-12.4 V (14.0 V at ff_hot with a 3 ns fall). A 20 ns fall at tt and falls of 15 ns or more at ff_hot were safe, and ss_cold was safe down to 3 ns. These runs were made in a review outside the repository.

**Cause.** The gate input GIN follows BIAS through RB (about 1.4 kohm) while CC (1 pF) holds it to the grounded input, and BIAS follows only about 0.4 of a VDDA step against 0.47 for the trip point. During a fall both lags leave GIN above the falling trip, which is the switch-on side since the stage has eight inversions.

**Fix.** The supply sequence in the README forbids it: VDRAIN falls before VDDA or VDRV goes away, and while VDRAIN is up neither may move faster than 0.02 V/ns. The idle bench covers ramps of 100 ns in every order, rising and falling. A circuit hold that keeps the taper input low while VDDA falls (in the VDRV domain) would remove the rule. It is not built yet and is listed in signoff/pending, because a capacitor from GIN to VDDA large enough to track the trip (about 0.9 pF) would halve the carrier at GIN, which ss_cold cannot afford.
