# pintail: class-E driver stage for a UMTS transmitter on SKY130

pintail is the driver stage of a UMTS transmit path. It takes a carrier at 1.92-1.98 GHz from 50 ohm, anywhere from -3 to +3 dBm available, and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. A spiral steps the carrier up into the input stage, an inverter chain squares it up and drives one thick-oxide switch (nfet_g5v0d10v5), and a second spiral from the switch gate to a bypassed node, the gate tank, recycles part of the gate charge. The switch works as a parallel-circuit class-E stage with a finite DC feed. There is no shunt capacitor. The switch is sized in fingers until its own drain capacitance plus its routing is the class-E shunt capacitance. The drain supply VDRAIN is a pin of its own, so that an envelope modulator can drive it later.

```
 IN (-3 to +3 dBm, 50 ohm)                  VDRAIN 1.28-1.42 V (MIM decoupling on chip)
   |                                                 |
 [pad+wire]                                        Lfeed 6.24 nH
   |                                                 |
 5.8 nH spiral                                       |
   |                                                 |
 pa_input --> pa_taper --> pa_core: final inverter -GATE-> switch -DRAIN-+- L0 C0 -+- match -[pad+wire]- 50 ohm port
 (174 ohm,    (5 stages,   Wn/Wp 440 (LVT)/600 um | 1.2 mm, nf 160   |  series   |  Cm, Lm
  2 inverters, first a NAND|                     |                  |  resonator
  AGND)        with END,  5.8 nH spiral to pa_tank (GMEAN, 5.4 pF + 9 pF behind 30 ohm)
   ^           PGND)                                               PGND -[8 coupled bond wires]- board
 pa_input holds the bias replica, matched to its first inverter     AGND -[own wire]- board
 pa_hold (VDRV, PGND): pulls inv low while VDDA falls
 pa_decap: VDRV behind the header, VDDA (MOS) and VDRAIN (MIM), each with a damped bulk
 EN -> pa_enable (VDDA, AGND): ENF to the footers of the replica and the input inverter,
       ENA -> pa_enable_drv (VDRV, PGND): END to the taper's NAND, ENH to pa_hold,
              and the 6 mm header from VDRV to the driver's rail
```

## Results

| figure | limit | tt | ss_cold | ff_hot | ss_cold_rc_low | source |
|---|---|---|---|---|---|---|
| Pout at 1.95 GHz into 50 ohm, 1 mW available (dBm) | at least 10 | 12.29 | 11.44 | 12.86 | 11.43 | extracted |
| Pout, held 0.5 dB above the specification at the slow corners (dBm) | at least 10.5 |  | 11.44 |  | 11.43 | extracted |
| Pout, 0.5 mW (-3 dBm) available (dBm) | at least 10 | 12.26 | 11.36 | 12.84 | 11.20 | extracted |
| Pout from 1 mW to 0.5 mW available (dB) | at most 0.3 | 0.029 | 0.081 | 0.025 | 0.229 | extracted |
| Pout, 10 mismatch samples (dBm) | at least 10 | 12.28 to 12.30 | 11.43 to 11.48 | 12.86 to 12.87 | 11.41 to 11.47 | extracted |
| Pout, 10 mismatch samples, 0.5 mW available (dBm) | at least 10 |  |  |  | 11.07 to 11.32 | extracted |
| drain efficiency (%) | at least 35 | 64.6 | 62.6 | 65.0 | 62.2 | extracted |
| Pout flatness over 1.92-1.98 GHz (dB) | at most 1 | 0.230 | 0.189 | 0.242 | 0.186 | extracted |
| switch gate fall, 10-90% (ps) | at most 60 | 33.9 | 43.4 | 31.0 | 43.6 | extracted |
| peak switch drain voltage, whole run (V) | at most 5.5 | 4.75 | 4.25 | 5.12 | 4.26 | extracted |
| total DC power (mW) | at most 65 | 64.1 |  |  |  | extracted |
| switch gate duty cycle, 10 mismatch samples (%) | 40 to 60 | 52.8 to 53.4 | 56.1 to 57.3 | 51.4 to 52.0 |  | extracted |
| bias loop phase margin (deg) | at least 60 | 95.4 | 116.2 | 97.7 | 123.7 | schematic |
| bias start-up after a 100 ns VDDA ramp (ns) | at most 500 | 98.1 | 113.9 | 97.9 | 108.8 | extracted |
| BIAS below the input inverter's trip, 10 mismatch samples (mV) | at least 15 | 25.0 to 30.2 | 29.0 to 34.6 | 27.7 to 32.3 |  | extracted |
| model Pout against the transistors' (dB) | at most 1 | 0.006 | 0.049 | 0.002 | 0.062 | model |
| model VDRAIN current against the transistors' at VDRAIN 0.3 V (%) | at most 10 | 0.97 | 3.52 | 2.23 | 4.36 | model |
| model output phase less the transistors', corner's VDRAIN / 0.3 V (deg) | printed | -0.73 / +3.60 | -0.59 / -5.87 | -0.70 / +6.15 | -0.60 / -5.18 | model |
| PAE (%), stretch | at least 30 | 24.8 | 25.9 | 22.1 | 25.9 | extracted |
| driver supply: taper stages 1-4 / stage 5 / final inverter / of it the switch gate (mW) | printed | 7.9 / 12.6 / 15.2 / 12.7 | 5.7 / 9.4 / 11.6 / 10.7 | 10.2 / 15.9 / 20.6 / 16.8 |  | extracted |
| idle VDRAIN current, worst supply order (mA) | at most 1 | 8.4e-06 | 6.6e-06 | 4.1e-05 | 8.1e-06 | extracted |
| idle VDRAIN current, 10 mismatch samples (mA) | at most 1 | 8.1e-06 at most |  |  |  | extracted |
| idle peak drain voltage, every supply order (V) | at most 5.5 | 1.36 | 1.29 | 1.43 | 1.29 | extracted |
| peak drain voltage, VDDA falling to 0 V in 5 ns under VDRV and VDRAIN (V) | at most 5.5 | 1.35 | 1.28 | 1.42 | 1.28 | extracted |
| peak VDRAIN current over that fall (mA) | at most 1 | 0.23 | 0.24 | 0.18 | 0.24 | extracted |
| drain peak, 10 ns VDDA fall with the carrier on, VDRAIN at the corner's value / 0.3 V (V) | at most 5.5 | 4.76 / 1.22 | 4.29 / 1.19 | 5.12 / 1.24 | 4.30 / 1.19 | extracted |
| VDRAIN current after that fall, VDRAIN at the corner's value / 0.3 V (mA) | at most 1 | 0.262 / 0.262 | 0.276 / 0.276 | 0.227 / 0.227 | 0.319 / 0.319 | extracted |
| current with EN low, +3 dBm carrier: VDRAIN / VDRV / VDDA (uA) | at most 10 each | -0.0003 / 0.0098 / 0.48 | -0.0037 / 0.05 / 0.42 | 0.09 / 0.53 / 0.90 | 0.0069 / 0.04 / 0.49 | extracted |
| the same at ff_hot, 10 mismatch samples (uA) | printed |  |  | 0.09 / 0.59 / 0.94 at most |  | extracted |
| Pout with EN low, +3 dBm available (dBm) | at most -40 | -50.1 | -46.6 | -50.8 | -46.3 | extracted |
| ready time after EN rises (ns) | at most 1000 | 92.8 | 114.4 | 71.8 | 110.8 | extracted |
| Pout once VDRAIN rises 200 ns after EN, against a stage enabled throughout (dB) | at most 0.1 | 0.0003 | 0.0009 | 0.0003 | 0.0003 | extracted |
| drain peak / VDRAIN current, EN rise then a 10 ns VDDA fall (V / mA) | at most 5.5 / 1 | 4.77 / 0.265 | 4.29 / 0.277 | 5.15 / 0.232 | 4.31 / 0.319 | extracted |
| drain peak / VDRAIN current 50 ns after EN falls, EN toggled at VDRAIN 0.3 V (V / mA) | at most 5.5 / 1 | 1.42 / 0.106 | 1.40 / 0.316 | 1.32 / 0.100 | 1.45 / 0.406 | extracted |
| the same, 10 mismatch samples (V / mA) | at most 5.5 / 1 |  | 1.48 / 0.320 at most |  |  | extracted |
| drain peak, EN toggled at VDRAIN 1.42 V, outside the sequence (V) | printed | 5.12 | 4.75 | 5.23 | 4.80 | extracted |
| drain peak, carrier stopped under a settled VDRAIN, worst of eight phases (V) | at most 5.5, pending | 5.35 | 8.71 | 5.42 | 8.28 | extracted |
| GATE's peak over the whole run (V) | printed | 1.85 | 1.64 | 2.02 | 1.65 | extracted |
| GATE beyond the driver's rails, whole run (V) | printed | 0.064 | 0.132 | 0.063 | 0.126 | extracted |
| least drain voltage, carrier on, VDRAIN held at 0 V / 0.3 V (V) | printed | -0.67 / -0.67 | -0.69 / -0.68 | -0.63 / -0.63 | -0.69 / -0.68 | extracted |
| drain-body forward charge per cycle, VDRAIN at 0 V / 0.3 V (pC) | printed | 0.084 / 0.0033 | 0.020 / 0.00004 | 0.21 / 0.028 | 0.021 / 0.00004 | extracted |
| VDRAIN node impedance at f0, VDRAIN 0.3 V (ohm) | at most 10 | 4.57 | 4.39 | 4.89 | 4.72 | extracted |
| PGND bounce at f0 (V peak) | at most 0.12 | 0.037 | 0.033 | 0.038 | 0.030 | extracted |
| switch gate duty cycle, whole stage (%) | printed | 53.1 | 56.6 | 51.7 | 56.0 | extracted |
| H2 / H3 at the port (dBc) | printed | -17.3 / -38.1 | -18.4 / -37.9 | -17.0 / -36.3 | -18.3 / -37.6 | extracted |
| S11 at the IN pad, 1.95 GHz / worst over the band (dB) | printed | -12.1 / -11.4 | -12.4 / -11.6 | -12.8 / -12.2 | -11.2 / -10.8 | extracted |
| VDRAIN / VDRV / VDDA current, carrier on (mA) | printed | 19.4 / 20.1 / 0.96 | 17.4 / 16.7 / 0.38 | 21.0 / 24.1 / 2.67 | 17.5 / 16.6 / 0.38 | extracted |
| VDRAIN / VDRV / VDDA current, carrier off (mA) | printed | 0.0000008 / 0.035 / 0.96 | 0.0000002 / 0.007 / 0.036 | 0.00004 / 0.098 / 3.46 | 0.0000002 / 0.007 / 0.037 | extracted |
| drawn core alone: switch gate fall (ps) | at most 60 | 37.2 | 33.4 | 39.4 |  | block alone |
| drawn input stage alone: BIAS below the input inverter's trip, 10 mismatch samples (mV) | at least 15 | 19.3 to 29.7 | 23.4 to 34.5 | 22.6 to 31.9 |  | block alone |
| drawn taper alone: output rise into the final inverter, 10-90% (ps) | at most 130 | 78.4 | 110.0 | 66.2 |  | block alone |
| drawn hold alone: 5 ns VDDA fall to INV below 0.3 V (ns) | at most 1.2 | 0.57 | 0.79 | 0.46 |  | block alone |
| drawn enable alone: ENF's fall behind EN's (ns) | 2 to 12 | 5.92 | 9.09 | 4.62 |  | block alone |
| drawn enable driver alone: header drop at 20 mA (mV) | at most 40 | 13.0 | 17.0 | 22.3 |  | block alone |

More rows run the top bench at crossings of the corner ranges. At ff, -40 C the drain peaks at 5.33 V, at 5.32 V for a VDRAIN rise from 0 V in 7.1 ns, at 5.35 V for a step from a settled 0.3 V in 5.6 ns and at 5.33 V with 2 mW (+3 dBm) available (all at most 5.5). There GATE stays within 0.052 V of the driver's rails over the whole run (row gate_overshoot, at most 0.1 V), and within 0.055 V over an EN toggle (row enable_toggle_gate, 0.050 V at ff, -40 C, 0.054 V at ff_hot and 0.055 V at ff, 85 C with the rails at 1.62 V), and the final inverter's peak VDS and VGS are 2.03 and 2.08 V, printed beside the 1.95 V to which the kit documents its 1.8 V devices. At ss, 85 C Pout is 11.06 dBm (at least 10.5), 11.01 dBm with 0.5 mW available, and the gate fall 45.3 ps (at most 60). At ff, 85 C with the rails at 1.62 V, the enable's rows hold too: each rail draws under 0.59 uA with EN low, the drain peaks at 4.33 V when VDDA falls after an enable, and an EN toggle leaves the switch off. Every bench, the model bench included, was also run once at six crossings, passives against transistors included (doc/crossings.md, `make crossings` on this revision). The bias bench at ff, -40 C, whose operating point needs gmin stepping there, timed out in that run and gave no figures; run alone with `signoff sim build/crossings/crossings.toml bias --corner ff_hot --at temp=-40 --samples 0` it gives a phase margin of 96.6 degrees and a start-up of 100.6 ns. Every other row held there except the VDRAIN current in a 5 ns VDDA fall at ff, 85 C with R and C high (10.9 mA against 1 mA, with the drain at 3.27 V), which the supply sequence below excludes and signoff/pending lists, and the carrier-stop peak at the slow, cold crossings (8.71 and 8.11 V at 90 degrees), which signoff/pending lists too. Into a 2:1 mismatched load at ff, -40 C (loadpull bench, eight phases) the drain peaks at up to 6.13 V at 135 to 225 degrees, above the specification's 5.5 V, which holds for the 50 ohm port, and below the 11.0 V to which the kit documents the switch's models (datasheet, "Load mismatch").

The corners are tt (1.8 V, VDRAIN 1.35 V, 27 C), ss_cold (ss, 1.62 V, VDRAIN 1.28 V, -40 C, high R and C), ff_hot (ff, 1.98 V, VDRAIN 1.42 V, 85 C, low R and C) and the project's own ss_cold_rc_low (ss_cold with low R and C, where the poly termination gives the least carrier). Every figure is from `make signoff` on this revision, the sign-off half of `make test`, which took 53 minutes on 8 cores beside `make crossings`. `make test` is what CI runs, and `.ci/run` in a fresh clone took 28.0 minutes on 8 cores (revision 33a35ec), close to its 30-minute budget. Outside CI, `make model` took 14 minutes (on the revision before the enable), `make crossings` 54 minutes (its command, report/crossings.py, with 6 jobs on this revision beside `make signoff`), `make plots` 6 minutes and `make envelope` 35 s (on the revision before the enable) on 8 cores. The source column says what was simulated. "extracted" is the whole stage with every active block (pa_core, pa_input, pa_taper, pa_hold, pa_enable and pa_enable_drv) from its C-only extraction with its parallel fingers merged (`make extracted`), the decoupling pa_decap and the tank's bypass pa_tank from their schematics, and estimated wire loads on the nets between blocks, which the floorplan has yet to give. "schematic" is the bias loop's copy of the input stage from its schematic, opened at the replica's gates, with the extracted taper as its load. "model" is the Python model against the whole stage at the same corner, and "block alone" is a drawn block's own extraction in its own configuration (signoff/pa_core.toml and the others, doc/blocks.md). doc/datasheet.md gives every row with its margin from the same run.

The core's wire and contact resistance is not in these figures, since the sign-off simulates a C-only extraction. `make rc` runs the top bench with an RC extraction of the core. On revision d01d369, before the extracted fingers were merged as they are now (which raised the C-only Pout by 0.03 to 0.04 dB at every corner), the slow half of `make rc` was run by hand (`signoff sim build/rc/rc.toml top --corner ss_cold --at temp=-40,85 --at pin_avail=0.5m,1m --samples 0 -j 4`, 56 minutes on 4 cores beside `make crossings`), with the core from its RC extraction and the other drawn blocks C-only: at ss_cold Pout is 10.94 dBm with 1 mW available and 10.84 dBm with 0.5 mW, and at ss, 85 C 10.60 and 10.54 dBm, with the gate fall 51.2 and 55.0 ps (at most 60). That is 0.54 dB above the specification's 10 dBm at its worst, so the 0.5 dB that the row pout_margin_ss_hot holds on the C-only core also holds with the core's resistance. On the revision before the other blocks were drawn it gave 10.44 and 10.39 dBm at ss, 85 C; on the C-only core, Pout at ss, 85 C rose by 0.12 dB with the blocks drawn, 0.1 dB of it with the drawn taper's longer gate high time (design note "Rows moved by drawing the blocks"). The PAE stretch row is printed, not met, with its three attempts in doc/notes/pae-attempts.md. Not run for this table: `make rc` on this revision, the RC extraction with mismatch samples or with any bench but the top bench, and an RC extraction of any block but the core.

## Running it

The project needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice, Magic and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout itself. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that every failure is one of the open items listed in `signoff/pending`. make stops at once, with a message that names it, when PDK_ROOT is unset or holds no sky130A, or when one of the tools is not on PATH.

Set up once, then run the whole stage at the typical corner:

```
make setup
make top
```

`make setup` makes a virtual environment in .venv and installs the Python packages there (numpy, scipy, matplotlib, pytest), since a distribution's python3 may refuse pip into its own environment. The Makefile puts .venv/bin first on PATH, so every python3 that make and the benches call finds them. To run `signoff sim` or a script by hand, put .venv/bin first on PATH the same way.

The tests (the unit tests of the measurements and generators, the layout of every drawn block, the `signoff run` of each drawn block and the whole `signoff run` of the stage, then the list of open items and every verdict, last) are run by

```
make test
```

which is what CI runs (`.ci/run`, which also installs make and Python's venv module). `make layout` writes the GDS of every drawn block (build/layout), and `make extracted` their C-only extractions with the fingers merged, which the stage's benches simulate. Several targets are not run in CI:

| target | what it does | writes |
|---|---|---|
| `make model` | the model against the transistors at VDRAIN 0.3, 0.5, 0.8, 1.1 and 1.35 V at tt, ss_cold and ff_hot, Pout, VDRAIN current and phase | doc/model-check.md, build/model |
| `make envelope` | a seeded W-CDMA uplink through the model's sweep, with the leakage at 5 and 10 MHz | doc/envelope.md |
| `make plots`, `make plot-model` | the datasheet's plots, each naming its runs and revision | doc/plots |
| `make datasheet` | the datasheet's row, supply-current and area tables, from the last `make signoff` | doc/datasheet.md |
| `make crossings` | every bench once at six crossings of the corner ranges | doc/crossings.md |
| `make rc` | the top bench with the core's wire and contact resistance at ss_cold and at ss, 85 C, each with 1 mW and 0.5 mW available, and at tt and ff_hot (about an hour on 8 cores) | build/rc |
| `make power` | the driver supply split by stage at tt, ss_cold and ff_hot (benches/power.sp), which `make signoff` prints as the rows driver_* | build/power |

## Ports

| port | kind | range | notes |
|---|---|---|---|
| IN | RF input | -3 to +3 dBm available from 50 ohm, 1.92-1.98 GHz | the kit's 5.8 nH spiral into a 174 ohm poly termination with 0.67 pF to AGND, a 50 ohm match; AC coupled to the input inverter |
| DRAIN | RF output | swings to about 3.7 x VDRAIN | switch drain, to the lumped network only |
| VDRAIN | supply | 1.28-1.42 V, later 0.3-1.42 V from an envelope modulator | must rise only once the carrier is present, and never moves faster than 0.2 V/ns (see below) |
| VDRV | supply | 1.62-1.98 V | taper, final inverter and pa_hold; never faster than 0.02 V/ns while VDRAIN is up |
| VDDA | supply | 1.62-1.98 V | input stage and bias; may fall in 10 ns or more, also with VDRAIN up (see below). VDDA must be held steady while VDRAIN is up. pa_hold takes a quick drop of about 50 mV within VDDA's range for the start of a fall, and stops the switch for several carrier cycles. |
| PGND | ground | | switch source, taper, final inverter, substrate; eight bond wires |
| AGND | ground | | termination, input stage and bias; own pad and wire |
| EN | logic input | 0 or VDDA | 1.8 V CMOS in the VDDA domain (AGND), high for on; read at one gate input of pa_enable. Changes only with VDRAIN at 0.3 V or below; ready 200 ns after it rises (see below) |

VDRAIN is an envelope supply and the last to come up. It must rise only once VDDA, VDRV and the carrier are present, and it must fall before VDRV or the carrier goes away. An abrupt carrier on a settled VDRAIN overshoots the drain at the first turn-off, and so does a late VDRV (doc/notes/carrier-start-peak.md). While VDRAIN is up, VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns), because no bench covers a faster VDRV edge under a settled VDRAIN. VDDA may fall at any time, also with VDRAIN up, as long as the fall takes 10 ns or more. The input stage would then turn the switch on, and pa_hold pulls the taper input low until VDDA is down. In a 5 ns fall the switch stays off at every corner (rows vdda_fall_vds_peak and vdda_fall_current). At ff, 85 C with R and C high, a crossing outside the corners, a 5 ns fall still turns it partly on (10.9 mA, doc/crossings.md) and a 10 ns fall is clean (0.14 mA). So a fall faster than 10 ns is outside the sequence (design note "Switch on during a fast VDDA fall"). VDDA must be held steady while VDRAIN is up. pa_hold takes a quick drop of about 50 mV within VDDA's range for the start of a fall, and stops the switch for several carrier cycles. Once VDDA has gone away under a settled VDRAIN, VDRAIN must fall before VDDA comes back, because a VDDA rise under a settled VDRAIN has not been simulated. With VDRAIN down, VDDA and VDRV may come and go in any order. The benches bring VDRAIN up over 10 ns, 1 ns after the carrier starts. The idle bench ramps every supply up and down in each order over 100 ns, and then drops VDDA to 0 V in 5 ns under a settled VDRV and VDRAIN. The vdda_fall bench covers a fall with the carrier on: VDRAIN settles at the corner's value or at 0.3 V, then VDDA falls to 0 V in 10 ns and stays down for 110 ns, and its rows hold the drain peak over the whole run and the VDRAIN current over the last 50 ns.

EN switches the stage on and off, and it changes only while VDRAIN is at 0.3 V or below, the envelope's floor. With VDRAIN up, an enable is an abrupt carrier start on a settled VDRAIN, which overshoots the drain (5.58 V at ff_hot in design note "Drain overshoot when the carrier starts"). To turn the stage on: VDDA and VDRV up, the carrier present, VDRAIN at 0.3 V or below, EN high; then, after the ready time of 200 ns, VDRAIN may rise at up to 0.2 V/ns. To turn it off: VDRAIN down to 0.3 V or below, then EN low. With EN low the bias, the input stage and pa_hold draw nothing, the driver's rail is cut off VDRV by a header, and the switch gate is held low, so each rail draws under 1 uA at every corner with the carrier on at +3 dBm and VDRAIN at its value (rows off_current_*), and Pout at the port is at most -46.3 dBm, at ss_cold_rc_low (row isolation, at most -40 dBm). Nothing drives the driver's rail with EN low: it settles where the leakage of the header and that of the taper and final inverter meet, at 0.06 V at ff_hot, 0.46 V at tt and 1.40 V at the slow corners (row driver_rail_off, printed). At the slow corners the kit's leakage is smaller than ngspice's gmin, the 1 pS that it puts across each junction of each of the header's 1200 fingers, so the level there is the simulator's, not the silicon's, and Pout with EN low grows with that level: the -46.3 dBm hold for a rail at 1.40 V, and a rail nearer VDRV passes more carrier. After EN rises, the switch gate stays low for about 100 ns while BIAS settles and pa_hold is armed again; the gate's duty and pa_hold's sense node are at rest 72 to 114 ns after EN at the corners and 126 ns at ss, 85 C (row enable_ready_time, at most 1 us; doc/crossings.md), and a stage enabled that way gives the same Pout to 0.001 dB as one enabled throughout, once VDRAIN has risen at EN plus 200 ns (row enable_ready_pout, at most 0.1 dB). The enable_ready bench then drops VDDA in 10 ns under the enabled stage, and pa_hold keeps the switch off (rows enable_rearm_*). EN toggled with VDRAIN at 0.3 V keeps the drain under 1.5 V and the switch off after EN falls (rows enable_toggle_*); toggled with VDRAIN at 1.42 V, outside the sequence, the drain reaches 4.7 to 5.2 V (row enable_toggle_high_vds_peak, printed).

If the carrier is lost while VDRAIN is up (an upconverter or synthesizer can drop it at any time), the switch stops with the feed's current still flowing. The carrier_stop bench cuts the carrier within 1 ps at eight phases of a cycle: the drain stays under 5.5 V at tt and ff_hot but reaches up to 8.71 V at the slow corners with the blocks drawn (6.21 V with the input stage from its schematic, whose MID carries less capacitance), below the 11.0 V to which the kit documents the switch's models, and the row carrier_stop_vds_peak stays in signoff/pending (design note "Drain peak when the carrier stops under a settled VDRAIN"). After the stop the switch is off and VDRAIN draws under 0.1 uA. The integrator should bring VDRAIN down to 0.3 V when the carrier goes, as the supply sequence asks.

VDRAIN itself must never move faster than 0.2 V/ns, whether it comes up, goes down or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. A faster edge overshoots the drain: at ff and -40 C, a 1 ns step from a settled 0.3 V reaches 5.61 V (design note "Drain overshoot on a fast VDRAIN edge"). The limit still gives the envelope path the bandwidth it needs. The envelope of a W-CDMA carrier (3.84 Mcps in a 5 MHz channel) is several times wider than the channel, so we budget the envelope modulator at four channels, 20 MHz. A single-pole path of 20 MHz has a time constant of 8 ns and a 10-90% rise of 17.5 ns, and on the largest step (0.3 to 1.42 V) its steepest slope is 1.12 V / 8 ns = 0.14 V/ns. The limit leaves room for a path of up to about 28 MHz, and its 5.6 ns step is far inside the 17.5 ns rise that 20 MHz asks for. The top bench can hold VDRAIN at a starting level with the carrier on and then move it at any rate (the parameters vdrain_start, vdrain_edge and vdrain_rise), and two rows hold the drain peak at the fastest allowed rise and step at ff, -40 C.

## Design

The lumped network around the core is solved with the package and the extracted core inside it: the output pad and its wire, and the 0.32 nH of the eight ground wires, sit inside the class-E loop. The switch is 1.2 mm wide in 160 fingers of 7.5 um. Drawn, its drain carries 624 fF at tt, large-signal over the drain swing, of which 470 fF are the devices and 153 fF the wiring (doc/layout.md). The network is solved for that drain: Lfeed 6.24 nH, L0 18.77 nH with C0 0.40 pF, and an L match of Cm 0.714 pF to PGND and Lm 2.199 nH to the pad, so that the series branch shows 90 + j26 ohm at f0. The first match showed 105 + j30 ohm, and the lower resistance gives 0.4 dB more at every corner for 2.4 mW more DC power at tt, which the gate tank pays for. The excess reactance brings the drain down before the switch turns on, as far as the drain peak at ff, -40 C allows (doc/notes/drain-at-turn-on.md, doc/notes/margin-attempts.md). Every inductor has the series resistance of Q 30 and every capacitor that of Q 100 at 1.95 GHz.

The carrier reaches the input stage through a step-up: the kit's spiral sky130_fd_pr__ind_05_125 (5.8 nH and 3.5 ohm in the kit's model) runs from the pad to the input node, which carries a 174 ohm poly termination and 0.67 pF of MIM to AGND. The values come from a hand model of the match (the spiral as 5.8 nH and 3.5 ohm, the pad and its wire), which gives the input inverter 1.8 times the carrier that a 50 ohm termination would give it, about 0.57 V peak with 1 mW available. The hand model put S11 under -25 dB at f0, but the input_match bench, with the kit's full spiral model and the input stage's own load, gives -12.1 dB at f0 at tt and -10.8 dB at worst over the band with the input stage drawn (-13.2 dB at tt from its schematic; design notes "Input match of the whole stage" and "Rows moved by drawing the blocks"). The kit has the spiral's model but no layout under its name. Its GDS holds a coil of the same turns and inner size (sky130_fd_pr__rf_test_coil2, matched by turns and size), 270 by 265 um, so the two spirals take about 0.14 mm2, far more than the drawn core. The input stage works as a linear amplifier on that carrier. Its first inverter (18/36 um) is followed by a lighter second one (4/8 um), so that with no carrier its output rests at AGND, and the first taper stage is kept small. The replica, drawn in pa_input as a matched pair with the first inverter, is a copy of that inverter, and a resistor pair sets BIAS 27-31 mV below its trip point, about 12 sigma of the replica-to-input mismatch, which keeps the switch off with no carrier. GIN follows BIAS through 560 ohm (design note "Switch on during a 5 ns VDDA fall, after the input step-up"). At the bottom of the input range, 0.5 mW available, Pout is at most 0.22 dB below its 1 mW figure (ss_cold_rc_low; rows pout_input_low and input_range_drop), but the margin below the range is small there: with the input stage drawn, Pout at ss_cold_rc_low is 9.1 dBm at -4 dBm available and the stage stops switching at -5 dBm, against 10.7 dBm at -5 dBm with the input stage from its schematic, because of the capacitance on the first inverter's output MID (design note "Drawn input stage: wiring on MID"). The odd taper count keeps the switch off while VDDA is down. The taper has five stages of fan-out 2.4-2.7, and its first nfet is skewed strong (8 um against a 6 um pfet), which lengthens the gate's high time to 52-56%: the network, tuned with excess reactance, gives about 0.08 dB more at ss for each point of duty. The final inverter is skewed to its 440 um low-Vt pull-down, which sets the switch gate fall time from less DRV load than 560 um of nfet_01v8 would need, and its pull-up is 600 um.

The gate tank is a second ind_05_125 from GATE to GMEAN, which pa_tank bypasses with 5.4 pF of MIM and a 9 pF bulk behind 30 ohm. GMEAN settles at the gate's mean, and the spiral carries part of the switch gate's charge from one half-cycle to the next, so the final inverter supplies less of it. It also holds GATE within 30 mV of its on-chip rails against the kicks of DRV and the drain, where the stage without it reached 81 mV above VDRV at ff, -40 C. The damped bulk keeps the carrier start inside 50 mV too, because GMEAN starts at 0 V with the gate at rest (design note "Switch gate past its rails when the carrier starts, with the gate tank"). The stretch row for PAE is not met (22.5% at ff_hot). Most of the driver power charges the switch gate and the final inverter's input, and even a driver that charged the switch gate alone would give only 34.1% at ff_hot. The design note "Power-added efficiency: the bound on this circuit" takes the driver's split from the rows driver_* and shows that with the 60 ps fall held at ss, 85 C with the core's resistance, PAE stays near 23% on this circuit. Three earlier attempts are recorded in doc/notes/pae-attempts.md.

While VDDA falls, the input stage's output rises for a few nanoseconds, because the gate input lags the falling trip point, and with VDRV up the taper passes that on to the switch. The hold pa_hold, in the VDRV domain, catches this. It couples VDDA through 0.5 pF onto the gate of a pfet mirror that rests one pfet drop below VDRV, so a quick drop of about 50 mV on VDDA multiplies the mirror's output current. Once that current passes 1.5 times its rest value, two inverters turn on a 4 um nfet that pulls net inv to PGND, where the input stage holds it anyway with no carrier. The hold looks at how fast VDDA moves and not at its level, since VDDA may sit 0.36 V below VDRV in normal operation. It draws 35 uA from VDRV at tt (7 uA at ss_cold, 74 uA at ff_hot) and nothing from VDDA. Its detector node is charged by a few microamperes, so the hold is drawn with that node and the mirror's cascode node a few femtofarads each: the first drawing put 6 fF on each and let the switch turn on in a 5 ns VDDA fall (design note "Drawn hold too slow in a fast VDDA fall").

The enable is split by domain, and the two halves meet only at a gate input. pa_enable, in the VDDA domain on AGND, reads EN and gives ENA, which follows EN both ways, and ENF, which turns on at once and off about 4 ns after EN falls (an RC of 43 kohm and 0.13 pF). ENF drives a 144 um footer under the replica and an identical one under the input inverter, so their trip points still track, opens the divider that sets the replica's offset, and holds the input stage's middle node high, so its output rests at AGND whatever the carrier does. pa_enable_drv, in the VDRV domain on PGND, reads ENA at one gate input (a high-Vt pfet, since ENA may sit 0.36 V below VDRV) and gives END, which falls at once and rises about 90 ns after ENA (107 kohm and 1.25 pF), and ENH, which follows ENA. END turns the taper's first stage into a NAND that holds N1 high and so the switch gate low; the series nfet is 96 um, twelve times the stage's pull-down, which keeps the duty within 0.1 point (design note "Output power lost to the enable's switches"). ENH switches pa_hold's reference at its top and, through 75 fF and 107 kohm, turns a 4 um nfet on SENSE on for about 8 ns, so the mirror re-arms from below (design note "pa_hold slow to re-arm after EN rises"). ENH also drives the gate of a 6 mm high-Vt header from VDRV to the driver's rail through 5.4 kohm, so the rail behind it, where the taper, the final inverter and the VDRV decoupling sit, comes up over some 30 ns. The header is needed because the final inverter's 600 um pull-up alone leaks 19 uA at ff_hot with its gate at its rail (design note "Driver leakage with the stage off"); it drops about 15 mV. Since ENA also falls when VDDA goes away, a VDDA fall holds the switch gate from the taper too, once VDDA is below about half of VDRV. The benches measure GATE's excursion against the driver's rail behind the header. With the enable the stage gives 0.03 to 0.05 dB less Pout than without it.

Every supply has an undamped local decoupling and a larger bulk behind a damping resistor, which keeps its resonance with the 1 nH wire below 1.1 GHz. VDRV has 33 pF local and 79 pF behind 3 ohm, and VDDA 4 pF local and 35 pF behind 3 ohm, all of them MOS. The local parts are drawn in 1 um fingers, because the channel under a long finger is a distributed resistance that the kit's quasi-static model leaves out: 1000 by 4 um would put about 1.2 ohm in series with its 33 pF at ss_cold, a time constant as long as the gate edges it supplies. The bulks keep 4 um fingers, whose channel adds 0.5 to 1 ohm to the damping in silicon. VDRAIN is decoupled with MIM capacitors (9 pF local and 20 pF behind 4 ohm), which hold their value at a 0.3 V envelope. The VDRAIN node resonates with its wire at 0.81 to 0.89 GHz with a Q of 4 to 5. We keep it that way, because RC damping that lowers the peak also changes the node's impedance at f0 and its harmonics, which is part of the class-E feed, and the slew limit above bounds how hard an edge can ring it (design note "Drain overshoot on a fast VDRAIN edge").

The Python model (model/classe.py, doc/model.md) gives Pout, the VDRAIN current and the output's phase against VDRAIN from 0.3 to 1.42 V for the envelope restoration that comes later. Pout and the current are each fitted as a parabola, and the efficiency is taken from the two, since the efficiency itself is no parabola. It integrates the class-E loop in time: the switch as a channel that follows its on-resistance and saturates, with its drain capacitance against voltage, its body diode and the charge that the gate edges move through the drain against the drain's voltage, then the DC feed, the resonator and the match with their Q, the package with the shared ground wires, and the MIM decoupling of VDRAIN. The command bench `model` takes all of the switch's and the decoupling's parts from block runs of the extracted pa_core and of pa_decap at the same corner, takes the gate waveform from one run of the whole stage at the corner's VDRAIN, runs the stage again at 0.3 V, and prints the model's Pout, VDRAIN current and phase against the transistors', and each fit's worst residual. At 0.3 V the gate edges supply more power to the load than VDRAIN does, so the drain efficiency there is above 100% in both. `make model` compares the two at five VDRAIN points at tt, ss_cold and ff_hot: Pout within 0.29 dB, the current within 7.3% and the relative phase within 4.7 degrees (doc/model-check.md). The output lags by 47 to 49 degrees at 0.3 V, and `make envelope` shows that this AM-PM, not the 0.3 V floor or the 20 MHz envelope path, sets the W-CDMA leakage at 5 MHz: 25.7 to 27.7 dB against the 33 dB of 3GPP TS 25.101, so the phase must be predistorted too (doc/envelope.md).

The stage has five planted faults, each a patch in tests/faults/ that the sign-off applies to a copy: the replica's offset resistor shorted in the schematic and the layout alike (row bias_offset, and row pair_offset of signoff/pa_input.toml), the switch drawn and netlisted with half its fingers (row pout, and the model's on-resistance doubles), the replica's footer held on with EN low in both (row off_current_vdda), a drain finger wired to the source in the core's layout (LVS of signoff/pa_core.toml), and a replica pull-up's drain wired to the input inverter's MID in the input stage's layout (LVS of signoff/pa_input.toml).

| folder | contents |
|---|---|
| cells/ | xschem leaf cells: pa_input (with the bias replica), pa_taper, pa_core, pa_decap, pa_hold, pa_tank, pa_enable, pa_enable_drv |
| layout/ | one Magic script a drawn block (pa_input, pa_taper, pa_core, pa_hold, pa_enable, pa_enable_drv), and the finger merge of their extractions |
| netlist/ | SPICE above the leaves: pa_top (with the kit's two spirals), package, network |
| benches/ | ngspice benches (top, input_range, band, driver, idle, vdda_fall, substrate, bias, supply, offset, loadpull, input_match, enable_off, enable_ready, enable_toggle, carrier_stop, power, and on the drawn blocks alone core, core_cap, pair_offset, taper, hold_fall, enable_cell and header), the board around the stage, the waveform measurements and the power bench's probe writer |
| report/ | generators of the datasheet's tables, its plots and layout pictures, and the crossings runner |
| model/ | the Python model of the stage, its command bench, the comparison with the transistors and the W-CDMA envelope run |
| signoff/ | sign-off configurations of the stage and of each drawn block, the locked limits and the open items |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | datasheet, design review, the drawn core and the other drawn blocks, the model, the envelope run, the crossings table and notes on the design failures met |

Figures are measured by `benches/measure.py` from the waveforms that each bench writes: Pout is the 1.95 GHz Fourier component in the 50 ohm load over the last 10 cycles, drain efficiency divides it by the mean VDRAIN power, and PAE subtracts the available input power and divides by the power of all three supplies. The top bench writes the available input power beside its waveforms from its parameter pin_avail (1 mW), so a run with `--at pin_avail=0.5m` counts 0.5 mW. The least VDRV is the lowest on-chip driver rail (VDRV behind the enable's header, where the taper and the final inverter sit) against PGND in the same 10 cycles, which falls at the gate edges. GATE's excursion is the larger of its rise above that rail and its dip below PGND over the whole run, and the final inverter's peak VDS and VGS are the worst of its nfet and pfet, also over the whole run. After a VDDA fall with the carrier on, the VDRAIN current is the mean of its magnitude over the last 50 ns of the record. By then the decoupling has settled, within a few nanoseconds of the fall, and what is left is the carrier at IN reaching VDRAIN at f0. The VDRAIN impedance peak is the largest value of the supply bench's sweep from 1 MHz up to f0, with its frequency. The input_range bench runs the stage at 1 mW and then at 0.5 mW available in one deck, so its drop is the difference of two Pout figures of the same sample. The substrate bench holds VDRAIN at 0 V or 0.3 V with the carrier on, and its forward charge per cycle integrates the switch's drain-body diode current, from a DC sweep of the diode in the same deck, at the drain voltage over the last 10 cycles. The core's guard rings and what the drain does below the substrate are described in doc/layout.md. With EN low (enable_off bench), each rail's current is its mean over the last 10 cycles of a 20 ns run from the operating point of the stage held off, with 2 mW available and VDRAIN at the corner's value, and the isolation is Pout there. The enable_ready bench runs two copies of the stage in one deck, one enabled throughout and one whose EN rises at 5 ns, both with VDRAIN at 0.3 V until EN plus the deck's ready time (200 ns) and then rising at 0.2 V/ns; the ready time is the start of the run of carrier periods from which the second copy's gate duty (share of each period above half of the first copy's gate peak) stays within 1 point of the first copy's, and its pa_hold sense node (VDRV less SENSE, mean of each period) within 5 mV, whichever comes later, and the Pout gap is taken over the 10 periods before 20 ns after VDRAIN has risen; then VDDA falls in 10 ns under the second copy. The enable_toggle bench raises EN at 5 ns, drops it at 160 ns and raises it again at 220 ns, and its VDRAIN current is the mean magnitude over 10 periods from 50 ns after EN's first fall. The carrier_stop bench cuts the carrier within 1 ps at stop_phase degrees of its 40th period; its VDRAIN current is the mean magnitude over 10 periods from 100 ns after the stop.
