# Divot

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws under 4 uA at
typical, and drives 10 pF while sinking up to 1 uA. The core is a current-mode (Banba) bandgap of
npn13G2 units at 8:1 whose current-setting resistor mixes rhigh and rppd to cancel the curvature of
VBE. A 5-bit ladder trims the output, a PMOS-input five-transistor amplifier buffers it, and a
decoder of kit cells takes the trim codes from pins. The production trim (`python3 -m divot.trim`)
picks the code from one reading at 27 C, and two more modes trim a part under its DC sink or from
readings at 27 C and 85 C. Only divot_core (the bipolar array, R1, R2A, R2B, the slope strings
and the error amplifier) is laid out, while the mirror, start-up, slope switches, ladder and buffer
stay schematics and the decoder is synthesised to kit cells and placed and routed in the OpenROAD
flow. doc/datasheet.rst gives the figures, curves and trim examples.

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

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply, decoder included |
| vss | ground | 0 V | substrate and ground |
| trim[4:0] | input | CMOS, static | ladder code, 16 is mid-scale |
| trim_sink | input | CMOS, static | sink window, 1 moves the ladder's taps 25 mV down |
| trim_slope[3:0] | input | CMOS, static | slope code, 8 is mid-scale |
| vref | output | 500 mV after trim | buffered reference, 10 pF, sinks 0 to 1 uA |

## Specification

The rows of the specification, from the CI run (.ci/run with an empty HOME on a clean clone) of
commit 15beb3f. Least and greatest are over every corner, load and mismatch
sample of the row, typical is the tt corner with no sink, and divot_core is simulated as extracted
from its layout in every whole-circuit testbench. The same run signed off divot_core on its own
(DRC, LVS, extraction, the bandgap loop on the extracted core and two kit rules measured again),
with SIGNOFF PASS. The project's own rows, the corners and the run times are in doc/signoff.md, the
datasheet is doc/datasheet.rst, and the records of the longer runs are in doc/records.md. The own
row on output noise is missed and stands on signoff/pending, so the macro's configuration ends in
SIGNOFF OPEN. In the run of 15beb3f the own slow-ramp row also failed, because it printed a
negative time for an output already settled before the ramp's end; the next commit prints zero
there (doc/signoff.md).

The two trimmed-output rows (at 27 C, typical, and on every mismatch sample) are read with no sink.
A part used under a DC sink is trimmed under it by the sink mode (`python3 -m divot.trim --sink`,
whose own rows under a 1 uA sink are in doc/signoff.md). A sink that changes after trim moves the
output by the load regulation that the datasheet gives, 24.95 mV at tt from no sink to a 1 uA sink
in the CI run of 8583922: a part trimmed with no sink reads that much higher under the sink, and a
part trimmed under the sink reads that much lower once it is removed.

| Row | Limit | Least | Typical | Greatest | Unit | Status |
|---|---|---|---|---|---|---|
| Output after trim at 27 C, typical, 10 pF load | at least -1.5, at most 1.5 | -0.412 | -0.412 | -0.412 | mV | met |
| Mid-code output, 10 pF with no sink and with a 1 uA sink, inside the trim range | at least 465.2, at most 543.4 | 498.52 | 499.588 | 531.91 | mV | met |
| Temperature coefficient, box method, -40 to 85 C | at most 60 | 3.538 | 3.699 | 46.324 | ppm/C | met |
| Temperature coefficient, box method, -40 to 85 C (stretch) | at most 25 | 3.538 | 3.699 | 46.324 | ppm/C | missed (stretch) |
| Mid-code output before trim, every mismatch sample inside the trim range | at least 465.2, at most 543.4 | 486.88 | - | 517.38 | mV | met |
| Output after trim at 27 C, every mismatch sample within 0.4% of 500 mV | at least -0.4, at most 0.4 | -0.2014 | - | 0.2434 | % | met |
| DC supply rejection | at least 40 | 45.951 | 50.908 | 60.916 | dB | met |
| Phase margin of the bandgap loop | at least 50 | 75.76 | 79.34 | 84.11 | deg | met |
| Phase margin of the output buffer, 10 pF load, with no sink and with a 1 uA sink | at least 50 | 80.02 | 81.63 | 83.7 | deg | met |
| Output within 1% of its final value, from the start of a 10 us supply ramp | at most 100 | 16.75 | 28.04 | 42.91 | us | met |
| Start-up as above on every mismatch sample, since offset decides whether a false state holds | at most 100 | 25.3 | - | 32.55 | us | met |
| Supply current, load excluded | at most 4 | 3.5321 | 3.53214 | 3.5321 | uA | met |
| Supply current, load excluded (stretch) | at most 1.5 | 3.5321 | 3.53214 | 3.5321 | uA | missed (stretch) |
| Verilog-A model against the transistors, output over -40 to 85 C, largest difference | at most 1 | 0.1702 | 0.232 | 0.3787 | mV | met |
| Trim decoder, self-checking bench against its model, failed checks | at most 0 | 0 | 0 | 0 |  | met |
| Trim decoder, outputs unknown after power-up with every input driven | at most 0 | 0 | 0 | 0 |  | met |
| Trim decoder after routing, worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1.6602 | 1.6602 | 1.6602 | ns | met |
| Trim decoder after routing, worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 2.1808 | 2.1808 | 2.1808 | ns | met |
| Trim decoder after routing, router and DRC violations | at most 0 | 0 | 0 | 0 |  | met |

## Getting started

The project needs `signoff` (its sign-off command), ngspice, xschem, Yosys, Magic, netgen, Icarus
Verilog, OpenROAD and KLayout on the PATH, the IHP SG13G2 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME`, and a python3 that imports klayout. `tools/setup.sh`
installs the Python and system packages that the build uses and stops with a message when a tool
is missing.

    tools/setup.sh && make main     # build everything, every testbench once at tt
    tools/setup.sh && make test     # what CI runs

`make test` builds the netlists, the decoder and the core's layout, runs pytest, prints the open
items of signoff/pending, and runs `signoff run` on signoff/divot.toml and signoff/divot_core.toml.
The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list. doc/working.rst explains the testbenches, the
layout and the decoder flow, and how to run one testbench at one corner.

## Folders

| Folder | Job |
|---|---|
| divot/ | the production trim procedure, the package a user imports |
| xschem/ | leaf schematics, and the generator of the ladder's |
| spice/ | the hand-written top assembly |
| layout/ | the core's layout script and its netlist, resistor-layer and rule scripts |
| decoder/ | the trim decoder's RTL, testbench, synthesis, netlist writer and OpenROAD flow |
| benches/ | ngspice testbench decks, each beside the Python that runs and measures it |
| sim/ | the ngspice runner every testbench uses, the settling pass and the mismatch groups |
| model/ | the Verilog-A model, its fit and its testbench |
| records/ | the scripts of the make targets that write the records |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, test inputs and the planted faults |
| tools/ | the set-up script of the packages and tools the build needs |
| doc/ | datasheet, design review, sign-off table, records, design notes and failure notes |
