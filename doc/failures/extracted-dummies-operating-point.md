# Shorted dummies in the extracted core moving its operating point

Symptom. With Magic's extraction simulated as it came, the bgr_loop testbench of
signoff/divot_core.toml at tt (`signoff sim signoff/divot_core.toml bgr_loop --corner tt`) failed.
The operating point fell back to gmin stepping and landed at 486.7 mV against 500.2 mV settled, and
one run took 5 min 20 s. It ran on the first drawing of the core, before its first commit 98ee701.

Cause. The dummy npn13G2 units, whose collector, base and emitter are all on vss, and the dummy
resistor strips with both ends on vss, made the matrix of the operating point singular.

Fix. layout/core_netlist.py drops them from the netlist that is signed off, as LVS drops them, and
adds the schematic's selft=0 to every npn13G2 (commit 98ee701). At tt the first circuit's
extracted core then settled at 500.22 mV against 500.16 mV on its schematic.
