# Model of the stage

The model (model/classe.py) gives output power, VDRAIN current and the phase of the output against VDRAIN from 0.3 to 1.42 V, for the envelope restoration that comes later. It is a time-domain model of the class-E loop, integrated from the DC state for 40 carrier periods with scipy's LSODA. Pout is the 1.95 GHz Fourier component in the 50 ohm load over the last 10 periods, the VDRAIN current is the mean current drawn from the VDRAIN pin over the same periods, and drain efficiency is Pout / (VDRAIN I), as the benches take it.

## What it contains

Every voltage on chip is taken against PGND, and the states are the drain voltage, the on-chip VDRAIN with its bulk capacitor, the output pad voltage, the resonator and match capacitors, and the currents of every inductor.

| part | in the model | from |
|---|---|---|
| switch channel | v / Ron at full gate drive, scaled by its conductance against gate voltage, bending over to its saturation current as tanh | block runs of pa_core (extracted) at the corner |
| drain capacitance | C(v) from 0 to 5.5 V with the switch off, devices and wiring together | block run of pa_core (extracted) at the corner |
| drain-body diode | current against drain voltage from -0.8 to 0 V with the switch off | block run of pa_core (extracted) at the corner |
| gate edge charge | charge per volt of gate that a rising and a falling edge move through the drain, against drain voltage from -0.6 to 5 V | block runs of pa_core (extracted) at the corner, drain held at 16 voltages |
| gate waveform | one carrier period of GATE against PGND | the whole stage at the corner's VDRAIN, in the same run |
| DC feed, resonator, match | element values and the resistance of Q 30 (inductors) and Q 100 (capacitors) at 1.95 GHz | netlist/network.spice, read by the model |
| package | the output and VDRAIN wires (1 nH, 50 mohm), their 170 fF pads, and the eight PGND wires as one 0.322 nH, 6.25 mohm wire that both loops share | the specification's package |
| VDRAIN decoupling | local MIM, and bulk MIM behind its damping resistor | AC run of pa_decap at the corner, fitted |

The drain node obeys

    C(vg, v) dv/dt = i_feed - i_L0 - i_channel(vg, v) + i_diode(v) + q_edge(v) dvg/dt
    C(vg, v) = C_off(v) - vg dq_edge/dv

and the VDRAIN and output wires, which return through the shared ground wires, give two loop equations coupled by the ground inductance. The channel current is

    i_channel = Isat(vg) tanh(g(vg) v / Isat(vg)),   g(VDRV) = 1 / Ron

so that it follows the on-resistance while the switch is on and limits as a late turn-on discharges the drain. Below 0 V the drain acts as the source, and the channel is driven by the gate's voltage against the drain.

### Gate edge charge

The gate edges push charge through the drain, and at low VDRAIN that charge carries much of the power (DR9). How much depends on the drain voltage. With the drain held at 0 V each edge moves 871 fF per volt of gate at tt (1.65 pC over the 1.89 V swing), the gate-drain capacitance and the channel's share together. With the drain above the source the channel fills mostly from the source, so at 1 V a rising edge pushes only 547 fF per volt into the drain and a falling edge draws 632 fF per volt out of it.

The model takes q_edge(v) as the mean of the two. It is the channel's share of the drain charge, which is Q_off(v) - vg q_edge(v), so the drain sees -vg dq_edge/dv as extra capacitance while the gate is up. At VDRAIN 0.3 V the switch turns on with the drain at 0.6 V or more and turns off with it near 0 V. The rising edge then pushes less charge into the drain than the falling edge draws, and the rest is drawn while the gate is up and the drain falls, so no charge is left over in a cycle. What does change is the energy. Less of the gate's charge reaches the load at a high drain voltage, and VDRAIN supplies the difference. A model with one edge charge at every drain voltage drew about a third less VDRAIN current than the transistors at 0.3 V (design note "Model VDRAIN current at the envelope's floor").

The difference of the two edges at one held voltage is left out. It is zero at 0 V and grows to about 90 fF per volt above 1 V. It follows the channel current that the held drain keeps flowing (about 1 ps of it), so it is the channel current lagging the gate, and in the stage the drain is near 0 V for most of each edge. With it in, the model read 16% high at ss_cold.

Each edge charge is the drain current of an edge run less the channel's DC current at the same gate voltage, from a DC sweep of the channel fixture held at the same drain voltage. That sweep takes the gate 0.2 V past VDRV, because GATE overshoots VDRV at the falling edge (design note "Edge charge read against a DC sweep that stops at VDRV").

### Envelope fits

Pout (mW) and the VDRAIN current (mA) are each fitted as a parabola in VDRAIN, a0 + a1 VDRAIN + a2 VDRAIN^2, and the efficiency is taken from the two, 100 Pout / (VDRAIN I). The efficiency itself is not fitted, since it is no parabola. It rises to 150-200% at 0.3 V, where the gate edges supply more of the load power than VDRAIN does. At tt the parabolas are

    Pout = 1.022 - 1.235 VDRAIN + 9.631 VDRAIN^2  (mW)
    I = -1.697 + 15.01 VDRAIN + 0.541 VDRAIN^2  (mA)

over 23 points from 0.3 to 1.42 V (`make model`). They miss the model by at most 0.066 mW and 0.020 mA, and the efficiency taken from them misses the model's own by at most 8.9 points, at 0.3 V, where the current is smallest. The other corners are in doc/model-check.md.

### Phase

The phase is that of the output's 1.95 GHz component against cos(2 pi f0 t), positive when it leads (`carrier_phase_deg` in benches/measure.py). The model's gate table keeps the stage's own times, one period ending at the stage's last sample, so the model runs on the stage's clock one period apart, and its absolute phase compares with the stage's. The output lags by about 47 degrees at 0.3 V against the corner's VDRAIN at tt, in the model and in the transistors alike.

Left out: the driver and its VDRV current (the gate waveform is taken as given, at the corner's VDRAIN at every VDRAIN), the input stage, the ground bounce that the driver's own current causes, the AGND wire, the channel's output conductance past saturation, and the lag of the channel current at the gate edges.

## The command bench

`model` in signoff/pintail.toml is a command bench (model/bench.py) that lists every cell, so pa_core comes from its extraction and the other cells from their schematics. At each corner it runs pa_core and pa_decap alone for the tables above, and runs the whole stage twice, at the corner's VDRAIN and at 0.3 V (the top bench's deck with the corner's header, and a copy of the header with VDRAIN at 0.3 V). It then runs the model at the corner's VDRAIN and at 12 points from 0.3 to 1.42 V, and prints:

| figure | meaning |
|---|---|
| pout_error_db | the magnitude of the model's Pout less the transistors' at the corner's VDRAIN, in dB, which row model_agreement holds to 1 dB |
| pout_model_less_stage_db | the same difference with its sign |
| model_pout_dbm, stage_pout_dbm, model_eff_pct, stage_eff_pct | the two sides at the corner's VDRAIN |
| idrain_error_pct_low | the magnitude of the model's VDRAIN current less the transistors', over the transistors', at 0.3 V, in %, which row model_current_agreement holds to 10% |
| idrain_model_less_stage_pct_low, model_idrain_low_ma, stage_idrain_low_ma | the same with its sign, and the two currents |
| phase_error_deg | the model's output phase less the transistors' at the corner's VDRAIN, wrapped to +-180 degrees (stretch row model_phase_error) |
| phase_error_low_deg | the model's phase at 0.3 V relative to the corner's VDRAIN, less the transistors' relative phase (stretch row model_phase_error_low) |
| model_phase_low_deg, stage_phase_low_deg | the two relative phases |
| ron_ohm, isat_ma, cds_0v_ff, cds_5v_ff | the switch as the block runs give it |
| edge_0v_ff, edge_rise_1v_ff, edge_fall_1v_ff | edge charge per volt of gate with the drain at 0 V (the same for both edges), and for each edge at 1 V |
| pout_mw_a0 to a2, idrain_ma_a0 to a2 | the parabolas over the 12 points |
| pout_fit_residual_mw, idrain_fit_residual_ma | each parabola's worst miss of the model over those points |
| eff_fit_error_pct | the worst miss of the efficiency taken from the parabolas against the model's own, in points |

The magnitudes are printed as the rows' figures so that a model that reads low fails a row as one that reads high does. signoff shows 30 figures on a result line and `make crossings` reads that line, so the bench prints 30. The VDRAIN decoupling fit is kept in the run folder's model_tables.npz with the other tables.

A first version of the channel was a plain on-resistance. It agreed within 0.3 dB on the stage as built (a turn-on near zero drain voltage draws little current), but with the switch's fingers halved (the planted fault switch_fingers_halved) it read 2.6 dB high at tt. The 600 um switch turns on late, with 5.7 V left on the drain, and its channel saturates near 65 mA. With the saturation current in the model the same case reads 0.6 dB low. Both figures are from `signoff sim signoff/pintail.toml model --corner tt` on a copy with the fault patch applied, before the edge charge depended on drain voltage.

## Results

`signoff sim signoff/pintail.toml model --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0 -j 2` (5.0 minutes on 2 cores) gives:

| figure | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| Pout, model less transistors (dB) | +0.058 | +0.130 | +0.044 | +0.145 |
| VDRAIN current at 0.3 V, model less transistors (%) | +0.19 | +7.23 | -1.89 | +7.00 |
| VDRAIN current at 0.3 V, model / transistors (mA) | 2.874 / 2.868 | 2.566 / 2.393 | 2.954 / 3.011 | 2.537 / 2.371 |
| phase at the corner's VDRAIN, model less transistors (deg) | -0.76 | +0.06 | -0.93 | +0.10 |
| phase at 0.3 V relative to the corner's VDRAIN, model less transistors (deg) | +1.81 | -4.62 | +4.35 | -4.42 |
| phase at 0.3 V relative to the corner's VDRAIN, transistors (deg) | -48.4 | -48.2 | -46.8 | -48.9 |
| Pout parabola's worst miss (mW) | 0.055 | 0.039 | 0.025 | 0.044 |
| VDRAIN current parabola's worst miss (mA) | 0.017 | 0.039 | 0.016 | 0.042 |
| efficiency from the parabolas, worst miss (points) | 7.4 | 1.5 | 3.7 | 1.2 |

`make model` (outside CI, 13.5 minutes with two simulations at once) compares the model with the top bench at VDRAIN 0.3, 0.5, 0.8, 1.1 and 1.35 V at tt, ss_cold and ff_hot and writes doc/model-check.md, which holds its last results, misses included. On this revision Pout agrees within 0.29 dB at every point, the VDRAIN current within 7.3%, drain efficiency within 10.4 points (the largest at 0.3 V, ss_cold, where it is near 200%), and the phase relative to the corner's VDRAIN within 4.7 degrees. It also writes build/model/sweep_CORNER.csv (vdrain, pout_dbm, eff_pct, idrain_ma and phase_deg on 23 points), fit.csv (the two parabolas and their worst residuals) and compare.csv (both sides at each check point, phases included).

Misses: none of the rows. Pout at 0.3 V reads 0.29 dB low at ff_hot. The current's agreement at 0.3 V rests partly on two errors that cancel, the lag left out above and the tanh channel reading above the transistors' DC current between its two sweeps, by about 0.5 mA each at tt and ss_cold (design note "Model VDRAIN current at the envelope's floor").
