current_design divot_decoder

# The trim code is static while the reference runs, so this virtual clock is only there to time
# every path from trim to sel. Each side gets a fifth of the period.
set clk_period 5.0
set io_budget [expr {0.2 * $clk_period}]
create_clock -name trim_clock -period $clk_period

set_input_delay $io_budget -clock trim_clock [all_inputs]
set_output_delay $io_budget -clock trim_clock [all_outputs]

# Each sel drives a switch and an inverter of the ladder, 0.55 um2 of gate or about 9 fF of oxide,
# so we load it with 20 fF to leave room for overlap and wire. slope_sel gets the same load until
# the slope switches are drawn.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
