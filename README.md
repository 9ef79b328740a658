# pintail: class-E driver stage for a UMTS transmitter on SKY130

pintail is the driver stage of a UMTS transmit path. It takes a 0 dBm carrier at 1.92-1.98 GHz from 50 ohm and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An inverter chain squares the carrier up and drives one thick-oxide switch (nfet_g5v0d10v5), which works as a parallel-circuit class-E stage with a finite DC feed. There is no shunt capacitor. The switch is sized in fingers until its own drain capacitance plus its routing is the class-E shunt capacitance. The drain supply VDRAIN is a pin of its own, so that an envelope modulator can drive it later.

```
 IN (0 dBm, 50 ohm)                         VDRAIN 1.28-1.42 V (MIM decoupling on chip)
   |                                                 |
 [pad+wire]                                        Lfeed 5.97 nH
   |                                                 |
 pa_input --> pa_taper --> pa_core: final inverter -GATE-> switch -DRAIN-+- L0 C0 -+- match -[pad+wire]- 50 ohm port
 (2 inverters, (5 stages,  Wn/Wp 400/700 um         1.44 mm, nf 192  |  series   |  Cm, Lm
  AGND)         PGND)                                                |  resonator
   ^                                                               PGND -[8 coupled bond wires]- board
 pa_bias (replica, AGND)                                           AGND -[own wire]- board
 pa_decap: VDRV, VDDA (MOS) and VDRAIN (MIM), each with a damped bulk
```

## Results

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Pout at 1.95 GHz into 50 ohm (dBm) | at least 10 | 11.83 | 10.68 | 12.41 |
| drain efficiency (%) | at least 35 | 64.6 | 62.3 | 64.4 |
| Pout flatness over 1.92-1.98 GHz (dB) | at most 1 | 0.042 | 0.019 | 0.044 |
| switch gate fall, 10-90% (ps) | at most 60 | 38.7 | 44.5 | 40.6 |
| peak switch drain voltage, whole run (V) | at most 5.5 | 4.70 | 4.13 | 5.04 |
| total DC power (mW) | at most 65 | 62.6 | | |
| switch gate duty cycle, 10 mismatch samples (%) | 40 to 60 | 50.0 to 51.4 | | |
| bias loop phase margin (deg) | at least 60 | 97.7 | 123.0 | 99.9 |
| bias start-up after a 100 ns VDDA ramp (ns) | at most 500 | 98.3 | 121.6 | 98.0 |
| model against transistors (dB) | at most 1 | not built | not built | not built |
| PAE (%), stretch | at least 30 | 22.7 | 21.9 | 20.5 |
| idle VDRAIN current, worst supply order (mA) | at most 1 | 1.7e-5 | 1.3e-5 | 6.5e-5 |
| idle VDRAIN current, 10 mismatch samples (mA) | at most 1 | 1.7e-5 at most | | |
| idle peak drain voltage, every supply order (V) | at most 5.5 | 1.38 | 1.35 | 1.43 |
| VDRAIN node impedance at f0, VDRAIN 0.3 V (ohm) | at most 10 | 4.51 | 4.34 | 4.82 |
| VDRAIN node impedance peak below f0, VDRAIN 0.3 V (ohm at MHz) | printed | 22.3 at 851 | 18.7 at 813 | 27.0 at 891 |
| PGND bounce at f0 (V peak) | at most 0.12 | 0.037 | 0.032 | 0.036 |
| PGND bounce at 2f0 (V peak) | printed | 0.024 | 0.018 | 0.027 |
| VDDA ripple at f0 (V peak) | printed | 0.011 | 0.011 | 0.011 |
| least on-chip VDRV over the last ten cycles (V) | printed | 1.749 | 1.587 | 1.913 |
| switch gate duty cycle, whole stage (%) | printed | 50.6 | 52.1 | 49.2 |

Three crossings of the corner ranges are rows as well, run with the top bench: the drain peak at ff, -40 C is 5.27 V (at most 5.5), and at ss, 85 C Pout is 10.54 dBm (at least 10) and the gate fall 51.9 ps (at most 60). Two more rows run ff, -40 C with the fastest VDRAIN edges that the supply sequence allows: the drain peaks at 5.22 V for a rise from 0 V in 7.1 ns and at 5.28 V for a step from a settled 0.3 V in 5.6 ns (both at most 5.5).

Every figure above is from the CI run made before the core was drawn (`make test`), simulated on the schematic with estimated wire loads. The corners are tt (1.8 V, VDRAIN 1.35 V, 27 C), ss_cold (ss, 1.62 V, VDRAIN 1.28 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, VDRAIN 1.42 V, 85 C, low R and C). That CI run took about 2.5 minutes on 8 cores, of which the idle bench, at about 80 s a run for 13 runs, was the longest; a top run took about 3 s and a band run about 8 s.

The core is now drawn (doc/layout.md) and signed off on its own (`signoff/pa_core.toml`), and the stage's configuration simulates it from its extraction with capacitance only. With it the top bench gives 11.61, 10.40 and 12.18 dBm, 70.8, 69.5 and 69.9% drain efficiency, a gate fall of 39.5, 44.5 and 40.5 ps and a drain peak of 4.10, 3.58 and 4.40 V at tt, ss_cold and ff_hot. The total DC power at tt is 65.78 mW, over the 65 mW row (doc/notes/extracted-core-dc-power.md). The extracted core makes each run slower: a top run takes about 30 s and an idle run about 16 minutes at tt. What is not built or not met yet is listed in `signoff/pending`: the model, the planted circuit faults, the other benches at the crossings, the datasheet, a hold that would lift the VDDA fall-rate rule, and the margin that wire and contact resistance in the core take away (doc/notes/rc-contact-resistance.md).

## Running it

The project needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice, Magic and `signoff`, the project's sign-off command, which runs Magic, Netgen and KLayout itself. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that every failure is one of the open items listed in `signoff/pending`.

Set up once, then run the whole stage at the typical corner:

```
make setup
make top
```

The tests (the unit tests of the measurements, the layout of the core, the `signoff run` of the drawn core and the whole `signoff run` of the stage, then the list of open items) are run by

```
make test
```

which is what CI runs (`.ci/run`). `make layout` writes the core's GDS alone (build/layout/pa_core.gds), and `make rc`, which CI does not run, simulates the stage at ss_cold with the core's wire and contact resistance.

## Ports

| port | kind | range | notes |
|---|---|---|---|
| IN | RF input | 0 dBm available from 50 ohm, 1.92-1.98 GHz | 50 ohm poly termination to AGND, AC coupled to the input inverter |
| DRAIN | RF output | swings to about 3.7 x VDRAIN | switch drain, to the lumped network only |
| VDRAIN | supply | 1.28-1.42 V, later 0.3-1.42 V from an envelope modulator | must rise only once the carrier is present, and never moves faster than 0.2 V/ns (see below) |
| VDRV | supply | 1.62-1.98 V | taper and final inverter |
| VDDA | supply | 1.62-1.98 V | input stage and bias |
| PGND | ground | | switch source, taper, final inverter, substrate; eight bond wires |
| AGND | ground | | termination, input stage and bias; own pad and wire |

VDRAIN is an envelope supply and the last to come up. It must rise only once VDDA, VDRV and the carrier are present, and it must fall before any of them goes away. An abrupt carrier on a settled VDRAIN overshoots the drain at the first turn-off, and so does a late VDRV (doc/notes/carrier-start-peak.md). While VDRAIN is up, VDDA and VDRV must not move faster than 0.02 V/ns (a full swing in 100 ns), because a faster VDDA fall leaves the gate input above the falling trip point and turns the switch on (doc/notes/vdda-fast-fall.md). With VDRAIN down, VDDA and VDRV may come and go in any order. The benches bring VDRAIN up over 10 ns, 1 ns after the carrier starts, and the idle bench ramps every supply up and down in each order over 100 ns.

VDRAIN itself must never move faster than 0.2 V/ns, whether it comes up, goes down or follows the envelope. A rise from 0 to 1.42 V therefore takes at least 7.1 ns, and a step from 0.3 to 1.42 V at least 5.6 ns. A faster edge overshoots the drain: at ff and -40 C, a 1 ns step from a settled 0.3 V reaches 5.61 V (design note "Drain overshoot on a fast VDRAIN edge"). The limit still gives the envelope path the bandwidth it needs. The envelope of a W-CDMA carrier (3.84 Mcps in a 5 MHz channel) is several times wider than the channel, so we budget the envelope modulator at four channels, 20 MHz. A single-pole path of 20 MHz has a time constant of 8 ns and a 10-90% rise of 17.5 ns, and on the largest step (0.3 to 1.42 V) its steepest slope is 1.12 V / 8 ns = 0.14 V/ns. The limit leaves room for a path of up to about 28 MHz, and its 5.6 ns step is far inside the 17.5 ns rise that 20 MHz asks for. The top bench can hold VDRAIN at a starting level with the carrier on and then move it at any rate (the parameters vdrain_start, vdrain_edge and vdrain_rise), and two rows hold the drain peak at the fastest allowed rise and step at ff, -40 C.

## Design

The lumped network around the core is solved with the package inside it: the output pad and its wire, and the 0.32 nH of the eight ground wires, sit inside the class-E loop. For the design load of 100 ohm the values are Lfeed 5.97 nH, L0 16.32 nH with C0 0.408 pF (loaded Q 2), and an L match of Cm 0.769 pF to PGND and Lm 3.172 nH to the pad. The switch is 1.44 mm wide in 7.5 um fingers, so that its drain capacitance and the drain routing fill the 0.559 pF of class-E shunt capacitance that 100 ohm needs; a narrower switch let the drain peak pass 5.5 V at ff and -40 C. In the drawn core the devices alone give 564 fF and the wiring 179 fF more (doc/layout.md). Every inductor has the series resistance of Q 30 and every capacitor that of Q 100 at 1.95 GHz.

The input stage works as a linear amplifier on the 0.32 V peak carrier. Its first inverter (12/24 um) is followed by a second (6/12 um), so that with no carrier its output rests at AGND, and the first taper stage is kept small. The replica in pa_bias is a copy of the first inverter, and a resistor pair sets BIAS 28-35 mV below its trip point, which keeps the switch off with no carrier. The odd taper count keeps the switch off while VDDA is down. The taper has five stages of fan-out 2.4-2.7. The final inverter is skewed to its 400 um pull-down, which sets the switch gate fall time.

Every supply has an undamped local decoupling and a larger bulk behind a damping resistor, which keeps its resonance with the 1 nH wire below 1.1 GHz. VDRV has 33 pF local and 79 pF behind 3 ohm, and VDDA 4 pF local and 35 pF behind 3 ohm, all of them MOS. The local parts are drawn in 1 um fingers, because the channel under a long finger is a distributed resistance that the kit's quasi-static model leaves out: 1000 by 4 um would put about 1.2 ohm in series with its 33 pF at ss_cold, a time constant as long as the gate edges it supplies. The bulks keep 4 um fingers, whose channel adds 0.5 to 1 ohm to the damping in silicon. VDRAIN is decoupled with MIM capacitors (9 pF local and 20 pF behind 4 ohm), which hold their value at a 0.3 V envelope. The VDRAIN node resonates with its wire at 0.81 to 0.89 GHz with a Q of 4 to 5. We keep it that way, because RC damping that lowers the peak also changes the node's impedance at f0 and its harmonics, which is part of the class-E feed, and the slew limit above bounds how hard an edge can ring it (design note "Drain overshoot on a fast VDRAIN edge").

| folder | contents |
|---|---|
| cells/ | xschem leaf cells: pa_input, pa_bias, pa_taper, pa_core, pa_decap |
| layout/ | Magic script of the drawn core, pa_core |
| netlist/ | SPICE above the leaves: pa_top, package, network |
| benches/ | ngspice benches (top, band, driver, idle, bias, supply, and core and core_cap on the drawn core alone) and the waveform measurements |
| signoff/ | sign-off configurations of the stage and of the drawn core, the locked limits and the open items |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | design review, the drawn core and notes on the design failures met |

Figures are measured by `benches/measure.py` from the waveforms that each bench writes: Pout is the 1.95 GHz Fourier component in the 50 ohm load over the last 10 cycles, drain efficiency divides it by the mean VDRAIN power, and PAE subtracts the 1 mW available input and divides by the power of all three supplies. The least VDRV is the lowest on-chip VDRV against PGND in the same 10 cycles, which falls at the gate edges. The VDRAIN impedance peak is the largest value of the supply bench's sweep from 1 MHz up to f0, with its frequency.
