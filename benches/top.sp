* top: the whole stage at 1.95 GHz, 0 dBm from 50 ohm, into the 50 ohm port

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param vdrv={vdd}
.param vdrain_start=0 vdrain_edge=2n vdrain_rise=10n
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* available input power as a node, for the measurement's PAE
vpin pin_w 0 {pin_avail}

* board supplies; VDRAIN, the envelope supply, rises after the carrier is present
* VDRAIN moves from vdrain_start to the corner's value in vdrain_rise, starting at vdrain_edge.
* A start above 0 V is reached over 2 ns from 2 ns, so the stage settles there first.
vvdrain_start vdrain_base 0 pwl(0 0 2n 0 4n {vdrain_start})
vvdrain vdrain_b vdrain_base pwl(0 0 {vdrain_edge} 0 {vdrain_edge+vdrain_rise} {vdrain-vdrain_start})
* VDRV is the corner's vdd unless vdrv is set (--at vdrv=...), which moves the driver rail alone
vvdrv vdrv_b 0 {vdrv}
vvdda vdda_b 0 {vdd}

.save v(vdrain_b) v(vdrv_b) v(xdut.vdrvg) v(vdda_b) v(out_b) v(drain) v(pgnd_c) v(xdut.gate) v(vdda_c) v(agnd_c) i(vvdrain) i(vvdrv) i(vvdda)
.save v(xdut.drv) v(pin_w)

.control
tran 1p 24n 0 2p
linearize
let out = v(out_b)
let vds = v(drain) - v(pgnd_c)
let vgate = v(xdut.gate) - v(pgnd_c)
let drv = v(xdut.drv) - v(pgnd_c)
let pgnd = v(pgnd_c)
let vdda = v(vdda_c) - v(agnd_c)
* the driver's rail, behind the enable's header
let vdrv = v(xdut.vdrvg) - v(pgnd_c)
let pdrain = -v(vdrain_b)*i(vvdrain)
let pdrv = -v(vdrv_b)*i(vvdrv)
let pdda = -v(vdda_b)*i(vvdda)
let idrain = -i(vvdrain)
let idrv = -i(vvdrv)
let idda = -i(vvdda)
let pin_avail = v(pin_w)
set wr_singlescale
set wr_vecnames
wrdata top.dat out vds vgate pgnd vdda vdrv pdrain pdrv pdda drv pin_avail idrain idrv idda
.endc
.end
