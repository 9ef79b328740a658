# Late switch turn-on with the passives at their low end

**Seen.** At ss, -40 C, 1.62 V and VDRAIN 1.28 V with the resistors and capacitors at their low end, the top bench gave 9.53 dBm, a drain efficiency of 56.1% and a gate duty cycle of 46.5%, against 10.66 dBm and 52.0% with them at their high end (ss_cold). The switch gate rose about 40 ps later, and the switch turned on with 1.8 V on its drain.

**Cause.** The 50 ohm poly termination. Its sheet resistance and temperature move it by about 10% each way, and the carrier at the input pad went from 0.326 V peak with the resistors high to 0.282 V with them low. The first input inverter amplifies the carrier linearly, so a smaller carrier gave a smaller, slower swing at its output that did not reach AGND, and the second inverter read it with a shorter high time (38.7% against 44.1%). The taper carried that into the switch gate. Putting the termination alone at its low end at ss_cold gave 10.39 dBm and 50.4%, and compensating it at the low corner gave 10.45 dBm and 50.4%, so the termination accounts for most of the loss. The replica's offset moved by only 4 mV (34.5 to 38.4 mV).

**Fix.** The input stage now tolerates the spread instead of the termination being trimmed. The first inverter went from 12/24 um to 18/36 um (and the replica with it) and the second from 6/12 um to 4/8 um, which gives more gain at f0 into a lighter load. With the same netlists otherwise, the low corner gave 10.27 dBm and a 49.5% duty, and ss_cold 10.57 dBm and 51.5% (`signoff sim signoff/pintail.toml top --corner ss_cold_rc_low`, then `--corner ss_cold`). The crossing is the project corner ss_cold_rc_low, so every row runs there. The cost is about 0.2 mW of VDDA power at tt.
