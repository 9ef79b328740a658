* hold_fall: pa_hold alone, INV pulled low during a 5 ns VDDA fall with VDRV up

.param vdd=1.8
.param start=1n fall=5n

* The input stage's 8 um pull-up (MP2 in pa_input) has flipped on and drives
* INV from the falling VDDA. It stands here as 2 kohm. With 1 kohm, about
* MP2's on-resistance at full VDDA, MH holds INV at 0.25 to 0.34 V, so the
* 0.3 V crossing timed the VDDA ramp and MH's strength; 2 kohm leaves INV
* near 0.15 V, and the figure follows the moment the hold fires.
.param rpull=2k

vvdrv vdrv 0 {vdd}
venh enh 0 {vdd}
vvdda vdda 0 pwl(0 {vdd} {start} {vdd} {start + fall} 0)
rpull vdda inv {rpull}
* the wire on net inv that pa_top estimates
cwire inv 0 10f

xdut inv vdda vdrv 0 enh pa_hold

.save v(inv)
.tran 5p 10n

* from the start of the fall to INV below 0.3 V
.meas tran hold_at when v(inv)=0.3 fall=1
.meas tran hold_ns param='(hold_at - start)*1e9'
.end
