Start-up at full supply
=======================

The start-up (xschem/divot_startup.sch) brings the core up on every supply ramp, because C_HOLD
keeps hold high with vdd while the copy current is below its threshold, and MN_PULL and MN_KICK
act while the amplifier's second stage still has control of vg. Once the supply is up, the core
had a second operating state that the start-up could not leave. This note describes that state
and the wake path that removes it.

The stopped state
-----------------

A 5 us pulse of 20 uA into vg lifts vg above vdd and couples stage 1 down through the Miller
network. When the pulse ends, vg falls back, va and vb have fallen to a few millivolts, and the
NMOS pair has no common-mode range left. Stage 1 then stays at 0.5 to 0.7 V, since nothing but
the pair can lift it, and MP_STAGE2 holds vg near vdd against MN_PULL, which carries 1.4 to 2.1 uA
with hold high. The output sat at 20 to 52 mV for 1 to more than 5 ms depending on the corner,
and the same state is a DC solution that the operating points at ff_hot fell into
(doc/failures/fast-hot-operating-point-low-state.md). Supply ramps and supply dips recovered
within 30 us, since the start-up wins while the supply is low.

The wake path
-------------

The start-up now has a third path, from the amplifier's load diode (stage1_a, a port of
divot_core) to vss:

=========  ===================  =========================================================
Device     Size                 Role
=========  ===================  =========================================================
MP_WAKE    sg13_lv_pmos 0.5/2   gate on sense, body on its source (stage1_a)
MN_WAKE    sg13_hv_nmos 0.5/2   gate on hold, in series below MP_WAKE
MP_LIFT    12 of 0.15/10        was 24, so that hold rises about three times faster
=========  ===================  =========================================================

While hold is high and sense is low (no copy current), the path draws current out of stage1_a.
MP_LOADB copies it into stage 1, stage 1 rises, MP_STAGE2 turns off, and MN_PULL and MN_SINK pull
vg down, so the core current starts. The path acts on stage 1, which the amplifier cannot hold
against while its inputs are out of range, and it only ever pushes the core towards more current.
At tt, ss_cold and ff_wcs_cold MP_WAKE turns off once the copy current raises sense to about
stage1_a less a PMOS threshold, at a fraction of the working current. At ff_hot sense is a VBE of
0.49 V against stage1_a near 1.0 V, so MP_WAKE stays on and MN_WAKE alone ends the path when hold
falls. There the path can override the second stage until the release, which the restart and
start-up testbenches at ff_hot show as an overshoot after a restart but none after a 10 us ramp.

MP_WAKE's body is on its source because stage1_a sits near 0.65 V at ss_cold, where a body on
vdd raised its threshold so far that the path did not conduct. MN_WAKE is thick oxide because its
gate sits at hold's low level of 6 to 12 mV in operation: a thin-oxide switch of 0.15/10 um
passes 2.0 nA at ff_hot there (MN_PULL does, from vg), which out of the load diode's 31 nA would
offset the amplifier by about 2.5 mV at its input and 10 mV at vref. MN_WAKE passes 0.9 pA at
ff_hot and under 5 fA at the other corners, read at the end of a 100 us start-up transient of the
macro on commit be62493.

After a disturbance hold is low and must first rise through the lift. With 24 lift devices it took
about 35 us at ss_cold, with 12 about 15 us. The lift's extra current in operation is sunk by Q_T,
and it moved the output by 0.06 mV at ff_hot. The shorter lift also keeps hold up a little longer
against Q_T during a ramp: with the wake path and 24, 12 and 8 lift devices the 10 us ramp's
overshoot at ff_wcs_cold was 77, 110 and 137 mV (scratch runs of the startup testbench).

Figures
-------

From `signoff sim signoff/divot.toml restart supply_dip slow_ramp startup --samples 0` at
tt, ss_cold, ff_hot and ff_wcs_cold on commit 7623499 (divot_core extracted, with the redrawn
amplifier), times after the disturbance's end until the output stays within 1% of its value
before:

======================  ======  =======  ======  ===========
Case                    tt      ss_cold  ff_hot  ff_wcs_cold
======================  ======  =======  ======  ===========
vg held at vdd, 5 us    21.5    14.3     6.3     18.2
20 uA into vg, 5 us     32.4    69.7     15.0    24.4
supply to 0 V, 50 us    16.7    30.8     10.1    20.3
supply to 0.4 V, 50 us  21.4    30.4     8.5     11.2
======================  ======  =======  ======  ===========

Before the change the 20 uA case did not recover within 100 us at tt, ss_cold and ff_wcs_cold.
A 1 ms supply ramp settles 151 to 391 us before its end. The 10 us ramp's start-up is unchanged
at tt, ss_cold and ff_hot (28.0, 42.9 and 16.8 us), and its overshoot at ff_wcs_cold grew from
77 to 107 mV with the faster lift. On 30 mismatch samples of the circuit of 4571237 the 20 uA case
came back in 59.3 to 91.1 us at ss_cold and 13.9 to 17.0 us at ff_hot (doc/design_review.rst,
finding 54).
