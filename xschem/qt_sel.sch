v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/selector.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {input from vddd, restored on vdda} 40 -60 0 0 0.2 0.2 {}
T {long channel, sets the} 440 -80 0 0 0.2 0.2 {}
T {make-before-break overlap} 440 -60 0 0 0.2 0.2 {}
T {NOR of sel and delayed sel} 800 -60 0 0 0.2 0.2 {}
T {switch to x closes at once, opens late} 1140 -60 0 0 0.2 0.2 {}
T {steering switch to x, minimum} 1380 730 0 0 0.2 0.2 {}
T {for little gate and off leakage} 1380 750 0 0 0.2 0.2 {}
T {NAND, dump switch closes} 1580 -80 0 0 0.2 0.2 {}
T {at once, opens late} 1580 -60 0 0 0.2 0.2 {}
T {steering switch to the dummy} 1980 -60 0 0 0.2 0.2 {}
T {dummy, same stack as the mirror input} 1980 730 0 0 0.2 0.2 {}
T {r channel, a copy of the s channel} 2300 -60 0 0 0.2 0.2 {}
T {preset buffer} 4540 -60 0 0 0.2 0.2 {}
T {preset gate x to vpn} 5000 730 0 0 0.2 0.2 {}
T {preset gate pb to vpp} 5240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=M5 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M7 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 170 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 260 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 260 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 490 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 260 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 490 0 0 {name=M21 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 400 0 0 {name=M22 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 260 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 260 0 0 {name=M27 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 400 0 0 {name=M28 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=M29 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 400 0 0 {name=M30 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 170 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 260 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 400 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 400 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 260 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 400 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 260 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 260 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 400 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 490 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 260 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 260 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 490 0 0 {name=M43 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 400 0 0 {name=M44 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 260 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 260 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 400 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 450 3 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 210 1 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 450 1 1 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5260 210 3 1 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 260 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 190 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 350 260 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 350 400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 570 260 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 570 400 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 730 260 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 730 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 950 170 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 950 260 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 950 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1110 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1290 260 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1290 400 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1730 260 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1890 260 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 1730 400 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1730 490 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1510 260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2130 260 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2130 490 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2130 400 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2450 260 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 2450 400 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2610 260 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2610 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2830 260 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 2830 400 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2990 260 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 2990 400 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 3210 170 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 3210 260 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 3210 400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 3370 400 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3550 260 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 3550 400 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 3990 260 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 4150 260 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 3990 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3990 490 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3770 260 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 4390 260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 4390 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 4390 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 4690 260 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 4690 400 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 4890 260 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 4890 400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 5060 350 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 5060 310 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 5260 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 5260 310 0 0 {name=l52 lab=vdda}
N 120 260 190 260 {lab=vdda}
N 120 400 190 400 {lab=vss}
N 120 0 120 230 {lab=vdda}
N 120 430 120 690 {lab=vss}
N 80 260 80 330 {lab=sel_s}
N 80 330 80 400 {lab=sel_s}
N 120 290 120 330 {lab=n_s}
N 120 330 120 370 {lab=n_s}
N 280 260 350 260 {lab=vdda}
N 280 400 350 400 {lab=vss}
N 280 0 280 230 {lab=vdda}
N 280 430 280 690 {lab=vss}
N 240 260 240 330 {lab=n_s}
N 240 330 240 400 {lab=n_s}
N 280 290 280 330 {lab=e_s}
N 280 330 280 370 {lab=e_s}
N 500 260 570 260 {lab=vdda}
N 500 400 570 400 {lab=vss}
N 500 0 500 230 {lab=vdda}
N 500 430 500 690 {lab=vss}
N 460 260 460 330 {lab=e_s}
N 460 330 460 400 {lab=e_s}
N 500 290 500 330 {lab=f_s}
N 500 330 500 370 {lab=f_s}
N 660 260 730 260 {lab=vdda}
N 660 400 730 400 {lab=vss}
N 660 0 660 230 {lab=vdda}
N 660 430 660 690 {lab=vss}
N 620 260 620 330 {lab=f_s}
N 620 330 620 400 {lab=f_s}
N 660 290 660 330 {lab=h_s}
N 660 330 660 370 {lab=h_s}
N 120 330 240 330 {lab=n_s}
N 280 330 420 330 {lab=e_s}
N 420 330 460 330 {lab=e_s}
N 500 330 620 330 {lab=f_s}
N 420 100 420 330 {lab=e_s}
N 880 170 950 170 {lab=vdda}
N 880 260 950 260 {lab=vdda}
N 880 400 950 400 {lab=vss}
N 1040 400 1110 400 {lab=vss}
N 880 0 880 140 {lab=vdda}
N 880 430 880 690 {lab=vss}
N 1040 430 1040 690 {lab=vss}
N 880 200 880 230 {lab=nor_s}
N 880 290 880 330 {lab=k_s}
N 880 330 880 370 {lab=k_s}
N 1040 330 1040 370 {lab=k_s}
N 420 100 800 100 {lab=e_s}
N 800 100 800 170 {lab=e_s}
N 800 170 840 170 {lab=e_s}
N 800 170 800 400 {lab=e_s}
N 800 400 840 400 {lab=e_s}
N 660 330 820 330 {lab=h_s}
N 820 260 820 330 {lab=h_s}
N 820 260 840 260 {lab=h_s}
N 820 330 820 450 {lab=h_s}
N 820 450 820 560 {lab=h_s}
N 820 450 1000 450 {lab=h_s}
N 1000 400 1000 450 {lab=h_s}
N 1220 260 1290 260 {lab=vdda}
N 1220 400 1290 400 {lab=vss}
N 1220 0 1220 230 {lab=vdda}
N 1220 430 1220 690 {lab=vss}
N 1180 260 1180 330 {lab=k_s}
N 1180 330 1180 400 {lab=k_s}
N 1220 290 1220 330 {lab=gx_s}
N 1220 330 1220 370 {lab=gx_s}
N 880 330 1040 330 {lab=k_s}
N 1040 330 1180 330 {lab=k_s}
N 1660 260 1730 260 {lab=vdda}
N 1820 260 1890 260 {lab=vdda}
N 1660 400 1730 400 {lab=vss}
N 1660 490 1730 490 {lab=vss}
N 1660 0 1660 230 {lab=vdda}
N 1820 0 1820 230 {lab=vdda}
N 1660 520 1660 690 {lab=vss}
N 1660 290 1660 330 {lab=gd_s}
N 1660 330 1660 370 {lab=gd_s}
N 1820 290 1820 330 {lab=gd_s}
N 1660 330 1820 330 {lab=gd_s}
N 1660 430 1660 460 {lab=nand_s}
N 800 100 1580 100 {lab=e_s}
N 1580 100 1580 260 {lab=e_s}
N 1580 260 1620 260 {lab=e_s}
N 1580 260 1580 400 {lab=e_s}
N 1580 400 1620 400 {lab=e_s}
N 820 560 1600 560 {lab=h_s}
N 1600 560 1780 560 {lab=h_s}
N 1780 260 1780 560 {lab=h_s}
N 1600 490 1600 560 {lab=h_s}
N 1600 490 1620 490 {lab=h_s}
N 1440 260 1510 260 {lab=vss}
N 1220 330 1360 330 {lab=gx_s}
N 1360 260 1360 330 {lab=gx_s}
N 1360 260 1400 260 {lab=gx_s}
N 1440 40 1440 230 {lab=is}
N 1440 290 1440 590 {lab=x}
N 2060 260 2130 260 {lab=vss}
N 1820 330 1980 330 {lab=gd_s}
N 1980 260 1980 330 {lab=gd_s}
N 1980 260 2020 260 {lab=gd_s}
N 2060 40 2060 230 {lab=is}
N 1440 40 2060 40 {lab=is}
N 2060 490 2130 490 {lab=vss}
N 2060 400 2130 400 {lab=vss}
N 2060 520 2060 690 {lab=vss}
N 2060 290 2060 330 {lab=dump_s}
N 2060 330 2060 370 {lab=dump_s}
N 2000 330 2060 330 {lab=dump_s}
N 2000 330 2000 400 {lab=dump_s}
N 2000 400 2000 490 {lab=dump_s}
N 2000 490 2020 490 {lab=dump_s}
N 2000 400 2020 400 {lab=dump_s}
N 2060 430 2060 460 {lab=dm_s}
N 2380 260 2450 260 {lab=vdda}
N 2380 400 2450 400 {lab=vss}
N 2380 0 2380 230 {lab=vdda}
N 2380 430 2380 690 {lab=vss}
N 2340 260 2340 330 {lab=sel_r}
N 2340 330 2340 400 {lab=sel_r}
N 2380 290 2380 330 {lab=n_r}
N 2380 330 2380 370 {lab=n_r}
N 2540 260 2610 260 {lab=vdda}
N 2540 400 2610 400 {lab=vss}
N 2540 0 2540 230 {lab=vdda}
N 2540 430 2540 690 {lab=vss}
N 2500 260 2500 330 {lab=n_r}
N 2500 330 2500 400 {lab=n_r}
N 2540 290 2540 330 {lab=e_r}
N 2540 330 2540 370 {lab=e_r}
N 2760 260 2830 260 {lab=vdda}
N 2760 400 2830 400 {lab=vss}
N 2760 0 2760 230 {lab=vdda}
N 2760 430 2760 690 {lab=vss}
N 2720 260 2720 330 {lab=e_r}
N 2720 330 2720 400 {lab=e_r}
N 2760 290 2760 330 {lab=f_r}
N 2760 330 2760 370 {lab=f_r}
N 2920 260 2990 260 {lab=vdda}
N 2920 400 2990 400 {lab=vss}
N 2920 0 2920 230 {lab=vdda}
N 2920 430 2920 690 {lab=vss}
N 2880 260 2880 330 {lab=f_r}
N 2880 330 2880 400 {lab=f_r}
N 2920 290 2920 330 {lab=h_r}
N 2920 330 2920 370 {lab=h_r}
N 2380 330 2500 330 {lab=n_r}
N 2540 330 2680 330 {lab=e_r}
N 2680 330 2720 330 {lab=e_r}
N 2760 330 2880 330 {lab=f_r}
N 2680 100 2680 330 {lab=e_r}
N 3140 170 3210 170 {lab=vdda}
N 3140 260 3210 260 {lab=vdda}
N 3140 400 3210 400 {lab=vss}
N 3300 400 3370 400 {lab=vss}
N 3140 0 3140 140 {lab=vdda}
N 3140 430 3140 690 {lab=vss}
N 3300 430 3300 690 {lab=vss}
N 3140 200 3140 230 {lab=nor_r}
N 3140 290 3140 330 {lab=k_r}
N 3140 330 3140 370 {lab=k_r}
N 3300 330 3300 370 {lab=k_r}
N 2680 100 3060 100 {lab=e_r}
N 3060 100 3060 170 {lab=e_r}
N 3060 170 3100 170 {lab=e_r}
N 3060 170 3060 400 {lab=e_r}
N 3060 400 3100 400 {lab=e_r}
N 2920 330 3080 330 {lab=h_r}
N 3080 260 3080 330 {lab=h_r}
N 3080 260 3100 260 {lab=h_r}
N 3080 330 3080 450 {lab=h_r}
N 3080 450 3080 560 {lab=h_r}
N 3080 450 3260 450 {lab=h_r}
N 3260 400 3260 450 {lab=h_r}
N 3480 260 3550 260 {lab=vdda}
N 3480 400 3550 400 {lab=vss}
N 3480 0 3480 230 {lab=vdda}
N 3480 430 3480 690 {lab=vss}
N 3440 260 3440 330 {lab=k_r}
N 3440 330 3440 400 {lab=k_r}
N 3480 290 3480 330 {lab=gx_r}
N 3480 330 3480 370 {lab=gx_r}
N 3140 330 3300 330 {lab=k_r}
N 3300 330 3440 330 {lab=k_r}
N 3920 260 3990 260 {lab=vdda}
N 4080 260 4150 260 {lab=vdda}
N 3920 400 3990 400 {lab=vss}
N 3920 490 3990 490 {lab=vss}
N 3920 0 3920 230 {lab=vdda}
N 4080 0 4080 230 {lab=vdda}
N 3920 520 3920 690 {lab=vss}
N 3920 290 3920 330 {lab=gd_r}
N 3920 330 3920 370 {lab=gd_r}
N 4080 290 4080 330 {lab=gd_r}
N 3920 330 4080 330 {lab=gd_r}
N 3920 430 3920 460 {lab=nand_r}
N 3060 100 3840 100 {lab=e_r}
N 3840 100 3840 260 {lab=e_r}
N 3840 260 3880 260 {lab=e_r}
N 3840 260 3840 400 {lab=e_r}
N 3840 400 3880 400 {lab=e_r}
N 3080 560 3860 560 {lab=h_r}
N 3860 560 4040 560 {lab=h_r}
N 4040 260 4040 560 {lab=h_r}
N 3860 490 3860 560 {lab=h_r}
N 3860 490 3880 490 {lab=h_r}
N 3700 260 3770 260 {lab=vss}
N 3480 330 3620 330 {lab=gx_r}
N 3620 260 3620 330 {lab=gx_r}
N 3620 260 3660 260 {lab=gx_r}
N 3700 70 3700 230 {lab=ir}
N 3700 290 3700 590 {lab=x}
N 4320 260 4390 260 {lab=vss}
N 4080 330 4240 330 {lab=gd_r}
N 4240 260 4240 330 {lab=gd_r}
N 4240 260 4280 260 {lab=gd_r}
N 4320 70 4320 230 {lab=ir}
N 3700 70 4320 70 {lab=ir}
N 4320 490 4390 490 {lab=vss}
N 4320 400 4390 400 {lab=vss}
N 4320 520 4320 690 {lab=vss}
N 4320 290 4320 330 {lab=dump_r}
N 4320 330 4320 370 {lab=dump_r}
N 4260 330 4320 330 {lab=dump_r}
N 4260 330 4260 400 {lab=dump_r}
N 4260 400 4260 490 {lab=dump_r}
N 4260 490 4280 490 {lab=dump_r}
N 4260 400 4280 400 {lab=dump_r}
N 4320 430 4320 460 {lab=dm_r}
N -100 330 80 330 {lab=sel_s}
N -100 620 2300 620 {lab=sel_r}
N 2300 330 2300 620 {lab=sel_r}
N 2300 330 2340 330 {lab=sel_r}
N -100 40 1440 40 {lab=is}
N -100 70 3700 70 {lab=ir}
N 4620 260 4690 260 {lab=vdda}
N 4620 400 4690 400 {lab=vss}
N 4620 0 4620 230 {lab=vdda}
N 4620 430 4620 690 {lab=vss}
N 4580 260 4580 330 {lab=preset}
N 4580 330 4580 400 {lab=preset}
N 4620 290 4620 330 {lab=pn}
N 4620 330 4620 370 {lab=pn}
N 4820 260 4890 260 {lab=vdda}
N 4820 400 4890 400 {lab=vss}
N 4820 0 4820 230 {lab=vdda}
N 4820 430 4820 690 {lab=vss}
N 4780 260 4780 330 {lab=pn}
N 4780 330 4780 400 {lab=pn}
N 4820 290 4820 330 {lab=pp}
N 4820 330 4820 370 {lab=pp}
N -100 650 4540 650 {lab=preset}
N 4540 330 4540 650 {lab=preset}
N 4540 330 4580 330 {lab=preset}
N 4620 330 4760 330 {lab=pn}
N 4760 330 4780 330 {lab=pn}
N 4760 100 4760 330 {lab=pn}
N 4760 100 5060 100 {lab=pn}
N 5060 100 5260 100 {lab=pn}
N 4820 330 4960 330 {lab=pp}
N 4960 330 4960 560 {lab=pp}
N 4960 560 5060 560 {lab=pp}
N 5060 560 5260 560 {lab=pp}
N 5060 350 5060 430 {lab=vss}
N 5060 230 5060 310 {lab=vdda}
N 5030 230 5030 330 {lab=x}
N 5030 330 5030 430 {lab=x}
N 5090 230 5090 330 {lab=vpn}
N 5090 330 5090 430 {lab=vpn}
N 5060 100 5060 190 {lab=pn}
N 5060 470 5060 560 {lab=pp}
N 1440 590 3700 590 {lab=x}
N 3700 590 5000 590 {lab=x}
N 5000 330 5000 590 {lab=x}
N 5000 330 5030 330 {lab=x}
N 5090 330 5120 330 {lab=vpn}
N 5120 40 5120 330 {lab=vpn}
N 5120 40 5420 40 {lab=vpn}
N 5260 350 5260 430 {lab=vss}
N 5260 230 5260 310 {lab=vdda}
N 5230 230 5230 330 {lab=vpp}
N 5230 330 5230 430 {lab=vpp}
N 5290 230 5290 330 {lab=pb}
N 5290 330 5290 430 {lab=pb}
N 5260 100 5260 190 {lab=pn}
N 5260 470 5260 560 {lab=pp}
N 5200 70 5420 70 {lab=vpp}
N 5200 70 5200 330 {lab=vpp}
N 5200 330 5230 330 {lab=vpp}
N 5290 330 5420 330 {lab=pb}
N 5000 590 5420 590 {lab=x}
N -100 0 120 0 {lab=vdda}
N 120 0 280 0 {lab=vdda}
N 280 0 500 0 {lab=vdda}
N 500 0 660 0 {lab=vdda}
N 660 0 880 0 {lab=vdda}
N 880 0 1220 0 {lab=vdda}
N 1220 0 1660 0 {lab=vdda}
N 1660 0 1820 0 {lab=vdda}
N 1820 0 2380 0 {lab=vdda}
N 2380 0 2540 0 {lab=vdda}
N 2540 0 2760 0 {lab=vdda}
N 2760 0 2920 0 {lab=vdda}
N 2920 0 3140 0 {lab=vdda}
N 3140 0 3480 0 {lab=vdda}
N 3480 0 3920 0 {lab=vdda}
N 3920 0 4080 0 {lab=vdda}
N 4080 0 4620 0 {lab=vdda}
N 4620 0 4820 0 {lab=vdda}
N -100 690 120 690 {lab=vss}
N 120 690 280 690 {lab=vss}
N 280 690 500 690 {lab=vss}
N 500 690 660 690 {lab=vss}
N 660 690 880 690 {lab=vss}
N 880 690 1040 690 {lab=vss}
N 1040 690 1220 690 {lab=vss}
N 1220 690 1660 690 {lab=vss}
N 1660 690 2060 690 {lab=vss}
N 2060 690 2380 690 {lab=vss}
N 2380 690 2540 690 {lab=vss}
N 2540 690 2760 690 {lab=vss}
N 2760 690 2920 690 {lab=vss}
N 2920 690 3140 690 {lab=vss}
N 3140 690 3300 690 {lab=vss}
N 3300 690 3480 690 {lab=vss}
N 3480 690 3920 690 {lab=vss}
N 3920 690 4320 690 {lab=vss}
N 4320 690 4620 690 {lab=vss}
N 4620 690 4820 690 {lab=vss}
C {lab_wire.sym} 4320 445 0 0 {name=w1 sig_type=std_logic lab=dm_r}
C {lab_wire.sym} 2060 445 0 0 {name=w2 sig_type=std_logic lab=dm_s}
C {lab_wire.sym} 4260 445 0 0 {name=w3 sig_type=std_logic lab=dump_r}
C {lab_wire.sym} 2000 445 0 0 {name=w4 sig_type=std_logic lab=dump_s}
C {lab_wire.sym} 3450 100 0 0 {name=w5 sig_type=std_logic lab=e_r}
C {lab_wire.sym} 1190 100 0 0 {name=w6 sig_type=std_logic lab=e_s}
C {lab_wire.sym} 2820 330 0 0 {name=w7 sig_type=std_logic lab=f_r}
C {lab_wire.sym} 560 330 0 0 {name=w8 sig_type=std_logic lab=f_s}
C {lab_wire.sym} 4000 330 0 0 {name=w9 sig_type=std_logic lab=gd_r}
C {lab_wire.sym} 1740 330 0 0 {name=w10 sig_type=std_logic lab=gd_s}
C {lab_wire.sym} 3550 330 0 0 {name=w11 sig_type=std_logic lab=gx_r}
C {lab_wire.sym} 1290 330 0 0 {name=w12 sig_type=std_logic lab=gx_s}
C {lab_wire.sym} 3470 560 0 0 {name=w13 sig_type=std_logic lab=h_r}
C {lab_wire.sym} 1210 560 0 0 {name=w14 sig_type=std_logic lab=h_s}
C {lab_wire.sym} 3220 330 0 0 {name=w15 sig_type=std_logic lab=k_r}
C {lab_wire.sym} 960 330 0 0 {name=w16 sig_type=std_logic lab=k_s}
C {lab_wire.sym} 2440 330 0 0 {name=w17 sig_type=std_logic lab=n_r}
C {lab_wire.sym} 180 330 0 0 {name=w18 sig_type=std_logic lab=n_s}
C {lab_wire.sym} 3920 445 0 0 {name=w19 sig_type=std_logic lab=nand_r}
C {lab_wire.sym} 1660 445 0 0 {name=w20 sig_type=std_logic lab=nand_s}
C {lab_wire.sym} 3140 215 0 0 {name=w21 sig_type=std_logic lab=nor_r}
C {lab_wire.sym} 880 215 0 0 {name=w22 sig_type=std_logic lab=nor_s}
C {lab_wire.sym} 4910 100 0 0 {name=w23 sig_type=std_logic lab=pn}
C {lab_wire.sym} 4960 445 0 0 {name=w24 sig_type=std_logic lab=pp}
C {iopin.sym} -100 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -100 690 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 40 0 0 {name=p3 lab=is}
C {iopin.sym} -100 70 0 0 {name=p4 lab=ir}
C {iopin.sym} 5420 590 0 1 {name=p5 lab=x}
C {iopin.sym} 5420 330 0 1 {name=p6 lab=pb}
C {iopin.sym} 5420 40 0 1 {name=p7 lab=vpn}
C {iopin.sym} 5420 70 0 1 {name=p8 lab=vpp}
C {ipin.sym} -100 330 0 0 {name=p9 lab=sel_s}
C {ipin.sym} -100 620 0 0 {name=p10 lab=sel_r}
C {ipin.sym} -100 650 0 0 {name=p11 lab=preset}
