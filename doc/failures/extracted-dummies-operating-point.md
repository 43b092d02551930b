# Shorted dummies in the extracted core moving its operating point

With Magic's extraction simulated as it came, before commit 98ee701, the bgr_loop bench of
signoff/divot_core.toml at tt failed: the operating point fell back to gmin stepping and landed at
486.7 mV against 500.2 mV settled, and one run took 5 min 20 s.

Cause. The dummy npn13G2 units, whose collector, base and emitter are all on vss, and the dummy
resistor strips with both ends on vss, made the matrix of the operating point singular.

Fix. layout/core_netlist.py drops them from the netlist that is signed off, as LVS drops them, and
adds the schematic's selft=0 to every npn13G2. At tt the first circuit's extracted core then
settled at 500.22 mV against 500.16 mV on its schematic.
