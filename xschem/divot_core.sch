v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divot_core: Banba core and its error amplifier} -560 -760 0 0 0.5 0.5 {}
C {iopin.sym} -520 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -600 0 0 {name=p2 lab=vss}
C {iopin.sym} -520 -560 0 0 {name=p3 lab=va}
C {iopin.sym} -520 -520 0 0 {name=p4 lab=vb}
C {iopin.sym} -520 -480 0 0 {name=p5 lab=vg}
C {iopin.sym} -520 -440 0 0 {name=p6 lab=nbias}
C {iopin.sym} -520 -320 0 0 {name=p9 lab=stage1_a}
C {iopin.sym} -520 -400 0 0 {name=p7 lab=slope_a[15:0]}
C {iopin.sym} -520 -360 0 0 {name=p8 lab=slope_b[15:0]}
T {bipolar branch A} -40 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1[23:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
N 120 -30 120 -140 {lab=va}
N 80 0 40 0 {lab=va}
N 40 0 40 -140 {lab=va}
N 40 -140 120 -140 {lab=va}
N 120 30 120 160 {lab=vss}
N 120 0 170 0 {lab=vss}
N 170 0 170 160 {lab=vss}
N 120 160 170 160 {lab=vss}
C {lab_pin.sym} 40 -140 0 0 {name=l1 lab=va}
C {lab_pin.sym} 120 160 0 0 {name=l2 lab=vss}
T {24 separate units: the kit draws each
instance's area with its own 10% sigma,
so the PTAT error of dVBE falls with the
square root of the count. 6 nA a unit
at 27 C. No self-heating: a unit heats
by microkelvin and its thermal node
only slows the solver.} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2A[63:0] w=0.5e-6 l=15.83e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 300 -30 300 -100 {lab=va,r2a[62:0]}
N 300 30 300 100 {lab=r2a[62:0],slope_a[0]}
C {lab_pin.sym} 300 -100 0 0 {name=l3 lab=va,r2a[62:0]}
C {lab_pin.sym} 300 100 0 0 {name=l4 lab=r2a[62:0],slope_a[0]}
T {R2A, 64 rhigh units of 47 kOhm in series
with the slope string below. R2 over R1 sets
the tilt, 3.2 MOhm in all at slope code 8.} 340 -20 0 0 0.2 0.2 {}
T {bipolar branch B} 700 -260 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 760 -120 0 0 {name=R1H[6:0] w=0.5e-6 l=15.83e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 760 -150 760 -200 {lab=vb,r1h[5:0]}
C {lab_pin.sym} 760 -200 0 0 {name=l5 lab=vb,r1h[5:0]}
N 760 -90 760 -60 {lab=r1h[5:0],r1_mid}
C {lab_pin.sym} 760 -60 0 0 {name=l6 lab=r1h[5:0],r1_mid}
C {sg13g2_pr/rppd.sym} 760 60 0 0 {name=R1P[1:0] w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 30 760 0 {lab=r1_mid,r1p[0]}
C {lab_pin.sym} 760 0 0 0 {name=l7 lab=r1_mid,r1p[0]}
N 760 90 760 120 {lab=r1p[0],emitter2}
C {lab_pin.sym} 760 120 0 0 {name=l8 lab=r1p[0],emitter2}
T {R1, 7 rhigh units and 2 rppd units,
about 360 kOhm. The 4% of rppd, with
its TC1 of +170 ppm/K against rhigh's
-2300, sets the exponent of the bipolar
current and with it the curvature.
Fitted on temperature sweeps at tt,
ss_cold and ff_hot.} 800 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Q2[191:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
N 920 170 920 120 {lab=emitter2}
N 880 200 840 200 {lab=emitter2}
N 840 200 840 120 {lab=emitter2}
N 840 120 920 120 {lab=emitter2}
C {lab_pin.sym} 840 120 0 0 {name=l9 lab=emitter2}
N 920 230 920 300 {lab=vss}
N 920 200 970 200 {lab=vss}
N 970 200 970 300 {lab=vss}
N 920 300 970 300 {lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l10 lab=vss}
T {192 units, 8 times Q1} 940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1120 0 0 0 {name=R2B[63:0] w=0.5e-6 l=15.83e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1120 -30 1120 -100 {lab=vb,r2b[62:0]}
N 1120 30 1120 100 {lab=r2b[62:0],slope_b[0]}
C {lab_pin.sym} 1120 -100 0 0 {name=l11 lab=vb,r2b[62:0]}
C {lab_pin.sym} 1120 100 0 0 {name=l12 lab=r2b[62:0],slope_b[0]}
T {R2B, as R2A} 1160 -20 0 0 0.2 0.2 {}
T {error amplifier: bias and sinks} -40 440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MN_BIAS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 590 120 540 {lab=nbias}
N 120 540 40 540 {lab=nbias}
N 40 540 40 620 {lab=nbias}
N 40 620 80 620 {lab=nbias}
C {lab_pin.sym} 120 540 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 860 460 0 0 {name=l33 lab=stage1_a}
N 120 650 120 720 {lab=vss}
N 120 620 160 620 {lab=vss}
N 160 620 160 720 {lab=vss}
N 120 720 620 720 {lab=vss}
N 160 720 160 720 {lab=vss}
C {lab_pin.sym} 620 720 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=MN_TAIL l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 590 340 540 {lab=tail}
C {lab_pin.sym} 340 540 0 1 {name=l15 lab=tail}
N 300 620 260 620 {lab=nbias}
C {lab_pin.sym} 260 620 0 0 {name=l16 lab=nbias}
N 340 650 340 720 {lab=vss}
N 340 620 380 620 {lab=vss}
N 380 620 380 720 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 620 0 0 {name=MN_SINK l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 590 560 540 {lab=vg}
C {lab_pin.sym} 560 540 0 1 {name=l17 lab=vg}
N 520 620 480 620 {lab=nbias}
C {lab_pin.sym} 480 620 0 0 {name=l18 lab=nbias}
N 560 650 560 720 {lab=vss}
N 560 620 600 620 {lab=vss}
N 600 620 600 720 {lab=vss}
T {long units of one length: tail half the
bias diode, second-stage sink twice} -40 760 0 0 0.2 0.2 {}
T {error amplifier: input pair and loads} 800 440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MP_LOADA l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 560 0 1 {name=MP_LOADB l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 530 920 500 {lab=vdd}
N 1120 530 1120 500 {lab=vdd}
N 920 500 1120 500 {lab=vdd}
N 920 560 950 560 {lab=vdd}
N 950 560 950 500 {lab=vdd}
N 1120 560 1090 560 {lab=vdd}
N 1090 560 1090 500 {lab=vdd}
C {lab_pin.sym} 920 500 0 0 {name=l19 lab=vdd}
N 880 560 860 560 {lab=stage1_a}
N 860 560 860 620 {lab=stage1_a}
N 920 590 920 620 {lab=stage1_a}
N 860 620 920 620 {lab=stage1_a}
N 1160 560 1180 560 {lab=stage1_a}
N 1180 560 1180 460 {lab=stage1_a}
N 1180 460 860 460 {lab=stage1_a}
N 860 460 860 560 {lab=stage1_a}
N 1120 590 1120 620 {lab=stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN_INA l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 700 0 1 {name=MN_INB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 670 920 620 {lab=stage1_a}
N 1120 670 1120 620 {lab=stage1}
N 920 730 920 780 {lab=tail}
N 1120 730 1120 780 {lab=tail}
N 920 780 1120 780 {lab=tail}
C {lab_pin.sym} 1020 780 0 0 {name=l20 lab=tail}
N 920 700 950 700 {lab=vss}
N 1120 700 1090 700 {lab=vss}
C {lab_pin.sym} 950 700 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1090 700 0 0 {name=l22 lab=vss}
N 880 700 840 700 {lab=va}
C {lab_pin.sym} 840 700 0 0 {name=l23 lab=va}
N 1160 700 1200 700 {lab=vb}
C {lab_pin.sym} 1200 700 0 1 {name=l24 lab=vb}
T {loads 1/8, each one unit of MP_STAGE2's
eight, so the second stage runs at their
current density. Long and narrow for a gm
of 0.6 of the pair's, yet their flicker
noise leads the output noise below 10 Hz} 820 340 0 0 0.2 0.2 {}
T {8/2 each, weak inversion, about 1 mV of offset.
vb drives the output side, so vg rises with vb - va} 800 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN_DUMMYA l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 970 920 940 {lab=stage1_a}
N 920 1030 920 1060 {lab=stage1_a}
N 920 1000 950 1000 {lab=vss}
N 880 1000 850 1000 {lab=vss}
C {lab_pin.sym} 920 940 0 0 {name=l34 lab=stage1_a}
C {lab_pin.sym} 920 1060 0 0 {name=l35 lab=stage1_a}
C {lab_pin.sym} 950 1000 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 850 1000 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1000 0 1 {name=MN_DUMMYB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 970 1120 940 {lab=stage1}
N 1120 1030 1120 1060 {lab=stage1}
N 1120 1000 1090 1000 {lab=vss}
N 1160 1000 1190 1000 {lab=vss}
C {lab_pin.sym} 1120 940 0 1 {name=l38 lab=stage1}
C {lab_pin.sym} 1120 1060 0 1 {name=l39 lab=stage1}
C {lab_pin.sym} 1090 1000 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1190 1000 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1160 0 0 {name=MP_DUMMYA l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 1130 920 1100 {lab=stage1_a}
N 920 1190 920 1220 {lab=stage1_a}
N 920 1160 950 1160 {lab=vdd}
N 880 1160 850 1160 {lab=vdd}
C {lab_pin.sym} 920 1100 0 0 {name=l42 lab=stage1_a}
C {lab_pin.sym} 920 1220 0 0 {name=l43 lab=stage1_a}
C {lab_pin.sym} 950 1160 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 850 1160 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1160 0 1 {name=MP_DUMMYB l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 1130 1120 1100 {lab=stage1}
N 1120 1190 1120 1220 {lab=stage1}
N 1120 1160 1090 1160 {lab=vdd}
N 1160 1160 1190 1160 {lab=vdd}
C {lab_pin.sym} 1120 1100 0 1 {name=l46 lab=stage1}
C {lab_pin.sym} 1120 1220 0 1 {name=l47 lab=stage1}
C {lab_pin.sym} 1090 1160 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1190 1160 0 1 {name=l49 lab=vdd}
T {dummy gates of the layout, one at each end of every
unit of a pair finger and a load finger, so that each
finger has the same diffusion on both sides. Each joins
the drain beside it to itself, so it draws no current,
and stays in the extracted netlist.} 1240 960 0 0 0.2 0.2 {}
T {second stage and Miller network} 1360 440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 560 0 0 {name=MP_STAGE2 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1460 530 1460 500 {lab=vdd}
N 1460 560 1490 560 {lab=vdd}
N 1490 560 1490 500 {lab=vdd}
N 1460 500 1490 500 {lab=vdd}
C {lab_pin.sym} 1460 500 0 0 {name=l25 lab=vdd}
N 1420 560 1380 560 {lab=stage1}
C {lab_pin.sym} 1380 560 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 1120 620 0 1 {name=l27 lab=stage1}
N 1460 590 1460 660 {lab=vg}
C {lab_pin.sym} 1460 660 0 0 {name=l28 lab=vg}
T {eight load units: the same current density
as the loads, so no systematic offset} 1500 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1640 620 0 0 {name=RZ[4:0] w=0.5e-6 l=15.83e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1640 590 1640 540 {lab=stage1,rz[3:0]}
C {lab_pin.sym} 1640 540 0 0 {name=l29 lab=stage1,rz[3:0]}
N 1640 650 1640 700 {lab=rz[3:0],miller}
C {lab_pin.sym} 1640 700 0 0 {name=l30 lab=rz[3:0],miller}
C {sg13g2_pr/cap_cmim.sym} 1800 620 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
N 1800 590 1800 540 {lab=miller}
C {lab_pin.sym} 1800 540 0 0 {name=l31 lab=miller}
N 1800 650 1800 700 {lab=vg}
C {lab_pin.sym} 1800 700 0 0 {name=l32 lab=vg}
T {Cc 45 um square, about 3 pF: the degenerated
mirror leaves the loop 12 dB less gain than an
plain one, so 3 pF holds the unity gain near
30 kHz. Rz of 5 units, 240 kOhm, sits near 1/gm
of MP_STAGE2. More put a zero below the vg pole
and a gain shelf near 0 dB up to 500 kHz.} 1560 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 240 0 0 {name=R2A_TRIM[14:0] w=0.5e-6 l=5.94e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 300 210 300 160 {lab=slope_a[14:0]}
N 300 270 300 320 {lab=slope_a[15:1]}
C {lab_pin.sym} 300 160 0 0 {name=l_trim_a1 lab=slope_a[14:0]}
C {lab_pin.sym} 300 320 0 0 {name=l_trim_a2 lab=slope_a[15:1]}
C {sg13g2_pr/rhigh.sym} 1120 240 0 0 {name=R2B_TRIM[14:0] w=0.5e-6 l=5.94e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1120 210 1120 160 {lab=slope_b[14:0]}
N 1120 270 1120 320 {lab=slope_b[15:1]}
C {lab_pin.sym} 1120 160 0 0 {name=l_trim_b1 lab=slope_b[14:0]}
C {lab_pin.sym} 1120 320 0 0 {name=l_trim_b2 lab=slope_b[15:1]}
T {slope strings: 15 units of 3/8 length each,
0.56% of R2 a step, about 9 ppm/C of slope.
The 16 taps go to the slope switches, which
close one tap to vss, so code s leaves s units
in series and code 8 gives the old 67 units.} 360 200 0 0 0.2 0.2 {}
T {as R2A's} 1180 220 0 0 0.2 0.2 {}
