v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable of the VDDA domain, on AGND. EN is a 1.8 V CMOS input at the VDDA level, high for on.} -400 -400 0 0 0.3 0.3 {}
T {ENA follows EN at once and is read only at a gate input of pa_enable_drv, the VDRV domain's part, which holds the switch gate low.} -400 -370 0 0 0.3 0.3 {}
T {ENF turns the bias and the input stage on at once, and off some 4 ns after EN falls, so the switch gate is held before the bias goes down.} -400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=gMPI lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=tMPI lab=VDDA}
C {lab_pin.sym} 20 -40 0 1 {name=bMPI lab=VDDA}
C {lab_pin.sym} 20 -10 0 1 {name=sMPI lab=ENB}
T {input inverter, minimum: it drives only gates} -20 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=gMNI lab=EN}
C {lab_pin.sym} 20 10 0 1 {name=tMNI lab=ENB}
C {lab_pin.sym} 20 40 0 1 {name=bMNI lab=AGND}
C {lab_pin.sym} 20 70 0 1 {name=sMNI lab=AGND}
T {input inverter pull-down} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=gMPA lab=ENB}
C {lab_pin.sym} 220 -70 0 1 {name=tMPA lab=VDDA}
C {lab_pin.sym} 220 -40 0 1 {name=bMPA lab=VDDA}
C {lab_pin.sym} 220 -10 0 1 {name=sMPA lab=ENA}
T {ENA: one gate input in the VDRV domain and its wire} 180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=gMNA lab=ENB}
C {lab_pin.sym} 220 10 0 1 {name=tMNA lab=ENA}
C {lab_pin.sym} 220 40 0 1 {name=bMNA lab=AGND}
C {lab_pin.sym} 220 70 0 1 {name=sMNA lab=AGND}
T {ENA pull-down} 180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MPX W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=gMPX lab=ENB}
C {lab_pin.sym} 420 -70 0 1 {name=tMPX lab=VDDA}
C {lab_pin.sym} 420 -40 0 1 {name=bMPX lab=VDDA}
C {lab_pin.sym} 420 -10 0 1 {name=sMPX lab=X}
T {charges X at once when EN rises, so ENF rises with it} 380 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MNX W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 40 0 0 {name=gMNX lab=ENB}
C {lab_pin.sym} 420 10 0 1 {name=tMNX lab=XR}
C {lab_pin.sym} 420 40 0 1 {name=bMNX lab=AGND}
C {lab_pin.sym} 420 70 0 1 {name=sMNX lab=AGND}
T {discharges X through RX when EN falls} 380 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RX L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=pRX lab=X}
C {lab_pin.sym} 600 30 0 1 {name=mRX lab=XR}
C {lab_pin.sym} 580 0 0 0 {name=bRX lab=AGND}
T {about 43 kohm: with CX a 5.5 ns time constant, so ENF falls about 4 ns after EN} 620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CX model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=tCX lab=X}
C {lab_pin.sym} 800 30 0 1 {name=uCX lab=AGND}
T {about 0.13 pF MIM} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=gMP3 lab=X}
C {lab_pin.sym} 1020 -70 0 1 {name=tMP3 lab=VDDA}
C {lab_pin.sym} 1020 -40 0 1 {name=bMP3 lab=VDDA}
C {lab_pin.sym} 1020 -10 0 1 {name=sMP3 lab=XB}
T {reads the slow fall of X} 980 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 40 0 0 {name=gMN3 lab=X}
C {lab_pin.sym} 1020 10 0 1 {name=tMN3 lab=XB}
C {lab_pin.sym} 1020 40 0 1 {name=bMN3 lab=AGND}
C {lab_pin.sym} 1020 70 0 1 {name=sMN3 lab=AGND}
T {second half of that inverter} 980 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -40 0 0 {name=gMP4 lab=XB}
C {lab_pin.sym} 1220 -70 0 1 {name=tMP4 lab=VDDA}
C {lab_pin.sym} 1220 -40 0 1 {name=bMP4 lab=VDDA}
C {lab_pin.sym} 1220 -10 0 1 {name=sMP4 lab=ENF}
T {ENF drives the two matched footers, the divider's switch and the pull-up of the input stage, about 0.4 pF of gate} 1180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=gMN4 lab=XB}
C {lab_pin.sym} 1220 10 0 1 {name=tMN4 lab=ENF}
C {lab_pin.sym} 1220 40 0 1 {name=bMN4 lab=AGND}
C {lab_pin.sym} 1220 70 0 1 {name=sMN4 lab=AGND}
T {ENF pull-down} 1180 90 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p2 lab=ENA}
C {opin.sym} -400 -60 0 0 {name=p3 lab=ENF}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=AGND}
