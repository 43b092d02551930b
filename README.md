# Divot

Divot is a 500 mV voltage reference hard macro for the always-on domain of a low-power radio chip
in IHP SG13G2. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, draws under 4 uA at
typical, drives 10 pF while sinking up to 1 uA, and is trimmed in production from one reading at
27 C.

The core is a current-mode (Banba) bandgap of npn13G2 devices at 8:1. A two-stage Miller error
amplifier holds the two branch nodes equal, so each branch carries Vt ln 8 / R1 + VBE / R2. The
current-setting resistor R1 mixes rhigh with a share of rppd, whose temperature coefficients differ,
so that the bipolar current cancels the curvature of VBE. A PMOS mirror copies the branch current
into a ladder of 215 identical rhigh units, whose tap is picked by a 5-bit trim code, and a
PMOS-input five-transistor amplifier in unity gain buffers the tap onto vref.

```
 vdd ──┬───────────┬───────────┬────────────┬─────────────┐
    M_A│        M_B│        M_O│       M_AMP│        M_BUF│   gates on vg
       va          vb          top          nbias         ibuf
 8 Q1 ─┤     R1 ── 64 Q2       ladder ◄── sel[31:0] ◄── decoder ◄── trim[4:0]
 R2A ──┤     R2B ──┤           tap ──► buffer (5T, PMOS input) ──► vref (10 pF, 0 to 1 uA sink)
       └──► error amplifier (two-stage Miller) ──► vg ◄── start-up
```

## Results

RESULTS

## Getting started

Two commands do all the set-up on a fresh machine. The first builds everything and runs every
bench at the typical corner, the second runs the tests that CI runs.

    tools/setup.sh && make main
    tools/setup.sh && make test

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice, xschem and
Yosys, with the IHP SG13G2 kit under `$PDK_ROOT`. `tools/setup.sh` installs the Python packages
and the system packages the build uses, and stops with a message when one of the tools is missing.
`make test` runs pytest, prints the open items of `signoff/pending`, and runs
`signoff run signoff/divot.toml`. The last line of that run is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

While working on one block, `signoff sim signoff/divot.toml BENCH --corner tt` runs one bench at
one corner.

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
| xschem/ | leaf schematics (the ladder's is written by tools/write_ladder.py) |
| spice/divot.spice | hand-written top assembly |
| rtl/ | trim decoder in SystemVerilog, mapped onto kit cells by tools/synth_decoder.tcl |
| benches/ | ngspice benches of the whole macro |
| divot/ | trim procedure and the measurements the benches use |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
