* board: the package, the lumped network, the 50 ohm port and EN around the stage as xdut

.include ../netlist/package.spice
.include ../netlist/network.spice

xpkg in_b in_c out_c out_b vdrain_b vdrain_c vdrv_b vdrv_c vdda_b vdda_c agnd_c pgnd_c 0 en_b en_c package

* EN at the VDDA level: high from the start unless a bench moves it. It rises at en_on,
* falls at en_off and rises again at en_on2, each edge in en_edge.
.param en_on=-1 en_off=1 en_on2=1 en_edge=1n
ben en_b 0 v = {vdd}*min(max((time-en_on)/en_edge,0),1)*min(max((en_off-time)/en_edge,0),1)
+ + {vdd}*min(max((time-en_on2)/en_edge,0),1)
xnet vdrain_c drain out_c pgnd_c network
rload out_b 0 50
