v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {clock buffer at minimum width,} 60 -80 0 0 0.2 0.2 {}
T {it drives only the two local clock inverters} 60 -60 0 0 0.2 0.2 {}
T {q1 samples the restorer output, q2 is q1 one clock later,} 560 -80 0 0 0.2 0.2 {}
T {so edge is high for the clock after each change of in} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {xschem/qt_dff.sym} 600 180 0 0 {name=x1}
C {xschem/qt_dff.sym} 900 180 0 0 {name=x2}
C {xschem/qt_xor.sym} 1200 180 0 0 {name=x3}
C {lab_pin.sym} 210 120 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 210 240 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 390 120 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 390 240 0 1 {name=l4 lab=vss}
N 140 120 210 120 {lab=vddd}
N 140 240 210 240 {lab=vss}
N 140 0 140 90 {lab=vddd}
N 140 270 140 360 {lab=vss}
N 100 120 100 180 {lab=clk}
N 100 180 100 240 {lab=clk}
N 140 150 140 180 {lab=clkb}
N 140 180 140 210 {lab=clkb}
N 320 120 390 120 {lab=vddd}
N 320 240 390 240 {lab=vss}
N 320 0 320 90 {lab=vddd}
N 320 270 320 360 {lab=vss}
N 280 120 280 180 {lab=clkb}
N 280 180 280 240 {lab=clkb}
N 320 150 320 180 {lab=ck}
N 320 180 320 210 {lab=ck}
N 0 180 100 180 {lab=clk}
N 140 180 280 180 {lab=clkb}
N 320 180 400 180 {lab=ck}
N 400 180 400 300 {lab=ck}
N 400 300 480 300 {lab=ck}
N 480 300 780 300 {lab=ck}
N 520 140 540 140 {lab=vddd}
N 520 0 520 140 {lab=vddd}
N 500 160 540 160 {lab=vss}
N 500 160 500 360 {lab=vss}
N 820 140 840 140 {lab=vddd}
N 820 0 820 140 {lab=vddd}
N 800 160 840 160 {lab=vss}
N 800 160 800 360 {lab=vss}
N 1120 140 1140 140 {lab=vddd}
N 1120 0 1120 140 {lab=vddd}
N 1100 160 1140 160 {lab=vss}
N 1100 160 1100 360 {lab=vss}
N 0 40 460 40 {lab=in}
N 460 40 460 180 {lab=in}
N 460 180 540 180 {lab=in}
N 480 200 480 300 {lab=ck}
N 480 200 540 200 {lab=ck}
N 780 200 780 300 {lab=ck}
N 780 200 840 200 {lab=ck}
N 660 180 720 180 {lab=q1}
N 720 180 840 180 {lab=q1}
N 720 40 720 180 {lab=q1}
N 720 40 1110 40 {lab=q1}
N 1110 40 1110 180 {lab=q1}
N 1110 180 1140 180 {lab=q1}
N 960 180 1000 180 {lab=q2}
N 1000 180 1000 200 {lab=q2}
N 1000 200 1140 200 {lab=q2}
N 1260 180 1340 180 {lab=edge}
N 0 0 140 0 {lab=vddd}
N 140 0 320 0 {lab=vddd}
N 320 0 520 0 {lab=vddd}
N 520 0 820 0 {lab=vddd}
N 820 0 1120 0 {lab=vddd}
N 0 360 140 360 {lab=vss}
N 140 360 320 360 {lab=vss}
N 320 360 500 360 {lab=vss}
N 500 360 800 360 {lab=vss}
N 800 360 1100 360 {lab=vss}
C {lab_wire.sym} 630 300 0 0 {name=w1 sig_type=std_logic lab=ck}
C {lab_wire.sym} 210 180 0 0 {name=w2 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 915 40 0 0 {name=w3 sig_type=std_logic lab=q1}
C {lab_wire.sym} 1070 200 0 0 {name=w4 sig_type=std_logic lab=q2}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=in}
C {ipin.sym} 0 180 0 0 {name=p4 lab=clk}
C {opin.sym} 1340 180 0 1 {name=p5 lab=edge}
