# Input inverter too weak to switch the taper

**Seen.** In the first top-bench run at tt the switch gate never moved. The input inverter (Wn/Wp 2/4 um) swung only from 0.12 V to 0.99 V at 1.95 GHz into the first taper stage and its wire, and the taper's first stage never crossed its threshold.

**Cause.** With 0.32 V peak at its gate, the input inverter works as a linear amplifier at f0, with a gain of about gm/(2 pi f0 C). A 2/4 um device cannot reach the 2.5 or so of gain that a rail-to-rail swing into 50 fF needs.

**Fix.** The input stage became stronger and its load lighter: its first inverter is now 12/24 um, followed by a second inverter of 6/12 um that drives a 3/6 um first taper stage (see input-stage-rest-level.md for why there are two).
