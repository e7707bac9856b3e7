v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock pair} -20 -260 0 0 0.2 0.2 {}
T {master, open while clk is low} 380 -260 0 0 0.2 0.2 {}
T {slave, open while clk is high} 1180 -260 0 0 0.2 0.2 {}
T {every device at minimum width (nmos 0.15u, pmos 0.3u):
the clock nets dominate vddd power, and a 62.5 ns period
leaves ample margin for the slow edges} 580 200 0 0 0.2 0.2 {}
T {gated feedback, so the loops never fight a write} 980 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=vddd}
C {lab_pin.sym} 20 -70 0 1 {name=p2 lab=ckn}
C {lab_pin.sym} 20 -100 0 1 {name=p3 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=p4 lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=ckn}
C {lab_pin.sym} 20 130 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=p8 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p9 lab=vddd}
C {lab_pin.sym} 220 -70 0 1 {name=p10 lab=ckp}
C {lab_pin.sym} 220 -100 0 1 {name=p11 lab=vddd}
C {lab_pin.sym} 180 -100 0 0 {name=p12 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p13 lab=ckp}
C {lab_pin.sym} 220 130 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=p16 lab=ckn}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p17 lab=d}
C {lab_pin.sym} 420 -70 0 1 {name=p18 lab=m}
C {lab_pin.sym} 420 -100 0 1 {name=p19 lab=vddd}
C {lab_pin.sym} 380 -100 0 0 {name=p20 lab=ckp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p21 lab=d}
C {lab_pin.sym} 420 130 0 1 {name=p22 lab=m}
C {lab_pin.sym} 420 100 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=p24 lab=ckn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=p25 lab=vddd}
C {lab_pin.sym} 620 -70 0 1 {name=p26 lab=mb}
C {lab_pin.sym} 620 -100 0 1 {name=p27 lab=vddd}
C {lab_pin.sym} 580 -100 0 0 {name=p28 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p29 lab=mb}
C {lab_pin.sym} 620 130 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=p32 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=p33 lab=vddd}
C {lab_pin.sym} 820 -70 0 1 {name=p34 lab=mf}
C {lab_pin.sym} 820 -100 0 1 {name=p35 lab=vddd}
C {lab_pin.sym} 780 -100 0 0 {name=p36 lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p37 lab=mf}
C {lab_pin.sym} 820 130 0 1 {name=p38 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=p40 lab=mb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=p41 lab=mf}
C {lab_pin.sym} 1020 -70 0 1 {name=p42 lab=m}
C {lab_pin.sym} 1020 -100 0 1 {name=p43 lab=vddd}
C {lab_pin.sym} 980 -100 0 0 {name=p44 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p45 lab=mf}
C {lab_pin.sym} 1020 130 0 1 {name=p46 lab=m}
C {lab_pin.sym} 1020 100 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=p48 lab=ckp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=p49 lab=mb}
C {lab_pin.sym} 1220 -70 0 1 {name=p50 lab=s}
C {lab_pin.sym} 1220 -100 0 1 {name=p51 lab=vddd}
C {lab_pin.sym} 1180 -100 0 0 {name=p52 lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p53 lab=mb}
C {lab_pin.sym} 1220 130 0 1 {name=p54 lab=s}
C {lab_pin.sym} 1220 100 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=p56 lab=ckp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=p57 lab=vddd}
C {lab_pin.sym} 1420 -70 0 1 {name=p58 lab=q}
C {lab_pin.sym} 1420 -100 0 1 {name=p59 lab=vddd}
C {lab_pin.sym} 1380 -100 0 0 {name=p60 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=p61 lab=q}
C {lab_pin.sym} 1420 130 0 1 {name=p62 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=p64 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=p65 lab=vddd}
C {lab_pin.sym} 1620 -70 0 1 {name=p66 lab=sf}
C {lab_pin.sym} 1620 -100 0 1 {name=p67 lab=vddd}
C {lab_pin.sym} 1580 -100 0 0 {name=p68 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=p69 lab=sf}
C {lab_pin.sym} 1620 130 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=p72 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=p73 lab=sf}
C {lab_pin.sym} 1820 -70 0 1 {name=p74 lab=s}
C {lab_pin.sym} 1820 -100 0 1 {name=p75 lab=vddd}
C {lab_pin.sym} 1780 -100 0 0 {name=p76 lab=ckp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p77 lab=sf}
C {lab_pin.sym} 1820 130 0 1 {name=p78 lab=s}
C {lab_pin.sym} 1820 100 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=p80 lab=ckn}
C {iopin.sym} -200 -300 0 0 {name=p81 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p82 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p83 lab=d}
C {ipin.sym} -200 -240 0 0 {name=p84 lab=clk}
C {opin.sym} -200 -220 0 0 {name=p85 lab=q}
