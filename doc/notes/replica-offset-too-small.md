# Replica offset far smaller than planned

**Seen.** The replica skewed by width (Wp 15 against 12 um) set BIAS only about 11 mV above the input inverter's trip at tt, with 4.7 mV of mismatch sigma, and the offset moved with the corner (5 mV at ss_cold, 30 mV at ff_hot).

**Cause.** The replica's fingers differed from the input inverter's, and an offset set by a width ratio scales with the gate overdrive, which changes across corners.

**Fix.** The replica is now an exact copy of the first input inverter (12/24 um in 6 um fingers), and the offset comes from a resistor pair: about 9 uA through RX (about 2.6 kohm) sets BIAS 28-35 mV below the trip over the corners. Over 30 mismatch samples of a DC deck the offset was 28.8 mV mean with 3.65 mV sigma, about 7.9 sigma. That deck was run once and is not kept.
