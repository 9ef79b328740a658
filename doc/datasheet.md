# pintail datasheet

pintail is the class-E driver stage of a UMTS transmit path on SKY130. It takes a 0 dBm carrier at 1.92-1.98 GHz from 50 ohm and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. Two input inverters, biased just below their trip point by a replica, amplify the carrier, and a five-stage taper and a final inverter square it up to drive one thick-oxide switch (nfet_g5v0d10v5, 1.2 mm in 160 fingers). A lumped network with a finite DC feed shapes the drain and matches it to the port. The switch's own drain capacitance and its routing are the class-E shunt capacitance. The drain supply VDRAIN has a pin of its own, so that an envelope modulator can drive it later.

## Ports

| port | kind | range | notes |
|---|---|---|---|
| IN | RF input | 0 dBm available from 50 ohm, 1.92-1.98 GHz | 50 ohm poly termination to AGND, AC coupled to the input stage |
| DRAIN | RF output | swings to about 3.7 x VDRAIN | switch drain, into the lumped network and the 50 ohm port |
| VDRAIN | supply | 1.28-1.42 V, later 0.3-1.42 V from an envelope modulator | MIM decoupling on chip |
| VDRV | supply | 1.62-1.98 V | taper and final inverter |
| VDDA | supply | 1.62-1.98 V | input stage and bias; may fall in 5 ns or more, also with VDRAIN up |
| PGND | ground | | switch source, taper, final inverter, substrate; eight bond wires |
| AGND | ground | | termination, input stage and bias; own pad and wire |

## Operating conditions

| condition | range |
|---|---|
| carrier | 1.92-1.98 GHz, f0 = 1.95 GHz |
| input power | 0 dBm available from 50 ohm |
| load | 50 ohm |
| VDRV and VDDA | 1.62-1.98 V |
| VDRAIN | 1.28-1.42 V |
| temperature | -40 to 85 C |

Every figure below is taken at one of these corners. Every bench of the whole stage carries the package model (pads, bond wires, the eight PGND wires) and the lumped network.

| corner | process | VDRV, VDDA (V) | VDRAIN (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 1.35 | 27 | typical |
| ss_cold | ss | 1.62 | 1.28 | -40 | high |
| ff_hot | ff | 1.98 | 1.42 | 85 | low |
| ss_cold_rc_low | ss | 1.62 | 1.28 | -40 | low |

ss_cold_rc_low is the project's own corner. There the 50 ohm poly termination sits at its low end and gives the least carrier at the input stage. A few rows also run at crossings of these ranges (ff at -40 C, ss at 85 C), which the row tables mark with their settings.

## Supply sequence

VDRAIN is the envelope supply and comes up last:

1. VDDA and VDRV come up, in either order. With VDRAIN at 0 V they may come and go in any order and at any rate.
2. The carrier is applied.
3. VDRAIN rises once VDDA, VDRV and the carrier are present.
4. To power down, VDRAIN falls first, before the carrier or VDRV goes away.

VDRAIN must never move faster than 0.2 V/ns, whether it rises, falls or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. While VDRAIN is up, VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns). VDDA may fall at any time, also with VDRAIN up, if the fall takes 5 ns or more: the hold pa_hold keeps the switch off while the input stage loses its supply, where a 2 ns fall still turns it partly on. Once VDDA has gone with VDRAIN up, VDRAIN must fall before VDDA returns. An abrupt carrier or a late VDRV on a settled VDRAIN overshoots the drain at the first turn-off (design notes "Switch on during a fast VDDA fall", "Drain overshoot when the carrier starts" and "Drain overshoot on a fast VDRAIN edge"). The benches start the carrier at 1 ns and ramp VDRAIN up over 10 ns from 2 ns.

## Performance

The tables give every row of the sign-off at each corner where it runs. A cell holds the value and, in parentheses, its margin to the limit in the row's unit, positive when the row is met. A row with mismatch samples (fixed seeds) shows its worst sample and names it, and an empty cell means that the row does not run at that corner. Stretch rows gate nothing and are marked so in the limit column, and a row with no limit is printed for information.

The source column says what was simulated:

| source | meaning |
|---|---|
| extracted core | the whole stage (pa_top in its package, with the network), with pa_core from its C-only extraction with the fingers merged (`make extracted`) and the other cells from their schematics with estimated wire loads |
| schematic | schematic cells only, with no pa_core |
| extracted | the drawn core alone, from its extraction, in its own configuration signoff/pa_core.toml |
| model | the Python model of Pout against VDRAIN, compared with the transistors |

Every bench of the stage instantiates the whole stage, the bias and offset benches included, so their rows come from the extracted core. The one exception is the bias loop's phase margin, which the bias bench takes on its own copy of pa_bias, loaded by pa_input, pa_taper and pa_decap with no core. Note that signoff's own table (spec/table.md in the run folder) and the netlist column of its values.csv say "schematic" for every row of the stage, although pa_core is simulated from its extraction there.

Wire and contact resistance inside the core are not in these figures. One RC extraction of the core (`make rc`, top bench at ss_cold) gives 9.45 dBm and a 62.1 ps gate fall, both outside their limits, and this is an open item in signoff/pending (see doc/layout.md). The model and its row model_agreement are not built yet, so that row is not measured.

<!-- row tables: written by `make datasheet` (benches/datasheet.py) from the last sign-off run; do not edit by hand -->

### The whole stage

Made by `make signoff`, which runs `signoff run -v signoff/pintail.toml`, and read from build/signoff/pintail/spec/values.csv in the run folder build/signoff/pintail. Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch). Not measured: model_agreement.

| row | figure | unit | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|---|---|
| function_typical | output power at 1.95 GHz into 50 ohm, 0 dBm input, typical corner | dBm | at least 10 | 11.64 (+1.64) |  |  |  | extracted core |
| pout | output power at 1.95 GHz into 50 ohm, 0 dBm input | dBm | at least 10 | 11.64 (+1.64) | 10.52 (+0.516) | 12.25 (+2.25) | 10.3 (+0.299) | extracted core |
| drain_efficiency | fundamental output power over drain supply power | % | at least 35 | 61.78 (+26.8) | 58.69 (+23.7) | 61.93 (+26.9) | 57.21 (+22.2) | extracted core |
| flatness | output power spread over 1.92, 1.95 and 1.98 GHz | dB | at most 1 | 0.2202 (+0.78) | 0.1418 (+0.858) | 0.233 (+0.767) | 0.09464 (+0.905) | extracted core |
| gate_fall | switch gate fall time, 10 to 90% | ps | at most 60 | 39.97 (+20) | 46.85 (+13.2) | 40.94 (+19.1) | 47.05 (+13) | extracted core |
| vds_peak | peak switch drain-to-source voltage | V | at most 5.5 | 4.778 (+0.722) | 4.236 (+1.26) | 5.125 (+0.375) | 4.207 (+1.29) | extracted core |
| dc_power | drain, driver and bias supply power together | mW | at most 65 | 63.64 (+1.36) |  |  |  | extracted core |
| duty_mismatch | switch gate duty cycle over mismatch samples | % | 40 to 60 | 49.1 (+9.1), sample 2 |  |  |  | extracted core |
| bias_stability | phase margin of the replica bias loop | deg | at least 60 | 95.56 (+35.6) | 113 (+53) | 97.83 (+37.8) | 118.9 (+58.9) | schematic |
| bias_startup | bias settled within 1% after the VDDA ramp | ns | at most 500 | 98.16 (+402) | 117.7 (+382) | 97.98 (+402) | 110.1 (+390) | extracted core |
| model_agreement | model output power against the transistors at the same corner | dB | at most 1 | not measured | not measured | not measured | not measured | model |
| pae | power-added efficiency counting the driver and bias supplies and the 1 mW input | % | at least 30 (stretch) | 21.38 (-8.62) | 20.57 (-9.43) | 19.18 (-10.8) | 19.89 (-10.1) | extracted core |
| idle_current | VDRAIN current with no carrier, after the supplies are ramped in each order | mA | at most 1 | 1.648e-05 (+1) | 1.228e-05 (+1) | 6.015e-05 (+1) | 1.228e-05 (+1) | extracted core |
| idle_current_mismatch | VDRAIN current with no carrier, over mismatch samples | mA | at most 1 | 1.653e-05 (+1), sample 7 |  |  |  | extracted core |
| idle_vds_peak | peak switch drain voltage while the supplies ramp in each order with no carrier | V | at most 5.5 | 1.381 (+4.12) | 1.372 (+4.13) | 1.425 (+4.08) | 1.371 (+4.13) | extracted core |
| supply_impedance | impedance of the on-chip VDRAIN node at 1.95 GHz with the envelope supply at 0.3 V, at vdrain=0.3 | ohm | at most 10 | 4.542 (+5.46) | 4.366 (+5.63) | 4.855 (+5.15) | 4.689 (+5.31) | extracted core |
| supply_impedance_peak | largest impedance of the on-chip VDRAIN node below 1.95 GHz, VDRAIN at 0.3 V, at vdrain=0.3 | ohm | none (stretch) | 22.36 | 18.73 | 26.99 | 29.46 | extracted core |
| supply_impedance_peak_freq | frequency of that impedance peak, the VDRAIN wire resonance, at vdrain=0.3 | MHz | none (stretch) | 851.2 | 812.9 | 891.3 | 881.1 | extracted core |
| pgnd_bounce | PGND against the board ground at f0, peak | V | at most 0.12 | 0.03771 (+0.0823) | 0.03226 (+0.0877) | 0.03722 (+0.0828) | 0.02801 (+0.092) | extracted core |
| pgnd_bounce_2f0 | PGND against the board ground at 2f0, peak | V | none (stretch) | 0.02334 | 0.01875 | 0.02679 | 0.01917 | extracted core |
| vdda_ripple | VDDA against AGND on chip at f0, peak | V | none (stretch) | 0.01138 | 0.01107 | 0.01178 | 0.01058 | extracted core |
| gate_duty | switch gate duty cycle in the whole stage | % | none (stretch) | 49.67 | 50.92 | 48.44 | 49.01 | extracted core |
| vdrv_min | least on-chip VDRV against PGND over the last ten cycles | V | none (stretch) |  | 1.589 |  |  | extracted core |
| vds_peak_vdrain_rise | peak switch drain voltage, VDRAIN rising from 0 to 1.42 V in 7.1 ns, ff, -40 C, at temp=-40, vdrain_rise=7.1n | V | at most 5.5 |  |  | 5.359 (+0.141) |  | extracted core |
| vds_peak_envelope_step | peak switch drain voltage, VDRAIN stepping from 0.3 to 1.42 V in 5.6 ns with the carrier on, ff, -40 C, at temp=-40, vdrain_edge=8n, vdrain_rise=5.6n, vdrain_start=0.3 | V | at most 5.5 |  |  | 5.378 (+0.122) |  | extracted core |
| vds_peak_ff_cold | peak switch drain voltage at ff, -40 C, 1.98 V, VDRAIN 1.42 V, at temp=-40 | V | at most 5.5 |  |  | 5.38 (+0.12) |  | extracted core |
| pout_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.14 (+0.135) |  |  | extracted core |
| gate_fall_ss_hot | switch gate fall time, 10 to 90%, at ss, 85 C, 1.62 V, at temp=85 | ps | at most 60 |  | 53.89 (+6.11) |  |  | extracted core |
| vds_turn_on | switch drain voltage at the gate's rising 50% crossing, worst cycle of the window | V | none (stretch) | 0.7818 | 0.7473 | 0.815 | 0.7772 | extracted core |
| bias_offset | BIAS below the input inverter's trip point, no carrier | mV | at least 15 | 22.66 (+7.66), sample 5 | 25.44 (+10.4), sample 5 | 25.86 (+10.9), sample 5 |  | extracted core |
| duty_mismatch_corners | switch gate duty cycle over mismatch samples at the slow and fast corners | % | 40 to 60 |  | 52.21 (+7.79), sample 5 | 47.92 (+7.92), sample 2 |  | extracted core |
| pout_mismatch | output power at 1.95 GHz over mismatch samples | dBm | at least 10 | 11.61 (+1.61), sample 2 | 10.39 (+0.388), sample 9 | 12.22 (+2.22), sample 2 |  | extracted core |

### The drawn core alone

Made by `make signoff`, which runs `signoff run -v signoff/pa_core.toml`, and read from build/signoff/pa_core/spec/values.csv in the run folder build/signoff/pa_core. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| core_gate_fall | switch gate fall time, 10 to 90%, of the drawn core alone, DRV driven like the taper, drain on the lumped network | ps | at most 60 | 39.63 (+20.4) | 38.69 (+21.3) | 44.99 (+15) | extracted |
| drain_shunt_c | large-signal DRAIN capacitance from 0 V to 3.65 x VDRAIN with the switch off, devices and wiring | fF | none (stretch) | 621.2 | 624.6 | 617.1 | extracted |

<!-- end of the row tables -->

## Waveforms and curves

The plots are made by `make plots`, which runs the top bench with `signoff sim` one run at a time and renders the core's GDS. It is not part of CI.

![Drain and switch gate at tt over the last four cycles](plots/waveforms_tt.png)

*Drain and switch gate at tt over the last four carrier cycles, from `signoff sim signoff/pintail.toml top --corner tt --samples 0` (run by `make plots`).* The switch turns off on the gate's falling edge, the drain rises to about 4.7 V and comes back down before the gate rises again. It is still at about 0.8 V when the gate crosses 50% (row vds_turn_on), which is as low as the ff, -40 C drain peak lets us tune it (design note "Drain voltage at switch turn-on").

![Pout from 1.92 to 1.98 GHz at tt, ss_cold and ff_hot](plots/band.png)

*Pout at seven carriers from 1.92 to 1.98 GHz at tt, ss_cold and ff_hot, from `signoff sim signoff/pintail.toml top --corner CORNER --samples 0 --at f0=F` (run by `make plots`).* Pout falls by 0.22 dB across the band at tt, 0.14 dB at ss_cold and 0.23 dB at ff_hot, the same as the flatness row gives from three carriers. The bench's own measurement step takes Pout at 1.95 GHz whatever f0 is set to, so `make plots` measures each run's top.dat again at its own carrier. At tt and 1.98 GHz that gives 11.52 dBm, the band bench's own figure, while the pout_dbm that the run prints reads 11.14 dBm.

![pa_core as drawn](plots/pa_core_layout.png)

*The drawn core pa_core, 73.28 by 41.25 um, from build/layout/pa_core.gds (`make layout`), rendered by KLayout with the kit's layer colours (run by `make plots`).* The final inverter is on the left, pull-up and pull-down pieces side by side in four slices. The switch rows sit inside their PGND guard ring on the right, with the DRAIN bus at the right edge (doc/layout.md).

Pout and drain efficiency against VDRAIN from 0.3 to 1.42 V, for the model and the transistors with the fitted parabola, are drawn by `make plot-model` into doc/plots/model_vdrain.png. It reads the model's files in build/model and fails with a message while they are missing. The model is not built yet, so this plot has not been made.
