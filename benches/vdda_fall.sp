* vdda_fall: whole stage with the carrier on and VDRAIN settled, then VDDA falling to 0 V

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}
.param vdda_cut=30n vdda_fall=10n

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* board supplies: VDRAIN rises after the carrier as in the top bench, then VDDA falls and stays down
vvdrain vdrain_b 0 pwl(0 0 2n 0 12n {vdrain})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 pwl(0 {vdd} {vdda_cut} {vdd} {vdda_cut+vdda_fall} 0)

.save v(drain) v(pgnd_c) v(xdut.gate) v(xdut.vdrvg) v(vdda_c) v(agnd_c) i(vvdrain)

.control
* The measurement needs 100 ns of record once VDDA is down, and reads the
* VDRAIN current over its last 50 ns.
tran 1p 150n 0 2p
linearize
let idrain = -i(vvdrain)
let vds = v(drain) - v(pgnd_c)
let vgate = v(xdut.gate) - v(pgnd_c)
* the driver's rail, behind the enable's header
let vdrv = v(xdut.vdrvg) - v(pgnd_c)
let vdda = v(vdda_c) - v(agnd_c)
set wr_singlescale
set wr_vecnames
wrdata vdda_fall_carrier.dat idrain vds vgate vdrv vdda
.endc
.end
