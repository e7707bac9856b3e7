v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 560 0 1 {name=p_vss lab=vss}
C {iopin.sym} 0 60 0 1 {name=p_x lab=x}
C {iopin.sym} 1100 0 0 0 {name=p_out lab=out}
C {iopin.sym} 0 380 0 1 {name=p_ilim lab=ilim}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M7 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 410 120 380 {lab=ilim}
N 120 380 60 380 {lab=ilim}
N 60 380 60 440 {lab=ilim}
N 60 440 80 440 {lab=ilim}
N 0 380 60 380 {lab=ilim}
T {limiter bias diode, 130 to 145 nA} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=M1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=M5 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 130 360 60 {lab=x}
N 360 60 260 60 {lab=x}
N 260 60 260 300 {lab=x}
N 260 300 320 300 {lab=x}
N 260 160 320 160 {lab=x}
N 0 60 260 60 {lab=x}
N 360 190 360 270 {lab=n1}
N 360 330 360 410 {lab=s1}
N 60 440 60 500 {lab=ilim}
N 60 500 240 500 {lab=ilim}
N 240 500 240 440 {lab=ilim}
N 240 440 320 440 {lab=ilim}
T {self-cascode top, S ratio 100 puts n1 near 4 Vt;} 380 80 0 0 0.2 0.2 {}
T {small, since its gate charge slows x after preset} 380 95 0 0 0.2 0.2 {}
T {input bottom, long and narrow so x stays} 380 220 0 0 0.2 0.2 {}
T {above 4 Vt at ff 70C} 380 235 0 0 0.2 0.2 {}
T {limiter twin, keeps the M1 and M3 sources equal} 380 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=M3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=M6 l=32u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 60 760 60 {lab=x}
N 760 60 760 300 {lab=x}
N 760 300 820 300 {lab=x}
N 760 160 820 160 {lab=x}
N 860 190 860 270 {lab=n2}
N 860 330 860 410 {lab=s2}
N 240 500 740 500 {lab=ilim}
N 740 500 740 440 {lab=ilim}
N 740 440 820 440 {lab=ilim}
N 860 130 860 0 {lab=out}
N 860 0 1100 0 {lab=out}
T {output cascode, copy of M2} 880 80 0 0 0.2 0.2 {}
T {output bottom, copy of M1} 880 220 0 0 0.2 0.2 {}
T {series limiter in moderate inversion; the long} 880 360 0 0 0.2 0.2 {}
T {channel holds the limit against DIBL, and its} 880 375 0 0 0.2 0.2 {}
T {area sets the mirror's matching} 880 390 0 0 0.2 0.2 {}
N 120 470 120 560 {lab=vss}
N 360 470 360 560 {lab=vss}
N 860 470 860 560 {lab=vss}
N 0 560 860 560 {lab=vss}
N 120 440 200 440 {lab=vss}
C {lab_pin.sym} 200 440 0 1 {name=l1 lab=vss}
N 360 160 440 160 {lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l2 lab=vss}
N 360 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l3 lab=vss}
N 360 440 440 440 {lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l4 lab=vss}
N 860 160 940 160 {lab=vss}
C {lab_pin.sym} 940 160 0 1 {name=l5 lab=vss}
N 860 300 940 300 {lab=vss}
C {lab_pin.sym} 940 300 0 1 {name=l6 lab=vss}
N 860 440 940 440 {lab=vss}
C {lab_pin.sym} 940 440 0 1 {name=l7 lab=vss}
T {Typed out by xschem/generate/front_end.py. Edit the script, then run make schematics.} -100 -260 0 0 0.3 0.3 {}
