# Guard ring corners and the HVI of the device cells

**Seen.** The kit's guard_ring procedure, asked for mcon on all four sides, gave 16 mcon.2 and 4 met1.1 errors at the corners of the switch's guard ring. Writing the GDS with the device cells as a hierarchy gave a CIF error on HVI ("parent and child disagree").

**Cause.** Full-length contacts on the top and bottom sides meet those of the left and right sides at each corner. Each device cell makes its own HVI, and Magic cannot merge it with the HVI that the ring's MV tap makes in the parent.

**Fix.** The top and bottom sides carry mcon over 90% of their length. The script places the generated device cells, then flattens everything into pa_core before it writes the GDS.
