v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/bias_and_input.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=x}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=ilim}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {input bottom, long and narrow so x stays above 4 Vt at ff 70C} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=x}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=vss}
T {self-cascode top, S ratio 80 puts n1 near 4 Vt} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=x}
C {lab_pin.sym} 320 430 0 1 {name=l15 lab=s2}
C {lab_pin.sym} 320 400 0 1 {name=l16 lab=vss}
T {output bottom, copy of M1} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l17 lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l18 lab=x}
C {lab_pin.sym} 320 630 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 320 600 0 1 {name=l20 lab=vss}
T {output cascode, copy of M2} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 280 800 0 0 {name=l22 lab=ilim}
C {lab_pin.sym} 320 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l24 lab=vss}
T {limiter twin, keeps M1 and M3 sources equal} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 280 1000 0 0 {name=l26 lab=ilim}
C {lab_pin.sym} 320 1030 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l28 lab=vss}
T {series limiter, saturates near 130 nA} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l29 lab=ilim}
C {lab_pin.sym} 280 1200 0 0 {name=l30 lab=ilim}
C {lab_pin.sym} 320 1230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l32 lab=vss}
T {limiter bias diode at 130 nA} 340 1140 0 0 0.2 0.2 {}
