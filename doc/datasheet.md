# pintail datasheet

pintail is the class-E driver stage of a UMTS transmit path on SKY130. It takes a carrier at 1.92-1.98 GHz from 50 ohm, from -3 to +3 dBm available, and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An input step-up (the kit's 5.8 nH spiral into a 174 ohm termination) raises the carrier 1.8 times at the input stage. Two input inverters, biased just below their trip point by a replica, amplify it, and a five-stage taper and a final inverter square it up to drive one thick-oxide switch (nfet_g5v0d10v5, 1.2 mm in 160 fingers). A second spiral from the switch gate to a bypassed node, the gate tank, carries part of the gate's charge from one half-cycle to the next. A lumped network with a finite DC feed shapes the drain and matches it to the port. The switch's own drain capacitance and its routing are the class-E shunt capacitance. The drain supply VDRAIN has a pin of its own, so that an envelope modulator can drive it later. A small hold in the VDRV domain, pa_hold, keeps the switch off if VDDA falls while VDRAIN is up. A Python model gives Pout and drain efficiency against VDRAIN for the envelope restoration (doc/model.md).

## Ports

| port | kind | range | notes |
|---|---|---|---|
| IN | RF input | -3 to +3 dBm available from 50 ohm, 1.92-1.98 GHz | matched to 50 ohm by the step-up spiral, a 174 ohm poly termination and 0.67 pF to AGND, AC coupled to the input stage |
| DRAIN | RF output | swings to about 3.7 x VDRAIN | switch drain, into the lumped network and the 50 ohm port |
| VDRAIN | supply | 1.28-1.42 V, later 0.3-1.42 V from an envelope modulator | MIM decoupling on chip |
| VDRV | supply | 1.62-1.98 V | taper, final inverter and pa_hold; no faster than 0.02 V/ns while VDRAIN is up |
| VDDA | supply | 1.62-1.98 V | input stage and bias; may fall in 10 ns or more, also with VDRAIN up |
| PGND | ground | | switch source, taper, final inverter, substrate; eight bond wires |
| AGND | ground | | termination, input stage and bias; own pad and wire |

## Operating conditions

| condition | range |
|---|---|
| carrier | 1.92-1.98 GHz, f0 = 1.95 GHz |
| input power | -3 to +3 dBm available from 50 ohm (0 dBm for the rows that do not name another) |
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

VDRAIN must never move faster than 0.2 V/ns, whether it rises, falls or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. While VDRAIN is up, VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns). VDDA may fall at any time, also with VDRAIN up, if the fall takes 10 ns or more: the hold pa_hold keeps the switch off while the input stage loses its supply. A 5 ns fall is clean at every corner but partly turns the switch on at ff, 85 C with the rails at 1.62 V. Once VDDA has gone with VDRAIN up, VDRAIN must fall before VDDA returns. An abrupt carrier or a late VDRV on a settled VDRAIN overshoots the drain at the first turn-off (design notes "Switch on during a fast VDDA fall", "Drain overshoot when the carrier starts" and "Drain overshoot on a fast VDRAIN edge"). The benches start the carrier at 1 ns and ramp VDRAIN up over 10 ns from 2 ns.

## Stress on the devices

The switch is a thick-oxide device, and its drain stays below the specification's 5.5 V at every corner and crossing in the supply sequence (rows vds_peak, vds_peak_ff_cold, vds_peak_vdrain_rise, vds_peak_envelope_step and vds_peak_input_high). The taper and the final inverter are 1.8 V devices, whose models the kit's documentation gives as valid to 1.95 V of VDS and VGS (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET). The top of the specification's VDRV range, 1.98 V, is above that, so at the ff corners every thin-oxide device on VDRV sees more than 1.95 V whatever the circuit does. On chip, VDRV rings to about 2.08 V when the carrier starts.

The gate tank holds GATE, the final inverter's drain, within 50 mV of the on-chip rails at ff, -40 C over the whole run, carrier start included (row gate_overshoot, at most 0.1 V). There the final inverter's peak VDS is 2.09 V and its peak VGS 2.15 V, which is DRV ringing above the on-chip VDRV (rows final_vds_peak and final_vgs_peak). At the slow corners GATE dips up to 0.13 V below PGND in the first cycles after the carrier starts, which puts at most 1.75 V across the pull-up.

## The drain below the substrate

With the carrier on and VDRAIN at 0 V, as in step 2 of the supply sequence, the drain swings to about -0.7 V every cycle, and to about -0.6 V at the envelope's 0.3 V floor. The n+ drain then forward-biases into the p-substrate: about 0.2 pC per cycle at 0 V at ff_hot, 0.4 mA on average, and under 0.02 pC per cycle at 0.3 V (rows substrate_vds_min and substrate_charge, and their _floor rows at 0.3 V, from the substrate bench). The switch sits in a double guard ring. The PGND p+ ring next to it returns the hole current and holds the substrate at PGND, so no other n+ diffusion starts to inject. The n-well ring at VDRV around it collects electrons that diffuse out before they reach the final inverter's n-well, 13 um further out, where they could lower the well under the pull-up's sources and start latch-up. The current is small and flows only while VDRAIN is held low with the carrier on. How much of it the ring collects has not been simulated, since the C-only extraction has no substrate devices (doc/layout.md).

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

Wire and contact resistance inside the core are not in these figures. One RC extraction of the core (`make rc`, top bench at ss_cold and at ss, 85 C) gives 9.68 dBm and a 60.1 ps gate fall at ss_cold, and 9.46 dBm and 67.9 ps at ss, 85 C, all outside their limits after three recorded attempts. This is an open item in signoff/pending (design note "Pout and gate fall with wire and contact resistance"). The PAE stretch row is not met, and its three attempts are in the design note "Power-added efficiency: three attempts". Not run for these tables: mismatch samples at ss_cold_rc_low, the RC extraction at tt and ff_hot, and any bench other than the top bench with RC.

<!-- row tables: written by `make datasheet` (benches/datasheet.py) from the last sign-off run; do not edit by hand -->

### The whole stage

Made by `make signoff`, which runs `signoff run -v signoff/pintail.toml`, and read from build/signoff/pintail/spec/values.csv in the run folder build/signoff/pintail. Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch).

| row | figure | unit | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|---|---|
| function_typical | output power at 1.95 GHz into 50 ohm, 0 dBm input, typical corner | dBm | at least 10 | 11.62 (+1.62) |  |  |  | extracted core |
| pout | output power at 1.95 GHz into 50 ohm, 0 dBm input | dBm | at least 10 | 11.62 (+1.62) | 10.45 (+0.452) | 12.23 (+2.23) | 10.21 (+0.215) | extracted core |
| drain_efficiency | fundamental output power over drain supply power | % | at least 35 | 61.74 (+26.7) | 58.42 (+23.4) | 61.94 (+26.9) | 56.88 (+21.9) | extracted core |
| flatness | output power spread over 1.92, 1.95 and 1.98 GHz | dB | at most 1 | 0.2163 (+0.784) | 0.1435 (+0.857) | 0.2308 (+0.769) | 0.09589 (+0.904) | extracted core |
| gate_fall | switch gate fall time, 10 to 90% | ps | at most 60 | 39.99 (+20) | 46.86 (+13.1) | 40.96 (+19) | 46.98 (+13) | extracted core |
| vds_peak | peak switch drain-to-source voltage | V | at most 5.5 | 4.763 (+0.737) | 4.214 (+1.29) | 5.11 (+0.39) | 4.181 (+1.32) | extracted core |
| dc_power | drain, driver and bias supply power together | mW | at most 65 | 63.58 (+1.42) |  |  |  | extracted core |
| duty_mismatch | switch gate duty cycle over mismatch samples | % | 40 to 60 | 48.79 (+8.79), sample 2 |  |  |  | extracted core |
| bias_stability | phase margin of the replica bias loop | deg | at least 60 | 95.56 (+35.6) | 113 (+53) | 97.83 (+37.8) | 118.9 (+58.9) | schematic |
| bias_startup | bias settled within 1% after the VDDA ramp | ns | at most 500 | 98.16 (+402) | 117.7 (+382) | 97.98 (+402) | 110.1 (+390) | extracted core |
| model_agreement | model output power against the transistors at the same corner | dB | at most 1 | 0.1655 (+0.835) | 0.21 (+0.79) | 0.1774 (+0.823) | 0.2296 (+0.77) | model |
| pae | power-added efficiency counting the driver and bias supplies and the 1 mW input | % | at least 30 (stretch) | 21.29 (-8.71) | 20.35 (-9.65) | 19.1 (-10.9) | 19.6 (-10.4) | extracted core |
| idle_current | VDRAIN current with no carrier, after the supplies are ramped in each order | mA | at most 1 | 1.649e-05 (+1) | 1.228e-05 (+1) | 6.014e-05 (+1) | 1.228e-05 (+1) | extracted core |
| idle_current_mismatch | VDRAIN current with no carrier, over mismatch samples | mA | at most 1 | 1.654e-05 (+1), sample 7 |  |  |  | extracted core |
| idle_vds_peak | peak switch drain voltage while the supplies ramp in each order with no carrier | V | at most 5.5 | 1.375 (+4.12) | 1.317 (+4.18) | 1.425 (+4.07) | 1.321 (+4.18) | extracted core |
| vdda_fall_vds_peak | peak switch drain voltage while VDDA falls to 0 V in 5 ns with VDRV and VDRAIN up and no carrier, and 195 ns after | V | at most 5.5 | 1.352 (+4.15) | 1.282 (+4.22) | 1.422 (+4.08) | 1.282 (+4.22) | extracted core |
| vdda_fall_current | peak VDRAIN current over the same fall | mA | at most 1 | 0.209 (+0.791) | 0.2216 (+0.778) | 0.1692 (+0.831) | 0.2185 (+0.781) | extracted core |
| supply_impedance | impedance of the on-chip VDRAIN node at 1.95 GHz with the envelope supply at 0.3 V, at vdrain=0.3 | ohm | at most 10 | 4.54 (+5.46) | 4.364 (+5.64) | 4.853 (+5.15) | 4.687 (+5.31) | extracted core |
| supply_impedance_peak | largest impedance of the on-chip VDRAIN node below 1.95 GHz, VDRAIN at 0.3 V, at vdrain=0.3 | ohm | none (stretch) | 22.37 | 18.75 | 27.01 | 29.49 | extracted core |
| supply_impedance_peak_freq | frequency of that impedance peak, the VDRAIN wire resonance, at vdrain=0.3 | MHz | none (stretch) | 841.5 | 812.9 | 891.3 | 881.1 | extracted core |
| pgnd_bounce | PGND against the board ground at f0, peak | V | at most 0.12 | 0.03768 (+0.0823) | 0.03203 (+0.088) | 0.03728 (+0.0827) | 0.02774 (+0.0923) | extracted core |
| pgnd_bounce_2f0 | PGND against the board ground at 2f0, peak | V | none (stretch) | 0.02332 | 0.01879 | 0.02678 | 0.01919 | extracted core |
| vdda_ripple | VDDA against AGND on chip at f0, peak | V | none (stretch) | 0.01136 | 0.011 | 0.01174 | 0.01052 | extracted core |
| gate_duty | switch gate duty cycle in the whole stage | % | none (stretch) | 49.39 | 50.43 | 48.23 | 48.51 | extracted core |
| vdrv_min | least on-chip VDRV against PGND over the last ten cycles | V | none (stretch) |  | 1.589 |  |  | extracted core |
| vds_peak_vdrain_rise | peak switch drain voltage, VDRAIN rising from 0 to 1.42 V in 7.1 ns, ff, -40 C, at temp=-40, vdrain_rise=7.1n | V | at most 5.5 |  |  | 5.342 (+0.158) |  | extracted core |
| vds_peak_envelope_step | peak switch drain voltage, VDRAIN stepping from 0.3 to 1.42 V in 5.6 ns with the carrier on, ff, -40 C, at temp=-40, vdrain_edge=8n, vdrain_rise=5.6n, vdrain_start=0.3 | V | at most 5.5 |  |  | 5.362 (+0.138) |  | extracted core |
| vds_peak_ff_cold | peak switch drain voltage at ff, -40 C, 1.98 V, VDRAIN 1.42 V, at temp=-40 | V | at most 5.5 |  |  | 5.364 (+0.136) |  | extracted core |
| pout_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.11 (+0.105) |  |  | extracted core |
| gate_fall_ss_hot | switch gate fall time, 10 to 90%, at ss, 85 C, 1.62 V, at temp=85 | ps | at most 60 |  | 53.92 (+6.08) |  |  | extracted core |
| vds_turn_on | switch drain voltage at the gate's rising 50% crossing, worst cycle of the window | V | none (stretch) | 0.7897 | 0.7586 | 0.8243 | 0.7994 | extracted core |
| bias_offset | BIAS below the input inverter's trip point, no carrier | mV | at least 15 | 22.66 (+7.66), sample 5 | 25.44 (+10.4), sample 5 | 25.86 (+10.9), sample 5 |  | extracted core |
| duty_mismatch_corners | switch gate duty cycle over mismatch samples at the slow and fast corners | % | 40 to 60 |  | 51.74 (+8.26), sample 5 | 47.69 (+7.69), sample 2 |  | extracted core |
| pout_mismatch | output power at 1.95 GHz over mismatch samples | dBm | at least 10 | 11.59 (+1.59), sample 2 | 10.31 (+0.311), sample 9 | 12.2 (+2.2), sample 2 |  | extracted core |

### The drawn core alone

Made by `make signoff`, which runs `signoff run -v signoff/pa_core.toml`, and read from build/signoff/pa_core/spec/values.csv in the run folder build/signoff/pa_core. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| core_gate_fall | switch gate fall time, 10 to 90%, of the drawn core alone, DRV driven like the taper, drain on the lumped network | ps | at most 60 | 39.62 (+20.4) | 38.68 (+21.3) | 44.98 (+15) | extracted |
| drain_shunt_c | large-signal DRAIN capacitance from 0 V to 3.65 x VDRAIN with the switch off, devices and wiring | fF | none (stretch) | 623.6 | 626.9 | 619.4 | extracted |

<!-- end of the row tables -->

## Waveforms and curves

The plots are made by `make plots`, which runs the top bench with `signoff sim` one run at a time and renders the core's GDS. It is not part of CI.

![Drain and switch gate at tt over the last four cycles](plots/waveforms_tt.png)

*Drain and switch gate at tt over the last four carrier cycles, from `signoff sim signoff/pintail.toml top --corner tt --samples 0` (run by `make plots`).* The switch turns off on the gate's falling edge, the drain rises to about 4.7 V and comes back down before the gate rises again. It is still at about 0.8 V when the gate crosses 50% (row vds_turn_on), which is as low as the ff, -40 C drain peak lets us tune it (design note "Drain voltage at switch turn-on").

![Pout from 1.92 to 1.98 GHz at tt, ss_cold and ff_hot](plots/band.png)

*Pout at seven carriers from 1.92 to 1.98 GHz at tt, ss_cold and ff_hot, from `signoff sim signoff/pintail.toml top --corner CORNER --samples 0 --at f0=F` (run by `make plots`).* Pout falls by 0.22 dB across the band at tt, 0.14 dB at ss_cold and 0.23 dB at ff_hot, the same as the flatness row gives from three carriers. The bench's own measurement step takes Pout at 1.95 GHz whatever f0 is set to, so `make plots` measures each run's top.dat again at its own carrier. At tt and 1.98 GHz that gives 11.52 dBm, the band bench's own figure, while the pout_dbm that the run prints reads 11.14 dBm.

![pa_core as drawn](plots/pa_core_layout.png)

*The drawn core pa_core, 73.28 by 43.60 um, from build/layout/pa_core.gds (`make layout`), rendered by KLayout with the kit's layer colours (run by `make plots`).* The final inverter is on the left, pull-up and pull-down pieces side by side in four slices. The switch rows sit inside their double guard ring on the right, a p+ ring at PGND and an n-well ring at VDRV around it, with the DRAIN bus at the right edge (doc/layout.md). The m2 strips along the top and bottom edges bring VDRV to the n-well ring.

![Pout and drain efficiency against VDRAIN, model and transistors](plots/model_vdrain.png)

*Pout and drain efficiency against VDRAIN from 0.3 to 1.42 V at tt, ss_cold and ff_hot: the model on twelve points (line), its parabola (dashed) and the whole stage with the extracted core at 0.3, 0.8 and 1.35 V (dots), from `make model` and `make plot-model`.* Pout agrees within 0.34 dB at every point, and the parabola follows the model's Pout within 0.06 mW. The drain efficiency rises above 100% at low VDRAIN in both, because the gate edges push power from VDRV into the load. There the model reads 60 to 150 points high, and a parabola does not follow the curve, so the model's efficiency below about 0.5 V is not for use (doc/model.md). The coefficients and the comparison are in doc/model-check.md.
