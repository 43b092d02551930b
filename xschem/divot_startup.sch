v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MP_COPY l=9u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 30 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vdd}
T {a third of M_A} 120 -40 0 0 0.2 0.2 {}
T {four Q_S units against one Q_T, so Q_T takes a quarter of the excess and empties hold slowly} -400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 200 0 0 {name=Q_S_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 170 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 40 200 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 80 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 200 0 0 {name=Q_S_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 170 0 0 {name=l9 lab=sense}
C {lab_pin.sym} -80 200 0 0 {name=l10 lab=sense}
C {lab_pin.sym} -40 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} -180 200 0 0 {name=Q_S_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 170 0 0 {name=l13 lab=sense}
C {lab_pin.sym} -200 200 0 0 {name=l14 lab=sense}
C {lab_pin.sym} -160 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -160 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 200 0 0 {name=Q_S_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 170 0 0 {name=l17 lab=sense}
C {lab_pin.sym} -320 200 0 0 {name=l18 lab=sense}
C {lab_pin.sym} -280 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 200 0 0 {name=Q_T_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 170 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 240 200 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 280 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=vss}
T {Q_T conducts once the copy current times R_S reaches a VBE, so the threshold tracks VBE over R2} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 200 0 0 {name=R_S_1 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=rs_1}
C {sg13g2_pr/rhigh.sym} 480 200 0 0 {name=R_S_2 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=rs_1}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=rs_2}
C {sg13g2_pr/rhigh.sym} 540 200 0 0 {name=R_S_3 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=rs_2}
C {lab_pin.sym} 540 230 0 0 {name=l30 lab=rs_3}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=R_S_4 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l31 lab=rs_3}
C {lab_pin.sym} 600 230 0 0 {name=l32 lab=rs_4}
C {sg13g2_pr/rhigh.sym} 660 200 0 0 {name=R_S_5 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l33 lab=rs_4}
C {lab_pin.sym} 660 230 0 0 {name=l34 lab=rs_5}
C {sg13g2_pr/rhigh.sym} 720 200 0 0 {name=R_S_6 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l35 lab=rs_5}
C {lab_pin.sym} 720 230 0 0 {name=l36 lab=rs_6}
C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=R_S_7 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l37 lab=rs_6}
C {lab_pin.sym} 780 230 0 0 {name=l38 lab=rs_7}
C {sg13g2_pr/rhigh.sym} 840 200 0 0 {name=R_S_8 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l39 lab=rs_7}
C {lab_pin.sym} 840 230 0 0 {name=l40 lab=rs_8}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=R_S_9 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=rs_8}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=rs_9}
C {sg13g2_pr/rhigh.sym} 960 200 0 0 {name=R_S_10 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l43 lab=rs_9}
C {lab_pin.sym} 960 230 0 0 {name=l44 lab=rs_10}
C {sg13g2_pr/rhigh.sym} 1020 200 0 0 {name=R_S_11 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 lab=rs_10}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=rs_11}
C {sg13g2_pr/rhigh.sym} 1080 200 0 0 {name=R_S_12 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l47 lab=rs_11}
C {lab_pin.sym} 1080 230 0 0 {name=l48 lab=rs_12}
C {sg13g2_pr/rhigh.sym} 1140 200 0 0 {name=R_S_13 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 170 0 0 {name=l49 lab=rs_12}
C {lab_pin.sym} 1140 230 0 0 {name=l50 lab=rs_13}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R_S_14 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l51 lab=rs_13}
C {lab_pin.sym} 1200 230 0 0 {name=l52 lab=rs_14}
C {sg13g2_pr/rhigh.sym} 1260 200 0 0 {name=R_S_15 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l53 lab=rs_14}
C {lab_pin.sym} 1260 230 0 0 {name=l54 lab=rs_15}
C {sg13g2_pr/rhigh.sym} 1320 200 0 0 {name=R_S_16 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 170 0 0 {name=l55 lab=rs_15}
C {lab_pin.sym} 1320 230 0 0 {name=l56 lab=rs_16}
C {sg13g2_pr/rhigh.sym} 1380 200 0 0 {name=R_S_17 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 170 0 0 {name=l57 lab=rs_16}
C {lab_pin.sym} 1380 230 0 0 {name=l58 lab=rs_17}
C {sg13g2_pr/rhigh.sym} 1440 200 0 0 {name=R_S_18 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l59 lab=rs_17}
C {lab_pin.sym} 1440 230 0 0 {name=l60 lab=rs_18}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=R_S_19 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l61 lab=rs_18}
C {lab_pin.sym} 1500 230 0 0 {name=l62 lab=rs_19}
C {sg13g2_pr/rhigh.sym} 1560 200 0 0 {name=R_S_20 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 0 {name=l63 lab=rs_19}
C {lab_pin.sym} 1560 230 0 0 {name=l64 lab=rs_20}
C {sg13g2_pr/rhigh.sym} 1620 200 0 0 {name=R_S_21 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 170 0 0 {name=l65 lab=rs_20}
C {lab_pin.sym} 1620 230 0 0 {name=l66 lab=rs_21}
C {sg13g2_pr/rhigh.sym} 1680 200 0 0 {name=R_S_22 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l67 lab=rs_21}
C {lab_pin.sym} 1680 230 0 0 {name=l68 lab=rs_22}
C {sg13g2_pr/rhigh.sym} 1740 200 0 0 {name=R_S_23 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 170 0 0 {name=l69 lab=rs_22}
C {lab_pin.sym} 1740 230 0 0 {name=l70 lab=rs_23}
C {sg13g2_pr/rhigh.sym} 1800 200 0 0 {name=R_S_24 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l71 lab=rs_23}
C {lab_pin.sym} 1800 230 0 0 {name=l72 lab=rs_24}
C {sg13g2_pr/rhigh.sym} 1860 200 0 0 {name=R_S_25 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 170 0 0 {name=l73 lab=rs_24}
C {lab_pin.sym} 1860 230 0 0 {name=l74 lab=rs_25}
C {sg13g2_pr/rhigh.sym} 1920 200 0 0 {name=R_S_26 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l75 lab=rs_25}
C {lab_pin.sym} 1920 230 0 0 {name=l76 lab=rs_26}
C {sg13g2_pr/rhigh.sym} 1980 200 0 0 {name=R_S_27 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 170 0 0 {name=l77 lab=rs_26}
C {lab_pin.sym} 1980 230 0 0 {name=l78 lab=rs_27}
C {sg13g2_pr/rhigh.sym} 2040 200 0 0 {name=R_S_28 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 170 0 0 {name=l79 lab=rs_27}
C {lab_pin.sym} 2040 230 0 0 {name=l80 lab=rs_28}
C {sg13g2_pr/rhigh.sym} 2100 200 0 0 {name=R_S_29 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l81 lab=rs_28}
C {lab_pin.sym} 2100 230 0 0 {name=l82 lab=rs_29}
C {sg13g2_pr/rhigh.sym} 2160 200 0 0 {name=R_S_30 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 170 0 0 {name=l83 lab=rs_29}
C {lab_pin.sym} 2160 230 0 0 {name=l84 lab=rs_30}
C {sg13g2_pr/rhigh.sym} 2220 200 0 0 {name=R_S_31 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 170 0 0 {name=l85 lab=rs_30}
C {lab_pin.sym} 2220 230 0 0 {name=l86 lab=rs_31}
C {sg13g2_pr/rhigh.sym} 2280 200 0 0 {name=R_S_32 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 170 0 0 {name=l87 lab=rs_31}
C {lab_pin.sym} 2280 230 0 0 {name=l88 lab=rs_32}
C {sg13g2_pr/rhigh.sym} 2340 200 0 0 {name=R_S_33 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 170 0 0 {name=l89 lab=rs_32}
C {lab_pin.sym} 2340 230 0 0 {name=l90 lab=rs_33}
C {sg13g2_pr/rhigh.sym} 2400 200 0 0 {name=R_S_34 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l91 lab=rs_33}
C {lab_pin.sym} 2400 230 0 0 {name=l92 lab=rs_34}
C {sg13g2_pr/rhigh.sym} 2460 200 0 0 {name=R_S_35 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 170 0 0 {name=l93 lab=rs_34}
C {lab_pin.sym} 2460 230 0 0 {name=l94 lab=rs_35}
C {sg13g2_pr/rhigh.sym} 2520 200 0 0 {name=R_S_36 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 170 0 0 {name=l95 lab=rs_35}
C {lab_pin.sym} 2520 230 0 0 {name=l96 lab=rs_36}
C {sg13g2_pr/rhigh.sym} 2580 200 0 0 {name=R_S_37 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 170 0 0 {name=l97 lab=rs_36}
C {lab_pin.sym} 2580 230 0 0 {name=l98 lab=vss}
T {R_S about 11.0 MOhm, release at about 0.62 of the working current at 27 C} 500 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP_HOLD l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l100 lab=hold}
C {lab_pin.sym} 240 0 0 0 {name=l101 lab=vg}
C {lab_pin.sym} 280 0 0 0 {name=l102 lab=vdd}
T {weak pull-up on vg, it also holds a half-current false state} 320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C_HOLD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 460 30 0 0 {name=l104 lab=hold}
T {lifts hold with the supply ramp, when no current flows yet} 520 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=MN_PULL l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 0 {name=l105 lab=vg}
C {lab_pin.sym} 280 450 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 240 420 0 0 {name=l107 lab=hold}
C {lab_pin.sym} 280 420 0 0 {name=l108 lab=vss}
T {overrides the amplifier's second stage} 320 460 0 0 0.2 0.2 {}
