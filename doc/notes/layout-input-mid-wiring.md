# Drawn input stage: wiring on MID

**Seen.** With the first drawn pa_input in the stage, row input_range_drop (the output power with 0.5 mW available against that with 1 mW, at most 0.3 dB) read 0.959 dB at ss_cold_rc_low, against 0.137 dB with the input stage from its schematic and the rest as before, and row pout_mismatch_input_low (0.5 mW available, ten mismatch samples) fell to 8.54 dBm against its 10 dBm. Every other block's extraction moved these rows by about 0.01 dB. These runs were `make test` and `signoff sim signoff/pintail.toml input_range --corner ss_cold_rc_low`.

**Cause.** The capacitance on MID, the input inverter's output, which the first inverter charges at ss, -40 C with little gain to spare at the bottom of the input range. The extraction put 28.4 fF of wiring on MID: 11.0 fF to VDDA, 5.2 fF to FOOT, 4.6 fF to REP, 2.4 fF to RFOOT and 2.3 fF to GIN. The drain straps ran the full length of each strip beside full-length source straps; MID's m2 line in each row was 1.2 um wide with 0.2 um to REP and FOOT on either side; two m3 risers of 8.6 and 12.7 um joined the rows and the second inverter, one of them 0.6 um from OUT's riser; and the inverter nfets were one-finger islands, so each MID strip faced a FOOT or RFOOT strip across its own gate and the next island's source across the gap. The same runs on copies of the merged extraction with MID's capacitors scaled gave 0.147 dB with none of them, 0.177 dB with a quarter and 0.232 dB with half: the row is steep in MID's load.

**Fix.**
1. Drain straps over the upper half of each strip only (the sources keep full straps, since the extraction has no resistance and li on a source would degenerate the pair); MID's lines 0.6 um wide and 0.6 to 0.8 um from their neighbours; one MID riser right of the rows, 1.5 um from OUT's. MID carried 19.3 fF and the row read 0.330 dB at ss_cold_rc_low.
2. MN1 and MNR as two-finger islands of 4.5 um fingers (nf 4 in the schematic, 18 um each as before) in the order A B B A, with the drain on the centre strip. MID then has half the n-side drain strip and half the drain junction. MID carries 17.3 fF (8.1 fF to VDDA, 3.1 fF to FOOT, 2.0 fF to REP, 1.3 fF to GIN, 1.2 fF to AGND and 1.1 fF to OUT), and the row reads 0.223 dB at ss_cold_rc_low (0.219 dB with every block from its schematic). The pair's offset over mismatch in signoff/pa_input.toml is 19.3 mV at worst (at least 15 mV).

An extraction of a copy of the script with MID's lines and riser taken out leaves about 11 fF on MID's pieces: 1.9 fF on each pull-up unit's drain strip (li facing the VDDA strips across the gates), 1.4 fF on each nfet island's, and about 1 fF each on the gates of MP2 and MN2 and MPU's drain. That part belongs to the devices, so the wiring left to remove is about 6 fF, worth about 0.1 dB.

**Tried and not kept.** A smaller or larger second inverter, run on copies of the extraction with MP2 and MN2 scaled in it and in the schematic: 6/3 um gave 0.430 dB, 10/5 um 0.349 dB and 12/6 um 0.380 dB, against 0.330 dB at 8/4 um with the layout of step 1. The second inverter drives the taper's first stage as well as loading MID, and 8/4 um stays the best of the four.

**Below the input range.** The row holds at the bottom of the specified range, -3 dBm, but the cliff below it has come closer. With every active block drawn, the top bench at ss_cold_rc_low gives 9.11 dBm with -4 dBm available and no switching at -5 dBm; at ss_cold 11.26 dBm at -4 dBm, 10.98 dBm at -5 dBm and no switching at -6 dBm. With the input stage from its schematic (the rest drawn) ss_cold_rc_low gives 11.17 dBm at -4 dBm, 10.70 dBm at -5 dBm and no switching at -6 dBm, and a copy of the extraction with MID's capacitors taken out gives the same within 0.2 dB, while taking out IN's 48 fF to AGND gives only 9.36 dBm at -4 dBm. So MID's remaining 17 fF costs about 1.5 dB of input power at the cold, low-termination corner: Pout there crosses 10 dBm between -3 and -4 dBm available, where it crossed below -5 dBm. At ss, 85 C the stage still gives 10.82 dBm at -6 dBm. (`signoff sim signoff/pintail.toml top --corner ss_cold,ss_cold_rc_low --at pin_avail=0.3981m,0.3162m,0.2512m --samples 0`, and the same on the copies.) A larger margin there needs the first inverter's gain at f0 back, a larger pair or a smaller second inverter that still drives the taper, and was not attempted here.

The figures of this note come from single runs at ss_cold_rc_low on the extracted stage (every drawn block from its merged C-only extraction) and from Magic extractions of edited copies of layout/pa_input.tcl made outside the repository; the stage's figures now are those of the README's CI run.
