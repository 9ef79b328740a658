# Driver leakage with the stage off

**Seen.** With the input held low and every supply up, the blocks on VDRV drew at ff_hot 53 uA in pa_hold, 19 uA in the final inverter and 4.4 uA in the taper, against 10 uA for each rail with EN low. The final inverter's share is the off leakage of its 600 um pull-up: the kit's pfet_01v8 at L = 0.15 um leaks 44 nA/um at ff, 85 C and 1.98 V, against 0.15 nA/um at L = 0.18 um and 5.6 pA/um for pfet_01v8_hvt. These runs used a scratch deck of the blocks at rest outside the repository.

**Cause.** With the switch gate low, the pull-ups of the final inverter and of taper stages 2 and 4 are off with the whole rail across them, and the short pfet's threshold falls at ff and 85 C.

**Attempt.** The three off pull-ups (final inverter, taper stages 2 and 4) as pfet_01v8_hvt of the same size: the gate rise slowed to 59 to 79 ps, the duty fell to 31 to 46%, and Pout fell to 8.9 dBm at ff_hot and 7.8 dBm at ss_cold. Not kept.

**Fix.** A header, 6 mm of pfet_01v8_hvt in pa_enable_drv, cuts the taper, the final inverter and their decoupling off VDRV with EN low; it leaks 34 nA at ff_hot. It carries only the driver's mean current, since the decoupling sits behind it, and drops about 15 mV. Its gate is driven through 5.4 kohm, so the rail behind it comes up over some 30 ns rather than as a step from the wire. pa_hold's reference is switched off with EN low. With 4 mm the header cost 0.03 dB at ss, 85 C.
