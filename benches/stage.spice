* stage: pa_top in its package, with the lumped network and the 50 ohm port

.include ../netlist/pa_top.spice
.include ../netlist/package.spice
.include ../netlist/network.spice

xpkg in_b in_c out_c out_b vdrain_b vdrain_c vdrv_b vdrv_c vdda_b vdda_c agnd_c pgnd_c 0 package
xdut in_c drain vdrain_c vdrv_c vdda_c pgnd_c agnd_c pa_top
xnet vdrain_c drain out_c pgnd_c network
rload out_b 0 50
