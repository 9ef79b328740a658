# Total DC power over 65 mW with the drawn core

**Seen.** With pa_core simulated from its extraction (capacitance only) in the top bench, the total DC power at tt is 65.78 mW, over the 65 mW of the dc_power row. On the schematic it was 62.6 mW. The driver power rose from 37.8 to 44.1 mW.

**Cause.** GATE has 481 fF of wiring in the extraction, where the schematic had a 60 fF estimate, and DRV has 104 fF inside the core beside the 120 fF kept for the taper's side. The schematic core with the nine extracted wiring capacitors added to pa_top gives 43.7 mW of driver power, so nearly all of the rise is wiring. Most of it lies inside the devices: the S/D strips of the inverter's 220 fingers face each other and the poly, and the 192 switch gates face their source strips.

**Fix.** The switch was narrowed from 1.44 mm (192 fingers) to 1.2 mm (160 fingers, four rows of 40), with the final inverter unchanged. The drawn drain had 743 fF large-signal against the 559 fF that class E wants at 100 ohm, so the wider switch was paying gate charge for shunt capacitance that the network did not want. At 1.2 mm the drain carries 621 fF (470 fF of devices and 151 fF of wiring) and GATE 447 fF of wiring, and the network was solved again for that drain (doc/notes/drain-at-turn-on.md). The total DC power at tt is then 63.6 mW (`signoff sim signoff/pintail.toml top --corner tt`), with the driver at 40.6 mW. The margin is thin, and most of the driver power is the wiring inside the final inverter's 220 fingers, which is where a later saving has to come from.
