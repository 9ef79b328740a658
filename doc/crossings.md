# Crossings of the corner ranges

Written by `make crossings` (report/crossings.py), which runs each bench once at each crossing with `signoff sim` and no mismatch samples. Cells simulated from their schematics: pa_decap, pa_tank. The other cells are simulated from their extraction.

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
| Pout (dBm) | at least 10 | 11.44 | 11.47 | 11.06 | 13.27 | 11.43 | 12.84 |
| drain efficiency (%) | at least 35 | 62.63 | 62.11 | 59.94 | 67.71 | 62.23 | 64.88 |
| switch gate fall (ps) | at most 60 | 43.43 | 37.52 | 45.34 | 26.6 | 43.6 | 30.95 |
| drain peak, whole run (V) | at most 5.5 | 4.246 | 4.333 | 4.069 | 5.332 | 4.256 | 5.107 |
| drain at turn-on (V) | printed | 0.87 | 0.8379 | 1.143 | 0.6701 | 0.7834 | 0.8453 |
| gate duty, whole stage (%) | printed | 56.63 | 54.04 | 57.31 | 51.61 | 55.95 | 52.01 |
| DC power (mW) | at most 65 at tt | 49.96 | 54.55 | 51.03 | 79.67 | 49.9 | 82.49 |
| PAE (%) | stretch, at least 30 | 25.91 | 23.88 | 23.03 | 25.36 | 25.86 | 22.1 |
| gate beyond the on-chip rails, whole run (V) | at most 0.1 at ff, -40 C | 0.1324 | 0.05984 | 0.07726 | 0.05221 | 0.1264 | 0.06763 |
| final inverter's VDS peak (V) | printed | 1.748 | 1.654 | 1.692 | 2.027 | 1.74 | 2.016 |
| final inverter's VGS peak (V) | printed | 1.706 | 1.686 | 1.694 | 2.076 | 1.707 | 2.068 |
| H2 at the port (dBc) | printed | -18.44 | -17.62 | -18.58 | -16.77 | -18.33 | -17.04 |
| H3 at the port (dBc) | printed | -37.95 | -38.23 | -38.32 | -35.98 | -37.55 | -36.46 |
| Pout with 0.5 mW available (dBm) | at least 10 | 11.36 | 11.42 | 11.01 | 13.25 | 11.2 | 12.82 |
| Pout from 1 mW to 0.5 mW available (dB) | at most 0.3 | 0.08117 | 0.04618 | 0.04581 | 0.0149 | 0.2287 | 0.02257 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1894 | 0.2129 | 0.1734 | 0.2645 | 0.1865 | 0.2412 |
| gate duty, driver bench (%) | 40 to 60 | 56.43 | 53.94 | 57.16 | 51.5 | 55.66 | 51.94 |
| idle VDRAIN current (mA) | at most 1 | 6.603e-06 | 3.798e-05 | 9.012e-06 | 7.204e-06 | 8.055e-06 | 4.1e-05 |
| idle drain peak (V) | at most 5.5 | 1.294 | 1.286 | 1.285 | 1.436 | 1.289 | 1.424 |
| drain peak, 5 ns VDDA fall (V) | at most 5.5 | 1.282 | 1.282 | 1.282 | 1.423 | 1.282 | 3.273 |
| VDRAIN current, 5 ns VDDA fall (mA) | at most 1 | 0.2361 | 0.2349 | 0.2212 | 0.2201 | 0.2408 | 10.92 |
| VDRV current at rest (mA) | printed | 0.007202 | 0.03518 | 0.0163 | 0.07087 | 0.006898 | 0.09892 |
| VDDA current at rest (mA) | printed | 0.03618 | 1.282 | 0.4093 | 2.506 | 0.03714 | 3.456 |
| drain peak, 10 ns VDDA fall with the carrier on (V) | at most 5.5 | 4.286 | 4.335 | 4.082 | 5.332 | 4.298 | 5.107 |
| VDRAIN current after that fall (mA) | at most 1 | 0.2759 | 0.2717 | 0.2009 | 0.251 | 0.3185 | 0.1029 |
| bias phase margin (deg) | at least 60 | 116.2 | 98.03 | 96.03 | not printed | 123.7 | 97.84 |
| bias start-up (ns) | at most 500 | 113.9 | 97.8 | 98.57 | not printed | 108.8 | 100.7 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.391 | 4.895 | 4.657 | 4.714 | 4.718 | 4.651 |
| drain peak into 25 ohm, 2:1 at 180 degrees (V) | printed | 4.947 | 4.98 | 4.638 | 6.127 | 4.961 | 5.836 |
| power into 25 ohm (dBm) | printed | 10.63 | 10.55 | 10.02 | 12.33 | 10.67 | 11.89 |
| worst S11 over 1.92-1.98 GHz (dB) | printed | -11.59 | -11.94 | -11.43 | -10.94 | -10.79 | -11.46 |
| bias offset (mV) | at least 15 | 31.78 | 25.51 | 26.7 | 27.15 | 34.76 | 29.48 |
| model against transistors (dB) | at most 1 | 0.04917 | 0.05373 | 0.1013 | 0.03158 | 0.06187 | 0.001743 |
| VDRAIN current, EN low (uA) | at most 10 | -0.003706 | 0.06739 | 0.01129 | 0.01044 | 0.006881 | 0.08995 |
| VDRV current, EN low (uA) | at most 10 | 0.05174 | 0.2641 | 0.0114 | -0.01834 | 0.04009 | 0.5256 |
| VDDA current, EN low (uA) | at most 10 | 0.4178 | 0.5811 | 0.4679 | 0.383 | 0.4904 | 0.8139 |
| Pout with EN low, 2 mW available (dBm) | at most -40 | -46.63 | -50.67 | -51.42 | -49.51 | -46.33 | -51.86 |
| ready time after EN rises (ns) | at most 1000 | 114.4 | 80 | 125.6 | 64.61 | 110.8 | 117.4 |
| Pout, enabled against enabled throughout (dB) | at most 0.1 | 0.0008739 | 0.001042 | 0.001105 | 0.0002358 | 0.0003278 | 0.0008691 |
| drain peak, enable then 10 ns VDDA fall (V) | at most 5.5 | 4.287 | 4.334 | 4.106 | 5.339 | 4.311 | 5.132 |
| VDRAIN current after that fall (mA) | at most 1 | 0.2772 | 0.2766 | 0.2088 | 0.2503 | 0.3189 | 0.1123 |
| drain peak, EN toggled at VDRAIN 0.3 V (V) | at most 5.5 | 1.404 | 1.315 | 1.486 | 1.336 | 1.449 | 1.35 |
| VDRAIN current 50 ns after EN falls (mA) | at most 1 | 0.3158 | 0.1043 | 0.07567 | 0.3114 | 0.4062 | 0.07671 |
| gate beyond its rails over the toggle (V) | at most 0.1 at ff | 0.1768 | 0.05536 | 0.1124 | 0.05049 | 0.1462 | 0.05718 |
| drain peak, carrier stopped at 90 degrees (V) | at most 5.5, pending | 8.706 | 4.364 | 4.456 | 5.332 | 8.113 | 5.144 |

failed: bias at fast_cold: unreadable figures (could not convert string to float: ' 3 triples every time-out); see build/crossings/fast_cold.bias/spec/bias/ff_hot_temp_-40.0/run.log')
