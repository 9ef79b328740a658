# Drain peak when the carrier stops under a settled VDRAIN

**Seen.** The carrier_stop bench cuts the carrier within 1 ps with EN high and VDRAIN settled. At ss_cold the whole-run drain peak depends on where in the cycle the carrier stops: 4.20 V (the steady state's 4.18 V) at 0, 45, 270 and 315 degrees, but 5.97, 5.86 and 5.75 V at 90, 135 and 180 degrees. At tt, ff_hot and ff, -40 C the peaks stay within 0.2 V of the steady state. These runs used this repository's benches on the stage with the enable (`signoff sim` at ss_cold with `--at stop_phase=...`).

**Cause.** After the stop, GIN settles at BIAS, 27 to 31 mV below the input inverter's trip. At ss, -40 C the first inverter carries little current there, so its output MID climbs back to its rest level over about a nanosecond, and until MID passes the second inverter's trip the switch gate stays high. The last gate pulse lasts about 0.9 ns instead of 0.26 ns (ss_cold, 90 degrees): Lfeed's current grows at VDRAIN / 6.24 nH, about 0.2 A/ns, and the series resonator's current goes through the switch, so at the late turn-off both go into the drain capacitance. A stop that leaves the gate low (0 degrees) ends cleanly.

**Attempts, none kept.**
1. RB halved (280 ohm), so that GIN returns to BIAS sooner: 5.99, 5.85 and 5.78 V at 90, 135 and 180 degrees at ss_cold, no change, since GIN is back at BIAS within 0.5 ns and it is MID that is slow.
2. The second inverter's pull-down doubled (8 um), so that it turns inv low at a lower MID: 5.70 V at worst at ss_cold, but the gate's duty fell by 3 points and Pout at ss, 85 C fell from 10.90 to 10.56 dBm. At 16 um Pout fell to 10.12 dBm and the peak rose to 6.28 V at 90 degrees.
3. A larger offset of BIAS below the trip (RD 57 kohm, about 40 mV): 5.35 V at worst at ss_cold, but 5.69 V at ss_cold_rc_low, with Pout at ss, 85 C and 0.5 mW available down by 0.1 dB. With RD 43 kohm (about 50 mV) the worst at ss_cold rose again to 5.59 V at 90 degrees, and Pout at ss, 85 C fell to 10.80 dBm at 1 mW and 10.69 dBm at 0.5 mW, which leaves the resistance of the drawn core (0.4 dB at ss, 85 C) without its margin.

**Where it stands.** The row carrier_stop_vds_peak (at most 5.5 V, eight stop phases at every corner) stays in signoff/pending with its best figure. The peak is below the 11.0 V to which the kit documents the switch's models. Holding 5.5 V needs the last gate pulse cut short after the carrier goes, which the linear input stage biased just below its trip cannot do at ss without costing the Pout at the bottom of the input range that the offset was chosen for. The datasheet states what the stage does and what the integrator must do when the carrier is lost with VDRAIN up.

**With the blocks drawn.** The drawn input stage puts wiring and device-strip capacitance on MID, which slows MID's climb back after the stop further. With every active block from its extraction (the README's CI run) the worst peaks are 8.67 V at ss_cold (90 degrees; 7.34 V at 135 and 6.46 V at 180) and 8.14 V at ss_cold_rc_low (90 degrees; 8.10 V at 135 and 7.57 V at 180), against 5.97 and 6.21 V with the input stage from its schematic. With the first drawing of the input stage, which carried 28 fF of wiring on MID against 17 fF now, they were 8.63 and 8.89 V (`signoff sim signoff/pintail.toml carrier_stop --corner ss_cold,ss_cold_rc_low`), and a copy of that extraction with all of pa_input's wiring capacitors taken out gave 6.72 V at ss_cold_rc_low. At tt and ff_hot the peaks stay at 5.31 and 5.37 V at worst. The redrawn MID (design note "Drawn input stage: wiring on MID") brought the input-range row back within its limit but left this peak where it was, because what sets it is how long MID takes to pass the second inverter's trip at ss, -40 C, and most of MID's capacitance now belongs to the devices. The row stays open for the same reason as before; the figures are below the 11.0 V to which the kit documents the switch's models.
