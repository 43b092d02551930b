# No operating point for the buffer loop at ss_cold with a 1 uA sink

Symptom. The buffer loop testbench needs an operating point for its ac analysis. With the
nodesets of the settled state it got one at every corner with no sink and at tt and ff_hot with a
1 uA sink, but not at ss_cold with a 1 uA sink (`signoff sim signoff/divot.toml buf_loop --corner
ss_cold` on commit 6035a60). The start-up transient settled at 528.55 mV, while ngspice's Newton
from those nodesets failed, even with 1000 iterations or with KLU, and its fallback, a transient
from the sources' time-zero values, ended with vref at 1215 mV.

Cause. Newton does not converge from the settled node voltages there. The buffer's tail has its
least room at ss_cold with a sink (about 0.115 V), and some nodes of the start-up (the lift's
stack and hold) carry picoamperes in the cold, which leaves their rows of the matrix nearly
empty.

Fix. The buffer loop's pass from the settled state adds 1 TOhm from every node to ground
(`--rshunt` of sim/run.py, in sim/settle.py), and Newton then converges in 1.5 s to 528.552 mV,
the settled value (commit 8c31ab6). The buffer's phase margin at ss_cold with a 1 uA sink was then
82.9 degrees. 10 GOhm moved the output by 13 mV, so the shunt is kept at 1 TOhm. It is not used
in the other testbenches, since with it the supply sweep of the psrr testbench at ss_cold jumped
states (-18 dB) and the bandgap loop's figures at ff_hot moved.
