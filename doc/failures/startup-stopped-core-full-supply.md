# A stopped core stays stopped with the supply up

Symptom. The restart testbench (benches/restart.sp) on the circuit of commit 431e957, with the
core extracted, lets 20 uA into vg for 5 us with the supply at its full value. The output then
stays at 20 to 60 mV to the end of the run at tt, ss_cold and ff_wcs_cold. At ff_hot it came
back after 59 us in one run and stayed at 51 mV for the 245 us that followed in another, whose
pulse came 20 us earlier after the start-up. A kit PMOS that holds vg at vdd for 5 us does not stop the core (it is back within
15 to 30 us), because va and vb keep part of their charge through the pull.

Cause. The pulse lifts vg above vdd and couples stage 1 down through the Miller network. When it
ends, vg falls back, va and vb are at a few millivolts and the NMOS pair has no common-mode range.
Nothing but the pair can lift stage 1, so it stays at 0.5 to 0.7 V, and MP_STAGE2 holds vg near
vdd against MN_PULL, which carries about 1.6 uA with hold at 1 V and is not the weak device its
schematic text said. The lift raises hold within 35 us at ss_cold, but a pull on vg cannot win
against the second stage.

Fix. The start-up draws current out of the amplifier's load diode while hold is high and sense is
low (MP_WAKE and MN_WAKE, commit be62493), so the load mirror lifts stage 1 and the second stage
lets vg fall (doc/startup_full_supply.rst). In scratch runs of the restart testbench on the
netlist of 431e957 with the devices added, a first path of MP_WAKE 0.15/10 um with its body on vdd
and MN_WAKE 0.3/4 um restarted tt, ff_hot and ff_wcs_cold in 29 to 56 us but not ss_cold, where
stage1_a sits near 0.65 V and the body effect kept MP_WAKE off. With MP_WAKE 0.5/2 um and its
body on its source ss_cold restarted in 87 us, most of it spent waiting for the 24-device lift to
raise hold, so the lift is 12 devices (73 us). Eight devices gave 70 us but moved the output at
ff_hot by 0.2 mV through the lift's current in operation and raised the start-up's overshoot at
ff_wcs_cold from 77 to 137 mV.
