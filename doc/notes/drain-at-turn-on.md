# Drain voltage at switch turn-on

**Seen.** At tt the drain bottomed at about 0.6 V before the switch gate rose, and the rising gate kicked it to about 1.3 V through the gate-drain capacitance, so the shunt capacitance was discharged through the switch every cycle. At ss_cold the drain stood at 0.72 V when the gate began to rise (its 10% point) and 1.21 V at the gate's 50% point. Drawing the core made it worse: the extra drain wiring moved the drain at the 10% point to 1.34 V, because the shunt capacitance then exceeded what class E wants for the 100 ohm load.

**Cause.** A parallel-circuit class-E stage reaches zero voltage at turn-on only with the shunt capacitance, the load and the feed in their optimum ratio. The nonlinear junction capacitance and the slow gate rise at ss_cold (about 80 ps, with the thick-oxide threshold high in the swing) both leave the drain above zero when the gate arrives.

**Fix.** The switch was narrowed to 1.2 mm, so that the drawn drain (621 fF) is near the shunt capacitance again, and the network was solved with the package and the extracted core inside it. A sweep of the load (85-115 ohm at the series branch), the series inductor (1.0-1.2 times its resonant value) and the feed (0.9-1.1 times) at ss_cold, its res and cap low crossing, tt and ff at -40 C showed one trade. Every point that brings the drain to zero before the gate rises at ss_cold drives the drain peak at ff, -40 C to 5.45-5.9 V, close to or past the 5.5 V limit, and most of them raise the total DC power at tt above 64 mW. The chosen point has a series branch of 105 + j30 ohm at f0 (L0 18.77 nH, Lm 2.976 nH, Cm 0.746 pF) and a 6.24 nH feed. It halves the drain voltage at the gate's 50% point at every corner and keeps the ff, -40 C peak at 5.38 V.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| drain at the gate's 50% rise (V) | 1.31 | 0.78 | 1.21 | 0.75 | 1.35 | 0.82 |
| drain at the gate's 10% rise (V) | 0.61 | 0.18 | 0.72 | 0.35 | 0.55 | 0.11 |
| Pout (dBm) | 11.79 | 11.64 | 10.57 | 10.52 | 12.39 | 12.25 |
| drain efficiency (%) | 64.4 | 61.8 | 61.6 | 58.7 | 64.2 | 61.9 |

"Before" is the schematic with the estimated drain wiring and the wider input stage (doc/notes/termination-spread.md), "after" the drawn 1.2 mm core with the new network, both from `signoff sim signoff/pintail.toml top --corner CORNER`. The drain efficiency fell, because the excess reactance raises the circulating current in the Q-30 inductors by more than the turn-on loss that it saves. At ss_cold the drain still stands at 0.35 V when the gate begins to rise, so the aim of reaching zero there is not met in full. The 10% figure is read from the waveforms by the same gate levels as the top bench's `vds_turn_on_v`, which is taken at the 50% point and printed at every corner.
