v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/schmitt.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=vddd}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=isch}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=in}
C {opin.sym} -200 -280 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=isch}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=isch}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdda}
T {bias diode, 50 nA from isch} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=ns}
C {lab_pin.sym} 280 200 0 0 {name=l12 lab=isch}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 320 200 0 1 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 280 400 0 0 {name=l16 lab=ns}
C {lab_pin.sym} 320 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l18 lab=vss}
T {footer bias diode} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l19 lab=hp}
C {lab_pin.sym} 280 600 0 0 {name=l20 lab=isch}
C {lab_pin.sym} 320 570 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 320 600 0 1 {name=l22 lab=vdda}
T {header, about 100 nA} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l23 lab=y}
C {lab_pin.sym} 280 800 0 0 {name=l24 lab=in}
C {lab_pin.sym} 320 770 0 1 {name=l25 lab=hp}
C {lab_pin.sym} 320 800 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l27 lab=y}
C {lab_pin.sym} 280 1000 0 0 {name=l28 lab=in}
C {lab_pin.sym} 320 1030 0 1 {name=l29 lab=fn}
C {lab_pin.sym} 320 1000 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l31 lab=fn}
C {lab_pin.sym} 280 1200 0 0 {name=l32 lab=ns}
C {lab_pin.sym} 320 1230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l34 lab=vss}
T {footer, about 100 nA} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l35 lab=w}
C {lab_pin.sym} 280 1400 0 0 {name=l36 lab=y}
C {lab_pin.sym} 320 1370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 320 1400 0 1 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l39 lab=w}
C {lab_pin.sym} 540 0 0 0 {name=l40 lab=y}
C {lab_pin.sym} 580 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M10 l=4u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l43 lab=kp}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=isch}
C {lab_pin.sym} 580 170 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 580 200 0 1 {name=l46 lab=vdda}
T {keeper limited to about 40 % of the input stage} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l47 lab=y}
C {lab_pin.sym} 540 400 0 0 {name=l48 lab=w}
C {lab_pin.sym} 580 370 0 1 {name=l49 lab=kp}
C {lab_pin.sym} 580 400 0 1 {name=l50 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l51 lab=y}
C {lab_pin.sym} 540 600 0 0 {name=l52 lab=w}
C {lab_pin.sym} 580 630 0 1 {name=l53 lab=kn}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=M13 l=4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l55 lab=kn}
C {lab_pin.sym} 540 800 0 0 {name=l56 lab=ns}
C {lab_pin.sym} 580 830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l59 lab=z}
C {lab_pin.sym} 540 1000 0 0 {name=l60 lab=w}
C {lab_pin.sym} 580 970 0 1 {name=l61 lab=vddd}
C {lab_pin.sym} 580 1000 0 1 {name=l62 lab=vddd}
T {long, since w may sit 0.24 V under vddd} 600 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l63 lab=z}
C {lab_pin.sym} 540 1200 0 0 {name=l64 lab=w}
C {lab_pin.sym} 580 1230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 580 1200 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1430 0 1 {name=l67 lab=out}
C {lab_pin.sym} 540 1400 0 0 {name=l68 lab=z}
C {lab_pin.sym} 580 1370 0 1 {name=l69 lab=vddd}
C {lab_pin.sym} 580 1400 0 1 {name=l70 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l71 lab=out}
C {lab_pin.sym} 800 0 0 0 {name=l72 lab=z}
C {lab_pin.sym} 840 30 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l74 lab=vss}
