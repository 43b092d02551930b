* tiny divot_core for the model bench's netlist reader
.subckt other vdd vss va
X1 va va vss vss npn13g2 nx=1 selft=0
.ends other

.subckt divot_core vdd vss va vb vg nbias stage1_a slope_a[3] slope_a[2] slope_a[1] slope_a[0]
+ slope_b[3] slope_b[2] slope_b[1] slope_b[0]
Xq1a va va vss vss npn13g2 nx=1 selft=0
Xq1b va va vss vss npn13g2 nx=1 selft=0
Xq2a emitter2 emitter2 vss vss npn13g2 nx=1 selft=0
Xq2b emitter2 emitter2 vss vss npn13g2 nx=1 selft=0
Xq2c emitter2 emitter2 vss vss npn13g2 nx=1 selft=0
Xq2d emitter2 emitter2 vss vss npn13g2 nx=1 selft=0
Xr1h0 vb r1h0 vss rhigh l=15.83u w=0.5u
Xr1h1 r1h0 r1_mid vss rhigh l=15.83u w=0.5u
Xr1p0 emitter2 r1_mid vss rppd l=13.5u
+ w=0.5u
Cw0 r1h0 vss 1f
Xr2a0 va r2a0 vss rhigh l=15.83u w=0.5u
Xr2a1 r2a1 r2a0 vss rhigh l=15.83u w=0.5u
Xr2a2 r2a1 slope_a[0] vss rhigh l=15.83u w=0.5u
Xr2b0 vb r2b0 vss rhigh l=15.83u w=0.5u
Xr2b1 r2b0 r2b1 vss rhigh l=15.83u w=0.5u
Xr2b2 r2b1 slope_b[0] vss rhigh l=15.83u w=0.5u
Xsa0 slope_a[0] slope_a[1] vss rhigh l=5.94u w=0.5u
Xsa2 slope_a[3] slope_a[2] vss rhigh l=5.94u w=0.5u
Xsa1 slope_a[1] slope_a[2] vss rhigh l=5.94u w=0.5u
Xsb0 slope_b[0] slope_b[1] vss rhigh l=5.94u w=0.5u
Xsb1 slope_b[1] slope_b[2] vss rhigh l=5.94u w=0.5u
Xsb2 slope_b[2] slope_b[3] vss rhigh l=5.94u w=0.5u
Xina stage1_a va tail vss sg13_lv_nmos w=8u l=2u
Xinb stage1 vb tail vss sg13_lv_nmos w=8u l=2u
Xrz0 stage1 rz0 vss rhigh l=15.83u w=0.5u
Xrz1 rz0 miller vss rhigh l=15.83u w=0.5u
Xcc miller vg cap_cmim w=45e-6 l=45e-6
.ends divot_core

.subckt divot_slope vss sel[3] sel[2] sel[1] sel[0] slope_a[3] slope_a[2] slope_a[1] slope_a[0]
+ slope_b[3] slope_b[2] slope_b[1] slope_b[0]
XMSA[3] slope_a[3] sel[3] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSA[2] slope_a[2] sel[2] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSA[1] slope_a[1] sel[1] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSA[0] slope_a[0] sel[0] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSB[3] slope_b[3] sel[3] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSB[2] slope_b[2] sel[2] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSB[1] slope_b[1] sel[1] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMSB[0] slope_b[0] sel[0] vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends divot_slope
