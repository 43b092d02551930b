# Miller capacitor above the kit's largest MIM

Symptom. The first layout of the core, drawn with the first circuit's 80 um square Cc before the
layout's first commit 98ee701, failed the kit's DRC deck on MIM.g in the drc check of
signoff/divot_core.toml (`signoff run signoff/divot_core.toml`).

Cause. MIM.g allows at most 5625 um2 of one MIM, and an 80 um square Cc has 6400 um2.

Fix. layout/draw_core.tcl draws Cc in parallel parts of at most 5625 um2, which LVS merges back to
one capacitor (commit 98ee701). The 45 um square Cc of the present circuit is one part.
