* pair_offset: BIAS below the input inverter's trip point, pa_input alone on ideal supplies

.param vdd=1.8

vvdda vdda 0 {vdd}
ven en 0 {vdd}
rsrc in 0 50
xdut in bias out vdda 0 en pa_input
cbias bias 0 5f

* GIN forcing source, open for the rest point
vforce force 0 0
rforce force xdut.gin 1e12

.save v(xdut.gin) v(xdut.mid)

.control
op
let bias_rest = v(xdut.gin)

* the same instance's trip point: GIN swept until MID equals GIN, trip interpolated between 2 mV steps
alter rforce = 1m
dc vforce 0.4 1.2 2m
let gin = v(xdut.gin)
let gap = v(xdut.mid) - v(xdut.gin)
let trip = -1
meas dc trip find gin when gap=0 fall=1
if trip > 0
  let offset_mv = 1000*(trip - op1.bias_rest)
  print offset_mv
end
.endc
.end
