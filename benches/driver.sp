* driver: input, bias, taper and core, switch gate duty cycle and fall time

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* board supplies
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(xdut.gate) v(pgnd_c)

.control
tran 1p 9n 0 2p
linearize
let vgate = v(xdut.gate) - v(pgnd_c)
set wr_singlescale
set wr_vecnames
wrdata driver.dat vgate
.endc
.end
