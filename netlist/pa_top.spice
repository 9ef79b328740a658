* pa_top: class-E driver stage, its eight leaf cells, two of the kit's spirals and the wires between them

* Both spirals are the kit's sky130_fd_pr__ind_05_125 model: 5.8 nH and 3.5 ohm, a Q of about
* 20 at f0 from its series resistance, with substrate branches of its own. The kit has the model
* but no layout under its name; its coil cell of the same turns and inner size (rf_test_coil2,
* matched by turns and size) spans 270 x 265 um, which the datasheet's area counts for each.
* Their centre taps are left open.
.subckt pa_top IN DRAIN VDRAIN VDRV VDDA PGND AGND EN

* input step-up, pad to the 174 ohm termination in pa_input, which holds the bias replica too
xstep IN in_high step_tap PGND sky130_fd_pr__ind_05_125
xinput in_high bias inv VDDA AGND enf pa_input
xtaper inv drv vdrvg PGND end pa_taper
xcore drv gate DRAIN vdrvg PGND pa_core
xdecap vdrvg VDDA VDRAIN PGND AGND pa_decap
xhold inv VDDA VDRV PGND enh pa_hold

* Enable: EN is read in the VDDA domain, which passes ENA to one gate input of the VDRV
* domain. The taper, the final inverter and their decoupling sit on vdrvg, behind the header.
xenable EN ena enf VDDA AGND pa_enable
xenable_drv ena end enh VDRV vdrvg PGND pa_enable_drv

* Gate tank: the spiral carries part of the switch gate's charge from one half cycle
* to the next, so the final inverter supplies less of it, and holds GATE near its rails
* against the kicks of DRV and the drain through the gate-drain capacitances.
xgate_tank gate gmean tank_tap PGND sky130_fd_pr__ind_05_125
xtank gmean PGND pa_tank

* Estimated loads of the wires between the blocks, until a floorplan gives them. Each drawn
* block's own wiring is in its extraction, and drv's 120 fF stands for the run from the
* taper's output to the core.
cw_inv inv PGND 10f
cw_drv drv PGND 120f
cw_high in_high AGND 10f
cw_gmean gmean PGND 10f
cw_ena ena PGND 10f
cw_enf enf AGND 10f
cw_end end PGND 10f
cw_enh enh PGND 10f
.ends pa_top
