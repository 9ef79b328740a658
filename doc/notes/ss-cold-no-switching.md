# No switching and short duty cycle at ss, -40 C

**Seen.** With a three-stage taper whose first stage was 12/24 um, the stage ran at tt and ff_hot but the gate stayed low at ss_cold (VDDA and VDRV 1.62 V). With a larger input inverter the gate switched, but at a 36% duty cycle, and Pout fell to 2.8 dBm. The drain then rang back up before turn-on, so the switch closed on 3 V.

**Cause.** At ss and -40 C the thin-oxide PMOS is far weaker than the NMOS at 1.62 V. The input inverter's output reached only 0.76 V, below the first taper stage's threshold. Once it switched, every slow pull-up shortened the high pulse, and the final inverter's weak pull-up (500 um) cost the most.

**Fix.** The taper has five stages with a 3/6 um first stage, which keeps the input stage lightly loaded, the input stage is stronger (input-stage-too-weak.md), and the final pull-up went to 700 um. The duty cycle is now 49-52% at every corner.
