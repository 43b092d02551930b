# Drain dummies extracted with the Metal1 area of their net

Symptom. In the netlist that make layout wrote for the drawing of commit d5cb65f, one finger of
MN_DUMMYB had as=37.7 p and ps=314.78 u on stage1, and one finger of MP_DUMMYA had as=12.55 p and
ps=114.8 u on stage1_a, while a dummy finger has at most about 3.6 um2 of diffusion. Other dummy
fingers came out with as=0, which makes the kit's model compute all four junction figures itself.

Cause. The dummy gates at the ends of the amplifier's cross units join the drain beside them to
itself, so both edges of a dummy's channel lie on one node. Magic records both on one terminal and
leaves the other without an area, and ext2spice then gives that terminal the area and perimeter
of the net's Metal1.

Fix. layout/core_netlist.py sets as, ad, ps and pd to zero on every transistor whose drain and
source are one net, so the kit's model computes them from w and ng as it does in the schematic
(commit 80b5ca0, tests/test_core_netlist.py).
