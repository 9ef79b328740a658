# Power-added efficiency: the bound on this circuit

**Seen.** The stretch row `pae` (at least 30% at the worst corner) gives 22.5% at ff_hot, the worst corner, and 25.2, 26.3 and 26.3% at tt, ss_cold and ss_cold_rc_low, in `make signoff` on the revision that added the enable. The driver's split is printed as the rows driver_stage1 to driver_stage5, driver_final, driver_crowbar, driver_switch_gate_charge, driver_switch_gate_power and driver_vdrv_total at tt, ss_cold and ff_hot (the power bench, which `make power` also runs). These are the figures of that run at ff_hot:

| part of the supply | mW at ff_hot |
|---|---|
| VDRAIN (21.0 mA at 1.42 V) | 29.9 |
| VDDA (2.50 mA at 1.98 V): replica and input inverters | 5.0 |
| VDRV, all | 45.5 |
| taper stages 1 to 4 | 8.9 |
| taper stage 5, into the final inverter's input | 15.0 |
| final inverter, from VDRV through its pull-up | 20.7 |
| of which the charge into the switch gate, 4.50 pC a cycle | 17.1 |
| of which both halves conducting at once | 0.19 |
| the rest of VDRV: pa_hold, the enable, the header | 1.0 |

**The bound.** Pout at ff_hot is 12.81 dBm (19.1 mW), so with 1 mW available 30% needs at most 60.3 mW of DC power. VDRAIN and VDDA take 34.9 mW of it, which leaves 25.4 mW for VDRV against 45.5 mW. The switch gate alone takes 17.1 mW, and with the 1.0 mW of the small blocks a driver that spent nothing of its own would give 18.1 / 53.0 = 34.1%. So 30% needs the taper and the final inverter's own losses under 7.3 mW, against 27.4 mW today.

The taper's power is set by what it drives. Stage 5 charges about 2.0 pF of DRV a cycle (15.0 mW at 1.98 V and 1.95 GHz), and a taper of fan-out F spends about F / (F - 1) times its last stage, 1.7 times with F = 2.5, which is the 23.9 mW of stages 1 to 5. Bringing that to 7.3 mW needs a final inverter about a quarter of today's size. Each lever, on this circuit:

- The final inverter. Its pull-down sets the switch gate's fall, 46.4 ps at ss, 85 C on the C-only core and 55.0 ps with the core's resistance (`make rc` on the revision before the enable, which adds 0.6 ps here), against 60 ps. A pull-down smaller by more than about 8% takes the fall past 60 ps with the core's resistance, and 8% less of the final inverter and taper saves about 2 mW, PAE about 23.1%. A quarter of the size would fall in well over 100 ps.
- The gate tank. A tank nearer resonance lowers the edge charge as 1/|Z| but adds loss as 1/|Z|^2: half of the spiral through its centre tap gave 22.2% at ff_hot and a 61.2 ps fall at ss_cold, and the kit's 1.5 nH spiral stopped the switch at ss_cold (Pout 2.5 dBm). A tank tuned to resonate the gate at f0 has its own 151 ps sine edge, so the 60 ps fall still comes from the inverter (figures from the review of the margin stage; the runs were made outside the repository).
- The switch's width. The gate charge scales with it, but the width is fixed by the shunt budget: the drawn drain, 624 fF, is the class-E shunt capacitance, and the on-resistance at 1.2 mm already sets the drain efficiency (61% at ss_cold). A narrower switch with MIM making up the shunt halves the gate charge and doubles the on-resistance; the network would have to be solved again for it, and that has not been simulated.
- The VDRV level. The driver's power goes as VDRV squared. ff_hot runs at 1.98 V, the top of the specification's range; at 1.8 V the driver would take about 37.6 mW and PAE would be about 24.9%. The specification gives VDRV 1.62 to 1.98 V, so the fast corner runs the driver at 1.98 V.

**Attempts on this circuit.** Three attempts are in the design note "Power-added efficiency: three attempts" (a weaker final pull-up, a low-Vt pull-down, a three-stage taper), and the changes in the design note "Pout margin at the slow corners: attempts" raised PAE at ff_hot from 19.1% to 22.4%. None reaches 30%, and the bound above shows why: with the 60 ps fall held at ss, 85 C with the core's resistance, a VDRV range up to 1.98 V and the switch that the shunt budget fixes, PAE at ff_hot stays near 23% on this circuit. The row stays in signoff/pending as a stretch row.
