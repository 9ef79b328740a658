# Pout and gate fall with wire and contact resistance

**Seen.** An RC extraction of the 1.2 mm core (`make rc`), run in the top bench, gave 9.45 dBm of Pout and a 62.1 ps gate fall at ss_cold, and 9.26 dBm and 69.6 ps at ss, 85 C. With capacitance only the same core gives 10.52 dBm and 46.8 ps, and 10.14 dBm and 53.9 ps. The first drawing, with the 1.44 mm switch, had shown the same loss (9.36 dBm and 56.9 ps at ss_cold).

**Cause.** Magic's tech file gives each licon 185 ohm on n-diffusion, 585 ohm on p-diffusion and 152 ohm on poly, and the kit's transistor models carry no contact resistance. We solved Magic's resistor network of each net at DC (outside the repository, on the flat netlist that the RC extraction writes), with the current spread evenly over the device terminals at each end of a path:

| path, present core before the attempts | ohm |
|---|---|
| pull-down sources to the PGND port | 0.94 |
| pull-down sources to switch sources | 0.89 |
| pull-down drains to switch gates, of which the switch's poly fingers | 2.58, 1.72 |
| DRAIN port to switch drains | 0.78 |
| switch sources to the PGND port | 0.62 |
| DRV port to the pull-down gates, of which the pull-down's poly fingers | 14.0, 12.8 |

Magic attaches each gate at the middle of its finger, so every poly finger is a lumped resistor to its contacts. A switch finger, contacted at both ends, is 275 ohm in the extraction against about 70 ohm for its distributed poly. A pull-down finger is contacted at one end only, because the kit's generator alternates the contacts at this pitch, and is about 1 kohm in the extraction against about 0.75 kohm distributed. Each S/D strip is one diffusion node, and only some of its licons are counted, all of them near the strip's via1: 3 of the 14 on a pull-down strip and 6 of the 22 on a switch source strip. The buses added their own share: each long via array was joined to its upper layer at one point, so the DRAIN and PGND buses were m4 alone from the port to the middle, and each cost about 0.3 ohm. Scaling one net's resistors by 0.01 in the RC netlist of attempt 1 shows where the loss comes from at ss_cold:

| resistors of this net scaled by 0.01 (attempt 1) | Pout (dBm) | gate fall (ps) |
|---|---|---|
| none | 9.59 | 60.1 |
| PGND | 9.79 | 51.2 |
| GATE | 9.83 | 56.4 |
| DRV | 9.76 | 56.8 |
| DRAIN | 9.76 | 60.7 |
| capacitance only | 10.51 | 46.8 |

The pull-down's source resistance to PGND raises its source as it sinks the gate charge and takes drive from it, which makes PGND the largest single part of the gate fall. Scaling the switch's poly fingers by 1/3, to their distributed value, gave only 0.08 dB and no change in the fall (9.53 dBm, 62.0 ps, before the attempts).

**Fix.** Three attempts were made on the layout and on the pull-down, each judged on `make rc` at ss_cold and ss, 85 C and on the C-only stage. Attempts 1 and 2 are kept: they take the RC figures to 9.68 dBm and 60.1 ps at ss_cold and 9.46 dBm and 67.9 ps at ss, 85 C, and move no C-only row by more than 0.01 dB, 0.1 ps or 0.02 V. Attempt 3, a low-Vt pull-down, brought the RC gate fall at ss_cold under 60 ps but lowered Pout in both RC runs and the C-only Pout margins, and was reverted. The item stays in signoff/pending.

## Attempt 1: m5 on the buses and m3 on the pull-down's PGND strip

Both buses became m3, m4 and m5, with via3 and via4 drawn as one array at each row's strip instead of one array along the whole bus. The pull-down's PGND strip got an m3 strip over it, from the pull-down to the PGND bus, with via2 arrays every 2 um. The pull-down's path to the PGND port fell from 0.94 to 0.67 ohm and the switch's DRAIN and PGND paths from 1.40 to 1.04 ohm. The drain gained 2.4 fF (core_cap 621.3 to 623.7 fF at tt) and GATE's wiring 2.1 fF (446.9 to 449.0 fF), from m5 over the DRAIN bus and from the m3 PGND strip next to the GATE strip. In the RC runs Pout gains 0.14 dB at ss_cold and 0.12 dB at ss, 85 C, and the gate fall 2.0 and 1.7 ps. With capacitance only, Pout loses under 0.01 dB at every corner, the drain peak at ff, -40 C gains 0.02 V of margin (5.36 V), and the gate fall and DC power do not move. DRC, LVS and core_gate_fall pass. Kept.

## Attempt 2: via arrays in pieces

In attempt 1 each row's via4 was a single 0.8 um cut of 0.38 ohm, which is real, and the via2 along each switch strip was one array, which the extraction joins to m3 at one point. The via3 and via4 of the buses are now one cut each every 1.6 um along the whole bus, 19 on each, and the via2 of each switch strip is drawn in 1.5 um arrays every 2 um. The switch's DRAIN and PGND paths fell to 0.40 and 0.37 ohm. In the RC runs Pout gains a further 0.09 dB at ss_cold and 0.08 dB at ss, 85 C, and the gate fall does not move. The capacitances and the C-only figures did not move (core_cap 623.6 fF). DRC, LVS and core_gate_fall pass. Kept.

## Attempt 3: a low-Vt final pull-down

The scaling above shows that the pull-down's drive, cut by its source and gate resistance, sets most of the RC gate fall. MNF became 400 um of nfet_01v8_lvt in the same 80 fingers of 5 um, which gives more current from the same DRV load and the same drawing. The RC gate fall fell to 53.1 ps at ss_cold, inside its row, and to 63.6 ps at ss, 85 C. Pout fell with it, to 9.62 and 9.36 dBm, because the earlier fall shortens the switch's on-time (the RC duty cycle at ss_cold went from 51.1 to 49.6%). With capacitance only, every row still holds, but the Pout margins shrink at the slow corners: by 0.06 dB at ss_cold, 0.11 dB at ss_cold_rc_low and 0.07 dB at ss, 85 C, where 10.06 dBm leaves 0.06 dB. The DC power at tt falls by 0.4 mW. DRC, LVS and core_gate_fall pass (36.1 to 40.7 ps). Not kept (reverted): the RC Pout is worse, and the gate fall at ss, 85 C still misses.

## Results

The RC figures are from `signoff sim build/rc/pintail_rc.toml top --corner ss_cold --samples 0 -j 2`, run on the configuration that `make rc` writes with its three ff-crossing rows (vds_peak_vdrain_rise, vds_peak_envelope_step and vds_peak_ff_cold) left out, since at ss_cold they only repeat the ss_cold run. The ss, 85 C figures are from its pout_ss_hot and gate_fall_ss_hot rows. The C-only figures are from `signoff sim signoff/pintail.toml top --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0` after `make netlists extracted`, whose crossings give the ss, 85 C rows (at ss_cold) and the ff, -40 C drain peak (at ff_hot). The drain capacitance is from `signoff sim signoff/pa_core.toml core_cap --corner tt`. The column before is the core before attempt 1, run the same way.

| figure | limit | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| RC: Pout, ss_cold (dBm) | at least 10 | 9.45 | 9.59 | 9.68 | 9.62 |
| RC: gate fall, ss_cold (ps) | at most 60 | 62.1 | 60.1 | 60.1 | 53.1 |
| RC: Pout, ss, 85 C (dBm) | at least 10 | 9.26 | 9.38 | 9.46 | 9.36 |
| RC: gate fall, ss, 85 C (ps) | at most 60 | 69.6 | 67.9 | 67.9 | 63.6 |
| DC power, tt (mW) | at most 65 | 63.6 | 63.6 | 63.6 | 63.2 |
| Pout, tt (dBm) | at least 10 | 11.64 | 11.64 | 11.64 | 11.62 |
| drain efficiency, tt (%) | at least 35 | 61.8 | 61.9 | 61.9 | 61.8 |
| gate fall, tt (ps) | at most 60 | 40.0 | 40.0 | 40.0 | 36.4 |
| drain peak, tt (V) | at most 5.5 | 4.78 | 4.76 | 4.77 | 4.78 |
| PAE, tt (%) | stretch, at least 30 | 21.4 | 21.3 | 21.3 | 21.4 |
| duty cycle, whole stage, tt (%) | printed | 49.7 | 49.7 | 49.7 | 48.6 |
| Pout, ss_cold (dBm) | at least 10 | 10.52 | 10.51 | 10.51 | 10.45 |
| drain efficiency, ss_cold (%) | at least 35 | 58.7 | 58.8 | 58.8 | 58.7 |
| gate fall, ss_cold (ps) | at most 60 | 46.8 | 46.8 | 46.8 | 41.1 |
| drain peak, ss_cold (V) | at most 5.5 | 4.24 | 4.22 | 4.22 | 4.25 |
| PAE, ss_cold (%) | stretch, at least 30 | 20.6 | 20.6 | 20.6 | 20.6 |
| duty cycle, whole stage, ss_cold (%) | printed | 50.9 | 50.9 | 50.9 | 49.4 |
| Pout, ff_hot (dBm) | at least 10 | 12.25 | 12.24 | 12.24 | 12.28 |
| drain efficiency, ff_hot (%) | at least 35 | 61.9 | 62.0 | 62.0 | 62.6 |
| gate fall, ff_hot (ps) | at most 60 | 40.9 | 40.9 | 40.9 | 34.0 |
| drain peak, ff_hot (V) | at most 5.5 | 5.12 | 5.11 | 5.11 | 5.16 |
| PAE, ff_hot (%) | stretch, at least 30 | 19.2 | 19.1 | 19.1 | 19.3 |
| duty cycle, whole stage, ff_hot (%) | printed | 48.4 | 48.4 | 48.4 | 47.6 |
| Pout, ss_cold_rc_low (dBm) | at least 10 | 10.30 | 10.30 | 10.30 | 10.19 |
| drain efficiency, ss_cold_rc_low (%) | at least 35 | 57.2 | 57.3 | 57.3 | 57.1 |
| gate fall, ss_cold_rc_low (ps) | at most 60 | 47.0 | 47.0 | 47.0 | 41.1 |
| drain peak, ss_cold_rc_low (V) | at most 5.5 | 4.21 | 4.20 | 4.20 | 4.21 |
| PAE, ss_cold_rc_low (%) | stretch, at least 30 | 19.9 | 19.9 | 19.9 | 19.8 |
| duty cycle, whole stage, ss_cold_rc_low (%) | printed | 49.0 | 49.0 | 49.0 | 47.4 |
| Pout, ss, 85 C (dBm) | at least 10 | 10.13 | 10.13 | 10.13 | 10.06 |
| gate fall, ss, 85 C (ps) | at most 60 | 53.9 | 53.8 | 53.8 | 49.2 |
| drain peak, ff, -40 C (V) | at most 5.5 | 5.38 | 5.36 | 5.36 | 5.38 |

| figure | limit | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| drain capacitance, core_cap, tt (fF) | printed | 621.3 | 623.7 | 623.6 | 623.6 |
| GATE wiring capacitance (fF) | | 446.9 | 449.0 | 449.0 | 449.0 |
| duty cycle, driver bench, 10 samples, tt (%) | 40 to 60 | 49.1 to 50.3 | 49.1 to 50.3 | 49.1 to 50.3 | 48.1 to 49.2 |
| duty cycle, driver bench, 10 samples, ss_cold (%) | 40 to 60 | 49.7 to 52.2 | 49.7 to 52.2 | 49.7 to 52.2 | 48.2 to 50.6 |
| duty cycle, driver bench, 10 samples, ff_hot (%) | 40 to 60 | 47.9 to 49.0 | 47.9 to 49.0 | 47.9 to 49.0 | 47.1 to 48.1 |
| core_gate_fall, pa_core alone, worst of three corners (ps) | at most 60 | 45.0 | 45.0 | 45.0 | 40.7 |

The duty cycles are from `signoff sim signoff/pintail.toml driver --corner tt,ss_cold,ff_hot --samples 10`. The column before is the README's, from `make test`. The resistor-scaling runs used copies of the RC netlist of attempt 1 as the core's `extracted` netlist in a copy of the configuration, at ss_cold only.

## What is left

With attempts 1 and 2 the RC figures stand at 9.68 dBm and 60.1 ps at ss_cold, and 9.46 dBm and 67.9 ps at ss, 85 C. Pout misses by 0.32 and 0.54 dB, and the gate fall by 0.1 ps and 7.9 ps. The buses are no longer a large part. What is left is inside the devices' own strips and fingers:

| path after attempt 2 | ohm | of which |
|---|---|---|
| pull-down sources to the PGND port | 0.63 | 0.52 in the pull-down's S/D strips |
| pull-down drains to switch gates | 2.58 | 1.72 in the switch's poly fingers |
| DRAIN port to switch drains | 0.40 | about 0.3 in the switch's S/D strips |
| switch sources to the PGND port | 0.37 | about 0.3 in the switch's S/D strips |
| DRV port to the pull-down gates | 14.0 | 12.8 in the pull-down's poly fingers |

No one of these is worth the whole miss. At ss_cold the scaling runs give at most 0.24 dB and 9 ps for a whole net, so closing Pout at ss, 85 C takes several of them at once. Each strip's licon and mcon arrays already run the strip's length at the rules' pitch, so there are no contacts to add. The extraction counts a fraction of them, as above. The switch straps are half length to keep 134 fF off the drain (design note "Drain wiring capacitance of the switch straps"). The pull-down's poly is contacted at one end because the generator alternates its contacts at the 0.48 um pitch, and contacting both ends would need a wider pitch or a second row of contacts drawn by hand, which adds GATE and DRV wiring to a driver that has 1.4 mW of DC power left at tt. A stronger pull-down (attempt 3) speeds the fall but shortens the on-time, so Pout needs the gate rise or the switch's on-resistance to improve as well. What it would take in the layout is a wider switch with full-length straps, with the network solved again for its larger drain. Part of the loss is the extraction's own: it lumps every finger at its middle and counts a third or fewer of the licons, and a finger model with distributed poly and every contact would tell how much of the remaining 0.3 to 0.5 dB is in the silicon.

## Later

The loss was then met with margin in the circuit rather than in the layout: an input step-up, a gate tank that frees driver power, a 90 ohm match, a longer gate high time and a 440 um low-Vt pull-down (design note "Pout margin at the slow corners: attempts"). The same extraction then gives 10.89 dBm and 50.7 ps at ss_cold and 10.50 dBm and 55.0 ps at ss, 85 C (`make rc`, doc/layout.md), and the item has left signoff/pending. The resistance itself is where this note left it.
