* input_match: S11 at the IN pad against 50 ohm over 1.92-1.98 GHz, whole stage at rest with no carrier

.include stage.spice

.param vdd=1.8 vdrain=1.35

* 1 V behind 50 ohm at the board side of the IN wire
vsrc src 0 dc 0 ac 1
rsrc src in_b 50

vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 {vdd}

.save v(in_b) v(src)

.control
* Transient operating point off: when Newton, gmin and source stepping all fail, ngspice
* would take the end of a transient as the operating point and run the AC on it without
* a word. With it off, a failed point leaves no AC plot and no data file.
optran 1 1 1 0 1n 0
ac lin 61 1.92g 1.98g
let vin_re = real(v(in_b))
let vin_im = imag(v(in_b))
let vsrc_re = real(v(src))
let vsrc_im = imag(v(src))
set wr_singlescale
set wr_vecnames
wrdata input_match.dat vin_re vin_im vsrc_re vsrc_im
.endc
.end
