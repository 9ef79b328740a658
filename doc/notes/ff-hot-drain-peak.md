# Drain peak over 5.5 V at ff_hot with a 100 ohm design load

**Seen.** With the network solved for R = 100 ohm, the top bench gave a drain peak of 5.67 V in the settled cycles at ff_hot (VDRAIN 1.42 V), and 5.91 V over the whole run.

**Cause.** The 1.2 mm switch has less drain capacitance than the 0.559 pF that class E wants at 100 ohm, and at ff with low capacitance it has less still. With too little shunt capacitance the drain pulse is taller than 3.56 times the supply.

**Fix.** The design load is now 110 ohm, for which the shunt capacitance is 0.508 pF, and the network was solved again with the package inside it (Lfeed 6.57 nH, L0 17.96 nH, C0 0.371 pF, Lm 3.584 nH, Cm 0.770 pF). The settled peak at ff_hot fell to 5.33 V. Pout at ss_cold dropped by about 0.6 dB, to 10.7 dBm.
