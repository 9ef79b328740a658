# The drawn core (pa_core)

pa_core holds the final inverter and the class-E switch, the two parts that set the stage's speed and efficiency. It is drawn by `layout/pa_core.tcl`, a Magic script that places the kit's device generators (sky130::nfet_g5v0d10v5, nfet_01v8 and pfet_01v8 through `magic::gencell_makecell`) and paints the wiring between them. `make layout` runs it through the kit's magicrc and writes `build/layout/pa_core.gds` in under a second. The device sizes are those of `cells/pa_core.sch`, and each device is drawn as four parallel pieces, one for each slice of the floorplan.

| device | schematic | drawn |
|---|---|---|
| MSW, nfet_g5v0d10v5, switch | W 1200, L 0.5, nf 160 | 4 rows of 40 fingers of 7.5 um |
| MNF, nfet_01v8_lvt, pull-down | W 440, L 0.15, nf 88 | 4 pieces of 22 fingers of 5 um |
| MPF, pfet_01v8, pull-up | W 600, L 0.15, nf 120 | 4 pieces of 30 fingers of 5 um |

## Floorplan

The cell is 73.3 um wide and 43.6 um tall (3,195 um2). It is built from four slices at a 9.5 um pitch. Each slice holds one switch row and, beside it on the same centre line, one pull-up piece and one pull-down piece, so that each inverter piece drives the row next to it over about 10 um of m2. Seen from left to right:

```
 x (um)  0   1.9   3.4          18.6 19.1       30.4 32.1 32.8   35.3 35.4 37.9           69.8 70.7 71.3   73.3
         |DRV|VDRV |  pull-up     |   | pull-down |ptap|  PGND  |p+  |   switch row,    |p+  |  | DRAIN |
         |m2 |m3   |  30 fingers  |   | 22 fingers|    | m3-m5  |ring|   40 fingers     |ring|  | m3-m5 |
         |   |ntap |  (n-well)    |   |           |    |        |    |   31.9 x 7.5 um  |    |  |       |
         |   |     |              |   |           |    | n-well ring  |                  |    |  n-well ring
         |   |     |              |   |           |    |  33.9-34.8   |                  |    |  71.3-72.2
```

The switch sits inside a double guard ring: a p+ ring at PGND next to it, and around that an n-well ring at VDRV. The n-well ring runs under the PGND bus on the left and under the DRAIN bus on the right, and its top and bottom sides lie 1.05 um outside those of the p+ ring. The inverter is on the left and the DRAIN bus on the right, outside the p+ ring. VDRV reaches the n-well ring along the top and bottom edges of the cell in m2, from the VDRV bus, which runs the whole height of the cell. Every finger runs vertically, and every horizontal strip of metal inside the rings serves one slice.

## Switch

Each finger is 7.5 um long, under the 8 um that the plan allows, and its poly is contacted at both ends. The poly contacts lie under m1 gate strips that run the length of the rows: one above the top row, one below the bottom row, and one 1.7 um strip between each two rows, shared by both. A 1.5 um m1 spine joins the strips at the inverter end of the rows, and each slice's GATE strip (m2) lands on the spine through a via1 of 20 cuts.

The S/D strips alternate between source and drain, with sources on the outer strips, so the drain area and perimeter are exactly those of the schematic (174 um2, 1,246 um). The row length, the rings and the DRAIN bus follow from the finger count in the script. Each drain strip is strapped in m1 over its upper half only, and each source strip over its lower half, so that drain and source m1 face each other only where the straps meet at the middle of the fingers, not along their 7.5 um. The drain straps rise by via1 to a DRAIN strip of m2 and m3, 2 um high, on the upper part of the row. The source straps reach a PGND strip of m2 and m3, 3.1 um high, on the lower part. The via2 between the two layers of each strip is drawn as 1.5 um arrays every 2 um. DRAIN strips leave the row on the right into the DRAIN bus, and PGND strips on the left into the PGND bus. Both buses are m3, m4 and m5, 2 um (DRAIN) and 2.5 um (PGND) wide, with a via3 array and one via4 cut every 1.6 um along their length. The vias are drawn in pieces because the RC extraction joins the layers of one long array at a single point (see RC extraction below).

The plan sizes the drain path for about 60 mA peak. Each row's strips carry a quarter of it, and the DRAIN bus is 30.5 um long, from the top row's DRAIN strip to the bottom row's. Nothing but the drain strips and this bus is on DRAIN, because every femtofarad there is part of the class-E shunt capacitance (see below).

## Final inverter

The pull-up and pull-down pieces are strapped in m1 over their whole finger length, since their resistance is in the gate-fall path. Drains rise by via1 to the slice's GATE strip (m2, 2 um high, upper half), and sources fall to a VDRV strip or a PGND strip (m2, lower half). The pull-down's PGND strip is doubled in m3, with via2 every 2 um, out to the PGND bus, since its resistance raises the pull-down's source while it discharges the gate. DRV reaches the alternating poly contacts through two m1 strips per slice, 0.94 um wide, and the DRV bus (m2) on the far left. The n-well holds the pull-up pieces with an n-tap column under the VDRV bus and an n-tap row above and below every piece. A p-tap column stands between the pull-down and the PGND bus.

## Guard rings and taps

The switch has a double guard ring. The inner ring is an MV p-tap (mvpsd) with licon, mcon and m1 on every side, tied to each slice's PGND strip on its left side by via1. A p-tap strip also runs between every two switch rows, under the gate strip, and reaches the ring in li at both ends. These strips keep every drain finger within 15 um of a tap, as the latch-up rules require.

The outer ring is an MV n-tap (mvnsd) in an n-well ring 0.95 um wide, tied to VDRV, the stiff positive supply inside pa_core (VDRAIN is not a port of the core, and it goes down to 0.3 V with the envelope). The n-tap is contacted by licon the whole way round and strapped in li. The well stands 0.43 um off the p+ ring, which is what the KLayout deck asks of an HV n-well next to a p-tap (Magic asks only 0.13 um), and it encloses the n-tap by 0.33 um. So the two rings are 1.05 um apart, centre to centre. Magic marks the ring HVI together with the switch, and the ring lies 13 um from the pull-up's n-well, where the rules ask 2 um. The script paints this well itself, because the kit's guard_ring procedure paints its substrate type over the inside of the ring (design note "Collector ring's n-well filled or cut by the guard ring procedure").

The left, top and bottom sides of the n-well ring carry m1, closed round the corners, and two m2 strips 1 um wide lie over the top and bottom sides with via1 along their length and via2 to the VDRV bus. The right side lies under the DRAIN bus, so it has no mcon or m1 and is joined in li only. With m1 there, DRAIN's wiring grew by 1.24 fF in the extraction, and by 1.37 fF with the bus moved out past the ring instead. Without m1 it grows by 0.15 fF. The PGND and GATE strips cross the left side in m2, and the DRAIN strips cross the right side.

### The drain below the substrate

With the carrier on and VDRAIN at 0 V, as the supply sequence has it before VDRAIN rises, the drain swings below PGND every cycle, and it still does at the envelope's 0.3 V floor. The n+ drain then forward-biases into the p-substrate. It draws holes from the substrate and injects electrons into it. The substrate bench (benches/substrate.sp) runs the whole stage with the carrier on and VDRAIN held at the deck parameter vdrain_hold for 26 ns after VDRAIN reaches it, and it sweeps the switch's drain-body diode at DC in a second pa_core whose switch is held off. The forward charge per cycle is the diode's DC current at the drain voltage, integrated over the last ten cycles and divided by ten, so it leaves out the junction's stored charge. The ten cycles before the window give a least drain voltage within 15 uV of the window's, so the stage has settled. With `signoff sim signoff/pintail.toml substrate --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0 -j 2` on the core with both rings:

| VDRAIN held at | figure | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|---|
| 0 V | least drain voltage, last ten cycles (V) | -0.689 | -0.725 | -0.633 | -0.725 |
| 0 V | least drain voltage after the carrier starts (V) | -0.694 | -0.734 | -0.636 | -0.734 |
| 0 V | forward charge per cycle (pC) | 0.129 | 0.0638 | 0.178 | 0.0637 |
| 0.3 V | least drain voltage, last ten cycles (V) | -0.566 | -0.544 | -0.524 | -0.541 |
| 0.3 V | forward charge per cycle (pC) | 0.0052 | 0.00016 | 0.0170 | 0.00014 |

At 1.95 GHz, 0.178 pC per cycle is 0.35 mA on average, in pulses of about 6 mA at tt at the bottom of each swing. At 0.3 V the least drain voltage after the carrier starts is that of the first nanosecond, before VDRAIN leaves 0 V. The drain is lowest at ss_cold and passes the most charge at ff_hot, where the junction conducts at a lower voltage.

The p+ ring next to the switch returns the hole current to PGND and holds the substrate around the switch at PGND, so the substrate is not pulled below PGND, where the n+ diffusions of the pull-down would start to inject as well. The electrons that the drain injects diffuse out through the substrate. The n-well ring, reverse biased at VDRV, collects those that reach it before they reach the final inverter's n-well, whose nearest edge is 13 um further out. Electrons collected there would flow to VDRV through the well's own resistance, lower the well under the pull-up's p+ sources and turn on the parasitic pnp that starts latch-up. The collector ring has no p+ inside it, so the current it takes does nothing of the kind. How much of the injected charge the ring collects has not been simulated. The C-only extraction has no substrate or well devices, so it shows the ring only as capacitance, and the stage's benches model the drain junction's current but not where its electrons go. The ring's efficiency would need a device simulation or the foundry's latch-up data, and we claim no figure for it.

## Ports

| port | layer | place (um) |
|---|---|---|
| DRV | m2 | DRV bus, x 0-1.5 |
| GATE | m1 | top of the gate spine, x 36.0-37.5 |
| DRAIN | m4 | DRAIN bus, x 71.3-73.3 |
| VDRV | m3 | VDRV bus, x 1.9-3.4 |
| PGND | m4 | PGND bus, x 32.8-35.3 |

GATE is labelled so that the switch gate can be probed (`v(xdut.gate)` in the benches). The substrate is PGND.

## Sign-off

`signoff run -v signoff/pa_core.toml` (configuration of kind analog, the three corners of the locked pintail configuration) ends in SIGNOFF PASS in about a minute. The layout has no violation in the kit's KLayout deck or in Magic's full rules, matches the schematic (3 device classes, 5 ports), and gives 754 fF of wiring capacitance in all. The lock check wants no locked limits file for this configuration: it notes that the configuration's limits are its own.

The configuration has one row on the core alone, from `benches/core.sp`. DRV is driven at 1.95 GHz through 10 ohm by a source with 115 ps rising and 55 ps falling edges, which gives DRV the 10-90% times that it has in the whole stage at ss_cold (92 ps and 49 ps against 92 ps and 51 ps). The drain sits on the lumped network with the output pad and wire into 50 ohm, and the supplies are ideal. The same source is used at every corner, so the ff_hot figure is slower than in the stage, where the taper is faster too.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_gate_fall (ps) | at most 60 | 39.6 | 38.7 | 45.0 |
| drain_shunt_c (fF), printed | - | 624 | 627 | 620 |

The planted layout fault (`tests/faults/drain_finger_on_source.patch`) straps the first drain strip of the top row down to the PGND strip. LVS finds two switch devices where the schematic has one, with a source and drain on PGND, and the fault check passes.

## Extracted capacitance

The capacitances below are from the C-only extraction that the sign-off simulates (`signoff extract signoff/pa_core.toml pa_core`, build/extracted/pa_core.spice). The device part of DRAIN was measured with `benches/core_cap.sp`, which ramps DRAIN from 0 V to 3.65 x VDRAIN with the switch held off and divides the charge by the swing, once on the schematic (`signoff sim signoff/pa_core.toml core_cap --corner tt --schematic`) and once on the extraction.

| DRAIN net, tt | fF |
|---|---|
| wiring to PGND | 88.3 |
| wiring to GATE | 63.2 |
| wiring to VDRV (the n-well ring under the bus) | 1.8 |
| devices: drain junction (174 um2, 1,246 um) and gate-drain capacitance, large-signal | 470 |
| total, large-signal over 0-4.9 V | 624 |
| class-E shunt budget at 100 ohm | 559 |

The first drawing had the 1.44 mm switch of the first cut, 192 fingers, and its drain came to 743 fF: 564 fF of devices and 179 fF of wiring, 184 fF over the budget, with the devices alone filling it. Most of the wiring lies inside the rows, where the li strips of drain and source face each other over 7.5 um at 0.62 um and every drain strip faces two poly gates at 0.06 um, so it scales with the finger count. The switch is now 1.2 mm, and the network is solved for the 621 fF that it carried (doc/notes/extracted-core-dc-power.md, doc/notes/drain-at-turn-on.md). The m5 that the DRAIN bus later gained for its resistance added 2.4 fF, which the network was not solved again for.

| GATE net, tt | fF |
|---|---|
| wiring to PGND | 211.5 |
| wiring to VDRV | 147.2 |
| wiring to DRAIN | 63.2 |
| wiring to DRV | 28.6 |
| wiring in all (the schematic estimated 60) | 450 |
| inverter drain junctions, area and perimeter | 184.4 um2, 1,194 um (schematic 159.5 um2) |

Most of GATE's wiring is again inside the devices: the S/D strips of the inverter's 220 fingers, and the poly of the 160 switch fingers against their source strips.

## The stage with the drawn core

signoff/pintail.toml gives pa_core its layout with `parasitics = "c"`, and cw_gate and cw_drain are gone from netlist/pa_top.spice (cw_drv stays for the taper's side). Magic writes each of the core's 380 fingers as a transistor of its own, which made a top run take about 30 s and an idle run 16 minutes, against 3 s and 80 s on the schematic. With capacitance only, fingers on the same nets with the same length and width are parallel copies of one finger, so `make extracted` takes the extraction of `signoff extract` and writes each such group as one line (layout/merge_fingers.py): the finger, with the group's junction areas and perimeters shared out evenly, times the finger count through the kit's two multipliers, `mult` (which scales the mismatch) and ngspice's `m` (which scales every current). Every wiring capacitor is kept. The configuration simulates that netlist (`extracted` in its [[cell]] entry). A device of summed width and `nf` would not be the same circuit: the kit's models scale the threshold and the S/D resistance with the device's own w, and ngspice adds its gmin (1 pS) across each junction once a device, which at the slow corners is more than the kit's leakage. The fingers bench (benches/fingers.py) simulates each merged device and each of its fingers alone at every corner, held off with its drain at the other rail and 0.2 V from its own, and turned on with 0.1 V across it, and the rows merged_off_current and merged_on_current hold the largest difference of a terminal current to 1% of the fingers' largest.

With the first drawing (1.44 mm switch) the top bench gave 65.78 mW of DC power at tt, over the dc_power row, because GATE's wiring raised the driver power from 37.8 to 44.1 mW, and the drain carried 184 fF more than the network was solved for. The switch is now 1.2 mm and the network is solved for the drawn drain (doc/notes/extracted-core-dc-power.md and doc/notes/drain-at-turn-on.md). The README's results table gives the stage's figures with this core at every corner.

## RC extraction

`make rc` runs the top bench on a copy of the configuration (build/rc/rc.toml) in which pa_core has `parasitics = "rc"` and only the locked rows are kept, at ss_cold and at ss, 85 C, each with 1 mW and 0.5 mW available, and then at tt and ff_hot. Magic then extracts the resistance of every wire, via and contact of the core, with each licon at 185 ohm on n-diffusion, 585 ohm on p-diffusion and 152 ohm on poly (the kit's tech file). It attaches each gate at the middle of its finger, so the poly of every finger is a lumped resistor to its contacts: 275 ohm for a switch finger, contacted at both ends, and about 1 kohm for an inverter finger, which the generator contacts at one end only. Distributed, the switch finger's poly is about 70 ohm. Each RC run takes 20 to 40 minutes of one core (design note "RC runs of the stage cut off at 30 minutes").

With the stage before the enable (input step-up, gate tank, 90 ohm match, 600 um pull-up and 440 um low-Vt pull-down), `make rc` gave the table below. With the enable, the same two runs at ss, 85 C give 10.44 dBm with 1 mW and 10.39 dBm with 0.5 mW available, and a gate fall of 55.6 and 55.7 ps (`signoff sim` of build/rc/rc.toml at ss_cold with temp=85, on the revision that added the enable); the other four points were not run again.

| figure | limit | ss_cold, 1 mW | ss_cold, 0.5 mW | ss, 85 C, 1 mW | ss, 85 C, 0.5 mW | tt, 1 mW | ff_hot, 1 mW |
|---|---|---|---|---|---|---|---|
| Pout (dBm) | at least 10 | 10.89 | 10.81 | 10.50 | 10.45 | 11.81 | 12.43 |
| switch gate fall (ps) | at most 60 | 50.7 | 50.7 | 55.0 | 55.1 | 43.3 | 40.7 |
| drain efficiency (%) | at least 35 | 57.9 | 57.3 | 55.0 | 54.7 | 59.6 | 60.0 |
| drain peak (V) | at most 5.5 | 4.05 | 4.03 | 3.87 | 3.87 | 4.54 | 4.90 |
| gate duty (%) | printed | 55.5 | 54.6 | 55.7 | 55.1 | 52.6 | 51.6 |

Against the C-only figures of `make test` at the same corners, the core's resistance costs 0.49 dB at ss_cold and 0.45 dB at ss, 85 C (0.42 dB at tt and ff_hot), and adds 8 and 9 ps to the gate fall (9 ps at tt and ff_hot). The figures are from `make rc` on this revision, which ran `signoff sim build/rc/rc.toml top --corner ss_cold --at temp=-40,85 --at pin_avail=0.5m,1m --samples 0 -j 4` and then `--corner tt,ff_hot`. Both slow corners keep 0.45 dB or more of Pout and 4.9 ps of gate fall inside their limits with 0.5 mW available. Before the stage gained its margin (design note "Pout margin at the slow corners: attempts"), the same extraction of the 700/400 um inverter and the 105 ohm match gave 9.68 dBm and 60.1 ps at ss_cold, and 9.46 dBm and 67.9 ps at ss, 85 C (design note "Pout and gate fall with wire and contact resistance").

A DC solve of Magic's resistor network, net by net, gives the paths below, and scaling one net's resistors by 0.01 shows what each costs at ss_cold, measured before the vias were split into pieces (design note "Pout and gate fall with wire and contact resistance").

| path, present core | ohm | what scaling the net by 0.01 gives |
|---|---|---|
| pull-down sources to the PGND port | 0.63 | PGND: +0.20 dB, -8.9 ps |
| pull-down drains to switch gates (1.72 ohm in the switch's poly) | 2.58 | GATE: +0.24 dB, -3.7 ps |
| DRV port to the pull-down gates (12.8 ohm in the pull-down's poly) | 14.0 | DRV: +0.17 dB, -3.4 ps |
| DRAIN port to switch drains | 0.40 | DRAIN: +0.17 dB, no gain in the fall |
| switch sources to the PGND port | 0.37 | (part of PGND) |

The pull-down's source resistance raises its source while it sinks the gate charge, which makes PGND the largest part of the fall. The m3 PGND strip of the pull-down and the m5 buses took the pull-down's path to the PGND port from 0.94 to 0.63 ohm and the switch's DRAIN and PGND paths from 0.78 and 0.62 ohm to 0.40 and 0.37 ohm. Most of what is left is in the devices' own S/D strips, whose licon and mcon arrays already fill them (Magic counts only the licons near each strip's via1), and in the lumped poly. The switch's straps stay half length for the drain capacitance (doc/notes/drain-strap-capacitance.md). The table was measured on the 700/400 um inverter. A low-Vt pull-down then lowered Pout, since its earlier fall shortened the switch's on-time. With the longer gate high time that the first taper stage now gives, the 440 um low-Vt pull-down is kept. The extraction itself takes seconds.

## What was run and what was not

Run on the present core: `make layout`, `signoff run -v signoff/pa_core.toml` (DRC in both decks, LVS, core_gate_fall and core_cap at three corners, and the layout fault), the whole `make test`, `make crossings` (doc/crossings.md), `make rc` at the six points of the table above, and `make plots` for the layout picture. The substrate figures above are from the core with both rings and the 700/400 um inverter, before the inverter was resized; `make test` prints the present ones in rows substrate_vds_min and substrate_charge. The RC extraction was run with the top bench only, and with no mismatch samples. The extraction has no inductance, so the 30.5 um DRAIN bus and the PGND strips are modelled as capacitance only, and no substrate devices, so the guard rings appear as capacitance only.
