* pa_top: class-E driver stage, the six leaf cells and the wires between them

.subckt pa_top IN DRAIN VDRAIN VDRV VDDA PGND AGND
xinput IN bias inv VDDA AGND pa_input
xbias bias VDDA AGND pa_bias
xtaper inv drv VDRV PGND pa_taper
xcore drv gate DRAIN VDRV PGND pa_core
xdecap VDRV VDDA VDRAIN PGND AGND pa_decap
xhold inv VDDA VDRV PGND pa_hold

* estimated wire loads of the nets outside the drawn core (drv: the taper side only)
cw_inv inv PGND 10f
cw_bias bias AGND 5f
cw_drv drv PGND 120f
.ends pa_top
