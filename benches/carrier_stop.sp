* carrier_stop: the carrier removed abruptly with EN high and VDRAIN settled at the corner's value

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}
* the carrier stops at stop_phase degrees of its 40th period, within 1 ps
.param stop_phase=0
.param t_cut={1n+(40+stop_phase/360)/f0}
.param t_stop={t_cut+106n}
.csparam t_stop={t_stop}

bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)*min(max((t_cut-time)/1p,0),1)
rsrc src in_b 50

* VDRAIN rises after the carrier as in the top bench and is settled well before the stop
vvdrain vdrain_b 0 pwl(0 0 2n 0 12n {vdrain})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

* the stop time, as a constant node for the measurement
vmark_cut t_cut_w 0 {t_cut}

.save v(drain) v(pgnd_c) v(xdut.gate) v(xdut.vdrvg) i(vvdrain) v(t_cut_w)

.control
tran 1p $&t_stop 0 2p
linearize
let vds = v(drain) - v(pgnd_c)
let vgate = v(xdut.gate) - v(pgnd_c)
* the driver's rail, behind the enable's header
let vdrv = v(xdut.vdrvg) - v(pgnd_c)
let idrain = -i(vvdrain)
let t_cut = v(t_cut_w)
set wr_singlescale
set wr_vecnames
wrdata carrier_stop.dat vds vgate vdrv idrain t_cut
.endc
.end
