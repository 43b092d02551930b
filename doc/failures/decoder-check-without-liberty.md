# Decoder synthesis stopped at check -assert

Symptom. The first run of the decoder's synthesis script (now decoder/synth.tcl, run by `make
decoder`) mapped the decoder onto 44 kit cells and then stopped in `check -assert`, reporting each
of the 32 sel outputs as used but undriven. The synthesis log in build/decoder/synth.log showed
it. It ran on the RTL of that time, before the script's first commit 0e9a611.

Cause. The netlist itself was fine. Yosys did not know the kit cells, so it treated them as empty
boxes whose pins have no direction, and an output driven only by such a box looks undriven.

Fix. The script reads the liberty with `read_liberty -lib` before the RTL, which loads every cell
as a black box with its pin directions, and the check passes with no warning (commit 0e9a611).
