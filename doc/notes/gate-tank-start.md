# Switch gate past its rails when the carrier starts, with the gate tank

**Seen.** The gate tank (the kit's 5.8 nH spiral from GATE to GMEAN) holds GATE within 22 to 31 mV of its on-chip rails once the stage has settled, where the stage without it was 81 mV above VDRV at ff, -40 C. With GMEAN bypassed by 30 pF alone, the first cycles after the carrier starts took GATE 116 mV below PGND at ff, -40 C. With 5 or 10 pF alone, GATE went 104 to 108 mV above the on-chip VDRV in the second cycle instead. Row gate_overshoot holds the whole run, carrier start included, to 100 mV.

**Cause.** With no carrier, GATE rests at PGND and the spiral holds GMEAN there too, so GMEAN must charge to the gate's mean (about 0.9 V) when the carrier starts. Until it does, the spiral's current is one-sided: the first high half-cycle builds up about 87 mA (1.98 V for 256 ps across 5.8 nH) against about 18 mA peak once settled, and in the low half-cycle it pulls GATE below PGND through the pull-down's on-resistance. A small bypass charges within a cycle but rings past the mean with the spiral (0.7 to 0.9 GHz, Q about 7), and then pushes current into GATE while the pull-up holds it at VDRV.

**Fix.** GMEAN has a 5.4 pF local MIM and a 9 pF bulk behind 30 ohm, about the spiral's impedance against the bypass, in pa_tank. The bulk damps the ring and barely loads the tank at f0. At ff, -40 C the whole run then stays within 48 mV above VDRV and 40 mV below PGND (29 and 27 mV settled). The DC power at tt grows by 0.5 mW against the undamped bypass. Runs: `signoff sim signoff/pintail.toml top --corner ff_hot --at temp=-40 --samples 0` on a copy of the stage with the bypass values as deck parameters, then on the stage as committed.
