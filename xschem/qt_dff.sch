v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/edge.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {local clock pair} 60 -60 0 0 0.2 0.2 {}
T {master, open while clk is low} 440 -60 0 0 0.2 0.2 {}
T {slave, open while clk is high} 1120 -60 0 0 0.2 0.2 {}
T {gated feedback, so the loops never fight a write} 860 580 0 0 0.2 0.2 {}
T {every device at minimum width (nmos 0.15u, pmos 0.3u): the clock nets dominate vddd power,} 0 -120 0 0 0.2 0.2 {}
T {and a 62.5 ns period leaves ample margin for the slow edges} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 320 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 3 1 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 3 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 320 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 140 3 1 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 380 3 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 3 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 3 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 320 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 3 1 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 380 3 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 210 200 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 210 320 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 390 200 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 390 320 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 520 240 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 520 280 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 770 320 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 950 200 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 950 320 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 1020 280 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1200 240 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 1200 280 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1450 200 0 1 {name=l15 lab=vddd}
C {lab_pin.sym} 1450 320 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1630 200 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 1630 320 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1700 240 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 1700 280 0 0 {name=l20 lab=vss}
N 140 200 210 200 {lab=vddd}
N 140 320 210 320 {lab=vss}
N 140 0 140 170 {lab=vddd}
N 140 350 140 540 {lab=vss}
N 100 200 100 260 {lab=clk}
N 100 260 100 320 {lab=clk}
N 140 230 140 260 {lab=ckn}
N 140 260 140 290 {lab=ckn}
N 320 200 390 200 {lab=vddd}
N 320 320 390 320 {lab=vss}
N 320 0 320 170 {lab=vddd}
N 320 350 320 540 {lab=vss}
N 280 200 280 260 {lab=ckn}
N 280 260 280 320 {lab=ckn}
N 320 230 320 260 {lab=ckp}
N 320 260 320 290 {lab=ckp}
N 0 260 100 260 {lab=clk}
N 140 260 230 260 {lab=ckn}
N 230 260 280 260 {lab=ckn}
N 230 100 230 260 {lab=ckn}
N 230 260 230 470 {lab=ckn}
N 320 260 410 260 {lab=ckp}
N 410 70 410 260 {lab=ckp}
N 410 260 410 500 {lab=ckp}
N 410 70 520 70 {lab=ckp}
N 520 70 1700 70 {lab=ckp}
N 230 100 1020 100 {lab=ckn}
N 1020 100 1200 100 {lab=ckn}
N 230 470 520 470 {lab=ckn}
N 520 470 1700 470 {lab=ckn}
N 410 500 1020 500 {lab=ckp}
N 1020 500 1200 500 {lab=ckp}
N 520 160 520 240 {lab=vddd}
N 520 280 520 360 {lab=vss}
N 490 160 490 260 {lab=d}
N 490 260 490 360 {lab=d}
N 550 160 550 260 {lab=m}
N 550 260 550 360 {lab=m}
N 520 70 520 120 {lab=ckp}
N 520 400 520 470 {lab=ckn}
N 0 40 470 40 {lab=d}
N 470 40 470 260 {lab=d}
N 470 260 490 260 {lab=d}
N 700 200 770 200 {lab=vddd}
N 700 320 770 320 {lab=vss}
N 700 0 700 170 {lab=vddd}
N 700 350 700 540 {lab=vss}
N 660 200 660 260 {lab=m}
N 660 260 660 320 {lab=m}
N 700 230 700 260 {lab=mb}
N 700 260 700 290 {lab=mb}
N 550 260 600 260 {lab=m}
N 600 260 660 260 {lab=m}
N 880 200 950 200 {lab=vddd}
N 880 320 950 320 {lab=vss}
N 880 0 880 170 {lab=vddd}
N 880 350 880 540 {lab=vss}
N 840 200 840 260 {lab=mb}
N 840 260 840 320 {lab=mb}
N 880 230 880 260 {lab=mf}
N 880 260 880 290 {lab=mf}
N 700 260 790 260 {lab=mb}
N 790 260 840 260 {lab=mb}
N 1020 160 1020 240 {lab=vddd}
N 1020 280 1020 360 {lab=vss}
N 990 160 990 260 {lab=mf}
N 990 260 990 360 {lab=mf}
N 1050 160 1050 260 {lab=m}
N 1050 260 1050 360 {lab=m}
N 1020 100 1020 120 {lab=ckn}
N 1020 400 1020 500 {lab=ckp}
N 880 260 990 260 {lab=mf}
N 1050 260 1080 260 {lab=m}
N 1080 260 1080 440 {lab=m}
N 600 440 1080 440 {lab=m}
N 600 260 600 440 {lab=m}
N 1200 160 1200 240 {lab=vddd}
N 1200 280 1200 360 {lab=vss}
N 1170 160 1170 260 {lab=mb}
N 1170 260 1170 360 {lab=mb}
N 1230 160 1230 260 {lab=s}
N 1230 260 1230 360 {lab=s}
N 1200 100 1200 120 {lab=ckn}
N 1200 400 1200 500 {lab=ckp}
N 790 40 790 260 {lab=mb}
N 790 40 1140 40 {lab=mb}
N 1140 40 1140 260 {lab=mb}
N 1140 260 1170 260 {lab=mb}
N 1380 200 1450 200 {lab=vddd}
N 1380 320 1450 320 {lab=vss}
N 1380 0 1380 170 {lab=vddd}
N 1380 350 1380 540 {lab=vss}
N 1340 200 1340 260 {lab=s}
N 1340 260 1340 320 {lab=s}
N 1380 230 1380 260 {lab=q}
N 1380 260 1380 290 {lab=q}
N 1230 260 1280 260 {lab=s}
N 1280 260 1340 260 {lab=s}
N 1560 200 1630 200 {lab=vddd}
N 1560 320 1630 320 {lab=vss}
N 1560 0 1560 170 {lab=vddd}
N 1560 350 1560 540 {lab=vss}
N 1520 200 1520 260 {lab=q}
N 1520 260 1520 320 {lab=q}
N 1560 230 1560 260 {lab=sf}
N 1560 260 1560 290 {lab=sf}
N 1380 260 1470 260 {lab=q}
N 1470 260 1520 260 {lab=q}
N 1700 160 1700 240 {lab=vddd}
N 1700 280 1700 360 {lab=vss}
N 1670 160 1670 260 {lab=sf}
N 1670 260 1670 360 {lab=sf}
N 1730 160 1730 260 {lab=s}
N 1730 260 1730 360 {lab=s}
N 1700 70 1700 120 {lab=ckp}
N 1700 400 1700 470 {lab=ckn}
N 1560 260 1670 260 {lab=sf}
N 1730 260 1760 260 {lab=s}
N 1760 260 1760 440 {lab=s}
N 1280 440 1760 440 {lab=s}
N 1280 260 1280 440 {lab=s}
N 1470 40 1470 260 {lab=q}
N 1470 40 1860 40 {lab=q}
N 1860 40 1860 260 {lab=q}
N 0 0 140 0 {lab=vddd}
N 140 0 320 0 {lab=vddd}
N 320 0 700 0 {lab=vddd}
N 700 0 880 0 {lab=vddd}
N 880 0 1380 0 {lab=vddd}
N 1380 0 1560 0 {lab=vddd}
N 1560 0 1780 0 {lab=vddd}
N 0 540 140 540 {lab=vss}
N 140 540 320 540 {lab=vss}
N 320 540 700 540 {lab=vss}
N 700 540 880 540 {lab=vss}
N 880 540 1380 540 {lab=vss}
N 1380 540 1560 540 {lab=vss}
N 1560 540 1780 540 {lab=vss}
C {lab_wire.sym} 1110 470 0 0 {name=w1 sig_type=std_logic lab=ckn}
C {lab_wire.sym} 1110 70 0 0 {name=w2 sig_type=std_logic lab=ckp}
C {lab_wire.sym} 840 440 0 0 {name=w3 sig_type=std_logic lab=m}
C {lab_wire.sym} 965 40 0 0 {name=w4 sig_type=std_logic lab=mb}
C {lab_wire.sym} 935 260 0 0 {name=w5 sig_type=std_logic lab=mf}
C {lab_wire.sym} 1520 440 0 0 {name=w6 sig_type=std_logic lab=s}
C {lab_wire.sym} 1615 260 0 0 {name=w7 sig_type=std_logic lab=sf}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} 0 540 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=d}
C {ipin.sym} 0 260 0 0 {name=p4 lab=clk}
C {opin.sym} 1860 260 0 1 {name=p5 lab=q}
