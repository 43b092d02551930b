# A start time that shrank every time step

Symptom. The codes testbench, in its first form with a start-up per code, took 47 s for each code
where a 120 us start-up had taken 4 s, with 3750 time points for one code. It ran on the circuit
of that time, before commit 4cde0f5.

Cause. `tran 0.5u 150u 149u` keeps only the last microsecond, and ngspice then limits the step to a
fiftieth of the kept span, 20 ns, over the whole run.

Fix. Every transient that starts its record late gives its largest step, `tran 0.5u 150u 149u
0.5u` (commit 4cde0f5). The codes testbench has since moved to one start-up for all codes
(doc/failures/codes-bench-run-time.md).
