v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {input inverters,} 140 -70 0 0 0.2 0.2 {}
T {minimum width} 140 -50 0 0 0.2 0.2 {}
T {complementary XOR, y = a.bn + an.b} 720 -90 0 0 0.2 0.2 {}
T {two devices in series each way, so twice} 720 -70 0 0 0.2 0.2 {}
T {the inverter widths keep the output edges alike} 720 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 140 0 1 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 140 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 260 0 1 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 260 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 1 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 1 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 290 260 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 290 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 550 260 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 550 400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 670 140 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 1070 140 0 1 {name=l6 lab=vddd}
C {lab_pin.sym} 670 260 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} 1070 260 0 1 {name=l8 lab=vddd}
C {lab_pin.sym} 670 400 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 670 520 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1070 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1070 520 0 1 {name=l12 lab=vss}
N 220 260 290 260 {lab=vddd}
N 220 400 290 400 {lab=vss}
N 220 0 220 230 {lab=vddd}
N 220 430 220 700 {lab=vss}
N 180 260 180 330 {lab=a}
N 180 330 180 400 {lab=a}
N 220 290 220 330 {lab=an}
N 220 330 220 370 {lab=an}
N 480 260 550 260 {lab=vddd}
N 480 400 550 400 {lab=vss}
N 480 0 480 230 {lab=vddd}
N 480 430 480 700 {lab=vss}
N 440 260 440 330 {lab=b}
N 440 330 440 400 {lab=b}
N 480 290 480 330 {lab=bn}
N 480 330 480 370 {lab=bn}
N 0 330 100 330 {lab=a}
N 100 330 180 330 {lab=a}
N 100 50 100 330 {lab=a}
N 100 50 820 50 {lab=a}
N 820 50 820 140 {lab=a}
N 820 140 820 400 {lab=a}
N 0 590 380 590 {lab=b}
N 380 590 850 590 {lab=b}
N 850 140 850 520 {lab=b}
N 850 520 850 590 {lab=b}
N 380 330 380 590 {lab=b}
N 380 330 440 330 {lab=b}
N 220 330 350 330 {lab=an}
N 350 330 350 620 {lab=an}
N 350 620 880 620 {lab=an}
N 880 260 880 400 {lab=an}
N 880 400 880 620 {lab=an}
N 480 330 600 330 {lab=bn}
N 600 330 600 650 {lab=bn}
N 600 650 910 650 {lab=bn}
N 910 260 910 520 {lab=bn}
N 910 520 910 650 {lab=bn}
N 670 140 740 140 {lab=vddd}
N 1000 140 1070 140 {lab=vddd}
N 670 260 740 260 {lab=vddd}
N 1000 260 1070 260 {lab=vddd}
N 670 400 740 400 {lab=vss}
N 670 520 740 520 {lab=vss}
N 1000 400 1070 400 {lab=vss}
N 1000 520 1070 520 {lab=vss}
N 780 140 820 140 {lab=a}
N 780 260 880 260 {lab=an}
N 780 400 820 400 {lab=a}
N 780 520 850 520 {lab=b}
N 850 140 960 140 {lab=b}
N 910 260 960 260 {lab=bn}
N 880 400 960 400 {lab=an}
N 910 520 960 520 {lab=bn}
N 740 0 740 110 {lab=vddd}
N 1000 0 1000 110 {lab=vddd}
N 740 550 740 700 {lab=vss}
N 1000 550 1000 700 {lab=vss}
N 740 170 740 200 {lab=up}
N 740 200 740 230 {lab=up}
N 1000 170 1000 200 {lab=up}
N 1000 200 1000 230 {lab=up}
N 740 200 1000 200 {lab=up}
N 740 430 740 490 {lab=dn1}
N 1000 430 1000 490 {lab=dn2}
N 740 290 740 330 {lab=y}
N 740 330 740 370 {lab=y}
N 1000 290 1000 330 {lab=y}
N 1000 330 1000 370 {lab=y}
N 740 330 1000 330 {lab=y}
N 1000 330 1180 330 {lab=y}
N 0 0 220 0 {lab=vddd}
N 220 0 480 0 {lab=vddd}
N 480 0 740 0 {lab=vddd}
N 740 0 1000 0 {lab=vddd}
N 0 700 220 700 {lab=vss}
N 220 700 480 700 {lab=vss}
N 480 700 740 700 {lab=vss}
N 740 700 1000 700 {lab=vss}
C {lab_wire.sym} 615 620 0 0 {name=w1 sig_type=std_logic lab=an}
C {lab_wire.sym} 600 490 0 0 {name=w2 sig_type=std_logic lab=bn}
C {lab_wire.sym} 740 460 0 0 {name=w3 sig_type=std_logic lab=dn1}
C {lab_wire.sym} 1000 460 0 0 {name=w4 sig_type=std_logic lab=dn2}
C {lab_wire.sym} 870 200 0 0 {name=w5 sig_type=std_logic lab=up}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 700 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 330 0 0 {name=p3 lab=a}
C {ipin.sym} 0 590 0 0 {name=p4 lab=b}
C {opin.sym} 1180 330 0 1 {name=p5 lab=y}
