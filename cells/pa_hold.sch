v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keeps the switch off while VDDA falls with VDRV up: a fast VDDA fall pulls SENSE below its rest level, MPO's current outgrows MS, and MH pulls net inv to PGND.} -400 -300 0 0 0.3 0.3 {}
T {SENSE rests one pfet drop below VDRV, so the hold looks at how fast VDDA moves and not at where it sits; VDDA may sit anywhere in its range against VDRV.} -400 -270 0 0 0.3 0.3 {}
T {Draws 35 uA from VDRV at tt (7 uA at ss_cold, 74 uA at ff_hot) and nothing from VDDA.} -400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=CD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=tCD lab=SENSE}
C {lab_pin.sym} -300 30 0 1 {name=uCD lab=VDDA}
T {0.5 pF MIM: couples a VDDA fall onto SENSE, about 7x the 70 fF of gate on SENSE} -320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 600 0 0 {name=CK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 570 0 1 {name=tCK lab=KICK}
C {lab_pin.sym} -300 630 0 1 {name=uCK lab=VDDA}
T {75 fF MIM: couples a VDDA rise onto KICK} -320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKL1 W=0.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=gmkl1 lab=VDRV}
C {lab_pin.sym} 20 570 0 1 {name=dmkl1 lab=KICK}
C {lab_pin.sym} 20 630 0 1 {name=smkl1 lab=KICK_LEAK}
C {lab_pin.sym} 20 600 0 1 {name=bmkl1 lab=PGND}
T {two 0.5/20 nfets in series: a slow leak, so even a 100 ns VDDA ramp lifts KICK} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MKL2 W=0.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=gmkl2 lab=VDRV}
C {lab_pin.sym} 20 710 0 1 {name=dmkl2 lab=KICK_LEAK}
C {lab_pin.sym} 20 770 0 1 {name=smkl2 lab=PGND}
C {lab_pin.sym} 20 740 0 1 {name=bmkl2 lab=PGND}
T {second half of the KICK leak} -20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MK W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=gmk lab=KICK}
C {lab_pin.sym} 320 570 0 1 {name=dmk lab=SENSE}
C {lab_pin.sym} 320 630 0 1 {name=smk lab=PGND}
C {lab_pin.sym} 320 600 0 1 {name=bmk lab=PGND}
T {1 um: during a VDDA rise it holds SENSE down, so SENSE never waits for the 10 uA bias to pull it back from VDRV + 0.5 V} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPD W=15 L=0.25 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=gmpd lab=SENSE}
C {lab_pin.sym} 20 -10 0 1 {name=dmpd lab=SENSE}
C {lab_pin.sym} 20 -70 0 1 {name=smpd lab=VDRV}
C {lab_pin.sym} 20 -40 0 1 {name=bmpd lab=VDRV}
T {15/0.25 in 2 fingers: near weak inversion at 10 uA, so a 50 mV drop of SENSE multiplies MPO's current several times} -20 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MR W=12 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 300 0 0 {name=gmr lab=VDRV}
C {lab_pin.sym} -280 270 0 1 {name=dmr lab=MRD}
C {lab_pin.sym} -280 330 0 1 {name=smr lab=BIASN}
C {lab_pin.sym} -280 300 0 1 {name=bmr lab=PGND}
T {12/20 nfet as a resistor: about 5 uA of reference at tt, 1 uA at ss_cold, 11 uA at ff_hot} -320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MNR W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 450 0 0 {name=gmnr lab=BIASN}
C {lab_pin.sym} -280 420 0 1 {name=dmnr lab=BIASN}
C {lab_pin.sym} -280 480 0 1 {name=smnr lab=PGND}
C {lab_pin.sym} -280 450 0 1 {name=bmnr lab=PGND}
T {diode of the bias mirror; 0.5 um length keeps the drains of MB and MS small} -320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=gmb lab=BIASN}
C {lab_pin.sym} 20 130 0 1 {name=dmb lab=SENSE}
C {lab_pin.sym} 20 190 0 1 {name=smb lab=PGND}
C {lab_pin.sym} 20 160 0 1 {name=bmb lab=PGND}
T {2x MNR: about 10 uA of bias for MPD at tt} -20 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MS W=3 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=gms lab=BIASN}
C {lab_pin.sym} 320 130 0 1 {name=dms lab=FALL}
C {lab_pin.sym} 320 190 0 1 {name=sms lab=PGND}
C {lab_pin.sym} 320 160 0 1 {name=bms lab=PGND}
T {3x MB in 2 fingers, against MPO at 2x MPD: FALL rises only once MPO carries 1.5x its rest current, a 50% margin over mirror mismatch} 280 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MPO W=30 L=0.25 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=gmpo lab=SENSE}
C {lab_pin.sym} 320 -10 0 1 {name=dmpo lab=CASCODE}
C {lab_pin.sym} 320 -70 0 1 {name=smpo lab=VDRV}
C {lab_pin.sym} 320 -40 0 1 {name=bmpo lab=VDRV}
T {2x MPD in 4 fingers: twice MPD's rest current, so FALL charges twice as fast once the mirror trips} 280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 40 0 0 {name=MPC W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=gmpc lab=PGND}
C {lab_pin.sym} 320 70 0 1 {name=dmpc lab=FALL}
C {lab_pin.sym} 320 10 0 1 {name=smpc lab=CASCODE}
C {lab_pin.sym} 320 40 0 1 {name=bmpc lab=VDRV}
T {gate at PGND: holds MPO's drain near MPD's, so DIBL leaves the mirror ratio alone at ff_hot; 2 um keeps FALL light} 280 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=MPA W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=gmpa lab=PGND}
C {lab_pin.sym} 620 -10 0 1 {name=dmpa lab=FALL_N}
C {lab_pin.sym} 620 -70 0 1 {name=smpa lab=VDRV}
C {lab_pin.sym} 620 -40 0 1 {name=bmpa lab=VDRV}
T {0.42/2 with gate at PGND: a weak pull-up that conducts only while the hold is on} 580 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNA W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=gmna lab=FALL}
C {lab_pin.sym} 620 130 0 1 {name=dmna lab=FALL_N}
C {lab_pin.sym} 620 190 0 1 {name=smna lab=PGND}
C {lab_pin.sym} 620 160 0 1 {name=bmna lab=PGND}
T {1.5 um: pulls FALL_N down once FALL passes about 0.6 V, against a rest of 0.04-0.19 V} 580 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -40 0 0 {name=gmpb lab=FALL_N}
C {lab_pin.sym} 920 -10 0 1 {name=dmpb lab=HOLD}
C {lab_pin.sym} 920 -70 0 1 {name=smpb lab=VDRV}
C {lab_pin.sym} 920 -40 0 1 {name=bmpb lab=VDRV}
T {2 um: HOLD's rising edge sets how soon MH takes net inv} 880 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 160 0 0 {name=gmnb lab=FALL_N}
C {lab_pin.sym} 920 130 0 1 {name=dmnb lab=HOLD}
C {lab_pin.sym} 920 190 0 1 {name=smnb lab=PGND}
C {lab_pin.sym} 920 160 0 1 {name=bmnb lab=PGND}
T {minimum: HOLD's falling edge is not timed} 880 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MH W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=gmh lab=HOLD}
C {lab_pin.sym} 1220 130 0 1 {name=dmh lab=INV}
C {lab_pin.sym} 1220 190 0 1 {name=smh lab=PGND}
C {lab_pin.sym} 1220 160 0 1 {name=bmh lab=PGND}
T {4 um in 2 fingers: outdrives the input stage's 8 um pull-up during the fall; its drain is all it adds to net inv} 1180 210 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=INV}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=PGND}
T {ENH low (EN low): MRS opens the reference, MBD and MFD hold BIASN and FALL at PGND, and the hold draws nothing. ENH's rise turns MKE on for about 10 ns through CKE and RKE, which pulls SENSE below its rest, so the mirror re-arms from below: the bias alone, 2 uA at ss_cold, took over 200 ns to pull SENSE down from where it floats with EN low.} -400 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MRS W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=gMRS lab=ENHB}
C {lab_pin.sym} -580 270 0 1 {name=tMRS lab=VDRV}
C {lab_pin.sym} -580 300 0 1 {name=bMRS lab=VDRV}
C {lab_pin.sym} -580 330 0 1 {name=sMRS lab=MRD}
T {switch at the top of the reference: MR's gate stays at VDRV, so its channel is there at once when the switch closes; a switch at its source left a 60 ns tail at ss_cold} -620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 450 0 0 {name=MBD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 450 0 0 {name=gMBD lab=ENHB}
C {lab_pin.sym} -580 420 0 1 {name=tMBD lab=BIASN}
C {lab_pin.sym} -580 450 0 1 {name=bMBD lab=PGND}
C {lab_pin.sym} -580 480 0 1 {name=sMBD lab=PGND}
T {holds the mirror off with EN low} -620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MFD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=gMFD lab=ENHB}
C {lab_pin.sym} 620 270 0 1 {name=tMFD lab=FALL}
C {lab_pin.sym} 620 300 0 1 {name=bMFD lab=PGND}
C {lab_pin.sym} 620 330 0 1 {name=sMFD lab=PGND}
T {holds FALL low with EN low, so the weak pull-up MPA draws nothing} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -40 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 -40 0 0 {name=gMPI lab=ENH}
C {lab_pin.sym} -880 -70 0 1 {name=tMPI lab=VDRV}
C {lab_pin.sym} -880 -40 0 1 {name=bMPI lab=VDRV}
C {lab_pin.sym} -880 -10 0 1 {name=sMPI lab=ENHB}
T {ENHB for the two holds} -920 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 40 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -920 40 0 0 {name=gMNI lab=ENH}
C {lab_pin.sym} -880 10 0 1 {name=tMNI lab=ENHB}
C {lab_pin.sym} -880 40 0 1 {name=bMNI lab=PGND}
C {lab_pin.sym} -880 70 0 1 {name=sMNI lab=PGND}
T {ENHB pull-down} -920 90 0 0 0.2 0.2 {}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=ENH}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 900 0 0 {name=CKE model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 870 0 1 {name=tCKE lab=PK}
C {lab_pin.sym} -300 930 0 1 {name=uCKE lab=ENH}
T {75 fF MIM: couples ENH's rise onto PK} -280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 900 0 0 {name=RKE L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -100 870 0 1 {name=pRKE lab=PK}
C {lab_pin.sym} -100 930 0 1 {name=mRKE lab=PGND}
C {lab_pin.sym} -120 900 0 0 {name=bRKE lab=PGND}
T {about 107 kohm: with CKE, PK decays in about 8 ns} -80 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MKE W=4 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=gMKE lab=PK}
C {lab_pin.sym} 220 870 0 1 {name=tMKE lab=SENSE}
C {lab_pin.sym} 220 900 0 1 {name=bMKE lab=PGND}
C {lab_pin.sym} 220 930 0 1 {name=sMKE lab=PGND}
T {4 um: pulls the 0.57 pF of SENSE down by half a volt in a few ns while PK is up} 180 950 0 0 0.2 0.2 {}
