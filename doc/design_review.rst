Design review
=============

The plan of the class-E stage was reviewed twice before and during the first cut. The first review recomputed the plan's budgets by hand (DR1 to DR11). The second read the plan for supply sequences, start-up transients and the low end of the envelope supply (SR1 to SR3). Each case below held for the plan. The last column names the run that covers it; the figures are those of the CI run quoted in the README.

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
     - Switch 1.2 mm in 7.5 um fingers. The design load was raised to 110 ohm so that this width fills the 0.508 pF it needs.
     - Row vds_peak at every corner. The model bench, which will print the switch's C(V), is not built yet.
   * - DR3
     - high
     - With no carrier, the replica holds the input inverter at its trip point, and the chain can resolve the offset to a high gate, so the switch draws 170-200 mA through Lfeed.
     - The replica is an exact copy of the first input inverter, and a resistor pair sets BIAS 28-35 mV below its trip, on the switch-off side (about 8 sigma at tt). A second input inverter makes the input stage rest at AGND, and the odd taper count keeps the gate low while VDDA is off.
     - Rows idle_current (every corner), idle_current_mismatch (10 samples) and idle_vds_peak (idle bench, six supply orders).
   * - DR4
     - high
     - Termination, input stage and replica on PGND see 0.2-0.27 V of ground bounce against the board, which moves the duty cycle.
     - Termination, input stage and bias on AGND with its own wire. VDRAIN and the match's shunt arm return on chip.
     - The top bench prints pgnd_f0_v, pgnd_2f0_v and duty_pct at every corner.
   * - DR5
     - high
     - 5 pF on VDDA resonates with its 1 nH wire at 2.2 GHz.
     - Each rail has an undamped local part and a larger damped bulk (VDDA 5 pF plus 45 pF behind 2 ohm), resonating well below 1.1 GHz.
     - The top bench prints vdda_ripple_v. Every bench carries the package model.
   * - DR6
     - high
     - The class-E load was tuned without the output pad, its wire and the 0.32 nH ground, so the drain sees about 134 ohm and Pout drops 1.2 dB.
     - The match is solved with the pad, the wire and the ground inductance inside it.
     - Rows pout and vds_peak at every corner. Row model_agreement waits for the model and is listed in signoff/pending.
   * - DR7
     - medium
     - Lfeed's Q-30 resistance costs about 8% of the DC power, not 3%.
     - Budget corrected.
     - Row drain_efficiency at every corner.
   * - DR8
     - medium
     - A C-only extraction leaves gate-poly RC out, and a long finger contacted at one end adds 15-25 ps of fall time.
     - Fingers at most 8 um (7.5 um), poly contacted at both ends in the layout.
     - One RC extraction of the drawn core. The core is not drawn yet, so this is listed in signoff/pending.
   * - DR9
     - medium
     - At VDRAIN 0.3 V, the gate-drain charge injected at each edge is comparable with the load current, so a model of Ron and C(V) alone departs by 1.4-4 dB.
     - The model drives Cgd from the gate waveform and includes the drain-body diode.
     - Model against transistors at 0.3, 0.8 and 1.35 V. The model is not built yet (signoff/pending).
   * - DR10
     - low
     - Driver power is about 30 mW at tt, so PAE is under 30%.
     - Budget corrected. Non-overlapping drive of the final inverter is the lever.
     - The top bench prints pdc_mw and pae_pct at every corner. The pae row is a stretch row.
   * - DR11
     - low
     - A switch of many fingers makes each long run slow, and the band deck is the critical path of CI.
     - The switch is one device with nf = 160 in the schematic, and a 24 ns run takes seconds.
     - CI wall time and bench times are recorded in the README.
   * - SR1
     - high
     - VDRV and VDRAIN are up and VDDA ramps in 100 ns. If the input gate lags the trip point, the gate goes high, Lfeed reaches 170-200 mA, and at turn-off the drain flies far past 5.5 V. No row looked at the drain during idle.
     - BIAS is decoupled to VDDA and the replica node to AGND, so BIAS follows about 0.4 of a VDDA ramp against 0.47 for the trip and errs to the switch-off side. The bias resistor and coupling capacitor lag by about 1.4 ns. The idle bench ramps the supplies down as well as up.
     - Row idle_vds_peak, the peak drain voltage over every supply order at every corner.
   * - SR2
     - high
     - With VDRAIN settled and an abrupt carrier, the first turn-off drives the drain higher than the steady state, and a peak taken over the last cycles misses it.
     - The peak is taken over the whole run. VDRAIN, the envelope supply, must rise only once the carrier is present, and the benches ramp it that way.
     - Row vds_peak (top bench, whole run). With an abrupt carrier and VDRAIN settled, ff_hot gave 5.58 V, recorded in doc/notes/carrier-start-peak.md.
   * - SR3
     - high
     - MOS decoupling on VDRAIN loses most of its capacitance at a 0.3 V envelope and resonates with its wire near f0.
     - VDRAIN is decoupled with MIM capacitors (9 pF local and 20 pF behind 2 ohm), which hold their value at any voltage.
     - Row supply_impedance, the VDRAIN node impedance at 1.95 GHz with VDRAIN at 0.3 V. The model is to carry the same decoupling.
