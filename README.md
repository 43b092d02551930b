# Divot

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws under 4 uA at
typical, drives 10 pF while sinking up to 1 uA, and is trimmed in production from one reading at
27 C.

The core is a current-mode (Banba) bandgap of 24 and 192 separate npn13G2 units at 8:1. A
two-stage Miller error amplifier holds the two branch nodes equal, so each branch carries
Vt ln 8 / R1 + VBE / R2. The current-setting resistor R1 mixes rhigh with a share of rppd, whose
temperature coefficients differ, so that the bipolar current cancels the curvature of VBE. A PMOS
mirror with rhigh source resistors copies the branch current into a ladder of 215 identical rhigh
units, whose tap is picked by a 5-bit trim code, and a PMOS-input five-transistor amplifier in
unity gain buffers the tap onto vref. The amplifier's bias has a floor of its own from vdd, so it
keeps its slew while the core current is near zero, and the start-up pulls vg down and draws a
little current from vb until a copy of the core current passes its threshold.

```
 vdd ──┬───────────┬───────────┬────────────┬─────────────┐
  RDEG │      RDEG │      RDEG │   RDEG,floor│        RDEG │
    M_A│        M_B│        M_O│       M_AMP│        M_BUF│   gates on vg
       va          vb          top          nbias         ibuf
24 Q1 ─┤    R1 ── 192 Q2       ladder ◄── sel[31:0] ◄── decoder ◄── trim[4:0]
 R2A ──┤     R2B ──┤           tap ──► buffer (5T, PMOS input) ──► vref (10 pF, 0 to 1 uA sink)
       └──► error amplifier (two-stage Miller) ──► vg ◄── start-up (also on vb)
```

divot_core (the bipolar array, R1, R2A, R2B and the error amplifier) is drawn in Magic by
tools/draw_core.tcl and every whole-circuit bench simulates it extracted. The other leaves stay
schematics. The drawn core is shown in doc/divot_core_layout.png.

## Results

The table below is the one that `signoff run signoff/divot.toml` wrote in the CI run (.ci/run with
an empty HOME) on a clean clone of commit 8c31ab6, the first circuit, with every figure from the
schematic. The circuit has changed since (doc/design_review.rst, findings 15 to 31), so these
figures are kept only as the last complete CI record. The CI run of the present circuit, on a clean
clone of commit ba7902d, had not finished when this README was written, and its table is not here.

For the present circuit these records stand, each named by the run that made it:

| Figure | Value | Netlist | Run |
|---|---|---|---|
| Temperature coefficient at tt, nominal devices | 3.23 ppm/C | core extracted | the nominal run of `make tc-mismatch` on c24be19 |
| Start-up at 13 crossings | 14.1 to 51.0 us, lowest after 465.2 mV at least 465.2 mV | schematic | `make crossings` on c24be19 (doc/crossings.rst) |
| Bandgap loop at 13 crossings | 76.7 to 86.2 degrees | schematic | the same |
| Buffer loop at 13 crossings | 79.7 to 83.1 degrees, none at two crossings with a 1 uA sink | schematic | the same, the misses on signoff/pending |
| Output with a 1 uA sink at 13 crossings | 517.4 to 535.2 mV | schematic | the same |
| Supply rejection at 13 crossings | 44.1 to 73.3 dB | schematic | the same |
| Trim decoder bench, RTL and mapped netlist | 0 failed checks, 0 unknown outputs | Icarus | `signoff sim signoff/divot.toml logic` on 7efd082 |
| Trim decoder after routing, slow and fast corners, 5% derate | setup slack 1.7094 ns, hold slack 2.2125 ns, 0 route violations | routed, extracted by OpenRCX | `signoff sim signoff/divot.toml flow` on 7efd082 |
| Trimmed TC under mismatch at tt, 29 samples | mean 20.2, sigma 15.0, worst 67.1 ppm/C | core extracted | `make tc-mismatch` on c24be19 (doc/tc_mismatch.rst) |
| Model against the transistors, largest difference over -40 to 85 C | 0.032 mV at tt, 0.030 at ss_cold, 0.088 at ff_hot and at ff_wcs_cold | core extracted | `signoff sim signoff/divot.toml model` at each corner on 9afb012 |
| Supply slope of the output at tt, 1.14 to 1.26 V | 2.55 mV/V from the model, 2.64 mV/V on transistors | core extracted | the model of the tt run above swept over the supply by hand, and `signoff sim signoff/divot.toml psrr --corner tt` on 9afb012 |
| Drawn core | DRC clean, LVS matched, 43218 um2 | layout | `signoff run signoff/divot_core.toml --only drc,lvs` on 9909720 |
| LU.b and wide-metal spacing | 0 violations, worst N+ 3.375 um from a tie | layout | tools/check_rules.py on the GDS that make layout draws from ba7902d |

Run times measured in the CI run of ba7902d on 8 cores, for the runs finished when this README was
written, and in `make crossings` on c24be19 (schematic core), in seconds a run:

| Bench | Runs (CI) | Median, core extracted | Longest | Runs (crossings) | Median, schematic | Longest |
|---|---|---|---|---|---|---|
| vref | 8 | 29 | 538 | 26 | 11 | 23 |
| tc | 4 | 130 | 175 | not run | | |
| psrr | 4 | 27 | 158 | 13 | 9 | 106 |
| bgr_loop | 4 | 33 | 226 | 39 | 17 | 221 |
| buf_loop | 8 | 35 | 207 | 26 | 12 | 448 |
| startup | 14 | 70 | 120 | 13 | 24 | 31 |
| trim | 31 | 28 | 42 | not run | | |

The times are wall times of each run folder with eight runs sharing the machine.

The first circuit's table, from the CI run of 8c31ab6:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim at 27 C, typical, 10 pF load | at least -1.5, at most 1.5 | 0.164 | mV | tt | 0.164 | 0.164 | met on the schematic |
| Mid-code output, 10 pF with no sink and with a 1 uA sink, inside the trim range | at least 465.2, at most 543.4 | 528.55 | mV | ss_cold iload=1u | 500.07 | 528.55 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C | at most 60 | 11.768 | ppm/C | ss_cold | 2.431 | 11.768 | met on the schematic |
| Temperature coefficient, box method, -40 to 85 C (stretch) | at most 25 | 11.768 | ppm/C | ss_cold | 2.431 | 11.768 | met on the schematic (stretch) |
| Mid-code output before trim, every mismatch sample inside the trim range | at least 465.2, at most 543.4 | 526.95 | mV | tt sample 12 | 482.36 | 526.95 | met on the schematic |
| Output after trim at 27 C, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | 0.2808 | % | tt sample 30 | -0.2048 | 0.2808 | met on the schematic |
| DC supply rejection | at least 40 | 48.898 | dB | ff_hot | 48.898 | 56.425 | met on the schematic |
| Phase margin of the bandgap loop | at least 50 | 53.09 | deg | ff_hot | 53.09 | 74.05 | met on the schematic |
| Phase margin of the output buffer, 10 pF load, with no sink and with a 1 uA sink | at least 50 | 79.45 | deg | ff_hot iload=0 | 79.45 | 82.86 | met on the schematic |
| Output within 1% of its final value, from the start of a 10 us supply ramp | at most 100 | 37.17 | us | ss_cold | 13.08 | 37.17 | met on the schematic |
| Start-up as above on every mismatch sample, since offset decides whether a false state holds | at most 100 | 21.45 | us | tt sample 8 | 11.27 | 21.45 | met on the schematic |
| Supply current, load excluded | at most 4 | 3.541 | uA | tt | 3.541 | 3.541 | met on the schematic |
| Supply current, load excluded (stretch) | at most 1.5 | 3.541 | uA | tt | 3.541 | 3.541 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, output over -40 to 85 C, largest difference | at most 1 |  | mV |  |  |  | not measured |
| Trim decoder, self-checking bench against its model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Trim decoder, outputs unknown after power-up with every input driven | at most 0 |  |  |  |  |  | not measured |
| Trim decoder after routing, worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Trim decoder after routing, worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Trim decoder after routing, router and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Output at the end of the start-up transient, inside the trim range, so that a false state fails | at least 465.2, at most 543.4 | 500.07 | mV | ff_hot | 500.07 | 502.11 | met on the schematic |
| Output at the end of the start-up transient on every mismatch sample, inside the trim range | at least 465.2, at most 543.4 | 526.95 | mV | tt sample 12 | 482.36 | 526.95 | met on the schematic |
| Change of the output over the last 30 us of the start-up transient, so that a creeping output fails | at least -0.5, at most 0.5 | -0 | mV | tt | -0 | -0 | met on the schematic |
| Start-up on every mismatch sample at ss_cold, where the false state reaches furthest | at most 100 | 57.89 | us | ss_cold sample 8 | 23.15 | 57.89 | met on the schematic |
| Every trim code on the transistor ladder, buffer and decoder, against V(16) (184 + code)/200 | at most 0.5 | 0.2801 | mV | tt | 0.2801 | 0.2801 | met on the schematic |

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
point (psrr, bgr_loop, buf_loop) run through `python3 -m divot.settled`, which first runs that
start-up and hands its node voltages to the operating point as nodesets
(doc/failures/operating-point-false-state.md).

### Layout

`make layout` draws divot_core with Magic (build/layout/divot_core.gds), adds the layers that Magic
leaves out of rhigh and rppd, and writes the netlist that the benches simulate with
tools/core_netlist.py. Magic gives an extracted npn13G2 only its size, so that step adds the
schematic's selft=0 to every unit, and it drops the shorted dummy units and strips, which LVS drops
too. `make layout-plot` redraws doc/divot_core_layout.png. tools/check_rules.py measures two kit
rules again on the GDS (LU.b and the wide-metal spacing), for own rows of signoff/divot_core.toml.

### Trim decoder

The decoder's testbench (benches/decoder_tb.sv) steps through every pair of codes, so each code is
reached from every other one, and checks each output against its own model of the decoder. It runs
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
the tap at V(code) = V(16) (184 + code)/200 with the leakage into the ladder's taps, and the
buffer's offset and its shift with the sink current. Every term has its own temperature law, and
the offsets, the mirror ratio and the ladder also have a supply coefficient.

`signoff sim signoff/divot.toml model --corner tt` runs the model bench (divot/model_bench.py). It
takes the devices from the netlist that signoff hands it and runs them at the corner: one npn13G2
unit on a grid of currents, R1's rhigh and rppd parts, R2A, R2B and the ladder over temperature,
then the error amplifier (the MOS devices of divot_core), the mirror, the buffer and the start-up
with their pins held at the core's working point at each temperature. divot/model_fit.py fits the
laws, and the bench compiles the model in its run folder, sweeps it over -40 to 85 C, and sweeps
the macro on transistors over the same temperatures by a DC sweep from the state it settles in at
-40 C. It prints error_mv, the largest difference, and every fitted parameter, and writes both
sweeps to model_agreement.txt. A run takes about 35 s on one core.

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
| `make tc-mismatch` | the production trim at 27 C and the trimmed output over -40 to 85 C on 30 mismatch samples | doc/tc_mismatch.rst |
| `make tc-split` | the same with mismatch on for one group of devices at a time | doc/tc_split.rst |
| `make trim-yield` | 1000 parts drawn from the Verilog-A model fitted at tt, each trimmed in production, with mismatch terms sized on the split by group | doc/trim_yield.rst and its two histograms |
| `make datasheet-plots` | tc, startup, bgr_loop, buf_loop, codes, vref, supply and psrr at tt, ss_cold and ff_hot on nominal devices, then tools/plot_datasheet.py | the curves in doc/datasheet_*.png and build/datasheet/datasheet.csv, for doc/datasheet.rst |

The first circuit's records stay beside them (doc/tc_mismatch_first_circuit.rst,
doc/tc_split_first_circuit.rst). `JOBS` sets the cores, and a 30-sample run takes about 11
minutes with four.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply, decoder included |
| vss | ground | 0 V | substrate and ground |
| trim[4:0] | input | CMOS, static | trim code, 16 is mid-scale |
| vref | output | 500 mV after trim | buffered reference, 10 pF, sinks 0 to 1 uA |

## Trim

A part is read once at 27 C with code 16, and the code is computed from the ratio form of the
ladder, V(code) = V(16) (184 + code) / 200:

    python3 -m divot.trim 503.2      # prints 15

Readings from 465.2 to 543.4 mV can be trimmed, since codes 31 and 0 bring exactly these to
500 mV. Any other reading, or one that is missing or not a number, is refused with a non-zero exit.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, drawn in xschem, but for the ladder's, which tools/write_ladder.py writes |
| spice/divot.spice | hand-written top assembly, with estimated wire loads on the nets between leaves |
| rtl/ | trim decoder in SystemVerilog, mapped onto kit cells by tools/synth_decoder.tcl |
| benches/ | ngspice benches of the whole macro, the core's loop bench, the crossings' configuration and the decoder's Icarus testbench |
| flow/decoder/ | the decoder's configuration, constraints and slack report for the OpenROAD flow |
| divot/ | trim procedure, the measurements the benches use, the trim, trimmed-TC and model benches, the model's fit, the settling pass and the mismatch groups |
| model/ | Verilog-A model of the macro |
| tools/ | the core's layout script, the rule script, the record scripts and the decoder's bench and flow scripts |
| tests/ | pytest cases, and the planted faults that signoff applies to a copy (tests/faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, records, the layout picture and notes on design failures |
