* power: where the driver supply goes, from ammeters in the taper, the final inverter and the switch gate

.include ../netlist/pa_top.spice
.include ../build/power/probe.spice
.include board.spice

* pa_top_probe, pa_top with the probed copies of the taper and the core, is in probe.spice
xdut in_c drain vdrain_c vdrv_c vdda_c pgnd_c agnd_c en_c pa_top_probe

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* carrier from 1 ns, VDRAIN up from 2 ns over 10 ns, as in the top bench
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50
vvdrain vdrain_b 0 pwl(0 0 2n 0 12n {vdrain})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(vdrv_b) v(xdut.vdrvg) v(pgnd_c) v(xdut.gate) i(vvdrv)
+ i(v.xdut.xtaper.vxmp1) i(v.xdut.xtaper.vxmpe) i(v.xdut.xtaper.vxmp2) i(v.xdut.xtaper.vxmp3) i(v.xdut.xtaper.vxmp4) i(v.xdut.xtaper.vxmp5)
+ i(v.xdut.xcore.vpu) i(v.xdut.xcore.vpd) i(v.xdut.xcore.vgate)

.control
tran 1p 24n 0 2p
linearize

* last ten cycles
let from = 24n - 10/1.95g
* the driver's rail, behind the enable's header
let vrail = v(xdut.vdrvg) - v(pgnd_c)
meas tran vrail_v avg vrail from=from to=24n
let pdrv = -1000*v(vdrv_b)*i(vvdrv)
meas tran pdrv_mw avg pdrv from=from to=24n

* taper stages: each pull-up carries all that its stage draws from VDRV
* the first stage is a NAND with the enable: its two pull-ups
let pstage1 = 1000*vrail*(i(v.xdut.xtaper.vxmp1) + i(v.xdut.xtaper.vxmpe))
let pstage2 = 1000*vrail*i(v.xdut.xtaper.vxmp2)
let pstage3 = 1000*vrail*i(v.xdut.xtaper.vxmp3)
let pstage4 = 1000*vrail*i(v.xdut.xtaper.vxmp4)
let pstage5 = 1000*vrail*i(v.xdut.xtaper.vxmp5)
meas tran stage1_mw avg pstage1 from=from to=24n
meas tran stage2_mw avg pstage2 from=from to=24n
meas tran stage3_mw avg pstage3 from=from to=24n
meas tran stage4_mw avg pstage4 from=from to=24n
meas tran stage5_mw avg pstage5 from=from to=24n

* final inverter, and the current that flows through both of its halves at once
let ipu = i(v.xdut.xcore.vpu)
let ipd = -i(v.xdut.xcore.vpd)
let pfinal = 1000*vrail*ipu
meas tran final_mw avg pfinal from=from to=24n
let ipu_on = ipu*(ipu gt 0)
let ipd_on = ipd*(ipd gt 0)
let pboth = 1000*vrail*(ipu_on*(ipu_on lt ipd_on) + ipd_on*(ipu_on ge ipd_on))
meas tran crowbar_mw avg pboth from=from to=24n

* charge into the switch gate while GATE rises, per cycle, and its share of the final inverter
let vgate = v(xdut.gate) - v(pgnd_c)
let rising = deriv(vgate) gt 0
let igate_rise = i(v.xdut.xcore.vgate)*rising
meas tran igate_rise_a avg igate_rise from=from to=24n
let switch_gate_pc = 1e12*igate_rise_a/1.95e9
let switch_gate_mw = 1000*igate_rise_a*vrail_v
let gate_other_mw = final_mw - switch_gate_mw
print switch_gate_pc switch_gate_mw gate_other_mw
.endc
.end
