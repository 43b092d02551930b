# Miller capacitor above the kit's largest MIM

The first layout of the core, drawn before commit 98ee701 with the first circuit's 80 um square Cc,
failed the kit's DRC deck on MIM.g, which allows at most 5625 um2 of one MIM.

Fix. layout/draw_core.tcl draws Cc in parallel parts of at most 5625 um2, which LVS merges back to
one capacitor. The 45 um square Cc of the present circuit is one part.
