# Load-pull bench lost its timestep at the line

**Seen.** The first runs of the loadpull bench at ff, -40 C stopped with "Timestep too small" at node xpkg.in_w at every phase of the load, before the carrier started. Each run stopped at three delays of its line, from 0.77 ns at 0 degrees (a half-wave line, 256 ps) to 0.19 ns at 270 degrees (64 ps), and at two delays at 315 degrees (0.064 ns). The runs were `signoff sim signoff/pintail.toml loadpull --corner ff_hot --samples 0`.

**Cause.** The lossless line (the T element) in front of the 100 ohm load. At 180 degrees the failure stayed at the same time with the AC run of the load taken out of the deck, and with the second copy of the load taken out too, so it belongs to the line in the stage's transient and not to the reflection check. The line cuts the transient's step at breakpoints of its own, which its rel and abs parameters control (both 1 by default). We did not trace further why the step collapsed while nothing on the port was moving yet.

**Fix.** Both copies of the line carry `rel=10 abs=10`, which makes the line set fewer breakpoints. The transient's step is still held to 2 ps. At 180 degrees the impedance that the run's own port voltage and current give is 25.000 ohm at f0, 100.00 ohm at 2f0 and 25.00 ohm at 3f0, the values of a quarter-wave line in front of 100 ohm, and all eight phases run through.
