* core: pa_core alone, switch gate fall with DRV driven like the taper and the drain on the lumped network

.include ../netlist/network.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g
.param rdrv=10 trise=115p tfall=55p

* DRV: square wave at f0 through 10 ohm. The source edges and rdrv give DRV
* the 10-90% times that it has in the whole stage at ss_cold (92 ps rising,
* 51 ps falling), and they are kept at every corner, so the figure at ff_hot
* is slower than in the stage, where the taper is faster too.
vsrc src 0 pulse(0 {vdd} 0 {trise} {tfall} {0.5/f0 - (trise + tfall)/2} {1/f0})
rdrv src drv {rdrv}

* supplies; VDRAIN rises once the gate is switching
vvdrv vdrv 0 {vdd}
vvdrain vdrain 0 pwl(0 0 1n 0 3n {vdrain})

xdut drv gate drain vdrv 0 pa_core

* drain network, then the output pad and bond wire into the 50 ohm port
xnet vdrain drain out 0 network
cout out 0 170f
lout out out_w 1n
rout out_w out_b 50m
rload out_b 0 50

.save v(gate) v(drv)

.control
tran 1p 9n 0 2p
linearize
let vgate = v(gate)
let vdrv = v(drv)
set wr_singlescale
set wr_vecnames
wrdata core.dat vgate vdrv
.endc
.end
