# The drawn blocks

Besides the core (doc/layout.md), every active block of the stage is drawn: the taper, the input stage with its bias replica, the hold and the two cells of the enable. Each is a Magic script in layout/ that places the kit's device generators and paints the wiring between them, and `make layout` writes its GDS into build/layout. Only the decoupling (pa_decap) and the gate tank's bypass (pa_tank) are still simulated from their schematics, and the wires between the blocks keep estimated loads in netlist/pa_top.spice until the floorplan places the blocks and the two spirals.

Each block has a configuration of its own, signoff/BLOCK.toml of kind analog, at the three corners of the locked configuration. It checks the layout in the kit's KLayout deck and in Magic's full rules, matches it against the schematic, and runs one bench on the extraction of that block alone. The datasheet gives each row with its margin. The stage simulates each block's C-only extraction with its parallel fingers merged (`make extracted`), as for the core.

| block | script | box (um) | area (um2) | supply, ground | row on the block alone |
|---|---|---|---|---|---|
| pa_input | layout/pa_input.tcl | 88.18 x 46.50 | 4,100 | VDDA, AGND | pair_offset: BIAS below the input inverter's trip, 10 mismatch samples (benches/pair_offset.sp) |
| pa_taper | layout/pa_taper.tcl | 66.06 x 17.50 | 1,156 | VDRV, PGND | taper_drv_rise: OUT rise into the final inverter's input and the DRV wire, 1.6 pF (benches/taper.sp) |
| pa_hold | layout/pa_hold.tcl | 60.44 x 32.90 | 1,989 | VDRV, PGND | hold_inv_low: INV pulled below 0.3 V in a 5 ns VDDA fall (benches/hold_fall.sp) |
| pa_enable | layout/pa_enable.tcl | 26.10 x 12.59 | 329 | VDDA, AGND | enf_off_delay: ENF's fall behind EN's (benches/enable_cell.sp) |
| pa_enable_drv | layout/pa_enable_drv.tcl | 129.68 x 51.00 | 6,614 | VDRV, PGND | header_drop: VDRV less VDRVG at 20 mA (benches/header.sp) |

Every block has one ground. Two grounds that both tap the substrate would be shorted in the extraction, so the enable is split by domain and its two halves meet only at a gate input (ENA).

## Input stage and replica (pa_input)

The bias replica used to be a cell of its own. It now sits in pa_input, because its inverter must be drawn as a matched pair with the input inverter: their trip points differ only by mismatch, and mismatch eats into the 27-31 mV offset that keeps the switch off with no carrier. The replica's devices are MPR, MNR and MNFR, and its footer's net is RFOOT.

The two inverters and their footers lie in three rows, each with a dummy at both ends. The pull-ups (MP1 and MPR, 36 um each) are two-finger units on one diffusion in the order A B B A A B, whose centroids lie a third of a unit apart. The inverter nfets (MN1 and MNR, 18 um each) are two-finger islands of 4.5 um fingers in the order A B B A, exactly common-centroid; they stand apart because their sources differ (FOOT and RFOOT), and each island's drain is its centre strip, so MID and REP carry half the drain strip and junction of one-finger islands. The drain straps cover the upper half of each strip only, MID leaves each row on a 0.6 um line kept 0.6 um or more from its neighbours, and one riser right of the rows joins the two lines to the second inverter and MPU (design note "Drawn input stage: wiring on MID"). The footers (MNF and MNFR, 144 um each) are four-finger units in A B B A three times, exactly common-centroid. The second inverter, MPU and MRD stand to the right, the resistors RB, RX and RD above, the four MIM capacitors in two columns, and the 174 ohm termination RT at the left edge. RD is the generator's own snake of eight stripes, which Magic reads as 79.95 um (design note "RD's snake read short in LVS").

The planted layout fault (`tests/faults/replica_drain_on_mid.patch`) wires the first replica pull-up unit's drain to MID, and LVS of signoff/pa_input.toml catches it. The replica faults of the stage (offset resistor shorted, footer held on) patch the schematic and the script alike, so that the stage simulates them from the extraction.

## Taper (pa_taper)

The EN column (MPE, MNE) comes first, then the IN column (MP1, MN1) and the four inverters, left to right. The pfets stand on one line and the nfets hang from another 1.5 um below, so the inner gate contacts of a column share one m1 channel. The stages up to the third carry m1 only on the half of each S/D strip that holds its via, so drain and source m1 do not face each other, and each device has its own drain plate. The last two stages keep full straps, because their resistance is in the DRV edge. A first drawing never brought DRV to 90% at ss_cold, since wiring on the small inner nodes shortened the skewed high pulse (design note "Taper wiring on the slow inner nodes").

## Hold (pa_hold)

The hold's detector node FALL is charged by the few microamperes by which MPO's current exceeds MS's, so every femtofarad on it costs time in a fast VDDA fall. The detector chain (the mirror MPD and MPO, the cascode MPC, MS, MNA, MPA and MPB) is therefore drawn on its own at the left, with a 1.7 um gap between its pfets and nfets. MPO and MPD share one common-centroid diffusion whose S/D contacts cover the middle 40% of each strip, CASCODE is one m1 bar under the mirror, FALL one m1 drop from MPC onto MNA's gate contact and one bar to MFD and MS, and FALL_N and HOLD are short. The rest of the devices stand in a pfet row and an nfet row around a channel of m2 tracks, with MR (12/20 um) below the nfets and the MIM capacitors and RKE beside them. The first drawing ran every net through that channel, which put about 6 fF on each of FALL, CASCODE, FALL_N and HOLD, and the stage's switch turned on in a 5 ns VDDA fall at tt and ff_hot. Now they carry 1.5, 2.1, 1.9 and 1.7 fF, and MPO and MS are twice their first size, which doubles the current into FALL at the same trip ratio (design note "Drawn hold too slow in a fast VDDA fall").

## Enable (pa_enable and pa_enable_drv)

pa_enable is five inverter columns with taps under m1 rails on AGND and VDDA. RX is the generator's snake of four fingers and has its own p-tap ring, and CX sits beside it, its top plate reached by a via stack.

pa_enable_drv holds the enable logic, RY (a snake of eight fingers), RH, CY and the 6 mm header. The header is 6 rows of 200 fingers of 5 um, each source and drain strap taken to m2 on each half of its row. VDRV and VDRVG run in ten alternating stripes of m3 and m4, 5 um wide, which join buses along the top (VDRV) and the bottom (VDRVG). N-tap strips run between the rows, and a PGND p-tap ring surrounds the well. The kit's guard-ring generator erased the header's n-well at first, which shorted VDRV to PGND, so the ring is drawn as four tap strips (design note "Header's n-well erased by its PGND ring"). The wiring adds 1.36 pF between VDRV and VDRVG and 0.54 pF on the header's gate against its 9 pF of gate capacitance.

## Ports

| block | port | layer |
|---|---|---|
| pa_input | IN, BIAS, OUT, EN | m3 |
| pa_input | VDDA | m4 |
| pa_input | AGND | m2 |
| pa_taper | IN, EN | m1, inside the block between the EN and IN columns (IN) and at the left edge (EN) |
| pa_taper | OUT | m2, right end |
| pa_taper | VDRV, PGND | m3, right end |
| pa_hold | INV | m1 |
| pa_hold | VDDA, ENH | m3, leads from the capacitors |
| pa_hold | VDRV, PGND | m2, left edge |
| pa_enable | EN, ENA, ENF, VDDA, AGND | m1 |
| pa_enable_drv | ENA, END, ENH, PGND | m1 |
| pa_enable_drv | VDRV, VDRVG | m4 buses |

## What was run and what was not

Run on this revision: `make layout`, each block's `signoff run` (in `make signoff`), and the stage with every block extracted (`make signoff`, `make crossings`). The blocks were extracted with capacitance only. A one-off RC extraction of pa_enable_drv at tt, outside the repository's targets, gave a header drop of 18.8 mV against 13.0 mV C-only, about 0.07 ohm of metal and vias and 0.08 ohm of contacts per net, part of which may be Magic's overstated contact resistance. No other block was extracted with resistance, and no block's own row was run over mismatch except pair_offset.
