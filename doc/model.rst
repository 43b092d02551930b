Behavioural model
=================

model/divot.va is the macro's behavioural model, compiled by OpenVAF. It follows the circuit's
equations. The pair's currents hold va at vb plus the amplifier's offset, and the start-up draws a
little from vb, so the branch carries I = (dVBE - offset)/R1 + (VBE - offset)/R2 plus that draw.
The output copy runs at the mirror ratio k, which moves with the ladder top against va. The tap
sits at V(code) = V(16) (184 - 10 w + code)/200, with the leakage into the ladder's taps, and the
buffer adds its offset and its shift with the sink current. R2 is its 64 main units, s short units
for slope code s and one closed switch, and the open switches' leakage has a law of its own. Every
term has its own temperature law, and the offsets, the mirror ratio and the ladder also have a
supply coefficient.

Fit
---

The model testbench (model/bench.py, run as ``signoff sim signoff/divot.toml model --corner tt``)
takes the devices from the netlist that signoff hands it and runs them at the corner
(model/blocks.py, with the netlist read by model/netlist.py):

* one npn13G2 unit on a grid of currents,
* R1's rhigh and rppd parts, the main and short parts of R2A and R2B, and the ladder, over
  temperature,
* a closed and an open slope switch,
* the error amplifier (the MOS devices of divot_core), the mirror, the buffer and the start-up,
  with their pins held at the core's working point at each temperature.

model/fit.py fits the laws. The testbench then compiles the model in its run folder and sweeps it
over -40 to 85 C. It also sweeps the macro on transistors over the same temperatures, by DC sweeps
from the state it settles in at 22.5 C, settled afresh at each of the slope codes 1, 8 and 14.
It prints error_mv (the largest difference over the three codes), the difference at each code and
every fitted parameter, and writes the sweeps to model_agreement.txt. A run takes about two
minutes on one core. doc/failures/model-settle-cold-timestep.md says why it settles at 22.5 C.

Small terms
-----------

Three effects that a first-order model leaves out are worth 0.05 to 0.2 mV here.

* The harness's 10 TOhm shunts draw about 50 pA from the internal nodes of the 192 Q2 units, so
  the block runs take the harness's options.
* The start-up's pull-down on vb and the leakage into the ladder's taps reach 0.1 and 0.3 nA at
  85 C, so both are terms of the model.
* At the header's reltol of 1e-4 the loop turns the tolerance on vg into 0.2 mV of output, so the
  block runs and the transistor sweep converge at 1e-6.
