* enable_ready: two copies of the stage side by side, the carrier on in both and VDRAIN at 0.3 V.
* Stage a has EN high from the start; stage b's EN rises at t_en. At t_en + t_ready, the
* datasheet's ready time, VDRAIN rises in both at 0.2 V/ns to the corner's value. Their Pout is
* compared over ten cycles once VDRAIN has settled; then VDDA falls in 10 ns under stage b
* alone, which shows that its pa_hold has been armed again.

.include ../netlist/pa_top.spice
.include ../netlist/package.spice
.include ../netlist/network.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}
.param vdrain_low=0.3 slew=0.2e9
.param t_en=5n t_ready=200n
.param t_up={t_en+t_ready+(vdrain-vdrain_low)/slew}
.param t_meas={t_up+20n}
.param t_cut={t_meas+2n} vdda_fall=10n
.param t_stop={t_cut+vdda_fall+110n}
.csparam t_stop={t_stop}

* stage a: EN high throughout
xpkg_a in_a in_ca out_ca out_a vdrain_a vdrain_ca vdrv_a vdrv_ca vdda_a vdda_ca agnd_ca pgnd_ca 0 en_a en_ca package
xdut_a in_ca drain_a vdrain_ca vdrv_ca vdda_ca pgnd_ca agnd_ca en_ca pa_top
xnet_a vdrain_ca drain_a out_ca pgnd_ca network
rload_a out_a 0 50
bsrc_a src_a 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc_a src_a in_a 50
ven_a en_a 0 {vdd}
vvdrain_a vdrain_a 0 pwl(0 {vdrain_low} {t_en+t_ready} {vdrain_low} {t_up} {vdrain})
vvdrv_a vdrv_a 0 {vdd}
vvdda_a vdda_a 0 {vdd}

* stage b: EN rises at t_en in 1 ns; VDDA falls at t_cut
xpkg_b in_b in_cb out_cb out_b vdrain_b vdrain_cb vdrv_b vdrv_cb vdda_b vdda_cb agnd_cb pgnd_cb 0 en_b en_cb package
xdut_b in_cb drain_b vdrain_cb vdrv_cb vdda_cb pgnd_cb agnd_cb en_cb pa_top
xnet_b vdrain_cb drain_b out_cb pgnd_cb network
rload_b out_b 0 50
bsrc_b src_b 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc_b src_b in_b 50
ven_b en_b 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
vvdrain_b vdrain_b 0 pwl(0 {vdrain_low} {t_en+t_ready} {vdrain_low} {t_up} {vdrain})
vvdrv_b vdrv_b 0 {vdd}
vvdda_b vdda_b 0 pwl(0 {vdd} {t_cut} {vdd} {t_cut+vdda_fall} 0)

* the deck's times, as constant nodes for the measurement
vmark_en t_en_w 0 {t_en}
vmark_meas t_meas_w 0 {t_meas}
vmark_ready t_ready_w 0 {t_ready}

.save v(out_a) v(out_b) v(drain_b) v(pgnd_cb) v(xdut_a.gate) v(pgnd_ca) v(xdut_b.gate) v(xdut_b.vdrvg)
+ v(xdut_a.xhold.sense) v(xdut_b.xhold.sense) v(vdrv_ca) v(vdrv_cb) v(vdda_cb) v(agnd_cb) i(vvdrain_b)
+ v(t_en_w) v(t_meas_w) v(t_ready_w)

.control
tran 1p $&t_stop 0 2p
linearize
let out_a = v(out_a)
let out_b = v(out_b)
let gate_a = v(xdut_a.gate) - v(pgnd_ca)
let gate_b = v(xdut_b.gate) - v(pgnd_cb)
let sense_a = v(vdrv_ca) - v(xdut_a.xhold.sense)
let sense_b = v(vdrv_cb) - v(xdut_b.xhold.sense)
let vds = v(drain_b) - v(pgnd_cb)
let vdrv = v(xdut_b.vdrvg) - v(pgnd_cb)
let vdda = v(vdda_cb) - v(agnd_cb)
let idrain = -i(vvdrain_b)
let t_en = v(t_en_w)
let t_meas = v(t_meas_w)
let t_ready = v(t_ready_w)
set wr_singlescale
set wr_vecnames
wrdata enable_ready.dat out_a out_b gate_a gate_b sense_a sense_b vds vdrv vdda idrain t_en t_meas t_ready
.endc
.end
