v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bypass of the gate tank: the kit's 5.8 nH spiral in pa_top runs from GATE to GMEAN, which settles at the gate's mean.} -200 -200 0 0 0.3 0.3 {}
T {GMEAN starts at 0 V with the gate at rest, so it charges when the carrier starts. The damped bulk stops it ringing past the mean, which would push GATE over VDRV.} -200 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CG1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=tCG1 lab=GMEAN}
C {lab_pin.sym} 0 30 0 1 {name=uCG1 lab=PGND}
T {5.4 pF local, 2,700 um2 of MIM: 15 ohm at f0 against the spiral's 71} 20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 200 0 0 0 {name=RG W=4 L=2.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=pRG lab=GMEAN}
C {lab_pin.sym} 200 30 0 1 {name=mRG lab=gmean_damp}
T {30 ohm, about the spiral's impedance against the bypass} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CG2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=tCG2 lab=gmean_damp}
C {lab_pin.sym} 400 30 0 1 {name=uCG2 lab=PGND}
T {9 pF damped bulk, 4,500 um2 of MIM} 420 50 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=GMEAN}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=PGND}
