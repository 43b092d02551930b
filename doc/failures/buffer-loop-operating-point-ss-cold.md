# No operating point for the buffer loop at ss_cold with a 1 uA sink

The buffer loop bench needs an operating point for its ac analysis. With the nodesets of the
settled state (divot/settled.py) it gets one at every corner with no sink and at tt and ff_hot
with a 1 uA sink, but not at ss_cold with a 1 uA sink (run lead/r3): the start-up transient
settles at 528.55 mV, while ngspice's Newton from those nodesets fails, even with 1000
iterations or with KLU, and its fallback, a transient from the sources' time-zero values, ends
with vref at 1215 mV.

Cause. Not found yet. The buffer's tail has its least room at ss_cold with a sink (about
0.115 V), and the operating point search does not converge from the settled node voltages
there.

What stands. The row buffer_phase_margin is pending at that point with the figures measured
elsewhere. The vref bench, which had the same trouble, now reads the output at the end of a
200 us start-up, and so do the tc, codes and trim benches.
