# Decoder synthesis stopped at check -assert

The first run of decoder/synth.tcl mapped the decoder onto 44 kit cells and then stopped in `check -assert`, reporting each of the 32 sel outputs as used but undriven. The netlist itself was fine. Yosys did not know the kit cells, so it treated them as empty boxes whose pins have no direction, and an output driven only by such a box looks undriven. The script now reads the liberty with `read_liberty -lib` before the RTL, which loads every cell as a black box with its pin directions, and the check passes with no warning. The synthesis log in build/decoder/synth.log showed it.
