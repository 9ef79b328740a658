# Pout margin at the slow corners: attempts

**Seen.** The landed stage met the 10 dBm of row pout at every corner, but only on the C-only core at exactly 1 mW available: 10.45 dBm at ss_cold, 10.21 dBm at ss_cold_rc_low and 10.11 dBm at the ss, 85 C crossing. With 0.5 mW available the switch did not switch at ss_cold_rc_low (-63 dBm), and with the core's wire and contact resistance (`make rc`) Pout was 9.68 and 9.46 dBm at ss_cold and ss, 85 C. The DC power at tt was 63.6 mW against 65, 38.4 mW of it in the driver, so a stronger drive was not free.

**Cause.** Three things set the margin. The input inverter, biased below its trip for the idle case, saw too small a carrier at the bottom of the input range, so the gate duty collapsed there. The driver spent its power recharging the switch gate every cycle, which left no DC power for a lower load resistance. And the switch's on-time at ss was short of what the network, tuned with excess reactance, wants: Pout at ss rose by about 0.08 dB for every point of gate duty.

**Fix.** Kept, in the order they were found:

- an input step-up: the kit's 5.8 nH spiral from the pad into a 174 ohm termination with 0.67 pF, which matches 50 ohm and gives the input inverter 1.8 times the carrier;
- a gate tank: the same spiral from GATE to a bypassed node, which carries part of the gate charge from one half-cycle to the next (design note "Switch gate past its rails when the carrier starts, with the gate tank" for its bypass);
- the L match taken to 80 ohm at the resonator, so the series branch shows 90 + j26 ohm instead of 105 + j30;
- a 600 um final pull-up (from 700) and a 440 um low-Vt final pull-down (from 400 um of nfet_01v8);
- the first taper stage's nfet at 8 um (from 3), which lengthens the gate's high time to about 55% at ss.

The input stage's bias resistor then had to go to 560 ohm (design note "Switch on during a 5 ns VDDA fall, after the input step-up").

Each attempt below was judged on the top bench with the extracted core (C-only) at ss_cold, ss_cold_rc_low and ss, 85 C, on DC power at tt and on the drain peak at ff, -40 C. The runs were `signoff sim signoff/pintail.toml top --corner CORNER --samples 0` with `--at temp=85` or `--at temp=-40` for the crossings, on a copy of the stage whose tank, match and input values were deck parameters, so that `--at` could sweep them. The final row is the stage as committed. "RC proxy" is the same run with the merged core behind lumped resistors, one per device terminal, taken from the path resistances of design note "Pout and gate fall with wire and contact resistance". It ranks changes in minutes where a real RC run takes half an hour, and against the real RC runs it read 0.04 to 0.06 dB high and 1 ps slow.

| attempt | Pout ss_cold / rc_low / ss, 85 C (dBm) | DC power tt (mW) | gate fall ss_cold / ss, 85 C (ps) | drain peak ff, -40 C (V) | kept |
|---|---|---|---|---|---|
| landed stage | 10.45 / 10.21 / 10.11 | 63.6 | 46.9 / 53.9 | 5.36 | |
| 1. step-up (ideal 6.25 nH, Q 12, 200 ohm) and gate tank (ideal 5 nH, Q 12, 30 pF) | 10.77 / 10.80 / 10.30 | 58.3 | 48.5 / 51.1 | 5.39 | in part, as 5 |
| 2. match to 95, 90, 85, 80 ohm at the resonator, on 1 | ss, 85 C 10.30, 10.38, 10.46, 10.53 | 58.3, 59.0, 59.8, 60.6 | 49.0 / 51.6 at 80 ohm | 5.39, 5.38, 5.38, 5.38 | 80 ohm |
| 3. excess reactance 26 ohm (C0 0.40 pF) or 33 ohm (0.42 pF), on 2 | 11.05 / not run / 10.55, or 11.04 / not run / 10.50 | 60.6, 60.6 | 48.7 / 51.3, 49.4 / 52.0 | 5.30, 5.50 | 26 ohm |
| 4. DC feed 5.5 nH or 7 nH, on 2 | 11.23 / not run / 10.59, or 10.88 / not run / 10.45 | 63.6, 58.7 | 50.6 / 53.2, 47.8 / 50.3 | 5.85, 5.02 | no |
| 5. the kit's 5.8 nH spiral for both, 174 ohm termination, on 3 | 11.05 / 11.05 / 10.53 | 61.7 | 49.3 / 52.7 | 5.29 | yes |
| 6. resonator of 14 nH or 12 nH (C0 retuned), on 2 | ss, 85 C 10.62, 10.60 | 63.3, 63.7 (at 85 C) | 53.3, 53.6 at ss, 85 C | 5.42, 5.47 | no |
| 7. gate tank of 3, 4, 6, 8 nH (ideal, Q 12) on 2, or the kit's 9.9 nH spiral on 5 | ss, 85 C 10.46, 10.52, 10.53, 10.52, 10.48 | 57.9, 59.5, 61.4, 62.5, 64.2 | 55.4, 50.1, 48.7, 48.2, 51.8 at ss_cold | not run | no |
| 8. final pull-up 500 um or 900 um, on 5 | not run / not run / 10.24, or 11.23 / not run / 10.69 | 58.5, 64.1 | not run / 49.3, 52.4 / 55.5 | not run | no |
| 9. first taper nfet 4.5 um or 6 um, on 5 | 11.30 / not run / 10.85, or 11.42 / not run / 10.99 | 62.2, 62.7 | 49.8 / 52.9, 49.8 / 52.7 | not run | as 11 |
| 10. RC proxy, final pull-down 400, 480, 560 um of nfet_01v8, on 5 | RC ss_cold 10.54, 10.51, 10.47; RC ss, 85 C 10.09, 10.04, 9.99 | not run | RC 59.5 / 63.5, 56.2 / 59.3, 54.0 / 56.4 | not run | no |
| 11. pull-up 600 um, low-Vt pull-down 440 um, first taper nfet 8 um, damped tank bypass | 11.38 / 11.38 / 10.96 | 62.3 | 42.6 / 45.8 | 5.32 | yes |

With attempt 11, Pout with 0.5 mW available is within 0.1 dB of that with 1 mW at every corner, and the gate duty over mismatch stays within 49.2 to 55.9% against the 40 to 60% of row duty_mismatch. The DC power at tt, 62.3 mW, is above the 60 mW we aimed at: the 0.4 dB of the lower load resistance cost 2.4 mW of it, and the longer on-time 0.6 mW, and we kept both for the RC margin at ss, 85 C. The figures with the core's resistance are in doc/layout.md (`make rc`).
