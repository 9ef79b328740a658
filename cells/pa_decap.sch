v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each rail has an undamped local part and a larger damped bulk, which keeps its resonance with the 1 nH wire below 1.1 GHz.} -100 -260 0 0 0.3 0.3 {}
T {Local MOS parts are in 1 um fingers. A 4 um finger's channel puts about 1.2 ohm in series with 33 pF at ss_cold, which the model leaves out.} -100 -230 0 0 0.3 0.3 {}
T {Long fingers sit only behind the damping resistors, where their channel adds 0.5-1 ohm in silicon.} -100 -200 0 0 0.3 0.3 {}
T {VDRAIN is MIM, so it keeps its value at a 0.3 V envelope.} -100 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDRV1 W=4000 L=1 nf=800 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=gMDRV1 lab=VDRV}
C {lab_pin.sym} 20 -30 0 1 {name=dMDRV1 lab=PGND}
C {lab_pin.sym} 20 0 0 1 {name=bMDRV1 lab=PGND}
C {lab_pin.sym} 20 30 0 1 {name=sMDRV1 lab=PGND}
T {VDRV local, 33 pF: the driver draws 10.7 pC a cycle at tt and 13 pC at ff_hot} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 0 0 0 {name=RDRV W=12 L=0.75 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=pRDRV lab=VDRV}
C {lab_pin.sym} 100 30 0 1 {name=mRDRV lab=drv_damp}
T {3 ohm, plus about 0.5 ohm of MDRV2's channel} 110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDRV2 W=2500 L=4 nf=500 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=gMDRV2 lab=drv_damp}
C {lab_pin.sym} 220 -30 0 1 {name=dMDRV2 lab=PGND}
C {lab_pin.sym} 220 0 0 1 {name=bMDRV2 lab=PGND}
C {lab_pin.sym} 220 30 0 1 {name=sMDRV2 lab=PGND}
T {79 pF damped bulk} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDDA1 W=500 L=1 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=gMDDA1 lab=VDDA}
C {lab_pin.sym} 20 170 0 1 {name=dMDDA1 lab=AGND}
C {lab_pin.sym} 20 200 0 1 {name=bMDDA1 lab=AGND}
C {lab_pin.sym} 20 230 0 1 {name=sMDDA1 lab=AGND}
T {VDDA local, 4 pF} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 200 0 0 {name=RDDA W=12 L=0.75 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 1 {name=pRDDA lab=VDDA}
C {lab_pin.sym} 100 230 0 1 {name=mRDDA lab=dda_damp}
T {3 ohm, plus about 1 ohm of MDDA2's channel} 110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MDDA2 W=1100 L=4 nf=220 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=gMDDA2 lab=dda_damp}
C {lab_pin.sym} 220 170 0 1 {name=dMDDA2 lab=AGND}
C {lab_pin.sym} 220 200 0 1 {name=bMDDA2 lab=AGND}
C {lab_pin.sym} 220 230 0 1 {name=sMDDA2 lab=AGND}
T {35 pF damped bulk} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CDRN1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=tCDRN1 lab=VDRAIN}
C {lab_pin.sym} 0 430 0 1 {name=uCDRN1 lab=PGND}
T {VDRAIN local, 9 pF} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 100 400 0 0 {name=RDRN W=12 L=1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 1 {name=pRDRN lab=VDRAIN}
C {lab_pin.sym} 100 430 0 1 {name=mRDRN lab=drn_damp}
T {4 ohm} 110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CDRN2 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=tCDRN2 lab=drn_damp}
C {lab_pin.sym} 200 430 0 1 {name=uCDRN2 lab=PGND}
T {20 pF damped bulk} 240 450 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDRV}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VDRAIN}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=PGND}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=AGND}
