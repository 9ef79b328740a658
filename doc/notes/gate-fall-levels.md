# Gate fall time read from the undershoot

**Seen.** At ss_cold the measurement gave a gate fall time of 166 ps, where the waveform showed about 45 ps.

**Cause.** The 10% and 90% levels were taken from the minimum and maximum of the gate in the window. The gate undershoots to -0.22 V after each fall, so the 10% level sat at -0.03 V, which the gate only reached at the end of its tail.

**Fix.** The levels are now taken from the settled low and high, the medians of the samples below and above the middle of the range. A test with an undershoot after each fall holds the fall time to its known value.
