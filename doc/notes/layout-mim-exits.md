# MIM plates taken out in m3 too close to the capacitor

**Seen.** The first drawn pa_hold took each MIM's bottom plate to its channel track over an m3 finger leaving the plate's edge, and dropped the top plate from m4 to m3 0.6 um past that edge. Magic reported 83 capm.11 errors and KLayout three capm.2b_a errors, along the fingers and between CK's bottom plate and CKE's capacitor, which stood 0.94 um from CK's plate.

**Cause.** Any m3 that is not the plate around a capacitor must keep 1.34 um from it (capm.11) and 1.2 um from a bottom plate (capm.2b_a). A finger joined to the plate's edge still counts as other m3 near the capacitor, and the plate of one MIM is other m3 to the next.

**Fix.** Both plates leave in m4, the bottom one from the generator's via3 strip on the plate's right side, and drop to m3 1.5 um past the bottom plate's edge. CK and CKE stand 9.4 um apart, centre to centre, which leaves 1.74 um between CK's plate and CKE's capacitor.
