# pintail datasheet

pintail is the class-E driver stage of a UMTS transmit path on SKY130. It takes a carrier at 1.92-1.98 GHz from 50 ohm, from -3 to +3 dBm available, and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An input step-up (the kit's 5.8 nH spiral into a 174 ohm termination) raises the carrier 1.8 times at the input stage. Two input inverters, biased just below their trip point by a replica, amplify it, and a five-stage taper and a final inverter square it up to drive one thick-oxide switch (nfet_g5v0d10v5, 1.2 mm in 160 fingers). A second spiral from the switch gate to a bypassed node, the gate tank, carries part of the gate's charge from one half-cycle to the next. A lumped network with a finite DC feed shapes the drain and matches it to the port. The switch's own drain capacitance and its routing are the class-E shunt capacitance. The drain supply VDRAIN has a pin of its own, so that an envelope modulator can drive it later. A small hold in the VDRV domain, pa_hold, keeps the switch off if VDDA falls while VDRAIN is up. An enable pin, EN, turns the stage off to under 1 uA a rail, with the switch gate held low, and back on in 200 ns. A Python model gives Pout, the VDRAIN current and the output's phase against VDRAIN for the envelope restoration (doc/model.md), and a W-CDMA uplink run through it shows what the envelope path costs in adjacent-channel leakage (doc/envelope.md).

## Pins

| pin | kind | min | typ | max | unit | notes |
|---|---|---|---|---|---|---|
| IN | RF input | -3 | 0 | +3 | dBm available from 50 ohm | 1.92-1.98 GHz. The step-up spiral into a 174 ohm poly termination and 0.67 pF to AGND, AC coupled to the input stage |
| DRAIN | RF output | | 3.7 x VDRAIN | 5.5 | V peak | switch drain, into the lumped network and the 50 ohm port. The 5.5 V holds with a 50 ohm port |
| VDRAIN | supply | 0.3 | 1.35 | 1.42 | V | 1.28-1.42 V for the rows, down to 0.3 V under an envelope modulator. At most 0.2 V/ns. MIM decoupling on chip |
| VDRV | supply | 1.62 | 1.8 | 1.98 | V | taper and final inverter (behind the enable's header), pa_hold and pa_enable_drv. At most 0.02 V/ns while VDRAIN is up |
| VDDA | supply | 1.62 | 1.8 | 1.98 | V | input stage and bias. May fall in 10 ns or more, also with VDRAIN up. VDDA must be held steady while VDRAIN is up. pa_hold takes a quick drop of about 50 mV within VDDA's range for the start of a fall, and stops the switch for several carrier cycles. |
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

The area of each block is in the table "Area" below the row tables, and a picture of each drawn block is with the plots further down. Every active block is drawn, each by its own script in layout/ (doc/layout.md for the core, doc/blocks.md for the others). The decoupling and the tank's bypass are estimated from their devices, and the two spirals take their footprint from the kit's coil cell of the same turns and inner size, 270 x 265 um each, with no keep-out added. The spirals are about 0.14 mm2 of the stage's 0.25 mm2, and the decoupling capacitors most of the rest. The ratio taken from the drawn blocks carries their routing, so it likely overstates the decoupling arrays, whose devices tile densely. The blocks are not yet placed in a floorplan, so the wires between them and to the spirals are estimates.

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

VDRAIN must never move faster than 0.2 V/ns, whether it rises, falls or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. While VDRAIN is up, VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns). VDDA may fall at any time, also with VDRAIN up, if the fall takes 10 ns or more: the hold pa_hold keeps the switch off while the input stage loses its supply. A 5 ns fall is clean at every corner but partly turns the switch on at ff, 85 C with R and C high (10.9 mA of VDRAIN, doc/crossings.md), where a 10 ns fall draws 0.14 mA. VDDA must be held steady while VDRAIN is up. pa_hold takes a quick drop of about 50 mV within VDDA's range for the start of a fall, and stops the switch for several carrier cycles. Once VDDA has gone with VDRAIN up, VDRAIN must fall before VDDA returns. An abrupt carrier or a late VDRV on a settled VDRAIN overshoots the drain at the first turn-off (design notes "Switch on during a fast VDDA fall", "Drain overshoot when the carrier starts" and "Drain overshoot on a fast VDRAIN edge"). The benches start the carrier at 1 ns and ramp VDRAIN up over 10 ns from 2 ns.

## Enable

| figure | min | typ | max | unit | row |
|---|---|---|---|---|---|
| EN high, as the benches drive it | | VDDA | | V | |
| EN low, as the benches drive it | | 0 | | V | |
| ready time after EN rises | | 72 to 114 | 200 | ns | enable_ready_time (at most 1 us), 126 ns at ss, 85 C (doc/crossings.md); 200 ns is the figure the enable_ready bench uses |
| Pout once ready, against a stage enabled throughout | | | 0.001 | dB | enable_ready_pout (at most 0.1) |
| current of each rail with EN low | | under 1 | 10 | uA | off_current_* |
| Pout with EN low and +3 dBm available | | -50 | -40 | dBm | isolation; -46.3 at ss_cold_rc_low, with the driver's rail at 1.40 V (below) |
| driver's rail with EN low, against PGND | | 0.06 to 1.40 | | V | driver_rail_off, printed; undriven (below) |
| switch gate held low after EN falls | | at once | | | through the taper's first stage |
| bias and input stage off after EN falls | | 4 | | ns | after the switch gate is held |

With EN low, the bias, the input stage and pa_hold draw nothing, a header cuts the taper, the final inverter and their decoupling off VDRV, and the switch gate rests low; the gate tank's node GMEAN comes to rest with it. Nothing drives the rail behind the header then: it settles where the leakage of the header and that of the taper and final inverter meet, at 0.06 V at ff_hot, 0.46 V at tt and 1.40 V at ss_cold and ss_cold_rc_low in the stage's runs. At the slow corners the kit's leakage is smaller than ngspice's gmin, the 1 pS that it puts across each junction of each of the header's 1200 fingers, so the level there is the simulator's, not the silicon's. Pout with EN low grows with that level: the -46.3 dBm at ss_cold_rc_low hold for a rail at 1.40 V, and a rail nearer VDRV passes more carrier. When EN rises, the switch gate is held low from the taper for about 90 ns while BIAS settles, pa_hold's sense node returns to rest and the driver's rail comes up behind the header; then the carrier runs. EN is read by a minimum CMOS inverter on VDDA, so its switching level is near half of VDDA; it was not characterised beyond the benches' EN at 0 V and at VDDA, with 1 ns edges.

## Carrier lost with VDRAIN up

If the carrier stops while VDRAIN is up, the input stage settles at its bias and the switch stops. Where the carrier stops with the switch gate high, the last gate pulse lasts up to 0.9 ns at the slow corners, the feed's current grows in the meantime, and the drain peaks at up to 8.71 V at ss_cold and 8.28 V at ss_cold_rc_low (carrier_stop bench, the carrier cut within 1 ps at eight phases of a cycle, row carrier_stop_vds_peak). That is above the specification's 5.5 V and below the 11.0 V to which the kit documents the switch's models (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET). At tt and ff_hot the peak stays under 5.5 V. After the stop the switch is off, VDRAIN draws under 0.1 uA, and GATE stays within 0.13 V of its rails. The integrator should take VDRAIN down to 0.3 V, at 0.2 V/ns, as soon as the carrier is lost, and hold it there until the carrier is back; EN may then be taken low. The row stays in signoff/pending with its three recorded attempts (design note "Drain peak when the carrier stops under a settled VDRAIN").

## Absolute maximum ratings

These are the levels up to which the simulations keep every device within the limit that the rows hold it to, the specification's or the kit's. They are not reliability data, and nothing beyond them has been simulated.

| pin | rating | limiting device and its limit | source of the limit |
|---|---|---|---|
| VDRAIN | 1.42 V, and at most 0.2 V/ns | switch drain peak, 5.5 V with a 50 ohm port (5.33 V at ff, -40 C) | the specification; the switch's models are valid to 11.0 V of VDS (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET) |
| DRAIN | 5.5 V peak into 50 ohm | nfet_g5v0d10v5, VDS 11.0 V and VGS 5.5 V | SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET. Into a 2:1 mismatch see "Load mismatch" |
| VDRV | 1.98 V | 1.8 V devices of the taper and final inverter, VDS and VGS 1.95 V | SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET. The top of the range is above it (below) |
| VDDA | 1.98 V | 1.8 V devices of the input stage and bias, 1.95 V | as VDRV |
| EN | 0 to 1.98 V | the gate of pa_enable's input inverter, a 1.8 V device, VGS 1.95 V | as VDRV. Only EN at 0 V and at VDDA has been simulated |
| IN | +3 dBm available from 50 ohm | drain peak at ff, -40 C with 2 mW available, 5.33 V of 5.5 V (row vds_peak_input_high) | the specification |
| temperature | -40 to 85 C | every row | the specification |

## Stress on the devices

The switch is a thick-oxide device, and its drain stays below the specification's 5.5 V at every corner and crossing in the supply sequence (rows vds_peak, vds_peak_ff_cold, vds_peak_vdrain_rise, vds_peak_envelope_step and vds_peak_input_high). The taper and the final inverter are 1.8 V devices, whose models the kit's documentation gives as valid to 1.95 V of VDS and VGS (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET). The top of the specification's VDRV range, 1.98 V, is above that, so at the ff corners every thin-oxide device on VDRV sees more than 1.95 V whatever the circuit does. On chip, VDRV rings to about 2.08 V when the carrier starts.

The gate tank holds GATE, the final inverter's drain, within 50 mV of the driver's rails (PGND and the rail behind the enable's header) at ff, -40 C over the whole run, carrier start included (row gate_overshoot, at most 0.1 V), and within 54 mV over an EN toggle at ff_hot, ff, -40 C and ff, 85 C with the rails at 1.62 V (rows enable_toggle_gate and enable_toggle_gate_fast_low). There the final inverter's peak VDS is 2.03 V and its peak VGS 2.08 V, which is DRV ringing above the on-chip VDRV (rows final_vds_peak and final_vgs_peak). At ss, -40 C GATE dips below PGND in every cycle, by up to 0.13 V over a run with the carrier's start (row gate_excursion) and 0.18 V when an EN rise restarts it (row enable_toggle_gate_slow), which puts at most 1.80 V across the pull-up, since VDRV is 1.62 V there.

## The drain below the substrate

With the carrier on and VDRAIN at 0 V, as in step 2 of the supply sequence, the drain swings to -0.70 to -0.75 V every cycle, and to -0.56 to -0.61 V at the envelope's 0.3 V floor. The n+ drain then forward-biases into the p-substrate: 0.08 to 0.31 pC per cycle at 0 V, the most at ff_hot (0.6 mA on average), and 0.06 pC per cycle at 0.3 V at ff_hot, 0.013 pC or less at the other corners (rows substrate_vds_min and substrate_charge, and their _floor rows at 0.3 V, from the substrate bench). The switch sits in a double guard ring. The PGND p+ ring next to it returns the hole current and holds the substrate at PGND, so no other n+ diffusion starts to inject. The n-well ring at VDRV around it collects electrons that diffuse out before they reach the final inverter's n-well, 13 um further out, where they could lower the well under the pull-up's sources and start latch-up. The current is small and flows only while VDRAIN is held low with the carrier on. How much of it the ring collects has not been simulated, since the C-only extraction has no substrate devices (doc/layout.md).

## Harmonics

The series resonator has a loaded Q of about 2, so it passes a fair share of the drain's harmonics. At the port H2 is -17.0 to -18.4 dBc and H3 -36.3 to -38.1 dBc over the corners (rows harmonic_h2 and harmonic_h3), and -16.8 and -36.0 dBc at ff, -40 C (doc/crossings.md). The stage drives a further amplifier and a duplexer, whose filtering must bring H2 down to the transmitter's spurious-emission limit. Two changes in the network would lower H2 on this stage, and both cost output power through the Q-30 inductors. A resonator of twice the loaded Q (L0 doubled, C0 retuned) doubles its reactance at 2f0 (about 6 dB less H2), and doubles its series loss from about 10 ohm to 19 ohm against the 90 ohm branch, about 0.4 dB of Pout and 4 points of drain efficiency. A series 2f0 trap from the drain to PGND shorts H2 at the drain, and also adds its own reactance at f0 to the class-E shunt, so the switch's width and the match would have to be solved again. These two figures are estimates by hand from the network's element values, and neither change has been simulated.

## Load mismatch

The specification's 5.5 V drain peak holds with a 50 ohm port. Into a 2:1 mismatch (|Gamma| = 1/3) at ff, -40 C, where the drain peaks highest, the loadpull bench gives:

| phase of Gamma (deg) | 0 | 45 | 90 | 135 | 180 | 225 | 270 | 315 |
|---|---|---|---|---|---|---|---|---|
| load at f0 (ohm) | 100 | 69 + j37 | 40 + j30 | 28 + j15 | 25 | 28 - j15 | 40 - j30 | 69 - j37 |
| drain peak (V) | 4.42 | 4.85 | 5.43 | 5.84 | 6.13 | 6.08 | 5.40 | 4.53 |
| least drain voltage (V) | -0.31 | -0.33 | -0.22 | -0.47 | -0.73 | -0.71 | -0.15 | -0.16 |
| power into the load (dBm) | 12.99 | 11.86 | 11.34 | 11.52 | 12.33 | 13.59 | 14.36 | 14.04 |

The drain passes 5.5 V at 135, 180 and 225 degrees, the low-impedance side, with at most 6.13 V. That is well below the 11.0 V to which the kit's documentation gives the switch's models as valid (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET), but outside the specification's 5.5 V, which is not claimed for a mismatched load. An integrator who expects such a load (an antenna without an isolator, say) should hold VDRAIN lower there. The power is taken from the port's own voltage and current at f0. The load is a 100 ohm resistor behind a lossless 50 ohm line, so at 2f0 and 3f0 it presents other impedances than a lumped load would.

## Input match

S11 at the IN pad, from an AC run of the whole stage in its package at its operating point with no carrier (input_match bench, the kit's spiral model and the input stage's own load), is -12.1 dB at 1.95 GHz at tt and at worst -10.8 dB over the band, at 1.98 GHz with the termination at its low end (rows input_match_f0 and input_match_worst). The corners put the poly termination at both ends of its spread: at its high end (ss_cold) S11 is -12.4 dB at f0 and -11.6 dB at worst, at its low end -12.8 and -12.2 dB at ff_hot and -11.2 and -10.8 dB at ss_cold_rc_low, where the input stage is slowest too. The drawn input stage's IN carries 48 fF to AGND, which the match's CX was not resized for, and costs about 1 dB at tt and ss_cold against the input stage's schematic (design note "Rows moved by drawing the blocks"). The pad sees 53 + j26 ohm at f0 at tt (computed from the same run's input_match.dat), so the step-up is tuned below the band. The earlier figure of under -25 dB came from a hand model of the match and does not hold (design note "Input match of the whole stage"). The input stage switches on the carrier, so the large-signal match differs from this small-signal figure, and it has not been simulated.

## Performance

The tables give every row of the sign-off at each corner where it runs. A cell holds the value and, in parentheses, its margin to the limit in the row's unit, positive when the row is met. A row with mismatch samples (fixed seeds) shows its worst sample and names it, and an empty cell means that the row does not run at that corner. Stretch rows gate nothing and are marked so in the limit column, and a row with no limit is printed for information.

The source column says what was simulated:

| source | meaning |
|---|---|
| extracted | in the stage's tables, the whole stage (pa_top in its package, with the network) with every active block (pa_core, pa_input, pa_taper, pa_hold, pa_enable, pa_enable_drv) from its C-only extraction with the fingers merged (`make extracted`), pa_decap and pa_tank from their schematics, and estimated wire loads on the nets between blocks; in a drawn block's own table, that block alone from its extraction in its own configuration (signoff/pa_core.toml and the others) |
| schematic | the bias loop's copy of the input stage from its schematic, opened at the replica's gates and loaded by the extracted taper and pa_decap, with no core |
| model | the Python model of Pout, VDRAIN current and output phase against VDRAIN, compared with the transistors |

Every bench of the stage instantiates the whole stage, the bias and offset benches included, so their rows come from the extracted blocks. The one exception is the bias loop's phase margin, which the bias bench takes on its own schematic copy of the input stage, opened at the replica's gates. Note that signoff's own table (spec/table.md in the run folder) and the netlist column of its values.csv say "schematic" for every row of the stage, although the drawn blocks are simulated from their extractions there.

Wire and contact resistance inside the blocks are not in these figures, since the sign-off simulates C-only extractions. `make rc` runs the top bench with an RC extraction of the core. On revision d01d369, before the extracted fingers were merged as they are now (which raised the C-only Pout by 0.03 to 0.04 dB at every corner), its slow half was run (the core from its RC extraction, the other drawn blocks C-only): at ss_cold Pout is 10.94 dBm with 1 mW available and 10.84 dBm with 0.5 mW, and at ss, 85 C 10.60 and 10.54 dBm, with the gate fall 51.2 and 55.0 ps, each inside the specification's limit and, at 1 mW, inside the project's own 0.5 dB margin too (README, "Results"). On the revision before the other blocks were drawn, ss, 85 C gave 10.44 dBm. `make rc` was not run on this revision (doc/layout.md gives tt and ff_hot for an earlier one). The PAE stretch row is not met, and its three attempts are in the design note "Power-added efficiency: three attempts". Not run for these tables: the RC extraction with mismatch samples, with any bench other than the top bench, or of any block but the core.

<!-- row tables: written by `make datasheet` (report/datasheet.py) from the last sign-off run; do not edit by hand -->

### The whole stage

Made by `make signoff`, which runs `signoff run -v signoff/pintail.toml`, and read from build/signoff/pintail/spec/values.csv in the run folder build/signoff/pintail. Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch); carrier_stop_vds_peak at ss_cold, ss_cold_rc_low.

| row | figure | unit | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|---|---|
| function_typical | output power at 1.95 GHz into 50 ohm, 0 dBm input, typical corner | dBm | at least 10 | 12.29 (+2.29) |  |  |  | extracted |
| pout | output power at 1.95 GHz into 50 ohm, 0 dBm input | dBm | at least 10 | 12.29 (+2.29) | 11.44 (+1.44) | 12.86 (+2.86) | 11.43 (+1.43) | extracted |
| drain_efficiency | fundamental output power over drain supply power | % | at least 35 | 64.6 (+29.6) | 62.63 (+27.6) | 64.96 (+30) | 62.23 (+27.2) | extracted |
| flatness | output power spread over 1.92, 1.95 and 1.98 GHz | dB | at most 1 | 0.2304 (+0.77) | 0.1894 (+0.811) | 0.2416 (+0.758) | 0.1865 (+0.814) | extracted |
| gate_fall | switch gate fall time, 10 to 90% | ps | at most 60 | 33.93 (+26.1) | 43.43 (+16.6) | 30.96 (+29) | 43.6 (+16.4) | extracted |
| vds_peak | peak switch drain-to-source voltage | V | at most 5.5 | 4.752 (+0.748) | 4.246 (+1.25) | 5.123 (+0.377) | 4.256 (+1.24) | extracted |
| dc_power | drain, driver and bias supply power together | mW | at most 65 | 64.14 (+0.861) |  |  |  | extracted |
| duty_mismatch | switch gate duty cycle over mismatch samples | % | 40 to 60 | 53.41 (+6.59), sample 5 |  |  |  | extracted |
| bias_stability | phase margin of the replica bias loop | deg | at least 60 | 95.37 (+35.4) | 116.2 (+56.2) | 97.69 (+37.7) | 123.7 (+63.7) | schematic |
| bias_startup | bias settled within 1% after the VDDA ramp | ns | at most 500 | 98.1 (+402) | 113.9 (+386) | 97.87 (+402) | 108.8 (+391) | extracted |
| model_agreement | model output power against the transistors at the same corner | dB | at most 1 | 0.005595 (+0.994) | 0.04917 (+0.951) | 0.00157 (+0.998) | 0.06187 (+0.938) | model |
| pae | power-added efficiency counting the driver and bias supplies and the 1 mW input | % | at least 30 (stretch) | 24.83 (-5.17) | 25.91 (-4.09) | 22.12 (-7.88) | 25.86 (-4.14) | extracted |
| idle_current | VDRAIN current with no carrier, after the supplies are ramped in each order | mA | at most 1 | 8.428e-06 (+1) | 6.603e-06 (+1) | 4.1e-05 (+1) | 8.055e-06 (+1) | extracted |
| idle_current_mismatch | VDRAIN current with no carrier, over mismatch samples | mA | at most 1 | 8.139e-06 (+1), sample 7 |  |  |  | extracted |
| idle_vds_peak | peak switch drain voltage while the supplies ramp in each order with no carrier | V | at most 5.5 | 1.356 (+4.14) | 1.293 (+4.21) | 1.426 (+4.07) | 1.289 (+4.21) | extracted |
| vdda_fall_vds_peak | peak switch drain voltage while VDDA falls to 0 V in 5 ns with VDRV and VDRAIN up and no carrier, and 195 ns after | V | at most 5.5 | 1.352 (+4.15) | 1.282 (+4.22) | 1.422 (+4.08) | 1.282 (+4.22) | extracted |
| vdda_fall_current | peak VDRAIN current over the same fall | mA | at most 1 | 0.231 (+0.769) | 0.2361 (+0.764) | 0.1827 (+0.817) | 0.2408 (+0.759) | extracted |
| supply_impedance | impedance of the on-chip VDRAIN node at 1.95 GHz with the envelope supply at 0.3 V, at vdrain=0.3 | ohm | at most 10 | 4.571 (+5.43) | 4.39 (+5.61) | 4.886 (+5.11) | 4.718 (+5.28) | extracted |
| supply_impedance_peak | largest impedance of the on-chip VDRAIN node below 1.95 GHz, VDRAIN at 0.3 V, at vdrain=0.3 | ohm | none (stretch) | 21.93 | 18.35 | 25.99 | 28.52 | extracted |
| supply_impedance_peak_freq | frequency of that impedance peak, the VDRAIN wire resonance, at vdrain=0.3 | MHz | none (stretch) | 841.5 | 803.6 | 881.1 | 881.1 | extracted |
| pgnd_bounce | PGND against the board ground at f0, peak | V | at most 0.12 | 0.03707 (+0.0829) | 0.03308 (+0.0869) | 0.03767 (+0.0823) | 0.02998 (+0.09) | extracted |
| pgnd_bounce_2f0 | PGND against the board ground at 2f0, peak | V | none (stretch) | 0.02476 | 0.01885 | 0.02894 | 0.0189 | extracted |
| vdda_ripple | VDDA against AGND on chip at f0, peak | V | none (stretch) | 0.008836 | 0.008754 | 0.008337 | 0.005889 | extracted |
| gate_duty | switch gate duty cycle in the whole stage | % | none (stretch) | 53.08 | 56.63 | 51.71 | 55.95 | extracted |
| vdrv_min | least on-chip driver rail (VDRV behind the enable's header) against PGND over the last ten cycles | V | none (stretch) |  | 1.58 |  |  | extracted |
| vds_peak_vdrain_rise | peak switch drain voltage, VDRAIN rising from 0 to 1.42 V in 7.1 ns, ff, -40 C, at temp=-40, vdrain_rise=7.1n | V | at most 5.5 |  |  | 5.324 (+0.176) |  | extracted |
| vds_peak_envelope_step | peak switch drain voltage, VDRAIN stepping from 0.3 to 1.42 V in 5.6 ns with the carrier on, ff, -40 C, at temp=-40, vdrain_edge=8n, vdrain_rise=5.6n, vdrain_start=0.3 | V | at most 5.5 |  |  | 5.355 (+0.145) |  | extracted |
| vds_peak_ff_cold | peak switch drain voltage at ff, -40 C, 1.98 V, VDRAIN 1.42 V, at temp=-40 | V | at most 5.5 |  |  | 5.332 (+0.168) |  | extracted |
| pout_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 11.06 (+1.06) |  |  | extracted |
| gate_fall_ss_hot | switch gate fall time, 10 to 90%, at ss, 85 C, 1.62 V, at temp=85 | ps | at most 60 |  | 45.34 (+14.7) |  |  | extracted |
| vds_turn_on | switch drain voltage at the gate's rising 50% crossing, worst cycle of the window | V | none (stretch) | 0.7816 | 0.87 | 0.7966 | 0.7834 | extracted |
| gate_overshoot | GATE above the driver's rail (VDRV behind the enable's header) or below PGND over the whole run, the larger of the two, ff, -40 C, at temp=-40 | V | at most 0.1 |  |  | 0.05221 (+0.0478) |  | extracted |
| final_vds_peak | final inverter's peak drain-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.027 |  | extracted |
| final_vgs_peak | final inverter's peak gate-source voltage over its nfet and pfet, ff, -40 C, at temp=-40 | V | none (stretch) |  |  | 2.076 |  | extracted |
| gate_peak | highest switch gate voltage against PGND over the whole run | V | none (stretch) | 1.853 | 1.644 | 2.024 | 1.65 | extracted |
| gate_excursion | GATE above the driver's rail (VDRV behind the enable's header) or below PGND over the whole run, the larger of the two | V | none (stretch) | 0.06429 | 0.1324 | 0.0631 | 0.1264 | extracted |
| carrier_vdda_fall_vds_peak | peak switch drain voltage over the whole run, carrier start and VDDA fall included | V | at most 5.5 | 4.761 (+0.739) | 4.286 (+1.21) | 5.123 (+0.377) | 4.298 (+1.2) | extracted |
| carrier_vdda_fall_vds_peak_low | peak switch drain voltage over the same run with VDRAIN at 0.3 V, at vdrain=0.3 | V | at most 5.5 | 1.22 (+4.28) | 1.194 (+4.31) | 1.245 (+4.26) | 1.188 (+4.31) | extracted |
| carrier_vdda_fall_current | mean magnitude of the VDRAIN current over the last 50 ns of the run, from 60 ns after VDDA is down | mA | at most 1 | 0.2623 (+0.738) | 0.2759 (+0.724) | 0.2271 (+0.773) | 0.3185 (+0.681) | extracted |
| carrier_vdda_fall_current_low | the same VDRAIN current with VDRAIN at 0.3 V, at vdrain=0.3 | mA | at most 1 | 0.2624 (+0.738) | 0.276 (+0.724) | 0.2271 (+0.773) | 0.3188 (+0.681) | extracted |
| carrier_vdda_fall_gate_peak | highest switch gate voltage against PGND over the run with the VDDA fall | V | none (stretch) | 1.853 | 1.736 | 2.024 | 1.718 | extracted |
| carrier_vdda_fall_gate_peak_low | the same gate peak with VDRAIN at 0.3 V, at vdrain=0.3 | V | none (stretch) | 1.855 | 1.719 | 2.027 | 1.692 | extracted |
| pout_input_low | output power with 0.5 mW (-3 dBm) available at the input, the bottom of the input range | dBm | at least 10 | 12.26 (+2.26) | 11.36 (+1.36) | 12.84 (+2.84) | 11.2 (+1.2) | extracted |
| input_range_drop | output power with 0.5 mW available against that with 1 mW, magnitude of the difference | dB | at most 0.3 | 0.02946 (+0.271) | 0.08117 (+0.219) | 0.02539 (+0.275) | 0.2287 (+0.0713) | extracted |
| pout_input_low_ss_hot | output power with 0.5 mW available, ss, 85 C, 1.62 V, VDRAIN 1.28 V, at temp=85 | dBm | at least 10 |  | 11.01 (+1.01) |  |  | extracted |
| input_range_drop_ss_hot | output power with 0.5 mW available against that with 1 mW at ss, 85 C, magnitude, at temp=85 | dB | at most 0.3 |  | 0.04581 (+0.254) |  |  | extracted |
| pout_mismatch_input_low | output power over mismatch samples with 0.5 mW available, at pin_avail=0.5m | dBm | at least 10 |  |  |  | 11.07 (+1.07), sample 1 | extracted |
| vds_peak_input_high | peak switch drain voltage with 2 mW (+3 dBm) available, ff, -40 C, 1.98 V, VDRAIN 1.42 V, at pin_avail=2m, temp=-40 | V | at most 5.5 |  |  | 5.33 (+0.17) |  | extracted |
| pout_margin | output power at the slow corners, held 0.5 dB above the specification's 10 dBm | dBm | at least 10.5 |  | 11.44 (+0.944) |  | 11.43 (+0.931) | extracted |
| pout_margin_ss_hot | output power at ss, 85 C, 1.62 V, VDRAIN 1.28 V, held 0.5 dB above the specification's 10 dBm, at temp=85 | dBm | at least 10.5 |  | 11.06 (+0.556) |  |  | extracted |
| bias_offset | BIAS below the input inverter's trip point, no carrier | mV | at least 15 | 24.97 (+9.97), sample 5 | 28.96 (+14), sample 9 | 27.72 (+12.7), sample 5 |  | extracted |
| duty_mismatch_corners | switch gate duty cycle over mismatch samples at the slow and fast corners | % | 40 to 60 |  | 57.25 (+2.75), sample 8 | 52.02 (+7.98), sample 5 |  | extracted |
| pout_mismatch | output power at 1.95 GHz over mismatch samples | dBm | at least 10 | 12.28 (+2.28), sample 1 | 11.43 (+1.43), sample 7 | 12.86 (+2.86), sample 2 | 11.41 (+1.41), sample 1 | extracted |
| substrate_vds_min | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.6536 | -0.675 | -0.618 | -0.676 | extracted |
| substrate_vds_min_run | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0 V, at vdrain_hold=0 | V | none (stretch) | -0.673 | -0.6914 | -0.6307 | -0.6901 | extracted |
| substrate_charge | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0 V, at vdrain_hold=0 | pC | none (stretch) | 0.08417 | 0.02001 | 0.2051 | 0.02067 | extracted |
| substrate_vds_min_floor | least switch drain voltage against PGND over the last ten cycles, carrier on, VDRAIN held at 0.3 V, the envelope's floor, at vdrain_hold=0.3 | V | none (stretch) | -0.5408 | -0.5006 | -0.5437 | -0.4992 | extracted |
| substrate_vds_min_run_floor | least switch drain voltage against PGND from the carrier's start to the end of the run, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | V | none (stretch) | -0.673 | -0.6816 | -0.6307 | -0.6841 | extracted |
| substrate_charge_floor | drain-body forward charge per cycle over the last ten cycles, from the switch's DC diode current at the drain voltage, VDRAIN held at 0.3 V, at vdrain_hold=0.3 | pC | none (stretch) | 0.00326 | 4.011e-05 | 0.02849 | 3.826e-05 | extracted |
| harmonic_h2 | second harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -17.32 | -18.44 | -16.97 | -18.33 | extracted |
| harmonic_h3 | third harmonic at the 50 ohm port against the carrier, over the last ten cycles | dBc | none (stretch) | -38.14 | -37.95 | -36.33 | -37.55 | extracted |
| supply_current_vdrain | mean VDRAIN current with the carrier on, over the last ten cycles | mA | none (stretch) | 19.41 | 17.39 | 20.95 | 17.46 | extracted |
| supply_current_vdrv | mean VDRV current with the carrier on, over the last ten cycles | mA | none (stretch) | 20.12 | 16.72 | 24.14 | 16.64 | extracted |
| supply_current_vdda | mean VDDA current with the carrier on, over the last ten cycles | mA | none (stretch) | 0.9578 | 0.3775 | 2.67 | 0.3753 | extracted |
| rest_current_vdrain | mean VDRAIN current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 8.016e-07 | 2.098e-07 | 4.1e-05 | 2.18e-07 | extracted |
| rest_current_vdrv | mean VDRV current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 0.03501 | 0.007202 | 0.09841 | 0.006898 | extracted |
| rest_current_vdda | mean VDDA current with every supply up and no carrier, over the last 100 ns of each power-up run, largest of the six supply orders | mA | none (stretch) | 0.9632 | 0.03618 | 3.455 | 0.03714 | extracted |
| loadpull_vds_peak | peak switch drain voltage over the whole run into a 2:1 load (|Gamma| 1/3 against 50 ohm) at the phase load_phase, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | 4.424 to 6.126 |  | extracted |
| loadpull_vds_min | least switch drain voltage over the last ten cycles into the same 2:1 load, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | V | none (stretch) |  |  | -0.7295 to -0.1481 |  | extracted |
| loadpull_power | power delivered into the same 2:1 load, 0.5 Re(V I*) of the f0 components of the port's voltage and current over the last ten cycles, ff, -40 C, at load_phase=[0, 45, 90, 135, 180, 225, 270, 315], temp=-40 | dBm | none (stretch) |  |  | 11.34 to 14.36 |  | extracted |
| input_match_worst | largest S11 at the IN pad against 50 ohm over 1.92-1.98 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -11.42 | -11.59 | -12.22 | -10.79 | extracted |
| input_match_f0 | S11 at the IN pad against 50 ohm at 1.95 GHz, whole stage at its operating point with no carrier | dB | none (stretch) | -12.1 | -12.38 | -12.81 | -11.21 | extracted |
| model_current_agreement | model VDRAIN current against the transistors' at VDRAIN 0.3 V, magnitude of the difference over the transistors' current | % | at most 10 | 0.9654 (+9.03) | 3.515 (+6.48) | 2.23 (+7.77) | 4.365 (+5.64) | model |
| model_phase_error | phase of the model's output at f0 less the transistors', at the corner's VDRAIN, wrapped to +-180 | deg | none (stretch) | -0.7331 | -0.595 | -0.6998 | -0.6039 | model |
| model_phase_error_low | model's output phase at VDRAIN 0.3 V relative to the corner's VDRAIN, less the transistors' relative phase | deg | none (stretch) | 3.604 | -5.872 | 6.146 | -5.179 | model |
| model_pout_fit_residual | worst residual of the Pout parabola against the model over VDRAIN 0.3-1.42 V | mW | none (stretch) | 0.05888 | 0.03504 | 0.02687 | 0.04047 | model |
| model_current_fit_residual | worst residual of the VDRAIN current parabola against the model over VDRAIN 0.3-1.42 V | mA | none (stretch) | 0.0174 | 0.037 | 0.01637 | 0.04069 | model |
| model_efficiency_fit_error | worst difference of the efficiency from the two parabolas against the model's own, over VDRAIN 0.3-1.42 V, in points | % | none (stretch) | 8.269 | 2.102 | 4.113 | 1.765 | model |
| off_current_vdrain | mean VDRAIN current with EN low, the carrier on at 2 mW (+3 dBm) available and VDRAIN at the corner's value, over the last ten cycles (aim 1 uA) | uA | at most 10 | -0.0002962 (+10) | -0.003706 (+10) | 0.09038 (+9.91) | 0.00688 (+9.99) | extracted |
| off_current_vdrv | mean VDRV current with EN low, the carrier on at 2 mW available, over the last ten cycles (aim 1 uA) | uA | at most 10 | 0.009834 (+9.99) | 0.05174 (+9.95) | 0.5268 (+9.47) | 0.04009 (+9.96) | extracted |
| off_current_vdda | mean VDDA current with EN low, the carrier on at 2 mW available, over the last ten cycles (aim 1 uA) | uA | at most 10 | 0.4819 (+9.52) | 0.4178 (+9.58) | 0.8992 (+9.1) | 0.4904 (+9.51) | extracted |
| off_current_vdrain_fast_low | mean VDRAIN current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.06739 (+9.93) |  | extracted |
| off_current_vdrv_fast_low | mean VDRV current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.2641 (+9.74) |  | extracted |
| off_current_vdda_fast_low | mean VDDA current with EN low at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | uA | at most 10 |  |  | 0.5811 (+9.42) |  | extracted |
| off_current_vdrain_mismatch | mean VDRAIN current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.08953 to 0.09169 |  | extracted |
| off_current_vdrv_mismatch | mean VDRV current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.5117 to 0.589 |  | extracted |
| off_current_vdda_mismatch | mean VDDA current with EN low over mismatch samples at ff_hot | uA | none (stretch) |  |  | 0.8488 to 0.942 |  | extracted |
| driver_rail_off | driver's rail behind the enable's header against PGND at the end of the run with EN low | V | none (stretch) | 0.4598 | 1.4 | 0.05756 | 1.4 | extracted |
| isolation | Pout at 1.95 GHz at the 50 ohm port with EN low and 2 mW (+3 dBm) available: at least 50 dB below 10 dBm, since the transmitter's off power at the antenna is -56 dBm (3GPP TS 25.101, "Transmit OFF power") | dBm | at most -40 | -50.09 (+10.1) | -46.63 (+6.63) | -50.8 (+10.8) | -46.33 (+6.33) | extracted |
| merged_off_current | largest difference of a terminal current between a merged device and its fingers as Magic writes them, each held off with its drain at the other rail and 0.2 V from its own, in percent of the fingers' largest terminal current | % | at most 1 | 0.01832 (+0.982) | 0.02659 (+0.973) | 0.001478 (+0.999) | 0.02659 (+0.973) | extracted |
| merged_on_current | largest difference of a terminal current between a merged device and its fingers as Magic writes them, each turned on with 0.1 V across its channel, in percent of the fingers' largest terminal current | % | at most 1 | 4.43e-08 (+1) | 4.805e-08 (+1) | 5.927e-08 (+1) | 4.805e-08 (+1) | extracted |
| enable_ready_pout | Pout of a stage enabled at t_en against one enabled throughout, once VDRAIN has risen at 0.2 V/ns from 0.3 V at t_en plus the datasheet's ready time of 200 ns, magnitude | dB | at most 0.1 | 0.0003112 (+0.0997) | 0.0008739 (+0.0991) | 0.0003135 (+0.0997) | 0.0003278 (+0.0997) | extracted |
| enable_ready_time | time from EN's rise until the switch gate's duty stays within 1 point of the stage enabled throughout and pa_hold's sense node within 5 mV of its rest, the later of the two (aim 200 ns) | ns | at most 1000 | 92.82 (+907) | 114.4 (+886) | 71.79 (+928) | 110.8 (+889) | extracted |
| enable_rearm_vds_peak | peak switch drain voltage over the enabled stage's whole run: EN rising, VDRAIN rising at the ready time, then VDDA falling in 10 ns | V | at most 5.5 | 4.769 (+0.731) | 4.287 (+1.21) | 5.146 (+0.354) | 4.311 (+1.19) | extracted |
| enable_rearm_current | mean magnitude of the enabled stage's VDRAIN current over the last 50 ns, from 60 ns after its VDDA is down: pa_hold, armed again, has kept the switch off | mA | at most 1 | 0.2652 (+0.735) | 0.2772 (+0.723) | 0.2321 (+0.768) | 0.3189 (+0.681) | extracted |
| enable_rearm_vds_peak_fast_low | the same drain peak at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | V | at most 5.5 |  |  | 4.334 (+1.17) |  | extracted |
| enable_rearm_current_fast_low | the same VDRAIN current after the VDDA fall at ff, 85 C, 1.62 V, VDRAIN 1.28 V, at vdd=1.62, vdrain=1.28 | mA | at most 1 |  |  | 0.2766 (+0.723) |  | extracted |
| enable_toggle_vds_peak | peak switch drain voltage over the whole toggle, VDRAIN at 0.3 V | V | at most 5.5 | 1.425 (+4.08) | 1.404 (+4.1) | 1.324 (+4.18) | 1.449 (+4.05) | extracted |
| enable_toggle_current | mean magnitude of the VDRAIN current over ten cycles from 50 ns after EN falls, VDRAIN at 0.3 V | mA | at most 1 | 0.1064 (+0.894) | 0.3158 (+0.684) | 0.09975 (+0.9) | 0.4062 (+0.594) | extracted |
| enable_toggle_vds_peak_fast_low | the same drain peak at ff, 85 C, 1.62 V, at vdd=1.62 | V | at most 5.5 |  |  | 1.315 (+4.19) |  | extracted |
| enable_toggle_current_fast_low | the same VDRAIN current after EN falls at ff, 85 C, 1.62 V, at vdd=1.62 | mA | at most 1 |  |  | 0.1043 (+0.896) |  | extracted |
| enable_toggle_vds_peak_mismatch | the same drain peak over mismatch samples at ss_cold | V | at most 5.5 |  | 1.477 (+4.02), sample 8 |  |  | extracted |
| enable_toggle_current_mismatch | the same VDRAIN current after EN falls over mismatch samples at ss_cold | mA | at most 1 |  | 0.3202 (+0.68), sample 4 |  |  | extracted |
| enable_toggle_gate | GATE above the driver's rail or below PGND over the whole toggle, the larger, at ff_hot and ff, -40 C: every EN rise restarts the gate tank from GMEAN at rest, at temp=[85, -40] | V | at most 0.1 |  |  | 0.05365 (+0.0463), temp=85 |  | extracted |
| enable_toggle_gate_fast_low | GATE beyond its rails over the whole toggle at ff, 85 C, 1.62 V, at vdd=1.62 | V | at most 0.1 |  |  | 0.05536 (+0.0446) |  | extracted |
| enable_toggle_gate_slow | GATE beyond its rails over the whole toggle at the ss corners | V | none (stretch) |  | 0.1768 |  | 0.1462 | extracted |
| enable_toggle_high_vds_peak | peak switch drain voltage over the same toggle with VDRAIN at 1.42 V, outside the supply sequence, at toggle_vdrain=1.42 | V | none (stretch) | 5.117 | 4.748 | 5.233 | 4.802 | extracted |
| carrier_stop_vds_peak | peak switch drain voltage over the whole run, the carrier stopping within 1 ps at stop_phase degrees of a cycle, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | V | at most 5.5 | 5.351 (+0.149), stop_phase=45 | 8.706 (-3.21), stop_phase=90 | 5.423 (+0.0773), stop_phase=0 | 8.279 (-2.78), stop_phase=135 | extracted |
| carrier_stop_gate | GATE above the driver's rail or below PGND over the whole run with the carrier stop, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | V | none (stretch) | 0.06429 to 0.06429 | 0.1324 to 0.1324 | 0.0631 to 0.0631 | 0.1264 to 0.1264 | extracted |
| carrier_stop_current | mean magnitude of the VDRAIN current over ten cycles from 100 ns after the carrier stops, at stop_phase=[0, 45, 90, 135, 180, 225, 270, 315] | mA | at most 1 | 7.969e-07 (+1), stop_phase=270 | 2.04e-07 (+1), stop_phase=45 | 4.099e-05 (+1), stop_phase=45 | 2.042e-07 (+1), stop_phase=45 | extracted |
| driver_stage1 | taper stage 1, the NAND with the enable, into stage 2's input, mean over the last ten cycles | mW | none (stretch) | 0.3114 | 0.2358 | 0.3835 |  | extracted |
| driver_stage2 | taper stage 2, mean over the last ten cycles | mW | none (stretch) | 0.7113 | 0.529 | 0.91 |  | extracted |
| driver_stage3 | taper stage 3, mean over the last ten cycles | mW | none (stretch) | 1.924 | 1.388 | 2.479 |  | extracted |
| driver_stage4 | taper stage 4, mean over the last ten cycles | mW | none (stretch) | 4.989 | 3.538 | 6.414 |  | extracted |
| driver_stage5 | taper stage 5, into the final inverter's input, mean over the last ten cycles | mW | none (stretch) | 12.58 | 9.426 | 15.88 |  | extracted |
| driver_final | the final inverter, from VDRV through its pull-up, mean over the last ten cycles | mW | none (stretch) | 15.16 | 11.6 | 20.65 |  | extracted |
| driver_crowbar | the part of the final inverter's power that flows through both halves at once, mean over the last ten cycles | mW | none (stretch) | 0.05302 | 0.02401 | 0.1022 |  | extracted |
| driver_switch_gate_charge | charge into the switch gate while GATE rises, per cycle, mean over the last ten cycles | pC | none (stretch) | 3.648 | 3.412 | 4.409 |  | extracted |
| driver_switch_gate_power | power of that charge at the driver's rail, mean over the last ten cycles | mW | none (stretch) | 12.7 | 10.68 | 16.78 |  | extracted |
| driver_vdrv_total | the whole VDRV supply, mean over the last ten cycles | mW | none (stretch) | 36.21 | 27.08 | 47.8 |  | extracted |

### Supply current

Mean current of each rail in mA, from the same run. With the carrier on it is taken over the last ten cycles of the top bench at 0 dBm, and with the carrier off over the last 100 ns of the idle bench's power-up runs, the worst of its six supply orders. With EN low it is taken over the last ten cycles of the enable_off bench, with 2 mW (+3 dBm) available and VDRAIN at the corner's value.

| rail | state | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|---|
| VDRAIN | carrier on | 19.41 | 17.39 | 20.95 | 17.46 |
| VDRAIN | carrier off | 8.016e-07 | 2.098e-07 | 4.1e-05 | 2.18e-07 |
| VDRAIN | EN low, +3 dBm carrier | -2.962e-07 | -3.706e-06 | 9.038e-05 | 6.88e-06 |
| VDRV | carrier on | 20.12 | 16.72 | 24.14 | 16.64 |
| VDRV | carrier off | 0.03501 | 0.007202 | 0.09841 | 0.006898 |
| VDRV | EN low, +3 dBm carrier | 9.834e-06 | 5.174e-05 | 0.0005268 | 4.009e-05 |
| VDDA | carrier on | 0.9578 | 0.3775 | 2.67 | 0.3753 |
| VDDA | carrier off | 0.9632 | 0.03618 | 3.455 | 0.03714 |
| VDDA | EN low, +3 dBm carrier | 0.0004819 | 0.0004178 | 0.0008992 | 0.0004904 |

### The drawn blocks alone

Each drawn block has a configuration of its own, which checks its layout and runs one bench on its extraction alone.

#### pa_core

Made by `make signoff`, which runs `signoff run -v signoff/pa_core.toml`, and read from build/signoff/pa_core/spec/values.csv in the run folder build/signoff/pa_core. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| core_gate_fall | switch gate fall time, 10 to 90%, of the drawn core alone, DRV driven like the taper, drain on the lumped network | ps | at most 60 | 37.22 (+22.8) | 33.43 (+26.6) | 39.38 (+20.6) | extracted |
| drain_shunt_c | large-signal DRAIN capacitance from 0 V to 3.65 x VDRAIN with the switch off, devices and wiring | fF | none (stretch) | 623.7 | 627 | 619.6 | extracted |
| core_width | width of the drawn core's box | um | none (stretch) | 73.28 |  |  | drawn |
| core_height | height of the drawn core's box | um | none (stretch) | 43.6 |  |  | drawn |

#### pa_enable

Made by `make signoff`, which runs `signoff run -v signoff/pa_enable.toml`, and read from build/signoff/pa_enable/spec/values.csv in the run folder build/signoff/pa_enable. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| enf_off_delay | ENF's fall behind EN's, both at half of VDDA, with 1 ns EN edges and 410 fF on ENF | ns | 2 to 12 | 5.925 (+3.92) | 9.093 (+2.91) | 4.624 (+2.62) | extracted |
| ena_off_delay | ENA's fall behind EN's, both at half of VDDA, with 15 fF on ENA | ns | none (stretch) | 0.3102 | 0.5051 | 0.2163 | extracted |
| enable_width | width of the drawn cell's box | um | none (stretch) | 26.1 |  |  | drawn |
| enable_height | height of the drawn cell's box | um | none (stretch) | 12.59 |  |  | drawn |

#### pa_enable_drv

Made by `make signoff`, which runs `signoff run -v signoff/pa_enable_drv.toml`, and read from build/signoff/pa_enable_drv/spec/values.csv in the run folder build/signoff/pa_enable_drv. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| header_drop | VDRVG below VDRV with ENA high and 20 mA DC from VDRVG to PGND | mV | at most 40 | 13 (+27) | 17 (+23) | 22.26 (+17.7) | extracted |
| end_on_delay | END's rise behind ENA's, both at half of VDRV, with 70 fF on END | ns | none (stretch) | 88.25 | 109.8 | 69.05 | extracted |
| enable_drv_width | width of the drawn cell's box | um | none (stretch) | 129.7 |  |  | drawn |
| enable_drv_height | height of the drawn cell's box | um | none (stretch) | 51 |  |  | drawn |

#### pa_hold

Made by `make signoff`, which runs `signoff run -v signoff/pa_hold.toml`, and read from build/signoff/pa_hold/spec/values.csv in the run folder build/signoff/pa_hold. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| hold_inv_low | time from the start of a 5 ns VDDA fall to INV below 0.3 V, the drawn hold alone, VDRV and ENH high, INV pulled up to VDDA through 2 kohm for the input stage's MP2 | ns | at most 1.2 | 0.5672 (+0.633) | 0.7872 (+0.413) | 0.4629 (+0.737) | extracted |
| hold_width | width of the drawn hold's box | um | none (stretch) | 60.44 |  |  | drawn |
| hold_height | height of the drawn hold's box | um | none (stretch) | 32.9 |  |  | drawn |

#### pa_input

Made by `make signoff`, which runs `signoff run -v signoff/pa_input.toml`, and read from build/signoff/pa_input/spec/values.csv in the run folder build/signoff/pa_input. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| pair_offset | BIAS below the input inverter's trip point in the drawn cell alone, EN high, IN on 50 ohm to AGND, no carrier | mV | at least 15 | 19.33 (+4.33), sample 5 | 23.4 (+8.4), sample 5 | 22.63 (+7.63), sample 5 | extracted |
| input_width | width of the drawn input stage's box | um | none (stretch) | 88.18 |  |  | drawn |
| input_height | height of the drawn input stage's box | um | none (stretch) | 46.5 |  |  | drawn |

#### pa_taper

Made by `make signoff`, which runs `signoff run -v signoff/pa_taper.toml`, and read from build/signoff/pa_taper/spec/values.csv in the run folder build/signoff/pa_taper. Every row with a limit is met.

| row | figure | unit | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| taper_drv_rise | OUT rise time, 10 to 90%, of the drawn taper alone into the final inverter's input and the DRV wire (1.6 pF), IN a square wave at f0 | ps | at most 130 | 78.38 (+51.6) | 110 (+20) | 66.18 (+63.8) | extracted |
| taper_drv_fall | OUT fall time, 10 to 90%, under the same load and drive | ps | none (stretch) | 55.14 | 71.66 | 55.34 | extracted |
| taper_width | width of the drawn taper's box | um | none (stretch) | 66.06 |  |  | drawn |
| taper_height | height of the drawn taper's box | um | none (stretch) | 17.5 |  |  | drawn |

### Area

A drawn block's box comes from its own run's width and height rows. Every other block is estimated from its devices in build/cells: the gate and S/D strips of each MOS, each MIM plate and each resistor body, times the ratio of the drawn boxes to the drawn blocks' own devices (2.17). The spirals are the footprints of the kit's coil cells, counted from netlist/pa_top.spice.

| block | devices (um2) | area (um2) | how |
|---|---|---|---|
| pa_input | 2149 | 4100 | drawn, 88.18 x 46.50 um (layout/pa_input.tcl) |
| pa_taper | 380 | 1156 | drawn, 66.06 x 17.50 um (layout/pa_taper.tcl) |
| pa_core | 1411 | 3195 | drawn, 73.28 x 43.60 um (layout/pa_core.tcl) |
| pa_decap | 35685 | 77334 | estimated, its devices times 2.17 |
| pa_hold | 678 | 1988 | drawn, 60.44 x 32.90 um (layout/pa_hold.tcl) |
| pa_tank | 7210 | 15625 | estimated, its devices times 2.17 |
| pa_enable | 87 | 329 | drawn, 26.10 x 12.59 um (layout/pa_enable.tcl) |
| pa_enable_drv | 3317 | 6614 | drawn, 129.68 x 51.00 um (layout/pa_enable_drv.tcl) |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| sky130_fd_pr__ind_05_125 | | 71550 | the kit's coil sky130_fd_pr__rf_test_coil2, 270 x 265 um, matched by turns and inner size, no keep-out |
| total | | 253442 | |

<!-- end of the row tables -->

## Waveforms and curves

The plots are made by `make plots`, which runs the top bench with `signoff sim` on a copy of signoff/pintail.toml cut before the project's own rows, so that only the points asked for are simulated, and renders the core's GDS. Each plot's title names its runs and the revision that they ran on. It is not part of CI.

![Drain and switch gate at tt and at ff, -40 C](plots/waveforms.png)

*Drain and switch gate over the last four carrier cycles at tt and at ff, -40 C, 1.98 V and VDRAIN 1.42 V, the crossing with the highest drain peak.* The switch turns off on the gate's falling edge, the drain rises to 4.7 V at tt and 5.3 V at ff, -40 C, and comes back down before the gate rises again. It is still at about 0.9 V when the gate crosses 50% (row vds_turn_on, 0.91 V at tt), which is as low as the ff, -40 C drain peak lets us tune it (design note "Drain voltage at switch turn-on"). The gate is high for about 53% of the cycle at tt, which the network, tuned with excess reactance, turns into more power at ss.

![Pout from 1.92 to 1.98 GHz at every corner and crossing with a Pout row](plots/band.png)

*Pout at seven carriers from 1.92 to 1.98 GHz at tt, ss_cold, ff_hot, ss_cold_rc_low and ss, 85 C, each measured at its own carrier.* Pout falls by 0.17 to 0.24 dB across the band, the same as the flatness row gives from three carriers. The bench's own measurement step takes Pout at 1.95 GHz whatever f0 is set to, so `make plots` measures each run's waveforms again at its own carrier. The ss_cold and ss_cold_rc_low curves lie within 0.02 dB of each other, so one hides the other. The lowest curve, ss at 85 C, stays above 10.9 dBm across the band. The points are in build/plots/band.csv.

![Pout and drain efficiency against available input power](plots/input_power.png)

*Pout and drain efficiency against the available input power from -6 to +3 dBm at tt, ss_cold and ff_hot.* Over the specified -3 to +3 dBm Pout moves by at most 0.13 dB (ss_cold). Below the range the ss_cold curve is 0.43 dB under its 0 dBm figure at -5 dBm, and at -6 dBm the switch does not switch at all (Pout -83 dBm, left out of the plot), because the first inverter's output MID, drawn, carries more capacitance than its schematic (design note "Drawn input stage: wiring on MID"; at ss_cold_rc_low, not plotted, Pout is 9.1 dBm at -4 dBm and the switch stops at -5 dBm). The points are in build/plots/input_power.csv.

![Pout, drain efficiency and PAE against VDRV](plots/vdrv.png)

*Pout, drain efficiency and PAE against the driver rail VDRV from 1.5 to 1.98 V, VDDA at the corner's value.* A lower VDRV saves driver power and raises PAE by 0.6 to 1.2 points for each 0.1 V, but takes Pout down by 0.12 to 0.19 dB for each 0.1 V and slows the gate's fall, from 34 to 45 ps at tt between 1.8 and 1.5 V and from 35 to 46 ps at ss_cold between 1.8 and 1.56 V. At ss_cold with 1.5 V the switch no longer switches in every cycle (left out of the plot). The rows hold VDRV at 1.62-1.98 V, and the points are in build/plots/vdrv.csv.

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

*Pout and drain efficiency against VDRAIN from 0.3 to 1.42 V at tt, ss_cold and ff_hot: the model on 23 points (line), the Pout parabola and the efficiency from the Pout and current parabolas (dashed), and the whole stage with the extracted core at 0.3, 0.5, 0.8, 1.1 and 1.35 V (dots), from `make model` and `make plot-model` on the revision before the enable, when the core was the only drawn block; not rerun with the other blocks drawn.* Pout agrees within 0.29 dB and the VDRAIN current within 7.3% at every point (doc/model-check.md). The drain efficiency rises above 100% at low VDRAIN in both, because the gate edges push power from VDRV into the load. The shaded range, 0.8 V and up, is where the model's efficiency is within 5 points of the transistors' at every corner. Below it the model misses by up to 10.3 points (ss_cold at 0.3 V), still close in a figure that is 150-200% there.

![Phase of the output against VDRAIN, model and transistors](plots/ampm.png)

*AM-PM: the phase of the output's f0 component against VDRAIN, relative to its phase at the corner's VDRAIN, from the model (line) and the stage (dots), from `make model` and `make plot-model` on the same earlier revision.* The output lags by 47 to 49 degrees at 0.3 V at every corner. The model follows the transistors within 4.6 degrees, the worst at 0.3 V.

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
