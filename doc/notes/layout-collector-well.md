# Collector ring's n-well filled or cut by the guard ring procedure

**Seen.** The n-well collector ring around the switch was first drawn with the kit's guard_ring procedure, asked for an MV n-tap in its own well (sub_type and guard_sub_type nwell, well 0.33 um round the tap). The whole inside of the ring came out as n-well. Magic gave 7,360 diff/tap.9 errors (switch n-diffusion in n-well) and further tap and spacing errors across the rows, and the extraction shorted DRAIN, VDRV and PGND through the well. With sub_type set to psub, the well was left 0.5 um wide on every side, and Magic and KLayout gave nwell.1, nwell.4, nwell.9 and diff/tap.19 errors.

**Cause.** After it draws the ring and its well, guard_ring paints its sub_type over the ring's whole box, grown 0.325 um past the ring's centre line. With nwell that filled the inside, and with psub it erased the inner part of the ring's own well.

**Fix.** The collector is drawn by guard_ring with sub_type psub and no well of its own, and the script then paints the well itself, four rectangles 0.95 um wide centred on the tap. Magic and KLayout then pass, and LVS matches.
