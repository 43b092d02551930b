v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=fb}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=ibias}
T {bias leg} -20 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M_BIASN1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 340 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 20 340 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M_BIASN2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 0 {name=l39 lab=stack}
C {lab_pin.sym} -20 430 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 20 460 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=vss}
T {narrow and stacked, 20 um long, because wide
NMOS here gain 8 to 30% in the copy from the
0.6 V drain step. The lower half runs in triode.} -60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M_COPY1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l5 lab=ptail}
C {lab_pin.sym} 280 340 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 370 0 0 {name=l7 lab=copy}
C {lab_pin.sym} 320 340 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=M_COPY2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=l43 lab=copy}
C {lab_pin.sym} 280 430 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 320 460 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 320 430 0 0 {name=l46 lab=vss}
T {same as the bias stack} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M_BIASP l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=ptail}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=ptail}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {W/L 10 keeps IC under 0.1 at every corner} 240 50 0 0 0.2 0.2 {}
T {tail and pair} 580 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M_TAIL l=2u w=380u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ptail}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=source}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {19 times M_BIASP for 2.0 uA, long,
saturated with 0.13 V at ss_cold} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M_INP l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=source}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 620 200 0 0 {name=l20 lab=source}
T {W/L 30 for weak inversion and headroom,
bulk on source for 20 mV more room} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M_INM l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=source}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=out}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=source}
T {K = 2 times M_INP for the sink} 840 250 0 0 0.2 0.2 {}
T {mirror} 580 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M_MIR l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=vss}
T {narrow and long, so its gate sits near out
and the drain step costs 1 mV, not 5} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M_OUT l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l29 lab=out}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 920 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l32 lab=vss}
T {K = 2 times M_MIR} 840 450 0 0 0.2 0.2 {}
T {estimated wire loads} 1080 -100 0 0 0.3 0.3 {}
T {tail to pair} 1060 50 0 0 0.2 0.2 {}
T {bias diode to the long tail} 1210 50 0 0 0.2 0.2 {}
T {mirror gates} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C_SOURCE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l33 lab=source}
C {lab_pin.sym} 1100 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=C_PTAIL model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l35 lab=ptail}
C {lab_pin.sym} 1250 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C_MIRROR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 1400 30 0 0 {name=l38 lab=vss}
