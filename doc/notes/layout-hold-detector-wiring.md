# Drawn hold too slow in a fast VDDA fall

**Seen.** With the first drawn pa_hold, the stage failed a 5 ns VDDA fall under settled VDRV and VDRAIN. The input stage's output INV pulses up a few tenths of a nanosecond into the fall, and the hold pulled it down too late: INV peaked at 1.16 V at tt and 1.41 V at ff_hot, the switch turned on, and VDRAIN drew 22.6 mA at tt and 42.7 mA at ff_hot, against 0.15 mA with the hold's schematic and a 1 mA limit. HOLD crossed 0.9 V 220 to 240 ps later than on the schematic. These runs used a scratch deck outside the repository, the end of the idle bench with pa_hold's merged extraction.

**Cause.** The wiring on the detector's slow nodes. FALL is charged by MPO's current in excess of MS's, a few uA, and the rows-and-channel floorplan dropped every S/D strip to a channel track up to 10 um away. That put 5.8 fF of wiring on FALL, 6.7 fF on CASCODE and 6.7 fF on FALL_N, which MNA pulls down while it is barely on. Removing only the wiring capacitors of FALL and CASCODE from a copy of the extraction brought ff_hot down to 0.22 mA.

**Fix.** MPO is now 30/0.25 um in four fingers and MS 3/0.5 um in two, which doubles the current into FALL at the same trip ratio of 1.5. The hold then draws 35 uA from VDRV at tt (7 uA at ss_cold, 74 uA at ff_hot) instead of 25 uA. The detector chain is drawn apart, left of the rows, with a 1.7 um gap of its own between its pfets and nfets. CASCODE is one m1 bar under the mirror, FALL one m1 drop from MPC onto MNA's gate contact and one bar to MFD and MS, HOLD one bar along the nfets, and FALL_N one short m2 riser. MPO and MPD share one common-centroid diffusion whose S/D contacts cover the middle 40% of each strip, because full-length li strips facing each other across the gates put 2 fF between CASCODE and VDRV. FALL now carries 1.5 fF of wiring, CASCODE 2.1 fF, FALL_N 1.9 fF and HOLD 1.7 fF, and HOLD crosses 0.9 V about 50 ps after the schematic. Most of what is left on FALL and CASCODE belongs to the devices themselves (li facing li across a gate, and MNA's gate contact), and the rest to the 2.7 um bar that three minimum-spaced nfets need.

| Corner | VDRAIN current, first layout | VDRAIN current, now | INV peak, first layout | INV peak, now | INV peak, schematic now |
|---|---|---|---|---|---|
| tt | 22.6 mA | 0.15 mA | 1.16 V | 0.73 V | 0.62 V |
| ss_cold | 0.18 mA | 0.17 mA | 0.02 V | 0.01 V | 0.01 V |
| ff_hot | 42.7 mA | 0.15 mA | 1.41 V | 0.95 V | 0.84 V |

The switch starts to conduct with INV somewhere above 1.1 V. Row hold_inv_low of the hold's own configuration went from 1.08 ns to 0.79 ns at ss_cold.
