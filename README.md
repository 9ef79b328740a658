# pintail: class-E driver stage for a UMTS transmitter on SKY130

pintail is the driver stage of a UMTS transmit path. It takes a 0 dBm carrier at 1.92-1.98 GHz from 50 ohm and delivers at least 10 dBm into a 50 ohm port at a drain efficiency of at least 35%. An inverter chain squares the carrier up and drives one thick-oxide switch (nfet_g5v0d10v5), which works as a parallel-circuit class-E stage with a finite DC feed. There is no shunt capacitor. The switch is sized in fingers until its own drain capacitance plus its routing is the class-E shunt capacitance. The drain supply VDRAIN is a pin of its own, so that an envelope modulator can drive it later.

```
 IN (0 dBm, 50 ohm)                         VDRAIN 1.28-1.42 V (MIM decoupling on chip)
   |                                                 |
 [pad+wire]                                        Lfeed 6.57 nH
   |                                                 |
 pa_input --> pa_taper --> pa_core: final inverter -GATE-> switch -DRAIN-+- L0 C0 -+- match -[pad+wire]- 50 ohm port
 (AGND)       (5 stages,   Wn/Wp 400/700 um         1.2 mm, nf 160   |  series   |  Lm, Cm
   ^           PGND)                                                 |  resonator
 pa_bias (replica, AGND)                                           PGND -[8 coupled bond wires]- board
 pa_decap: VDRV, VDDA (MOS) and VDRAIN (MIM), each damped            AGND -[own wire]- board
```

## Results

RESULTS_TABLE

## Running it

The project needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off; a last line of `SIGNOFF OPEN` means that every failure is one of the open items listed in `signoff/pending`.

Set up once, then run the whole stage at the typical corner:

```
make setup
make top
```

The tests (the unit tests of the measurements and the whole `signoff run`, then the list of open items) are run by

```
make test
```

which is what CI runs (`.ci/run`).

## Ports

| port | kind | range | notes |
|---|---|---|---|
| IN | RF input | 0 dBm available from 50 ohm, 1.92-1.98 GHz | 50 ohm poly termination to AGND, AC coupled to the input inverter |
| DRAIN | RF output | swings to about 3.7 x VDRAIN | switch drain, to the lumped network only |
| VDRAIN | supply | 1.28-1.42 V, later 0.3-1.42 V from an envelope modulator | must rise only once the carrier is present (see below) |
| VDRV | supply | 1.62-1.98 V | taper and final inverter |
| VDDA | supply | 1.62-1.98 V | input stage and bias |
| PGND | ground | | switch source, taper, final inverter, substrate; eight bond wires |
| AGND | ground | | termination, input stage and bias; own pad and wire |

VDRV and VDDA may come up in any order, with VDRAIN up or down, and the switch stays off with no carrier. VDRAIN is an envelope supply: it must rise only once the carrier is present, because an abrupt carrier on a settled VDRAIN overshoots the drain at the first turn-off (doc/notes/carrier-start-peak.md). The benches bring VDRAIN up over 10 ns, 1 ns after the carrier starts.

## Design

The lumped network around the core is solved with the package inside it: the output pad and its wire, and the 0.32 nH of the eight ground wires, sit inside the class-E loop. For a design load of 110 ohm the values are Lfeed 6.57 nH, L0 17.96 nH with C0 0.371 pF (loaded Q 2), and an L match of Cm 0.770 pF to PGND and Lm 3.584 nH to the pad. Every inductor has the series resistance of Q 30 and every capacitor that of Q 100 at 1.95 GHz.

The input inverter works as a linear amplifier on the 0.32 V peak carrier, so the first taper stage is kept small. The replica bias rests slightly above the input inverter's trip point, which together with the odd inverter count keeps the switch off with no carrier. The taper has five stages of fan-out 2.4-2.7. The final inverter is skewed to its 400 um pull-down, which sets the switch gate fall time.

| folder | contents |
|---|---|
| cells/ | xschem leaf cells: pa_input, pa_bias, pa_taper, pa_core, pa_decap |
| netlist/ | SPICE above the leaves: pa_top, package, network |
| benches/ | ngspice benches (top, band, driver, idle, bias, supply) and the waveform measurements |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests of the measurements |
| doc/ | design review and notes on the design failures met |

Figures are measured by `benches/measure.py` from the waveforms that each bench writes: Pout is the 1.95 GHz Fourier component in the 50 ohm load over the last 10 cycles, drain efficiency divides it by the mean VDRAIN power, and PAE subtracts the 1 mW available input and divides by the power of all three supplies.
