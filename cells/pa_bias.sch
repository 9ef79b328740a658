v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica of the first input inverter with input tied to output. A small current drawn from BIAS through RX sets BIAS below the replica's trip.} -200 -300 0 0 0.3 0.3 {}
T {The offset is 27 to 31 mV over the corners, about 12 sigma of replica-to-input mismatch.} -200 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MP1 W=36 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 W=18 L=0.15 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=a1 lab=REP}
C {lab_pin.sym} -20 40 0 0 {name=b1 lab=REP}
C {lab_pin.sym} 20 -10 0 1 {name=c1 lab=REP}
C {lab_pin.sym} 20 10 0 1 {name=d1 lab=REP}
C {lab_pin.sym} 20 -70 0 1 {name=e1 lab=VDDA}
C {lab_pin.sym} 20 -40 0 1 {name=f1 lab=VDDA}
C {lab_pin.sym} 20 40 0 1 {name=g1 lab=AGND}
C {lab_pin.sym} 20 70 0 1 {name=h1 lab=FOOT}
T {same size and fingers as MP1/MN1 in pa_input, so the trips track over corners} -20 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -160 0 0 {name=RX L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -190 0 1 {name=pRX lab=REP}
C {lab_pin.sym} 300 -130 0 1 {name=mRX lab=BIAS}
C {lab_pin.sym} 280 -160 0 0 {name=bRX lab=AGND}
T {about 2.6 kohm, above the replica's 1/gm except at ss cold, so the offset moves little over the corners} 320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -160 0 0 {name=RD L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -190 0 1 {name=pRD lab=BIAS}
C {lab_pin.sym} 900 -130 0 1 {name=mRD lab=RDF}
C {lab_pin.sym} 880 -160 0 0 {name=bRD lab=AGND}
T {about 86 kohm: about 9 uA, so RX drops 25 mV} 920 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=CU model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=tCU lab=VDDA}
C {lab_pin.sym} 300 190 0 1 {name=uCU lab=BIAS}
T {1 pF to VDDA. With CR and CC through RB on the AGND side, BIAS follows about 0.4 of a VDDA ramp, a little under the 0.47 of the trip, so a rising VDDA holds GIN on the switch-off side} 320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 160 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=tCR lab=REP}
C {lab_pin.sym} 900 190 0 1 {name=uCR lab=AGND}
T {0.5 pF: the dominant pole of the replica loop, about 1.5 GHz unity gain at tt, far below the replica's gate-drain zero} 920 200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=BIAS}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=AGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNF W=144 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=gMNF lab=EN}
C {lab_pin.sym} 20 210 0 1 {name=tMNF lab=FOOT}
C {lab_pin.sym} 20 240 0 1 {name=bMNF lab=AGND}
C {lab_pin.sym} 20 270 0 1 {name=sMNF lab=AGND}
T {footer, the same as the input inverter's, so the trips still track: off with EN low. 144 um, about 12 ohm at ss_cold: 72 um cost 0.03 dB at ss, 85 C} -20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MRD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -240 0 0 {name=gMRD lab=EN}
C {lab_pin.sym} 920 -270 0 1 {name=tMRD lab=RDF}
C {lab_pin.sym} 920 -240 0 1 {name=bMRD lab=AGND}
C {lab_pin.sym} 920 -210 0 1 {name=sMRD lab=AGND}
T {opens the divider with EN low, which would draw 20 uA; about 1 kohm in 86} 880 -190 0 0 0.2 0.2 {}
T {EN low: REP and BIAS float up towards VDDA and nothing flows.} -200 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=EN}
