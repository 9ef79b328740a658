# Model bench stalled at ff, -40 C

**Seen.** In `make crossings`, the model bench at the fast_cold crossing (ff, -40 C, 1.98 V) ran for over 20 minutes without ending. The block runs of pa_core had returned 0.19 mA from the drain at 0 V in the diode sweep and 46 uA through the channel with the gate at 0 V, and the model's solver then crawled at about 0.34 ns with the drain near 0 V.

**Cause.** The block deck's operating point did not converge at that corner: gmin stepping and source stepping both failed, and ngspice took a transient operating point for every sweep point. The gate-edge source had no DC value, so the operating point took 0 V for its DRV while the transient started at the rail. With the wrong currents at 0 V, the diode table jumped by 0.2 mA at 0 V, and the solver chattered across that step.

**Fix.** The edge source is given its DC value (`dc {vdd}`), and the channel fixture holds GATE with 10 Mohm so that it cannot float below the pull-up's threshold. The bench now fails on a log that says source stepping failed or timestep too small. It also fails on a diode table that does not end at zero current at 0 V, and on a model run that needs more than two million evaluations. With these fixes the bench gives 0.16 dB at that crossing, and 0.17, 0.21, 0.18 and 0.23 dB at tt, ss_cold, ff_hot and ss_cold_rc_low (`signoff sim signoff/pintail.toml model --corner CORNER --samples 0`).
