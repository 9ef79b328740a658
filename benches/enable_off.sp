* enable_off: the stage held off by EN, with the carrier on and VDRAIN at the corner's value

.include stage.spice

.param vdd=1.8 vdrain=1.35
* EN stays low over the whole run
.param en_on=1
.param f0=1.95g pin_avail=2m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* 50 ohm source, carrier (+3 dBm available, the top of the input range) from 1 ns
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* every supply settled from the start: the operating point is the stage after a long time off
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(out_b) v(drain) v(pgnd_c) v(xdut.gate) v(xdut.vdrvg) i(vvdrain) i(vvdrv) i(vvdda)

.control
* 20 ns: the coupled carrier settles within a few cycles, and the last ten cycles are measured
tran 1p 20n 0 2p
linearize
let out = v(out_b)
let vds = v(drain) - v(pgnd_c)
let vgate = v(xdut.gate) - v(pgnd_c)
let vdrvg = v(xdut.vdrvg) - v(pgnd_c)
let idrain = -i(vvdrain)
let idrv = -i(vvdrv)
let idda = -i(vvdda)
set wr_singlescale
set wr_vecnames
wrdata enable_off.dat out vds vgate vdrvg idrain idrv idda
.endc
.end
