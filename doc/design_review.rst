Design review
=============

The plan of the class-E stage was reviewed twice before the first cut. The first review recomputed the plan's budgets by hand (DR1 to DR11). The second read the plan for supply sequences, start-up transients and the low end of the envelope supply (SR1 to SR3). The first cut changed the architecture (a second input inverter, a resistor-offset replica, a five-stage taper, a stronger final pull-up, a wider switch, MIM decoupling on VDRAIN and a supply sequence), and those changes were reviewed again, with hand calculations and short simulations of the project's netlists outside the repository (AR1 to AR5). The landed first cut was then read as built, with its netlists, decks and waveforms (FC rows), and so was the landed stage with its core drawn, its model and its datasheet, with the top bench also run at other input levels, over mismatch at the slow crossings and into a mismatched load (LR rows). LR6 to LR9 are covered by benches and runs added after that review. The stage with its margin work, the gate tank and the double guard ring was then read again (MR rows), and MR1 to MR5 are covered by the enable's revision, MR2 in part: its floorplan is open. Each case below held for the design it was found in. The last column names the run that covers it; the figures are those quoted in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 28 22

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - high
     - At ss, -40 C and 1.62 V, a 1.2-1.3 mm switch needs about 3.5 pC, so a final pull-down of 150-200 um falls in 65-90 ps.
     - Final pull-down 400 um, taper rescaled to five stages.
     - Row gate_fall at every corner (top bench). The ss, 85 C, 1.62 V crossing is not run yet and is listed in signoff/pending.
   * - DR2
     - high
     - The switch's drain capacitance is about 0.4 fF/um, so a narrow switch leaves the shunt capacitance short and the drain peak above 6 V.
     - Switch 1.44 mm in 7.5 um fingers for the 100 ohm design load in the first cut (see AR2). Once drawn, the drain wiring added 153 fF, so the switch is 1.2 mm and its drawn drain (624 fF) is the shunt capacitance (doc/notes/extracted-core-dc-power.md).
     - Row vds_peak at every corner and the ff, -40 C rows, on the extracted core. Row drain_shunt_c of signoff/pa_core.toml prints the drawn drain's large-signal capacitance, and the model bench prints C(V) of the extracted core at every corner (735 fF at 0 V, 583 fF at 5 V at tt).
   * - DR3
     - high
     - With no carrier, the replica holds the input inverter at its trip point, and the chain can resolve the offset to a high gate, so the switch draws 170-200 mA through Lfeed.
     - The replica is an exact copy of the first input inverter, and a resistor pair sets BIAS 27-31 mV below its trip, on the switch-off side (about 12 sigma of replica-to-input mismatch with the 18/36 um inverters). A second input inverter makes the input stage rest at AGND, and the odd taper count keeps the gate low while VDDA is off.
     - Rows idle_current (every corner), idle_current_mismatch (10 samples) and idle_vds_peak (idle bench, six supply orders). Row bias_offset holds the offset to at least 15 mV over 10 samples at tt, ss_cold and ff_hot (offset bench), and the planted fault replica_offset_removed fails it.
   * - DR4
     - high
     - Termination, input stage and replica on PGND see 0.2-0.27 V of ground bounce against the board, which moves the duty cycle.
     - Termination, input stage and bias on AGND with its own wire. VDRAIN and the match's shunt arm return on chip.
     - The top bench prints pgnd_f0_v, pgnd_2f0_v and duty_pct at every corner.
   * - DR5
     - high
     - 5 pF on VDDA resonates with its 1 nH wire at 2.2 GHz.
     - Each rail has an undamped local part and a larger damped bulk (VDDA 5 pF plus 45 pF behind 4 ohm), resonating well below 1.1 GHz (see AR4).
     - The top bench prints vdda_ripple_v. Every bench carries the package model.
   * - DR6
     - high
     - The class-E load was tuned without the output pad, its wire and the 0.32 nH ground, so the drain sees about 134 ohm and Pout drops 1.2 dB.
     - The match is solved with the pad, the wire and the ground inductance inside it.
     - Rows pout and vds_peak at every corner. The model carries the same package and network and is held to the transistors by row model_agreement.
   * - DR7
     - medium
     - Lfeed's Q-30 resistance costs about 8% of the DC power, not 3%.
     - Budget corrected.
     - Row drain_efficiency at every corner.
   * - DR8
     - medium
     - A C-only extraction leaves gate-poly RC out, and a long finger contacted at one end adds 15-25 ps of fall time.
     - Fingers at most 8 um (7.5 um), poly contacted at both ends in the layout.
     - ``make rc`` (doc/layout.md): the top bench with an RC extraction of the drawn core at ss_cold and ss, 85 C, each with 1 mW and 0.5 mW available, and at tt and ff_hot. Contact and wiring resistance, most of it around the final pull-down and in the devices' own S/D strips, cost 0.45 to 0.5 dB of Pout and 8 to 9 ps of gate fall at the slow corners. With the margin of LR2 and LR3 the worst RC figures are 10.45 dBm and 55.1 ps (ss, 85 C, 0.5 mW), where the first drawing gave 9.46 dBm and 67.9 ps (doc/notes/rc-contact-resistance.md, doc/notes/margin-attempts.md).
   * - DR9
     - medium
     - At VDRAIN 0.3 V, the gate-drain charge injected at each edge is comparable with the load current, so a model of Ron and C(V) alone departs by 1.4-4 dB.
     - The model injects the gate edges' charge into the drain from the gate waveform (an effective 750-940 fF of the gate swing, measured on the extracted core with the drain held at 0 V) and includes the drain-body diode and reverse conduction.
     - Rows model_agreement and model_current_agreement at every corner. ``make model`` compares model and transistors at VDRAIN 0.3, 0.5, 0.8, 1.1 and 1.35 V at three corners (doc/model-check.md): Pout within 0.29 dB and the VDRAIN current within 7.3% at every point. An earlier model, with one edge charge at every drain voltage, read the drain efficiency at 0.3 V 60-150 points high (LR8).
   * - DR10
     - low
     - Driver power is about 30 mW at tt, so PAE is under 30%.
     - Budget corrected. Non-overlapping drive of the final inverter is the lever.
     - The top bench prints pdc_mw and pae_pct at every corner. The pae row is a stretch row.
   * - DR11
     - low
     - A switch of many fingers makes each long run slow, and the band deck is the critical path of CI.
     - The switch is one device with nf = 160 in the schematic, and the stage simulates the core's extraction with its fingers merged (``make extracted``), so a 24 ns run takes seconds.
     - CI wall time and bench times are recorded in the README.
   * - SR1
     - high
     - VDRV and VDRAIN are up and VDDA ramps in 100 ns. If the input gate lags the trip point, the gate goes high, Lfeed reaches 170-200 mA, and at turn-off the drain flies far past 5.5 V. No row looked at the drain during idle.
     - BIAS is decoupled to VDDA and the replica node to AGND, so BIAS follows about 0.4 of a VDDA ramp against 0.47 for the trip and errs to the switch-off side. The bias resistor and coupling capacitor lag by about 1.4 ns. The idle bench ramps the supplies down as well as up.
     - Row idle_vds_peak, the peak drain voltage over every supply order, rising and falling, at every corner. Faster falls are covered by AR1.
   * - SR2
     - high
     - With VDRAIN settled and an abrupt carrier, the first turn-off drives the drain higher than the steady state, and a peak taken over the last cycles misses it.
     - The peak is taken over the whole run. VDRAIN, the envelope supply, must rise only once the carrier, VDDA and VDRV are present, and the benches ramp it that way (see AR3).
     - Row vds_peak (top bench, whole run). With an abrupt carrier and VDRAIN settled, ff_hot gave 5.58 V, recorded in doc/notes/carrier-start-peak.md.
   * - SR3
     - high
     - MOS decoupling on VDRAIN loses most of its capacitance at a 0.3 V envelope and resonates with its wire near f0.
     - VDRAIN is decoupled with MIM capacitors (9 pF local and 20 pF behind 2 ohm), which hold their value at any voltage.
     - Row supply_impedance, the VDRAIN node impedance at 1.95 GHz with VDRAIN at 0.3 V. The model fits the same decoupling from an AC run of pa_decap at each corner (9.1 pF, and 20.0 pF behind 4.0 ohm at tt).
   * - AR1
     - high
     - With VDRV and VDRAIN up, VDDA falling in 3-15 ns leaves GIN above the falling trip (RB with CC lags, and BIAS follows only 0.4 of the step against 0.47 for the trip). The switch draws 110-153 mA for about 5 ns and the drain flies to 9.7-14 V.
     - A hold in the VDRV domain, pa_hold, pulls net inv low while VDDA falls, so VDDA may fall in 10 ns or more with VDRAIN up (a 5 ns fall is clean at every corner, but at ff, 85 C with the rails at 1.62 V it partly turns the switch on). VDRV still moves no faster than 0.02 V/ns while VDRAIN is up.
     - Rows vdda_fall_vds_peak and vdda_fall_current (idle bench, VDDA to 0 V in 5 ns under settled VDRV and VDRAIN) at every corner: at most 1.42 V and 0.22 mA, where the stage without the hold gave 11.3 V and 123 mA at tt. Row idle_vds_peak covers 100 ns ramps in every order. A 2 ns fall still turns the switch partly on at tt, 85 C (18 mA, 3.50 V), outside CI (design note "Switch on during a fast VDDA fall").
   * - AR2
     - medium
     - With a 1.2 mm switch and a 110 ohm load, the ff, -40 C crossing peaks at 5.63 V, and the ss, 85 C crossing gives only 10.2 dBm.
     - Switch widened to 1.44 mm with the load back at 100 ohm: 5.27 V and 10.54 dBm at those crossings.
     - Rows vds_peak_ff_cold, pout_ss_hot and gate_fall_ss_hot.
   * - AR3
     - medium
     - The first sequence rule let VDRV and VDDA come up in any order with VDRAIN up, but a late VDRV is an abrupt start on a settled VDRAIN (6.09 V at ff_hot for a 1 ns VDRV rise), and an abrupt carrier at ff, -40 C gives 5.74 V.
     - VDRAIN rises only once the carrier, VDDA and VDRV are present, and falls first.
     - The top and band benches run that sequence. The abrupt starts were simulated once in the review, outside CI.
   * - AR4
     - low
     - Damping of 1.3-2 ohm is well below each decoupling network's characteristic impedance, so the VDRV and VDRAIN resonances have a Q near 6.
     - Damping raised to 4 ohm on every rail. The VDRAIN node then shows about 5 ohm at f0.
     - Row supply_impedance at VDRAIN 0.3 V.
   * - AR5
     - low
     - The input stage and bias draw 1.2 mW at tt and 3.2 mW at ff against a budget of 1 mW, and the driver 38 mW at tt against 30 mW, so PAE is 20-24%. At VDRAIN 0.3 V the drain swings to -0.6 V, so the drain-body diode conducts into the substrate.
     - Budgets noted. Total DC power at tt is still under 65 mW. The layout needs a guard ring around the switch, and the model must carry the drain-body diode (DR9).
     - Rows dc_power and pae (stretch). The guard ring is drawn (doc/layout.md). The model carries the diode (doc/model.md).
   * - FC1
     - high
     - At ss, -40 C, 1.62 V and VDRAIN 1.28 V with resistors and capacitors at their low end, Pout was 9.53 dBm and the gate duty 46.5%. The 50 ohm poly termination sits about 10% low there, the carrier at the input pad fell from 0.326 to 0.282 V peak, and the linear first inverter passed the smaller swing on as a late, short gate pulse. The replica's offset moved by only 4 mV.
     - The input stage tolerates the spread: first inverter and replica 18/36 um (from 12/24), second inverter 4/8 um (from 6/12). On the schematic the crossing then gave 10.27 dBm and a 49.5% duty (doc/notes/termination-spread.md).
     - Project corner ss_cold_rc_low, at which every row runs, with the extracted core (10.30 dBm in single runs).
   * - FC2
     - medium
     - At tt the drain bottomed at about 0.6 V before the gate rose and the gate kicked it to 1.3 V. With the drawn core the drain at the gate's 10% rise was 1.34 V at ss_cold.
     - Switch narrowed to 1.2 mm and the network solved again with the package and the extracted core inside it (series branch 105 + j30 ohm, feed 6.24 nH). The drain at the gate's 50% rise fell from 1.21-1.35 V to 0.75-0.82 V. Zero before the gate rises at ss_cold (0.35 V remains) would raise the ff, -40 C drain peak to 5.45-5.9 V, so it is not met in full (doc/notes/drain-at-turn-on.md).
     - Row vds_turn_on prints the drain at the gate's 50% rise at every corner (top bench). The sweep behind the choice was run once outside CI.
   * - FC3
     - medium
     - Nothing bounded how fast VDRAIN may move. At ff, -40 C a 1 ns step from a settled 0.3 V to 1.42 V peaks the drain at 5.61 V and a 0.5 ns step at 6.33 V. The VDRAIN node also resonates with its wire at 0.81-0.89 GHz (18-27 ohm at VDRAIN 0.3 V, a Q of 4 to 5), which row supply_impedance, read at 1.95 GHz, does not see.
     - VDRAIN never moves faster than 0.2 V/ns, envelope steps included (the supply sequence in the README). A 20 MHz envelope path, four W-CDMA channels, needs at most 0.14 V/ns. The decoupling is not damped further, because RC damping that brought the peak to 10 ohm also raised the PGND bounce and the overshoot of faster edges (design note "Drain overshoot on a fast VDRAIN edge").
     - Rows vds_peak_vdrain_rise (0 to 1.42 V in 7.1 ns, 5.22 V) and vds_peak_envelope_step (0.3 to 1.42 V in 5.6 ns, 5.28 V), top bench at ff, -40 C. Rows supply_impedance_peak and supply_impedance_peak_freq print the peak (supply bench, VDRAIN 0.3 V, every corner).
   * - FC4
     - low
     - The local VDRV decoupling was 1000 by 4 um MOS and the local VDDA one 125 by 4 um. Their channels put about 1.2 ohm and 10 ohm in series in silicon, which the quasi-static model leaves out. With each channel split into four series segments, Pout at ss_cold fell by 0.06 dB, while the least VDRV moved by 2 mV only (the dip per cycle stayed near 0.07 V).
     - Local parts in 1 um fingers (VDRV 4000 by 1 um, VDDA 500 by 1 um), bulks kept in 4 um fingers. The VDRV bulk grew from 48 to 79 pF and both damping resistors went from 4 to 3 ohm, which with the bulks' own channel is 3.5-4 ohm in silicon. In simulation this gives back what the shorter fingers cost, and the bias loop's phase margin at tt drops by 0.05 degrees.
     - Row vdrv_min, the least on-chip VDRV at ss_cold (top bench): 1.587 V. The segmented-channel runs were made once outside CI (design note "Local decoupling in long MOS fingers").
   * - FC5
     - low
     - With the drawn core, PAE was 19.2% at ff_hot against the 30% stretch row. DR10 named non-overlapping drive of the final inverter as the lever, but the current through both of its halves at once is under 0.03 mW at every corner. Of 38.4 mW of driver power at tt, the switch gate takes 12.2 mW and the final inverter's input 12.5 mW.
     - None kept. A weaker final pull-up and a three-stage taper took Pout at ss below 10 dBm. A final pull-down of 320 um of low-Vt nfet gave 19.7% at ff_hot but cost margin on the gate fall and Pout at ss, 85 C, and on the RC gate fall. A driver that charged the switch gate alone would give 32.0% at ff_hot, so 30% is out of reach with this switch (design note "Power-added efficiency: three attempts").
     - Row pae (stretch) at every corner (top bench). ``make power`` splits the driver power by stage at tt, ss_cold and ff_hot, outside CI.
   * - LR1
     - high
     - The chain had no input margin at the slow corners. At ss_cold_rc_low, -1 dBm available gave 9.60 dBm and -3 dBm no switching at all (-63 dBm); at ss_cold, -3 dBm gave 8.84 dBm.
     - An input step-up: the kit's 5.8 nH spiral (sky130_fd_pr__ind_05_125) from the pad into a 174 ohm termination with 0.67 pF MIM, which matches 50 ohm and gives the input inverter 1.8 times the carrier, with the idle offset unchanged. With 0.5 mW available Pout was within 0.12 dB of that with 1 mW at every corner and crossing (design note "Pout margin at the slow corners: attempts"). With the input stage drawn, the capacitance on its output MID brings that to 0.22 dB at ss_cold_rc_low, and below the range Pout there is 9.1 dBm at -4 dBm and the stage stops switching at -5 dBm (10.7 dBm at -5 dBm with the input stage from its schematic); the margin under -3 dBm is about 1 dB of input power at that corner (design note "Drawn input stage: wiring on MID").
     - Rows pout_input_low and input_range_drop (input_range bench, 1 mW and 0.5 mW available in one deck) at every corner and at ss, 85 C. Row pout_mismatch_input_low, 10 samples at ss_cold_rc_low with 0.5 mW. Row vds_peak_input_high, the drain peak with 2 mW at ff, -40 C.
   * - LR2
     - high
     - At ss_cold_rc_low, 10 mismatch samples gave 9.96 to 10.51 dBm, one below 10 dBm, and row pout_mismatch did not run there.
     - Half a decibel of Pout margin at the slow corners, from the step-up, a gate tank that frees driver power, a 90 ohm match, a low-Vt final pull-down and a longer gate high time (design note "Pout margin at the slow corners: attempts").
     - Row pout_mismatch also at ss_cold_rc_low (10 samples). Rows pout_margin (ss_cold, ss_cold_rc_low) and pout_margin_ss_hot (ss, 85 C), at least 10.5 dBm.
   * - LR3
     - high
     - With wire and contact resistance in the core (``make rc``), Pout was 9.68 dBm at ss_cold and 9.46 dBm at ss, 85 C, and the gate fall 60.1 and 67.9 ps.
     - The margin of LR2, with the driver power that the gate tank frees spent on a lower load resistance and a longer on-time, and the low-Vt pull-down for the fall. The layout kept its buses and vias (design note "Pout and gate fall with wire and contact resistance").
     - ``make rc``: the top bench with the RC extraction at ss_cold and ss, 85 C, each at 1 mW and 0.5 mW available, and at tt and ff_hot, recorded in doc/layout.md.
   * - LR4
     - high
     - With the carrier on and VDRAIN at 0 V, as the supply sequence has it before VDRAIN rises, the drain swings to about -0.7 V every cycle and the n+ drain injects electrons into the substrate. The core had a p+ ring only, with the final inverter's n-well 15 um beyond it.
     - A double guard ring: the PGND p+ ring next to the switch, and an n-well collector ring at VDRV around it, between the switch and the final inverter's n-well (doc/layout.md). The datasheet says what the drain does there and why it is safe.
     - Rows substrate_vds_min, substrate_vds_min_run and substrate_charge (substrate bench: the drain's least voltage and the drain-body forward charge per cycle from the diode's DC table), at every corner with VDRAIN held at 0 V and at 0.3 V. Row lvs and drc of signoff/pa_core.toml.
   * - LR5
     - medium
     - At ff, -40 C GATE went about 80 mV above the on-chip VDRV and 50 mV below PGND every cycle, and the final inverter's thin-oxide devices saw more than the 1.95 V to which the kit's documentation gives their models as valid.
     - The gate tank holds GATE at its rails, within 30 mV once settled, and its bypass is damped so that the carrier start stays within 50 mV (design note "Switch gate past its rails when the carrier starts, with the gate tank"). Most of the final inverter's remaining overstress is the 1.98 V top of the VDRV range and DRV's own ringing, which the datasheet's ratings state.
     - Row gate_overshoot at ff, -40 C (whole run, at most 0.1 V). Rows final_vds_peak and final_vgs_peak printed there, and gate_peak and gate_excursion at every corner (top bench). The carrier-on VDDA fall rows (vdda_fall bench) print GATE's peak too.
   * - LR6
     - medium
     - Into a 2:1 load (25 ohm, phase 180 degrees) at ff, -40 C the drain peaked at 6.19 V and went down to -0.84 V, and phases 135 to 270 degrees gave 5.63 to 6.19 V. The specification's 5.5 V is stated for the 50 ohm port.
     - No change to the circuit. A load-pull bench and the datasheet's "Load mismatch" section put the drain peak beside the 11.0 V to which the kit's documentation gives the switch's models as valid (SkyWater SKY130 PDK documentation, Device Details, 5.0V/10.5V NMOS FET) and name the phases above 5.5 V: 135, 180 and 225 degrees, at most 6.11 V.
     - Rows loadpull_vds_peak, loadpull_vds_min and loadpull_power (loadpull bench: 100 ohm behind a lossless 50 ohm line, eight phases at ff, -40 C), printed. ``make crossings`` runs the 25 ohm phase at every crossing.
   * - LR7
     - medium
     - No row read the harmonics at the port: H2 was -17.8 dBc at tt and -17.2 dBc at ff, -40 C, H3 -37 to -38 dBc.
     - No change to the circuit. H2 and H3 are printed at every corner, and the datasheet states them with the network's trade: a higher loaded Q or a 2f0 trap in the resonator against the Q-30 loss that each adds.
     - Rows harmonic_h2 and harmonic_h3 (top bench) at every corner, printed.
   * - LR8
     - medium
     - The efficiency parabola was no fit: a0 369%, a1 -601%/V, a2 281%/V^2 at tt, with a worst residual of 39 to 88 points over 0.3-1.42 V, because efficiency above 100% at 0.3 V was inside it. The model's VDRAIN current at 0.3 V was about a third below the transistors'.
     - Pout and the VDRAIN current are fitted as parabolas and the efficiency is taken from the two. The gate edge charge is taken against the drain's voltage, from edge runs with the drain held at 16 voltages, so that less of the gate's charge reaches the load at a high drain and VDRAIN supplies the rest (design notes "Model VDRAIN current at the envelope's floor" and "Edge charge read against a DC sweep that stops at VDRV"). The model also gives the output's phase, and ``make envelope`` runs a W-CDMA uplink through it.
     - Row model_current_agreement (at most 10%, model bench at every corner: 0.2 to 7.2%), and printed rows model_pout_fit_residual, model_current_fit_residual, model_efficiency_fit_error, model_phase_error and model_phase_error_low. ``make model`` compares Pout, current and phase at five VDRAIN points (doc/model-check.md), and ``make envelope`` records the leakage with its misses (doc/envelope.md).
   * - LR9
     - low
     - On a machine whose python3 refuses pip into its own environment, ``make setup`` failed. A missing or wrong PDK_ROOT failed with xschem's exit code alone, and ``make test`` ended on the pending list, not the verdict.
     - ``make setup`` makes a virtual environment (.venv) and installs there, and the Makefile puts .venv/bin first on PATH, so every python3 that make and the benches call finds the packages. make checks PDK_ROOT, the kit's xschemrc and each tool before any target that needs them, and ``make test`` ends on the two configurations' verdicts.
     - Run recorded: in a clone with /usr/bin/python3 (Debian's 3.13, which answers ``pip install`` with "externally-managed-environment") first on PATH, ``make setup`` took 14 s and ``make unit`` passed in the environment. ``PDK_ROOT=/nokit make netlists`` stops at once with "PDK_ROOT is /nokit, which holds no sky130A PDK (no sky130A/libs.tech/xschem/xschemrc)", an unset PDK_ROOT with "PDK_ROOT is not set", and xschem off PATH with "xschem is not on PATH". ``.ci/run`` runs ``make setup`` and ``make test``.
   * - MR1
     - high
     - PAE at the worst corner is 22.4% (ff_hot): 30% needs at most 60.8 mW of DC power, and VDRV took 46.5 mW, most of it the switch gate and the final inverter's input. The "about 32%" of signoff/pending came from an older circuit.
     - No design time beyond the bound. The driver's split is printed as rows, and the design note "Power-added efficiency: the bound on this circuit" bounds PAE from them: 30% at ff_hot needs the taper's and final inverter's own power under 7.3 mW against 27.4 mW, a final inverter about a quarter of today's, which the 60 ps fall at ss, 85 C with the core's resistance forbids; a driver charging the switch gate alone would give 34.1%. The levers (tank, final inverter, switch width, VDRV level) are weighed there with the attempts made.
     - Rows driver_stage1 to driver_stage5, driver_final, driver_crowbar, driver_switch_gate_charge, driver_switch_gate_power and driver_vdrv_total (power bench, printed at tt, ss_cold and ff_hot; ``make power`` runs the same). The pae row in signoff/pending cites the note with 22.1% at ff_hot, the figure with every active block drawn (22.5% with the core alone drawn; VDRV's power there rose 2.3 mW, and at tt the drawn taper's wiring accounts for the 2.0 mW rise, design note "Rows moved by drawing the blocks").
   * - MR2
     - medium
     - The datasheet budgeted each spiral at 0.02 mm2 from the model's name; the kit's coil of the same turns and inner size spans 270 x 265 um.
     - Each spiral's footprint is taken from the kit's coil cell sky130_fd_pr__rf_test_coil2, matched by turns and inner size, and the datasheet's area counts both (about 0.14 mm2). The active blocks are drawn since (the taper, the input stage with its replica as a matched pair, the hold and the enable's two cells, doc/blocks.md), so the area takes their drawn boxes and the stage simulates their extractions. The decoupling and the tank's bypass are still estimated from their devices, and the floorplan with the GATE and IN wires to the spirals is not drawn yet.
     - The datasheet's generated Area table (``make datasheet``), with each drawn block's box from its own configuration's run. The drawn floorplan is open.
   * - MR3
     - medium
     - The README stated S11 under -25 dB at f0 from a hand model; the same values give -21.5 dB without the input inverter's load.
     - The claim is taken from a simulation: the input_match bench runs an AC S11 at the IN pad of the whole stage with the kit's spiral model and the input stage's own load, at every corner, so the termination sits at its high end (ss_cold) and its low end (ff_hot, ss_cold_rc_low). S11 is -12.1 dB at f0 at tt and -10.8 dB at worst with the drawn input stage (-13.2 dB at tt from its schematic: the drawn IN adds 48 fF to AGND, design note "Rows moved by drawing the blocks"), and the design note "Input match of the whole stage" records the miss of the hand figure.
     - Rows input_match_f0 and input_match_worst (input_match bench, printed at every corner), quoted in the datasheet's "Input match".
   * - MR4
     - medium
     - The carrier lost with VDRAIN up: no bench stopped the carrier under a settled VDRAIN; a deck outside the project gave up to 6.01 V at ss_cold.
     - The carrier_stop bench cuts the carrier within 1 ps at eight phases of a cycle at every corner. The drain reaches 8.71 V at ss_cold and 8.28 V at ss_cold_rc_low with every active block drawn (6.21 and 5.97 V with the input stage from its schematic), because the input stage, biased just below its trip, leaves a last gate pulse of up to 0.9 ns at ss, and the drawn MID's capacitance lengthens it. Three attempts (design note "Drain peak when the carrier stops under a settled VDRAIN") either left the peak above 5.5 V or cost the Pout margin at ss, 85 C. The datasheet says what the stage does and that the integrator must take VDRAIN to 0.3 V when the carrier is lost.
     - Row carrier_stop_vds_peak (at most 5.5 V, eight phases at every corner), in signoff/pending with its best figure; rows carrier_stop_gate (printed) and carrier_stop_current (at most 1 mA). ``make crossings`` runs the bench at 90 degrees at six crossings.
   * - MR5
     - low
     - A 2:1 load at ff, -40 C drives the drain to about 6.1 V at 135 to 225 degrees, below the 11.0 V to which the kit documents the switch's models.
     - As LR6: the load-pull bench and the datasheet's "Load mismatch" with the rating.
     - Rows loadpull_vds_peak, loadpull_vds_min and loadpull_power (loadpull bench, eight phases at ff, -40 C, printed).
   * - DS1
     - medium
     - The merged enable header drew under 1% of its fingers' off current at the slow corners (gmin counted once a device): EN-low figures read 6 dB low.
     - Merged as one finger times mult and m.
     - Row merged_off_current.
