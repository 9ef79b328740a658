* core_cap: large-signal DRAIN capacitance of pa_core with the switch off, over the ideal class-E swing

.param vdd=1.8 vdrain=1.35
.param vpeak={3.65*vdrain}

* DRV high, so the pull-down holds GATE at PGND as in the off half-cycle
vvdrv vdrv 0 {vdd}
vdrv drv 0 {vdd}

* DRAIN ramped from 0 V to the class-E peak in 20 ns
vdrain drain 0 pwl(0 0 1n 0 21n {vpeak})
xdut drv gate drain vdrv 0 pa_core

.tran 10p 21n
.meas tran drain_charge integ i(vdrain) from=1n to=21n
.meas tran drain_c_ff param='-drain_charge/vpeak*1e15'
.end
