# Model against the transistors

Written by `make model` (model/compare.py). At tt, ss_cold and ff_hot the model bench runs once at the corner's VDRAIN, which gives the model its switch, VDRAIN decoupling and gate waveform, and the top bench runs at VDRAIN 0.3, 0.8 and 1.35 V with pa_core extracted. The model then runs at those three points, and at 12 points from 0.3 to 1.42 V for the parabola. The error is the model's Pout less the transistors'. Drain efficiency above 100% at low VDRAIN is real: the gate edges push charge into the drain, and that power is drawn from VDRV, not VDRAIN.

| corner | VDRAIN (V) | model Pout (dBm) | model eff. (%) | stage Pout (dBm) | stage eff. (%) | error (dB) |
|---|---|---|---|---|---|---|
| tt | 0.3 | 1.042 | 269.91 | 0.923 | 176.18 | 0.119 |
| tt | 0.8 | 7.02 | 72.57 | 7.238 | 69.99 | -0.218 |
| tt | 1.35 | 11.482 | 62.2 | 11.645 | 61.78 | -0.163 |
| ss_cold | 0.3 | 1.004 | 374.61 | 0.696 | 212.19 | 0.308 |
| ss_cold | 0.8 | 6.323 | 68.32 | 6.662 | 67.31 | -0.338 |
| ss_cold | 1.35 | 10.768 | 58.3 | 10.958 | 58.09 | -0.19 |
| ff_hot | 0.3 | 0.725 | 223.6 | 0.856 | 161.6 | -0.131 |
| ff_hot | 0.8 | 7.106 | 71.15 | 7.37 | 69.91 | -0.265 |
| ff_hot | 1.35 | 11.62 | 62.15 | 11.808 | 62.34 | -0.188 |

Parabola fit of the model, y = a0 + a1 VDRAIN + a2 VDRAIN^2, over the fine grid:

| corner | quantity | a0 | a1 (per V) | a2 (per V^2) | worst residual |
|---|---|---|---|---|---|
| tt | pout_mw | 1.1105 | -1.9234 | 8.5301 | 0.0301 |
| tt | eff_pct | 374.44 | -612.49 | 286.8 | 53.4 |
| ss_cold | pout_mw | 1.1699 | -1.9599 | 7.3583 | 0.0466 |
| ss_cold | eff_pct | 519.04 | -928.47 | 442.42 | 94.3 |
| ff_hot | pout_mw | 0.94733 | -1.7725 | 8.7592 | 0.0223 |
| ff_hot | eff_pct | 306.45 | -475.33 | 221.41 | 39.8 |

Switch tables from the model bench:

- tt: on-resistance 3.28 ohm, drain capacitance 735 fF at 0 V and 583 fF at 5 V, gate edge charge 863 fF of the gate swing
- ss_cold: on-resistance 3.41 ohm, drain capacitance 736 fF at 0 V and 582 fF at 5 V, gate edge charge 753 fF of the gate swing
- ff_hot: on-resistance 3.23 ohm, drain capacitance 747 fF at 0 V and 585 fF at 5 V, gate edge charge 938 fF of the gate swing

Misses of the 1 dB agreement: none.
