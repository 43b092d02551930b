* Divot top assembly, hand-written

.subckt divot vdd vss trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref
Xassembly vdd vss trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref vg vg vref divot_loops
.ends divot

* vg_drive (the error amplifier's output) and fb (the buffer's inverting input) are brought out
* for the probes of the loop testbenches.
.subckt divot_loops vdd vss trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3
+ vref vg_drive vg fb

* core loop
Xcore vdd vss va vb vg_drive nbias stage1_a
+ slope_a15 slope_a14 slope_a13 slope_a12 slope_a11 slope_a10 slope_a9 slope_a8 slope_a7 slope_a6 slope_a5 slope_a4 slope_a3 slope_a2 slope_a1 slope_a0
+ slope_b15 slope_b14 slope_b13 slope_b12 slope_b11 slope_b10 slope_b9 slope_b8 slope_b7 slope_b6 slope_b5 slope_b4 slope_b3 slope_b2 slope_b1 slope_b0
+ divot_core
Xmirror vdd vss vg va vb top nbias ibuf divot_mirror
Xstartup vdd vss vg vb stage1_a divot_startup

* slope switches on R2's taps
Xslope vss
+ slope_sel15 slope_sel14 slope_sel13 slope_sel12 slope_sel11 slope_sel10 slope_sel9 slope_sel8 slope_sel7 slope_sel6 slope_sel5 slope_sel4 slope_sel3 slope_sel2 slope_sel1 slope_sel0
+ slope_a15 slope_a14 slope_a13 slope_a12 slope_a11 slope_a10 slope_a9 slope_a8 slope_a7 slope_a6 slope_a5 slope_a4 slope_a3 slope_a2 slope_a1 slope_a0
+ slope_b15 slope_b14 slope_b13 slope_b12 slope_b11 slope_b10 slope_b9 slope_b8 slope_b7 slope_b6 slope_b5 slope_b4 slope_b3 slope_b2 slope_b1 slope_b0
+ divot_slope

* trim path
Xdecoder trim0 trim1 trim2 trim3 trim4 trim_sink trim_slope0 trim_slope1 trim_slope2 trim_slope3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20
+ sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41
+ slope_sel0 slope_sel1 slope_sel2 slope_sel3 slope_sel4 slope_sel5 slope_sel6 slope_sel7 slope_sel8 slope_sel9 slope_sel10 slope_sel11 slope_sel12 slope_sel13 slope_sel14 slope_sel15
+ vdd vss divot_decoder
Xladder vdd vss top tap
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20
+ sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41
+ divot_ladder
Xbuffer vdd vss tap vref fb ibuf va divot_buffer

* estimated wire loads between blocks

* vg runs the length of the mirror row and on to the start-up and the amplifier
Xwire_vg vg vss cparasitic c=25f
Xwire_va va vss cparasitic c=8f
Xwire_vb vb vss cparasitic c=8f
Xwire_top top vss cparasitic c=15f
Xwire_tap tap vss cparasitic c=10f
Xwire_nbias nbias vss cparasitic c=5f
Xwire_ibuf ibuf vss cparasitic c=10f
Xwire_vref vref vss cparasitic c=20f
* the tap nets run from the core's strings to the switches beside it
Xwire_slope_a0 slope_a0 vss cparasitic c=5f
Xwire_slope_a1 slope_a1 vss cparasitic c=5f
Xwire_slope_a2 slope_a2 vss cparasitic c=5f
Xwire_slope_a3 slope_a3 vss cparasitic c=5f
Xwire_slope_a4 slope_a4 vss cparasitic c=5f
Xwire_slope_a5 slope_a5 vss cparasitic c=5f
Xwire_slope_a6 slope_a6 vss cparasitic c=5f
Xwire_slope_a7 slope_a7 vss cparasitic c=5f
Xwire_slope_a8 slope_a8 vss cparasitic c=5f
Xwire_slope_a9 slope_a9 vss cparasitic c=5f
Xwire_slope_a10 slope_a10 vss cparasitic c=5f
Xwire_slope_a11 slope_a11 vss cparasitic c=5f
Xwire_slope_a12 slope_a12 vss cparasitic c=5f
Xwire_slope_a13 slope_a13 vss cparasitic c=5f
Xwire_slope_a14 slope_a14 vss cparasitic c=5f
Xwire_slope_a15 slope_a15 vss cparasitic c=5f
Xwire_slope_b0 slope_b0 vss cparasitic c=5f
Xwire_slope_b1 slope_b1 vss cparasitic c=5f
Xwire_slope_b2 slope_b2 vss cparasitic c=5f
Xwire_slope_b3 slope_b3 vss cparasitic c=5f
Xwire_slope_b4 slope_b4 vss cparasitic c=5f
Xwire_slope_b5 slope_b5 vss cparasitic c=5f
Xwire_slope_b6 slope_b6 vss cparasitic c=5f
Xwire_slope_b7 slope_b7 vss cparasitic c=5f
Xwire_slope_b8 slope_b8 vss cparasitic c=5f
Xwire_slope_b9 slope_b9 vss cparasitic c=5f
Xwire_slope_b10 slope_b10 vss cparasitic c=5f
Xwire_slope_b11 slope_b11 vss cparasitic c=5f
Xwire_slope_b12 slope_b12 vss cparasitic c=5f
Xwire_slope_b13 slope_b13 vss cparasitic c=5f
Xwire_slope_b14 slope_b14 vss cparasitic c=5f
Xwire_slope_b15 slope_b15 vss cparasitic c=5f
* the slope select lines run from the decoder to the switches
Xwire_slope_sel0 slope_sel0 vss cparasitic c=5f
Xwire_slope_sel1 slope_sel1 vss cparasitic c=5f
Xwire_slope_sel2 slope_sel2 vss cparasitic c=5f
Xwire_slope_sel3 slope_sel3 vss cparasitic c=5f
Xwire_slope_sel4 slope_sel4 vss cparasitic c=5f
Xwire_slope_sel5 slope_sel5 vss cparasitic c=5f
Xwire_slope_sel6 slope_sel6 vss cparasitic c=5f
Xwire_slope_sel7 slope_sel7 vss cparasitic c=5f
Xwire_slope_sel8 slope_sel8 vss cparasitic c=5f
Xwire_slope_sel9 slope_sel9 vss cparasitic c=5f
Xwire_slope_sel10 slope_sel10 vss cparasitic c=5f
Xwire_slope_sel11 slope_sel11 vss cparasitic c=5f
Xwire_slope_sel12 slope_sel12 vss cparasitic c=5f
Xwire_slope_sel13 slope_sel13 vss cparasitic c=5f
Xwire_slope_sel14 slope_sel14 vss cparasitic c=5f
Xwire_slope_sel15 slope_sel15 vss cparasitic c=5f
.ends divot_loops
