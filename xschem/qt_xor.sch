v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters, minimum width} -20 -260 0 0 0.2 0.2 {}
T {complementary xor, y = a.bn + an.b
two devices in series each way, so twice the
inverter widths keep the output edges alike} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=vddd}
C {lab_pin.sym} 20 -70 0 1 {name=p2 lab=an}
C {lab_pin.sym} 20 -100 0 1 {name=p3 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=p4 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=an}
C {lab_pin.sym} 20 130 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=p8 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p9 lab=vddd}
C {lab_pin.sym} 220 -70 0 1 {name=p10 lab=bn}
C {lab_pin.sym} 220 -100 0 1 {name=p11 lab=vddd}
C {lab_pin.sym} 180 -100 0 0 {name=p12 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p13 lab=bn}
C {lab_pin.sym} 220 130 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=p16 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=p17 lab=vddd}
C {lab_pin.sym} 420 -130 0 1 {name=p18 lab=up}
C {lab_pin.sym} 420 -160 0 1 {name=p19 lab=vddd}
C {lab_pin.sym} 380 -160 0 0 {name=p20 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=p21 lab=vddd}
C {lab_pin.sym} 620 -130 0 1 {name=p22 lab=up}
C {lab_pin.sym} 620 -160 0 1 {name=p23 lab=vddd}
C {lab_pin.sym} 580 -160 0 0 {name=p24 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=p25 lab=up}
C {lab_pin.sym} 820 -130 0 1 {name=p26 lab=y}
C {lab_pin.sym} 820 -160 0 1 {name=p27 lab=vddd}
C {lab_pin.sym} 780 -160 0 0 {name=p28 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=p29 lab=up}
C {lab_pin.sym} 1020 -130 0 1 {name=p30 lab=y}
C {lab_pin.sym} 1020 -160 0 1 {name=p31 lab=vddd}
C {lab_pin.sym} 980 -160 0 0 {name=p32 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p33 lab=y}
C {lab_pin.sym} 420 130 0 1 {name=p34 lab=dn1}
C {lab_pin.sym} 420 100 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=p36 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=p37 lab=dn1}
C {lab_pin.sym} 420 280 0 1 {name=p38 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=p40 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p41 lab=y}
C {lab_pin.sym} 820 130 0 1 {name=p42 lab=dn2}
C {lab_pin.sym} 820 100 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=p44 lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=p45 lab=dn2}
C {lab_pin.sym} 820 280 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 780 250 0 0 {name=p48 lab=bn}
C {iopin.sym} -200 -300 0 0 {name=p49 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p50 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p51 lab=a}
C {ipin.sym} -200 -240 0 0 {name=p52 lab=b}
C {opin.sym} -200 -220 0 0 {name=p53 lab=y}
