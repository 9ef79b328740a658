# Idle bench lost its timestep with pa_hold in place

**Seen.** In the first whole sign-off run with pa_hold, one mismatch sample of row idle_current_mismatch (tt sample 3) gave no value. Two of the six power-up runs stopped at 150 ns with "Timestep too small", at node xpkg.in_w.

**Cause.** The step collapsed at the 150 ns corner of the PWL ramps, where a supply starts to rise, in that one sample. It reproduced on the run's own deck outside signoff. Gear integration did not remove it.

**Fix.** The ramp runs hold the transient step to at most 0.5 ns (`tran 20p 1u 0 0.5n`). The same deck then ran all 13 runs of that sample, and the whole sign-off passed with all ten samples.
