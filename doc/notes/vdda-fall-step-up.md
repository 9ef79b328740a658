# Switch on during a 5 ns VDDA fall, after the input step-up

**Seen.** With the input step-up in place (the kit's spiral into a 174 ohm termination), the idle bench's 5 ns VDDA fall under settled VDRV and VDRAIN drew 17 mA from VDRAIN at tt and 18.2 mA at ff_hot (row vdda_fall_current, at most 1 mA). With the 50 ohm termination at the pad and everything else the same, the same fall drew 0.21 mA.

**Cause.** While VDDA falls, the input inverter's trip falls with it faster than GIN, which lags BIAS by up to 0.2 V through RB and CC, so the input inverter flips and the second inverter's output (net inv) rises until pa_hold pulls it down. Probing GIN, BIAS, MID and inv showed GIN almost unchanged by the step-up, but inv peaked at 1.3 V against 1.0 V with the 50 ohm termination. The hold was catching a pulse that only just failed to pass through the taper, and the step-up's small change at the input was enough to let it through.

**Fix.** RB went from about 1.4 kohm to 560 ohm, so GIN follows BIAS with a 0.6 ns lag instead of 1.4 ns. The fall then draws 0.21 mA at tt and 0.16 mA at ff_hot, and Pout with 0.5 mW available falls by 0.03 dB at ss_cold_rc_low. The bias loop's phase margin (95.6 degrees at worst) and the least offset over mismatch (19.3 mV) did not move, and the start-up at ss_cold went from 117.7 to 116.5 ns. Runs: `signoff sim signoff/pintail.toml idle --corner tt,ff_hot --samples 0` with RB at 1.4 kohm, 560 ohm and 280 ohm, then the input_range, bias and offset benches at the four corners (offset over 10 samples) with 560 ohm, against a whole `signoff run` with 1.4 kohm.
