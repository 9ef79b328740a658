# Header's n-well erased by its PGND ring

**Seen.** The first drawing of pa_enable_drv put a p-tap ring on PGND round the header's n-well with the kit's guard_ring procedure (psd, sub_type psub). LVS reported VDRV and PGND shorted through the substrate, and Magic gave nwell.2a and nwell.4 errors between the header rows and 1,206 LU.3 errors: each row stood in the small well of its own device cell, with no tap in it.

**Cause.** guard_ring paints its sub_type over a box about twice the ring's size, as pa_core's collector ring had shown (design note "Collector ring's n-well filled or cut by the guard ring procedure"). The psub erased the well that the script had painted over all the rows and tap strips, so the n-taps landed in the substrate.

**Fix.** The ring is drawn as four tap strips in the form of the kit's subconn_draw, with mcon and m1 along them, and nothing paints psub. DRC passes in both decks and LVS matches.
