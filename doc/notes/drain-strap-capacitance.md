# Drain wiring capacitance of the switch straps

**Seen.** In the first extraction of pa_core, with the generator's m1 over the whole length of every S/D strip, DRAIN had 238 fF of wiring to PGND and 81 fF to GATE, against 40 fF of estimated drain routing in the schematic stage. With the devices' own 564 fF, the drain carried 883 fF, where the class-E shunt budget at 100 ohm is 559 fF. GATE had 454 fF of wiring against the 60 fF estimate, and the top bench at tt gave 66.06 mW of total DC power.

**Cause.** In a row of 7.5 um fingers at a 0.79 um pitch, each drain m1 strap faces two source m1 straps 0.56 um away over its whole length. An extraction of one four-finger device gave 0.70 fF for each such pair with m1, against 0.27 fF with li alone. Over 192 fingers the straps cost more than the buses.

**Fix.** The switch's drain straps cover only the upper half of their strips, where the DRAIN strip (m2 and m3, now 2 um instead of 3.1 um high) collects them, and the source straps only the lower half. DRAIN wiring fell to 104 fF to PGND and 75 fF to GATE. The li halves raise the switch's on-resistance in an RC extraction at ss_cold from 4.03 to 4.28 ohm. The same half straps on the final inverter took GATE down by a further 120 fF but made the RC gate fall at ss_cold 1.1 ps slower, so the inverter keeps full-length straps, since its resistance is in the gate-fall path.

The drain was then still 184 fF over the shunt budget (743 fF large-signal at tt, printed by the core_cap bench), and the devices alone filled it, so it could not be met by routing. The switch was narrowed to 1.2 mm instead (extracted-core-dc-power.md), which gives 621 fF.
