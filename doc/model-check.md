# Model against the transistors

Written by `make model` (model/compare.py). At tt, ss_cold and ff_hot the model bench runs once at the corner's VDRAIN, which gives the model its switch, VDRAIN decoupling and gate waveform, and the top bench runs at VDRAIN 0.3, 0.5, 0.8, 1.1, 1.35 V with pa_core extracted. The model then runs at those points, and at 23 points from 0.3 to 1.42 V for the fits. The errors are the model's figures less the transistors'. The phase is that of the output's 1.95 GHz component over the last 10 cycles, relative to its phase at the corner's VDRAIN (tt 1.35 V, ss_cold 1.28 V, ff_hot 1.42 V), positive when the output leads. Drain efficiency above 100% at low VDRAIN is real, because the gate edges push charge into the drain and that power is drawn from VDRV, not VDRAIN.

| corner | VDRAIN (V) | model Pout (dBm) | model eff. (%) | stage Pout (dBm) | stage eff. (%) | Pout error (dB) | eff. error (points) |
|---|---|---|---|---|---|---|---|
| tt | 0.3 | 1.619 | 168.38 | 1.626 | 168.99 | -0.007 | -0.61 |
| tt | 0.5 | 4.54 | 95.87 | 4.462 | 94.56 | 0.078 | 1.31 |
| tt | 0.8 | 7.925 | 72.77 | 7.913 | 72.57 | 0.012 | 0.21 |
| tt | 1.1 | 10.527 | 66.3 | 10.508 | 66.05 | 0.019 | 0.25 |
| tt | 1.35 | 12.285 | 64.14 | 12.227 | 63.46 | 0.058 | 0.68 |
| ss_cold | 0.3 | 1.601 | 187.86 | 1.531 | 198.2 | 0.071 | -10.34 |
| ss_cold | 0.5 | 4.066 | 92.31 | 4.207 | 97.91 | -0.141 | -5.6 |
| ss_cold | 0.8 | 7.499 | 69.23 | 7.57 | 71.35 | -0.071 | -2.12 |
| ss_cold | 1.1 | 10.194 | 63.88 | 10.13 | 63.87 | 0.064 | 0.01 |
| ss_cold | 1.35 | 11.964 | 61.86 | 11.812 | 60.82 | 0.152 | 1.03 |
| ff_hot | 0.3 | 1.387 | 155.3 | 1.675 | 162.83 | -0.289 | -7.53 |
| ff_hot | 0.5 | 4.573 | 94.41 | 4.601 | 94.7 | -0.028 | -0.3 |
| ff_hot | 0.8 | 8.104 | 74.3 | 8.078 | 73.6 | 0.026 | 0.69 |
| ff_hot | 1.1 | 10.715 | 67.94 | 10.684 | 67.26 | 0.031 | 0.68 |
| ff_hot | 1.35 | 12.45 | 65.43 | 12.412 | 64.73 | 0.038 | 0.7 |

VDRAIN current and output phase at the same points:

| corner | VDRAIN (V) | model current (mA) | stage current (mA) | current error (%) | model phase (deg) | stage phase (deg) | phase error (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.3 | 2.874 | 2.868 | 0.19 | -46.6 | -48.4 | 1.81 |
| tt | 0.5 | 5.934 | 5.909 | 0.43 | -29.92 | -29.55 | -0.36 |
| tt | 0.8 | 10.653 | 10.653 | -0.01 | -14.33 | -14.07 | -0.27 |
| tt | 1.1 | 15.48 | 15.473 | 0.05 | -5.03 | -5.14 | 0.11 |
| tt | 1.35 | 19.546 | 19.493 | 0.27 | 0.0 | 0.0 | 0.0 |
| ss_cold | 0.3 | 2.566 | 2.393 | 7.23 | -52.81 | -48.19 | -4.62 |
| ss_cold | 0.5 | 5.526 | 5.381 | 2.69 | -31.61 | -28.93 | -2.67 |
| ss_cold | 0.8 | 10.151 | 10.012 | 1.39 | -13.61 | -12.79 | -0.82 |
| ss_cold | 1.1 | 14.883 | 14.665 | 1.49 | -3.96 | -3.72 | -0.24 |
| ss_cold | 1.35 | 18.824 | 18.484 | 1.84 | 1.31 | 1.24 | 0.08 |
| ff_hot | 0.3 | 2.954 | 3.011 | -1.89 | -42.4 | -46.75 | 4.35 |
| ff_hot | 0.5 | 6.072 | 6.093 | -0.34 | -27.14 | -28.73 | 1.59 |
| ff_hot | 0.8 | 10.873 | 10.909 | -0.33 | -13.97 | -14.03 | 0.06 |
| ff_hot | 1.1 | 15.774 | 15.821 | -0.3 | -5.92 | -5.76 | -0.16 |
| ff_hot | 1.35 | 19.902 | 19.939 | -0.19 | -1.12 | -1.09 | -0.03 |

Parabola fits of the model, y = a0 + a1 VDRAIN + a2 VDRAIN^2, over the fine grid. Pout is in mW and the VDRAIN current in mA. The efficiency is not fitted but taken as Pout / (VDRAIN I) from the two parabolas.

| corner | quantity | a0 | a1 (per V) | a2 (per V^2) | worst residual |
|---|---|---|---|---|---|
| tt | pout_mw | 1.0218 | -1.2352 | 9.6312 | 0.0664 |
| tt | idrain_ma | -1.6971 | 15.01 | 0.54085 | 0.0203 |
| ss_cold | pout_mw | 1.1864 | -2.0043 | 9.4639 | 0.0482 |
| ss_cold | idrain_ma | -1.9494 | 14.755 | 0.47617 | 0.0456 |
| ff_hot | pout_mw | 0.67981 | -0.46412 | 9.6134 | 0.0297 |
| ff_hot | idrain_ma | -1.7082 | 15.323 | 0.51003 | 0.0192 |

Worst error of that efficiency against the model's own, over the fine grid:

| corner | efficiency error (points) |
|---|---|
| tt | 8.9 |
| ss_cold | 2.2 |
| ff_hot | 4.39 |

Switch tables from the model bench (edge charges per volt of gate swing, drain held at 0 V and 1 V):

- tt: on-resistance 3.28 ohm, drain capacitance 737 fF at 0 V and 586 fF at 5 V, either edge 871 fF at 0 V, and at 1 V the rising edge 547 fF and the falling edge 632 fF
- ss_cold: on-resistance 3.41 ohm, drain capacitance 739 fF at 0 V and 584 fF at 5 V, either edge 766 fF at 0 V, and at 1 V the rising edge 490 fF and the falling edge 567 fF
- ff_hot: on-resistance 3.23 ohm, drain capacitance 750 fF at 0 V and 587 fF at 5 V, either edge 943 fF at 0 V, and at 1 V the rising edge 603 fF and the falling edge 681 fF

Misses of the 1 dB Pout agreement and of the 10% VDRAIN current agreement at 0.3 V:

- none
