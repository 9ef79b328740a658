* package: bond wires and pads of pa_top

.subckt package in_b in_c out_c out_b vdrain_b vdrain_c vdrv_b vdrv_c vdda_b vdda_c agnd_c pgnd_c board en_b en_c

* signal and supply pins: 1 nH, 50 mohm, 170 fF pad to the substrate (PGND)
lin in_b in_w 1n
rin in_w in_c 50m
cin in_c pgnd_c 170f

lout out_c out_w 1n
rout out_w out_b 50m
cout out_c pgnd_c 170f

ldrn vdrain_b drn_w 1n
rdrn drn_w vdrain_c 50m
cdrn vdrain_c pgnd_c 170f

ldrv vdrv_b drv_w 1n
rdrv drv_w vdrv_c 50m
cdrv vdrv_c pgnd_c 170f

ldda vdda_b dda_w 1n
rdda dda_w vdda_c 50m
cdda vdda_c pgnd_c 170f

* EN, a logic input, on a wire and pad like the others
len en_b en_w 1n
ren en_w en_c 50m
cen en_c pgnd_c 170f

* AGND: own wire, beside the first PGND wire in the ground row
lag board ag_w 1n
rag ag_w agnd_c 50m
cag agnd_c pgnd_c 170f
kag lag lg1 0.3

* PGND: eight wires, K 0.3 between neighbours and 0.2 beyond
lg1 board g1 1n
lg2 board g2 1n
lg3 board g3 1n
lg4 board g4 1n
lg5 board g5 1n
lg6 board g6 1n
lg7 board g7 1n
lg8 board g8 1n
rg1 g1 pgnd_c 50m
rg2 g2 pgnd_c 50m
rg3 g3 pgnd_c 50m
rg4 g4 pgnd_c 50m
rg5 g5 pgnd_c 50m
rg6 g6 pgnd_c 50m
rg7 g7 pgnd_c 50m
rg8 g8 pgnd_c 50m
k12 lg1 lg2 0.3
k23 lg2 lg3 0.3
k34 lg3 lg4 0.3
k45 lg4 lg5 0.3
k56 lg5 lg6 0.3
k67 lg6 lg7 0.3
k78 lg7 lg8 0.3
k13 lg1 lg3 0.2
k14 lg1 lg4 0.2
k15 lg1 lg5 0.2
k16 lg1 lg6 0.2
k17 lg1 lg7 0.2
k18 lg1 lg8 0.2
k24 lg2 lg4 0.2
k25 lg2 lg5 0.2
k26 lg2 lg6 0.2
k27 lg2 lg7 0.2
k28 lg2 lg8 0.2
k35 lg3 lg5 0.2
k36 lg3 lg6 0.2
k37 lg3 lg7 0.2
k38 lg3 lg8 0.2
k46 lg4 lg6 0.2
k47 lg4 lg7 0.2
k48 lg4 lg8 0.2
k57 lg5 lg7 0.2
k58 lg5 lg8 0.2
k68 lg6 lg8 0.2
.ends package
