# Model VDRAIN current at the envelope's floor

**Seen.** At VDRAIN 0.3 V the model drew about a third less current from VDRAIN than the transistors, while its Pout was within 0.4 dB, so its drain efficiency read 56 to 136 points high. The model then moved one charge per volt of gate swing through the drain at both edges, taken with the drain held at 0 V.

| corner | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| transistors (mA) | 2.87 | 2.39 | 3.01 | 2.37 |
| model, one edge charge (mA) | 1.96 | 1.55 | 2.13 | 1.54 |

The transistors' row is the model bench's stage run at 0.3 V, and the model's row the previous model, run at 0.3 V on the tables that its own bench wrote at each corner.

**Cause.** The drain waveforms at tt showed it. The model's drain jumped to 1.39 V as the switch turned on, against 1.03 V in the transistors. A rising gate pushes less charge into the drain when the drain stands above the source, because the channel then fills from the source. At tt it pushes 1.65 pC with the drain held at 0 V, 1.38 pC at 0.3 V and 1.04 pC at 1 V, and at VDRAIN 0.3 V the switch turns on with the drain at 0.6 V and more. The model pushed the full 0 V charge into the high drain, which is gate energy handed to the load, and VDRAIN supplied that much less. In the transistor the rest of the channel charge is drawn while the gate is up and the drain falls, so no charge is left over in a cycle.

**Fix.** The model bench now runs the gate edges with the drain held at 16 voltages from -0.6 to 5 V and takes a rising-edge and a falling-edge charge against drain voltage. Both edges move the mean of the two, and the channel adds the slope of that mean, times the gate voltage, to the drain capacitance, so that the switch's drain charge is a function of its gate and drain voltages. Three versions were run (`signoff sim signoff/pintail.toml model --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0 -j 2`), with the model's current less the transistors' at 0.3 V:

| version | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| each edge its own table, DC current from the edge fixture | +7.2% | +24.3% | +2.5% | +23.7% |
| each edge its own table, DC current from the channel fixture | +5.3% | +16.0% | +1.6% | +15.7% |
| both edges the mean of the two tables (kept) | +0.2% | +7.2% | -1.9% | +7.0% |

In the first two each edge moved its own table, so the difference of the two at the held voltage was left over in every cycle. The first read that difference against a DC sweep that stops at VDRV, and overstated it (design note "Edge charge read against a DC sweep that stops at VDRV"). The difference is zero at 0 V and grows with the current that the held drain keeps in the channel, about 1 ps of it (0.066 pC at 72 mA with the drain at 0.3 V, 0.16 pC at 117 mA at 1 V, tt). It is the channel current lagging the gate, not charge that the edges move. In the stage the drain is near 0 V at turn-off and falls there within the turn-on edge, where the channel carries much less current, so the kept version leaves it out.

The agreement rests partly on two errors that cancel. Applied to the transistors' own gate and drain waveforms at 0.3 V, the model's channel and diode give 2.96 mA at tt and 2.55 mA at ss_cold, and the transistors' DC current from the edge runs' DC sweeps gives 2.32 and 1.91 mA. So the transistors draw about 0.5 mA more than their DC current in the same waveforms would (the lag above, in the stage), and the model's channel, which interpolates between sweeps at 0.05 V and 2 V, reads about as much above the DC current at the drain voltages between. These two figures come from the tt and ss_cold run folders of the second version, through the bench's own tables, and no file in the project repeats them.
