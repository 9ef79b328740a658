# Local decoupling in long MOS fingers

**Seen.** The local VDRV decoupling MDRV1 was 1000 by 4 um of nfet_01v8 (about 32 pF) and the local VDDA one MDDA1 125 by 4 um (4 pF). Under a long finger the channel is a distributed resistance, about 1.2 ohm in series with MDRV1 and 10 ohm with MDDA1 at ss_cold. For MDRV1 that is a time constant near 40 ps, as long as the gate edges it supplies. The kit's model is quasi-static and treats both as ideal capacitors, so no bench could show it.

To see the effect, we split every decoupling device into four series devices of a quarter of its length, so that the channel becomes an RC ladder, in a copy of the ss_cold top deck outside the repository. The results at ss_cold:

| decoupling | channel | Pout (dBm) | least VDRV (V) | VDRV swing per cycle (V) | VDDA ripple (mV) |
|---|---|---|---|---|---|
| 4 um local parts | ideal | 10.658 | 1.586 | 0.068 | 13.7 |
| 4 um local parts | four segments | 10.596 | 1.584 | 0.071 | 14.9 |
| 1 um local parts | ideal | 10.677 | 1.587 | 0.063 | 11.2 |
| 1 um local parts | four segments | 10.652 | 1.590 | 0.059 | 12.8 |

The long fingers cost 0.06 dB of Pout at ss_cold, about a tenth of its margin, half of it through VDRV and half through VDDA. The VDRV dip per edge stays near 0.07 V. A hand estimate had put it at 0.14-0.21 V, which the segmented runs do not show.

**Cause.** At a given capacitance, a MOS capacitor's channel resistance grows with the square of its finger length, and the model has no element for it.

**Fix.** The local parts are in 1 um fingers, VDRV 4000 by 1 um (33 pF) and VDDA 500 by 1 um (4 pF), whose channels are about 0.08 ohm and 0.6 ohm. Long fingers stay only in the bulks, behind the damping resistors, where their channel adds to the damping. In the quasi-static model the shorter fingers slowed the gate fall at ss_cold by 0.04 ps. The VDRV bulk was raised from 48 to 79 pF and both damping resistors were lowered from 4 to 3 ohm, which with the bulks' own channel (about 0.5 ohm on VDRV and 1 ohm on VDDA in silicon) keeps the branch near 4 ohm. Against the old decoupling, Pout at ss_cold is then 10.677 dBm (from 10.658), the gate fall 44.48 ps (from 44.64) and the DC power at tt 62.59 mW (from 62.64). The bias loop's phase margin at tt went from 97.79 to 97.74 degrees, which comes from the 3 ohm on VDDA.

With the channels segmented, the new decoupling loses 0.025 dB at ss_cold, mostly in the bulks. Row vdrv_min prints the least on-chip VDRV at ss_cold.
