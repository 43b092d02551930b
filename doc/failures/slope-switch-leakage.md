# Open slope switches tilted the output at the hot end

Symptom. With the slope switches on lv NMOS (2/0.5 um), `signoff sim signoff/divot.toml tc` on the
circuit of 87c1325, before this fix, read 61.4 ppm/C at ff_wcs_cold, against the 60 ppm/C limit,
and 8.3 ppm/C at tt, where the same circuit without the switches had read 42.1 and 2.9. The output
rose by about 1 mV over the last 25 C of the sweep at ff_wcs_cold (ff MOS, swept to 85 C).

Cause. An open switch on a tap above the closed one sees up to 40 mV across it, and an lv NMOS of
2/0.5 um leaks 7 nA there at ff and 85 C (0.16 nA at tt). That current leaves R2's string above
the short units it would pass, so R2 falls as the leakage grows, exponentially with temperature.

Fix. The switches are thick-oxide NMOS (sg13_hv_nmos, 2/0.45 um), which leak 9 pA in the same case
(commit 87c1325). Closed, they have 1.17 to 4.11 kOhm over -40 to 85 C at the four corners
(slope_switch testbench, commit 530b583). The tc testbench on that circuit reads 3.6,
17.6, 3.7 and 43.6 ppm/C at tt, ss_cold, ff_hot and ff_wcs_cold.
