v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable of the VDRV domain, on PGND. It reads ENA from pa_enable at one gate input and holds the switch gate low from the taper's first stage.} -400 -400 0 0 0.3 0.3 {}
T {END falls at once with ENA and rises some 100 ns after it, once BIAS has settled and pa_hold is armed again. ENH follows ENA both ways and switches pa_hold's bias.} -400 -370 0 0 0.3 0.3 {}
T {The header MHD cuts the taper and the final inverter, and their decoupling, off VDRV with EN low: at ff_hot the final inverter's pull-up alone leaks about 19 uA.} -400 -340 0 0 0.3 0.3 {}
T {ENA also falls when VDDA goes away, so a VDDA fall holds the switch gate here too, once VDDA is below about half of VDRV.} -400 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=gMPI lab=ENA}
C {lab_pin.sym} 20 -70 0 1 {name=tMPI lab=VDRV}
C {lab_pin.sym} 20 -40 0 1 {name=bMPI lab=VDRV}
C {lab_pin.sym} 20 -10 0 1 {name=sMPI lab=AB}
T {high-Vt: ENA may sit 0.36 V below VDRV, and a standard pfet would conduct there} -20 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=gMNI lab=ENA}
C {lab_pin.sym} 20 10 0 1 {name=tMNI lab=AB}
C {lab_pin.sym} 20 40 0 1 {name=bMNI lab=PGND}
C {lab_pin.sym} 20 70 0 1 {name=sMNI lab=PGND}
T {input pull-down} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPH W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=gMPH lab=AB}
C {lab_pin.sym} 220 -70 0 1 {name=tMPH lab=VDRV}
C {lab_pin.sym} 220 -40 0 1 {name=bMPH lab=VDRV}
C {lab_pin.sym} 220 -10 0 1 {name=sMPH lab=ENH}
T {ENH: pa_hold's enable, its kick capacitor and the header's driver} 180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNH W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=gMNH lab=AB}
C {lab_pin.sym} 220 10 0 1 {name=tMNH lab=ENH}
C {lab_pin.sym} 220 40 0 1 {name=bMNH lab=PGND}
C {lab_pin.sym} 220 70 0 1 {name=sMNH lab=PGND}
T {ENH pull-down} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPY W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=gMPY lab=AB}
C {lab_pin.sym} 420 -70 0 1 {name=tMPY lab=VDRV}
C {lab_pin.sym} 420 -40 0 1 {name=bMPY lab=VDRV}
C {lab_pin.sym} 420 -10 0 1 {name=sMPY lab=YR}
T {charges Y through RY once ENA is high} 380 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNY W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=gMNY lab=AB}
C {lab_pin.sym} 420 10 0 1 {name=tMNY lab=Y}
C {lab_pin.sym} 420 40 0 1 {name=bMNY lab=PGND}
C {lab_pin.sym} 420 70 0 1 {name=sMNY lab=PGND}
T {discharges Y at once when ENA falls, so END falls with it} 380 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -60 0 0 {name=RY L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -90 0 1 {name=pRY lab=YR}
C {lab_pin.sym} 600 -30 0 1 {name=mRY lab=Y}
C {lab_pin.sym} 580 -60 0 0 {name=bRY lab=PGND}
T {about 107 kohm: with CY a 130 ns time constant, END rises about 90 ns after ENA} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CY model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=tCY lab=Y}
C {lab_pin.sym} 800 30 0 1 {name=uCY lab=PGND}
T {about 1.25 pF MIM} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=gMP3 lab=Y}
C {lab_pin.sym} 1020 -70 0 1 {name=tMP3 lab=VDRV}
C {lab_pin.sym} 1020 -40 0 1 {name=bMP3 lab=VDRV}
C {lab_pin.sym} 1020 -10 0 1 {name=sMP3 lab=YB}
T {reads the slow rise of Y} 980 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=gMN3 lab=Y}
C {lab_pin.sym} 1020 10 0 1 {name=tMN3 lab=YB}
C {lab_pin.sym} 1020 40 0 1 {name=bMN3 lab=PGND}
C {lab_pin.sym} 1020 70 0 1 {name=sMN3 lab=PGND}
T {second half of that inverter} 980 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -40 0 0 {name=gMP4 lab=YB}
C {lab_pin.sym} 1220 -70 0 1 {name=tMP4 lab=VDRV}
C {lab_pin.sym} 1220 -40 0 1 {name=bMP4 lab=VDRV}
C {lab_pin.sym} 1220 -10 0 1 {name=sMP4 lab=END}
T {END drives the taper's first stage, about 60 fF of gate} 1180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=gMN4 lab=YB}
C {lab_pin.sym} 1220 10 0 1 {name=tMN4 lab=END}
C {lab_pin.sym} 1220 40 0 1 {name=bMN4 lab=PGND}
C {lab_pin.sym} 1220 70 0 1 {name=sMN4 lab=PGND}
T {END pull-down} 1180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -40 0 0 {name=MPG W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -40 0 0 {name=gMPG lab=ENH}
C {lab_pin.sym} 1420 -70 0 1 {name=tMPG lab=VDRV}
C {lab_pin.sym} 1420 -40 0 1 {name=bMPG lab=VDRV}
C {lab_pin.sym} 1420 -10 0 1 {name=sMPG lab=HGD}
T {drives the header's gate through RH} 1380 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MNG W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 40 0 0 {name=gMNG lab=ENH}
C {lab_pin.sym} 1420 10 0 1 {name=tMNG lab=HGD}
C {lab_pin.sym} 1420 40 0 1 {name=bMNG lab=PGND}
C {lab_pin.sym} 1420 70 0 1 {name=sMNG lab=PGND}
T {pulls the header's gate down through RH when ENH rises} 1380 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -60 0 0 {name=RH L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -90 0 1 {name=pRH lab=HGD}
C {lab_pin.sym} 1600 -30 0 1 {name=mRH lab=HG}
C {lab_pin.sym} 1580 -60 0 0 {name=bRH lab=PGND}
T {about 5.4 kohm against the header's 9 pF of gate: VDRVG comes up over some 30 ns, not as a step from the wire} 1620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -40 0 0 {name=MHD W=6000 L=0.15 nf=1200 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 -40 0 0 {name=gMHD lab=HG}
C {lab_pin.sym} 1820 -70 0 1 {name=tMHD lab=VDRV}
C {lab_pin.sym} 1820 -40 0 1 {name=bMHD lab=VDRV}
C {lab_pin.sym} 1820 -10 0 1 {name=sMHD lab=VDRVG}
T {6 mm of high-Vt pfet: about 0.9 ohm at ss_cold, 15 mV of the driver's 16 mA mean (4 mm cost 0.03 dB at ss, 85 C), and 5.6 pA/um off at ff_hot against the standard pfet's 44 nA/um} 1780 10 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ENA}
C {opin.sym} -400 -80 0 0 {name=p2 lab=END}
C {opin.sym} -400 -60 0 0 {name=p3 lab=ENH}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=VDRV}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=VDRVG}
C {iopin.sym} -400 0 0 0 {name=p6 lab=PGND}
