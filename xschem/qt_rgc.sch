v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 560 0 1 {name=p_vss lab=vss}
C {ipin.sym} 260 300 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} 1200 280 0 0 {name=p_in lab=in}
C {iopin.sym} 1200 440 0 0 {name=p_out lab=out}
C {iopin.sym} 480 460 0 1 {name=p_tail lab=tail}
C {iopin.sym} 700 200 0 0 {name=p_comp lab=comp}
C {iopin.sym} 920 440 0 0 {name=p_gate lab=gate}
C {iopin.sym} 0 220 0 1 {name=p_lev lab=lev}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=M7 l=80u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 80 0 0 {name=M3 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 80 0 0 {name=M4 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 360 110 360 150 {lab=d1}
N 140 150 560 150 {lab=d1}
N 80 80 60 80 {lab=d1}
N 60 80 60 150 {lab=d1}
N 60 150 140 150 {lab=d1}
N 320 80 300 80 {lab=d1}
N 300 80 300 150 {lab=d1}
N 580 80 560 80 {lab=d1}
N 560 80 560 150 {lab=d1}
T {level branch, 1/20 of a load} 150 175 0 0 0.2 0.2 {}
T {load mirror, long for output resistance} 380 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M5 l=32u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 150 360 270 {lab=d1}
N 620 110 620 270 {lab=comp}
N 120 110 120 220 {lab=lev}
N 120 220 80 220 {lab=lev}
N 80 220 80 270 {lab=lev}
N 80 220 20 220 {lab=lev}
N 20 220 20 300 {lab=lev}
N 20 300 40 300 {lab=lev}
N 80 330 80 380 {lab=tail}
N 80 380 620 380 {lab=tail}
N 360 330 360 380 {lab=tail}
N 620 330 620 380 {lab=tail}
N 480 380 480 460 {lab=tail}
N 260 300 320 300 {lab=vcm}
N 580 300 540 300 {lab=in}
C {lab_pin.sym} 540 300 0 0 {name=l1 lab=in}
N 80 220 0 220 {lab=lev}
T {input pair in weak inversion, 230 nA each in the} 660 520 0 0 0.2 0.2 {}
T {sensor loop for its noise, 64 um2 each for offset} 660 535 0 0 0.2 0.2 {}
T {level diode, sets the output rest near the level} 100 340 0 0 0.2 0.2 {}
T {the follower needs over the current range} 100 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=M6 l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 240 820 240 {lab=comp}
N 700 240 700 200 {lab=comp}
N 860 210 860 0 {lab=vdda}
N 860 270 860 360 {lab=gate}
N 860 360 1040 360 {lab=gate}
N 920 360 920 440 {lab=gate}
N 1080 330 1080 280 {lab=in}
N 1080 280 1200 280 {lab=in}
N 1080 390 1080 440 {lab=out}
N 1080 440 1200 440 {lab=out}
T {source follower, puts the output} 880 190 0 0 0.2 0.2 {}
T {a Vgs above the cascode gate} 880 205 0 0 0.2 0.2 {}
T {cascode, own well at in,} 1100 465 0 0 0.2 0.2 {}
T {gate above 0.25 V at ss -20C} 1100 480 0 0 0.2 0.2 {}
N 0 0 860 0 {lab=vdda}
N 120 50 120 0 {lab=vdda}
N 360 50 360 0 {lab=vdda}
N 620 50 620 0 {lab=vdda}
N 0 560 60 560 {lab=vss}
C {lab_pin.sym} 60 560 0 1 {name=l2 lab=vss}
N 360 80 440 80 {lab=vdda}
C {lab_pin.sym} 440 80 0 1 {name=l3 lab=vdda}
N 620 80 700 80 {lab=vdda}
C {lab_pin.sym} 700 80 0 1 {name=l4 lab=vdda}
N 120 80 200 80 {lab=vdda}
C {lab_pin.sym} 200 80 0 1 {name=l5 lab=vdda}
N 360 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l6 lab=vss}
N 620 300 700 300 {lab=vss}
C {lab_pin.sym} 700 300 0 1 {name=l7 lab=vss}
N 860 240 940 240 {lab=vss}
C {lab_pin.sym} 940 240 0 1 {name=l8 lab=vss}
N 80 300 140 300 {lab=vss}
C {lab_pin.sym} 140 300 0 1 {name=l9 lab=vss}
N 1080 360 1160 360 {lab=in}
C {lab_pin.sym} 1160 360 0 1 {name=l10 lab=in}
T {Typed out by xschem/generate/front_end.py. Edit the script, then run make schematics.} -100 -260 0 0 0.3 0.3 {}
