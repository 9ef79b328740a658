# RD's snake read short in LVS

**Seen.** The first drawing of pa_input had RD from the kit's generator as a snake of eight stripes of 10 um (res_high_po_0p35, nx 8, l 10), which the generator means as 80 um in all. LVS failed on it: the schematic's RD is L=80, and Magic extracted 76.75 um. The straight resistors RB and RX read exactly their schematic lengths.

**Cause.** Magic measures a bent resistor along its centre line, and the seven bends of the snake lose 3.25 um against the generator's eight stripes, about 0.46 um each. signoff holds a sky130 resistor to the schematic's length within 1% and makes no allowance for bends, so the drawing was 4% short. In the extraction that the stage simulates, RD would also have been 4% low, with about 4% more current through RX and so a larger offset than the schematic's.

**Fix.** The stripes are now 10.4 um, which Magic reads as 79.95 um, within 0.1% of the schematic. The schematic keeps L=80. The generator still draws the bends, so LVS compares the length that the extraction simulates.
