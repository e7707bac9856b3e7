v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/bias_and_input.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=in}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=tail}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=comp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=d1}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=vss}
T {input pair, S=1/16 keeps tail low enough at ss -20C} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l12 lab=comp}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=in}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l15 lab=vss}
T {inverting input, matches M1} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l16 lab=d1}
C {lab_pin.sym} 280 400 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 320 370 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 320 400 0 1 {name=l19 lab=vdda}
T {load diode} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=4u w=4.06u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l20 lab=comp}
C {lab_pin.sym} 280 600 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 320 570 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 320 600 0 1 {name=l23 lab=vdda}
T {1.5 % wider than M3, feeds the level diode} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l24 lab=lev}
C {lab_pin.sym} 280 800 0 0 {name=l25 lab=lev}
C {lab_pin.sym} 320 830 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 320 800 0 1 {name=l27 lab=vss}
T {level diode, output rest near tail + 0.25 V} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M6 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l28 lab=out}
C {lab_pin.sym} 280 1000 0 0 {name=l29 lab=comp}
C {lab_pin.sym} 320 970 0 1 {name=l30 lab=in}
C {lab_pin.sym} 320 1000 0 1 {name=l31 lab=in}
T {cascode, own well at in, gate above 0.25 V at ss -20C} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 1200 0 0 {name=R1 w=0.5u l=2700u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l32 lab=comp}
C {lab_pin.sym} 300 1230 0 1 {name=l33 lab=lev}
T {8 MOhm sets the DC gain near 23 dB} 340 1140 0 0 0.2 0.2 {}
