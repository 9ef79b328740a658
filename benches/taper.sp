* taper: pa_taper alone, output edges into the final inverter's input load

.param vdd=1.8
.param f0=1.95g
.param tedge=40p

* OUT load: 1.48 pF of the drawn core's DRV plus the 120 fF wire of pa_top.
* The 1.48 pF is the charge that DRV of build/extracted/pa_core.spice takes
* over a 0 to 1.8 V ramp at tt, with GATE free and DRAIN at 1.35 V, divided
* by the swing; it is 1.50 pF at ss_cold and 1.41 pF at ff_hot.
.param cdrv=1.6p

* IN: the input stage's square wave at f0
vin in 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0 - tedge} {1/f0})
ven en 0 {vdd}
vvdrv vdrv 0 {vdd}

xdut in out vdrv 0 en pa_taper
cout out 0 {cdrv}

.save v(out)
.tran 0.5p 3n

* the third edges each way, after the first cycle has settled
.meas tran rise_s trig v(out) val={0.1*vdd} rise=3 targ v(out) val={0.9*vdd} rise=3
.meas tran fall_s trig v(out) val={0.9*vdd} fall=3 targ v(out) val={0.1*vdd} fall=3
.meas tran out_rise_ps param='rise_s*1e12'
.meas tran out_fall_ps param='fall_s*1e12'
.end
