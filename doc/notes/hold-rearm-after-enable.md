# pa_hold slow to re-arm after EN rises

**Seen.** With EN low, pa_hold's reference is off and SENSE floats up towards VDRV. When EN rose, SENSE took over 200 ns at ss_cold to come back within 5 mV of its rest, far longer than the enable's 100 ns hold of the switch gate, so the stage ran for a while with the hold blind to a VDDA fall. These runs used the enable_ready bench of this repository at ss_cold.

**Cause.** The mirror's bias, about 2 uA at ss_cold, has to pull the 0.57 pF of SENSE down by some 0.45 V. A first mend kicked SENSE down at once; it then came back from below within 40 ns, but left a tail of some 30 mV that decayed over 100 ns, because the switch that opened the reference sat at MR's source, so MR's 12 by 20 um channel had to recharge through the reference itself.

**Fix.** ENH's rise couples through 75 fF onto PK, which decays through 107 kohm in about 8 ns and turns a 4 um nfet on SENSE on for that time, so SENSE starts below its rest and the mirror brings it up quickly. The reference's switch is a pfet between VDRV and MR's drain, so MR's gate stays at VDRV and its channel is there at once. The hold is then at rest 109 ns after EN rises at ss_cold, with the duty, and 68 to 89 ns at ff_hot and tt.
