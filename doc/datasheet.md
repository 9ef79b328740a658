# pintail datasheet

pintail is the class-E driver stage of a UMTS transmit path on SKY130. It takes a carrier at 1.92-1.98 GHz from 50 ohm, from -3 to +3 dBm available, and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An input step-up (the kit's 5.8 nH spiral into a 174 ohm termination) raises the carrier 1.8 times at the input stage. Two input inverters, biased just below their trip point by a replica, amplify it, and a five-stage taper and a final inverter square it up to drive one thick-oxide switch (nfet_g5v0d10v5, 1.2 mm in 160 fingers). A second spiral from the switch gate to a bypassed node, the gate tank, carries part of the gate's charge from one half-cycle to the next. A lumped network with a finite DC feed shapes the drain and matches it to the port. The switch's own drain capacitance and its routing are the class-E shunt capacitance. The drain supply VDRAIN has a pin of its own, so that an envelope modulator can drive it later. A small hold in the VDRV domain, pa_hold, keeps the switch off if VDDA falls while VDRAIN is up. A Python model gives Pout, the VDRAIN current and the output's phase against VDRAIN for the envelope restoration (doc/model.md), and a W-CDMA uplink run through it shows what the envelope path costs in adjacent-channel leakage (doc/envelope.md).

## Pins

| pin | kind | min | typ | max | unit | notes |
|---|---|---|---|---|---|---|
| IN | RF input | -3 | 0 | +3 | dBm available from 50 ohm | 1.92-1.98 GHz. The step-up spiral into a 174 ohm poly termination and 0.67 pF to AGND, AC coupled to the input stage |
| DRAIN | RF output | | 3.7 x VDRAIN | 5.5 | V peak | switch drain, into the lumped network and the 50 ohm port. The 5.5 V holds with a 50 ohm port |
| VDRAIN | supply | 0.3 | 1.35 | 1.42 | V | 1.28-1.42 V for the rows, down to 0.3 V under an envelope modulator. At most 0.2 V/ns. MIM decoupling on chip |
| VDRV | supply | 1.62 | 1.8 | 1.98 | V | taper, final inverter and pa_hold. At most 0.02 V/ns while VDRAIN is up |
| VDDA | supply | 1.62 | 1.8 | 1.98 | V | input stage and bias. May fall in 10 ns or more, also with VDRAIN up |
| PGND | ground | | 0 | | V | switch source, taper, final inverter, substrate. Eight bond wires |
| AGND | ground | | 0 | | V | termination, input stage and bias. Own pad and wire |

The supply current of each rail at every corner, with the carrier on and off, is in the table "Supply current" below the row tables. With the carrier off, VDDA draws 0.04 to 3.4 mA, more than with the carrier at tt and ff_hot, because the replica and the input inverter then rest at their trip point and conduct through both devices. VDRAIN draws under 0.1 uA, and VDRV under 0.1 mA, most of it pa_hold's mirror.

## Where the block ends

The die holds the seven cells, the two spirals and every decoupling capacitor. The DC feed, the series resonator and the output match are not on the die. They sit between the drain and the die side of the output and VDRAIN bond wires, since the output pad is on the 50 ohm side of the match, so they belong on a passive die (or thick-metal passives) bonded next to the drain with no wire of its own. Their inductors need a Q of 30 at 1.95 GHz, which the kit's spirals do not reach (the 5.8 nH sky130_fd_pr__ind_05_125 has about 20).

| part | where | value | Q at 1.95 GHz | cell or netlist |
|---|---|---|---|---|
| switch and final inverter | die, drawn | nfet_g5v0d10v5 1.2 mm in 160 fingers, pull-down 440 um (low-Vt), pull-up 600 um | | pa_core |
| input termination | die | 174 ohm poly, 0.67 pF MIM to AGND | | pa_input |
| input step-up | die | sky130_fd_pr__ind_05_125, 5.8 nH, 3.5 ohm | about 20 | netlist/pa_top.spice |
| gate tank spiral | die | sky130_fd_pr__ind_05_125, 5.8 nH, 3.5 ohm | about 20 | netlist/pa_top.spice |
| gate tank bypass | die | 5.4 pF MIM, and 9 pF MIM behind 30 ohm | | pa_tank |
| VDRV decoupling | die | 33 pF MOS, and 79 pF MOS behind 3 ohm | | pa_decap |
| VDDA decoupling | die | 4 pF MOS, and 35 pF MOS behind 3 ohm | | pa_decap |
| VDRAIN decoupling | die | 9 pF MIM, and 20 pF MIM behind 4 ohm | | pa_decap |
| DC feed Lfeed | passive die | 6.243 nH | 30 | netlist/network.spice |
| series resonator L0, C0 | passive die | 18.77 nH, 0.40 pF | 30, 100 | netlist/network.spice |
| match Cm (to PGND), Lm (to the pad) | passive die | 0.714 pF, 2.199 nH | 100, 30 | netlist/network.spice |
| bond wires | package | 1 nH and 50 mohm each, eight on PGND (K 0.3 and 0.2), 170 fF pads | | netlist/package.spice |

The area of each block is in the table "Area" below the row tables. Only pa_core is drawn. The other cells are estimated from their devices, and the two spirals take their footprint from the kit's coil cell of the same turns and inner size, 270 x 265 um each, with no keep-out added. The spirals are about 0.14 mm2 of the stage's 0.25 mm2, and the decoupling capacitors most of the rest. The ratio taken from the drawn core carries its routing, so it likely overstates the decoupling arrays, whose devices tile densely.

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

## Absolute maximum ratings

These are the levels up to which the simulations keep every device within the limit that the rows hold it to, the specification's or the kit's. They are not reliability data, and nothing beyond them has been simulated.

| pin | rating | limiting device and its limit | source of the limit |
|---|---|---|---|
| VDRAIN | 1.42 V, and at most 0.2 V/ns | switch drain peak, 5.5 V with a 50 ohm port (5.32 V at ff, -40 C) | the specification; the switch's models are valid to 11.0 V of VDS (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET) |
| DRAIN | 5.5 V peak into 50 ohm | nfet_g5v0d10v5, VDS 11.0 V and VGS 5.5 V | SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET. Into a 2:1 mismatch see "Load mismatch" |
| VDRV | 1.98 V | 1.8 V devices of the taper and final inverter, VDS and VGS 1.95 V | SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET. The top of the range is above it (below) |
| VDDA | 1.98 V | 1.8 V devices of the input stage and bias, 1.95 V | as VDRV |
| IN | +3 dBm available from 50 ohm | drain peak at ff, -40 C with 2 mW available, 5.32 V of 5.5 V (row vds_peak_input_high) | the specification |
| temperature | -40 to 85 C | every row | the specification |

## Stress on the devices

The switch is a thick-oxide device, and its drain stays below the specification's 5.5 V at every corner and crossing in the supply sequence (rows vds_peak, vds_peak_ff_cold, vds_peak_vdrain_rise, vds_peak_envelope_step and vds_peak_input_high). The taper and the final inverter are 1.8 V devices, whose models the kit's documentation gives as valid to 1.95 V of VDS and VGS (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET). The top of the specification's VDRV range, 1.98 V, is above that, so at the ff corners every thin-oxide device on VDRV sees more than 1.95 V whatever the circuit does. On chip, VDRV rings to about 2.08 V when the carrier starts.

The gate tank holds GATE, the final inverter's drain, within 50 mV of the on-chip rails at ff, -40 C over the whole run, carrier start included (row gate_overshoot, at most 0.1 V). There the final inverter's peak VDS is 2.09 V and its peak VGS 2.15 V, which is DRV ringing above the on-chip VDRV (rows final_vds_peak and final_vgs_peak). At ss, -40 C GATE dips 0.11 V below PGND in every cycle (0.13 V when the carrier starts), which puts at most 1.75 V across the pull-up, since VDRV is 1.62 V there.

## The drain below the substrate

With the carrier on and VDRAIN at 0 V, as in step 2 of the supply sequence, the drain swings to -0.71 to -0.75 V every cycle, and to -0.57 to -0.61 V at the envelope's 0.3 V floor. The n+ drain then forward-biases into the p-substrate: 0.09 to 0.31 pC per cycle at 0 V, the most at ff_hot (0.6 mA on average), and 0.06 pC per cycle at 0.3 V at ff_hot, 0.013 pC or less at the other corners (rows substrate_vds_min and substrate_charge, and their _floor rows at 0.3 V, from the substrate bench). The switch sits in a double guard ring. The PGND p+ ring next to it returns the hole current and holds the substrate at PGND, so no other n+ diffusion starts to inject. The n-well ring at VDRV around it collects electrons that diffuse out before they reach the final inverter's n-well, 13 um further out, where they could lower the well under the pull-up's sources and start latch-up. The current is small and flows only while VDRAIN is held low with the carrier on. How much of it the ring collects has not been simulated, since the C-only extraction has no substrate devices (doc/layout.md).

## Harmonics

The series resonator has a loaded Q of about 2, so it passes a fair share of the drain's harmonics. At the port H2 is -17.0 to -18.4 dBc and H3 -36.1 to -37.2 dBc over the corners (rows harmonic_h2 and harmonic_h3), and -16.8 and -36.2 dBc at ff, -40 C. The stage drives a further amplifier and a duplexer, whose filtering must bring H2 down to the transmitter's spurious-emission limit. Two changes in the network would lower H2 on this stage, and both cost output power through the Q-30 inductors. A resonator of twice the loaded Q (L0 doubled, C0 retuned) doubles its reactance at 2f0 (about 6 dB less H2), and doubles its series loss from about 10 ohm to 19 ohm against the 90 ohm branch, about 0.4 dB of Pout and 4 points of drain efficiency. A series 2f0 trap from the drain to PGND shorts H2 at the drain, and also adds its own reactance at f0 to the class-E shunt, so the switch's width and the match would have to be solved again. These two figures are estimates by hand from the network's element values, and neither change has been simulated.

## Load mismatch

The specification's 5.5 V drain peak holds with a 50 ohm port. Into a 2:1 mismatch (|Gamma| = 1/3) at ff, -40 C, where the drain peaks highest, the loadpull bench gives:

| phase of Gamma (deg) | 0 | 45 | 90 | 135 | 180 | 225 | 270 | 315 |
|---|---|---|---|---|---|---|---|---|
| load at f0 (ohm) | 100 | 69 + j37 | 40 + j30 | 28 + j15 | 25 | 28 - j15 | 40 - j30 | 69 - j37 |
| drain peak (V) | 4.42 | 4.84 | 5.41 | 5.82 | 6.11 | 6.08 | 5.39 | 4.53 |
| least drain voltage (V) | -0.37 | -0.39 | -0.27 | -0.47 | -0.77 | -0.75 | -0.12 | -0.20 |
| power into the load (dBm) | 12.99 | 11.86 | 11.32 | 11.50 | 12.32 | 13.58 | 14.36 | 14.05 |

The drain passes 5.5 V at 135, 180 and 225 degrees, the low-impedance side, with at most 6.11 V. That is well below the 11.0 V to which the kit's documentation gives the switch's models as valid (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET), but outside the specification's 5.5 V, which is not claimed for a mismatched load. An integrator who expects such a load (an antenna without an isolator, say) should hold VDRAIN lower there. The power is taken from the port's own voltage and current at f0. The load is a 100 ohm resistor behind a lossless 50 ohm line, so at 2f0 and 3f0 it presents other impedances than a lumped load would.

## Input match

S11 at the IN pad, from an AC run of the whole stage in its package at its operating point with no carrier (input_match bench, the kit's spiral model and the input stage's own load), is -13.2 dB at 1.95 GHz at tt and at worst -10.8 dB over the band, at 1.98 GHz with the termination at its low end (rows input_match_f0 and input_match_worst). The pad sees 57 + j23 ohm at f0 at tt, so the step-up is tuned below the band. The earlier figure of under -25 dB came from a hand model of the match and does not hold (design note "Input match of the whole stage"). The input stage switches on the carrier, so the large-signal match differs from this small-signal figure, and it has not been simulated.

## Performance

The tables give every row of the sign-off at each corner where it runs. A cell holds the value and, in parentheses, its margin to the limit in the row's unit, positive when the row is met. A row with mismatch samples (fixed seeds) shows its worst sample and names it, and an empty cell means that the row does not run at that corner. Stretch rows gate nothing and are marked so in the limit column, and a row with no limit is printed for information.

The source column says what was simulated:

| source | meaning |
|---|---|
| extracted core | the whole stage (pa_top in its package, with the network), with pa_core from its C-only extraction with the fingers merged (`make extracted`) and the other cells from their schematics with estimated wire loads |
| schematic | schematic cells only, with no pa_core |
| extracted | the drawn core alone, from its extraction, in its own configuration signoff/pa_core.toml |
| model | the Python model of Pout, VDRAIN current and output phase against VDRAIN, compared with the transistors |

Every bench of the stage instantiates the whole stage, the bias and offset benches included, so their rows come from the extracted core. The one exception is the bias loop's phase margin, which the bias bench takes on its own copy of pa_bias, loaded by pa_input, pa_taper and pa_decap with no core. Note that signoff's own table (spec/table.md in the run folder) and the netlist column of its values.csv say "schematic" for every row of the stage, although pa_core is simulated from its extraction there.

Wire and contact resistance inside the core are not in these figures, since the sign-off simulates a C-only extraction. `make rc` runs the top bench with an RC extraction of the core: Pout is 10.89 dBm at ss_cold and 10.50 dBm at ss, 85 C with 1 mW available, 10.81 and 10.45 dBm with 0.5 mW, and the gate fall 50.7 and 55.0 ps, each inside its limit (doc/layout.md, which also gives tt and ff_hot). The PAE stretch row is not met, and its three attempts are in the design note "Power-added efficiency: three attempts". Not run for these tables: the RC extraction with mismatch samples or with any bench other than the top bench.

<!-- row tables: written by `make datasheet` (benches/datasheet.py) from the last sign-off run; do not edit by hand -->

### The whole stage

Made by `make signoff`, which runs `signoff run -v signoff/pintail.toml`, and read from build/signoff/pintail/spec/values.csv in the run folder build/signoff/pintail. Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch).

| row | figure | unit | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|---|---|
| function_typical | output power at 1.95 GHz into 50 ohm, 0 dBm input, typical corner | dBm | at least 10 | 12.23 (+2.23) |  |  |  | extracted core |
| pout | output power at 1.95 GHz into 50 ohm, 0 dBm input | dBm | at least 10 | 12.23 (+2.23) | 11.37 (+1.37) | 12.84 (+2.84) | 11.37 (+1.37) | extracted core |
| drain_efficiency | fundamental output power over drain supply power | % | at least 35 | 63.46 (+28.5) | 61.54 (+26.5) | 64.22 (+29.2) | 61.32 (+26.3) | extracted core |
| flatness | output power spread over 1.92, 1.95 and 1.98 GHz | dB | at most 1 | 0.2174 (+0.783) | 0.1697 (+0.83) | 0.2426 (+0.757) | 0.1666 (+0.833) | extracted core |
| gate_fall | switch gate fall time, 10 to 90% | ps | at most 60 | 34.17 (+25.8) | 42.56 (+17.4) | 31.51 (+28.5) | 42.67 (+17.3) | extracted core |
| vds_peak | peak switch drain-to-source voltage | V | at most 5.5 | 4.731 (+0.769) | 4.23 (+1.27) | 5.108 (+0.392) | 4.241 (+1.26) | extracted core |
| dc_power | drain, driver and bias supply power together | mW | at most 65 | 62.29 (+2.71) |  |  |  | extracted core |
| duty_mismatch | switch gate duty cycle over mismatch samples | % | 40 to 60 | 52.79 (+7.21), sample 6 |  |  |  | extracted core |
| bias_stability | phase margin of the replica bias loop | deg | at least 60 | 95.57 (+35.6) | 113.3 (+53.3) | 97.86 (+37.9) | 119.9 (+59.9) | schematic |
| bias_startup | bias settled within 1% after the VDDA ramp | ns | at most 500 | 98.13 (+402) | 116.5 (+384) | 97.98 (+402) | 109.5 (+391) | extracted core |
| model_agreement | model output power against the transistors at the same corner | dB | at most 1 | 0.058 (+0.942) | 0.1301 (+0.87) | 0.04356 (+0.956) | 0.1452 (+0.855) | model |
| pae | power-added efficiency counting the driver and bias supplies and the 1 mW input | % | at least 30 (stretch) | 25.2 (-4.8) | 26.4 (-3.6) | 22.38 (-7.62) | 26.38 (-3.62) | extracted core |
| idle_current | VDRAIN current with no carrier, after the supplies are ramped in each order | mA | at most 1 | 4.963e-06 (+1) | 2.984e-06 (+1) | 3.979e-05 (+1) | 4.458e-06 (+1) | extracted core |
| idle_current_mismatch | VDRAIN current with no carrier, over mismatch samples | mA | at most 1 | 5.202e-06 (+1), sample 7 |  |  |  | extracted core |
| idle_vds_peak | peak switch drain voltage while the supplies ramp in each order with no carrier | V | at most 5.5 | 1.353 (+4.15) | 1.286 (+4.21) | 1.424 (+4.08) | 1.285 (+4.21) | extracted core |
| vdda_fall_vds_peak | peak switch drain voltage while VDDA falls to 0 V in 5 ns with VDRV and VDRAIN up and no carrier, and 195 ns after | V | at most 5.5 | 1.352 (+4.15) | 1.282 (+4.22) | 1.422 (+4.08) | 1.282 (+4.22) | extracted core |
| vdda_fall_current | peak VDRAIN current over the same fall | mA | at most 1 | 0.2117 (+0.788) | 0.225 (+0.775) | 0.1578 (+0.842) | 0.2239 (+0.776) | extracted core |
| supply_impedance | impedance of the on-chip VDRAIN node at 1.95 GHz with the envelope supply at 0.3 V, at vdrain=0.3 | ohm | at most 10 | 4.581 (+5.42) | 4.401 (+5.6) | 4.898 (+5.1) | 4.73 (+5.27) | extracted core |
| supply_impedance_peak | largest impedance of the on-chip VDRAIN node below 1.95 GHz, VDRAIN at 0.3 V, at vdrain=0.3 | ohm | none (stretch) | 22.38 | 18.75 | 27.03 | 29.51 | extracted core |
| supply_impedance_peak_freq | frequency of that impedance peak, the VDRAIN wire resonance, at vdrain=0.3 | MHz | none (stretch) | 851.2 | 812.9 | 891.3 | 881.1 | extracted core |
| pgnd_bounce | PGND against the board ground at f0, peak | V | at most 0.12 | 0.03717 (+0.0828) | 0.03301 (+0.087) | 0.03733 (+0.0827) | 0.02998 (+0.09) | extracted core |
| pgnd_bounce_2f0 | PGND against the board ground at 2f0, peak | V | none (stretch) | 0.02451 | 0.01849 | 0.02834 | 0.01845 | extracted core |
| vdda_ripple | VDDA against AGND on chip at f0, peak | V | none (stretch) | 0.00843 | 0.009129 | 0.007726 | 0.006182 | extracted core |
| gate_duty | switch gate duty cycle in the whole stage | % | none (stretch) | 52.56 | 55.28 | 51.55 | 54.84 | extracted core |
| vdrv_min | least on-chip VDRV against PGND over the last ten cycles | V | none (stretch) |  | 1.596 |  |  | extracted core |
| vds_peak_vdrain_rise | peak switch drain voltage, VDRAIN rising from 0 to 1.42 V in 7.1 ns, ff, -40 C, at temp=-40, vdrain_rise=7.1n | V | at most 5.5 |  |  | 5.288 (+0.212) |  | extracted core |
| vds_peak_envelope_step | peak switch drain voltage, VDRAIN stepping from 0.3 to 1.42 V in 5.6 ns with the carrier on, ff, -40 C, at temp=-40, vdrain_edge=8n, vdrain_rise=5.6n, vdrain_start=0.3 | V | at most 5.5 |  |  | 5.333 (+0.167) |  | extracted core |
| vds_peak_ff_cold | peak switch drain voltage at ff, -40 C, 1.98 V, VDRAIN 1.42 V, at temp=-40 | V | at most 5.5 |  |  | 5.318 (+0.182) |  | extracted core |
| pout_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.95 (+0.952) |  |  | extracted core |
| gate_fall_ss_hot | switch gate fall time, 10 to 90%, at ss, 85 C, 1.62 V, at temp=85 | ps | at most 60 |  | 45.76 (+14.2) |  |  | extracted core |
| vds_turn_on | switch drain voltage at the gate's rising 50% crossing, worst cycle of the window | V | none (stretch) | 0.8812 | 0.8861 | 0.8731 | 0.8344 | extracted core |
| gate_overshoot | GATE above the on-chip VDRV or below PGND over the whole run, the larger of the two, ff, -40 C, at temp=-40 | V | at most 0.1 |  |  | 0.04649 (+0.0535) |  | extracted core |
| final_vds_peak | final inverter's peak drain-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.089 |  | extracted core |
| final_vgs_peak | final inverter's peak gate-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.145 |  | extracted core |
| gate_peak | highest switch gate voltage against PGND over the whole run | V | none (stretch) | 1.881 | 1.669 | 2.082 | 1.678 | extracted core |
| gate_excursion | GATE above the on-chip VDRV or below PGND over the whole run, the larger of the two | V | none (stretch) | 0.04985 | 0.1262 | 0.05267 | 0.112 | extracted core |
| carrier_vdda_fall_vds_peak | peak switch drain voltage over the whole run, carrier start and VDDA fall included | V | at most 5.5 | 4.731 (+0.769) | 4.254 (+1.25) | 5.108 (+0.392) | 4.265 (+1.24) | extracted core |
| carrier_vdda_fall_vds_peak_low | peak switch drain voltage over the same run with VDRAIN at 0.3 V, at vdrain=0.3 | V | at most 5.5 | 1.209 (+4.29) | 1.178 (+4.32) | 1.242 (+4.26) | 1.173 (+4.33) | extracted core |
| carrier_vdda_fall_current | mean magnitude of the VDRAIN current over the last 50 ns of the run, from 60 ns after VDDA is down | mA | at most 1 | 0.06443 (+0.936) | 0.06585 (+0.934) | 0.08463 (+0.915) | 0.07865 (+0.921) | extracted core |
| carrier_vdda_fall_current_low | the same VDRAIN current with VDRAIN at 0.3 V, at vdrain=0.3 | mA | at most 1 | 0.06449 (+0.936) | 0.06592 (+0.934) | 0.08471 (+0.915) | 0.07873 (+0.921) | extracted core |
| carrier_vdda_fall_gate_peak | highest switch gate voltage against PGND over the run with the VDDA fall | V | none (stretch) | 1.881 | 1.733 | 2.082 | 1.704 | extracted core |
| carrier_vdda_fall_gate_peak_low | the same gate peak with VDRAIN at 0.3 V, at vdrain=0.3 | V | none (stretch) | 1.883 | 1.721 | 2.084 | 1.691 | extracted core |
| pout_input_low | output power with 0.5 mW (-3 dBm) available at the input, the bottom of the input range | dBm | at least 10 | 12.19 (+2.19) | 11.31 (+1.31) | 12.82 (+2.82) | 11.25 (+1.25) | extracted core |
| input_range_drop | output power with 0.5 mW available against that with 1 mW, magnitude of the difference | dB | at most 0.3 | 0.03229 (+0.268) | 0.06319 (+0.237) | 0.02467 (+0.275) | 0.1235 (+0.177) | extracted core |
| pout_input_low_ss_hot | output power with 0.5 mW available, ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.91 (+0.912) |  |  | extracted core |
| input_range_drop_ss_hot | output power with 0.5 mW available against that with 1 mW at ss, 85 C, magnitude, at temp=85 | dB | at most 0.3 |  | 0.04023 (+0.26) |  |  | extracted core |
| pout_mismatch_input_low | output power over mismatch samples with 0.5 mW available, at pin_avail=0.5m | dBm | at least 10 |  |  |  | 11.11 (+1.11), sample 4 | extracted core |
| vds_peak_input_high | peak switch drain voltage with 2 mW (+3 dBm) available, ff, -40 C, 1.98 V, VDRAIN 1.42 V, at pin_avail=2m, temp=-40 | V | at most 5.5 |  |  | 5.316 (+0.184) |  | extracted core |
| pout_margin | output power at the slow corners, held 0.5 dB above the specification's 10 dBm | dBm | at least 10.5 |  | 11.37 (+0.875) |  | 11.37 (+0.873) | extracted core |
| pout_margin_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, held 0.5 dB above the specification's 10 dBm, at temp=85 | dBm | at least 10.5 |  | 10.95 (+0.452) |  |  | extracted core |
| bias_offset | BIAS below the input inverter's trip point, no carrier | mV | at least 15 | 19.35 (+4.35), sample 1 | 23.23 (+8.23), sample 1 | 22.41 (+7.41), sample 1 |  | extracted core |
| duty_mismatch_corners | switch gate duty cycle over mismatch samples at the slow and fast corners | % | 40 to 60 |  | 55.84 (+4.16), sample 6 | 51.76 (+8.24), sample 6 |  | extracted core |
| pout_mismatch | output power at 1.95 GHz over mismatch samples | dBm | at least 10 | 12.2 (+2.2), sample 4 | 11.31 (+1.31), sample 4 | 12.82 (+2.82), sample 4 | 11.3 (+1.3), sample 4 | extracted core |
| substrate_vds_min | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.7274 | -0.7509 | -0.7054 | -0.7513 | extracted core |
| substrate_vds_min_run | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.7509 | -0.7677 | -0.7342 | -0.767 | extracted core |
| substrate_charge | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0 V, at vdrain_hold=0 | pC | none (stretch) | 0.191 | 0.08879 | 0.3105 | 0.0898 | extracted core |
| substrate_vds_min_floor | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0.3 V, the envelope's floor, at vdrain_hold=0.3 | V | none (stretch) | -0.6088 | -0.5711 | -0.6084 | -0.5693 | extracted core |
| substrate_vds_min_run_floor | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | V | none (stretch) | -0.7509 | -0.7608 | -0.7342 | -0.7584 | extracted core |
| substrate_charge_floor | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | pC | none (stretch) | 0.01284 | 0.0003186 | 0.06229 | 0.0003003 | extracted core |
| harmonic_h2 | second harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -17.41 | -18.39 | -17.03 | -18.27 | extracted core |
| harmonic_h3 | third harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -37.15 | -36.82 | -36.13 | -36.63 | extracted core |
| supply_current_vdrain | mean VDRAIN current with the carrier on, over the last ten cycles | mA | none (stretch) | 19.49 | 17.42 | 21.09 | 17.48 | extracted core |
| supply_current_vdrv | mean VDRV current with the carrier on, over the last ten cycles | mA | none (stretch) | 19.11 | 15.71 | 23.48 | 15.67 | extracted core |
| supply_current_vdda | mean VDDA current with the carrier on, over the last ten cycles | mA | none (stretch) | 0.8741 | 0.2818 | 2.553 | 0.2813 | extracted core |
| rest_current_vdrain | mean VDRAIN current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 5.866e-07 | 7.203e-09 | 3.979e-05 | 5.788e-09 | extracted core |
| rest_current_vdrv | mean VDRV current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 0.02528 | 0.005083 | 0.07656 | 0.005083 | extracted core |
| rest_current_vdda | mean VDDA current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 1.008 | 0.04217 | 3.402 | 0.0431 | extracted core |
| loadpull_vds_peak | peak switch drain voltage over the whole run into a 2:1 load (|Gamma| 1/3 against 50 ohm) at the phase load_phase, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | 4.418 to 6.115 |  | extracted core |
| loadpull_vds_min | least switch drain voltage over the last ten cycles into the same 2:1 load, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | -0.772 to -0.118 |  | extracted core |
| loadpull_power | power delivered into the same 2:1 load, 0.5 Re(V I*) of the f0 components of the port's voltage and current over the last ten cycles, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | dBm | none (stretch) |  |  | 11.32 to 14.36 |  | extracted core |
| input_match_worst | largest S11 at the IN pad against 50 ohm over 1.92-1.98 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -12.53 | -12.98 | -12.6 | -10.76 | extracted core |
| input_match_f0 | S11 at the IN pad against 50 ohm at 1.95 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -13.21 | -13.83 | -13.05 | -11.09 | extracted core |
| model_current_agreement | model VDRAIN current against the transistors' at VDRAIN 0.3 V, magnitude of the difference over the transistors' current | % | at most 10 | 0.1926 (+9.81) | 7.23 (+2.77) | 1.892 (+8.11) | 7.003 (+3) | model |
| model_phase_error | phase of the model's output at f0 less the transistors', at the corner's VDRAIN, wrapped to +-180 | deg | none (stretch) | -0.7603 | 0.06344 | -0.9274 | 0.09926 | model |
| model_phase_error_low | model's output phase at VDRAIN 0.3 V relative to the corner's VDRAIN, less the transistors' relative phase | deg | none (stretch) | 1.805 | -4.622 | 4.348 | -4.417 | model |
| model_pout_fit_residual | worst residual of the Pout parabola against the model over VDRAIN 0.3-1.42 V | mW | none (stretch) | 0.05484 | 0.03891 | 0.02516 | 0.04391 | model |
| model_current_fit_residual | worst residual of the VDRAIN current parabola against the model over VDRAIN 0.3-1.42 V | mA | none (stretch) | 0.01736 | 0.03918 | 0.01623 | 0.04221 | model |
| model_efficiency_fit_error | worst difference of the efficiency from the two parabolas against the model's own, over VDRAIN 0.3-1.42 V, in points | % | none (stretch) | 7.385 | 1.501 | 3.713 | 1.167 | model |

### Supply current

Mean current of each rail in mA, from the same run. With the carrier on it is taken over the last ten cycles of the top bench at 0 dBm, and with the carrier off over the last 100 ns of the idle bench's power-up runs, the worst of its six supply orders.

| rail | carrier | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|---|
| VDRAIN | on | 19.49 | 17.42 | 21.09 | 17.48 |
| VDRAIN | off | 5.866e-07 | 7.203e-09 | 3.979e-05 | 5.788e-09 |
| VDRV | on | 19.11 | 15.71 | 23.48 | 15.67 |
| VDRV | off | 0.02528 | 0.005083 | 0.07656 | 0.005083 |
| VDDA | on | 0.8741 | 0.2818 | 2.553 | 0.2813 |
| VDDA | off | 1.008 | 0.04217 | 3.402 | 0.0431 |

### The drawn core alone

Made by `make signoff`, which runs `signoff run -v signoff/pa_core.toml`, and read from build/signoff/pa_core/spec/values.csv in the run folder build/signoff/pa_core. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| core_gate_fall | switch gate fall time, 10 to 90%, of the drawn core alone, DRV driven like the taper, drain on the lumped network | ps | at most 60 | 37.22 (+22.8) | 33.43 (+26.6) | 39.38 (+20.6) | extracted |
| drain_shunt_c | large-signal DRAIN capacitance from 0 V to 3.65 x VDRAIN with the switch off, devices and wiring | fF | none (stretch) | 623.7 | 627 | 619.6 | extracted |
| core_width | width of the drawn core's box | um | none (stretch) | 73.28 |  |  | drawn |
| core_height | height of the drawn core's box | um | none (stretch) | 43.6 |  |  | drawn |

### Area

The drawn core's box comes from build/signoff/pa_core/spec/values.csv. Every other block is estimated from its devices in build/cells: the gate and S/D strips of each MOS, each MIM plate and each resistor body, times the ratio of the drawn core's box to its own devices (2.27). The spirals are the footprints of the kit's coil cells, counted from netlist/pa_top.spice.

| block | devices (um2) | area (um2) | how |
|---|---|---|---|
| pa_input | 1208 | 2735 | estimated, its devices times 2.27 |
| pa_bias | 809 | 1833 | estimated, its devices times 2.27 |
| pa_taper | 336 | 760 | estimated, its devices times 2.27 |
| pa_core | 1411 | 3195 | drawn, the box of make layout |
| pa_decap | 35685 | 80827 | estimated, its devices times 2.27 |
| pa_hold | 592 | 1340 | estimated, its devices times 2.27 |
| pa_tank | 7210 | 16331 | estimated, its devices times 2.27 |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| total | | 250122 | |

<!-- end of the row tables -->

## Waveforms and curves

The plots are made by `make plots`, which runs the top bench with `signoff sim` on a copy of signoff/pintail.toml cut before the project's own rows, so that only the points asked for are simulated, and renders the core's GDS. Each plot's title names its runs and the revision that they ran on. It is not part of CI.

![Drain and switch gate at tt and at ff, -40 C](plots/waveforms.png)

*Drain and switch gate over the last four carrier cycles at tt and at ff, -40 C, 1.98 V and VDRAIN 1.42 V, the crossing with the highest drain peak.* The switch turns off on the gate's falling edge, the drain rises to 4.7 V at tt and 5.3 V at ff, -40 C, and comes back down before the gate rises again. It is still at about 0.9 V when the gate crosses 50% (row vds_turn_on), which is as low as the ff, -40 C drain peak lets us tune it (design note "Drain voltage at switch turn-on"). The gate is high for about 53% of the cycle, which the network, tuned with excess reactance, turns into more power at ss.

![Pout from 1.92 to 1.98 GHz at every corner and crossing with a Pout row](plots/band.png)

*Pout at seven carriers from 1.92 to 1.98 GHz at tt, ss_cold, ff_hot, ss_cold_rc_low and ss, 85 C, each measured at its own carrier.* Pout falls by 0.17 to 0.24 dB across the band, the same as the flatness row gives from three carriers. The bench's own measurement step takes Pout at 1.95 GHz whatever f0 is set to, so `make plots` measures each run's waveforms again at its own carrier. The ss_cold and ss_cold_rc_low curves lie within 0.01 dB of each other, so one hides the other. The lowest curve, ss at 85 C, stays above 10.8 dBm across the band.

![Pout and drain efficiency against available input power](plots/input_power.png)

*Pout and drain efficiency against the available input power from -6 to +3 dBm at tt, ss_cold and ff_hot.* Over the specified -3 to +3 dBm Pout moves by at most 0.1 dB (ss_cold), and at -6 dBm the ss_cold curve is 0.3 dB below its 0 dBm figure, because the input stage starts to lose its full swing there. The points are in build/plots/input_power.csv.

![Pout, drain efficiency and PAE against VDRV](plots/vdrv.png)

*Pout, drain efficiency and PAE against the driver rail VDRV from 1.5 to 1.98 V, VDDA at the corner's value.* A lower VDRV saves driver power and raises PAE by about 1 point for each 0.1 V, but takes Pout down by 0.15 to 0.18 dB for each 0.1 V and slows the gate's fall, from 34 to 45 ps at tt and from 34 to 49 ps at ss_cold between 1.8 and 1.5 V. The rows hold VDRV at 1.62-1.98 V, and the points are in build/plots/vdrv.csv.

![pa_core as drawn](plots/pa_core_layout.png)

*The drawn core pa_core, 73.28 by 43.60 um, from build/layout/pa_core.gds (`make layout`), rendered by KLayout with the kit's layer colours (run by `make plots`).* The final inverter is on the left, pull-up and pull-down pieces side by side in four slices. The switch rows sit inside their double guard ring on the right, a p+ ring at PGND and an n-well ring at VDRV around it, with the DRAIN bus at the right edge (doc/layout.md). The m2 strips along the top and bottom edges bring VDRV to the n-well ring.

![Pout and drain efficiency against VDRAIN, model and transistors](plots/model_vdrain.png)

*Pout and drain efficiency against VDRAIN from 0.3 to 1.42 V at tt, ss_cold and ff_hot: the model on 23 points (line), the Pout parabola and the efficiency from the Pout and current parabolas (dashed), and the whole stage with the extracted core at 0.3, 0.5, 0.8, 1.1 and 1.35 V (dots), from `make model` and `make plot-model`.* Pout agrees within 0.29 dB and the VDRAIN current within 7.3% at every point (doc/model-check.md). The drain efficiency rises above 100% at low VDRAIN in both, because the gate edges push power from VDRV into the load. The shaded range, 0.8 V and up, is where the model's efficiency is within 5 points of the transistors' at every corner. Below it the model misses by up to 10.3 points (ss_cold at 0.3 V), still close in a figure that is 150-200% there.

![Phase of the output against VDRAIN, model and transistors](plots/ampm.png)

*AM-PM: the phase of the output's f0 component against VDRAIN, relative to its phase at the corner's VDRAIN, from the model (line) and the stage (dots), from `make model` and `make plot-model`.* The output lags by 47 to 49 degrees at 0.3 V at every corner. The model follows the transistors within 4.6 degrees, the worst at 0.3 V.

## Envelope operation

For envelope elimination and restoration VDRAIN carries the amplitude (0.3 to 1.42 V, at most 0.2 V/ns) and IN carries the phase at a constant level. Over that range the model's parabolas at tt are

    Pout = 1.022 - 1.235 VDRAIN + 9.631 VDRAIN^2  (mW)
    I(VDRAIN) = -1.697 + 15.01 VDRAIN + 0.541 VDRAIN^2  (mA)

and the other corners are in doc/model-check.md. They follow the model within 0.07 mW and 0.05 mA at every corner, and the efficiency taken from the two follows the model's own within 9 points (printed rows model_pout_fit_residual, model_current_fit_residual and model_efficiency_fit_error, from the model bench at every corner).

`make envelope` drives the model's sweep with a seeded W-CDMA uplink (3.84 Mcps, 12.2 kbps reference channel, RRC 0.22, 15 slots), its envelope mapped to VDRAIN through the inverse of the Pout parabola, floored at 0.3 V, through a 20 MHz single pole and the slew limit, with the phase path delayed by the pole's 8 ns (doc/envelope.md). The adjacent-channel leakage misses 3GPP TS 25.101 ("Adjacent Channel Leakage power Ratio", 33 dB at 5 MHz and 43 dB at 10 MHz) at every corner:

| corner | 5 MHz, worse side (dB) | 10 MHz, worse side (dB) | mean Pout (dBm) |
|---|---|---|---|
| tt | 26.3 | 39.8 | 9.24 |
| ss_cold | 25.7 | 38.0 | 8.94 |
| ff_hot | 27.7 | 41.0 | 9.40 |

The AM-PM is what limits it. Applied alone to an ideal stage it gives 26.7 to 28.6 dB at 5 MHz, while the 0.3 V floor alone gives 49.7 dB, the aligned 20 MHz path 58.9 dB and the slew limit nothing measurable (the steepest VDRAIN slope is 0.016 V/ns). Without the 8 ns alignment the path alone gives 39.2 dB, not the 25 dB of an earlier estimate. An integrator should therefore predistort the phase as well as the amplitude, from the AM-PM curve above. That has not been simulated here, and the model's own phase error of up to 4.6 degrees at 0.3 V bounds how far the model can take it. Note also that the mean Pout of an envelope-tracked W-CDMA carrier is about 3.5 dB (its peak-to-average ratio) below the carrier's constant-envelope Pout, since the envelope's peak is mapped to 1.42 V.
