v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divot_startup: holds vg low until the core current is up} -560 -560 0 0 0.5 0.5 {}
C {iopin.sym} -520 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -520 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -520 -320 0 0 {name=p4 lab=vb}
C {iopin.sym} -520 -280 0 0 {name=p5 lab=stage1_a}
T {copy of the core current} 40 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 100 -300 0 0 {name=RCOPY[6:0] w=0.5e-6 l=47.49e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 100 -330 100 -360 {lab=vdd,rcopy[5:0]}
C {lab_pin.sym} 100 -360 0 0 {name=l1 lab=vdd,rcopy[5:0]}
N 100 -270 100 -240 {lab=rcopy[5:0],source_copy}
C {lab_pin.sym} 100 -240 0 0 {name=l2 lab=rcopy[5:0],source_copy}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -140 0 0 {name=MP_COPY l=9u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -170 100 -200 {lab=source_copy}
C {lab_pin.sym} 100 -200 0 1 {name=l3 lab=source_copy}
N 100 -140 130 -140 {lab=vdd}
C {lab_pin.sym} 130 -140 0 1 {name=l4 lab=vdd}
N 60 -140 20 -140 {lab=vg}
C {lab_pin.sym} 20 -140 0 0 {name=l5 lab=vg}
N 100 -110 100 -40 {lab=sense}
N 100 -40 420 -40 {lab=sense}
C {lab_pin.sym} 420 -40 0 1 {name=l6 lab=sense}
T {a third of M_A, degenerated to the
same drop as the mirror} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 80 0 0 {name=Q_S model=npn13G2 spiceprefix=X Nx="1 selft=0"}
N 180 50 180 -40 {lab=sense}
N 140 80 120 80 {lab=sense}
N 120 80 120 -40 {lab=sense}
N 180 110 180 180 {lab=vss}
N 180 80 210 80 {lab=vss}
N 210 80 210 180 {lab=vss}
N 180 180 210 180 {lab=vss}
C {lab_pin.sym} 180 180 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rhigh.sym} 320 80 0 0 {name=R_S[31:0] w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 320 50 320 20 {lab=sense,rs[30:0]}
C {lab_pin.sym} 320 20 0 0 {name=l8 lab=sense,rs[30:0]}
N 320 110 320 140 {lab=rs[30:0],vss}
C {lab_pin.sym} 320 140 0 0 {name=l9 lab=rs[30:0],vss}
T {Q_S conducts once the copy exceeds
VBE over R_S, 9.5 MOhm: about 0.6 of
the working current at 27 C and 0.75
at -40 C, above any false state} 40 220 0 0 0.2 0.2 {}
T {release} 560 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 620 80 0 0 {name=Q_T[1:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
N 600 80 560 80 {lab=sense}
C {lab_pin.sym} 560 80 0 0 {name=l10 lab=sense}
N 640 50 640 0 {lab=hold}
C {lab_pin.sym} 640 0 0 1 {name=l11 lab=hold}
N 640 110 640 180 {lab=vss}
N 640 80 670 80 {lab=vss}
N 670 80 670 180 {lab=vss}
N 640 180 670 180 {lab=vss}
C {lab_pin.sym} 640 180 0 0 {name=l12 lab=vss}
T {two units against Q_S, so hold is
emptied at twice the excess copy current} 560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MP_LIFT[11:0] l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -270 920 -300 {lab=vdd,lift[10:0]}
C {lab_pin.sym} 920 -300 0 0 {name=l13 lab=vdd,lift[10:0]}
N 920 -210 920 -180 {lab=lift[10:0],hold}
C {lab_pin.sym} 920 -180 0 0 {name=l14 lab=lift[10:0],hold}
N 880 -240 840 -240 {lab=sense}
C {lab_pin.sym} 840 -240 0 0 {name=l15 lab=sense}
N 920 -240 950 -240 {lab=vdd}
C {lab_pin.sym} 950 -240 0 1 {name=l16 lab=vdd}
T {12 long, narrow devices in series with
their gates on sense. With no core current
sense is near 0 V and the lift raises hold
to vdd in about 10 us at ss_cold. In
operation sense is a VBE and the lift
passes a few nA, far below Q_T.} 980 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C_HOLD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 900 -30 900 -60 {lab=vdd}
C {lab_pin.sym} 900 -60 0 0 {name=l17 lab=vdd}
N 900 30 900 60 {lab=hold}
C {lab_pin.sym} 900 60 0 0 {name=l18 lab=hold}
T {18 um square, 0.49 pF: about a
hundred times the collector capacitance
of the two Q_T units, so the supply ramp
lifts hold with vdd rather than Q_T
coupling it below ground} 940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=MN_PULL l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 50 1220 0 {lab=vg}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vg}
N 1180 80 1140 80 {lab=hold}
C {lab_pin.sym} 1140 80 0 0 {name=l20 lab=hold}
N 1220 110 1220 180 {lab=vss}
N 1220 80 1250 80 {lab=vss}
N 1250 80 1250 180 {lab=vss}
N 1220 180 1250 180 {lab=vss}
C {lab_pin.sym} 1220 180 0 0 {name=l21 lab=vss}
T {about 1.6 uA with hold at 1 V at tt,
ss_cold and ff_hot: it pulls vg down
while the second stage still controls
vg, so the core rises without an
overshoot. With the pair's inputs out of
range it cannot win alone, which is why
the wake path acts on stage 1} 1140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=MN_KICK l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 50 1520 0 {lab=vb}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vb}
N 1480 80 1440 80 {lab=hold}
C {lab_pin.sym} 1440 80 0 0 {name=l23 lab=hold}
N 1520 110 1520 180 {lab=vss}
N 1520 80 1550 80 {lab=vss}
N 1550 80 1550 180 {lab=vss}
N 1520 180 1550 180 {lab=vss}
C {lab_pin.sym} 1520 180 0 0 {name=l24 lab=vss}
T {draws some tens of nA from vb while hold is
high. An error at the amplifier's input is one
the amplifier cannot hold against, so no low-
current state that a few mV of offset allows
survives the start-up, as one on vg alone could.
60 um long, so that the draw lifts the output
little before the release at ff, 1.32 V, -40 C
(doc/failures/startup-limit-cycle-fast-cold.md)} 1440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=MP_WAKE l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 -270 1820 -300 {lab=stage1_a}
C {lab_pin.sym} 1820 -300 0 0 {name=l25 lab=stage1_a}
N 1820 -210 1820 -180 {lab=wake}
C {lab_pin.sym} 1820 -180 0 0 {name=l26 lab=wake}
N 1780 -240 1740 -240 {lab=sense}
C {lab_pin.sym} 1740 -240 0 0 {name=l27 lab=sense}
N 1820 -240 1850 -240 {lab=stage1_a}
C {lab_pin.sym} 1850 -240 0 1 {name=l28 lab=stage1_a}
T {wake: a stopped core at full supply has
both amplifier inputs near 0 V, so the pair
cannot raise stage 1 and the second stage
holds vg high. With hold high and sense low
this path draws from the load diode, the
load mirror lifts stage 1 and stage 2 lets
vg fall. Body on its source, so that it
still conducts at ss_cold with stage1_a
near 0.65 V. Once sense rises to about
stage1_a less a threshold it turns off by
itself, so the supply-ramp start-up is
left to the devices beside it.} 1740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 80 0 0 {name=MN_WAKE l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 50 1820 0 {lab=wake}
C {lab_pin.sym} 1820 0 0 1 {name=l29 lab=wake}
N 1780 80 1740 80 {lab=hold}
C {lab_pin.sym} 1740 80 0 0 {name=l30 lab=hold}
N 1820 110 1820 180 {lab=vss}
N 1820 80 1850 80 {lab=vss}
N 1850 80 1850 180 {lab=vss}
N 1820 180 1850 180 {lab=vss}
C {lab_pin.sym} 1820 180 0 0 {name=l31 lab=vss}
T {thick oxide: with hold at its low level
of a few mV it leaks under a pA at ff_hot,
where a thin-oxide switch of this size
leaks nanoamperes out of the load diode
and offsets the amplifier} 1740 220 0 0 0.2 0.2 {}
