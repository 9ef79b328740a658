# Crossings of the corner ranges

Written by `make crossings` (benches/crossings.py), which runs each bench once at each crossing with `signoff sim` and no mismatch samples. Cells simulated from their schematics: pa_bias, pa_decap, pa_input, pa_taper. The other cells are simulated from their extraction.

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
| Pout (dBm) | at least 10 | 10.52 | 10.76 | 10.13 | 12.73 | 10.3 | 12.22 |
| drain efficiency (%) | at least 35 | 58.69 | 58.54 | 55.72 | 65.64 | 57.21 | 61.94 |
| switch gate fall (ps) | at most 60 | 46.85 | 51.47 | 53.89 | 29.82 | 47.05 | 40.63 |
| drain peak, whole run (V) | at most 5.5 | 4.236 | 4.343 | 4.07 | 5.38 | 4.207 | 5.103 |
| drain at turn-on (V) | printed | 0.7473 | 0.7937 | 0.8852 | 0.7144 | 0.7772 | 0.8357 |
| gate duty, whole stage (%) | printed | 50.92 | 49.81 | 51.01 | 48.09 | 49.01 | 49.08 |
| DC power (mW) | at most 65 at tt | 49.89 | 54.39 | 50.68 | 78.4 | 48.83 | 82.12 |
| PAE (%) | stretch, at least 30 | 20.57 | 20.07 | 18.38 | 22.64 | 19.89 | 19.1 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1418 | 0.1908 | 0.1447 | 0.2583 | 0.09464 | 0.2383 |
| gate duty, driver bench (%) | 40 to 60 | 50.73 | 49.72 | 50.87 | 48.03 | 48.68 | 49.05 |
| idle VDRAIN current (mA) | at most 1 | 1.228e-05 | 5.997e-05 | 2.549e-05 | 1.097e-05 | 1.228e-05 | 6.015e-05 |
| idle drain peak (V) | at most 5.5 | 1.372 | 1.282 | 1.289 | 1.492 | 1.371 | 1.424 |
| bias phase margin (deg) | at least 60 | 113 | 98.38 | 95.85 | 96.55 | 118.9 | 97.97 |
| bias start-up (ns) | at most 500 | 117.7 | 97.92 | 98.46 | 100.5 | 110.1 | 100.6 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.366 | 4.867 | 4.629 | 4.685 | 4.689 | 4.624 |
| bias offset (mV) | at least 15 | 30.57 | 25.34 | 26.41 | 27.39 | 33.23 | 29.35 |
