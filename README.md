# Divot

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws under 4 uA at
typical, drives 10 pF while sinking up to 1 uA, and is trimmed in production from one reading at
27 C. Two more trim modes serve a part in its application: one under its DC sink, and one from
readings at 27 C and 85 C that sets the slope as well.

The core is a current-mode (Banba) bandgap of 24 and 192 separate npn13G2 units at 8:1. A
two-stage Miller error amplifier holds the two branch nodes equal, so each branch carries
Vt ln 8 / R1 + VBE / R2. The current-setting resistor R1 mixes rhigh with a share of rppd, whose
temperature coefficients differ, so that the bipolar current cancels the curvature of VBE. R2A and
R2B each end in a string of 15 short units, and a 4-bit slope code closes one tap of each string to
vss, which moves the weight of the VBE term and with it the slope. A PMOS mirror with rhigh source
resistors copies the branch current into a ladder of 215 identical rhigh units, whose tap is picked
by a 5-bit trim code in one of two windows ten units apart, and a PMOS-input five-transistor
amplifier in unity gain buffers the tap onto vref. The buffer's tail follows absolute temperature,
being fed half by a copy of the branch current and half by eight npn13G2 units on va, so its shift
under a sink stays flat over temperature. The amplifier's bias has a floor of its own from vdd, so
it keeps its slew while the core current is near zero, and the start-up pulls vg down and draws a
little current from vb until a copy of the core current passes its threshold.

```
 vdd ──┬───────────┬───────────┬────────────┬─────────────┐
  RDEG │      RDEG │      RDEG │   RDEG,floor│        RDEG │
    M_A│        M_B│        M_O│       M_AMP│        M_BUF│   gates on vg
       va          vb          top          nbias         ibuf ◄── 8 npn on va
24 Q1 ─┤    R1 ── 192 Q2       ladder ◄── sel[41:0] ◄──┐
 R2A ──┤     R2B ──┤           tap ──► buffer (5T, PMOS input) ──► vref (10 pF, 0 to 1 uA sink)
 slope string A, B ◄── switches ◄── slope_sel[15:0] ◄── decoder ◄── trim[4:0], trim_sink, trim_slope[3:0]
       └──► error amplifier (two-stage Miller) ──► vg ◄── start-up (also on vb)
```

divot_core (the bipolar array, R1, R2A and R2B with their slope strings, and the error amplifier)
is drawn in Magic by tools/draw_core.tcl and every whole-circuit bench simulates it extracted. The
other leaves, the slope switches among them, stay schematics. The drawn core is shown in doc/divot_core_layout.png.

## Results

The table below is the one that `signoff run signoff/divot.toml` wrote in the CI run (.ci/run with
an empty HOME) on a clean clone of commit fa0fa74, which took 30.6 minutes on 8 cores. divot_core
is simulated extracted from its layout in every whole-circuit bench, and the other leaves as
schematics; signoff labels the figures of this configuration "on the schematic" because its kind is
models. The same run signed off divot_core itself (signoff/divot_core.toml: DRC, LVS, extraction,
the bandgap loop on the extracted core, and the two kit rules measured by tools/check_rules.py).
Both configurations ended in SIGNOFF PASS, with signoff/pending empty. Only SIGNOFF PASS is signed
off. Stretch rows are printed and gate nothing. The datasheet, with its curves and the misses of the
stretch rows, is doc/datasheet.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim at 27 C, typical, 10 pF load | at least -1.5, at most 1.5 | -0.383 | mV | tt | -0.383 | -0.383 | met on the schematic |
| Mid-code output, 10 pF with no sink and with a 1 uA sink, inside the trim range | at least 465.2, at most 543.4 | 531.94 | mV | ss_cold iload=1u | 498.52 | 531.94 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C | at most 60 | 43.639 | ppm/C | ff_wcs_cold | 3.587 | 43.639 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C (stretch) | at most 25 | 43.639 | ppm/C | ff_wcs_cold | 3.587 | 43.639 | missed on the schematic (stretch) |
| Mid-code output before trim, every mismatch sample inside the trim range | at least 465.2, at most 543.4 | 473.24 | mV | tt sample 30 | 473.24 | 518.97 | met on the schematic |
| Output after trim at 27 C, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | -0.2384 | % | tt sample 28 | -0.2384 | 0.2082 | met on the schematic |
| DC supply rejection | at least 40 | 46.316 | dB | ff_hot | 46.316 | 60.26 | met on the schematic |
| Phase margin of the bandgap loop | at least 50 | 76.81 | deg | ff_hot | 76.81 | 84.95 | met on the schematic |
| Phase margin of the output buffer, 10 pF load, with no sink and with a 1 uA sink | at least 50 | 80.02 | deg | ff_hot iload=0 | 80.02 | 83.7 | met on the schematic |
| Output within 1% of its final value, from the start of a 10 us supply ramp | at most 100 | 44.48 | us | ss_cold | 16.66 | 44.48 | met on the schematic |
| Start-up as above on every mismatch sample, since offset decides whether a false state holds | at most 100 | 31.9 | us | tt sample 7 | 25.51 | 31.9 | met on the schematic |
| Supply current, load excluded | at most 4 | 3.5297 | uA | tt | 3.5297 | 3.5297 | met on the schematic |
| Supply current, load excluded (stretch) | at most 1.5 | 3.5297 | uA | tt | 3.5297 | 3.5297 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, output over -40 to 85 C, largest difference | at most 1 | 0.3814 | mV | ss_cold | 0.1724 | 0.3814 | met on the schematic |
| Trim decoder, self-checking bench against its model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder, outputs unknown after power-up with every input driven | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim decoder after routing, worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.6602 | ns | tt | 1.6602 | 1.6602 | met |
| Trim decoder after routing, worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 2.1808 | ns | tt | 2.1808 | 2.1808 | met |
| Trim decoder after routing, router and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output at the end of the start-up transient, inside the trim range, so that a false state fails | at least 465.2, at most 543.4 | 498.52 | mV | ff_wcs_cold | 498.52 | 501.17 | met on the schematic |
| Output at the end of the start-up transient on every mismatch sample, inside the trim range | at least 465.2, at most 543.4 | 473.24 | mV | tt sample 30 | 473.24 | 518.97 | met on the schematic |
| Change of the output over the last 30 us of the start-up transient, so that a creeping output fails | at least -0.5, at most 0.5 | 0.0001 | mV | ss_cold | 0 | 0.0001 | met on the schematic |
| Start-up on every mismatch sample at ss_cold, where the false state reaches furthest | at most 100 | 54.91 | us | ss_cold sample 7 | 32.81 | 54.91 | met on the schematic |
| Lowest output after the output first reaches 465.2 mV in the start-up, so that a fall back towards the zero-current state fails | at least 400 | 465.24 | mV | ss_cold | 465.24 | 468.78 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample | at least 400 | 446.2 | mV | tt sample 26 | 446.2 | 465.61 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss_cold | at least 400 | 465.21 | mV | ss_cold sample 10 | 465.21 | 466.3 | met on the schematic |
| Start-up on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V, where one sample of the first circuit never settled | at most 100 | 41.82 | us | ss_cold vdd=1.32 sample 7 | 19.59 | 41.82 | met on the schematic |
| Lowest output after first reaching 465.2 mV on every mismatch sample at ss MOS, wcs passives, -40 C and 1.32 V | at least 400 | 465.22 | mV | ss_cold vdd=1.32 sample 7 | 465.22 | 468.72 | met on the schematic |
| Phase margin of the bandgap loop with 5 degrees kept over the specification's 50, for the wiring and devices of the drawn core | at least 55 | 76.81 | deg | ff_hot | 76.81 | 84.95 | met on the schematic |
| Phase margin of the bandgap loop at ss MOS, wcs passives, 1.08 V, 85 C, where the first circuit kept 51.4 degrees | at least 55 | 80.18 | deg | ss_cold temp=85 | 80.18 | 80.18 | met on the schematic |
| Phase margin of the bandgap loop at ff MOS, bcs passives, 1.08 V, 85 C, where the first circuit kept 51.9 degrees | at least 55 | 75.87 | deg | ff_hot vdd=1.08 | 75.87 | 75.87 | met on the schematic |
| Every ladder tap of both trim windows on the transistor ladder, buffer and decoder, against V(16) (184 - 10 w + code)/200 | at most 0.5 | 0.4612 | mV | tt | 0.4612 | 0.4612 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C, with a 1 uA sink | at most 60 | 29.653 | ppm/C | ff_wcs_cold iload=1u | 6.75 | 29.653 | met on the schematic |
| Output after the trim under a 1 uA sink at 27 C, typical, read with the sink | at least -1.5, at most 1.5 | -0.214 | mV | tt iload=1u | -0.214 | -0.214 | met on the schematic |
| Output after the trim under a 1 uA sink, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | -0.2334 | % | tt iload=1u sample 1 | -0.2334 | 0.231 | met on the schematic |
| Temperature coefficient after the second trim mode (27 C and 85 C), every mismatch sample | at most 25 | 7.222 | ppm/C | tt sample 5 | 3.095 | 7.222 | met on the schematic |

Records outside CI, each named by the run that made it:

| Figure | Value | Netlist | Run |
|---|---|---|---|
| Start-up at 13 crossings | 14.1 to 51.0 us, lowest after 465.2 mV at least 465.2 mV | schematic | `make crossings` on eeb6661 (doc/crossings.rst), before the buffer's new bias and the slope trim, not run again since |
| Bandgap loop, buffer loop and supply rejection at 13 crossings | 76.7 to 86.2 degrees, 79.7 to 83.1 degrees, 44.1 to 73.3 dB | schematic | the same |
| Trimmed TC under mismatch at tt, 30 samples, first mode | mean 21.4, sigma 14.5, worst 62.8 ppm/C, 1 above 60 | core extracted | `make tc-mismatch` on 26269d1 (doc/tc_mismatch.rst) |
| The same, second mode (27 C and 85 C) | mean 5.0, sigma 1.3, worst 7.6 ppm/C, none above 25; largest error over temperature 0.348% | core extracted | the same |
| Trimmed TC sigma by group, first mode | npn13G2 13.0, mirror 2.1, amplifier 3.6, resistors 7.6 ppm/C | core extracted | `make tc-split` on 726edde (doc/tc_split.rst), before the slope trim |
| 1000 model parts, first mode | box TC mean 22.2, sigma 15.4 ppm/C, 2.1% above 60; largest error over temperature 0.64% at 3 sigma | model | `make trim-yield` on 6aae745 (doc/trim_yield.rst) |
| 1000 model parts, second mode | box TC mean 4.7, sigma 0.9 ppm/C, none above 25; largest error over temperature 0.30% at 3 sigma; 4 parts out of the slope code's reach | model | the same |
| The second mode's constants | 0.274 mV a slope code, a share of 0.505, best difference 0.063 mV | core extracted | `make slope-constants` on fc4fe7b |
| Datasheet curves and figures at tt, ss_cold and ff_hot | doc/datasheet.rst | core extracted | `make datasheet-plots` on 9a6953b |

Run times in the CI run of fa0fa74, in seconds a run, from the first to the last file of each run
folder with the runs sharing 8 cores. Since that run the start-up transient ends at 130 us rather
than 160 us, and the rows on long sessions come first in the configuration, so that they start
early (doc/failures/ci-run-time-slope-and-sink.md).

| Bench | Runs | Median | Longest |
|---|---|---|---|
| vref | 8 | 28 | 112 |
| tc | 8 | 118 | 403 |
| psrr | 4 | 35 | 278 |
| bgr_loop | 6 | 31 | 329 |
| buf_loop | 8 | 28 | 344 |
| startup | 94 | 18 | 130 |
| supply | 1 | 18 | 18 |
| trim | 31 | 30 | 117 |
| trim_sink | 31 | 29 | 143 |
| tc_two_temperature | 10 | 160 | 188 |
| codes | 1 | 179 | 179 |
| model | 4 | 128 | 132 |
| logic | 1 | 7 | 7 |
| flow | 1 | 74 | 74 |

## Getting started

Two commands do all the set-up on a fresh machine. The first builds everything and runs every
bench at the typical corner, the second runs the tests that CI runs.

    tools/setup.sh && make main
    tools/setup.sh && make test

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice, xschem,
Yosys, Magic, netgen, Icarus Verilog, OpenROAD and KLayout, with the IHP SG13G2 kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and a python3 that imports klayout. `tools/setup.sh` installs the Python packages and the system packages the build uses, and
stops with a message when one of the tools is missing. `make test` builds the netlists, the decoder
and the core's layout, runs pytest, prints the open items of `signoff/pending`, and runs
`signoff run signoff/divot.toml` and `signoff run signoff/divot_core.toml`. The last line of each
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
is on the pending list.

While working on one block, `signoff sim signoff/divot.toml BENCH --corner tt` runs one bench at
one corner, on the extracted core, and `--schematic` runs it on the core's schematic.

The macro has a zero-current state beside its working one, and ngspice's own operating-point
search does not reliably reach the working state. So the benches read DC figures at the end of a
start-up from a 10 us supply ramp (vref, tc, codes, trim), and the benches that need an operating
point (psrr, noise, bgr_loop, buf_loop) run through `python3 -m divot.settled`, which first runs that
start-up and hands its node voltages to the operating point as nodesets
(doc/failures/operating-point-false-state.md).

### Output noise

benches/noise.sp runs two noise analyses from the settled state at code 16 with the 10 pF load,
one from 0.1 to 10 Hz and one from 10 Hz to 100 kHz. It prints the integrated output noise of
each band (noise_01_10_uvrms, noise_10_100k_uvrms) and the density at 1 kHz (noise_1k_nv_rthz).
ngspice refuses a noise analysis under KLU, so the deck selects the sparse solver. On the
schematic at tt the output has 101 uVrms from 0.1 to 10 Hz, 339 uVrms from 10 Hz to 100 kHz and
2.0 uV/rtHz at 1 kHz. The own row noise_low_band (30 uVrms) is pending. The amplifier's loads and
pair give most of the noise, but the mirror and the buffer alone leave about 35 uVrms
(doc/failures/noise-floor-mirror-and-buffer.md). A run takes about 20 s, except at ff_hot, where
each of its three operating points goes through gmin stepping and a run takes about 3 minutes.
tests/test_resistor_noise.py checks that the kit's rhigh and rppd units make their thermal noise
in a noise analysis (4kTR within 3%).

### Layout

`make layout` draws divot_core with Magic (build/layout/divot_core.gds), adds the layers that Magic
leaves out of rhigh and rppd, and writes the netlist that the benches simulate with
tools/core_netlist.py. Magic gives an extracted npn13G2 only its size, so that step adds the
schematic's selft=0 to every unit, and it drops the shorted dummy units and strips, which LVS drops
too. `make layout-plot` redraws doc/divot_core_layout.png. tools/check_rules.py measures two kit
rules again on the GDS (LU.b and the wide-metal spacing), for own rows of signoff/divot_core.toml.

### Trim decoder

The decoder turns trim[4:0] and trim_sink into one of 42 ladder taps (tap 184 - 10 trim_sink +
code) and trim_slope[3:0] into one of 16 slope switches, both one-hot. Its testbench
(benches/decoder_tb.sv) steps through every ordered pair of the 64 ladder states with the slope
code held, every pair of slope codes with the ladder held, and every ladder pair with the slope
code changing in the same step, so each code is reached from below and from above, and checks each
output against its own model of the decoder. It runs
in Icarus on the RTL and on the netlist that Yosys maps onto the kit's cells, through
`python3 tools/decoder_bench.py`, which prints the failed checks and unknown outputs of both runs
together. `python3 tools/flow_decoder.py` places and routes the RTL in the stock OpenROAD flow
(flow/decoder/, under build/flow, about a minute) and times the routed layout at the platform's slow
and fast corners. The flow's own `make lvs` fails as installed, so the decoder's layout has no LVS.

### Model

model/divot.va is the macro's behavioural model, compiled by OpenVAF. It follows the circuit's
equations: the pair's currents with va held at vb plus the amplifier's offset and the start-up
drawing a little from vb, so that the branch carries I = (dVBE - offset)/R1 + (VBE - offset)/R2
plus that draw, the output copy at the mirror ratio k, which moves with the ladder top against va,
the tap at V(code) = V(16) (184 - 10 w + code)/200 with the leakage into the ladder's taps, and the
buffer's offset and its shift with the sink current. R2 is its 64 main units, s short units for
slope code s and one closed switch, each with its own temperature law, and the open switches'
leakage has a law of its own. Every term has its own temperature law, and
the offsets, the mirror ratio and the ladder also have a supply coefficient.

`signoff sim signoff/divot.toml model --corner tt` runs the model bench (divot/model_bench.py). It
takes the devices from the netlist that signoff hands it and runs them at the corner: one npn13G2
unit on a grid of currents, R1's rhigh and rppd parts, the main and short parts of R2A and R2B, a
closed and an open slope switch, and the ladder over temperature,
then the error amplifier (the MOS devices of divot_core), the mirror, the buffer and the start-up
with their pins held at the core's working point at each temperature. divot/model_fit.py fits the
laws, and the bench compiles the model in its run folder, sweeps it over -40 to 85 C, and sweeps
the macro on transistors over the same temperatures by DC sweeps from the state it settles in at
22.5 C, settled afresh at each of the slope codes 1, 8 and 14. It prints error_mv, the largest difference over the three codes,
the difference at each code, and every fitted parameter, and writes the sweeps to
model_agreement.txt. A run takes about two minutes on one core
(doc/failures/model-settle-cold-timestep.md says why it settles at 22.5 C).

Three things that a first-order model leaves out are worth 0.05 to 0.2 mV here. The harness's
10 TOhm shunts draw about 50 pA from the internal nodes of the 192 Q2 units, so the block runs take
the harness's options. The start-up's pull-down on vb and the leakage into the ladder's taps reach
0.1 and 0.3 nA at 85 C, so both are terms of the model. And at the header's reltol of 1e-4 the loop
turns the tolerance on vg into 0.2 mV of output, so the block runs and the transistor sweep
converge at 1e-6.

### Records outside CI

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | vref, startup, bgr_loop, buf_loop and psrr at 13 crossings of the ranges, tc where the passives are crossed, 30 start-up samples at the two crossings with the lowest dip | doc/crossings.rst |
| `make tc-mismatch` | both trim modes (one reading at 27 C; readings at 27 C and 85 C with the slope code) and the trimmed output over -40 to 85 C on the same 30 mismatch samples | doc/tc_mismatch.rst |
| `make tc-split` | the same with mismatch on for one group of devices at a time | doc/tc_split.rst |
| `make trim-yield` | 1000 parts drawn from the Verilog-A model fitted at tt, each trimmed by both modes, with mismatch terms sized on the split by group | doc/trim_yield.rst and its histograms |
| `make slope-constants` | vref at slope codes 0, 8 and 15 at 27 C and 85 C, and tc at code 8, on nominal devices at tt | the second mode's constants in divot/trim.py |
| `make datasheet-plots` | tc, startup, bgr_loop, buf_loop, codes, vref, supply and psrr at tt, ss_cold and ff_hot on nominal devices, then tools/plot_datasheet.py | the curves in doc/datasheet_*.png and build/datasheet/datasheet.csv, for doc/datasheet.rst |

The first circuit's records stay beside them (doc/tc_mismatch_first_circuit.rst,
doc/tc_split_first_circuit.rst). `JOBS` sets the cores, and a 30-sample run takes about 11
minutes with four.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply, decoder included |
| vss | ground | 0 V | substrate and ground |
| trim[4:0] | input | CMOS, static | ladder code, 16 is mid-scale |
| trim_sink | input | CMOS, static | sink window: 1 moves the ladder's 32 taps ten units (25 mV) down; 0 in the first mode |
| trim_slope[3:0] | input | CMOS, static | slope code, 8 is mid-scale; each step is about +9 ppm/C of slope and -1.4 mV |
| vref | output | 500 mV after trim | buffered reference, 10 pF, sinks 0 to 1 uA |

## Trim

divot.trim has three modes. The first is the specification's: a part is read once at 27 C with
code 16, trim_sink at 0, the slope code at 8 and no sink, and the code is computed from the ratio
form of the ladder, V(code) = V(16) (184 + code) / 200:

    python3 -m divot.trim 503.2                          # prints 15

Readings from 465.2 to 543.4 mV can be trimmed, since codes 31 and 0 bring exactly these to
500 mV. Any other reading, or one that is missing or not a number, is refused with a non-zero exit.

Under the application's DC sink the buffer's shift (19 to 31 mV at 1 uA) does not scale with the
code, so the part is read twice with trim_sink at 1, at codes 16 and 0 with its sink applied. The
procedure solves the two readings for the part's level and the shift, and picks the window and
code nearest to 500 mV. The nominal part at tt with 1 uA reads 499.786 and 460.162 mV, which gives
a level of 495.30 mV and a shift of 29.25 mV:

    python3 -m divot.trim --sink 499.786 460.162         # prints trim_sink=1 trim=16

The second mode sets the slope as well. The part is read at code 16 and slope code 8, with no sink,
at 27 C and at 85 C, and the procedure picks the slope code that brings V(85 C) - V(27 C) nearest
to that of the least box TC, then the ladder code for the level that slope code gives. Mismatch
sample 3 at tt reads 511.065 and 511.651 mV, whose difference is 0.52 mV above the nominal part's
best, so it gets slope code 6 and, for its level of 514.02 mV there, code 11:

    python3 -m divot.trim --two-temperature 511.065 511.651   # prints trim_slope=6 trim=11

Where both are used, the slope code is set first and the sink readings are taken at it, since the
slope code moves the level by up to 11 mV. doc/sink_and_slope_trim.rst gives the design of both.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (core, mirror, start-up, buffer, slope switches), drawn in xschem, but for the ladder's, which tools/write_ladder.py writes |
| spice/divot.spice | hand-written top assembly, with estimated wire loads on the nets between leaves |
| rtl/ | trim decoder in SystemVerilog, mapped onto kit cells by tools/synth_decoder.tcl |
| benches/ | ngspice benches of the whole macro, the core's loop bench, the crossings' configuration and the decoder's Icarus testbench |
| flow/decoder/ | the decoder's configuration, constraints and slack report for the OpenROAD flow |
| divot/ | trim procedure (three modes), the measurements the benches use, the trim, trimmed-TC and model benches, the model's fit, the settling pass and the mismatch groups |
| model/ | Verilog-A model of the macro |
| tools/ | the core's layout script, the rule script, the record scripts, the slope constants' script and the decoder's bench and flow scripts |
| tests/ | pytest cases, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, records, the layout picture and notes on design failures |
