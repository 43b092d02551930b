# Buffer mirror gave 5.5 mV of systematic offset

Symptom. With the NMOS mirror at 2 um by 2 um for M_MIR and twice that for M_OUT, the buffer
followed its input 5.5 mV low at tt, outside the 5 mV goal. An operating point at tt in the
buffer's own testbench showed it, on the circuit of that time. The fix landed with the buffer's
first commit, 0e9a611.

Cause. M_MIR's drain is its gate, about 0.26 V, while M_OUT's drain is the output at 0.5 V, and
that step raised M_OUT's current by about 16%. The pair then split 2.32 to 1 instead of 2 to 1,
and M_INM's extra gate voltage showed up at the output.

Fix. Narrow, long mirror devices (0.5 um by 4 um, and 1 um by 4 um for M_OUT) fix it twice over,
since they are less sensitive to drain voltage and their higher gate voltage brings M_MIR's drain
up near the output (commit 0e9a611). The error was then about -1.1 mV at all three corners, and
the mirror pole stayed near 20 MHz.
