* enable_cell: pa_enable alone, ENF's and ENA's delays behind EN's edges

.param vdd=1.8
.param t_on=5n t_off=55n t_edge=1n

* EN at the VDDA level with 1 ns edges, as the stage's enable benches drive it
vvdda vdda 0 {vdd}
ven en 0 pwl(0 0 {t_on} 0 {t_on+t_edge} {vdd} {t_off} {vdd} {t_off+t_edge} 0)
xdut en ena enf vdda 0 pa_enable

* loads: ENA reads one gate input of pa_enable_drv over its wire, and ENF
* drives the footers, the divider's switch and the input stage's pull-up
cena ena 0 15f
cenf enf 0 410f

.save v(en) v(ena) v(enf)
.tran 5p 100n

* ENF's fall sets how long the bias outlives the switch gate's hold
.meas tran enf_fall TRIG v(en) VAL={vdd/2} FALL=1 TARG v(enf) VAL={vdd/2} FALL=1
.meas tran enf_rise TRIG v(en) VAL={vdd/2} RISE=1 TARG v(enf) VAL={vdd/2} RISE=1
.meas tran ena_fall TRIG v(en) VAL={vdd/2} FALL=1 TARG v(ena) VAL={vdd/2} FALL=1
.meas tran ena_rise TRIG v(en) VAL={vdd/2} RISE=1 TARG v(ena) VAL={vdd/2} RISE=1
.meas tran enf_fall_ns param='enf_fall*1e9'
.meas tran enf_rise_ns param='enf_rise*1e9'
.meas tran ena_fall_ns param='ena_fall*1e9'
.meas tran ena_rise_ns param='ena_rise*1e9'
.end
