# Buffer loop testbench stuck at its first operating point with a 1 uA sink

Symptom. The CI run of commit 93d3d45 stopped the spec check after 1918 s, because the buffer loop
testbench at ss_cold with a 1 uA sink (`signoff sim signoff/divot.toml buf_loop --corner ss_cold`)
had not finished after 30 minutes. Its settling pass never left the operating point at time zero,
and the log filled with gmin-stepping notes and warnings that the kit's resistor model saw voltages
beyond its vmax.

Cause. benches/harness.inc ramped the supply and the trim pins from 0 V but drew the sink's full
current from vref at time zero. With no supply nothing can source that current, so Newton's first
steps put vref far below ground, and the junctions and resistor models at -40 C took the stepping
methods nowhere. A load on a rail that is not powered draws nothing, so the testbench was wrong.

Fix. The sink ramps with the supply, PWL(0 0 tramp iload) in benches/harness.inc (commit
eeb6661). The settling pass of that run then took 8 s, and `signoff sim signoff/divot.toml
buf_loop --corner ss_cold` read 83.1 degrees with the sink and 82.5 without it (20 s for both).
The vref testbench at ss_cold read 529.6 and 501.6 mV at the two loads.
