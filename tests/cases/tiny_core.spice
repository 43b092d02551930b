* tiny divot_core for the model bench's netlist reader
.subckt other vdd vss va
X1 va va vss vss npn13g2 nx=1 selft=0
.ends other

.subckt divot_core vdd vss va vb vg nbias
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
Xr2a2 r2a1 vss vss rhigh l=15.83u w=0.5u
Xr2b0 vb r2b0 vss rhigh l=15.83u w=0.5u
Xr2b1 r2b0 r2b1 vss rhigh l=15.83u w=0.5u
Xr2b2 r2b1 vss vss rhigh l=15.83u w=0.5u
Xina stage1_a va tail vss sg13_lv_nmos w=8u l=2u
Xinb stage1 vb tail vss sg13_lv_nmos w=8u l=2u
Xrz0 stage1 rz0 vss rhigh l=15.83u w=0.5u
Xrz1 rz0 miller vss rhigh l=15.83u w=0.5u
Xcc miller vg cap_cmim w=45e-6 l=45e-6
.ends divot_core
