# Phase margin measure failing on the bias loop

**Seen.** Once BIAS was taken from the replica node through a resistor, the broken loop gain crossed unity near 60-100 GHz, where the replica's gate-drain capacitance adds phase, and the phase margin measure found no valid crossing.

**Cause.** The replica node itself had almost no capacitance, so the loop's bandwidth was set by device parasitics.

**Fix.** A 0.5 pF MIM capacitor on the replica node sets the dominant pole, for a unity-gain frequency of 0.1-2.5 GHz and a phase margin of 98-123 degrees. Moving all of BIAS's decoupling onto that node instead broke the case of VDDA falling first (126 mA), so the 1 pF to VDDA stays on BIAS.
