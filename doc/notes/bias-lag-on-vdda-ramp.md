# Switch on during a VDDA ramp

**Seen.** With VDRV and VDRAIN up and no carrier, a 100 ns VDDA ramp let the gate input lag below the trip, so the gate went high and the switch drew 131 mA. At turn-off the drain flew to 11.7-12.2 V at tt.

**Cause.** BIAS was decoupled 1 pF to VDDA and 1 pF to AGND, meant to follow half of the ramp as the trip does. The coupling capacitor CC, reached through RB, also loads BIAS on the AGND side, so BIAS followed only about a third of the ramp, and the replica was too weak below about 1.2 V to catch up.

**Fix.** BIAS has 1 pF to VDDA only, and the replica node has 0.5 pF to AGND. BIAS now follows about 0.4 of a VDDA ramp against 0.47 for the trip, which with the reversed rest polarity (see input-stage-rest-level.md) errs to the switch-off side. The idle bench holds the drain below 1.43 V in every supply order, rising and falling, at every corner.
