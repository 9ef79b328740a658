# Edge charge read against a DC sweep that stops at VDRV

**Seen.** The first version of the model bench's edge runs read the charge that each gate edge moves through the drain as the drain current less the channel's DC current at the same gate voltage, taken from a DC sweep of DRV in the edge fixture itself. With the drain held at 1 V at tt, the falling edge then drew 1.46 pC against 1.04 pC pushed by the rising edge, and the net of the two was 0.42 pC a cycle. The model, with that net in its edges, drew 24% more VDRAIN current than the transistors at VDRAIN 0.3 V at ss_cold.

**Cause.** A DC sweep of DRV takes GATE no higher than VDRV, but at the falling edge GATE first overshoots VDRV by a few tens of millivolts as DRV kicks it through the final inverter. The DC table was clamped at its top, so the extra channel current of the overshoot (up to 15 mA at a held 1 V) was counted as edge charge.

**Fix.** The DC current now comes from the channel fixture, held at the same drain voltage, whose gate is swept to 0.2 V above VDRV. The bench fails if an edge run's gate goes higher than its DC sweep. The net of the two edges at a held 1 V fell to 0.16 pC at tt, and the model's VDRAIN current at 0.3 V to 16% above the transistors' at ss_cold, with that net still in the model (design note "Model VDRAIN current at the envelope's floor" has the rest). The model's figures are from `signoff sim signoff/pintail.toml model --corner tt,ss_cold,ff_hot,ss_cold_rc_low --samples 0 -j 2`, and the charges at a held 1 V from a copy of the bench's edge runs with the tt header.
