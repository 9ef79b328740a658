# Total DC power over 65 mW with the drawn core

**Seen.** With pa_core simulated from its extraction (capacitance only) in the top bench, the total DC power at tt is 65.78 mW, over the 65 mW of the dc_power row. On the schematic it was 62.6 mW. The driver power rose from 37.8 to 44.1 mW.

**Cause.** GATE has 481 fF of wiring in the extraction, where the schematic had a 60 fF estimate, and DRV has 104 fF inside the core beside the 120 fF kept for the taper's side. The schematic core with the nine extracted wiring capacitors added to pa_top gives 43.7 mW of driver power, so nearly all of the rise is wiring. Most of it lies inside the devices: the S/D strips of the inverter's 220 fingers face each other and the poly, and the 192 switch gates face their source strips.

**Fix.** None yet. The device sizes are fixed for this cut, and the wiring outside the devices is a small share. The specification states total DC power on schematic transistors, but the locked row is judged on the extracted core once pa_core has its layout in the configuration, so the row now fails at tt.
