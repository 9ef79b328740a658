# Input match of the whole stage

**Seen.** The input match had been designed on a hand model (the spiral as 5.8 nH and 3.5 ohm, the pad and its wire, the termination), in which S11 at the IN pad stayed under -25 dB at f0. The input_match bench simulates the whole stage in its package at its operating point with no carrier, with the kit's full spiral model and the input stage's own load. `signoff sim signoff/pintail.toml input_match --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0` gives:

| corner | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| S11 at 1.95 GHz (dB) | -13.2 | -13.8 | -13.1 | -11.1 |
| worst S11 over 1.92-1.98 GHz (dB) | -12.5 | -13.0 | -12.6 | -10.8 |

The worst point is 1.98 GHz at every corner. At tt the pad sees 57 + j23 ohm at f0 and 57 + j25 ohm at 1.98 GHz, so the step-up is tuned below the band.

**Cause.** Not the input stage's bias. A copy of the deck with VDDA held at 0 V gave -13.5 dB at f0 at tt against -13.2 dB with VDDA up, so the input inverter's gain moves the match by only 0.3 dB. The rest of the difference lies in the passive path that the hand model simplified: the kit's spiral with its substrate branches, the coupling capacitor and the gate of the input inverter behind it, and the termination's return through the AGND wire. Which of these carries most of it has not been split yet.

**Fix.** None yet. The rows input_match_worst and input_match_f0 print S11 at every corner, the termination at its low end at ff_hot and ss_cold_rc_low and at its high end at ss_cold.
