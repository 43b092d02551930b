# The amplifier, mirror and buffer sized for noise overshoot at start-up

Symptom. A set sized for the noise row on the schematic (MN_TAIL 2/4 um in two fingers, MP_LOADA
and MP_LOADB 2/28 in four, MP_STAGE2 4/28 in eight, MN_INA and MN_INB 40/10 in four, CC 100 by
100 um, RZ 13 units, M_A, M_B and M_O 18/18 in six, M_INP 90/3, M_INM 180/3, M_MIR 1.5/12, M_OUT
3/12) was drawn into the core of commit e1f313f with the layout script's size parameters and the
dummies at the new sizes (DRC, LVS and extraction clean, 70048 um2), and run with `signoff sim
signoff/divot.toml restart startup noise bgr_loop buf_loop --samples 0` at the four corners on a
scratch merge with the testbenches of main. The noise row was met at every corner: 27.9, 27.1,
27.8 and 23.9 uVrms at tt, ss_cold, ff_hot and ff_wcs_cold. Other rows were not:

| Testbench at ff_wcs_cold | Figure | Row |
|---|---|---|
| bgr_loop | 54.0 degrees | bandgap_loop_margin_kept, at least 55 |
| startup | lowest output after the first peak 345 mV | startup_dip, at least 400 |
| restart, 20 uA into vg | output cycling between about 100 and 630 mV to the end | kick_restart, at most 100 us |

The start-up overshot at every corner, to 803, 564, 947 and 795 mV.

Cause. MP_STAGE2 at 4/28 um keeps the loads' current density but has a seventh of the W/L of the
8/8 device it replaces, so the second stage can no longer hold vg against the start-up's pull
(MN_PULL passed 0.65 uA at 8 us into the ramp at tt). vg fell to 0.31 V, against 0.68 V settled,
while the ladder and the 10 pF charged. The 15 pF Miller capacitor slows the loop that must then take the output back,
which at ff_wcs_cold turned into the limit cycle that the first circuit had there.

Two trials on the same scratch merge did not mend it. MN_PULL at 0.15/60 um raised the peaks to
905 to 1022 mV and lowered the dip at ff_wcs_cold to 308 mV. MP_STAGE2 back at 8/8 um in 16
fingers with the loads at 2/28 left the output at 482 to 490 mV from the stage's density error,
with 35.8 degrees at ff_wcs_cold and dips of 250 to 313 mV.

Fix. None yet, so the amplifier, mirror and buffer keep their sizes and the noise row stays on
signoff/pending. A second stage that keeps its strength against the start-up, with a sink scaled
to its current density and the supply current still under 4 uA, and a start-up pull scaled to it,
is the next step.
