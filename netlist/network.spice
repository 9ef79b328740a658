* network: DC feed, series resonator and output match of the class-E stage
* Inductors carry the series resistance of Q 30 and capacitors that of Q 100, both at 1.95 GHz.

* The drawn core puts about 0.63 pF on the drain. The series branch shows 90 + j26 ohm
* at f0 with the pad and wire inside it, 0.4 dB more power than the 105 ohm of the first
* match for the same drain peak at ff, -40 C. The excess reactance and the longer feed
* bring the drain down before the gate rises.
.subckt network vdrain drain out pgnd lfeed=6.243n l0=18.77n c0=0.40p lm=2.199n cm=0.7141p w0=12.2522e9

* finite DC feed, parallel-circuit case
lfd vdrain fd1 {lfeed}
rfd fd1 drain {w0*lfeed/30}

* series resonator, loaded Q about 2
l0 drain r1 {l0}
rl0 r1 r2 {w0*l0/30}
c0 r2 r3 {c0}
rc0 r3 mid {1/(w0*c0*100)}

* L match to the output pad; the shunt arm returns on chip
cm mid m1 {cm}
rcm m1 pgnd {1/(w0*cm*100)}
lm mid m2 {lm}
rlm m2 out {w0*lm/30}
.ends network
