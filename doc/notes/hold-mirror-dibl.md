# Hold on at rest at ff_hot

**Seen.** With MPO driving the detector node FALL directly, FALL rested at 0.39 V at ff_hot for a trip ratio of 1.5, close to the first inverter's threshold, while it rested at 0.16 V at tt. With a ratio of 1.4 and 8/0.35 um pfets, HOLD sat at 1.9 V at ff_hot with VDDA steady, which would have held the switch off with the carrier on. These were DC runs of pa_hold alone with a scratch deck outside the repository.

**Cause.** MPD is diode connected and sees 0.8-1.0 V from source to drain, while MPO's drain sits near PGND, 1.6-2 V below its source. At these short lengths the drain-induced barrier lowering lets MPO carry noticeably more than MPD, most at ff_hot, which eats into the ratio that MS allows.

**Fix.** The cascode MPC, with its gate at PGND, holds MPO's drain about one pfet drop above PGND, close to MPD's drain. FALL now rests at 0.10 V at tt, 0.04 V at ss_cold and 0.19 V at ff_hot, and the trip ratio stays at 1.5, a margin over the mirror's mismatch as well. Row pout_mismatch runs the top bench with mismatch at tt, ss_cold and ff_hot, where a hold that fires at rest would take Pout down.
