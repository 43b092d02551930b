# No operating point for the buffer loop at ss_cold with a 1 uA sink

The buffer loop bench needs an operating point for its ac analysis. With the nodesets of the
settled state (sim/ngspice.py) it gets one at every corner with no sink and at tt and ff_hot
with a 1 uA sink, but not at ss_cold with a 1 uA sink (run design/r3): the start-up transient
settles at 528.55 mV, while ngspice's Newton from those nodesets fails, even with 1000
iterations or with KLU, and its fallback, a transient from the sources' time-zero values, ends
with vref at 1215 mV.

Cause. Newton does not converge from the settled node voltages there. The buffer's tail has its
least room at ss_cold with a sink (about 0.115 V), and some nodes of the start-up (the lift's
stack and hold) carry picoamperes in the cold, which leaves their rows of the matrix nearly
empty.

Fix. The buffer loop's bench pass adds 1 TOhm from every node to ground (`--rshunt` of
sim/ngspice.py), and Newton then converges in 1.5 s to 528.552 mV, the settled value (run
design/r3, c1.sp). 10 GOhm moved the output by 13 mV, so the shunt is kept at 1 TOhm. It is not
used in the other benches: with it, the supply sweep of the psrr bench at ss_cold jumped states
(-18 dB, run design/r4) and the bandgap loop's figures at ff_hot moved. The buffer's phase margin
at ss_cold with a 1 uA sink is 82.9 degrees (run design/r5).
