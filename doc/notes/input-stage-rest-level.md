# Input inverter output near mid-rail at rest

**Seen.** With one input inverter, its output rested at 0.70 V at tt with no carrier. While VDRV ramped up with VDDA and VDRAIN up, the taper read that level as a high, and the switch drew 69.5 mA with the drain reaching 7.3-7.6 V. With VDRV falling first it drew 90 mA.

**Cause.** Near its trip the input inverter has a gain of only 6 to 16, so a 30 mV offset leaves its output a few hundred millivolts from mid-rail, which a taper on a ramping VDRV can read either way. Closing this with a larger offset would have needed over 100 mV at ff_hot, which costs too much duty cycle.

**Fix.** pa_input has a second inverter (6/12 um), so its output rests at AGND. There are now eight inversions from the gate input to the switch gate, so the bias rests below the trip. The taper keeps an odd count, so the switch gate stays low while VDDA is off.
