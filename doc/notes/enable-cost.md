# Output power lost to the enable's switches

**Seen.** The first cut of the enable, with a 24 um series nfet in the taper's first stage, 72 um footers under the replica and the input inverter, and a 4 mm header, gave 0.13 dB less Pout at ss, 85 C (10.82 against 10.95 dBm) and a gate fall 1.0 ps slower. These runs used `signoff sim` of the top bench on this repository at ss_cold with `--at temp=85`.

**Cause.** Each switch adds resistance in a path that the carrier uses. Taken one at a time: the header gave 0.03 dB (less on the driver's rail), the footers 0.03 dB (less gain in the input inverter), and the series nfet 0.05 dB, since it weakens the first stage's skewed pull-down and so shortens the switch gate's high time by 0.8 point.

**Fix.** The series nfet is 96 um (twelve times the stage's 8 um), the footers 144 um, the header 6 mm. Pout at ss, 85 C is then 10.90 dBm, 0.05 dB below the stage without the enable, and the gate fall 0.6 ps slower.
