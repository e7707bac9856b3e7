v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {input inverters,} 140 -70 0 0 0.2 0.2 {}
T {minimum width} 140 -50 0 0 0.2 0.2 {}
T {complementary XOR, y = a.bn + an.b} 680 -90 0 0 0.2 0.2 {}
T {two devices in series each way, so twice} 680 -70 0 0 0.2 0.2 {}
T {the inverter widths keep the output edges alike} 680 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 140 0 1 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 140 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 1 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 1 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 290 260 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 290 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 510 260 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 510 400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 630 140 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 1030 140 0 1 {name=l6 lab=vddd}
C {lab_pin.sym} 630 260 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} 1030 260 0 1 {name=l8 lab=vddd}
C {lab_pin.sym} 630 400 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 630 520 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1030 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1030 520 0 1 {name=l12 lab=vss}
N 220 260 290 260 {lab=vddd}
N 220 400 290 400 {lab=vss}
N 220 0 220 230 {lab=vddd}
N 220 430 220 700 {lab=vss}
N 180 260 180 330 {lab=a}
N 180 330 180 400 {lab=a}
N 220 290 220 330 {lab=an}
N 220 330 220 370 {lab=an}
N 440 260 510 260 {lab=vddd}
N 440 400 510 400 {lab=vss}
N 440 0 440 230 {lab=vddd}
N 440 430 440 700 {lab=vss}
N 400 260 400 330 {lab=b}
N 400 330 400 400 {lab=b}
N 440 290 440 330 {lab=bn}
N 440 330 440 370 {lab=bn}
N 0 330 100 330 {lab=a}
N 100 330 180 330 {lab=a}
N 100 50 100 330 {lab=a}
N 100 50 780 50 {lab=a}
N 780 50 780 140 {lab=a}
N 780 140 780 400 {lab=a}
N 0 590 350 590 {lab=b}
N 350 590 810 590 {lab=b}
N 810 140 810 520 {lab=b}
N 810 520 810 590 {lab=b}
N 350 330 350 590 {lab=b}
N 350 330 400 330 {lab=b}
N 220 330 320 330 {lab=an}
N 320 330 320 620 {lab=an}
N 320 620 840 620 {lab=an}
N 840 260 840 400 {lab=an}
N 840 400 840 620 {lab=an}
N 440 330 540 330 {lab=bn}
N 540 330 540 650 {lab=bn}
N 540 650 870 650 {lab=bn}
N 870 260 870 520 {lab=bn}
N 870 520 870 650 {lab=bn}
N 630 140 700 140 {lab=vddd}
N 960 140 1030 140 {lab=vddd}
N 630 260 700 260 {lab=vddd}
N 960 260 1030 260 {lab=vddd}
N 630 400 700 400 {lab=vss}
N 630 520 700 520 {lab=vss}
N 960 400 1030 400 {lab=vss}
N 960 520 1030 520 {lab=vss}
N 740 140 780 140 {lab=a}
N 740 260 840 260 {lab=an}
N 740 400 780 400 {lab=a}
N 740 520 810 520 {lab=b}
N 810 140 920 140 {lab=b}
N 870 260 920 260 {lab=bn}
N 840 400 920 400 {lab=an}
N 870 520 920 520 {lab=bn}
N 700 0 700 110 {lab=vddd}
N 960 0 960 110 {lab=vddd}
N 700 550 700 700 {lab=vss}
N 960 550 960 700 {lab=vss}
N 700 170 700 200 {lab=up}
N 700 200 700 230 {lab=up}
N 960 170 960 200 {lab=up}
N 960 200 960 230 {lab=up}
N 700 200 960 200 {lab=up}
N 700 430 700 490 {lab=dn1}
N 960 430 960 490 {lab=dn2}
N 700 290 700 330 {lab=y}
N 700 330 700 370 {lab=y}
N 960 290 960 330 {lab=y}
N 960 330 960 370 {lab=y}
N 700 330 960 330 {lab=y}
N 960 330 1140 330 {lab=y}
N 0 0 220 0 {lab=vddd}
N 220 0 440 0 {lab=vddd}
N 440 0 700 0 {lab=vddd}
N 700 0 960 0 {lab=vddd}
N 0 700 220 700 {lab=vss}
N 220 700 440 700 {lab=vss}
N 440 700 700 700 {lab=vss}
N 700 700 960 700 {lab=vss}
C {lab_wire.sym} 580 620 0 0 {name=w1 sig_type=std_logic lab=an}
C {lab_wire.sym} 705 650 0 0 {name=w2 sig_type=std_logic lab=bn}
C {lab_wire.sym} 700 460 0 0 {name=w3 sig_type=std_logic lab=dn1}
C {lab_wire.sym} 960 460 0 0 {name=w4 sig_type=std_logic lab=dn2}
C {lab_wire.sym} 830 200 0 0 {name=w5 sig_type=std_logic lab=up}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 700 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 330 0 0 {name=p3 lab=a}
C {ipin.sym} 0 590 0 0 {name=p4 lab=b}
C {opin.sym} 1140 330 0 1 {name=p5 lab=y}
