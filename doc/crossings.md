# Crossings of the corner ranges

Written by `make crossings` (benches/crossings.py), which runs each bench once at each crossing with `signoff sim` and no mismatch samples. Cells simulated from their schematics: pa_bias, pa_decap, pa_hold and 1 more, pa_input, pa_taper. The other cells are simulated from their extraction.

| crossing | conditions |
|---|---|
| slow_cold | ss, -40 C, 1.62 V, VDRAIN 1.28 V, R and C high |
| fast_hot_low | ff, 85 C, 1.62 V, VDRAIN 1.28 V, R and C low |
| slow_hot | ss, 85 C, 1.62 V, VDRAIN 1.28 V, R and C high |
| fast_cold | ff, -40 C, 1.98 V, VDRAIN 1.42 V, R and C low |
| slow_rc_low | ss, -40 C, 1.62 V, VDRAIN 1.28 V, R and C low |
| fast_rc_high | ff, 85 C, 1.98 V, VDRAIN 1.42 V, R and C high |

| figure | limit | slow_cold | fast_hot_low | slow_hot | fast_cold | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|---|
| Pout (dBm) | at least 10 | 11.38 | 11.44 | 10.95 | 13.25 | 11.37 | 12.82 |
| drain efficiency (%) | at least 35 | 61.54 | 61.31 | 58.45 | 67.15 | 61.32 | 64.13 |
| switch gate fall (ps) | at most 60 | 42.56 | 37.54 | 45.76 | 26.5 | 42.67 | 31.51 |
| drain peak, whole run (V) | at most 5.5 | 4.23 | 4.343 | 4.045 | 5.317 | 4.241 | 5.092 |
| drain at turn-on (V) | printed | 0.8861 | 0.86 | 1.077 | 0.7887 | 0.8344 | 0.9152 |
| gate duty, whole stage (%) | printed | 55.28 | 52.95 | 55.56 | 51.68 | 54.84 | 51.81 |
| DC power (mW) | at most 65 at tt | 48.2 | 53.42 | 49.25 | 78.02 | 48.22 | 81.1 |
| PAE (%) | stretch, at least 30 | 26.4 | 24.21 | 23.25 | 25.82 | 26.38 | 22.37 |
| gate beyond the on-chip rails, whole run (V) | at most 0.1 at ff, -40 C | 0.1262 | 0.04775 | 0.0634 | 0.04649 | 0.112 | 0.05691 |
| final inverter's VDS peak (V) | printed | 1.747 | 1.697 | 1.701 | 2.088 | 1.738 | 2.066 |
| final inverter's VGS peak (V) | printed | 1.75 | 1.751 | 1.74 | 2.146 | 1.755 | 2.127 |
| H2 at the port (dBc) | printed | -18.39 | -17.6 | -18.63 | -16.82 | -18.27 | -17.11 |
| H3 at the port (dBc) | printed | -36.82 | -37.5 | -37.58 | -36.22 | -36.63 | -36.25 |
| Pout with 0.5 mW available (dBm) | at least 10 | 11.31 | 11.4 | 10.91 | 13.24 | 11.25 | 12.8 |
| Pout from 1 mW to 0.5 mW available (dB) | at most 0.3 | 0.06319 | 0.0411 | 0.04023 | 0.01441 | 0.1235 | 0.02145 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1697 | 0.1976 | 0.167 | 0.2689 | 0.1666 | 0.2412 |
| gate duty, driver bench (%) | 40 to 60 | 55.19 | 52.82 | 55.45 | 51.24 | 54.71 | 51.72 |
| idle VDRAIN current (mA) | at most 1 | 2.984e-06 | 3.688e-05 | 7.725e-06 | 4.855e-06 | 4.458e-06 | 3.979e-05 |
| idle drain peak (V) | at most 5.5 | 1.286 | 1.282 | 1.283 | 1.426 | 1.285 | 1.423 |
| drain peak, 5 ns VDDA fall (V) | at most 5.5 | 1.282 | 2.975 | 1.282 | 1.422 | 1.282 | 3.643 |
| VDRAIN current, 5 ns VDDA fall (mA) | at most 1 | 0.225 | 11.68 | 0.2093 | 0.2006 | 0.224 | 15.35 |
| VDRV current at rest (mA) | printed | 0.005083 | 0.02828 | 0.01149 | 0.05184 | 0.005083 | 0.07656 |
| VDDA current at rest (mA) | printed | 0.04217 | 1.331 | 0.4487 | 2.334 | 0.0431 | 3.403 |
| drain peak, 10 ns VDDA fall with the carrier on (V) | at most 5.5 | 4.254 | 4.343 | 4.051 | 5.317 | 4.265 | 5.092 |
| VDRAIN current after that fall (mA) | at most 1 | 0.06585 | 0.08389 | 0.05233 | 0.07812 | 0.07865 | 0.0555 |
| bias phase margin (deg) | at least 60 | 113.3 | 98.4 | 95.85 | 96.57 | 120 | 97.99 |
| bias start-up (ns) | at most 500 | 116.5 | 97.91 | 98.42 | 100.5 | 109.5 | 100.7 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.402 | 4.908 | 4.67 | 4.725 | 4.73 | 4.663 |
| drain peak into 25 ohm, 2:1 at 180 degrees (V) | printed | 4.968 | 4.999 | 4.646 | 6.115 | 4.984 | 5.827 |
| power into 25 ohm (dBm) | printed | 10.65 | 10.58 | 10.02 | 12.32 | 10.69 | 11.88 |
| worst S11 over 1.92-1.98 GHz (dB) | printed | -12.98 | -12.4 | -12.85 | -11.2 | -10.76 | -13.78 |
| bias offset (mV) | at least 15 | 30.57 | 25.34 | 26.41 | 27.39 | 33.23 | 29.35 |
| model against transistors (dB) | at most 1 | 0.1301 | 0.09758 | 0.1684 | 0.007763 | 0.1452 | 0.0395 |
