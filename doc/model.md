# Model of the stage

The model (model/classe.py) gives output power and drain efficiency against VDRAIN from 0.3 to 1.42 V, for the envelope restoration that comes later, and fits each as a parabola in VDRAIN. It is a time-domain model of the class-E loop, integrated from the DC state for 40 carrier periods with scipy's LSODA. Pout is the 1.95 GHz Fourier component in the 50 ohm load over the last 10 periods, and drain efficiency divides it by the mean VDRAIN power, as the benches do.

## What it contains

Every voltage on chip is taken against PGND, and the states are the drain voltage, the on-chip VDRAIN with its bulk capacitor, the output pad voltage, the resonator and match capacitors, and the currents of every inductor.

| part | in the model | from |
|---|---|---|
| switch channel | v / Ron at full gate drive, scaled by its conductance against gate voltage, bending over to its saturation current as tanh | block runs of pa_core (extracted) at the corner |
| drain capacitance | C(v) from 0 to 5.5 V with the switch off, devices and wiring together | block run of pa_core (extracted) at the corner |
| drain-body diode | current against drain voltage from -0.8 to 0 V with the switch off | block run of pa_core (extracted) at the corner |
| gate edge charge | an effective gate-drain capacitance times dVgate/dt injected into the drain | block run of pa_core (extracted) at the corner |
| gate waveform | one carrier period of GATE against PGND | the whole stage at the corner's VDRAIN, in the same run |
| DC feed, resonator, match | element values and the resistance of Q 30 (inductors) and Q 100 (capacitors) at 1.95 GHz | netlist/network.spice, read by the model |
| package | the output and VDRAIN wires (1 nH, 50 mohm), their 170 fF pads, and the eight PGND wires as one 0.322 nH, 6.25 mohm wire that both loops share | the specification's package |
| VDRAIN decoupling | local MIM, and bulk MIM behind its damping resistor | AC run of pa_decap at the corner, fitted |

The drain node obeys

    C(v) dv/dt = i_feed - i_L0 - i_channel(vg, v) + i_diode(v) + Cgd_edge dvg/dt

and the VDRAIN and output wires, which return through the shared ground wires, give two loop equations coupled by the ground inductance. The channel current is

    i_channel = Isat(vg) tanh(g(vg) v / Isat(vg)),   g(VDRV) = 1 / Ron

so that it follows the on-resistance while the switch is on and limits as a late turn-on discharges the drain. Below 0 V the drain acts as the source, and the channel is driven by the gate's voltage against the drain.

The gate-edge charge matters at low VDRAIN (DR9). With the drain held at 0 V, each gate edge pushes about 1.4-1.7 pC through the drain (an effective 750-940 fF of the gate swing), which includes the channel charge that leaves by the drain. At VDRAIN 0.3 V that power from VDRV reaches the load, so the drain efficiency there reads above 100% in both the model and the transistors.

Left out: the driver and its VDRV current (the gate waveform is taken as given), the input stage, the ground bounce that the driver's own current causes, the AGND wire, and the channel's output conductance past saturation.

## The command bench

`model` in signoff/pintail.toml is a command bench (model/bench.py) that lists every cell, so pa_core comes from its extraction and the other cells from their schematics. At each corner it runs pa_core and pa_decap alone for the tables above, runs the whole stage once at the corner's VDRAIN (the top bench's deck with the corner's header), runs the model at that VDRAIN and at seven points from 0.3 to 1.42 V, and prints:

| figure | meaning |
|---|---|
| pout_error_db | the magnitude of the model's Pout less the transistors', in dB; row model_agreement holds it to 1 dB at every corner |
| pout_model_less_stage_db | the same difference with its sign |
| model_pout_dbm, stage_pout_dbm, model_eff_pct, stage_eff_pct | the two sides |
| ron_ohm, isat_ma, cds_0v_ff, cds_5v_ff, cgd_edge_ff | the switch as the block runs give it |
| vdrain_local_pf, vdrain_bulk_pf, vdrain_bulk_ohm | the VDRAIN decoupling fit |
| pout_mw_a0 to a2, eff_pct_a0 to a2 | the parabola over the seven points |

The magnitude is printed as the row's figure so that a model that reads low fails the row as one that reads high does.

A first version of the channel was a plain on-resistance. It agreed within 0.3 dB on the stage as built (a turn-on near zero drain voltage draws little current), but with the switch's fingers halved (the planted fault switch_fingers_halved) it read 2.6 dB high at tt. The 600 um switch turns on late, with 5.7 V left on the drain, and its channel saturates near 65 mA. With the saturation current in the model the same case reads 0.6 dB low. Both figures are from `signoff sim signoff/pintail.toml model --corner tt` on a copy with the fault patch applied.

## Results

Pout agrees within 0.34 dB at every point that `make model` compares, from 0.3 to 1.35 V at the three corners, and drain efficiency within 3 points at 0.8 and 1.35 V. At 0.3 V the model's drain efficiency reads 60 to 150 points above the transistors'. There the model draws 0.47 mW from VDRAIN at tt, against 0.70 mW in the stage, while its Pout is only 0.12 dB high. A likely cause, not simulated here, is how the channel charge splits between source and drain. The model puts the same charge into the drain at both gate edges. The transistor fills its channel mostly from the source at turn-on, while the drain sits above the source, and empties it into both terminals at turn-off, so about half the channel charge leaves through the drain every cycle. With roughly 1.3 pC of channel charge that is about 1.3 mA, or 0.4 mW at 0.3 V, the size of the gap. The model's efficiency below about 0.5 V, and the parabola fitted to it, should not be used until this is modelled.


The model_agreement row at each corner is in the README's results table and the datasheet. `make model` (outside CI) compares the model with the top bench at VDRAIN 0.3, 0.8 and 1.35 V at tt, ss_cold and ff_hot and fits the parabola over twelve points. It writes doc/model-check.md, which holds its last results, misses included, and build/model/*.csv for the datasheet's plot.
