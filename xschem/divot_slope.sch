v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divot_slope: slope switches on the R2 taps} -560 -400 0 0 0.5 0.5 {}
C {iopin.sym} -520 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -520 -260 0 0 {name=p2 lab=sel[15:0]}
C {iopin.sym} -520 -220 0 0 {name=p3 lab=slope_a[15:0]}
C {iopin.sym} -520 -180 0 0 {name=p4 lab=slope_b[15:0]}
T {branch A} 140 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSA[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -30 220 -100 {lab=slope_a[15:0]}
C {lab_pin.sym} 220 -100 0 0 {name=l1 lab=slope_a[15:0]}
N 180 0 100 0 {lab=sel[15:0]}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=sel[15:0]}
N 220 30 220 100 {lab=vss}
N 220 0 280 0 {lab=vss}
N 280 0 280 100 {lab=vss}
N 220 100 280 100 {lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l3 lab=vss}
T {thick-oxide, so an open switch leaks
9 pA from a 40 mV tap at ff and 85 C,
where an lv device leaks 7 nA. Closed at
R2's current, 2/0.45 um has 2.41, 3.34 and
4.11 kOhm at -40, 27 and 85 C at ss_cold,
1.56 to 2.74 kOhm at tt and 1.17 to 2.04
kOhm at ff_hot and ff_wcs_cold. The change
over temperature is at most 0.07 of a slope
step, the same in both branches (slope_switch
testbench, commit 530b583).} 300 -60 0 0 0.2 0.2 {}
T {branch B} 640 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MSB[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -30 720 -100 {lab=slope_b[15:0]}
C {lab_pin.sym} 720 -100 0 0 {name=l4 lab=slope_b[15:0]}
N 680 0 600 0 {lab=sel[15:0]}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=sel[15:0]}
N 720 30 720 100 {lab=vss}
N 720 0 780 0 {lab=vss}
N 780 0 780 100 {lab=vss}
N 720 100 780 100 {lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l6 lab=vss}
T {as branch A} 800 -60 0 0 0.2 0.2 {}
