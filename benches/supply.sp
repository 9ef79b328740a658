* supply: impedance of the on-chip VDRAIN node at the carrier and below, switch at rest

.include stage.spice

.param vdd=1.8 vdrain=1.35 f0=1.95g

rsrc in_b 0 50
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

* 1 A test current, so the node voltage reads as ohms
itest pgnd_c vdrain_c dc 0 ac 1

.control
ac lin 3 1.9g 2g
let zvdrain = abs(v(vdrain_c) - v(pgnd_c))
meas ac vdrain_z_ohm find zvdrain at=1.95g

* below f0, for the wire resonance
ac dec 200 1meg 1.95g
let zvdrain = abs(v(vdrain_c) - v(pgnd_c))
set wr_singlescale
set wr_vecnames
wrdata supply.dat zvdrain
.endc
.end
