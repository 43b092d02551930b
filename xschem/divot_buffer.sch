v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divot_buffer: PMOS-input follower and its tail bias} -560 -360 0 0 0.5 0.5 {}
C {iopin.sym} -520 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -520 -160 0 0 {name=p3 lab=in}
C {iopin.sym} -520 -120 0 0 {name=p4 lab=out}
C {iopin.sym} -520 -80 0 0 {name=p6 lab=fb}
C {iopin.sym} -520 -40 0 0 {name=p5 lab=ibias}
C {iopin.sym} -520 0 0 0 {name=p7 lab=vbe}
T {bias leg} -40 200 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M_BIASN1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M_BIASN2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 280 260 280 {lab=ibias}
C {lab_pin.sym} -40 280 0 0 {name=l1 lab=ibias}
N 20 280 20 310 {lab=ibias}
N -20 340 -40 340 {lab=ibias}
N -20 430 -40 430 {lab=ibias}
N -40 280 -40 430 {lab=ibias}
N 20 370 20 400 {lab=stack}
C {lab_pin.sym} 20 385 0 0 {name=l8 lab=stack}
N 20 340 50 340 {lab=vss}
N 20 430 50 430 {lab=vss}
N 50 340 50 560 {lab=vss}
N 20 460 20 560 {lab=vss}
T {narrow and stacked, 20 um long, because wide
NMOS here gain 8 to 30% in the copy from the
0.6 V drain step. The lower half runs in triode.} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M_BIASP l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 320 -100 {lab=vdd}
N 320 0 350 0 {lab=vdd}
N 350 0 350 -100 {lab=vdd}
N 280 0 250 0 {lab=ptail}
C {lab_pin.sym} 250 0 0 0 {name=l10 lab=ptail}
N 250 0 250 80 {lab=ptail}
N 250 80 940 80 {lab=ptail}
N 320 30 320 80 {lab=ptail}
N 320 80 320 310 {lab=ptail}
T {W/L 10 keeps IC under 0.1 at every corner} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 220 0 0 {name=Q_TAIL[7:0] model=npn13G2 spiceprefix=X Nx="1 selft=0"}
N 480 190 480 80 {lab=ptail}
N 440 220 400 220 {lab=vbe}
C {lab_pin.sym} 400 220 0 0 {name=l2 lab=vbe}
N 480 250 480 560 {lab=vss}
N 480 220 510 220 {lab=vss}
N 510 220 510 280 {lab=vss}
N 480 280 510 280 {lab=vss}
T {8 separate units on va, each carrying
what one Q1 unit does, about 7 nA at 27 C.
This half of the tail rises faster than T
and the M_BUF half slower, so the tail
follows T and the sink shift stays flat.} 530 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M_COPY1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=M_COPY2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 280 260 430 {lab=ibias}
N 260 340 280 340 {lab=ibias}
N 260 430 280 430 {lab=ibias}
N 320 370 320 400 {lab=copy}
C {lab_pin.sym} 320 385 0 0 {name=l9 lab=copy}
N 320 340 350 340 {lab=vss}
N 320 430 350 430 {lab=vss}
N 350 340 350 560 {lab=vss}
N 320 460 320 560 {lab=vss}
T {same as the bias stack} 240 600 0 0 0.2 0.2 {}
T {tail and pair} 960 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M_TAIL l=2u w=380u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
N 940 80 940 0 {lab=ptail}
N 940 0 980 0 {lab=ptail}
N 1020 -30 1020 -100 {lab=vdd}
N 1020 0 1050 0 {lab=vdd}
N 1050 0 1050 -100 {lab=vdd}
N 320 -100 1050 -100 {lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l3 lab=vdd}
T {19 times M_BIASP for 2.0 uA, long,
saturated with 0.13 V at ss_cold} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M_INP l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 30 1020 120 {lab=source}
C {lab_pin.sym} 1020 75 0 1 {name=l11 lab=source}
N 1020 120 1020 170 {lab=source}
N 1020 120 1700 120 {lab=source}
N 1020 200 1050 200 {lab=source}
N 1050 200 1050 120 {lab=source}
N 980 200 940 200 {lab=in}
C {lab_pin.sym} 940 200 0 0 {name=l4 lab=in}
T {W/L 30 for weak inversion and headroom,
bulk on source for 20 mV more room} 780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M_INM l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 120 1320 170 {lab=source}
N 1320 200 1350 200 {lab=source}
N 1350 200 1350 120 {lab=source}
N 1280 200 1240 200 {lab=fb}
C {lab_pin.sym} 1240 200 0 0 {name=l5 lab=fb}
N 1320 230 1320 300 {lab=out}
N 1320 300 1320 370 {lab=out}
N 1320 300 1400 300 {lab=out}
C {lab_pin.sym} 1400 300 0 1 {name=l6 lab=out}
T {K = 2 times M_INP for the sink} 1420 210 0 0 0.2 0.2 {}
T {mirror load} 1060 480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M_MIR l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 230 1020 320 {lab=mirror}
N 1020 320 1020 370 {lab=mirror}
N 980 400 960 400 {lab=mirror}
N 960 400 960 320 {lab=mirror}
C {lab_pin.sym} 960 360 0 0 {name=l12 lab=mirror}
N 960 320 1260 320 {lab=mirror}
N 1020 400 1050 400 {lab=vss}
N 1050 400 1050 460 {lab=vss}
N 1020 460 1050 460 {lab=vss}
N 1020 430 1020 560 {lab=vss}
T {narrow and long, so its gate sits near out
and the drain step costs 1 mV, not 5} 820 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M_OUT l=4u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 320 1260 400 {lab=mirror}
N 1260 400 1280 400 {lab=mirror}
N 1320 400 1350 400 {lab=vss}
N 1350 400 1350 460 {lab=vss}
N 1320 460 1350 460 {lab=vss}
N 1320 430 1320 560 {lab=vss}
T {K = 2 times M_MIR} 1420 410 0 0 0.2 0.2 {}
N 20 560 1700 560 {lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l7 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 150 0 0 {name=C_SOURCE model=cparasitic C=20f spiceprefix=X}
N 1700 180 1700 560 {lab=vss}
T {wire load, tail to pair} 1710 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 130 0 0 {name=C_PTAIL model=cparasitic C=20f spiceprefix=X}
N 860 100 860 80 {lab=ptail}
N 860 160 860 560 {lab=vss}
T {wire load, bias diode to the long tail} 700 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 380 0 0 {name=C_MIRROR model=cparasitic C=10f spiceprefix=X}
N 1160 350 1160 320 {lab=mirror}
N 1160 410 1160 560 {lab=vss}
T {wire load, mirror gates} 1170 440 0 0 0.2 0.2 {}
