v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vg}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=va}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 0 0 0 {name=p5 lab=top}
C {iopin.sym} -400 50 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 100 0 0 {name=p7 lab=ibuf}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=M_A l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 30 0 0 {name=l2 lab=va}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vg}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M_B l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=vg}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M_O l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=top}
C {lab_pin.sym} 560 0 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vdd}
T {81 um2 each for 0.5% match, W/L 1 keeps them in moderate inversion} 0 80 0 0 0.2 0.2 {}
T {with 0.18 V of drain room at ss_cold} 0 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 260 0 0 {name=M_AMP l=9u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 290 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 40 260 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 80 260 0 0 {name=l16 lab=vdd}
T {a quarter of M_A, same length} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M_BUF l=9u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 340 290 0 0 {name=l18 lab=ibuf}
C {lab_pin.sym} 300 260 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 340 260 0 0 {name=l20 lab=vdd}
T {a third of M_A, same length} 260 320 0 0 0.2 0.2 {}
