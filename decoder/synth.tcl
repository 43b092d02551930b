yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir $root/build/decoder
file mkdir $out_dir

# the cells' pin directions come first, or check -assert sees every output as undriven
read_liberty -lib $liberty
read_slang $root/decoder/divot_decoder.sv
synth -top divot_decoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie cells and buffers
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/divot_decoder.v
