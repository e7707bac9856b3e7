v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/schmitt.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {isch diode, the unit of the PMOS copies} 100 -110 0 0 0.2 0.2 {}
T {one unit into ns} 330 200 0 0 0.2 0.2 {}
T {ns diode, the unit of the NMOS copies} 240 740 0 0 0.2 0.2 {}
T {header, its drain charge lifts y at once} 440 -130 0 0 0.2 0.2 {}
T {wide, so it stays on} 530 215 0 0 0.2 0.2 {}
T {narrow and long, both} 530 455 0 0 0.2 0.2 {}
T {footer, above header plus keeper at every corner} 440 780 0 0 0.2 0.2 {}
T {at the 1.08 V trips} 530 230 0 0 0.2 0.2 {}
T {trips sit on its curve} 530 470 0 0 0.2 0.2 {}
T {raises the upper trip} 660 -90 0 0 0.2 0.2 {}
T {minimum switch} 750 215 0 0 0.2 0.2 {}
T {lowers the lower trip, kept under} 660 740 0 0 0.2 0.2 {}
T {three quarters of M4, 0.74 at ss, -20 C} 660 760 0 0 0.2 0.2 {}
T {strong, so y must rise far} 840 -110 0 0 0.2 0.2 {}
T {before w falls; evens the duty} 840 -90 0 0 0.2 0.2 {}
T {w carries 11 fF} 930 455 0 0 0.2 0.2 {}
T {of wiring} 930 470 0 0 0.2 0.2 {}
T {long, since w may sit 0.24 V under vddd} 1060 -130 0 0 0.2 0.2 {}
T {drives the edge detector} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 140 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 140 0 0 {name=M4 l=4u w=9.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 280 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 140 0 0 {name=M10 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 420 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=M13 l=4u w=3.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 280 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 280 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 420 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 140 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 320 140 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 320 560 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 520 140 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 520 280 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 520 420 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 520 560 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 140 0 1 {name=l8 lab=vdda}
C {lab_pin.sym} 740 280 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 740 420 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 740 560 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 280 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 920 420 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1100 280 0 1 {name=l14 lab=vddd}
C {lab_pin.sym} 1100 420 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1260 280 0 1 {name=l16 lab=vddd}
C {lab_pin.sym} 1260 420 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l18 lab=y}
C {lab_pin.sym} 920 350 0 1 {name=l19 lab=w}
C {lab_pin.sym} 1100 350 0 1 {name=l20 lab=z}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=hp}
C {lab_pin.sym} 520 530 0 1 {name=l22 lab=fn}
C {lab_pin.sym} 740 170 0 1 {name=l23 lab=kp}
C {lab_pin.sym} 740 530 0 1 {name=l24 lab=kn}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=ns}
N 180 0 180 110 {lab=vdda}
N 180 170 180 200 {lab=isch}
N 140 200 180 200 {lab=isch}
N 140 140 140 200 {lab=isch}
N 140 60 140 140 {lab=isch}
N 320 0 320 110 {lab=vdda}
N 280 60 280 140 {lab=isch}
N 320 170 320 500 {lab=ns}
N 320 500 320 530 {lab=ns}
N 280 500 280 560 {lab=ns}
N 280 500 320 500 {lab=ns}
N 280 560 280 640 {lab=ns}
N 320 590 320 700 {lab=vss}
N 520 0 520 110 {lab=vdda}
N 480 60 480 140 {lab=isch}
N 520 170 520 250 {lab=hp}
N 520 310 520 350 {lab=y}
N 520 350 520 390 {lab=y}
N 520 450 520 530 {lab=fn}
N 480 560 480 640 {lab=ns}
N 520 590 520 700 {lab=vss}
N 480 280 480 350 {lab=in}
N 480 350 480 420 {lab=in}
N 380 350 480 350 {lab=in}
N 740 0 740 110 {lab=vdda}
N 700 60 700 140 {lab=isch}
N 740 170 740 250 {lab=kp}
N 740 310 740 350 {lab=y}
N 740 350 740 390 {lab=y}
N 740 450 740 530 {lab=kn}
N 700 560 700 640 {lab=ns}
N 740 590 740 700 {lab=vss}
N 520 350 740 350 {lab=y}
N 700 280 700 420 {lab=w}
N 920 0 920 250 {lab=vdda}
N 920 450 920 700 {lab=vss}
N 740 350 880 350 {lab=y}
N 880 280 880 350 {lab=y}
N 880 350 880 420 {lab=y}
N 920 310 920 350 {lab=w}
N 920 350 920 390 {lab=w}
N 920 350 960 350 {lab=w}
N 960 350 1060 350 {lab=w}
N 700 420 700 490 {lab=w}
N 700 490 960 490 {lab=w}
N 960 350 960 490 {lab=w}
N 1100 0 1100 250 {lab=vddd}
N 1260 0 1260 250 {lab=vddd}
N 1100 450 1100 700 {lab=vss}
N 1260 450 1260 700 {lab=vss}
N 1060 280 1060 350 {lab=w}
N 1060 350 1060 420 {lab=w}
N 1100 310 1100 350 {lab=z}
N 1100 350 1100 390 {lab=z}
N 1100 350 1220 350 {lab=z}
N 1220 280 1220 350 {lab=z}
N 1220 350 1220 420 {lab=z}
N 1260 310 1260 350 {lab=out}
N 1260 350 1260 390 {lab=out}
N 1260 350 1360 350 {lab=out}
N 0 0 180 0 {lab=vdda}
N 180 0 320 0 {lab=vdda}
N 320 0 520 0 {lab=vdda}
N 520 0 740 0 {lab=vdda}
N 740 0 920 0 {lab=vdda}
N 1100 0 1260 0 {lab=vddd}
N 1260 0 1360 0 {lab=vddd}
N 0 700 320 700 {lab=vss}
N 320 700 520 700 {lab=vss}
N 520 700 740 700 {lab=vss}
N 740 700 920 700 {lab=vss}
N 920 700 1100 700 {lab=vss}
N 1100 700 1260 700 {lab=vss}
N 0 60 140 60 {lab=isch}
N 140 60 280 60 {lab=isch}
N 280 60 480 60 {lab=isch}
N 480 60 700 60 {lab=isch}
N 280 640 480 640 {lab=ns}
N 480 640 700 640 {lab=ns}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 700 0 0 {name=p2 lab=vss}
C {iopin.sym} 1360 0 0 1 {name=p3 lab=vddd}
C {iopin.sym} 0 60 0 0 {name=p4 lab=isch}
C {ipin.sym} 380 350 0 0 {name=p5 lab=in}
C {opin.sym} 1360 350 0 1 {name=p6 lab=out}
