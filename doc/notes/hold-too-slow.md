# Hold too slow for the input stage

**Seen.** The first versions of pa_hold fired too late in a 5 ns VDDA fall at tt. A mirror biased at about 1 uA with a 0.25 pF coupling capacitor raised HOLD only after VDDA had dropped by 0.4 V, 1.1 ns into the fall, and the switch still drew 99 mA with a drain peak of 7.3 V. Lowering the trip ratio and the first inverter's threshold brought it to 45 mA and 4.6 V. These runs used a scratch deck outside the repository (the stage with VDDA dropping in 5 ns under settled VDRV and VDRAIN).

**Cause.** The input stage flips after about 50 mV of the fall, about 0.15 ns into a 5 ns fall, and the taper passes a high on net inv to the gate about 0.3 ns later. The hold has to see the first 50-100 mV of the fall. A mirror in strong inversion at 1 uA grows its current only a few times for such a drop, which charges the detector node too slowly.

**Fix.** MPD and MPO are 15/0.25 um, which keeps them close to weak inversion at 10 uA (tt), so a 50-100 mV drop multiplies MPO's current many times. The detector node FALL carries little capacitance: MPO drives it through the 2 um cascode MPC, MS has a 0.5 um length, and the first inverter's pull-up MPA has its gate at PGND, so only MNA's gate sits on FALL. The coupling capacitor is 0.5 pF, seven times the gate load on SENSE. The switch now stays off in a 5 ns fall at every corner (design note "Switch on during a fast VDDA fall"). The cost is the 25 uA that the hold draws from VDRV at tt.
