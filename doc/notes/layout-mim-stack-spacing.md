# MIM plate too close to the via stack of its top plate

**Seen.** In the first drawing of pa_enable, X rose to CX's top plate through a via2 and via3 stack 0.75 um left of the capacitor's m3. KLayout gave capm.2b_a (1.2 um between the bottom plate's m3 and other m3) and Magic gave 10 capm.11 errors (1.34 um).

**Cause.** The m3 island under the stack is other m3 for these rules, and the plate's m3 needs 1.34 um to it, which the generator does not know about.

**Fix.** The capacitor stands 1.8 um right of the stack's centre, and the top plate is reached by m4 across the gap. pa_enable_drv keeps the same distance between CY's plate, with its reach up to the PGND rail, and the stack on the Y wire.
