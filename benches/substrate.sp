* substrate: switch drain below PGND with the carrier on and VDRAIN held low, and the drain-body diode at DC

.include stage.spice

.param vdd=1.8 vdrain=1.35
.param vdrain_hold=0
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* VDRAIN reaches its held level over 2 ns from 2 ns, once the carrier is present
vvdrain vdrain_b 0 pwl(0 0 2n 0 4n {vdrain_hold})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

* A second pa_core with DRV and VDRV at the rail holds its switch off, so that
* sweeping its drain below PGND gives the drain-body diode alone.
voff off 0 {vdd}
vdiode diode 0 0
xdiode off diode_gate diode off 0 pa_core

.save v(drain) v(pgnd_c) v(src) i(vdiode)

.control
set wr_singlescale
set wr_vecnames
dc vdiode -0.9 0 0.005
let idiode = i(vdiode)
wrdata substrate_diode.dat idiode
tran 1p 30n 0 2p
linearize
let vds = v(drain) - v(pgnd_c)
let carrier = v(src)
wrdata substrate.dat vds carrier
.endc
.end
