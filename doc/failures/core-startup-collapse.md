# Start-up release followed by a collapse of the core current

Symptom. A ramp transient of the core (a 10 us ramp from 0 V, in a scratch testbench that was not
kept) showed the loop reaching a near-zero current state after the start-up had released, at tt
and again at ss_cold. It ran on the circuit of that time, before the core's first commit 2a81f89.

Cause. With every node at 0 V the mirror starts fully on, and the amplifier drives vg up hard and
overshoots past the working point. The amplifier bias comes from M_AMP, so its tail, its sink and
its slew rate all fall with the core current, and at low current the loop creeps back slowly or not
at all. The start-up pull-up on hold (MP_HOLD on vg) falls with the same current, so hold could not
rise in time to re-engage, and the collector-base capacitance of Q_T coupled hold below ground. A
start-up that recovers from a deep collapse needs a pull-up on hold that does not scale with the
core current.

Fix. The pull-up on hold is a lift of long, narrow PMOS devices in series whose gates sit on sense,
the start-up's copy of the core current across Q_S and R_S (commit 4cde0f5). With no core current
sense is at 0 V and the lift holds hold at vdd, so the zero-current state is no solution at all.
In operation sense is a VBE and the lift passes a few nA, far below what Q_T sinks. The lift first
had 16 devices, with Q_S one unit against one Q_T and an 18 um square C_HOLD, and with the 80 um
square Cc of that circuit the whole macro started in 19 us at tt, 43 us at ss_cold and 13 us at
ff_hot. It now has 24 devices against two Q_T units (commit 3f38a00,
doc/failures/startup-mismatch-cold.md), and MP_HOLD is gone (commit 6178525). The first circuit
(commit 2a81f89) had made the release gradual instead, with a 1 pF C_HOLD from vdd and four Q_S
units against one Q_T so that Q_T empties hold with only a quarter of the excess current, and Rz
went to 11 units. That started at tt (33 us), ff_hot (48 us) and ss_cold (96 us), but ss_cold was
marginal. With a 3 mV amplifier offset at ss_cold it took 80 us or 116 us, depending on the sign,
and Rz of 12 units or more failed ss_cold outright.
