# Output noise below 10 Hz is not the amplifier's alone

Symptom: the noise bench (benches/noise.sp, `signoff sim signoff/divot.toml noise --schematic`) on
commit 7c890d4 reads 101.4, 103.1, 96.8 and 83.9 uVrms from 0.1 to 10 Hz at tt, ss_cold, ff_hot
and ff_wcs_cold, against the 30 uVrms of the noise_low_band row. With the amplifier's loads and
pair at 16 times their gate area and the same W/L (loads 4/32 um and pair 32/8 um, four fingers
each, written into the built netlist and not committed), the same bench reads 42.9, 42.4 and
37.7 uVrms at tt, ss_cold and ff_wcs_cold. ff_hot could not be run with those sizes
(fast-hot-operating-point-low-state.md).

Cause: the amplifier is only part of the flicker noise. ngspice's noise summary at tt, 0.1 to
10 Hz, with each device's generators summed (noise-summary-osdi-totals.md), in uVrms at vref:

| Device | First amplifier | Loads and pair at 16 times the area |
|---|---|---|
| MP_LOADA, MP_LOADB | 56.4, 59.3 | 14.2, 14.7 |
| MN_INA, MN_INB | 34.2, 34.3 | 9.5, 9.5 |
| M_B, M_O, M_A (divot_mirror) | 25.4, 16.3, 9.1 | the same |
| M_INP, M_MIR, M_INM, M_OUT (divot_buffer) | 8.9, 8.3, 6.3, 6.0 | the same |
| total | 101.4 | 42.9 |

The mirror alone gives 31 uVrms and the buffer 15 uVrms, so the output stays near 35 uVrms
however large the amplifier is made. M_B counts more than M_A because a current error at vb acts
through R1 in series with Q2, while va sees Q1 directly. The rest (the tail, the sink, the poly
resistors) is below 4 uVrms each. The poly resistors do make thermal noise in ngspice
(tests/test_resistor_noise.py), so their share is a real one.

Fix: none within the amplifier, and the row stays on the pending list. Scratch runs at tt show
what it takes: the mirror's three devices at four times their area (18/18 um, six fingers) bring
the 16 times amplifier to 33.2 uVrms, and the buffer's pair and NMOS mirror at four times their
area as well to 30.6 uVrms. About 27 uVrms would need the amplifier at 25 times its area on top.
Each step costs phase margin: the bandgap loop at tt fell from 81.2 degrees to 71.1 with the
16 times amplifier and to 64.3 with the larger mirror too. Resizing the mirror and the buffer
goes beyond the amplifier and gets its own review.
