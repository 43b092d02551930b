* Divot top assembly, hand-written

.subckt divot vdd vss trim0 trim1 trim2 trim3 trim4 vref
Xassembly vdd vss trim0 trim1 trim2 trim3 trim4 vref vg vg vref divot_loops
.ends divot

* The same assembly with both feedback nodes brought out, so that the loop benches can
* place their probes. vg_drive is the error amplifier's output and fb the buffer's inverting input.
.subckt divot_loops vdd vss trim0 trim1 trim2 trim3 trim4 vref vg_drive vg fb

* core loop
Xcore vdd vss va vb vg_drive nbias divot_core
Xmirror vdd vss vg va vb top nbias ibuf divot_mirror
Xstartup vdd vss vg vb divot_startup

* trim path
Xdecoder trim0 trim1 trim2 trim3 trim4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vdd vss divot_decoder
Xladder vdd vss top tap
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ divot_ladder
Xbuffer vdd vss tap vref fb ibuf divot_buffer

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
.ends divot_loops
