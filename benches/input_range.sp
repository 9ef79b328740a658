* input_range: the whole stage at 1 mW and at 0.5 mW available from 50 ohm

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* board supplies, VDRAIN up once the carrier is present
vvdrain vdrain_b 0 pwl(0 0 2n 0 12n {vdrain})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(out_b)

.control
set wr_singlescale
set wr_vecnames

* reference level, then the bottom of the input range (-3 dBm)
tran 1p 24n 0 2p
linearize
let out = v(out_b)
wrdata input_ref.dat out
alterparam pin_avail = 0.5m
reset
tran 1p 24n 0 2p
linearize
let out = v(out_b)
wrdata input_low.dat out
.endc
.end
