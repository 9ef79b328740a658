* header: pa_enable_drv alone, the header's drop at 20 mA with ENA high, and END's delay behind ENA's rise

.param vdd=1.8
.param t_on=5n t_edge=1n t_load=320n t_stop=350n

* ENA from pa_enable at the VDDA level, here the same as VDRV
vvdrv vdrv 0 {vdd}
vena ena 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {vdd})
xdut ena end enh vdrv vdrvg 0 pa_enable_drv

* loads: END drives the taper's first stage, ENH pa_hold's input inverter
* and its 6 x 6 um kick capacitor, each over its wire; VDRVG carries
* pa_decap's 33 pF
cend end 0 70f
cenh enh 0 100f
cvdrvg vdrvg 0 33p

* the leakage of the header's load, about 18 uA, which also gives VDRVG a
* DC path while the header is off, so that the operating point converges
rleak vdrvg 0 100k

* the taper and the final inverter as a 20 mA DC load, on once the header's gate
* has settled through RH, some six of its 50 ns time constants after ENA
iload vdrvg 0 pwl(0 0 {t_load} 0 {t_load+10n} 20m)

.save v(ena) v(end) v(enh) v(vdrv) v(vdrvg)
.tran 0.1n {t_stop}

.meas tran end_rise TRIG v(ena) VAL={vdd/2} RISE=1 TARG v(end) VAL={vdd/2} RISE=1
.meas tran enh_rise TRIG v(ena) VAL={vdd/2} RISE=1 TARG v(enh) VAL={vdd/2} RISE=1
.meas tran drop AVG par('v(vdrv)-v(vdrvg)') FROM={t_stop-20n} TO={t_stop}
.meas tran end_rise_ns param='end_rise*1e9'
.meas tran enh_rise_ns param='enh_rise*1e9'
.meas tran drop_mv param='drop*1e3'
.end
