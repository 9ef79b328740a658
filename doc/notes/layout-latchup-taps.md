# Latch-up tap distance in the first layout

**Seen.** The first layout of pa_core had a tap column at one side of each device group only: an n-tap column left of the pull-up and the guard ring around the switch. Magic's full rules gave 24 LU.3 errors (p-diffusion of the pull-up more than 15 um from an n-tap) and 30 LU.2 errors (n-diffusion in the middle of the two inner switch rows more than 15 um from a p-tap).

**Cause.** The pull-up pieces are 17 um wide and the switch rows 38 um long, so the far ends of the fingers were 17-19 um from the nearest tap.

**Fix.** An n-tap row runs above and below every pull-up piece, joined to the tap column in li, and a p-tap strip runs between every two switch rows, under the shared gate strip. The gate strip takes the first metal there, so those strips reach PGND in li through the guard ring at both ends. They cost about 12 fF on GATE.
