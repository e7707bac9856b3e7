v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {clock buffer at minimum width,} 60 -80 0 0 0.2 0.2 {}
T {it drives only the two local clock inverters} 60 -60 0 0 0.2 0.2 {}
T {q1 samples the restorer output, q2 is q1 one clock later,} 660 -80 0 0 0.2 0.2 {}
T {so edge is high for the clock after each change of in} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 240 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {xschem/qt_dff.sym} 700 180 0 0 {name=x1}
C {xschem/qt_dff.sym} 1000 180 0 0 {name=x2}
C {xschem/qt_xor.sym} 1300 180 0 0 {name=x3}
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
N 320 180 450 180 {lab=ck}
N 450 180 450 300 {lab=ck}
N 450 300 580 300 {lab=ck}
N 580 300 880 300 {lab=ck}
N 620 140 640 140 {lab=vddd}
N 620 0 620 140 {lab=vddd}
N 600 160 640 160 {lab=vss}
N 600 160 600 360 {lab=vss}
N 920 140 940 140 {lab=vddd}
N 920 0 920 140 {lab=vddd}
N 900 160 940 160 {lab=vss}
N 900 160 900 360 {lab=vss}
N 1220 140 1240 140 {lab=vddd}
N 1220 0 1220 140 {lab=vddd}
N 1200 160 1240 160 {lab=vss}
N 1200 160 1200 360 {lab=vss}
N 0 40 560 40 {lab=in}
N 560 40 560 180 {lab=in}
N 560 180 640 180 {lab=in}
N 580 200 580 300 {lab=ck}
N 580 200 640 200 {lab=ck}
N 880 200 880 300 {lab=ck}
N 880 200 940 200 {lab=ck}
N 760 180 820 180 {lab=q1}
N 820 180 940 180 {lab=q1}
N 820 40 820 180 {lab=q1}
N 820 40 1210 40 {lab=q1}
N 1210 40 1210 180 {lab=q1}
N 1210 180 1240 180 {lab=q1}
N 1060 180 1100 180 {lab=q2}
N 1100 180 1100 200 {lab=q2}
N 1100 200 1240 200 {lab=q2}
N 1360 180 1440 180 {lab=edge}
N 0 0 140 0 {lab=vddd}
N 140 0 320 0 {lab=vddd}
N 320 0 620 0 {lab=vddd}
N 620 0 920 0 {lab=vddd}
N 920 0 1220 0 {lab=vddd}
N 0 360 140 360 {lab=vss}
N 140 360 320 360 {lab=vss}
N 320 360 600 360 {lab=vss}
N 600 360 900 360 {lab=vss}
N 900 360 1200 360 {lab=vss}
C {lab_wire.sym} 730 300 0 0 {name=w1 sig_type=std_logic lab=ck}
C {lab_wire.sym} 210 180 0 0 {name=w2 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 1015 40 0 0 {name=w3 sig_type=std_logic lab=q1}
C {lab_wire.sym} 1170 200 0 0 {name=w4 sig_type=std_logic lab=q2}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 360 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=in}
C {ipin.sym} 0 180 0 0 {name=p4 lab=clk}
C {opin.sym} 1440 180 0 1 {name=p5 lab=edge}
