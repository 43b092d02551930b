# Records outside CI

Runs too long for CI are make targets, each writing a record under doc/ with the commit that made
it. `JOBS` sets the cores a target uses. On commit 5690cf7, with three targets sharing 8 cores,
`make tc-mismatch` took 63 minutes with `JOBS=3`.

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | vref, startup, bgr_loop, buf_loop and psrr at 13 crossings of the ranges, tc where the passives are crossed, 30 start-up samples at the two crossings with the lowest dip | doc/crossings.rst |
| `make tc-mismatch` | both trim modes and the trimmed output over -40 to 85 C on the same 30 mismatch samples at tt | doc/tc_mismatch.rst |
| `make tc-split` | the same with mismatch on for one group of devices at a time | doc/tc_split.rst |
| `make trim-yield` | 1000 parts drawn from the Verilog-A model fitted at tt, trimmed by both modes with the noise testbench's reading noise | doc/trim_yield.rst and its histograms |
| `make slope-constants` | vref at slope codes 0, 8 and 15 at 27 C and 85 C, and tc at code 8, on nominal devices at tt | the second mode's constants in divot/trim.py |
| `make datasheet-plots` | tc, startup, bgr_loop, buf_loop, codes, vref, supply, psrr, psrr_ac and noise at tt, ss_cold and ff_hot on nominal devices, start-up on 30 mismatch samples at every corner, then records/plot_datasheet.py | doc/datasheet_*.png, and the figures of doc/datasheet.rst |

## Figures

| Figure | Value | Netlist | Run |
|---|---|---|---|
| Trimmed TC under mismatch at tt, 30 samples, first mode | mean 21.0, sigma 17.2, worst 69.4 ppm/C, 8 above 25, 1 above 60 | core extracted | `make tc-mismatch` on 5690cf7 (doc/tc_mismatch.rst), before the wake path and the redrawn amplifier, not run again since |
| The same, second mode (27 C and 85 C) | mean 4.3, sigma 1.2, worst 8.2 ppm/C, none above 25; largest error over temperature 0.297% | core extracted | the same |
| 1000 model parts, first mode, with the reading noise | box TC mean 22.2, sigma 15.5 ppm/C; largest error over temperature 0.66% at 3 sigma | model | `make trim-yield` on 7623499 (doc/trim_yield.rst), with uncommitted edits of doc/datasheet.rst and signoff/pending only; it takes its TC split from doc/tc_split.rst of 726edde |
| 1000 model parts, second mode, with the reading noise | box TC mean 6.5, sigma 2.8 ppm/C, none above 25; largest error over temperature 0.34% at 3 sigma | model | the same |
| Datasheet curves and figures at tt, ss_cold and ff_hot; start-up overshoot at every corner on 30 samples | doc/datasheet.rst | core extracted | `make datasheet-plots` on 5690cf7, not run again since; the recovery figures come from the restart, supply_dip and slow_ramp testbenches on 7623499 |
| Trimmed TC sigma by group, first mode | npn13G2 13.0, mirror 2.1, amplifier 3.6, resistors 7.6 ppm/C | core extracted | `make tc-split` on 726edde (doc/tc_split.rst), before the slope trim, not run again since |
| The second mode's constants | 0.274 mV a slope code, a share of 0.505, best difference 0.063 mV | core extracted | `make slope-constants` on the circuit of 87c1325. On 7623499 it gave the same share and step, a curve of -0.001557 against -0.00154 mV and a best difference of 0.0656 against 0.063 mV, under 1% of a slope code apart, so divot/trim.py keeps its constants |
| Start-up, loops and supply rejection at 13 crossings | start-up 14.1 to 51.0 us, bandgap loop 76.7 to 86.2 degrees, buffer loop 79.7 to 83.1 degrees, 44.1 to 73.3 dB | schematic | `make crossings` on eeb6661 (doc/crossings.rst), before the buffer's new bias and the slope trim, not run again since |

The first circuit's records stay beside them (doc/tc_mismatch_first_circuit.rst,
doc/tc_split_first_circuit.rst).
