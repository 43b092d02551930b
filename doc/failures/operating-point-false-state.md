# Operating points that leave the working state

Symptom. The first testbenches took each reading from an ngspice operating point. At tt the vref
testbench printed 509.6 mV, 1.5 uA of supply current and, with a 1 uA sink, 837 mV, while the
start-up transient of the same netlist settled at 500.17 mV and 3.54 uA. These runs were made on
the circuit of that time, before commit 4cde0f5, and were not kept. The settling pass of
sim/settle.py shows the same on any later commit.

Cause. The macro has a zero-current state beside its working one, and ngspice's search for an
operating point did not reach the working one. Gmin and source stepping failed, and the last
resort, a transient from the sources' time-zero values, started from the PWL sources of the harness
at 0 V and ended in a half-started state. With the kit's default self-heating on each npn13G2, the
thermal nodes also went to NaN during the search ("temperature limiting function received NaN"),
and a search took 1.5 to 10 minutes. Nodesets of a few nodes did not help. Running the operating
point after a transient does not help either, because ngspice starts each operating point afresh.

Fix. The npn13G2 instances carry selft=0 (commit 4cde0f5). At 70 nA a unit warms by millikelvin,
and the thermal node only slowed the solver (a 120 us start-up went from 24 s to 4 s). Testbenches
that need an operating point run in two passes (sim/settle.py, commits 4cde0f5 and 6035a60). A
start-up transient to 300 us gives node voltages that become .nodesets, then the testbench's own
deck runs, and its first operating point must give the settled output within 1 mV or the run
fails. With all nets set the operating point converges in 0.5 s to 500.17 mV and 3.54 uA. The
psrr, psrr_ac, bgr_loop and buf_loop testbenches run this way. The testbenches whose figures are DC
values (vref, tc, codes and trim) read them at the end of a start-up transient instead (commit
6035a60). Nodesets of code 16 had slowed the operating points of other codes to a minute and a
half each, a temperature sweep at ff_hot from the settled state ran for over 12 minutes, and at
ss_cold with a 1 uA sink the operating point left the working state
(doc/failures/buffer-loop-operating-point-ss-cold.md).
