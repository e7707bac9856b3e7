v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {local clock pair} 60 -60 0 0 0.2 0.2 {}
T {master, open while clk is low} 560 -60 0 0 0.2 0.2 {}
T {slave, open while clk is high} 1300 -60 0 0 0.2 0.2 {}
T {gated feedback, so the loops never fight a write} 1080 580 0 0 0.2 0.2 {}
T {every device at minimum width (nmos 0.15u, pmos 0.3u): the clock nets dominate vddd power,} 0 -120 0 0 0.2 0.2 {}
T {and a 62.5 ns period leaves ample margin for the slow edges} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 320 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 3 1 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 3 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 320 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 140 3 1 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 380 3 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 140 3 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 380 3 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 140 3 1 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 380 3 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 200 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 210 320 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 450 200 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 450 320 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 620 280 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 870 200 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 870 320 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1110 200 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 1110 320 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1180 240 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 1180 280 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1380 240 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 1380 280 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1630 200 0 1 {name=l15 lab=vddd}
C {lab_pin.sym} 1630 320 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1870 200 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 1870 320 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1940 240 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 1940 280 0 0 {name=l20 lab=vss}
N 140 200 210 200 {lab=vddd}
N 140 320 210 320 {lab=vss}
N 140 0 140 170 {lab=vddd}
N 140 350 140 540 {lab=vss}
N 100 200 100 260 {lab=clk}
N 100 260 100 320 {lab=clk}
N 140 230 140 260 {lab=ckn}
N 140 260 140 290 {lab=ckn}
N 380 200 450 200 {lab=vddd}
N 380 320 450 320 {lab=vss}
N 380 0 380 170 {lab=vddd}
N 380 350 380 540 {lab=vss}
N 340 200 340 260 {lab=ckn}
N 340 260 340 320 {lab=ckn}
N 380 230 380 260 {lab=ckp}
N 380 260 380 290 {lab=ckp}
N 0 260 100 260 {lab=clk}
N 140 260 270 260 {lab=ckn}
N 270 260 340 260 {lab=ckn}
N 270 100 270 260 {lab=ckn}
N 270 260 270 470 {lab=ckn}
N 380 260 510 260 {lab=ckp}
N 510 70 510 260 {lab=ckp}
N 510 260 510 500 {lab=ckp}
N 510 70 620 70 {lab=ckp}
N 620 70 1940 70 {lab=ckp}
N 270 100 1180 100 {lab=ckn}
N 1180 100 1380 100 {lab=ckn}
N 270 470 620 470 {lab=ckn}
N 620 470 1940 470 {lab=ckn}
N 510 500 1180 500 {lab=ckp}
N 1180 500 1380 500 {lab=ckp}
N 620 160 620 240 {lab=vddd}
N 620 280 620 360 {lab=vss}
N 590 160 590 260 {lab=d}
N 590 260 590 360 {lab=d}
N 650 160 650 260 {lab=m}
N 650 260 650 360 {lab=m}
N 620 70 620 120 {lab=ckp}
N 620 400 620 470 {lab=ckn}
N 0 40 570 40 {lab=d}
N 570 40 570 260 {lab=d}
N 570 260 590 260 {lab=d}
N 800 200 870 200 {lab=vddd}
N 800 320 870 320 {lab=vss}
N 800 0 800 170 {lab=vddd}
N 800 350 800 540 {lab=vss}
N 760 200 760 260 {lab=m}
N 760 260 760 320 {lab=m}
N 800 230 800 260 {lab=mb}
N 800 260 800 290 {lab=mb}
N 650 260 700 260 {lab=m}
N 700 260 760 260 {lab=m}
N 1040 200 1110 200 {lab=vddd}
N 1040 320 1110 320 {lab=vss}
N 1040 0 1040 170 {lab=vddd}
N 1040 350 1040 540 {lab=vss}
N 1000 200 1000 260 {lab=mb}
N 1000 260 1000 320 {lab=mb}
N 1040 230 1040 260 {lab=mf}
N 1040 260 1040 290 {lab=mf}
N 800 260 930 260 {lab=mb}
N 930 260 1000 260 {lab=mb}
N 1180 160 1180 240 {lab=vddd}
N 1180 280 1180 360 {lab=vss}
N 1150 160 1150 260 {lab=mf}
N 1150 260 1150 360 {lab=mf}
N 1210 160 1210 260 {lab=m}
N 1210 260 1210 360 {lab=m}
N 1180 100 1180 120 {lab=ckn}
N 1180 400 1180 500 {lab=ckp}
N 1040 260 1150 260 {lab=mf}
N 1210 260 1240 260 {lab=m}
N 1240 260 1240 440 {lab=m}
N 700 440 1240 440 {lab=m}
N 700 260 700 440 {lab=m}
N 1380 160 1380 240 {lab=vddd}
N 1380 280 1380 360 {lab=vss}
N 1350 160 1350 260 {lab=mb}
N 1350 260 1350 360 {lab=mb}
N 1410 160 1410 260 {lab=s}
N 1410 260 1410 360 {lab=s}
N 1380 100 1380 120 {lab=ckn}
N 1380 400 1380 500 {lab=ckp}
N 930 40 930 260 {lab=mb}
N 930 40 1320 40 {lab=mb}
N 1320 40 1320 260 {lab=mb}
N 1320 260 1350 260 {lab=mb}
N 1560 200 1630 200 {lab=vddd}
N 1560 320 1630 320 {lab=vss}
N 1560 0 1560 170 {lab=vddd}
N 1560 350 1560 540 {lab=vss}
N 1520 200 1520 260 {lab=s}
N 1520 260 1520 320 {lab=s}
N 1560 230 1560 260 {lab=q}
N 1560 260 1560 290 {lab=q}
N 1410 260 1460 260 {lab=s}
N 1460 260 1520 260 {lab=s}
N 1800 200 1870 200 {lab=vddd}
N 1800 320 1870 320 {lab=vss}
N 1800 0 1800 170 {lab=vddd}
N 1800 350 1800 540 {lab=vss}
N 1760 200 1760 260 {lab=q}
N 1760 260 1760 320 {lab=q}
N 1800 230 1800 260 {lab=sf}
N 1800 260 1800 290 {lab=sf}
N 1560 260 1690 260 {lab=q}
N 1690 260 1760 260 {lab=q}
N 1940 160 1940 240 {lab=vddd}
N 1940 280 1940 360 {lab=vss}
N 1910 160 1910 260 {lab=sf}
N 1910 260 1910 360 {lab=sf}
N 1970 160 1970 260 {lab=s}
N 1970 260 1970 360 {lab=s}
N 1940 70 1940 120 {lab=ckp}
N 1940 400 1940 470 {lab=ckn}
N 1800 260 1910 260 {lab=sf}
N 1970 260 2000 260 {lab=s}
N 2000 260 2000 440 {lab=s}
N 1460 440 2000 440 {lab=s}
N 1460 260 1460 440 {lab=s}
N 1690 40 1690 260 {lab=q}
N 1690 40 2100 40 {lab=q}
N 2100 40 2100 260 {lab=q}
N 0 0 140 0 {lab=vddd}
N 140 0 380 0 {lab=vddd}
N 380 0 800 0 {lab=vddd}
N 800 0 1040 0 {lab=vddd}
N 1040 0 1560 0 {lab=vddd}
N 1560 0 1800 0 {lab=vddd}
N 1800 0 2020 0 {lab=vddd}
N 0 540 140 540 {lab=vss}
N 140 540 380 540 {lab=vss}
N 380 540 800 540 {lab=vss}
N 800 540 1040 540 {lab=vss}
N 1040 540 1560 540 {lab=vss}
N 1560 540 1800 540 {lab=vss}
N 1800 540 2020 540 {lab=vss}
C {lab_wire.sym} 1280 470 0 0 {name=w1 sig_type=std_logic lab=ckn}
C {lab_wire.sym} 1280 70 0 0 {name=w2 sig_type=std_logic lab=ckp}
C {lab_wire.sym} 970 440 0 0 {name=w3 sig_type=std_logic lab=m}
C {lab_wire.sym} 1125 40 0 0 {name=w4 sig_type=std_logic lab=mb}
C {lab_wire.sym} 1095 260 0 0 {name=w5 sig_type=std_logic lab=mf}
C {lab_wire.sym} 1730 440 0 0 {name=w6 sig_type=std_logic lab=s}
C {lab_wire.sym} 1855 260 0 0 {name=w7 sig_type=std_logic lab=sf}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 540 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=d}
C {ipin.sym} 0 260 0 0 {name=p4 lab=clk}
C {opin.sym} 2100 260 0 1 {name=p5 lab=q}
