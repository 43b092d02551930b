* tiny, written by decoder/write_spice.py from tiny_mapped.v
.subckt tiny a0 a1 y0 y1 y2 y3 vdd vss
Xtie1 y2 vdd vss sg13g2_tielo
X_1_ _0_ a1 vdd vss sg13g2_inv_1
X_2_ y0 a0 _0_ vdd vss sg13g2_nor2_1
X_3_ y1 a0 vdd vdd vss sg13g2_nand2b_1
X_4_ y3 a0 a1 vdd vss sg13g2_and2_1
.ends tiny
