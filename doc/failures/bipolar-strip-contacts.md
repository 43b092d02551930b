# Bipolar row strips contacted only at their ends

Symptom. On the layout of commit 87c1325 the rules testbench of signoff/divot_core.toml
(`signoff sim signoff/divot_core.toml rules`) gave lu_b_violations = 0 and lu_b_worst_um = 3.375,
though each row strip of the bipolar array was contacted only in the rings of its two end units,
134 um apart. Measured to the contact cuts, the same layout gives lu_b_violations = 112 and
lu_b_worst_um = 48.39.

Cause. layout/check_rules.py took a tie to be the whole merged pSD Activ that touches a contact,
and measured LU.b to its edges. The strips of doc/failures/bipolar-array-ties.md join the kit
cells' uncontacted substrate rings into one long pSD Activ strip per row, so the script counted the
whole strip as a tie from its two end contacts. A collector in the middle of a row is about 67 um
along the strip from either of them, and the nearest contact of all, in the ring around the array,
is up to 48 um away.

Fix. The script measures to the Cont cuts on pSD Activ outside an n-well (commit a4cf00b). Its
tests draw a 60 um strip contacted at its ends with N+ in the middle, which fails, and the same
strip with a contact near its middle, which passes. layout/draw_core.tcl puts a contact at every
joint of each row strip, between two units, with a Via1 onto the row's emitter rail on Metal2,
which is vss (commit 4f3d789). The array keeps its 6.7 by 7.11 um pitch and its size. No part of a
collector is now more than 3.48 um from a contact, and no N+ of the core more than 3.50 um, which
is a diffusion of the error amplifier's NMOS row. The planted fault
tests/faults/array_strip_contacts_left_out.patch leaves the joint contacts out and fails
latchup_tie_distance with 112 violations (commit 062ca98). It replaces the fault that left the
strips out, which the joint contacts made harmless, since each contact is then a small tie of its
own.
