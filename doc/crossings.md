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
| Pout (dBm) | at least 10 | 11.41 | 11.44 | 11.02 | 13.23 | 11.4 | 12.8 |
| drain efficiency (%) | at least 35 | 62.01 | 61.46 | 59.05 | 67.03 | 61.64 | 64.07 |
| switch gate fall (ps) | at most 60 | 43.23 | 38 | 45.99 | 26.45 | 43.4 | 31.41 |
| drain peak, whole run (V) | at most 5.5 | 4.213 | 4.306 | 4.034 | 5.307 | 4.222 | 5.076 |
| drain at turn-on (V) | printed | 0.9909 | 0.9153 | 1.24 | 0.7832 | 0.9114 | 0.9209 |
| gate duty, whole stage (%) | printed | 57.07 | 54.33 | 57.66 | 51.85 | 56.45 | 52.17 |
| DC power (mW) | at most 65 at tt | 49.8 | 54.52 | 51.02 | 79.67 | 49.74 | 82.67 |
| PAE (%) | stretch, at least 30 | 25.78 | 23.7 | 22.84 | 25.18 | 25.73 | 21.86 |
| gate beyond the on-chip rails, whole run (V) | at most 0.1 at ff, -40 C | 0.1315 | 0.04758 | 0.06917 | 0.05072 | 0.1242 | 0.05697 |
| final inverter's VDS peak (V) | printed | 1.748 | 1.653 | 1.688 | 2.026 | 1.74 | 2.017 |
| final inverter's VGS peak (V) | printed | 1.705 | 1.686 | 1.691 | 2.076 | 1.706 | 2.068 |
| H2 at the port (dBc) | printed | -18.62 | -17.73 | -18.73 | -16.86 | -18.52 | -17.14 |
| H3 at the port (dBc) | printed | -38 | -38.42 | -38.49 | -36.02 | -37.6 | -36.5 |
| Pout with 0.5 mW available (dBm) | at least 10 | 11.33 | 11.39 | 10.97 | 13.22 | 11.18 | 12.78 |
| Pout from 1 mW to 0.5 mW available (dB) | at most 0.3 | 0.08423 | 0.04909 | 0.04839 | 0.01804 | 0.2231 | 0.02539 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.192 | 0.2133 | 0.1731 | 0.2679 | 0.1904 | 0.2417 |
| gate duty, driver bench (%) | 40 to 60 | 56.87 | 54.23 | 57.52 | 51.74 | 56.16 | 52.1 |
| idle VDRAIN current (mA) | at most 1 | 4.608e-06 | 3.688e-05 | 7.771e-06 | 5.999e-06 | 6.616e-06 | 3.979e-05 |
| idle drain peak (V) | at most 5.5 | 1.295 | 1.285 | 1.285 | 1.432 | 1.291 | 1.427 |
| drain peak, 5 ns VDDA fall (V) | at most 5.5 | 1.282 | 1.282 | 1.282 | 1.422 | 1.282 | 1.544 |
| VDRAIN current, 5 ns VDDA fall (mA) | at most 1 | 0.2358 | 0.2313 | 0.2213 | 0.2213 | 0.2405 | 2.547 |
| VDRV current at rest (mA) | printed | 0.007214 | 0.03494 | 0.01632 | 0.07076 | 0.006911 | 0.0984 |
| VDDA current at rest (mA) | printed | 0.03744 | 1.268 | 0.4162 | 2.483 | 0.03839 | 3.436 |
| drain peak, 10 ns VDDA fall with the carrier on (V) | at most 5.5 | 4.255 | 4.306 | 4.047 | 5.307 | 4.266 | 5.076 |
| VDRAIN current after that fall (mA) | at most 1 | 0.1004 | 0.1236 | 0.07853 | 0.1172 | 0.1152 | 0.06585 |
| bias phase margin (deg) | at least 60 | 115.5 | 98.15 | 96.07 | 96.63 | 122.8 | 97.86 |
| bias start-up (ns) | at most 500 | 113.5 | 97.8 | 98.54 | 100.6 | 108.6 | 100.7 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.395 | 4.896 | 4.662 | 4.716 | 4.723 | 4.653 |
| drain peak into 25 ohm, 2:1 at 180 degrees (V) | printed | 4.91 | 4.954 | 4.602 | 6.107 | 4.924 | 5.81 |
| power into 25 ohm (dBm) | printed | 10.56 | 10.51 | 9.969 | 12.3 | 10.6 | 11.86 |
| worst S11 over 1.92-1.98 GHz (dB) | printed | -11.58 | -11.93 | -11.42 | -10.94 | -10.79 | -11.46 |
| bias offset (mV) | at least 15 | 31.47 | 25.55 | 26.66 | 27.18 | 34.34 | 29.51 |
| model against transistors (dB) | at most 1 | 0.1258 | 0.09856 | 0.1614 | 0.009344 | 0.1429 | 0.04168 |
| VDRAIN current, EN low (uA) | at most 10 | 0.0001248 | 0.06286 | 0.009019 | 0.0006623 | 0.0007155 | 0.08458 |
| VDRV current, EN low (uA) | at most 10 | -0.003049 | 0.2581 | 0.007168 | -0.0003956 | -0.002154 | 0.5211 |
| VDDA current, EN low (uA) | at most 10 | 0.496 | 0.581 | 0.4822 | 0.4336 | 0.5438 | 0.8065 |
| Pout with EN low, 2 mW available (dBm) | at most -40 | -53.31 | -52 | -53.09 | -51.67 | -52.48 | -53.08 |
| ready time after EN rises (ns) | at most 1000 | 114.4 | 80 | 125.6 | 64.61 | 110.8 | 117.4 |
| Pout, enabled against enabled throughout (dB) | at most 0.1 | 0.0008205 | 0.001036 | 0.0009848 | 0.0002461 | 0.0003167 | 0.0008532 |
| drain peak, enable then 10 ns VDDA fall (V) | at most 5.5 | 4.253 | 4.306 | 4.07 | 5.313 | 4.278 | 5.101 |
| VDRAIN current after that fall (mA) | at most 1 | 0.1004 | 0.1235 | 0.07913 | 0.1172 | 0.1153 | 0.06763 |
| drain peak, EN toggled at VDRAIN 0.3 V (V) | at most 5.5 | 1.37 | 1.3 | 1.42 | 1.33 | 1.416 | 1.341 |
| VDRAIN current 50 ns after EN falls (mA) | at most 1 | 0.1275 | 0.124 | 0.09 | 0.1679 | 0.1571 | 0.07841 |
| gate beyond its rails over the toggle (V) | at most 0.1 at ff | 0.1811 | 0.05383 | 0.1079 | 0.04917 | 0.1507 | 0.05142 |
| drain peak, carrier stopped at 90 degrees (V) | at most 5.5, pending | 8.673 | 4.337 | 4.42 | 5.307 | 8.141 | 5.112 |
