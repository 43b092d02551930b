# Sign-off

The tables below are what `signoff run` wrote in the CI run (.ci/run with an empty HOME on a clean
clone, with ../shared beside it) of commit 15beb3f. pytest passed 547 tests.
signoff/divot_core.toml ended in SIGNOFF PASS, with its planted fault caught. signoff/divot.toml
failed on one row besides the pending noise row: the slow_ramp row read a negative time (the output
was within 1% of its final value before the ramp's end), which signoff refuses for an upper limit.
The next commit prints that figure as zero in that case and the lead before the ramp's end as a
figure of its own, and changes nothing else. Only SIGNOFF PASS is signed off.

## signoff/divot.toml

The macro with every analog block on transistors and the decoder on its kit cells, at tt, ss_cold,
ff_hot and ff_wcs_cold. divot_core is simulated as extracted from its layout in every whole-circuit
testbench and the other leaves as schematics. signoff labels these figures "on the schematic",
because the configuration's kind is models. Stretch rows are printed and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim at 27 C, typical, 10 pF load | at least -1.5, at most 1.5 | -0.412 | mV | tt | -0.412 | -0.412 | met on the schematic |
| Mid-code output, 10 pF with no sink and with a 1 uA sink, inside the trim range | at least 465.2, at most 543.4 | 531.91 | mV | ss_cold iload=1u | 498.52 | 531.91 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C | at most 60 | 46.324 | ppm/C | ff_wcs_cold | 3.538 | 46.324 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C (stretch) | at most 25 | 46.324 | ppm/C | ff_wcs_cold | 3.538 | 46.324 | missed on the schematic (stretch) |
| Mid-code output before trim, every mismatch sample inside the trim range | at least 465.2, at most 543.4 | 486.88 | mV | tt sample 17 | 486.88 | 517.38 | met on the schematic |
| Output after trim at 27 C, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | 0.2434 | % | tt sample 14 | -0.2014 | 0.2434 | met on the schematic |
| DC supply rejection | at least 40 | 45.951 | dB | ff_hot | 45.951 | 60.916 | met on the schematic |
| Phase margin of the bandgap loop | at least 50 | 75.76 | deg | ff_hot | 75.76 | 84.11 | met on the schematic |
| Phase margin of the output buffer, 10 pF load, with no sink and with a 1 uA sink | at least 50 | 80.02 | deg | ff_hot iload=0 | 80.02 | 83.7 | met on the schematic |
| Output within 1% of its final value, from the start of a 10 us supply ramp | at most 100 | 42.91 | us | ss_cold | 16.75 | 42.91 | met on the schematic |
| Start-up as above on every mismatch sample, since offset decides whether a false state holds | at most 100 | 32.55 | us | tt sample 14 | 25.3 | 32.55 | met on the schematic |
| Supply current, load excluded | at most 4 | 3.5321 | uA | tt | 3.5321 | 3.5321 | met on the schematic |
| Supply current, load excluded (stretch) | at most 1.5 | 3.5321 | uA | tt | 3.5321 | 3.5321 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, output over -40 to 85 C, largest difference | at most 1 | 0.3787 | mV | ss_cold | 0.1702 | 0.3787 | met on the schematic |
| Trim decoder, self-checking bench against its model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder, outputs unknown after power-up with every input driven | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder after routing, worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.6602 | ns | tt | 1.6602 | 1.6602 | met |
| Trim decoder after routing, worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 2.1808 | ns | tt | 2.1808 | 2.1808 | met |
| Trim decoder after routing, router and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase margin of the bandgap loop at ff MOS, bcs passives, 1.08 V, 85 C, where the first circuit kept 51.9 degrees | at least 55 | 74.86 | deg | ff_hot vdd=1.08 | 74.86 | 74.86 | met on the schematic |
| Output back within 1% of its value before, within 100 us after a kit PMOS held vg at vdd for 5 us with the supply up, every mismatch sample | at most 100 | 20.7 | us | ss_cold sample 30 | 5.3 | 20.7 | met on the schematic |
| Output back within 1% of its value before, within 100 us after 20 uA into vg for 5 us stopped the core with the supply up, every mismatch sample | at most 100 | 85.8 | us | ss_cold sample 14 | 13.85 | 85.8 | met on the schematic |
| Every ladder tap of both trim windows on the transistor ladder, buffer and decoder, against V(16) (184 - 10 w + code)/200 | at most 0.5 | 0.4624 | mV | tt | 0.4624 | 0.4624 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C, with a 1 uA sink | at most 60 | 32.024 | ppm/C | ff_wcs_cold iload=1u | 6.705 | 32.024 | met on the schematic |
| Output after the trim under a 1 uA sink at 27 C, typical, read with the sink | at least -1.5, at most 1.5 | -0.239 | mV | tt iload=1u | -0.239 | -0.239 | met on the schematic |
| Output after the trim under a 1 uA sink, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | -0.2566 | % | tt iload=1u sample 13 | -0.2566 | 0.1886 | met on the schematic |
| Temperature coefficient after the second trim mode (27 C and 85 C), every mismatch sample | at most 25 | 7.025 | ppm/C | tt sample 10 | 3.276 | 7.025 | met on the schematic |
| Output at the end of the start-up transient, inside the trim range, so that a false state fails | at least 465.2, at most 543.4 | 498.52 | mV | ff_wcs_cold | 498.52 | 501.13 | met on the schematic |
| Output at the end of the start-up transient on every mismatch sample, inside the trim range | at least 465.2, at most 543.4 | 486.88 | mV | tt sample 17 | 486.88 | 517.38 | met on the schematic |
| Change of the output over the last 30 us of the start-up transient, so that a creeping output fails | at least -0.5, at most 0.5 | 0.0033 | mV | ss_cold | -0 | 0.0033 | met on the schematic |
| Start-up on every mismatch sample at ss_cold, where the false state reaches furthest | at most 100 | 56.41 | us | ss_cold sample 14 | 34.58 | 56.41 | met on the schematic |
| Lowest output after the output first reaches 465.2 mV in the start-up, so that a fall back towards the zero-current state fails | at least 400 | 465.28 | mV | tt | 465.28 | 466.07 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample | at least 400 | 447.24 | mV | tt sample 20 | 447.24 | 465.65 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss_cold | at least 400 | 465.21 | mV | ss_cold sample 3 | 465.21 | 467.9 | met on the schematic |
| Start-up on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V, where one sample of the first circuit never settled | at most 100 | 42.67 | us | ss_cold vdd=1.32 sample 14 | 18.92 | 42.67 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V | at least 400 | 460.17 | mV | ss_cold vdd=1.32 sample 14 | 460.17 | 469.38 | met on the schematic |
| Phase margin of the bandgap loop with 5 degrees kept over the specification's 50, for the wiring and devices of the drawn core | at least 55 | 75.76 | deg | ff_hot | 75.76 | 84.11 | met on the schematic |
| Phase margin of the bandgap loop at ss MOS, wcs passives, 1.08 V, 85 C, where the first circuit kept 51.4 degrees | at least 55 | 79.52 | deg | ss_cold temp=85 | 79.52 | 79.52 | met on the schematic |
| Output back within 1% of its value before, within 100 us after a kit PMOS held vg at vdd for 5 us with the supply up | at most 100 | 21.5 | us | tt | 6.3 | 21.5 | met on the schematic |
| Output back within 1% of its value before, within 100 us after 20 uA into vg for 5 us stopped the core with the supply up | at most 100 | 69.65 | us | ss_cold | 14.95 | 69.65 | met on the schematic |
| Output back within 1% of its value before, within 100 us after the supply and the pins fell to 0 V for 50 us with 1 us edges | at most 100 | 30.75 | us | ss_cold | 10.1 | 30.75 | met on the schematic |
| Output back within 1% of its value before, within 100 us after the supply and the pins fell to 0.4 V for 50 us with 1 us edges | at most 100 | 30.35 | us | ss_cold | 8.45 | 30.35 | met on the schematic |
| Output within 1% of its final value from at most 100 us after the end of a 1 ms supply ramp | at most 100 |  | us |  |  |  | not measured |
| Output noise from 0.1 to 10 Hz, mid code, 10 pF load, integrated from the .noise density | at most 30 | 105.73 | uVrms | ss_cold | 86.053 | 105.73 | missed on the schematic |

## signoff/divot_core.toml

The drawn core: DRC, LVS and extraction, and these rows on the extracted netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the bandgap loop, with the drawn core extracted | at least 50 | 75.76 | deg | ff_hot | 75.76 | 82.18 | met |
| N+ areas outside a well farther than 20 um from a substrate-tie contact (LU.b), by layout/check_rules.py | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spacing faults beside wide metal lines (Metal1 to Metal5 and TopMetal2), by layout/check_rules.py | at most 0 | 0 |  | tt | 0 | 0 | met |

## Open items

signoff/pending holds the noise row, missed at every corner with 86.1 to 105.7 uVrms against
30 uVrms (doc/failures/noise-floor-mirror-and-buffer.md, doc/failures/noise-sizing-startup-overshoot.md).

## Run times

Seconds a run in the CI run of 15beb3f, from the first to the last file of each run folder, at
each corner (two figures where a testbench runs twice there, with and without a sink or at a
crossing), with the runs sharing 8 cores. In that run three more ngspice runs of a sizing study shared the
cores for its first 25 minutes, so these are longer than an idle machine gives.
The whole .ci/run took 38.8 minutes, the spec check 2107 s for 277 minutes of runs, the faults
check 117 s for the macro (four planted faults caught) and 72 s for the core. A run that stopped with a timestep too small ran again with a shorter
step, which is why codes at tt, tc at ss_cold and three restart samples at ss_cold are long.

| Testbench | tt | ss_cold | ff_hot | ff_wcs_cold | Mismatch samples | Sum (minutes) |
|---|---|---|---|---|---|---|
| bgr_loop | 50 | 27 / 42 | 25 / 41 | 45 |  | 3.8 |
| buf_loop | 40 / 40 | 40 / 41 | 32 / 33 | 35 / 35 |  | 4.9 |
| codes | 513 |  |  |  |  | 8.6 |
| flow | 75 |  |  |  |  | 1.3 |
| logic | 3 |  |  |  |  | 0.1 |
| model | 144 | 221 | 150 | 155 |  | 11.2 |
| noise | 28 | 27 | 23 | 26 |  | 1.7 |
| psrr | 44 | 56 | 44 | 44 |  | 3.2 |
| restart | 51 | 52 | 50 | 51 | ff_hot: 30, median 45, longest 65; ss_cold: 30, median 76, longest 157 | 67.4 |
| slow_ramp | 55 | 57 | 50 | 54 |  | 3.6 |
| startup | 23 | 23 | 19 | 20 | ss_cold: 60, median 23, longest 175; tt: 30, median 18, longest 22 | 36.7 |
| supply | 20 |  |  |  |  | 0.3 |
| supply_dip | 59 | 127 | 54 | 60 |  | 5.0 |
| tc | 146 / 239 | 154 / 721 | 153 / 205 | 151 / 224 |  | 33.2 |
| tc_two_temperature |  |  |  |  | tt: 10, median 187, longest 307 | 33.5 |
| trim | 76 |  |  |  | tt: 30, median 49, longest 58 | 25.7 |
| trim_sink | 42 |  |  |  | tt: 30, median 50, longest 78 | 26.6 |
| vref | 79 / 81 | 84 / 86 | 70 / 73 | 64 / 79 |  | 10.3 |

The core's configuration, run beside the macro's:

| Testbench | tt | ss_cold | ff_hot | ff_wcs_cold | Mismatch samples | Sum (minutes) |
|---|---|---|---|---|---|---|
| bgr_loop | 76 | 80 | 71 |  |  | 3.8 |
| rules | 65 |  |  |  |  | 1.1 |
