v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {final inverter, skewed to its pull-down} -120 -160 0 0 0.3 0.3 {}
T {class-E switch} 260 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPF W=600 L=0.15 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {600 um pull-up: the gate tank speeds the rise, and at 500 um Pout at ss, 85 C fell by 0.3 dB} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MNF W=440 L=0.15 nf=88 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
T {low-Vt, so it falls as fast as about 560 um of nfet_01v8 from less DRV load, and still under 60 ps at ss, 85 C with the core's resistance} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MSW W=1200 L=0.5 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
T {1.2 mm in 7.5 um fingers: drawn, its drain junction, gate-drain and wiring C come to about 0.63 pF, the shunt C of the network} 360 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=VDRV}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=VDRV}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=DRV}
C {lab_pin.sym} 20 -10 0 1 {name=l4 lab=GATE}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=DRV}
C {lab_pin.sym} 20 40 0 1 {name=l7 lab=PGND}
C {lab_pin.sym} 20 70 0 1 {name=l8 lab=PGND}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=DRAIN}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=PGND}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=PGND}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=DRV}
C {opin.sym} -160 -100 0 0 {name=p2 lab=GATE}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=DRAIN}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=VDRV}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=PGND}
