# Crossings of the corner ranges

Written by `make crossings` (report/crossings.py), which runs each bench once at each crossing with `signoff sim` and no mismatch samples. Cells simulated from their schematics: pa_bias, pa_decap, pa_hold and 3 more, pa_input, pa_taper. The other cells are simulated from their extraction.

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
| Pout (dBm) | at least 10 | 11.33 | 11.37 | 10.9 | 13.22 | 11.32 | 12.79 |
| drain efficiency (%) | at least 35 | 61.23 | 60.81 | 58.07 | 66.88 | 60.97 | 63.82 |
| switch gate fall (ps) | at most 60 | 43.4 | 38.38 | 46.41 | 26.81 | 43.51 | 31.85 |
| drain peak, whole run (V) | at most 5.5 | 4.201 | 4.311 | 4.019 | 5.304 | 4.21 | 5.076 |
| drain at turn-on (V) | printed | 0.9 | 0.8631 | 1.083 | 0.7809 | 0.8445 | 0.9098 |
| gate duty, whole stage (%) | printed | 55.65 | 53.14 | 55.7 | 51.58 | 55.16 | 51.73 |
| DC power (mW) | at most 65 at tt | 47.79 | 52.59 | 48.8 | 77 | 47.78 | 79.99 |
| PAE (%) | stretch, at least 30 | 26.3 | 24.19 | 23.15 | 25.99 | 26.27 | 22.49 |
| gate beyond the on-chip rails, whole run (V) | at most 0.1 at ff, -40 C | 0.1255 | 0.048 | 0.06529 | 0.04963 | 0.1129 | 0.05703 |
| final inverter's VDS peak (V) | printed | 1.738 | 1.652 | 1.687 | 2.023 | 1.73 | 2.016 |
| final inverter's VGS peak (V) | printed | 1.705 | 1.688 | 1.701 | 2.078 | 1.71 | 2.07 |
| H2 at the port (dBc) | printed | -18.52 | -17.69 | -18.73 | -16.86 | -18.39 | -17.14 |
| H3 at the port (dBc) | printed | -36.9 | -37.77 | -37.54 | -36.21 | -36.68 | -36.26 |
| Pout with 0.5 mW available (dBm) | at least 10 | 11.26 | 11.33 | 10.85 | 13.21 | 11.18 | 12.76 |
| Pout from 1 mW to 0.5 mW available (dB) | at most 0.3 | 0.07044 | 0.04449 | 0.04363 | 0.01633 | 0.1368 | 0.0231 |
| flatness 1.92-1.98 GHz (dB) | at most 1 | 0.1731 | 0.1995 | 0.1673 | 0.2636 | 0.1686 | 0.2374 |
| gate duty, driver bench (%) | 40 to 60 | 55.52 | 53.05 | 55.6 | 51.46 | 54.98 | 51.66 |
| idle VDRAIN current (mA) | at most 1 | 3.018e-06 | 3.688e-05 | 7.773e-06 | 2.991e-06 | 2.933e-06 | 3.98e-05 |
| idle drain peak (V) | at most 5.5 | 1.296 | 1.285 | 1.285 | 1.45 | 1.299 | 1.425 |
| drain peak, 5 ns VDDA fall (V) | at most 5.5 | 1.282 | 3.192 | 1.282 | 1.422 | 1.282 | 3.625 |
| VDRAIN current, 5 ns VDDA fall (mA) | at most 1 | 0.2367 | 15.67 | 0.2234 | 0.2251 | 0.239 | 16.21 |
| VDRV current at rest (mA) | printed | 0.005378 | 0.02842 | 0.01182 | 0.05187 | 0.005112 | 0.07725 |
| VDDA current at rest (mA) | printed | 0.04212 | 1.308 | 0.4441 | 2.299 | 0.04305 | 3.321 |
| drain peak, 10 ns VDDA fall with the carrier on (V) | at most 5.5 | 4.226 | 4.311 | 4.026 | 5.304 | 4.236 | 5.076 |
| VDRAIN current after that fall (mA) | at most 1 | 0.09778 | 0.1193 | 0.08149 | 0.111 | 0.1116 | 0.08181 |
| bias phase margin (deg) | at least 60 | 113.4 | 98.55 | 95.97 | 96.66 | 120 | 98.09 |
| bias start-up (ns) | at most 500 | 111.2 | 98.02 | 98.33 | 100.5 | 106.9 | 100.6 |
| VDRAIN node at f0 (ohm) | at most 10 | 4.395 | 4.896 | 4.662 | 4.716 | 4.723 | 4.653 |
| drain peak into 25 ohm, 2:1 at 180 degrees (V) | printed | 4.929 | 4.963 | 4.614 | 6.105 | 4.945 | 5.817 |
| power into 25 ohm (dBm) | printed | 10.6 | 10.52 | 9.961 | 12.31 | 10.63 | 11.86 |
| worst S11 over 1.92-1.98 GHz (dB) | printed | -12.98 | -12.37 | -12.89 | -11.18 | -10.76 | -13.75 |
| bias offset (mV) | at least 15 | 30.44 | 25.3 | 26.31 | 27.38 | 33.04 | 29.47 |
| model against transistors (dB) | at most 1 | 0.1421 | 0.1117 | 0.1814 | 0.009754 | 0.1582 | 0.04394 |
| VDRAIN current, EN low (uA) | at most 10 | -1.703e-05 | 0.06306 | 0.009024 | 0.001221 | 0.000985 | 0.08454 |
| VDRV current, EN low (uA) | at most 10 | -0.004588 | 0.2545 | 0.002139 | -0.003435 | -0.002725 | 0.5163 |
| VDDA current, EN low (uA) | at most 10 | 0.2258 | 0.3097 | 0.1099 | 0.2435 | 0.2879 | 0.5917 |
| Pout with EN low, 2 mW available (dBm) | at most -40 | -53.91 | -52.99 | -53.48 | -52.94 | -53.46 | -53.72 |
| ready time after EN rises (ns) | at most 1000 | 109.2 | 76.41 | 120.5 | 61.54 | 107.7 | 112.3 |
| Pout, enabled against enabled throughout (dB) | at most 0.1 | 0.00076 | 0.0008122 | 0.001008 | 0.0001826 | 0.0002572 | 0.0006815 |
| drain peak, enable then 10 ns VDDA fall (V) | at most 5.5 | 4.225 | 4.312 | 4.032 | 5.299 | 4.241 | 5.09 |
| VDRAIN current after that fall (mA) | at most 1 | 0.09785 | 0.119 | 0.08155 | 0.1111 | 0.1117 | 0.0826 |
| drain peak, EN toggled at VDRAIN 0.3 V (V) | at most 5.5 | 1.284 | 1.24 | 1.334 | 1.327 | 1.231 | 1.306 |
| VDRAIN current 50 ns after EN falls (mA) | at most 1 | 0.1252 | 0.1494 | 0.1172 | 0.1524 | 0.1499 | 0.09367 |
| gate beyond its rails over the toggle (V) | at most 0.1 at ff | 0.1724 | 0.0497 | 0.1039 | 0.04956 | 0.1681 | 0.0516 |
| drain peak, carrier stopped at 90 degrees (V) | at most 5.5, pending | 5.968 | 4.311 | 4.112 | 5.304 | 6.212 | 5.076 |
