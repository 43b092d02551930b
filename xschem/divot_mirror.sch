v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divot_mirror: the PMOS copies on vg, with source degeneration} -560 -560 0 0 0.5 0.5 {}
C {iopin.sym} -520 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -520 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} -520 -360 0 0 {name=p3 lab=vg}
C {iopin.sym} -520 -320 0 0 {name=p4 lab=va}
C {iopin.sym} -520 -280 0 0 {name=p5 lab=vb}
C {iopin.sym} -520 -240 0 0 {name=p6 lab=top}
C {iopin.sym} -520 -200 0 0 {name=p7 lab=nbias}
C {iopin.sym} -520 -160 0 0 {name=p8 lab=ibuf}
T {core branches and output copy} 60 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 100 -220 0 0 {name=RADEG[6:0] w=2e-6 l=67.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 100 -250 100 -280 {lab=vdd,radeg[5:0]}
C {lab_pin.sym} 100 -280 0 0 {name=l2 lab=vdd,radeg[5:0]}
N 100 -190 100 -160 {lab=radeg[5:0],source_a}
C {lab_pin.sym} 100 -160 0 0 {name=l3 lab=radeg[5:0],source_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -40 0 0 {name=M_A l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -70 100 -120 {lab=source_a}
C {lab_pin.sym} 100 -120 0 1 {name=l4 lab=source_a}
N 100 -10 100 40 {lab=va}
C {lab_pin.sym} 100 40 0 1 {name=l5 lab=va}
N 100 -40 130 -40 {lab=vdd}
C {lab_pin.sym} 130 -40 0 1 {name=l6 lab=vdd}
N 60 -40 20 -40 {lab=vg}
C {lab_pin.sym} 20 -40 0 0 {name=l7 lab=vg}
C {sg13g2_pr/rhigh.sym} 340 -220 0 0 {name=RBDEG[6:0] w=2e-6 l=67.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 340 -250 340 -280 {lab=vdd,rbdeg[5:0]}
C {lab_pin.sym} 340 -280 0 0 {name=l8 lab=vdd,rbdeg[5:0]}
N 340 -190 340 -160 {lab=rbdeg[5:0],source_b}
C {lab_pin.sym} 340 -160 0 0 {name=l9 lab=rbdeg[5:0],source_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -40 0 0 {name=M_B l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -70 340 -120 {lab=source_b}
C {lab_pin.sym} 340 -120 0 1 {name=l10 lab=source_b}
N 340 -10 340 40 {lab=vb}
C {lab_pin.sym} 340 40 0 1 {name=l11 lab=vb}
N 340 -40 370 -40 {lab=vdd}
C {lab_pin.sym} 370 -40 0 1 {name=l12 lab=vdd}
N 300 -40 260 -40 {lab=vg}
C {lab_pin.sym} 260 -40 0 0 {name=l13 lab=vg}
C {sg13g2_pr/rhigh.sym} 580 -220 0 0 {name=RODEG[6:0] w=2e-6 l=67.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 580 -250 580 -280 {lab=vdd,rodeg[5:0]}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=vdd,rodeg[5:0]}
N 580 -190 580 -160 {lab=rodeg[5:0],source_o}
C {lab_pin.sym} 580 -160 0 0 {name=l15 lab=rodeg[5:0],source_o}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -40 0 0 {name=M_O l=9u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -70 580 -120 {lab=source_o}
C {lab_pin.sym} 580 -120 0 1 {name=l16 lab=source_o}
N 580 -10 580 40 {lab=top}
C {lab_pin.sym} 580 40 0 1 {name=l17 lab=top}
N 580 -40 610 -40 {lab=vdd}
C {lab_pin.sym} 610 -40 0 1 {name=l18 lab=vdd}
N 540 -40 500 -40 {lab=vg}
C {lab_pin.sym} 500 -40 0 0 {name=l19 lab=vg}
T {81 um2 each in moderate inversion, for
the 0.35 mV threshold sigma of the pair.
Seven rhigh units, 330 kOhm, drop about
108 mV at every corner: the threshold part
of the ratio error becomes dVth over
(Id/gm + I R), 3.8 times less, and so does
its drift with gm/Id over temperature.
Units 2 um wide, so that their own mismatch,
1.85% a unit at 0.5 um, stays near 0.5%.
Drain room left at ss_cold: about 0.3 V.} 0 80 0 0 0.2 0.2 {}
T {amplifier and buffer bias} 860 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 900 -220 0 0 {name=RAMP[6:0] w=0.5e-6 l=126.64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 -250 900 -280 {lab=vdd,ramp[5:0]}
C {lab_pin.sym} 900 -280 0 0 {name=l20 lab=vdd,ramp[5:0]}
N 900 -190 900 -160 {lab=ramp[5:0],source_amp}
C {lab_pin.sym} 900 -160 0 0 {name=l21 lab=ramp[5:0],source_amp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -40 0 0 {name=M_AMP l=9u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -70 900 -120 {lab=source_amp}
C {lab_pin.sym} 900 -120 0 1 {name=l22 lab=source_amp}
N 900 -10 900 40 {lab=nbias}
C {lab_pin.sym} 900 40 0 1 {name=l23 lab=nbias}
N 900 -40 930 -40 {lab=vdd}
C {lab_pin.sym} 930 -40 0 1 {name=l24 lab=vdd}
N 860 -40 820 -40 {lab=vg}
C {lab_pin.sym} 820 -40 0 0 {name=l25 lab=vg}
T {an eighth of M_A, units 8 times
as long for the same drop} 800 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 -220 0 0 {name=RBUF[6:0] w=0.5e-6 l=94.98e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1140 -250 1140 -280 {lab=vdd,rbuf[5:0]}
C {lab_pin.sym} 1140 -280 0 0 {name=l26 lab=vdd,rbuf[5:0]}
N 1140 -190 1140 -160 {lab=rbuf[5:0],source_buf}
C {lab_pin.sym} 1140 -160 0 0 {name=l27 lab=rbuf[5:0],source_buf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -40 0 0 {name=M_BUF l=9u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1140 -70 1140 -120 {lab=source_buf}
C {lab_pin.sym} 1140 -120 0 1 {name=l28 lab=source_buf}
N 1140 -10 1140 40 {lab=ibuf}
C {lab_pin.sym} 1140 40 0 1 {name=l29 lab=ibuf}
N 1140 -40 1170 -40 {lab=vdd}
C {lab_pin.sym} 1170 -40 0 1 {name=l30 lab=vdd}
N 1100 -40 1060 -40 {lab=vg}
C {lab_pin.sym} 1060 -40 0 0 {name=l31 lab=vg}
T {a sixth of M_A, units 6 times as long.
Half of the buffer's tail bias, about 52 nA.
Q_TAIL in divot_buffer gives the other half.} 1040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1380 -100 0 0 {name=R_FLOOR[39:0] w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1380 -130 1380 -160 {lab=vdd,floor[38:0]}
C {lab_pin.sym} 1380 -160 0 0 {name=l32 lab=vdd,floor[38:0]}
N 1380 -70 1380 40 {lab=floor[38:0],nbias}
C {lab_pin.sym} 1380 40 0 0 {name=l33 lab=floor[38:0],nbias}
T {bias floor, 40 units of 0.5 x 100 um, 12 MOhm,
about 70 nA into nbias at 27 C. The amplifier keeps
its bias and slew while the core current is near
zero, so the loop holds when the start-up lets go.} 1340 80 0 0 0.2 0.2 {}
