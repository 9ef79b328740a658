# Drain peak over 5.5 V at ff

**Seen.** With a 1.2 mm switch and the network solved for R = 100 ohm, the top bench gave a drain peak of 5.67 V in the settled cycles at ff_hot (VDRAIN 1.42 V). Raising the design load to 110 ohm brought ff_hot to 5.33 V, but the ff, -40 C crossing then gave 5.56 V settled and 5.63 V over the whole run, while Pout at the ss, 85 C crossing fell to 10.2 dBm.

**Cause.** A 1.2 mm switch has less drain capacitance than class E wants at 100 ohm (0.559 pF), and less still at ff with low capacitance. With too little shunt capacitance the drain pulse is taller than 3.56 times the supply. Raising the load eases the peak only by giving up output power, and at ff and -40 C the stronger switch and a slightly shorter duty cycle raise the peak again.

**Fix.** The switch is 1.44 mm (192 fingers of 7.5 um), and the design load is back at 100 ohm, with the network solved again with the package inside it. The ff, -40 C peak is 5.27 V and the ss, 85 C output power 10.54 dBm. Both crossings are rows of the project's own (vds_peak_ff_cold, pout_ss_hot and gate_fall_ss_hot). The cost is about 1.5 mW of driver power at tt.
