# Switch gate beyond the on-chip rails

**Seen.** The top bench now prints how far GATE leaves the on-chip rails over the whole run, and the peak VDS and VGS of the final inverter's thin-oxide devices. `signoff sim signoff/pintail.toml top --corner CORNER --samples 0` on the extracted core, with `--at temp=...` for the crossings, gives:

| corner | GATE above VDRV (V) | GATE below PGND (V) | GATE peak (V) | final VDS peak (V) | final VGS peak (V) |
|---|---|---|---|---|---|
| tt | 0.082 | 0.083 | 1.903 | 1.914 | 1.932 |
| ss_cold | 0.097 | 0.212 | 1.733 | 1.855 | 1.745 |
| ff_hot | 0.072 | 0.073 | 2.079 | 2.090 | 2.117 |
| ss_cold_rc_low | 0.096 | 0.184 | 1.734 | 1.824 | 1.750 |
| ff, -40 C | 0.081 | 0.051 | 2.087 | 2.087 | 2.124 |
| ss, 85 C | 0.080 | 0.126 | 1.714 | 1.773 | 1.735 |

Row gate_overshoot (ff, -40 C, at most 0.1 V) is met at 0.081 V, which is above the 50 mV aim. GATE dips furthest below PGND at ss_cold, by 0.21 V in every cycle and not only when the carrier starts. At both ff crossings the final inverter sees more than the 1.95 V to which the kit's documentation gives the 1.8 V devices' models as valid (SkyWater SKY130 PDK documentation, Device Details, 1.8V NMOS FET).

**Cause.** The rise above VDRV comes at the start of the gate fall. At ff, -40 C, GATE goes from 1.99 to 2.06 V in the 30 ps in which DRV rises from 0 to 0.7 V, while the drain sits flat at 0.12 V. So this kick comes from DRV's edge through the final inverter's own gate-drain capacitance before its nfet takes over, not from the switch. The dip below PGND comes at the start of the gate rise. DRV is falling and the drain is coming down at 20 to 40 V/ns, so both the final inverter's and the switch's gate-drain capacitances pull GATE down. At ss_cold the taper is slowest, so DRV starts to fall while the drain is still high and falling fastest (about 40 V/ns). The nfet is then letting go of GATE before the pfet has taken it. The VGS peak is DRV itself: at ff, -40 C it rings to 2.12 V, 75 mV above the on-chip VDRV, and the nominal 1.98 V rail at the ff corners is already above 1.95 V.

**Fix.** The gate tank of design note "Pout margin at the slow corners: attempts" mends most of it: the spiral from GATE to the bypassed GMEAN carries current of the right sign at both edges, and with its damped bypass (design note "Switch gate past its rails when the carrier starts, with the gate tank") `make crossings` gives, over the whole run:

| crossing | GATE beyond the on-chip rails (V) | final VDS peak (V) | final VGS peak (V) |
|---|---|---|---|
| ss, -40 C (ss_cold) | 0.126 | 1.747 | 1.750 |
| ff, 85 C, 1.62 V | 0.048 | 1.697 | 1.751 |
| ss, 85 C | 0.063 | 1.701 | 1.740 |
| ff, -40 C | 0.046 | 2.088 | 2.146 |
| ss_cold_rc_low | 0.112 | 1.738 | 1.755 |
| ff, 85 C, R and C high | 0.057 | 2.066 | 2.127 |

Row gate_overshoot (ff, -40 C) reads 0.046 V, inside the 50 mV aim. At ss, -40 C GATE still dips 0.11 V below PGND in every cycle (0.13 V once when the carrier starts), where the taper is slowest, but VDRV is 1.62 V there and the pull-up sees at most 1.75 V. The VGS peak is DRV, which the tank does not reach: at ff, -40 C it rings to 2.15 V, and the nominal 1.98 V rail at the ff corners is already above 1.95 V. The datasheet's section on device stress says so.
