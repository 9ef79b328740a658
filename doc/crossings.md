# Crossings of the corner ranges

Written by `make crossings` (benches/crossings.py), which runs each bench once at each crossing with `signoff sim` and no mismatch samples. Cells simulated from their schematics: pa_bias, pa_decap, pa_hold, pa_input, pa_taper. The other cells are simulated from their extraction.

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
| Pout (dBm) | at least 10 | 10.46 | 10.74 | 10.11 | 12.72 | 10.22 | 12.21 |
| drain efficiency (%) | at least 35 | 58.31 | 58.39 | 55.55 | 65.53 | 56.77 | 61.84 |
| switch gate fall (ps) | at most 60 | 46.89 | 51.55 | 53.97 | 29.82 | 47.02 | 40.68 |
| drain peak, whole run (V) | at most 5.5 | 4.224 | 4.34 | 4.065 | 5.379 | 4.19 | 5.101 |
| drain at turn-on (V) | printed | 0.7564 | 0.798 | 0.8863 | 0.7281 | 0.7998 | 0.8401 |
| gate duty, whole stage (%) | printed | 50.45 | 49.55 | 50.76 | 47.79 | 48.53 | 48.87 |
| DC power (mW) | at most 65 at tt | 49.62 | 54.33 | 50.59 | 78.47 | 48.52 | 82.18 |
| PAE (%) | stretch, at least 30 | 20.37 | 20 | 18.29 | 22.58 | 19.61 | 19.05 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1412 | 0.1853 | 0.1445 | 0.251 | 0.09297 | 0.235 |
| gate duty, driver bench (%) | 40 to 60 | 50.25 | 49.46 | 50.63 | 47.74 | 48.21 | 48.83 |
| idle VDRAIN current (mA) | at most 1 | 1.228e-05 | 5.996e-05 | 2.548e-05 | 1.098e-05 | 1.228e-05 | 6.015e-05 |
| idle drain peak (V) | at most 5.5 | 1.317 | 1.283 | 1.29 | 1.447 | 1.329 | 1.425 |
| bias phase margin (deg) | at least 60 | 113 | 98.38 | 95.85 | 96.54 | 118.9 | 97.97 |
| bias start-up (ns) | at most 500 | 117.7 | 97.92 | 98.46 | 100.5 | 110.1 | 100.6 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.365 | 4.866 | 4.628 | 4.684 | 4.688 | 4.623 |
| bias offset (mV) | at least 15 | 30.57 | 25.34 | 26.41 | 27.39 | 33.23 | 29.35 |
| model against transistors (dB) | at most 1 | 0.2105 | 0.1759 | 0.1096 | 0.1607 | 0.2303 | 0.1711 |
