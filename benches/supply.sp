* supply: impedance of the on-chip VDRAIN node at the carrier, switch at rest

.include ../netlist/pa_top.spice
.include ../netlist/package.spice
.include ../netlist/network.spice

.param vdd=1.8 vdrain=1.35 f0=1.95g

rsrc in_b 0 50
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

xpkg in_b in_c out_c out_b vdrain_b vdrain_c vdrv_b vdrv_c vdda_b vdda_c agnd_c pgnd_c 0 package
xdut in_c drain vdrain_c vdrv_c vdda_c pgnd_c agnd_c pa_top
xnet vdrain_c drain out_c pgnd_c network
rload out_b 0 50

* 1 A test current, so the node voltage reads as ohms
itest pgnd_c vdrain_c dc 0 ac 1

.control
ac lin 3 1.9g 2g
let zvdrain = abs(v(vdrain_c) - v(pgnd_c))
meas ac vdrain_z_ohm find zvdrain at=1.95g
.endc
.end
