# Model against the transistors

Written by `make model` (model/compare.py). At tt, ss_cold and ff_hot the model bench runs once at the corner's VDRAIN, which gives the model its switch, VDRAIN decoupling and gate waveform, and the top bench runs at VDRAIN 0.3, 0.8 and 1.35 V with pa_core extracted. The model then runs at those three points, and at 12 points from 0.3 to 1.42 V for the parabola. The errors are the model's figures less the transistors'. Drain efficiency above 100% at low VDRAIN is real: the gate edges push charge into the drain, and that power is drawn from VDRV, not VDRAIN.

| corner | VDRAIN (V) | model Pout (dBm) | model eff. (%) | stage Pout (dBm) | stage eff. (%) | Pout error (dB) | eff. error (points) |
|---|---|---|---|---|---|---|---|
| tt | 0.3 | 1.018 | 266.01 | 0.902 | 174.73 | 0.116 | 91.28 |
| tt | 0.8 | 6.999 | 72.37 | 7.22 | 69.86 | -0.22 | 2.52 |
| tt | 1.35 | 11.458 | 62.14 | 11.624 | 61.74 | -0.166 | 0.4 |
| ss_cold | 0.3 | 0.939 | 355.48 | 0.628 | 205.09 | 0.311 | 150.39 |
| ss_cold | 0.8 | 6.272 | 67.78 | 6.607 | 66.83 | -0.336 | 0.96 |
| ss_cold | 1.35 | 10.695 | 57.99 | 10.891 | 57.83 | -0.196 | 0.17 |
| ff_hot | 0.3 | 0.709 | 221.87 | 0.842 | 160.82 | -0.133 | 61.05 |
| ff_hot | 0.8 | 7.091 | 71.07 | 7.357 | 69.85 | -0.266 | 1.22 |
| ff_hot | 1.35 | 11.603 | 62.14 | 11.793 | 62.34 | -0.19 | -0.2 |

Parabola fit of the model, y = a0 + a1 VDRAIN + a2 VDRAIN^2, over the fine grid:

| corner | quantity | a0 | a1 (per V) | a2 (per V^2) | worst residual |
|---|---|---|---|---|---|
| tt | pout_mw | 1.0954 | -1.8825 | 8.4655 | 0.0283 |
| tt | eff_pct | 368.84 | -601.33 | 281.48 | 52.2 |
| ss_cold | pout_mw | 1.1094 | -1.7769 | 7.1474 | 0.0521 |
| ss_cold | eff_pct | 492.66 | -874.13 | 415.98 | 87.6 |
| ff_hot | pout_mw | 0.93858 | -1.747 | 8.7139 | 0.0213 |
| ff_hot | eff_pct | 303.93 | -470.32 | 219.03 | 39.3 |

Switch tables from the model bench:

- tt: on-resistance 3.28 ohm, drain capacitance 737 fF at 0 V and 586 fF at 5 V, gate edge charge 864 fF of the gate swing
- ss_cold: on-resistance 3.41 ohm, drain capacitance 739 fF at 0 V and 584 fF at 5 V, gate edge charge 753 fF of the gate swing
- ff_hot: on-resistance 3.23 ohm, drain capacitance 749 fF at 0 V and 587 fF at 5 V, gate edge charge 938 fF of the gate swing

Misses of the 1 dB agreement: none.
