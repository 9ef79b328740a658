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
| Pout (dBm) | at least 10 | 10.45 | 10.74 | 10.11 | 12.71 | 10.21 | 12.21 |
| drain efficiency (%) | at least 35 | 58.42 | 58.5 | 55.66 | 65.61 | 56.88 | 61.94 |
| switch gate fall (ps) | at most 60 | 46.86 | 51.47 | 53.92 | 29.83 | 46.98 | 40.65 |
| drain peak, whole run (V) | at most 5.5 | 4.214 | 4.329 | 4.055 | 5.364 | 4.181 | 5.088 |
| drain at turn-on (V) | printed | 0.7586 | 0.8003 | 0.889 | 0.7304 | 0.7994 | 0.8438 |
| gate duty, whole stage (%) | printed | 50.43 | 49.54 | 50.75 | 47.79 | 48.51 | 48.86 |
| DC power (mW) | at most 65 at tt | 49.6 | 54.31 | 50.58 | 78.43 | 48.51 | 82.15 |
| PAE (%) | stretch, at least 30 | 20.35 | 19.98 | 18.28 | 22.54 | 19.6 | 19.02 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1435 | 0.1869 | 0.1461 | 0.2525 | 0.09589 | 0.2361 |
| gate duty, driver bench (%) | 40 to 60 | 50.23 | 49.45 | 50.61 | 47.73 | 48.19 | 48.81 |
| idle VDRAIN current (mA) | at most 1 | 1.228e-05 | 5.996e-05 | 2.549e-05 | 1.099e-05 | 1.228e-05 | 6.014e-05 |
| idle drain peak (V) | at most 5.5 | 1.317 | 1.282 | 1.29 | 1.452 | 1.321 | 1.424 |
| drain peak, 5 ns VDDA fall (V) | at most 5.5 | 1.282 | 2.818 | 1.282 | 1.422 | 1.282 | 1.422 |
| VDRAIN current, 5 ns VDDA fall (mA) | at most 1 | 0.2216 | 10.3 | 0.2172 | 0.1975 | 0.2185 | 0.1686 |
| bias phase margin (deg) | at least 60 | 113 | 98.38 | 95.85 | 96.54 | 118.9 | 97.97 |
| bias start-up (ns) | at most 500 | 117.7 | 97.92 | 98.46 | 100.5 | 110.1 | 100.6 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.364 | 4.866 | 4.628 | 4.683 | 4.687 | 4.622 |
| bias offset (mV) | at least 15 | 30.57 | 25.34 | 26.41 | 27.39 | 33.23 | 29.35 |
| model against transistors (dB) | at most 1 | 0.21 | 0.175 | 0.1094 | 0.1602 | 0.2296 | 0.1701 |
