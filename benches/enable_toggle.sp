* enable_toggle: the carrier on and VDRAIN settled, EN rises, falls and rises again

.include stage.spice

.param vdd=1.8 vdrain=1.35
* VDRAIN during the toggle: 0.3 V, the envelope's floor, inside the supply sequence
.param toggle_vdrain=0.3
* EN low at the start; on for 155 ns, off for 60 ns, then on again
.param en_on=5n en_off=160n en_on2=220n
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

vvdrain vdrain_b 0 {toggle_vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(en_b) v(drain) v(pgnd_c) v(xdut.gate) v(xdut.vdrvg) i(vvdrain)

.control
* 130 ns after the second rise: past the enable's release (at most 110 ns) and the carrier's start
tran 1p 350n 0 2p
linearize
let en = v(en_b)
let vds = v(drain) - v(pgnd_c)
let vgate = v(xdut.gate) - v(pgnd_c)
* the driver's rail, behind the enable's header
let vdrv = v(xdut.vdrvg) - v(pgnd_c)
let idrain = -i(vvdrain)
set wr_singlescale
set wr_vecnames
wrdata enable_toggle.dat en vds vgate vdrv idrain
.endc
.end
