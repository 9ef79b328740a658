# Hold blind after a VDDA rise

**Seen.** With VDRV up first, a VDDA ramp lifted SENSE through the coupling capacitor far above its rest level, and the bias brought it back only slowly. With about 1 uA of bias, SENSE was still 0.8 V above its rest 200 ns after the ramp, and a 5 ns VDDA fall then passed without a trip (123 mA, 11.3 V at tt). At ss_cold, where the bias is a fifth of that at tt, SENSE was still 0.2 V above its rest 200 ns after the ramp, and the hold stayed quiet through the fall (the stage is slow enough there not to need it). These runs used a scratch deck outside the repository.

**Cause.** A VDDA rise drives SENSE up until the drain junction of MPD clamps it at about VDRV + 0.5 V. The mirror is then off, and only MB's bias current discharges the 0.5 pF, about 1.4 V, which takes some 350 ns at 2 uA. Until SENSE is back, a fall has to cover that distance before the mirror conducts.

**Fix.** CK (75 fF) couples a VDDA rise onto KICK, which turns MK on and holds SENSE down for the length of the rise. Two 0.5/20 um nfets leak KICK back to PGND afterwards, and the mirror brings SENSE up to its rest level from below, which is quick. The hold may fire while VDDA rises, which pulls net inv to where the input stage holds it anyway. In the idle bench's last run, VDDA comes up 300 ns before the fall, and the switch stays off at every corner.
