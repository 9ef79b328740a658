v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two inverters, so OUT rests at AGND with no carrier instead of near mid-rail, and the taper reads it as a low at any VDRV.} -1400 -240 0 0 0.3 0.3 {}
T {IN is the high side of the input step-up: the kit's 5.8 nH spiral in pa_top feeds it from the pad, and RT with CX makes it a 50 ohm match.} -1400 -180 0 0 0.3 0.3 {}
T {GIN rests below the first inverter's trip by the offset that the replica builds in.} -1400 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} -1000 0 0 0 {name=RT W=10 L=36.2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -1000 -30 0 1 {name=pRT lab=IN}
C {lab_pin.sym} -1000 30 0 1 {name=mRT lab=AGND}
T {174 ohm termination on AGND: the carrier at IN is 1.8 times that at a 50 ohm pad} -980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 0 0 0 {name=CX model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} -850 -30 0 1 {name=tCX lab=IN}
C {lab_pin.sym} -850 30 0 1 {name=uCX lab=AGND}
T {0.67 pF: with the spiral and RT, a 50 ohm match at the pad} -830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 0 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -30 0 1 {name=tCC lab=GIN}
C {lab_pin.sym} -700 30 0 1 {name=uCC lab=IN}
T {1 pF: 82 ohm at f0 against about 90 fF of gate} -680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -400 0 0 0 {name=RB L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 1 {name=pRB lab=BIAS}
C {lab_pin.sym} -400 30 0 1 {name=mRB lab=GIN}
C {lab_pin.sym} -420 0 0 0 {name=bRB lab=AGND}
T {about 560 ohm: with CC a 0.6 ns lag, so GIN follows BIAS down a fast VDDA fall and the input inverter flips less} -380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -40 0 0 {name=MP1 W=36 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MN1 W=18 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -40 0 0 {name=a1 lab=GIN}
C {lab_pin.sym} 80 40 0 0 {name=b1 lab=GIN}
C {lab_pin.sym} 120 -10 0 1 {name=c1 lab=MID}
C {lab_pin.sym} 120 10 0 1 {name=d1 lab=MID}
C {lab_pin.sym} 120 -70 0 1 {name=e1 lab=VDDA}
C {lab_pin.sym} 120 -40 0 1 {name=f1 lab=VDDA}
C {lab_pin.sym} 120 40 0 1 {name=g1 lab=AGND}
C {lab_pin.sym} 120 70 0 1 {name=h1 lab=FOOT}
T {Wn/Wp 18/36, MN1 in 4.5 um fingers two to an island so that MID has half the drain, MP1 in 6 um fingers; the same as the replica: enough gain at f0 that the edges move little with the termination's spread, and a 2.2 mV offset sigma} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 0 0 {name=MP2 W=8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=a2 lab=MID}
C {lab_pin.sym} 680 40 0 0 {name=b2 lab=MID}
C {lab_pin.sym} 720 -10 0 1 {name=c2 lab=OUT}
C {lab_pin.sym} 720 10 0 1 {name=d2 lab=OUT}
C {lab_pin.sym} 720 -70 0 1 {name=e2 lab=VDDA}
C {lab_pin.sym} 720 -40 0 1 {name=f2 lab=VDDA}
C {lab_pin.sym} 720 40 0 1 {name=g2 lab=AGND}
C {lab_pin.sym} 720 70 0 1 {name=h2 lab=AGND}
T {Wn/Wp 4/8: light load, so the first inverter swings near rail to rail with the termination at its low end} 740 80 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -100 0 0 {name=p1 lab=IN}
C {ipin.sym} -1400 -80 0 0 {name=p2 lab=BIAS}
C {opin.sym} -1360 -60 0 0 {name=p3 lab=OUT}
C {iopin.sym} -1400 -40 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -1400 -20 0 0 {name=p5 lab=AGND}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=MNF W=144 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 240 0 0 {name=gMNF lab=EN}
C {lab_pin.sym} 120 210 0 1 {name=tMNF lab=FOOT}
C {lab_pin.sym} 120 240 0 1 {name=bMNF lab=AGND}
C {lab_pin.sym} 120 270 0 1 {name=sMNF lab=AGND}
T {footer, the same as the replica's MNFR: off with EN low} 80 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=gMPU lab=EN}
C {lab_pin.sym} 420 -270 0 1 {name=tMPU lab=VDDA}
C {lab_pin.sym} 420 -240 0 1 {name=bMPU lab=VDDA}
C {lab_pin.sym} 420 -210 0 1 {name=sMPU lab=MID}
T {holds MID high with EN low, so OUT rests at AGND whatever the carrier does at GIN} 380 -190 0 0 0.2 0.2 {}
T {EN low: the footer cuts the first inverter, MPU holds MID high and the second inverter holds OUT at AGND with no current.} -1400 -270 0 0 0.3 0.3 {}
C {ipin.sym} -1400 0 0 0 {name=p6 lab=EN}
T {The bias replica (MPR, MNR, MNFR, RX, RD, CU, CR and MRD) sits in this cell because it must be drawn as one matched pair with the first inverter. Their trip points then differ only by mismatch, which eats into the offset.} -1400 -330 0 0 0.3 0.3 {}
T {Replica of the first input inverter with input tied to output. A small current drawn from BIAS through RX sets BIAS below the replica's trip.} -200 400 0 0 0.3 0.3 {}
T {The offset is 27 to 31 mV over the corners, about 12 sigma of replica-to-input mismatch.} -200 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPR W=36 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MNR W=18 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=ar lab=REP}
C {lab_pin.sym} -20 740 0 0 {name=br lab=REP}
C {lab_pin.sym} 20 690 0 1 {name=cr lab=REP}
C {lab_pin.sym} 20 710 0 1 {name=dr lab=REP}
C {lab_pin.sym} 20 630 0 1 {name=er lab=VDDA}
C {lab_pin.sym} 20 660 0 1 {name=fr lab=VDDA}
C {lab_pin.sym} 20 740 0 1 {name=gr lab=AGND}
C {lab_pin.sym} 20 770 0 1 {name=hr lab=RFOOT}
T {same size and fingers as MP1/MN1, so the trips track over corners} -20 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 540 0 0 {name=RX L=10 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 510 0 1 {name=pRX lab=REP}
C {lab_pin.sym} 300 570 0 1 {name=mRX lab=BIAS}
C {lab_pin.sym} 280 540 0 0 {name=bRX lab=AGND}
T {about 2.6 kohm, above the replica's 1/gm except at ss cold, so the offset moves little over the corners} 320 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 540 0 0 {name=RD L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 510 0 1 {name=pRD lab=BIAS}
C {lab_pin.sym} 900 570 0 1 {name=mRD lab=RDF}
C {lab_pin.sym} 880 540 0 0 {name=bRD lab=AGND}
T {about 86 kohm: about 9 uA, so RX drops 25 mV} 920 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 860 0 0 {name=CU model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 830 0 1 {name=tCU lab=VDDA}
C {lab_pin.sym} 300 890 0 1 {name=uCU lab=BIAS}
T {1 pF to VDDA. With CR and CC through RB on the AGND side, BIAS follows about 0.4 of a VDDA ramp, a little under the 0.47 of the trip, so a rising VDDA holds GIN on the switch-off side} 320 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 860 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 830 0 1 {name=tCR lab=REP}
C {lab_pin.sym} 900 890 0 1 {name=uCR lab=AGND}
T {0.5 pF: the dominant pole of the replica loop, about 1.5 GHz unity gain at tt, far below the replica's gate-drain zero} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MNFR W=144 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 940 0 0 {name=gMNFR lab=EN}
C {lab_pin.sym} 20 910 0 1 {name=tMNFR lab=RFOOT}
C {lab_pin.sym} 20 940 0 1 {name=bMNFR lab=AGND}
C {lab_pin.sym} 20 970 0 1 {name=sMNFR lab=AGND}
T {footer, the same as the input inverter's MNF, so the trips still track: off with EN low. 144 um, about 12 ohm at ss_cold: 72 um cost 0.03 dB at ss, 85 C} -20 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=MRD W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 460 0 0 {name=gMRD lab=EN}
C {lab_pin.sym} 920 430 0 1 {name=tMRD lab=RDF}
C {lab_pin.sym} 920 460 0 1 {name=bMRD lab=AGND}
C {lab_pin.sym} 920 490 0 1 {name=sMRD lab=AGND}
T {opens the divider with EN low, which would draw 20 uA; about 1 kohm in 86} 880 510 0 0 0.2 0.2 {}
T {EN low: REP and BIAS float up towards VDDA and nothing flows.} -200 460 0 0 0.3 0.3 {}
