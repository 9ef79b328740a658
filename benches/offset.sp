* offset: BIAS below the input inverter's trip point, no carrier

.include stage.spice

.param vdd=1.8 vdrain=1.35

vsrc src 0 0
rsrc src in_b 50
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

* GIN forcing source, open for the rest point
vforce force agnd_c 0
rforce force xdut.xinput.gin 1e12

.save v(xdut.xinput.gin) v(xdut.xinput.mid) v(agnd_c)

.control
op
let bias_rest = v(xdut.xinput.gin) - v(agnd_c)

* the same instance's trip point: GIN swept until MID equals GIN
alter rforce = 1m
* 2 mV steps: the trip is interpolated between them, within 1 uV of a 0.5 mV sweep at tt
dc vforce 0.4 1.2 2m
let gin = v(xdut.xinput.gin) - v(agnd_c)
let gap = v(xdut.xinput.mid) - v(xdut.xinput.gin)
let trip = -1
meas dc trip find gin when gap=0 fall=1
if trip > 0
  let offset_mv = 1000*(trip - op1.bias_rest)
  print offset_mv
end
.endc
.end
