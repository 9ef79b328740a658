* bias: replica loop gain and start-up of BIAS after a VDDA ramp

.include stage.spice

.param vdd=1.8 vdrain=1.35

* pa_input with the replica's gates on their own pin, so the loop can be opened there, and EN
* held high. Keep it equal to cells/pa_input.sch: the control block stops if its DC point drifts
* from the cell's. Each transistor is written as the stage simulates the drawn cell, one finger
* times the schematic's nf through mult and m, with the schematic's junctions shared out; the
* kit's models scale the threshold with a device's own w, so one device of width W and nf would
* sit about 1 mV off the drawn cell at ff, -40 C.
.subckt pair_open GATE REP IN BIAS OUT VDDA AGND
* input stage
xrt AGND IN sky130_fd_pr__res_generic_po w=10 l=36.2 m=1
xcx IN AGND sky130_fd_pr__cap_mim_m3_1 w=18 l=18 mf=1 m=1
xcc GIN IN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xrb GIN BIAS AGND sky130_fd_pr__res_high_po_1p41 l=2 mult=1 m=1
xmp1 MID GIN VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=0.87 as=1.16 pd=6.29 ps=8.38667 mult=6 m=6
xmn1 MID GIN FOOT AGND sky130_fd_pr__nfet_01v8 l=0.15 w=4.5 ad=0.6525 as=0.97875 pd=4.79 ps=7.185 mult=4 m=4
xmp2 OUT MID VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=0.58 as=1.16 pd=4.29 ps=8.58 mult=2 m=2
xmn2 OUT MID AGND AGND sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
xmnf FOOT VDDA AGND AGND sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=0.87 as=0.9425 pd=6.29 ps=6.81417 mult=24 m=24
xmpu MID VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* replica, its gates on GATE
xmpr REP GATE VDDA VDDA sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=0.87 as=1.16 pd=6.29 ps=8.38667 mult=6 m=6
xmnr REP GATE RFOOT AGND sky130_fd_pr__nfet_01v8 l=0.15 w=4.5 ad=0.6525 as=0.97875 pd=4.79 ps=7.185 mult=4 m=4
xrx BIAS REP AGND sky130_fd_pr__res_high_po_1p41 l=10 mult=1 m=1
xrd RDF BIAS AGND sky130_fd_pr__res_high_po_0p35 l=80 mult=1 m=1
xcu VDDA BIAS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
xcr REP AGND sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 m=1
xmnfr RFOOT VDDA AGND AGND sky130_fd_pr__nfet_01v8 l=0.15 w=6 ad=0.87 as=0.9425 pd=6.29 ps=6.81417 mult=24 m=24
xmrd RDF VDDA AGND AGND sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends pair_open

* loop gain: the open pair, loaded by pa_taper and pa_decap, through the package
vloop_drain loop_vdrain_b 0 {vdrain}
vloop_drv loop_vdrv_b 0 {vdd}
vloop_dda loop_vdda_b 0 {vdd}
rloop_src loop_in_b 0 50
rloop_out loop_out_b 0 50
xloop_pkg loop_in_b loop_in_c loop_out_c loop_out_b loop_vdrain_b loop_vdrain_c loop_vdrv_b loop_vdrv_c loop_vdda_b loop_vdda_c loop_agnd_c loop_pgnd_c 0 loop_en_b loop_en_c package
vloop_en loop_en_b 0 {vdd}
xloop_pair loop_gate loop_rep loop_in_c loop_bias loop_inv loop_vdda_c loop_agnd_c pair_open
xloop_taper loop_inv loop_drv loop_vdrv_c loop_pgnd_c loop_vdrv_c pa_taper
xloop_decap loop_vdrv_c loop_vdda_c loop_vdrain_c loop_pgnd_c loop_agnd_c pa_decap

* 1 MH closes the loop at DC, 1 F brings in the test signal
lbreak loop_rep loop_gate 1meg
cinject loop_test loop_gate 1
vtest loop_test loop_agnd_c dc 0 ac 1

* start-up: whole stage, VDRV and VDRAIN up, VDDA ramped from 0 V in 100 ns, no carrier
vsrc src 0 0
rsrc src in_b 50
vvdrain vdrain_b 0 {vdrain}
vvdrv vdrv_b 0 {vdd}
vvdda vdda_b 0 pwl(0 0 100n {vdd})

.save v(loop_rep) v(loop_gate) v(loop_bias) v(loop_agnd_c) v(xdut.bias) v(agnd_c)

.control
op
let copy_bias = v(loop_bias) - v(loop_agnd_c)

ac dec 50 1k 100g
let loop_gain = -v(loop_rep)/v(loop_gate)
let gain_mag = abs(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let f_unity = -1
meas ac f_unity when gain_mag=1 fall=1
if f_unity > 0
  let phase_unity = -1000
  meas ac phase_unity find phase_deg at=$&f_unity
  if phase_unity > -1000
    let margin = 180 + phase_unity
  end
end

* close the loop for the transient: 1 MH and 1 F stall the time step
alter lbreak = 1n
alter cinject = 1f
tran 1n 2u 0 1n
let vbias = v(xdut.bias) - v(agnd_c)
let final = vbias[length(vbias)-1]
let band = abs(vbias - final) - 0.01*final
let t_settle = -1
meas tran t_settle when band=0 cross=last

* the copy's DC point must match the real cell's, or the loop gain belongs to another circuit
let copy_error = abs(op1.copy_bias - final)
if copy_error > 1e-3
  echo "error: pair_open is at $&op1.copy_bias V, pa_input at $&final V; update the copy"
else
  if ac1.f_unity > 0
    if ac1.phase_unity > -1000
      let phase_margin_deg = ac1.margin
      print phase_margin_deg
    end
  end
end
if t_settle > 0
  let startup_ns = 1e9*t_settle
  print startup_ns
end
.endc
.end
