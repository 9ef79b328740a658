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

**Fix.** Not mended in this revision, since the fix belongs in the taper and the final inverter. The rows gate_overshoot, final_vds_peak, final_vgs_peak, gate_peak and gate_excursion print these figures in every sign-off run, so a change to the driver shows its effect on them directly. With the carrier on, a 10 ns VDDA fall (vdda_fall bench) leaves them where the top bench has them: the gate stops switching during the fall and rests at PGND.
