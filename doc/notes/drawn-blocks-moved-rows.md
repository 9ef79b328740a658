# Rows moved by drawing the blocks

**Seen.** With every active block from its extraction instead of only the core, `make test` moved these rows of signoff/pintail.toml by more than 0.1 dB, 2 ps or 20 mV against the run before (the core alone drawn, whose values were tests/cases/pintail_values.csv until this change). Every row with a limit still holds except carrier_stop_vds_peak, which was already open.

| row | corner | before | now | limit |
|---|---|---|---|---|
| input_range_drop (not past 0.1 dB; listed for its margin) | ss_cold_rc_low | 0.137 dB | 0.223 dB | at most 0.3 |
| pout_mismatch_input_low, samples | ss_cold_rc_low, 0.5 mW | 11.08 to 11.26 dBm | 11.07 to 11.28 dBm | at least 10 |
| pout_mismatch, samples | ss_cold / ss_cold_rc_low | 11.29 to 11.37 / 11.28 to 11.37 dBm | 11.39 to 11.45 / 11.38 to 11.44 dBm | at least 10 |
| pout_ss_hot, pout_margin_ss_hot | ss, 85 C | 10.90 dBm | 11.02 dBm | at least 10 / 10.5 |
| pout_input_low_ss_hot | ss, 85 C | 10.85 dBm | 10.97 dBm | at least 10 |
| vds_turn_on | tt / ss_cold / ss_cold_rc_low | 0.877 / 0.900 / 0.845 V | 0.907 / 0.991 / 0.911 V | printed |
| harmonic_h3 | tt / ss_cold / ss_cold_rc_low / ff_hot | -37.3 / -36.9 / -36.7 / -36.2 dBc | -38.2 / -38.0 / -37.6 / -36.4 dBc | printed |
| harmonic_h2 | ss_cold / ss_cold_rc_low | -18.5 / -18.4 dBc | -18.6 / -18.5 dBc | printed |
| input_match_f0 | tt / ss_cold / ff_hot | -13.2 / -13.8 / -13.0 dB | -12.1 / -12.4 / -12.8 dB | printed |
| input_match_worst | tt / ss_cold / ff_hot | -12.5 / -13.0 / -12.6 dB | -11.4 / -11.6 / -12.2 dB | printed |
| isolation | tt / ss_cold / ff_hot / ss_cold_rc_low | -53.4 / -53.9 / -53.0 / -53.5 dBm | -52.7 / -53.3 / -52.0 / -52.5 dBm | at most -40 |
| carrier_stop_vds_peak, worst phase | ss_cold / ss_cold_rc_low | 5.97 / 6.21 V | 8.67 / 8.14 V | at most 5.5, open |
| enable_toggle_vds_peak | tt / ss_cold / ss_cold_rc_low / ff_hot | 1.31 / 1.28 / 1.23 / 1.27 V | 1.40 / 1.37 / 1.42 / 1.32 V | at most 5.5 |
| enable_toggle_vds_peak_mismatch, samples | ss_cold | 1.19 to 1.33 V | 1.26 to 1.44 V | at most 5.5 |
| enable_toggle_vds_peak_fast_low | ff, 85 C, 1.62 V | 1.24 V | 1.30 V | at most 5.5 |
| enable_toggle_high_vds_peak | tt / ff_hot | 5.00 / 5.17 V | 5.08 / 5.20 V | printed |
| enable_rearm_vds_peak | tt / ss_cold / ss_cold_rc_low | 4.70 / 4.23 / 4.24 V | 4.73 / 4.25 / 4.28 V | at most 5.5 |
| carrier_vdda_fall_vds_peak | ss_cold / ss_cold_rc_low | 4.23 / 4.24 V | 4.26 / 4.27 V | at most 5.5 |
| carrier_vdda_fall_gate_peak (and _low) | ss_cold / ss_cold_rc_low | 1.71 / 1.67 (1.66) V | 1.73 / 1.71 (1.69) V | printed |

Rows in other units that moved by more than 5%: dc_power at tt 61.8 to 64.1 mW (at most 65), the VDRV current with the carrier on up by 1.0 to 1.2 mA, the taper's stages 1 to 4 up by 12 to 25% and stage 5 by 6%, PAE at ff_hot 22.5 to 21.9% (open stretch row), the VDDA current with the carrier on up by 0.09 mA, the VDDA current with EN low from 0.22 to 0.50 uA at tt (at most 10 uA), the idle VDRAIN current under mismatch from 3.1e-6 to 7.3e-6 mA at most (at most 1 mA), the VDRV rest current up 28 to 38%, and the VDRAIN current in a 5 ns VDDA fall at ff_hot from 0.16 to 0.18 mA (at most 1 mA), and the ready time at ff_hot from 68 to 72 ns (at most 1000 ns).

**Cause, block by block.** Each of the five newly drawn blocks was put back to its schematic in turn, in copies of signoff/pintail.toml without that block's layout keys, and the top, enable_off, input_match and enable_toggle benches were run at tt and ss_cold (`signoff sim CONFIG top enable_off input_match enable_toggle --corner tt,ss_cold --samples 0`).

- The taper (pa_taper, 311 fF of wiring in its extraction): with its schematic, dc_power at tt is 62.1 mW, the gate duty 52.6% at tt and 55.4% at ss_cold instead of 53.4% and 57.1%, vds_turn_on 0.880 and 0.887 V, H3 -37.4 and -36.8 dBc, and Pout at ss, 85 C 10.92 dBm. The wiring on its inner nodes costs the VDRV power and lengthens the skewed high pulse of the first stage (design note "Taper wiring on the slow inner nodes"). The switch is then on about a point longer and turns on earlier in the drain's fall, so the drain is higher at turn-on; Pout at ss, 85 C and H3 move with the duty. How much of each row's move is the duty and how much the rest of the wiring was not separated.
- The input stage (pa_input): with its schematic, the input match is -13.1 dB at f0 at tt and -13.9 dB at ss_cold, the VDDA current with EN low 0.23 uA, and the VDDA current with the carrier on 0.86 mA at tt. The drawn IN carries 48 fF to AGND (the termination's and the two MIMs' plates and their routing), which the match's 0.67 pF CX was not resized for, and the drawn devices' junctions, dummies included, leak more with EN low. The drop across the input range is in design note "Drawn input stage: wiring on MID", and the carrier-stop peak in "Drain peak when the carrier stops under a settled VDRAIN".
- The enable driver (pa_enable_drv): with its schematic, isolation is -54.1 dBm at tt and -54.7 dBm at ss_cold. The drawn input stage alone would have improved it (-52.1 dBm at tt with the input stage from its schematic, against -52.7 dBm with everything drawn). The coupling path inside the drawn enable driver was not traced.
- The hold (pa_hold): its rest current is 35 uA at tt instead of 25 uA since its rework (design note "Drawn hold too slow in a fast VDDA fall"), which is the VDRV rest current's rise.
- enable_toggle_vds_peak moves with the taper (1.34 V at tt with its schematic) and the enable driver (1.36 V), about half each.

Not attributed block by block: the carrier_vdda_fall, enable_rearm and enable_toggle_high peaks, the idle current under mismatch, the 5 ns VDDA fall at ff_hot and the ready time (their benches or corners were not run on the copies), and the model rows, which take the stage's gate waveform.

**What is left.** The input match could be recentred by shrinking CX by the 48 fF that the drawn IN adds; it is a printed row, so it was left for the floorplan, which will move IN's wiring again. dc_power at tt holds its limit by 0.9 mW (1.4%) instead of 3.2 mW.
