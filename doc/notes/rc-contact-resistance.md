# Pout and gate fall with wire and contact resistance

**Seen.** One RC extraction of pa_core (`make rc`), run in the top bench at ss_cold, gave 9.36 dBm of Pout and a 56.9 ps gate fall, against 10.40 dBm and 44.5 ps with capacitance only. At the ss, 85 C crossing the gate fall was 64.7 ps and Pout 9.56 dBm, both past their rows.

**Cause.** Magic's tech file gives each licon 185 ohm on diffusion and 152 ohm on poly, and the kit's transistor models carry no contact resistance. The switch's on-resistance at ss_cold rises from 2.88 to 4.28 ohm, almost all of it in the contact and strap stack of each S/D strip. The pull-down sees 2.3 ohm of wiring between the switch gates and its drains and 0.84 ohm between its sources and the switch sources, against about 2 ohm of channel. The poly of the fingers, contacted at both ends, adds only about 1 ps.

**Fix.** None yet. With the present 1.2 mm core and network, `make rc` gives 9.45 dBm and a 62.1 ps gate fall at ss_cold, and 9.26 dBm and 69.6 ps at ss, 85 C (doc/layout.md). The sign-off simulates the C-only extraction, which is about 1 dB and 12 ps optimistic at ss_cold. A wider switch, more contacts per finger or a stronger pull-down would change sizes that are fixed for this cut.
