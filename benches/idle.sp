* idle: whole stage with no carrier, supplies ramped up and down in each of the six orders, then a fast VDDA fall

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param tramp=100n td_drain=50n td_drv=150n td_dda=250n fall=0
.param vdda_cut=2u vdda_fall=5n

* input held at 0 V behind 50 ohm
vsrc src 0 0
rsrc src in_b 50

* board supplies: fall=0 ramps each one up from 0 V at its own start, fall=1 ramps it down
* VDDA also drops to 0 V in vdda_fall from vdda_cut, which the ramp runs leave past their end
vvdrain vdrain_b 0 pwl(0 {vdrain*fall} {td_drain} {vdrain*fall} {td_drain+tramp} {vdrain*(1-fall)})
vvdrv vdrv_b 0 pwl(0 {vdd*fall} {td_drv} {vdd*fall} {td_drv+tramp} {vdd*(1-fall)})
vvdda vdda_b 0 pwl(0 {vdd*fall} {td_dda} {vdd*fall} {td_dda+tramp} {vdd*(1-fall)}
+ {vdda_cut} {vdd*(1-fall)} {vdda_cut+vdda_fall} 0)

.save i(vvdrain) i(vvdrv) i(vvdda) v(drain) v(pgnd_c) v(vdda_c) v(agnd_c)

.control
set wr_singlescale
set wr_vecnames

* ramp starts of each supply, one list entry per order
set orders = ( drain_drv_dda drain_dda_drv drv_drain_dda drv_dda_drain dda_drain_drv dda_drv_drain )
set drain_start = ( 50n 50n 150n 250n 150n 250n )
set drv_start = ( 150n 250n 50n 50n 250n 150n )
set dda_start = ( 250n 150n 250n 150n 50n 50n )

* power-up runs end with 650 ns at rest, so the last 100 ns give the idle currents
* power-down runs are written as idle_off_<order>.dat, where the order is the one in which the supplies fall
set prefixes = ( idle_ idle_off_ )
let direction = 0
while direction <= 1
  let slot = direction + 1
  set slot = "$&slot"
  set prefix = $prefixes[$slot]
  alterparam fall = $&direction
  let i = 1
  while i <= 6
    set k = "$&i"
    alterparam td_drain = $drain_start[$k]
    alterparam td_drv = $drv_start[$k]
    alterparam td_dda = $dda_start[$k]
    reset
    * The step is held to 0.5 ns: with an open step one mismatch sample at tt
    * lost its timestep at the 150 ns ramp corner with pa_hold in place.
    tran 20p 1u 0 0.5n
    linearize
    let idrain = -i(vvdrain)
    let idrv = -i(vvdrv)
    let idda = -i(vvdda)
    let vds = v(drain) - v(pgnd_c)
    wrdata {$prefix}$orders[$k].dat idrain vds idrv idda
    let i = i + 1
  end
  let direction = direction + 1
end

* fast VDDA fall with VDRV and VDRAIN settled: the normal power-up order, then VDDA drops at 450 ns
* The record starts at 400 ns, so it opens with every supply up.
alterparam fall = 0
alterparam td_dda = 50n
alterparam td_drv = 150n
alterparam td_drain = 250n
alterparam vdda_cut = 450n
reset
tran 20p 650n 400n
linearize
let idrain = -i(vvdrain)
let vds = v(drain) - v(pgnd_c)
let vdda = v(vdda_c) - v(agnd_c)
wrdata vdda_fall.dat idrain vds vdda
.endc
.end
