v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five stages, an odd count, so the switch gate rests low while VDDA is off.} -100 -200 0 0 0.3 0.3 {}
T {The first stage is small, so the input inverter swings nearly rail to rail at f0 even at ss, -40 C.} -100 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MP1 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 W=8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=a1 lab=IN}
C {lab_pin.sym} -20 40 0 0 {name=b1 lab=IN}
C {lab_pin.sym} 20 -10 0 1 {name=c1 lab=N1}
C {lab_pin.sym} 20 10 0 1 {name=d1 lab=N1}
C {lab_pin.sym} 20 -70 0 1 {name=e1 lab=VDRV}
C {lab_pin.sym} 20 -40 0 1 {name=f1 lab=VDRV}
C {lab_pin.sym} 20 40 0 1 {name=g1 lab=PGND}
C {lab_pin.sym} 20 70 0 1 {name=h1 lab=N1S}
T {light load on the input inverter. MN1 is skewed strong, which lengthens the gate's high time to about 55% at ss: the network was tuned with excess reactance and gives 0.4 dB more there} -20 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MP2 W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN2 W=8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=a2 lab=N1}
C {lab_pin.sym} 180 40 0 0 {name=b2 lab=N1}
C {lab_pin.sym} 220 -10 0 1 {name=c2 lab=N2}
C {lab_pin.sym} 220 10 0 1 {name=d2 lab=N2}
C {lab_pin.sym} 220 -70 0 1 {name=e2 lab=VDRV}
C {lab_pin.sym} 220 -40 0 1 {name=f2 lab=VDRV}
C {lab_pin.sym} 220 40 0 1 {name=g2 lab=PGND}
C {lab_pin.sym} 220 70 0 1 {name=h2 lab=PGND}
T {fan-out 2.7} 180 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MP3 W=44 L=0.15 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MN3 W=22 L=0.15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=a3 lab=N2}
C {lab_pin.sym} 380 40 0 0 {name=b3 lab=N2}
C {lab_pin.sym} 420 -10 0 1 {name=c3 lab=N3}
C {lab_pin.sym} 420 10 0 1 {name=d3 lab=N3}
C {lab_pin.sym} 420 -70 0 1 {name=e3 lab=VDRV}
C {lab_pin.sym} 420 -40 0 1 {name=f3 lab=VDRV}
C {lab_pin.sym} 420 40 0 1 {name=g3 lab=PGND}
C {lab_pin.sym} 420 70 0 1 {name=h3 lab=PGND}
T {fan-out 2.7} 380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MP4 W=120 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MN4 W=60 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=a4 lab=N3}
C {lab_pin.sym} 580 40 0 0 {name=b4 lab=N3}
C {lab_pin.sym} 620 -10 0 1 {name=c4 lab=N4}
C {lab_pin.sym} 620 10 0 1 {name=d4 lab=N4}
C {lab_pin.sym} 620 -70 0 1 {name=e4 lab=VDRV}
C {lab_pin.sym} 620 -40 0 1 {name=f4 lab=VDRV}
C {lab_pin.sym} 620 40 0 1 {name=g4 lab=PGND}
C {lab_pin.sym} 620 70 0 1 {name=h4 lab=PGND}
T {fan-out 2.5} 580 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MP5 W=300 L=0.15 nf=60 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MN5 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -40 0 0 {name=a5 lab=N4}
C {lab_pin.sym} 780 40 0 0 {name=b5 lab=N4}
C {lab_pin.sym} 820 -10 0 1 {name=c5 lab=OUT}
C {lab_pin.sym} 820 10 0 1 {name=d5 lab=OUT}
C {lab_pin.sym} 820 -70 0 1 {name=e5 lab=VDRV}
C {lab_pin.sym} 820 -40 0 1 {name=f5 lab=VDRV}
C {lab_pin.sym} 820 40 0 1 {name=g5 lab=PGND}
C {lab_pin.sym} 820 70 0 1 {name=h5 lab=PGND}
T {fan-out 2.4 into the final inverter; its rise is the switch gate fall} 780 100 0 0 0.2 0.2 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=IN}
C {opin.sym} -160 -100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNE W=96 L=0.15 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=gMNE lab=EN}
C {lab_pin.sym} 20 210 0 1 {name=tMNE lab=N1S}
C {lab_pin.sym} 20 240 0 1 {name=bMNE lab=PGND}
C {lab_pin.sym} 20 270 0 1 {name=sMNE lab=PGND}
T {with MNE and MPE the first stage is a NAND: END low forces N1 high and so the switch gate low. 96 um, twelve times MN1, so the skew and the duty move little: 24 um cost 0.05 dB at ss, 85 C} -20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 240 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 240 0 0 {name=gMPE lab=EN}
C {lab_pin.sym} -180 210 0 1 {name=tMPE lab=VDRV}
C {lab_pin.sym} -180 240 0 1 {name=bMPE lab=VDRV}
C {lab_pin.sym} -180 270 0 1 {name=sMPE lab=N1}
T {pulls N1 high with END low; 1 um adds little to N1} -220 290 0 0 0.2 0.2 {}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=EN}
