v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer at minimum width, it drives
only the two local clock inverters} -20 -260 0 0 0.2 0.2 {}
T {q1 samples the restorer output, q2 is q1 one clock later,
so edge is high for the clock after each change of in} 380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=vddd}
C {lab_pin.sym} 20 -70 0 1 {name=p2 lab=clkb}
C {lab_pin.sym} 20 -100 0 1 {name=p3 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=p4 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=clkb}
C {lab_pin.sym} 20 130 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=p8 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p9 lab=vddd}
C {lab_pin.sym} 220 -70 0 1 {name=p10 lab=ck}
C {lab_pin.sym} 220 -100 0 1 {name=p11 lab=vddd}
C {lab_pin.sym} 180 -100 0 0 {name=p12 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p13 lab=ck}
C {lab_pin.sym} 220 130 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=p16 lab=clkb}
C {xschem/qt_dff.sym} 500 0 0 0 {name=x1}
C {lab_pin.sym} 440 -40 0 0 {name=p17 lab=vddd}
C {lab_pin.sym} 440 -20 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=p19 lab=in}
C {lab_pin.sym} 440 20 0 0 {name=p20 lab=ck}
C {lab_pin.sym} 560 0 0 1 {name=p21 lab=q1}
C {xschem/qt_dff.sym} 800 0 0 0 {name=x2}
C {lab_pin.sym} 740 -40 0 0 {name=p22 lab=vddd}
C {lab_pin.sym} 740 -20 0 0 {name=p23 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=p24 lab=q1}
C {lab_pin.sym} 740 20 0 0 {name=p25 lab=ck}
C {lab_pin.sym} 860 0 0 1 {name=p26 lab=q2}
C {xschem/qt_xor.sym} 1100 0 0 0 {name=x3}
C {lab_pin.sym} 1040 -40 0 0 {name=p27 lab=vddd}
C {lab_pin.sym} 1040 -20 0 0 {name=p28 lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=p29 lab=q1}
C {lab_pin.sym} 1040 20 0 0 {name=p30 lab=q2}
C {lab_pin.sym} 1160 0 0 1 {name=p31 lab=edge}
C {iopin.sym} -200 -300 0 0 {name=p32 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p33 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p34 lab=in}
C {ipin.sym} -200 -240 0 0 {name=p35 lab=clk}
C {opin.sym} -200 -220 0 0 {name=p36 lab=edge}
