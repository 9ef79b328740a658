* stage: pa_top on the board

.include ../netlist/pa_top.spice
.include board.spice

xdut in_c drain vdrain_c vdrv_c vdda_c pgnd_c agnd_c en_c pa_top
