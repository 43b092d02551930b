# A start time that shrank every time step

The codes bench first took 47 s for each code where a 120 us start-up had taken 4 s (run
design/t7: 3750 time points for one code).

Cause. `tran 0.5u 150u 149u` keeps only the last microsecond, and ngspice then limits the step to
a fiftieth of the kept span, 20 ns, over the whole run.

Fix. Every transient that starts its record late gives its largest step, `tran 0.5u 150u 149u
0.5u`.
