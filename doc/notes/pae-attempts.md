# Power-added efficiency: three attempts

**Seen.** The stretch row `pae` asks for at least 30% at the worst corner, counting the drain, driver and bias supplies and the 1 mW input. With the extracted 1.2 mm core the stage gave 21.4% at tt, 20.6% at ss_cold, 19.2% at ff_hot and 19.9% at ss_cold_rc_low. The driver supply (VDRV) drew 38.4 mW at tt against 23.6 mW for the drain, and the DC power at tt was 63.6 mW, close to the 65 mW of the dc_power row.

**Cause.** Nearly all of the driver power is capacitance charged once per cycle. `make power` runs benches/power.sp, which simulates copies of the taper and the merged core with an ammeter in every source and in the switch gate, and splits VDRV by stage. The switch gate line is the charge that enters the switch gate while GATE rises, times the rail. The rest of GATE is the final inverter's drain junctions, its own gate-drain overlap and the 447 fF of wiring inside its fingers. The current that flows through both halves of the final inverter at once is under 0.03 mW at every corner, because each edge of DRV couples into GATE through the overlap capacitance and briefly reverses the current in the half that is turning off.

| VDRV power (mW), 700/400 um final inverter | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch gate on the rise (charge per cycle) | 12.2 (3.48 pC) | 10.1 (3.20 pC) | 16.6 (4.31 pC) |
| rest of GATE | 6.5 | 5.5 | 7.3 |
| taper stage 5, which drives DRV (the final inverter's input) | 12.5 | 9.4 | 16.1 |
| taper stages 1 to 4 | 7.0 | 5.2 | 9.1 |
| through both halves of the final inverter | 0.03 | 0.01 | 0.01 |
| whole VDRV supply | 38.4 | 30.3 | 49.6 |

With an ideal driver that charges the switch gate and nothing else, PAE would be 36.3% at tt, 34.6% at ss_cold and 32.0% at ff_hot. To reach 30% at ff_hot, the whole driver would have to fit in 19.9 mW, which leaves 3.3 mW for the taper and the final inverter after the switch gate's 16.6 mW, against 33 mW today. At ss_cold it leaves 4.5 mW against 20 mW. VDDA, which feeds the input stage and the replica at their trip point, adds 5.6 mW at ff_hot and is not part of the driver. The 30% row is out of reach with this switch, whose width is fixed by the class-E shunt capacitance (doc/notes/extracted-core-dc-power.md).

**Fix.** Three attempts were made, each judged on the re-extracted core at the four corners and on the top bench at the six crossings of report/crossings.py. None is kept, so the design is the one that gave the figures under Seen, and the row stays printed as a stretch at 19.2% (ff_hot), or 19.1% in `make test` once pa_hold and the reworked core buses were added. The best worst-corner figure reached was 19.7% (attempt 2, ff_hot), which costs margin on two other rows. The best single figure was 20.9% at ff_hot (attempt 1), whose Pout at ss fell below 10 dBm.

## Attempt 1: a weaker final pull-up

The switch turns on after its drain has rung down (0.75-0.82 V at the gate's 50% rise), so we tried a slower rising gate edge. The pull-up MPF went from 700 to 360 um (4 slices of 18 fingers), which takes about a third of the gate width off DRV and 69 fF of wiring off GATE. On its own this cut the duty cycle by 3 to 4 points at every corner and Pout at ss_cold to 8.66 dBm. The last taper stage's pull-up MP5 was therefore weakened from 300 to 150 um, which delays the falling gate edge and brings the duty cycle back (a 200 um MP5 gave 49.4% at tt but only 9.56 dBm at ss_cold).

The driver power fell by 4.6 mW at tt and 7.2 mW at ff_hot, and PAE at ff_hot rose to 20.9%. Pout at ss_cold fell to 10.05 dBm, at ss_cold_rc_low to 9.83 dBm and at ss, 85 C to 9.96 dBm, so the attempt is not kept. The gate rise at ss_cold stretched from 79 to 106 ps, and at 1.62 V the thick-oxide switch spends that time in its high-resistance region. A milder step (MPF 500 um, MP5 250 um) still gave 9.95 dBm at ss, 85 C. Raising the duty cycle with the first taper stage (MN1 from 3 to 4 um, with MP5 at 200 um) did not bring it back either (9.89 dBm at ss_cold). At ss the gate rise cannot be traded for driver power.

## Attempt 2: a low-Vt final pull-down

Driving the final inverter's pull-up and pull-down apart, from two skewed taper outputs, would stop any current crossing it (design review, DR10). The power bench shows that this current is already below 0.03 mW, so driving them apart can save no more than that, and it would need a second taper output and a split DRV in the layout. We replaced it with an attempt on the largest load that the measurement points to, the final inverter's input. The pull-down sets the gate fall, and a low-Vt device gives the same fall from less gate width: MNF became nfet_01v8_lvt, 320 um (4 slices of 16 fingers of 5 um), in place of 400 um of nfet_01v8. The kit's device generator draws the LVT implant, and `signoff run signoff/pa_core.toml` passes DRC and LVS (core_gate_fall 42.9, 40.7 and 44.4 ps at tt, ss_cold and ff_hot).

The driver power falls by 1.5 mW at tt and 1.6 mW at ff_hot, and PAE rises by 0.4 to 0.6 points at every corner. A 300 um device, tried first with the wiring of the 400 um drawing, gave 58.7 ps of gate fall at ss, 85 C, so 320 um was chosen. Every row keeps its limit, but two lose margin: the gate fall at ss, 85 C goes from 53.9 to 56.0 ps and Pout there from 10.14 to 10.11 dBm. With wire and contact resistance (`make rc`) the gate fall at ss, 85 C grows from 69.6 to 74.2 ps, which makes the open rc_margin item harder. The attempt is therefore not kept (reverted), for half a point of PAE.

| row | limit | before | attempt 2 |
|---|---|---|---|
| Pout, ss, 85 C (dBm) | at least 10 | 10.14 | 10.11 |
| Pout, ss_cold_rc_low (dBm) | at least 10 | 10.30 | 10.28 |
| gate fall, ss_cold (ps) | at most 60 | 46.8 | 45.6 |
| gate fall, ss, 85 C (ps) | at most 60 | 53.9 | 56.0 |
| drain peak, ff_hot (V) | at most 5.5 | 5.12 | 5.15 |
| drain peak, ff, -40 C (V) | at most 5.5 | 5.38 | 5.37 |
| drain peak, ff, -40 C, VDRAIN rising in 7.1 ns (V) | at most 5.5 | 5.36 | 5.35 |
| drain peak, ff, -40 C, VDRAIN step from 0.3 V in 5.6 ns (V) | at most 5.5 | 5.38 | 5.37 |
| DC power, tt (mW) | at most 65 | 63.6 | 62.2 |
| duty cycle, driver bench, 10 samples, tt (%) | 40 to 60 | 49.1 to 50.3 | 49.1 to 50.2 |
| duty cycle, driver bench, 10 samples, ss_cold (%) | 40 to 60 | 49.7 to 52.2 | 49.2 to 51.6 |
| duty cycle, driver bench, 10 samples, ff_hot (%) | 40 to 60 | 47.9 to 49.0 | 48.1 to 49.1 |
| Pout, 10 samples, ss_cold (dBm) | at least 10 | 10.39 to 10.68 | 10.38 to 10.68 |
| flatness, 1.92-1.98 GHz, worst corner (dB) | at most 1 | 0.233 | 0.237 |
| idle VDRAIN current, ff_hot (mA) | at most 1 | 6.0e-5 | 5.6e-5 |
| idle drain peak, ff_hot (V) | at most 5.5 | 1.42 | 1.43 |

The margin of the gate fall at ss, 85 C shrinks from 6.1 to 4.0 ps and Pout there moves by 0.025 dB. With the core's wire and contact resistance (the open item of doc/notes/rc-contact-resistance.md), the narrower pull-down costs more: the RC run gives 62.9 ps and 9.47 dBm at ss_cold (62.1 ps and 9.45 dBm before), and 74.2 ps and 9.23 dBm at ss, 85 C (69.6 ps and 9.26 dBm before). The remedy that the open item needs, more contacts on the pull-down's path, has to cover this too. That run was `signoff sim build/rc/pintail_rc.toml top --corner ss_cold --at temp=-40,85 --samples 0` on the configuration that `make rc` writes. The duty-cycle rows were run with `signoff sim signoff/pintail.toml driver --corner CORNER --samples 10`, Pout over samples with `signoff sim signoff/pintail.toml top --corner ss_cold --samples 10`, flatness with the band bench at the four corners, and the idle rows with the idle bench at tt, ss_cold and ff_hot.

## Attempt 3: a three-stage taper

A taper nearer a fan-out of 4 switches less capacitance. The stage count must stay odd, so the switch gate rests low while VDDA is off. The last stage must stay at 300/150 um for the gate fall, and the first at 6/3 um, because the input stage cannot swing a larger load at ss, -40 C (doc/notes/ss-cold-no-switching.md). Between them only three stages fit: 6/3, 44/22 and 300/150 um, a fan-out of about 7 at the first two steps. This attempt was made on top of attempt 2.

It saved 3.2 mW of driver power at tt and gave 20.0% at ff_hot, but the first stage's slow output at ss moves the duty cycle with the carrier level. The duty cycle at ss_cold rose to 53.7%, and at ss_cold_rc_low, where the poly termination gives the least carrier, it fell to 42.1% with Pout at 8.12 dBm. One of ten mismatch samples of the driver bench at ss_cold did not switch at all. Skewing the middle stage (36/24 um) to center the duty stopped the switching at ss_cold, and a stronger first stage (10/4 um) did the same by loading the input stage. The attempt is not kept.

## Results

Every figure below is from `signoff sim signoff/pintail.toml top --corner CORNER --samples 0` on the re-extracted core (`make netlists extracted` first). The crossings were run with the configuration that report/crossings.py writes (build/crossings/crossings.toml, which adds the corner ff_hot_rc_high), as `signoff sim build/crossings/crossings.toml top --corner CORNER --samples 0` with the corner and `--at` settings listed for each crossing in report/crossings.py. Attempt 1 starts from the present design, and attempt 3 from attempt 2.

| figure | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| PAE at tt (%) | 21.4 | 22.7 | 21.8 | 22.7 |
| PAE at ss_cold (%) | 20.6 | 20.1 | 21.2 | 23.3 |
| PAE at ff_hot (%) | 19.2 | 20.9 | 19.7 | 20.0 |
| PAE at ss_cold_rc_low (%) | 19.9 | 19.5 | 20.4 | 14.6 |
| Pout at tt (dBm) | 11.64 | 11.53 | 11.64 | 11.57 |
| Pout at ss_cold (dBm) | 10.52 | 10.05 | 10.51 | 10.71 |
| Pout at ff_hot (dBm) | 12.25 | 12.19 | 12.28 | 12.24 |
| DC power at tt (mW) | 63.6 | 58.3 | 62.2 | 58.8 |
| DC power at ss_cold (mW) | 49.9 | 45.3 | 48.4 | 46.3 |
| DC power at ff_hot (mW) | 82.2 | 74.6 | 80.7 | 78.8 |
| driver power at tt (mW) | 38.4 | 33.8 | 36.9 | 33.7 |
| driver power at ss_cold (mW) | 30.3 | 27.6 | 28.8 | 26.3 |
| driver power at ff_hot (mW) | 49.6 | 42.4 | 47.9 | 46.3 |
| drain efficiency at ss_cold (%) | 58.7 | 58.4 | 58.6 | 60.2 |
| switch gate fall at ss_cold (ps) | 46.8 | 48.9 | 45.6 | 49.5 |
| switch gate rise at ss_cold (ps) | 78.9 | 105.8 | 76.4 | 83.0 |
| gate duty at tt (%) | 49.7 | 52.1 | 49.6 | 49.0 |
| gate duty at ss_cold (%) | 50.9 | 53.9 | 50.4 | 53.7 |
| gate duty at ff_hot (%) | 48.4 | 50.2 | 48.6 | 48.5 |
| drain peak at ff_hot (V) | 5.12 | 5.06 | 5.15 | 5.13 |

The top bench at the six crossings:

| crossing | PAE (%) | | | | Pout (dBm) | | | |
|---|---|---|---|---|---|---|---|---|
| | before | 1 | 2 | 3 | before | 1 | 2 | 3 |
| slow_cold | 20.6 | 20.1 | 21.2 | 23.3 | 10.52 | 10.05 | 10.51 | 10.71 |
| fast_hot_low | 20.1 | 21.2 | 20.8 | 21.4 | 10.76 | 10.64 | 10.81 | 10.72 |
| slow_hot | 18.4 | 19.2 | 18.7 | 20.1 | 10.13 | 9.96 | 10.11 | 10.13 |
| fast_cold | 22.6 | 24.3 | 23.1 | 23.8 | 12.73 | 12.64 | 12.73 | 12.68 |
| slow_rc_low | 19.9 | 19.5 | 20.4 | 14.6 | 10.30 | 9.83 | 10.28 | 8.12 |
| fast_rc_high | 19.1 | 20.8 | 19.6 | 19.9 | 12.22 | 12.17 | 12.25 | 12.23 |

| crossing | gate fall (ps) | | | | drain peak (V) | | | | DC power (mW) | | | |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| | before | 1 | 2 | 3 | before | 1 | 2 | 3 | before | 1 | 2 | 3 |
| slow_cold | 46.8 | 48.9 | 45.6 | 49.5 | 4.24 | 4.02 | 4.24 | 4.24 | 49.9 | 45.3 | 48.4 | 46.3 |
| fast_hot_low | 51.5 | 55.8 | 46.4 | 48.3 | 4.34 | 4.25 | 4.38 | 4.34 | 54.4 | 49.9 | 53.2 | 50.6 |
| slow_hot | 53.9 | 55.3 | 56.0 | 57.6 | 4.07 | 3.94 | 4.06 | 4.04 | 50.7 | 46.4 | 49.4 | 46.3 |
| fast_cold | 29.8 | 35.0 | 30.5 | 31.3 | 5.38 | 5.30 | 5.37 | 5.36 | 78.4 | 71.3 | 76.8 | 73.7 |
| slow_rc_low | 47.0 | 49.3 | 45.8 | 43.1 | 4.21 | 4.00 | 4.21 | 3.81 | 48.8 | 44.3 | 47.3 | 37.6 |
| fast_rc_high | 40.6 | 44.7 | 37.8 | 39.3 | 5.10 | 5.04 | 5.12 | 5.10 | 82.1 | 74.5 | 80.6 | 78.8 |

With attempt 2 the driver splits as follows (`make power`).

| VDRV power (mW), 700/320 um LVT final inverter | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch gate on the rise | 12.1 | 9.7 | 16.7 |
| rest of GATE | 5.9 | 5.0 | 6.7 |
| taper stage 5 | 11.6 | 8.7 | 15.0 |
| taper stages 1 to 4 | 7.0 | 5.2 | 9.1 |
| whole VDRV supply | 36.9 | 28.8 | 47.9 |

With attempt 2 in place, the bias, offset and supply benches were run again at their corners (offset over 10 samples) and gave the README's figures unchanged, and the idle bench at the four corners and over 10 samples at tt.
