# Metal3 pads of the slope strings' far ends below the minimum area

Symptom. The first drawing of the slope strings in layout/draw_core.tcl, on the circuit of 87c1325
before this fix, failed the drc check of signoff/divot_core.toml (`signoff run
signoff/divot_core.toml`) twice on M3.d (at least 0.144 um2 of Metal3), at (53.25, 151.03) and
(54.23, 151.83) um. These are the pads of slope_a[15] and slope_b[15] at the top of the last A and
B strips.

Cause. The router in the script draws each run on a track from its first to its last terminal,
with 0.155 um beyond each. The far end of a slope string is the only run with one terminal, so its
pad was 0.31 by 0.4 um (0.124 um2). The other strings end on a spine and never had such a pad.

Fix. A run with one terminal reaches 0.3 um to either side (0.24 um2), and the nearest run on the
same track then lies 0.53 um away (commit 87c1325). The drc check passes with no violation.
