# Drain overshoot on a fast VDRAIN edge

**Seen.** Every bench brought VDRAIN up over 10 ns, and nothing said how fast an envelope modulator may move it. With the top bench's VDRAIN edge made adjustable, ff at -40 C (VDRAIN 1.42 V, settled drain peak 5.20 V) gave these whole-run drain peaks:

| VDRAIN edge | 10 ns | 7.1 ns | 5.6 ns | 2 ns | 1 ns | 0.5 ns |
|---|---|---|---|---|---|---|
| rise from 0 V (V) | 5.27 | 5.22 | | 5.28 | 5.42 | |
| step from a settled 0.3 V (V) | | | 5.28 | 5.46 | 5.61 | 6.33 |

The runs were `signoff sim signoff/pintail.toml top --corner ff_hot --at temp=-40 --at vdrain_rise=1n`, with `--at vdrain_start=0.3 --at vdrain_edge=8n` added for the steps. A step from 0.3 V is the harder case, and a 1 ns step passes 5.5 V. A linear network estimate had put a 2 ns rise from 0 V at 5.58 V, which the stage itself does not reach. A fall from 1.42 to 0.3 V in 5.6 ns does not overshoot (5.18 V during the fall).

The supply bench shows the on-chip VDRAIN node resonating with its 1 nH wire at 0.81-0.89 GHz, 18-27 ohm at VDRAIN 0.3 V, a Q of 4 to 5. The row at f0 does not see it.

**Cause.** An edge that is short against the feed network (Lfeed with the drain capacitance, and the decoupling with the wire, whose period is about 1.2 ns) leaves Lfeed's current behind the supply, as an abrupt carrier does (see the note on the carrier start). At the next turn-offs the surplus current goes into the drain capacitance.

**Fix.** VDRAIN never moves faster than 0.2 V/ns, envelope steps included, which is stated in the README with the envelope bandwidth it allows. Rows vds_peak_vdrain_rise (0 to 1.42 V in 7.1 ns) and vds_peak_envelope_step (0.3 to 1.42 V in 5.6 ns, edge at 8 ns after the stage has settled at 0.3 V) hold the drain at ff, -40 C to 5.5 V, and give 5.22 V and 5.28 V.

We did not damp the VDRAIN decoupling further. These trials were made with an edited netlist outside the repository, with the 1 um local fingers and the old VDRV bulk:
- 16 pF local and 40 pF behind 7.6 ohm keep the node's impedance at f0 (4.56 ohm at tt) and bring the peak to about 10 ohm at 0.82 GHz, a Q near 2. Pout at ss_cold rises by 0.04 dB, but the gate fall at ss, 85 C grows by 0.25 ps, the DC power at tt by 0.03 mW and the PGND bounce at ff_hot to 38 mV. Edges faster than the limit get worse (a 1 ns step gave 5.77 V instead of 5.61 V, a 2 ns rise from 0 V 5.45 V instead of 5.27 V).
- 36 pF local and 73 pF behind 6 ohm raise the drain efficiency at ss_cold from 62.2 to 66.8% and save 1.1 mW at tt, because less of Lfeed's f0 current then flows through the damping resistor. The PGND bounce at tt rises to 53 mV and the ff_hot drain peak to 5.06 V.

The mode carries no current in steady operation, since the stage draws at DC, at the envelope's rate and at multiples of f0, so within the slew limit it is left as it is. Rows supply_impedance_peak and supply_impedance_peak_freq print it. The second trial is worth another look once the drawn core fixes the drain capacitance.
