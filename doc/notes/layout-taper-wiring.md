# Taper wiring on the slow inner nodes

**Seen.** The first drawn pa_taper gave no DRV rise time at ss_cold in the taper bench. With IN a 50% square wave at f0 and 1.6 pF on OUT, OUT peaked at 1.38 V and never reached the 1.458 V that marks 90%. The delay from IN falling to OUT rising through 50% was 401 ps, against 343 ps on the schematic. The extraction had 13.7 fF of wiring on N1, 18.5 fF on N2, 41 fF on N3 and 28 fF on N1S.

**Cause.** The taper skews every stage so that DRV's high time is short, and at ss_cold it is about a third of the period even on the schematic. Wiring that slows the rising path shortens that pulse further, until OUT turns round before it is fully up. The small early stages suffer most: the 13.7 fF on N1 came to a third of that node's device load, and taking it out alone gave back 35 ps. Three things put it there. The IN column stood first, so N1 ran in m2 across the whole EN column to reach the next stage. The m1 straps covered every S/D strip end to end, so each drain strap faced its two source straps over the full finger. One drain plate covered both rows, so its m2 lay over the next gate's m1 channel between them, and the stage's gain doubled that coupling on its input.

**Fix.** The EN column (MPE, MNE) comes first, and MPE's drain reaches N1 over a 1.5 um m2 jumper. The devices up to the third stage have m1 only on the half of each strip that carries its via, so drain and source m1 no longer face each other. The last two stages keep full straps, since their resistance is in the DRV edge. Each device has its own drain plate over its inner half, and the plates meet at the next column's gate bar. The m1 strips over the outer gate contacts are 0.4 um instead of 0.94 um wide. N1 fell to 7.8 fF, N2 to 13 fF, N3 to 29 fF and N1S to 15 fF. At ss_cold the delay is now 378 ps, OUT peaks at 1.53 V and its rise is 110 ps, against 112 ps on the schematic. The half straps alone took 12 fF off N1 to N3 and N1S and gave back 8 ps.
