* loadpull: the whole stage at 1.95 GHz, 0 dBm from 50 ohm, into a 2:1 mismatch at the port

.include ../netlist/pa_top.spice
.include ../netlist/package.spice
.include ../netlist/network.spice

.param vdd=1.8 vdrain=1.35
.param f0=1.95g pin_avail=1m twopi=6.283185307
.param amp={2*sqrt(2*50*pin_avail)}
.param load_phase=180

* the stage as in stage.spice, with the mismatched load in place of the 50 ohm port
xpkg in_b in_c out_c out_b vdrain_b vdrain_c vdrv_b vdrv_c vdda_b vdda_c agnd_c pgnd_c 0 en_b en_c package
xdut in_c drain vdrain_c vdrv_c vdda_c pgnd_c agnd_c en_c pa_top
xnet vdrain_c drain out_c pgnd_c network

* 2:1 load: 100 ohm behind a lossless 50 ohm line, from the port (out_b).
* Gamma against 50 ohm is 1/3 at load_phase degrees, counter-clockwise on the Smith chart:
* 0 is 100 ohm, 90 is 40 + j30 ohm, 180 is 25 ohm and 270 is 40 - j30 ohm.
* A line of length theta at f0 turns Gamma by -2 theta, so theta = 180 - load_phase/2 degrees,
* which keeps the delay above zero at 0 degrees. load_phase runs from 0 to below 360.
.param line_delay={(0.5 - load_phase/720)/f0}
vload out_b port 0
tline port 0 far 0 z0=50 td={line_delay} rel=10 abs=10
rfar far 0 100

* a copy of the load alone behind 50 ohm, for its reflection at f0 from an AC run
vgamma gamma_src 0 dc 0 ac 1
rgamma gamma_src gamma_in 50
tgamma gamma_in 0 gamma_far 0 z0=50 td={line_delay} rel=10 abs=10
rgamma_far gamma_far 0 100

* 50 ohm source, carrier from 1 ns with a 20 ps ramp-in
bsrc src 0 v = {amp}*sin(twopi*f0*(time-1n))*min(max((time-1n)/20p,0),1)
rsrc src in_b 50

* the asked phase as a node, for the measurement's check of the load
vphase phase_w 0 {load_phase}

* board supplies, VDRAIN up once the carrier is present
vvdrain vdrain_b 0 pwl(0 0 2n 0 12n {vdrain})
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}
ven en_b 0 {vdd}

.save v(out_b) i(vload) v(drain) v(pgnd_c) v(phase_w) v(gamma_in) v(gamma_src)

.control
set wr_singlescale
set wr_vecnames

ac lin 3 1.94g 1.96g
let vin_re = real(v(gamma_in))
let vin_im = imag(v(gamma_in))
let vsrc_re = real(v(gamma_src))
let vsrc_im = imag(v(gamma_src))
wrdata loadpull_gamma.dat vin_re vin_im vsrc_re vsrc_im

tran 1p 24n 0 2p
linearize
let vport = v(out_b)
let iport = i(vload)
let vds = v(drain) - v(pgnd_c)
let load_phase = v(phase_w)
wrdata loadpull.dat vport iport vds load_phase
.endc
.end
