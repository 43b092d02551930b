# Sign-off

Every row below is the table that `signoff run` wrote in the CI run (.ci/run with an empty HOME on a
clean clone, with ../shared beside it) of commit bb5172e, which took 1522 s (25.4 minutes) on 8
cores. pytest passed 510 tests. The earlier CI run of 8583922, whose circuit and testbenches are
the same, wrote the same table. signoff/divot.toml ended in SIGNOFF OPEN, with every failing
item on signoff/pending, its four planted faults caught, and signoff/divot_core.toml in SIGNOFF
PASS, with its planted fault caught. Only SIGNOFF PASS is signed off.

## signoff/divot.toml

The macro with every analog block on transistors and the decoder on its kit cells, at tt, ss_cold,
ff_hot and ff_wcs_cold. divot_core is simulated as extracted from its layout in every whole-circuit
testbench and the other leaves as schematics. signoff labels these figures "on the schematic",
because the configuration's kind is models. Stretch rows are printed and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim at 27 C, typical, 10 pF load | at least -1.5, at most 1.5 | -0.413 | mV | tt | -0.413 | -0.413 | met on the schematic |
| Mid-code output, 10 pF with no sink and with a 1 uA sink, inside the trim range | at least 465.2, at most 543.4 | 531.91 | mV | ss_cold iload=1u | 498.52 | 531.91 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C | at most 60 | 43.239 | ppm/C | ff_wcs_cold | 3.571 | 43.239 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C (stretch) | at most 25 | 43.239 | ppm/C | ff_wcs_cold | 3.571 | 43.239 | missed on the schematic (stretch) |
| Mid-code output before trim, every mismatch sample inside the trim range | at least 465.2, at most 543.4 | 481.08 | mV | tt sample 24 | 481.08 | 524.05 | met on the schematic |
| Output after trim at 27 C, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | 0.2752 | % | tt sample 16 | -0.25 | 0.2752 | met on the schematic |
| DC supply rejection | at least 40 | 46.513 | dB | ff_hot | 46.513 | 60.926 | met on the schematic |
| Phase margin of the bandgap loop | at least 50 | 76.27 | deg | ff_hot | 76.27 | 84.59 | met on the schematic |
| Phase margin of the output buffer, 10 pF load, with no sink and with a 1 uA sink | at least 50 | 80.02 | deg | ff_hot iload=0 | 80.02 | 83.7 | met on the schematic |
| Output within 1% of its final value, from the start of a 10 us supply ramp | at most 100 | 42.95 | us | ss_cold | 16.69 | 42.95 | met on the schematic |
| Start-up as above on every mismatch sample, since offset decides whether a false state holds | at most 100 | 32.87 | us | tt sample 11 | 24.23 | 32.87 | met on the schematic |
| Supply current, load excluded | at most 4 | 3.5294 | uA | tt | 3.5294 | 3.5294 | met on the schematic |
| Supply current, load excluded (stretch) | at most 1.5 | 3.5294 | uA | tt | 3.5294 | 3.5294 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, output over -40 to 85 C, largest difference | at most 1 | 0.3949 | mV | ss_cold | 0.1719 | 0.3949 | met on the schematic |
| Trim decoder, self-checking bench against its model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder, outputs unknown after power-up with every input driven | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder after routing, worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.6602 | ns | tt | 1.6602 | 1.6602 | met |
| Trim decoder after routing, worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 2.1808 | ns | tt | 2.1808 | 2.1808 | met |
| Trim decoder after routing, router and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase margin of the bandgap loop at ff MOS, bcs passives, 1.08 V, 85 C, where the first circuit kept 51.9 degrees | at least 55 | 75.35 | deg | ff_hot vdd=1.08 | 75.35 | 75.35 | met on the schematic |
| Every ladder tap of both trim windows on the transistor ladder, buffer and decoder, against V(16) (184 - 10 w + code)/200 | at most 0.5 | 0.4613 | mV | tt | 0.4613 | 0.4613 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C, with a 1 uA sink | at most 60 | 29.291 | ppm/C | ff_wcs_cold iload=1u | 6.675 | 29.291 | met on the schematic |
| Output after the trim under a 1 uA sink at 27 C, typical, read with the sink | at least -1.5, at most 1.5 | -0.241 | mV | tt iload=1u | -0.241 | -0.241 | met on the schematic |
| Output after the trim under a 1 uA sink, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | -0.2776 | % | tt iload=1u sample 28 | -0.2776 | 0.2088 | met on the schematic |
| Temperature coefficient after the second trim mode (27 C and 85 C), every mismatch sample | at most 25 | 8.176 | ppm/C | tt sample 1 | 3.428 | 8.176 | met on the schematic |
| Output at the end of the start-up transient, inside the trim range, so that a false state fails | at least 465.2, at most 543.4 | 498.52 | mV | ff_wcs_cold | 498.52 | 501.13 | met on the schematic |
| Output at the end of the start-up transient on every mismatch sample, inside the trim range | at least 465.2, at most 543.4 | 481.08 | mV | tt sample 24 | 481.08 | 524.05 | met on the schematic |
| Change of the output over the last 30 us of the start-up transient, so that a creeping output fails | at least -0.5, at most 0.5 | 0.0034 | mV | ss_cold | 0 | 0.0034 | met on the schematic |
| Start-up on every mismatch sample at ss_cold, where the false state reaches furthest | at most 100 | 56.99 | us | ss_cold sample 11 | 29.88 | 56.99 | met on the schematic |
| Lowest output after the output first reaches 465.2 mV in the start-up, so that a fall back towards the zero-current state fails | at least 400 | 465.2 | mV | tt | 465.2 | 467.19 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample | at least 400 | 449.09 | mV | tt sample 23 | 449.09 | 465.68 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss_cold | at least 400 | 465.2 | mV | ss_cold sample 14 | 465.2 | 467.63 | met on the schematic |
| Start-up on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V, where one sample of the first circuit never settled | at most 100 | 42.63 | us | ss_cold vdd=1.32 sample 11 | 19.46 | 42.63 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V | at least 400 | 465.22 | mV | ss_cold vdd=1.32 sample 11 | 465.22 | 468.59 | met on the schematic |
| Phase margin of the bandgap loop with 5 degrees kept over the specification's 50, for the wiring and devices of the drawn core | at least 55 | 76.27 | deg | ff_hot | 76.27 | 84.59 | met on the schematic |
| Phase margin of the bandgap loop at ss MOS, wcs passives, 1.08 V, 85 C, where the first circuit kept 51.4 degrees | at least 55 | 79.83 | deg | ss_cold temp=85 | 79.83 | 79.83 | met on the schematic |
| Output noise from 0.1 to 10 Hz, mid code, 10 pF load, integrated from the .noise density | at most 30 | 105.73 | uVrms | ss_cold | 86.044 | 105.73 | missed on the schematic |

## signoff/divot_core.toml

The drawn core: DRC, LVS and extraction, and these rows on the extracted netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the bandgap loop, with the drawn core extracted | at least 50 | 76.27 | deg | ff_hot | 76.27 | 82.5 | met |
| N+ areas outside a well farther than 20 um from a substrate-tie contact (LU.b), by layout/check_rules.py | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spacing faults beside wide metal lines (Metal1 to Metal5 and TopMetal2), by layout/check_rules.py | at most 0 | 0 |  | tt | 0 | 0 | met |

## Open items

signoff/pending holds the noise row, missed at every corner with 86.0 to 105.7 uVrms against
30 uVrms (doc/failures/noise-floor-mirror-and-buffer.md), and the low DC state at ff_hot
(doc/failures/fast-hot-operating-point-low-state.md).

## Run times

Seconds a run in the same CI run, from the first to the last file of each run folder, with the
runs sharing 8 cores. The operating points at ff_hot go through gmin stepping, about a minute
each, which makes the loop, supply-rejection and noise testbenches at ff_hot the longest runs. The
spec check took 1355 s for 152 minutes of runs, the faults check 108 s, and the core's
configuration, run beside the macro's, 313 s for its rows.

| Testbench | Runs | Median | Longest | Sum (minutes) |
|---|---|---|---|---|
| bgr_loop | 6 | 25 | 350 | 12.7 |
| buf_loop | 8 | 28 | 370 | 14.2 |
| codes | 1 | 193 | 193 | 3.2 |
| flow | 1 | 69 | 69 | 1.2 |
| logic | 1 | 3 | 3 | 0.0 |
| model | 4 | 126 | 131 | 8.5 |
| noise | 4 | 20 | 251 | 5.2 |
| psrr | 4 | 22 | 271 | 5.6 |
| startup | 94 | 16 | 43 | 27.0 |
| supply | 1 | 17 | 17 | 0.3 |
| tc | 8 | 114 | 124 | 15.3 |
| tc_two_temperature | 10 | 146 | 150 | 24.3 |
| trim | 31 | 25 | 39 | 13.2 |
| trim_sink | 31 | 32 | 36 | 16.6 |
| vref | 8 | 39 | 46 | 5.2 |
