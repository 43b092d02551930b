# Collectors of the bipolar array far from a substrate tie

Symptom. layout/check_rules.py on the layout that `make layout` drew from commit 618f171 gave
lu_b_violations = 112 and lu_b_worst_um = 48.3, while the kit's DRC deck passed.

Cause. The kit's npn13G2 cell has a pSD ring with no contact. The kit's LU.b check takes any pSD
Activ as a tie, so it passed, but an uncontacted ring ties nothing, and the collectors in the middle
of the 18 by 12 array lay up to 48 um from the contacted ring around it.

Fix. Short pSD strips join the unit rings of each row into one strip (commit 07beb59). Each strip
is contacted in the rings of its two end units and tied to the array's ring in Metal1 (commit
9909720), and has a contact at every joint as well (commit 4f3d789,
doc/failures/bipolar-strip-contacts.md). The first try joined each strip to the contacted ring
around the array with more pSD Activ, which the kit's deck refused 92 times for the 0.2 um pSD
enclosure of Activ inside an npn13G2 substrate tie. With the end contacts alone the worst collector
was 3.4 um from a strip but up to 48 um from a contact, since the script then counted a whole strip
as a tie.
