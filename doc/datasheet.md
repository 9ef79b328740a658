# pintail datasheet

pintail is the class-E driver stage of a UMTS transmit path on SKY130. It takes a carrier at 1.92-1.98 GHz from 50 ohm, from -3 to +3 dBm available, and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An input step-up (the kit's 5.8 nH spiral into a 174 ohm termination) raises the carrier 1.8 times at the input stage. Two input inverters, biased just below their trip point by a replica, amplify it, and a five-stage taper and a final inverter square it up to drive one thick-oxide switch (nfet_g5v0d10v5, 1.2 mm in 160 fingers). A second spiral from the switch gate to a bypassed node, the gate tank, carries part of the gate's charge from one half-cycle to the next. A lumped network with a finite DC feed shapes the drain and matches it to the port. The switch's own drain capacitance and its routing are the class-E shunt capacitance. The drain supply VDRAIN has a pin of its own, so that an envelope modulator can drive it later. A small hold in the VDRV domain, pa_hold, keeps the switch off if VDDA falls while VDRAIN is up. An enable pin, EN, turns the stage off to under 1 uA a rail, with the switch gate held low, and back on in 200 ns. A Python model gives Pout, the VDRAIN current and the output's phase against VDRAIN for the envelope restoration (doc/model.md), and a W-CDMA uplink run through it shows what the envelope path costs in adjacent-channel leakage (doc/envelope.md).

## Pins

| pin | kind | min | typ | max | unit | notes |
|---|---|---|---|---|---|---|
| IN | RF input | -3 | 0 | +3 | dBm available from 50 ohm | 1.92-1.98 GHz. The step-up spiral into a 174 ohm poly termination and 0.67 pF to AGND, AC coupled to the input stage |
| DRAIN | RF output | | 3.7 x VDRAIN | 5.5 | V peak | switch drain, into the lumped network and the 50 ohm port. The 5.5 V holds with a 50 ohm port |
| VDRAIN | supply | 0.3 | 1.35 | 1.42 | V | 1.28-1.42 V for the rows, down to 0.3 V under an envelope modulator. At most 0.2 V/ns. MIM decoupling on chip |
| VDRV | supply | 1.62 | 1.8 | 1.98 | V | taper and final inverter (behind the enable's header), pa_hold and pa_enable_drv. At most 0.02 V/ns while VDRAIN is up |
| VDDA | supply | 1.62 | 1.8 | 1.98 | V | input stage and bias. May fall in 10 ns or more, also with VDRAIN up |
| PGND | ground | | 0 | | V | switch source, taper, final inverter, substrate. Eight bond wires |
| AGND | ground | | 0 | | V | termination, input stage and bias. Own pad and wire |
| EN | logic input | 0 | | VDDA | V | 1.8 V CMOS in the VDDA domain (AGND), high for on, read at one gate input. Changes only with VDRAIN at 0.3 V or below; the stage is ready 200 ns after it rises |

The supply current of each rail at every corner, with the carrier on and off, is in the table "Supply current" below the row tables. With the carrier off, VDDA draws 0.04 to 3.4 mA, more than with the carrier at tt and ff_hot, because the replica and the input inverter then rest at their trip point and conduct through both devices. VDRAIN draws under 0.1 uA, and VDRV under 0.1 mA, most of it pa_hold's mirror. With EN low every rail draws under 1 uA at every corner, with the carrier on at +3 dBm and VDRAIN at its value (rows off_current_vdrain, off_current_vdrv and off_current_vdda, at most 10 uA).

## Where the block ends

The die holds the eight cells, the two spirals and every decoupling capacitor. The DC feed, the series resonator and the output match are not on the die. They sit between the drain and the die side of the output and VDRAIN bond wires, since the output pad is on the 50 ohm side of the match, so they belong on a passive die (or thick-metal passives) bonded next to the drain with no wire of its own. Their inductors need a Q of 30 at 1.95 GHz, which the kit's spirals do not reach (the 5.8 nH sky130_fd_pr__ind_05_125 has about 20).

| part | where | value | Q at 1.95 GHz | cell or netlist |
|---|---|---|---|---|
| switch and final inverter | die, drawn | nfet_g5v0d10v5 1.2 mm in 160 fingers, pull-down 440 um (low-Vt), pull-up 600 um | | pa_core |
| input stage, termination and bias replica | die, drawn | 174 ohm poly, 0.67 pF MIM to AGND, two inverters, the replica matched to the first | | pa_input |
| input step-up | die | sky130_fd_pr__ind_05_125, 5.8 nH, 3.5 ohm | about 20 | netlist/pa_top.spice |
| gate tank spiral | die | sky130_fd_pr__ind_05_125, 5.8 nH, 3.5 ohm | about 20 | netlist/pa_top.spice |
| gate tank bypass | die | 5.4 pF MIM, and 9 pF MIM behind 30 ohm | | pa_tank |
| driver taper | die, drawn | five stages, the first a NAND with END, up to 300/150 um | | pa_taper |
| VDDA-fall hold | die, drawn | a 0.5 pF MIM onto a pfet mirror, 4 um pull-down on the taper input | | pa_hold |
| enable, VDDA domain | die, drawn | footer drive and ENA, ENF 4-9 ns delayed off | | pa_enable |
| enable, VDRV domain | die, drawn | END (90 ns delayed on), ENH, and the 6 mm high-Vt header of the driver's rail | | pa_enable_drv |
| VDRV decoupling | die, behind the header | 33 pF MOS, and 79 pF MOS behind 3 ohm | | pa_decap |
| VDDA decoupling | die | 4 pF MOS, and 35 pF MOS behind 3 ohm | | pa_decap |
| VDRAIN decoupling | die | 9 pF MIM, and 20 pF MIM behind 4 ohm | | pa_decap |
| DC feed Lfeed | passive die | 6.243 nH | 30 | netlist/network.spice |
| series resonator L0, C0 | passive die | 18.77 nH, 0.40 pF | 30, 100 | netlist/network.spice |
| match Cm (to PGND), Lm (to the pad) | passive die | 0.714 pF, 2.199 nH | 100, 30 | netlist/network.spice |
| bond wires | package | 1 nH and 50 mohm each, eight on PGND (K 0.3 and 0.2), 170 fF pads | | netlist/package.spice |

The area of each block is in the table "Area" below the row tables, and a picture of each drawn block is with the plots further down. Every active block is drawn, each by its own script in layout/ (doc/layout.md for the core, doc/blocks.md for the others). The decoupling and the tank's bypass are estimated from their devices, and the two spirals take their footprint from the kit's coil cell of the same turns and inner size, 270 x 265 um each, with no keep-out added. The spirals are about 0.14 mm2 of the stage's AREA_TOTAL mm2, and the decoupling capacitors most of the rest. The ratio taken from the drawn blocks carries their routing, so it likely overstates the decoupling arrays, whose devices tile densely. The blocks are not yet placed in a floorplan, so the wires between them and to the spirals are estimates.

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

EN turns the stage on and off, and changes only while VDRAIN is at 0.3 V or below:

1. With VDDA and VDRV up, the carrier present and VDRAIN at 0.3 V or below, EN rises.
2. After the ready time, 200 ns, VDRAIN may rise at up to 0.2 V/ns.
3. To turn off, VDRAIN comes down to 0.3 V or below, then EN falls.

An enable with VDRAIN up is an abrupt carrier start on a settled VDRAIN, which overshoots the drain at the first turn-off, as above. EN toggled with VDRAIN at 1.42 V drives the drain to 4.7 to 5.2 V (row enable_toggle_high_vds_peak), which the rows do not cover against 5.5 V.

VDRAIN must never move faster than 0.2 V/ns, whether it rises, falls or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. While VDRAIN is up, VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns). VDDA may fall at any time, also with VDRAIN up, if the fall takes 10 ns or more: the hold pa_hold keeps the switch off while the input stage loses its supply. A 5 ns fall is clean at every corner but partly turns the switch on at ff, 85 C with the rails at 1.62 V. Once VDDA has gone with VDRAIN up, VDRAIN must fall before VDDA returns. An abrupt carrier or a late VDRV on a settled VDRAIN overshoots the drain at the first turn-off (design notes "Switch on during a fast VDDA fall", "Drain overshoot when the carrier starts" and "Drain overshoot on a fast VDRAIN edge"). The benches start the carrier at 1 ns and ramp VDRAIN up over 10 ns from 2 ns.

## Enable

| figure | min | typ | max | unit | row |
|---|---|---|---|---|---|
| EN high, as the benches drive it | | VDDA | | V | |
| EN low, as the benches drive it | | 0 | | V | |
| ready time after EN rises | | 68 to 109 | 200 | ns | enable_ready_time (at most 1 us), 120 ns at ss, 85 C (doc/crossings.md); 200 ns is the figure the enable_ready bench uses |
| Pout once ready, against a stage enabled throughout | | | 0.001 | dB | enable_ready_pout (at most 0.1) |
| current of each rail with EN low | | under 1 | 10 | uA | off_current_* |
| Pout with EN low and +3 dBm available | | -53 | -40 | dBm | isolation |
| switch gate held low after EN falls | | at once | | | through the taper's first stage |
| bias and input stage off after EN falls | | 4 | | ns | after the switch gate is held |

With EN low, the bias, the input stage and pa_hold draw nothing, a header cuts the taper, the final inverter and their decoupling off VDRV, and the switch gate rests low; the gate tank's node GMEAN comes to rest with it. When EN rises, the switch gate is held low from the taper for about 90 ns while BIAS settles, pa_hold's sense node returns to rest and the driver's rail comes up behind the header; then the carrier runs. EN is read by a minimum CMOS inverter on VDDA, so its switching level is near half of VDDA; it was not characterised beyond the benches' EN at 0 V and at VDDA, with 1 ns edges.

## Carrier lost with VDRAIN up

If the carrier stops while VDRAIN is up, the input stage settles at its bias and the switch stops. Where the carrier stops with the switch gate high, the last gate pulse lasts up to 0.9 ns at the slow corners, the feed's current grows in the meantime, and the drain peaks at up to 6.21 V at ss_cold_rc_low and 5.97 V at ss_cold (carrier_stop bench, the carrier cut within 1 ps at eight phases of a cycle, row carrier_stop_vds_peak). That is above the specification's 5.5 V and below the 11.0 V to which the kit documents the switch's models (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET). At tt and ff_hot the peak stays under 5.5 V. After the stop the switch is off, VDRAIN draws under 0.1 uA, and GATE stays within 0.13 V of its rails. The integrator should take VDRAIN down to 0.3 V, at 0.2 V/ns, as soon as the carrier is lost, and hold it there until the carrier is back; EN may then be taken low. The row stays in signoff/pending with its three recorded attempts (design note "Drain peak when the carrier stops under a settled VDRAIN").

## Absolute maximum ratings

These are the levels up to which the simulations keep every device within the limit that the rows hold it to, the specification's or the kit's. They are not reliability data, and nothing beyond them has been simulated.

| pin | rating | limiting device and its limit | source of the limit |
|---|---|---|---|
| VDRAIN | 1.42 V, and at most 0.2 V/ns | switch drain peak, 5.5 V with a 50 ohm port (5.32 V at ff, -40 C) | the specification; the switch's models are valid to 11.0 V of VDS (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET) |
| DRAIN | 5.5 V peak into 50 ohm | nfet_g5v0d10v5, VDS 11.0 V and VGS 5.5 V | SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET. Into a 2:1 mismatch see "Load mismatch" |
| VDRV | 1.98 V | 1.8 V devices of the taper and final inverter, VDS and VGS 1.95 V | SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET. The top of the range is above it (below) |
| VDDA | 1.98 V | 1.8 V devices of the input stage and bias, 1.95 V | as VDRV |
| EN | 0 to 1.98 V | the gate of pa_enable's input inverter, a 1.8 V device, VGS 1.95 V | as VDRV. Only EN at 0 V and at VDDA has been simulated |
| IN | +3 dBm available from 50 ohm | drain peak at ff, -40 C with 2 mW available, 5.32 V of 5.5 V (row vds_peak_input_high) | the specification |
| temperature | -40 to 85 C | every row | the specification |

## Stress on the devices

The switch is a thick-oxide device, and its drain stays below the specification's 5.5 V at every corner and crossing in the supply sequence (rows vds_peak, vds_peak_ff_cold, vds_peak_vdrain_rise, vds_peak_envelope_step and vds_peak_input_high). The taper and the final inverter are 1.8 V devices, whose models the kit's documentation gives as valid to 1.95 V of VDS and VGS (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET). The top of the specification's VDRV range, 1.98 V, is above that, so at the ff corners every thin-oxide device on VDRV sees more than 1.95 V whatever the circuit does. On chip, VDRV rings to about 2.08 V when the carrier starts.

The gate tank holds GATE, the final inverter's drain, within 50 mV of the driver's rails (PGND and the rail behind the enable's header) at ff, -40 C over the whole run, carrier start included (row gate_overshoot, at most 0.1 V), and within 50 mV over an EN toggle at ff_hot, ff, -40 C and ff, 85 C with the rails at 1.62 V (rows enable_toggle_gate and enable_toggle_gate_fast_low). There the final inverter's peak VDS is 2.02 V and its peak VGS 2.08 V, which is DRV ringing above the on-chip VDRV (rows final_vds_peak and final_vgs_peak). At ss, -40 C GATE dips 0.11 V below PGND in every cycle (0.13 V when the carrier starts, 0.17 V when an EN rise restarts it, row enable_toggle_gate_slow), which puts at most 1.75 V across the pull-up, since VDRV is 1.62 V there.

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

S11 at the IN pad, from an AC run of the whole stage in its package at its operating point with no carrier (input_match bench, the kit's spiral model and the input stage's own load), is -13.2 dB at 1.95 GHz at tt and at worst -10.8 dB over the band, at 1.98 GHz with the termination at its low end (rows input_match_f0 and input_match_worst). The corners put the poly termination at both ends of its spread: at its high end (ss_cold) S11 is -13.8 dB at f0 and -13.0 dB at worst, at its low end -13.0 and -12.6 dB at ff_hot and -11.1 and -10.8 dB at ss_cold_rc_low, where the input stage is slowest too. The pad sees 57 + j23 ohm at f0 at tt, so the step-up is tuned below the band. The earlier figure of under -25 dB came from a hand model of the match and does not hold (design note "Input match of the whole stage"). The input stage switches on the carrier, so the large-signal match differs from this small-signal figure, and it has not been simulated.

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

Wire and contact resistance inside the core are not in these figures, since the sign-off simulates a C-only extraction. `make rc` runs the top bench with an RC extraction of the core. With the enable, at ss, 85 C, Pout is 10.44 dBm with 1 mW available and 10.39 dBm with 0.5 mW, and the gate fall 55.6 ps, each inside the specification's limit but 0.06 dB short of the project's own 0.5 dB margin, which its rows hold on the C-only core. Before the enable, `make rc` gave 10.89 and 10.50 dBm at ss_cold and ss, 85 C with 1 mW (doc/layout.md, which also gives tt and ff_hot); those four points were not run again. The PAE stretch row is not met, and its three attempts are in the design note "Power-added efficiency: three attempts". Not run for these tables: the RC extraction with mismatch samples or with any bench other than the top bench.

<!-- row tables: written by `make datasheet` (report/datasheet.py) from the last sign-off run; do not edit by hand -->

### The whole stage

Made by `make signoff`, which runs `signoff run -v signoff/pintail.toml`, and read from build/signoff/pintail/spec/values.csv in the run folder build/signoff/pintail. Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch); carrier_stop_vds_peak at ss_cold, ss_cold_rc_low.

| row | figure | unit | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|---|---|
| function_typical | output power at 1.95 GHz into 50 ohm, 0 dBm input, typical corner | dBm | at least 10 | 12.2 (+2.2) |  |  |  | extracted core |
| pout | output power at 1.95 GHz into 50 ohm, 0 dBm input | dBm | at least 10 | 12.2 (+2.2) | 11.33 (+1.33) | 12.81 (+2.81) | 11.32 (+1.32) | extracted core |
| drain_efficiency | fundamental output power over drain supply power | % | at least 35 | 63.23 (+28.2) | 61.23 (+26.2) | 63.9 (+28.9) | 60.97 (+26) | extracted core |
| flatness | output power spread over 1.92, 1.95 and 1.98 GHz | dB | at most 1 | 0.2193 (+0.781) | 0.1731 (+0.827) | 0.2378 (+0.762) | 0.1686 (+0.831) | extracted core |
| gate_fall | switch gate fall time, 10 to 90% | ps | at most 60 | 34.5 (+25.5) | 43.4 (+16.6) | 31.84 (+28.2) | 43.51 (+16.5) | extracted core |
| vds_peak | peak switch drain-to-source voltage | V | at most 5.5 | 4.718 (+0.782) | 4.201 (+1.3) | 5.093 (+0.407) | 4.21 (+1.29) | extracted core |
| dc_power | drain, driver and bias supply power together | mW | at most 65 | 61.84 (+3.16) |  |  |  | extracted core |
| duty_mismatch | switch gate duty cycle over mismatch samples | % | 40 to 60 | 52.8 (+7.2), sample 7 |  |  |  | extracted core |
| bias_stability | phase margin of the replica bias loop | deg | at least 60 | 95.68 (+35.7) | 113.4 (+53.4) | 97.98 (+38) | 120 (+60) | schematic |
| bias_startup | bias settled within 1% after the VDDA ramp | ns | at most 500 | 98.19 (+402) | 111.2 (+389) | 98.13 (+402) | 106.9 (+393) | extracted core |
| model_agreement | model output power against the transistors at the same corner | dB | at most 1 | 0.06293 (+0.937) | 0.1421 (+0.858) | 0.04812 (+0.952) | 0.1582 (+0.842) | model |
| pae | power-added efficiency counting the driver and bias supplies and the 1 mW input | % | at least 30 (stretch) | 25.21 (-4.79) | 26.3 (-3.7) | 22.5 (-7.5) | 26.27 (-3.73) | extracted core |
| idle_current | VDRAIN current with no carrier, after the supplies are ramped in each order | mA | at most 1 | 2.837e-06 (+1) | 3.019e-06 (+1) | 3.979e-05 (+1) | 2.933e-06 (+1) | extracted core |
| idle_current_mismatch | VDRAIN current with no carrier, over mismatch samples | mA | at most 1 | 3.051e-06 (+1), sample 3 |  |  |  | extracted core |
| idle_vds_peak | peak switch drain voltage while the supplies ramp in each order with no carrier | V | at most 5.5 | 1.357 (+4.14) | 1.296 (+4.2) | 1.425 (+4.07) | 1.299 (+4.2) | extracted core |
| vdda_fall_vds_peak | peak switch drain voltage while VDDA falls to 0 V in 5 ns with VDRV and VDRAIN up and no carrier, and 195 ns after | V | at most 5.5 | 1.352 (+4.15) | 1.282 (+4.22) | 1.422 (+4.08) | 1.282 (+4.22) | extracted core |
| vdda_fall_current | peak VDRAIN current over the same fall | mA | at most 1 | 0.2279 (+0.772) | 0.2367 (+0.763) | 0.1634 (+0.837) | 0.239 (+0.761) | extracted core |
| supply_impedance | impedance of the on-chip VDRAIN node at 1.95 GHz with the envelope supply at 0.3 V, at vdrain=0.3 | ohm | at most 10 | 4.574 (+5.43) | 4.395 (+5.61) | 4.889 (+5.11) | 4.723 (+5.28) | extracted core |
| supply_impedance_peak | largest impedance of the on-chip VDRAIN node below 1.95 GHz, VDRAIN at 0.3 V, at vdrain=0.3 | ohm | none (stretch) | 21.84 | 18.3 | 25.92 | 28.38 | extracted core |
| supply_impedance_peak_freq | frequency of that impedance peak, the VDRAIN wire resonance, at vdrain=0.3 | MHz | none (stretch) | 841.5 | 803.6 | 881.1 | 881.1 | extracted core |
| pgnd_bounce | PGND against the board ground at f0, peak | V | at most 0.12 | 0.03723 (+0.0828) | 0.03283 (+0.0872) | 0.03745 (+0.0826) | 0.02979 (+0.0902) | extracted core |
| pgnd_bounce_2f0 | PGND against the board ground at 2f0, peak | V | none (stretch) | 0.02483 | 0.01844 | 0.02866 | 0.01842 | extracted core |
| vdda_ripple | VDDA against AGND on chip at f0, peak | V | none (stretch) | 0.00841 | 0.008984 | 0.007664 | 0.00609 | extracted core |
| gate_duty | switch gate duty cycle in the whole stage | % | none (stretch) | 52.53 | 55.65 | 51.45 | 55.16 | extracted core |
| vdrv_min | least on-chip driver rail (VDRV behind the enable's header) against PGND over the last ten cycles | V | none (stretch) |  | 1.582 |  |  | extracted core |
| vds_peak_vdrain_rise | peak switch drain voltage, VDRAIN rising from 0 to 1.42 V in 7.1 ns, ff, -40 C, at temp=-40, vdrain_rise=7.1n | V | at most 5.5 |  |  | 5.281 (+0.219) |  | extracted core |
| vds_peak_envelope_step | peak switch drain voltage, VDRAIN stepping from 0.3 to 1.42 V in 5.6 ns with the carrier on, ff, -40 C, at temp=-40, vdrain_edge=8n, vdrain_rise=5.6n, vdrain_start=0.3 | V | at most 5.5 |  |  | 5.322 (+0.178) |  | extracted core |
| vds_peak_ff_cold | peak switch drain voltage at ff, -40 C, 1.98 V, VDRAIN 1.42 V, at temp=-40 | V | at most 5.5 |  |  | 5.304 (+0.196) |  | extracted core |
| pout_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.9 (+0.898) |  |  | extracted core |
| gate_fall_ss_hot | switch gate fall time, 10 to 90%, at ss, 85 C, 1.62 V, at temp=85 | ps | at most 60 |  | 46.41 (+13.6) |  |  | extracted core |
| vds_turn_on | switch drain voltage at the gate's rising 50% crossing, worst cycle of the window | V | none (stretch) | 0.877 | 0.9 | 0.869 | 0.8445 | extracted core |
| gate_overshoot | GATE above the driver's rail (VDRV behind the enable's header) or below PGND over the whole run, the larger of the two, ff, -40 C, at temp=-40 | V | at most 0.1 |  |  | 0.04963 (+0.0504) |  | extracted core |
| final_vds_peak | final inverter's peak drain-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.023 |  | extracted core |
| final_vgs_peak | final inverter's peak gate-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.078 |  | extracted core |
| gate_peak | highest switch gate voltage against PGND over the whole run | V | none (stretch) | 1.847 | 1.638 | 2.02 | 1.644 | extracted core |
| gate_excursion | GATE above the driver's rail (VDRV behind the enable's header) or below PGND over the whole run, the larger of the two | V | none (stretch) | 0.04994 | 0.1254 | 0.05274 | 0.1129 | extracted core |
| carrier_vdda_fall_vds_peak | peak switch drain voltage over the whole run, carrier start and VDDA fall included | V | at most 5.5 | 4.718 (+0.782) | 4.226 (+1.27) | 5.093 (+0.407) | 4.236 (+1.26) | extracted core |
| carrier_vdda_fall_vds_peak_low | peak switch drain voltage over the same run with VDRAIN at 0.3 V, at vdrain=0.3 | V | at most 5.5 | 1.205 (+4.29) | 1.164 (+4.34) | 1.237 (+4.26) | 1.16 (+4.34) | extracted core |
| carrier_vdda_fall_current | mean magnitude of the VDRAIN current over the last 50 ns of the run, from 60 ns after VDDA is down | mA | at most 1 | 0.09581 (+0.904) | 0.09778 (+0.902) | 0.1195 (+0.88) | 0.1116 (+0.888) | extracted core |
| carrier_vdda_fall_current_low | the same VDRAIN current with VDRAIN at 0.3 V, at vdrain=0.3 | mA | at most 1 | 0.0959 (+0.904) | 0.09788 (+0.902) | 0.1196 (+0.88) | 0.1118 (+0.888) | extracted core |
| carrier_vdda_fall_gate_peak | highest switch gate voltage against PGND over the run with the VDDA fall | V | none (stretch) | 1.847 | 1.713 | 2.02 | 1.674 | extracted core |
| carrier_vdda_fall_gate_peak_low | the same gate peak with VDRAIN at 0.3 V, at vdrain=0.3 | V | none (stretch) | 1.849 | 1.697 | 2.022 | 1.662 | extracted core |
| pout_input_low | output power with 0.5 mW (-3 dBm) available at the input, the bottom of the input range | dBm | at least 10 | 12.16 (+2.16) | 11.26 (+1.26) | 12.78 (+2.78) | 11.18 (+1.18) | extracted core |
| input_range_drop | output power with 0.5 mW available against that with 1 mW, magnitude of the difference | dB | at most 0.3 | 0.03422 (+0.266) | 0.07044 (+0.23) | 0.02684 (+0.273) | 0.1368 (+0.163) | extracted core |
| pout_input_low_ss_hot | output power with 0.5 mW available, ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 10.85 (+0.854) |  |  | extracted core |
| input_range_drop_ss_hot | output power with 0.5 mW available against that with 1 mW at ss, 85 C, magnitude, at temp=85 | dB | at most 0.3 |  | 0.04363 (+0.256) |  |  | extracted core |
| pout_mismatch_input_low | output power over mismatch samples with 0.5 mW available, at pin_avail=0.5m | dBm | at least 10 |  |  |  | 11.08 (+1.08), sample 4 | extracted core |
| vds_peak_input_high | peak switch drain voltage with 2 mW (+3 dBm) available, ff, -40 C, 1.98 V, VDRAIN 1.42 V, at pin_avail=2m, temp=-40 | V | at most 5.5 |  |  | 5.304 (+0.196) |  | extracted core |
| pout_margin | output power at the slow corners, held 0.5 dB above the specification's 10 dBm | dBm | at least 10.5 |  | 11.33 (+0.826) |  | 11.32 (+0.82) | extracted core |
| pout_margin_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, held 0.5 dB above the specification's 10 dBm, at temp=85 | dBm | at least 10.5 |  | 10.9 (+0.398) |  |  | extracted core |
| bias_offset | BIAS below the input inverter's trip point, no carrier | mV | at least 15 | 22.19 (+7.19), sample 10 | 26.06 (+11.1), sample 10 | 25.18 (+10.2), sample 10 |  | extracted core |
| duty_mismatch_corners | switch gate duty cycle over mismatch samples at the slow and fast corners | % | 40 to 60 |  | 56.22 (+3.78), sample 7 | 51.74 (+8.26), sample 10 |  | extracted core |
| pout_mismatch | output power at 1.95 GHz over mismatch samples | dBm | at least 10 | 12.18 (+2.18), sample 4 | 11.29 (+1.29), sample 4 | 12.79 (+2.79), sample 4 | 11.28 (+1.28), sample 4 | extracted core |
| substrate_vds_min | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.7252 | -0.7475 | -0.7016 | -0.7479 | extracted core |
| substrate_vds_min_run | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.7496 | -0.762 | -0.7328 | -0.7609 | extracted core |
| substrate_charge | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0 V, at vdrain_hold=0 | pC | none (stretch) | 0.1868 | 0.08375 | 0.3026 | 0.0848 | extracted core |
| substrate_vds_min_floor | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0.3 V, the envelope's floor, at vdrain_hold=0.3 | V | none (stretch) | -0.6049 | -0.5627 | -0.6031 | -0.5609 | extracted core |
| substrate_vds_min_run_floor | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | V | none (stretch) | -0.7496 | -0.7518 | -0.7328 | -0.7494 | extracted core |
| substrate_charge_floor | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | pC | none (stretch) | 0.0118 | 0.0002469 | 0.0578 | 0.0002323 | extracted core |
| harmonic_h2 | second harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -17.44 | -18.52 | -17.06 | -18.39 | extracted core |
| harmonic_h3 | third harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -37.29 | -36.9 | -36.15 | -36.68 | extracted core |
| supply_current_vdrain | mean VDRAIN current with the carrier on, over the last ten cycles | mA | none (stretch) | 19.44 | 17.32 | 21.03 | 17.37 | extracted core |
| supply_current_vdrv | mean VDRV current with the carrier on, over the last ten cycles | mA | none (stretch) | 18.91 | 15.53 | 23 | 15.49 | extracted core |
| supply_current_vdda | mean VDDA current with the carrier on, over the last ten cycles | mA | none (stretch) | 0.8687 | 0.2845 | 2.504 | 0.2836 | extracted core |
| rest_current_vdrain | mean VDRAIN current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 5.839e-07 | 1.538e-08 | 3.979e-05 | 6.171e-09 | extracted core |
| rest_current_vdrv | mean VDRV current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 0.02542 | 0.005378 | 0.0768 | 0.005112 | extracted core |
| rest_current_vdda | mean VDDA current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 0.9945 | 0.04212 | 3.32 | 0.04305 | extracted core |
| loadpull_vds_peak | peak switch drain voltage over the whole run into a 2:1 load (|Gamma| 1/3 against 50 ohm) at the phase load_phase, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | 4.401 to 6.105 |  | extracted core |
| loadpull_vds_min | least switch drain voltage over the last ten cycles into the same 2:1 load, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | -0.7754 to -0.1137 |  | extracted core |
| loadpull_power | power delivered into the same 2:1 load, 0.5 Re(V I*) of the f0 components of the port's voltage and current over the last ten cycles, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | dBm | none (stretch) |  |  | 11.31 to 14.31 |  | extracted core |
| input_match_worst | largest S11 at the IN pad against 50 ohm over 1.92-1.98 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -12.52 | -12.98 | -12.57 | -10.76 | extracted core |
| input_match_f0 | S11 at the IN pad against 50 ohm at 1.95 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -13.2 | -13.83 | -13.02 | -11.09 | extracted core |
| model_current_agreement | model VDRAIN current against the transistors' at VDRAIN 0.3 V, magnitude of the difference over the transistors' current | % | at most 10 | 0.2827 (+9.72) | 7.458 (+2.54) | 1.871 (+8.13) | 7.241 (+2.76) | model |
| model_phase_error | phase of the model's output at f0 less the transistors', at the corner's VDRAIN, wrapped to +-180 | deg | none (stretch) | -0.7832 | 0.007889 | -0.9518 | 0.04973 | model |
| model_phase_error_low | model's output phase at VDRAIN 0.3 V relative to the corner's VDRAIN, less the transistors' relative phase | deg | none (stretch) | 1.815 | -5.524 | 4.255 | -5.218 | model |
| model_pout_fit_residual | worst residual of the Pout parabola against the model over VDRAIN 0.3-1.42 V | mW | none (stretch) | 0.05441 | 0.04284 | 0.02572 | 0.04855 | model |
| model_current_fit_residual | worst residual of the VDRAIN current parabola against the model over VDRAIN 0.3-1.42 V | mA | none (stretch) | 0.01773 | 0.04029 | 0.01658 | 0.04382 | model |
| model_efficiency_fit_error | worst difference of the efficiency from the two parabolas against the model's own, over VDRAIN 0.3-1.42 V, in points | % | none (stretch) | 7.389 | 1.013 | 3.819 | 0.9791 | model |
| off_current_vdrain | mean VDRAIN current with EN low, the carrier on at 2 mW (+3 dBm) available and VDRAIN at the corner's value, over the last ten cycles (aim 1 uA) | uA | at most 10 | 0.0007234 (+10) | -1.703e-05 (+10) | 0.08498 (+9.92) | 0.000985 (+10) | extracted core |
| off_current_vdrv | mean VDRV current with EN low, the carrier on at 2 mW available, over the last ten cycles (aim 1 uA) | uA | at most 10 | 0.0002598 (+10) | -0.004588 (+10) | 0.5174 (+9.48) | -0.002725 (+10) | extracted core |
| off_current_vdda | mean VDDA current with EN low, the carrier on at 2 mW available, over the last ten cycles (aim 1 uA) | uA | at most 10 | 0.2209 (+9.78) | 0.2258 (+9.77) | 0.6569 (+9.34) | 0.288 (+9.71) | extracted core |
| off_current_vdrain_fast_low | mean VDRAIN current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.06306 (+9.94) |  | extracted core |
| off_current_vdrv_fast_low | mean VDRV current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.2545 (+9.75) |  | extracted core |
| off_current_vdda_fast_low | mean VDDA current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.3097 (+9.69) |  | extracted core |
| off_current_vdrain_mismatch | mean VDRAIN current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.08426 to 0.0866 |  | extracted core |
| off_current_vdrv_mismatch | mean VDRV current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.497 to 0.5665 |  | extracted core |
| off_current_vdda_mismatch | mean VDDA current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.6136 to 0.7177 |  | extracted core |
| isolation | Pout at 1.95 GHz at the 50 ohm port with EN low and 2 mW (+3 dBm) available: at least 50 dB below 10 dBm, since the transmitter's off power at the antenna is -56 dBm (3GPP TS 25.101, "Transmit OFF power") | dBm | at most -40 | -53.41 (+13.4) | -53.91 (+13.9) | -53 (+13) | -53.46 (+13.5) | extracted core |
| enable_ready_pout | Pout of a stage enabled at t_en against one enabled throughout, once VDRAIN has risen at 0.2 V/ns from 0.3 V at t_en plus the datasheet's ready time of 200 ns, magnitude | dB | at most 0.1 | 0.0002295 (+0.0998) | 0.00076 (+0.0992) | 0.0002371 (+0.0998) | 0.0002572 (+0.0997) | extracted core |
| enable_ready_time | time from EN's rise until the switch gate's duty stays within 1 point of the stage enabled throughout and pa_hold's sense node within 5 mV of its rest, the later of the two (aim 200 ns) | ns | at most 1000 | 88.72 (+911) | 109.2 (+891) | 68.21 (+932) | 107.7 (+892) | extracted core |
| enable_rearm_vds_peak | peak switch drain voltage over the enabled stage's whole run: EN rising, VDRAIN rising at the ready time, then VDDA falling in 10 ns | V | at most 5.5 | 4.703 (+0.797) | 4.225 (+1.27) | 5.104 (+0.396) | 4.241 (+1.26) | extracted core |
| enable_rearm_current | mean magnitude of the enabled stage's VDRAIN current over the last 50 ns, from 60 ns after its VDDA is down: pa_hold, armed again, has kept the switch off | mA | at most 1 | 0.096 (+0.904) | 0.09785 (+0.902) | 0.1193 (+0.881) | 0.1117 (+0.888) | extracted core |
| enable_rearm_vds_peak_fast_low | the same drain peak at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | V | at most 5.5 |  |  | 4.312 (+1.19) |  | extracted core |
| enable_rearm_current_fast_low | the same VDRAIN current after the VDDA fall at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | mA | at most 1 |  |  | 0.119 (+0.881) |  | extracted core |
| enable_toggle_vds_peak | peak switch drain voltage over the whole toggle, VDRAIN at 0.3 V | V | at most 5.5 | 1.309 (+4.19) | 1.284 (+4.22) | 1.265 (+4.23) | 1.231 (+4.27) | extracted core |
| enable_toggle_current | mean magnitude of the VDRAIN current over ten cycles from 50 ns after EN falls, VDRAIN at 0.3 V | mA | at most 1 | 0.1395 (+0.861) | 0.1252 (+0.875) | 0.127 (+0.873) | 0.1499 (+0.85) | extracted core |
| enable_toggle_vds_peak_fast_low | the same drain peak at ff, 85 C, 1.62 V, at vdd=1.62 | V | at most 5.5 |  |  | 1.239 (+4.26) |  | extracted core |
| enable_toggle_current_fast_low | the same VDRAIN current after EN falls at ff, 85 C, 1.62 V, at vdd=1.62 | mA | at most 1 |  |  | 0.1494 (+0.851) |  | extracted core |
| enable_toggle_vds_peak_mismatch | the same drain peak over mismatch samples at ss_cold | V | at most 5.5 |  | 1.334 (+4.17), sample 7 |  |  | extracted core |
| enable_toggle_current_mismatch | the same VDRAIN current after EN falls over mismatch samples at ss_cold | mA | at most 1 |  | 0.1256 (+0.874), sample 8 |  |  | extracted core |
| enable_toggle_gate | GATE above the driver's rail or below PGND over the whole toggle, the larger, at ff_hot and ff, -40 C: every EN rise restarts the gate tank from GMEAN at rest, at temp=[85, -40] | V | at most 0.1 |  |  | 0.04957 (+0.0504), temp=-40 |  | extracted core |
| enable_toggle_gate_fast_low | GATE beyond its rails over the whole toggle at ff, 85 C, 1.62 V, at vdd=1.62 | V | at most 0.1 |  |  | 0.0497 (+0.0503) |  | extracted core |
| enable_toggle_gate_slow | GATE beyond its rails over the whole toggle at the ss corners | V | none (stretch) |  | 0.1724 |  | 0.1681 | extracted core |
| enable_toggle_high_vds_peak | peak switch drain voltage over the same toggle with VDRAIN at 1.42 V, outside the supply sequence, at toggle_vdrain=1.42 | V | none (stretch) | 5.003 | 4.692 | 5.171 | 4.748 | extracted core |
| carrier_stop_vds_peak | peak switch drain voltage over the whole run, the carrier stopping within 1 ps at stop_phase degrees of a cycle, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | V | at most 5.5 | 5.335 (+0.165), stop_phase=0 | 5.968 (-0.468), stop_phase=90 | 5.279 (+0.221), stop_phase=0 | 6.212 (-0.712), stop_phase=90 | extracted core |
| carrier_stop_gate | GATE above the driver's rail or below PGND over the whole run with the carrier stop, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | V | none (stretch) | 0.04994 to 0.04994 | 0.1254 to 0.1254 | 0.05274 to 0.05274 | 0.1129 to 0.1129 | extracted core |
| carrier_stop_current | mean magnitude of the VDRAIN current over ten cycles from 100 ns after the carrier stops, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | mA | at most 1 | 5.823e-07 (+1), stop_phase=270 | 4.561e-10 (+1), stop_phase=45 | 3.979e-05 (+1), stop_phase=0 | 6.542e-10 (+1), stop_phase=45 | extracted core |
| driver_stage1 | taper stage 1, the NAND with the enable, into stage 2's input, mean over the last ten cycles | mW | none (stretch) | 0.2493 | 0.1934 | 0.3138 |  | extracted core |
| driver_stage2 | taper stage 2, mean over the last ten cycles | mW | none (stretch) | 0.6128 | 0.4545 | 0.7911 |  | extracted core |
| driver_stage3 | taper stage 3, mean over the last ten cycles | mW | none (stretch) | 1.699 | 1.245 | 2.202 |  | extracted core |
| driver_stage4 | taper stage 4, mean over the last ten cycles | mW | none (stretch) | 4.323 | 3.071 | 5.606 |  | extracted core |
| driver_stage5 | taper stage 5, into the final inverter's input, mean over the last ten cycles | mW | none (stretch) | 11.81 | 8.896 | 14.98 |  | extracted core |
| driver_final | the final inverter, from VDRV through its pull-up, mean over the last ten cycles | mW | none (stretch) | 14.85 | 10.99 | 20.65 |  | extracted core |
| driver_crowbar | the part of the final inverter's power that flows through both halves at once, mean over the last ten cycles | mW | none (stretch) | 0.05349 | 0.02808 | 0.1905 |  | extracted core |
| driver_switch_gate_charge | charge into the switch gate while GATE rises, per cycle, mean over the last ten cycles | pC | none (stretch) | 3.635 | 3.202 | 4.499 |  | extracted core |
| driver_switch_gate_power | power of that charge at the driver's rail, mean over the last ten cycles | mW | none (stretch) | 12.65 | 10.02 | 17.12 |  | extracted core |
| driver_vdrv_total | the whole VDRV supply, mean over the last ten cycles | mW | none (stretch) | 34.03 | 25.17 | 45.55 |  | extracted core |

### Supply current

Mean current of each rail in mA, from the same run. With the carrier on it is taken over the last ten cycles of the top bench at 0 dBm, and with the carrier off over the last 100 ns of the idle bench's power-up runs, the worst of its six supply orders. With EN low it is taken over the last ten cycles of the enable_off bench, with 2 mW (+3 dBm) available and VDRAIN at the corner's value.

| rail | state | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|---|
| VDRAIN | carrier on | 19.44 | 17.32 | 21.03 | 17.37 |
| VDRAIN | carrier off | 5.839e-07 | 1.538e-08 | 3.979e-05 | 6.171e-09 |
| VDRAIN | EN low, +3 dBm carrier | 7.234e-07 | -1.703e-08 | 8.498e-05 | 9.85e-07 |
| VDRV | carrier on | 18.91 | 15.53 | 23 | 15.49 |
| VDRV | carrier off | 0.02542 | 0.005378 | 0.0768 | 0.005112 |
| VDRV | EN low, +3 dBm carrier | 2.598e-07 | -4.588e-06 | 0.0005174 | -2.725e-06 |
| VDDA | carrier on | 0.8687 | 0.2845 | 2.504 | 0.2836 |
| VDDA | carrier off | 0.9945 | 0.04212 | 3.32 | 0.04305 |
| VDDA | EN low, +3 dBm carrier | 0.0002209 | 0.0002258 | 0.0006569 | 0.000288 |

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
| pa_input | 1273 | 2884 | estimated, its devices times 2.27 |
| pa_bias | 876 | 1984 | estimated, its devices times 2.27 |
| pa_taper | 380 | 861 | estimated, its devices times 2.27 |
| pa_core | 1411 | 3195 | drawn, the box of make layout |
| pa_decap | 35685 | 80827 | estimated, its devices times 2.27 |
| pa_hold | 668 | 1514 | estimated, its devices times 2.27 |
| pa_tank | 7210 | 16331 | estimated, its devices times 2.27 |
| pa_enable | 87 | 197 | estimated, its devices times 2.27 |
| pa_enable_drv | 3317 | 7513 | estimated, its devices times 2.27 |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| total | | 258407 | |

<!-- end of the row tables -->

## Waveforms and curves

The plots are made by `make plots`, which runs the top bench with `signoff sim` on a copy of signoff/pintail.toml cut before the project's own rows, so that only the points asked for are simulated, and renders the core's GDS. Each plot's title names its runs and the revision that they ran on. It is not part of CI.

![Drain and switch gate at tt and at ff, -40 C](plots/waveforms.png)

*Drain and switch gate over the last four carrier cycles at tt and at ff, -40 C, 1.98 V and VDRAIN 1.42 V, the crossing with the highest drain peak.* The switch turns off on the gate's falling edge, the drain rises to 4.7 V at tt and 5.3 V at ff, -40 C, and comes back down before the gate rises again. It is still at about 0.9 V when the gate crosses 50% (row vds_turn_on), which is as low as the ff, -40 C drain peak lets us tune it (design note "Drain voltage at switch turn-on"). The gate is high for about 53% of the cycle, which the network, tuned with excess reactance, turns into more power at ss.

![Pout from 1.92 to 1.98 GHz at every corner and crossing with a Pout row](plots/band.png)

*Pout at seven carriers from 1.92 to 1.98 GHz at tt, ss_cold, ff_hot, ss_cold_rc_low and ss, 85 C, each measured at its own carrier.* Pout falls by 0.17 to 0.24 dB across the band, the same as the flatness row gives from three carriers. The bench's own measurement step takes Pout at 1.95 GHz whatever f0 is set to, so `make plots` measures each run's waveforms again at its own carrier. The ss_cold and ss_cold_rc_low curves lie within 0.01 dB of each other, so one hides the other. The lowest curve, ss at 85 C, stays above 10.8 dBm across the band.

![Pout and drain efficiency against available input power](plots/input_power.png)

*Pout and drain efficiency against the available input power from -6 to +3 dBm at tt, ss_cold and ff_hot.* Over the specified -3 to +3 dBm Pout moves by at most 0.11 dB (ss_cold), and at -6 dBm the ss_cold curve is 0.37 dB below its 0 dBm figure, because the input stage starts to lose its full swing there. The points are in build/plots/input_power.csv.

![Pout, drain efficiency and PAE against VDRV](plots/vdrv.png)

*Pout, drain efficiency and PAE against the driver rail VDRV from 1.5 to 1.98 V, VDDA at the corner's value.* A lower VDRV saves driver power and raises PAE by 0.5 to 1.3 points for each 0.1 V, but takes Pout down by 0.15 to 0.22 dB for each 0.1 V and slows the gate's fall, from 34 to 46 ps at tt and from 35 to 53 ps at ss_cold between 1.8 and 1.5 V. The rows hold VDRV at 1.62-1.98 V, and the points are in build/plots/vdrv.csv.

![pa_core as drawn](plots/pa_core_layout.png)

*The drawn core pa_core, 73.28 by 43.60 um, from build/layout/pa_core.gds (`make layout`), rendered by KLayout with the kit's layer colours (run by `make plots`).* The final inverter is on the left, pull-up and pull-down pieces side by side in four slices. The switch rows sit inside their double guard ring on the right, a p+ ring at PGND and an n-well ring at VDRV around it, with the DRAIN bus at the right edge (doc/layout.md). The m2 strips along the top and bottom edges bring VDRV to the n-well ring.

The other drawn blocks follow, each from its own script and build/layout/BLOCK.gds (`make layout`), rendered the same way by `make plots` (doc/blocks.md describes them).

![pa_input as drawn](plots/pa_input_layout.png)

*The input stage with its bias replica, pa_input (layout/pa_input.tcl).* The 174 ohm termination stands at the left edge and the four MIM capacitors in two columns. The matched rows of the two inverters and their footers are on the right, pull-ups on top, footers at the bottom, each row with a dummy at both ends, and the resistors above them.

![pa_taper as drawn](plots/pa_taper_layout.png)

*The taper, pa_taper (layout/pa_taper.tcl).* The EN column comes first on the left, then the IN column and the four inverters, pfets above and nfets below, with DRV, VDRV and PGND leaving at the right end.

![pa_hold as drawn](plots/pa_hold_layout.png)

*The hold, pa_hold (layout/pa_hold.tcl).* The detector chain stands on its own at the left, the other devices in a pfet row and an nfet row around a channel of m2 tracks, and the MIM capacitors and RKE beside them.

![pa_enable as drawn](plots/pa_enable_layout.png)

*The enable's VDDA half, pa_enable (layout/pa_enable.tcl):* five inverter columns, RX in its own ring and CX beside it.

![pa_enable_drv as drawn](plots/pa_enable_drv_layout.png)

*The enable's VDRV half, pa_enable_drv (layout/pa_enable_drv.tcl).* The logic, RY, RH and CY are on the left, and the 6 mm header fills the rest in six rows of 200 fingers, with VDRV and VDRVG in alternating m3 and m4 stripes.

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
