# Switch on during a fast VDDA fall

**Seen.** With VDRV and VDRAIN up and no carrier, VDDA falling to 0 V in 3 to 15 ns turned the switch on for about 5 ns at tt, drawing 110-127 mA, and at turn-off the drain flew to 12.2-12.4 V (14.0 V at ff_hot with a 3 ns fall). A 20 ns fall at tt and falls of 15 ns or more at ff_hot were safe, and ss_cold was safe down to 3 ns. These runs were made in a review outside the repository. The idle bench now has the case as its last run (VDDA to 0 V in 5 ns at 450 ns, the other supplies settled). Without the hold, `signoff sim signoff/pintail.toml idle --corner tt --samples 0` gives a drain peak of 11.26 V and 123 mA, and `--corner ff_hot` 13.34 V and 150 mA.

**Cause.** The gate input GIN follows BIAS through RB (about 1.4 kohm) while CC (1 pF) holds it to the grounded input, and BIAS follows only about 0.4 of a VDDA step against 0.47 for the trip point. During a fall both lags leave GIN above the falling trip, which is the switch-on side since the stage has eight inversions. The input stage flips after about 50 mV of the fall, so in a 5 ns fall net inv starts to rise about 0.15 ns after VDDA starts to move, and the gate follows about 0.3 ns later.

**Fix.** A capacitor from GIN to VDDA that tracks the trip (about 0.9 pF) would halve the carrier at GIN, which ss_cold cannot afford, so the fix is a hold in the VDRV domain, pa_hold, on net inv. CD couples VDDA onto SENSE, the gate of the mirror MPD and MPO, which rests one pfet drop below VDRV with 10 uA at tt. A fall pulls SENSE down with VDDA, MPO's current grows nearly exponentially, and once it passes the 1.5 times its rest current that MS can sink, FALL rises, two inverters raise HOLD and MH pulls net inv to PGND. The hold stays on until SENSE is back at its rest level, after VDDA is down. A VDDA rise does not blind it, because CK and MK hold SENSE down while VDDA rises (design note "Hold blind after a VDDA rise"). The hold never looks at the level of VDDA, so VDDA may sit anywhere in its range against VDRV.

With the hold, the idle bench (`signoff sim signoff/pintail.toml idle --corner CORNER --samples 0`, with `--at temp=...` for the crossings) gives:

| corner | tt | ss_cold | ff_hot | ss_cold_rc_low | ff, -40 C | ss, 85 C | tt, 85 C |
|---|---|---|---|---|---|---|---|
| drain peak, 5 ns fall (V) | 1.352 | 1.282 | 1.422 | 1.282 | 1.422 | 1.282 | 1.352 |
| VDRAIN current peak, 5 ns fall (mA) | 0.21 | 0.22 | 0.17 | 0.22 | 0.20 | 0.22 | 0.29 |
| idle drain peak, every order (V) | 1.379 | 1.337 | 1.425 | 1.344 | 1.484 | 1.289 | 1.357 |

The switch no longer conducts, and what is left of the VDRAIN current is the decoupling answering the fall through the package. The bound of 1 mA in row vdda_fall_current lies more than three times above what the decoupling draws and well below what a switch that turns on draws (a few to tens of milliamperes for a partial turn-on, over 100 mA without the hold). The idle current and the idle drain peak of the twelve ramp runs hardly move (1.38 V at tt before and after). The hold does not fight the input stage: the input stage rests at AGND with no carrier, which is where the hold pulls net inv, and with the carrier on HOLD stays below 0.09 V (a scratch copy of the top bench at ss_cold that saves it).

A faster fall is harder, because the input stage then flips sooner. With `--at vdda_fall=2n` the switch turns partly on: 18.3 mA and a drain peak of 3.50 V at tt, 85 C, and 2.5 mA and 1.80 V at ff_hot. The drain stays well below 5.5 V, but the current row fails there. Slower falls inside the range that failed without the hold are clean: 20 ns at tt gives 1.351 V and 0.06 mA, and 12 ns at ff_hot 1.421 V and 0.13 mA. Falls of 100 ns are covered by the twelve ramp runs. In a scratch copy of the top bench outside the repository, with the carrier on and VDDA falling to 0 V in 5 ns at 16 ns, the drain stayed at its running peak (4.78 V at tt, 5.12 V at ff_hot, 4.24 V at ss_cold), where the stage without the hold reached 10.96 V at tt.

The hold draws 25 uA from VDRV at tt (5 uA at ss_cold, 53 uA at ff_hot). Its drain on net inv lowers the duty cycle by 0.2-0.5 points and Pout by up to 0.06 dB (ss_cold, top bench), and the idle bench now takes 89 s at tt instead of 54 s. The new run adds about 2 s of that (56 s without the hold), and the hold's own nodes the rest.

The crossings run (`make crossings`) then found one case that the hold does not cover. At ff, 85 C with VDRV and VDDA at 1.62 V and VDRAIN at 1.28 V, a 5 ns fall still turns the switch partly on: 10.3 mA from VDRAIN and 2.82 V on the drain. A 10 ns fall there gives 0.14 mA and a 20 ns fall 0.05 mA. Three mends were tried with `signoff sim signoff/pintail.toml idle --corner ff_hot --at vdd=1.62 --at vdrain=1.28`:

| mend | VDRAIN current in the 5 ns fall (mA) | cost |
|---|---|---|
| none | 10.3 | |
| MH 8 um, MPB 4 um | 1.70 | |
| MS 1.25 um, a trip at 1.25 times the rest current | 0.22 | the hold fired at rest in one of ten mismatch samples at ff_hot (Pout 5.81 dBm) |
| MH 12 um, MPB 4 um | 0.73 | the larger drain on net inv took Pout at ss, 85 C from 10.11 to 10.06 dBm and at ss_cold_rc_low from 10.21 to 10.06 dBm |

None is kept, because the last one spends most of the Pout margin at ss. The README's supply sequence lets VDDA fall in 10 ns or more with VDRAIN up, where it asked for 100 ns before, and the 5 ns rows hold at every corner. The case is listed in signoff/pending. VDRV still must not move faster than 0.02 V/ns while VDRAIN is up, and VDDA must not come back while VDRAIN is up, since neither case has been simulated.

With the input step-up, the gate tank and the 560 ohm bias resistor (design notes "Pout margin at the slow corners: attempts" and "Switch on during a 5 ns VDDA fall, after the input step-up"), `make crossings` gives 11.7 mA for a 5 ns fall at ff, 85 C with the rails at 1.62 V (10.3 mA before), and 15.4 mA at ff, 85 C with resistors and capacitors high, which drew 0.17 mA before. A 10 ns fall draws 0.125 and 0.115 mA there, and a 7 ns fall 0.18 mA at the second (`signoff sim build/crossings/crossings.toml idle --corner ff_hot_rc_high --at vdda_fall=10n,7n --samples 0`, and `--corner ff_hot --at vdd=1.62 --at vdrain=1.28 --at vdda_fall=10n`). The supply sequence's 10 ns therefore still holds, and both 5 ns cases are listed in signoff/pending.

With the enable (pa_enable and pa_enable_drv, which also hold the switch gate from the taper once VDDA is below about half of VDRV), `make crossings` gives 15.7 and 16.2 mA for the same two 5 ns falls, and a 10 ns fall draws 0.13 to 0.14 mA there (the same two `signoff sim` commands with `--at vdda_fall=10n`). The enable's hold comes too late in a 5 ns fall to help. Why the current rose from 11.7 and 15.4 mA was not analysed. The 5 ns cases stay in signoff/pending.

With every active block drawn and the drawn hold reworked (design note "Drawn hold too slow in a fast VDDA fall"), `make crossings` gives 0.23 mA for the 5 ns fall at ff, 85 C with the rails at 1.62 V and 2.55 mA at ff, 85 C with resistors and capacitors high (drain peak 1.54 V), and a 10 ns fall draws 0.14 mA at the second (`signoff sim build/crossings/crossings.toml idle --corner ff_hot_rc_high --at vdda_fall=10n,5n --samples 0`). The second 5 ns case stays in signoff/pending.

With each group of extracted fingers simulated as its fingers (one finger times its count through mult and m, where one device of summed width and nf stood before; doc/layout.md), `make crossings` gives 0.24 mA for the 5 ns fall at ff, 85 C with the rails at 1.62 V and 10.9 mA at ff, 85 C with resistors and capacitors high (drain peak 3.27 V), and a 10 ns fall draws 0.14 mA at the second (`signoff sim build/crossings/crossings.toml idle --corner ff_hot_rc_high --at vdda_fall=10n --samples 0`). The kit's models give each device a threshold that depends on its own width, so the drawn hold's fingers do not act as the summed device did; which of its devices moves the 5 ns case was not analysed. The second 5 ns case stays in signoff/pending, and the supply sequence's 10 ns holds.
