# RY's ring off the PGND strip

**Seen.** RY in pa_enable_drv is drawn by the kit's generator in eight bends with its own p-tap ring, placed so that the lower side of the ring lies on the PGND tap strip of the logic. Magic gave five poly.9 errors (poly resistor 0.48 um from diffusion) along the lower bends.

**Cause.** The ring's offset was read from a trial cell with l of 12.82 um, and the drawn RY has 12.9 um. The ring lies 0.565 um beyond the end of the poly, so its centre moves by half the change in l, and the PGND strip, 0.04 um too high, came within 0.44 um of the bends.

**Fix.** Both scripts place RX and RY at half their l plus 0.565 um above the tap strip, and find the end contacts from l in the same way.
