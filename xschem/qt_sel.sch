v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/selector.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {input from vddd, restored on vdda} 40 -60 0 0 0.2 0.2 {}
T {long channel, sets the} 380 -80 0 0 0.2 0.2 {}
T {make-before-break overlap} 380 -60 0 0 0.2 0.2 {}
T {NOR of sel and delayed sel} 720 -60 0 0 0.2 0.2 {}
T {switch to x closes at once, opens late} 1060 -60 0 0 0.2 0.2 {}
T {steering switch to x} 1280 730 0 0 0.2 0.2 {}
T {NAND, dump switch closes} 1480 -80 0 0 0.2 0.2 {}
T {at once, opens late} 1480 -60 0 0 0.2 0.2 {}
T {steering switch to the dummy} 1880 -60 0 0 0.2 0.2 {}
T {dummy, same stack as the mirror input} 1880 730 0 0 0.2 0.2 {}
T {preset buffer} 4340 -60 0 0 0.2 0.2 {}
T {preset gate x to vpn} 4740 730 0 0 0.2 0.2 {}
T {preset gate pb to vpp} 4980 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M5 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 260 0 0 {name=M7 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 170 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 260 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 400 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 490 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 260 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 260 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 490 0 0 {name=M21 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 400 0 0 {name=M22 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 260 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 260 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 260 0 0 {name=M27 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=M28 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 260 0 0 {name=M29 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 400 0 0 {name=M30 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 170 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 260 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 400 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 400 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 260 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 400 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 260 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 260 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 400 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 490 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 260 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 260 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 490 0 0 {name=M43 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 400 0 0 {name=M44 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 260 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 400 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 260 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 400 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 210 1 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 450 3 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 210 3 1 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 450 1 1 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 260 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 190 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 350 260 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 350 400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 510 260 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 510 400 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 670 260 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 670 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 870 170 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 870 260 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 870 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1030 400 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1210 260 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1210 400 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1630 260 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1790 260 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 1630 400 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1630 490 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1410 260 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2030 260 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2030 490 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2030 400 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2290 260 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 2290 400 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2450 260 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 2450 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2610 260 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 2610 400 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2770 260 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 2770 400 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2970 170 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 2970 260 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 2970 400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 3130 400 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3310 260 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 3310 400 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 3730 260 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 3890 260 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 3730 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3730 490 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 3510 260 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 4130 260 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 4130 490 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 4130 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 4490 260 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 4490 400 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 4650 260 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 4650 400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 4800 310 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 4800 350 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 5000 310 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 5000 350 0 0 {name=l52 lab=vss}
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
N 440 260 510 260 {lab=vdda}
N 440 400 510 400 {lab=vss}
N 440 0 440 230 {lab=vdda}
N 440 430 440 690 {lab=vss}
N 400 260 400 330 {lab=e_s}
N 400 330 400 400 {lab=e_s}
N 440 290 440 330 {lab=f_s}
N 440 330 440 370 {lab=f_s}
N 600 260 670 260 {lab=vdda}
N 600 400 670 400 {lab=vss}
N 600 0 600 230 {lab=vdda}
N 600 430 600 690 {lab=vss}
N 560 260 560 330 {lab=f_s}
N 560 330 560 400 {lab=f_s}
N 600 290 600 330 {lab=h_s}
N 600 330 600 370 {lab=h_s}
N 120 330 240 330 {lab=n_s}
N 280 330 370 330 {lab=e_s}
N 370 330 400 330 {lab=e_s}
N 440 330 560 330 {lab=f_s}
N 370 100 370 330 {lab=e_s}
N 800 170 870 170 {lab=vdda}
N 800 260 870 260 {lab=vdda}
N 800 400 870 400 {lab=vss}
N 960 400 1030 400 {lab=vss}
N 800 0 800 140 {lab=vdda}
N 800 430 800 690 {lab=vss}
N 960 430 960 690 {lab=vss}
N 800 200 800 230 {lab=nor_s}
N 800 290 800 330 {lab=k_s}
N 800 330 800 370 {lab=k_s}
N 960 330 960 370 {lab=k_s}
N 370 100 720 100 {lab=e_s}
N 720 100 720 170 {lab=e_s}
N 720 170 760 170 {lab=e_s}
N 720 170 720 400 {lab=e_s}
N 720 400 760 400 {lab=e_s}
N 600 330 740 330 {lab=h_s}
N 740 260 740 330 {lab=h_s}
N 740 260 760 260 {lab=h_s}
N 740 330 740 450 {lab=h_s}
N 740 450 740 560 {lab=h_s}
N 740 450 920 450 {lab=h_s}
N 920 400 920 450 {lab=h_s}
N 1140 260 1210 260 {lab=vdda}
N 1140 400 1210 400 {lab=vss}
N 1140 0 1140 230 {lab=vdda}
N 1140 430 1140 690 {lab=vss}
N 1100 260 1100 330 {lab=k_s}
N 1100 330 1100 400 {lab=k_s}
N 1140 290 1140 330 {lab=gx_s}
N 1140 330 1140 370 {lab=gx_s}
N 800 330 960 330 {lab=k_s}
N 960 330 1100 330 {lab=k_s}
N 1560 260 1630 260 {lab=vdda}
N 1720 260 1790 260 {lab=vdda}
N 1560 400 1630 400 {lab=vss}
N 1560 490 1630 490 {lab=vss}
N 1560 0 1560 230 {lab=vdda}
N 1720 0 1720 230 {lab=vdda}
N 1560 520 1560 690 {lab=vss}
N 1560 290 1560 330 {lab=gd_s}
N 1560 330 1560 370 {lab=gd_s}
N 1720 290 1720 330 {lab=gd_s}
N 1560 330 1720 330 {lab=gd_s}
N 1560 430 1560 460 {lab=nand_s}
N 720 100 1480 100 {lab=e_s}
N 1480 100 1480 260 {lab=e_s}
N 1480 260 1520 260 {lab=e_s}
N 1480 260 1480 400 {lab=e_s}
N 1480 400 1520 400 {lab=e_s}
N 740 560 1500 560 {lab=h_s}
N 1500 560 1680 560 {lab=h_s}
N 1680 260 1680 560 {lab=h_s}
N 1500 490 1500 560 {lab=h_s}
N 1500 490 1520 490 {lab=h_s}
N 1340 260 1410 260 {lab=vss}
N 1140 330 1260 330 {lab=gx_s}
N 1260 260 1260 330 {lab=gx_s}
N 1260 260 1300 260 {lab=gx_s}
N 1340 40 1340 230 {lab=is}
N 1340 290 1340 590 {lab=x}
N 1960 260 2030 260 {lab=vss}
N 1720 330 1880 330 {lab=gd_s}
N 1880 260 1880 330 {lab=gd_s}
N 1880 260 1920 260 {lab=gd_s}
N 1960 40 1960 230 {lab=is}
N 1340 40 1960 40 {lab=is}
N 1960 490 2030 490 {lab=vss}
N 1960 400 2030 400 {lab=vss}
N 1960 520 1960 690 {lab=vss}
N 1960 290 1960 330 {lab=dump_s}
N 1960 330 1960 370 {lab=dump_s}
N 1900 330 1960 330 {lab=dump_s}
N 1900 330 1900 400 {lab=dump_s}
N 1900 400 1900 490 {lab=dump_s}
N 1900 490 1920 490 {lab=dump_s}
N 1900 400 1920 400 {lab=dump_s}
N 1960 430 1960 460 {lab=dm_s}
N 2220 260 2290 260 {lab=vdda}
N 2220 400 2290 400 {lab=vss}
N 2220 0 2220 230 {lab=vdda}
N 2220 430 2220 690 {lab=vss}
N 2180 260 2180 330 {lab=sel_r}
N 2180 330 2180 400 {lab=sel_r}
N 2220 290 2220 330 {lab=n_r}
N 2220 330 2220 370 {lab=n_r}
N 2380 260 2450 260 {lab=vdda}
N 2380 400 2450 400 {lab=vss}
N 2380 0 2380 230 {lab=vdda}
N 2380 430 2380 690 {lab=vss}
N 2340 260 2340 330 {lab=n_r}
N 2340 330 2340 400 {lab=n_r}
N 2380 290 2380 330 {lab=e_r}
N 2380 330 2380 370 {lab=e_r}
N 2540 260 2610 260 {lab=vdda}
N 2540 400 2610 400 {lab=vss}
N 2540 0 2540 230 {lab=vdda}
N 2540 430 2540 690 {lab=vss}
N 2500 260 2500 330 {lab=e_r}
N 2500 330 2500 400 {lab=e_r}
N 2540 290 2540 330 {lab=f_r}
N 2540 330 2540 370 {lab=f_r}
N 2700 260 2770 260 {lab=vdda}
N 2700 400 2770 400 {lab=vss}
N 2700 0 2700 230 {lab=vdda}
N 2700 430 2700 690 {lab=vss}
N 2660 260 2660 330 {lab=f_r}
N 2660 330 2660 400 {lab=f_r}
N 2700 290 2700 330 {lab=h_r}
N 2700 330 2700 370 {lab=h_r}
N 2220 330 2340 330 {lab=n_r}
N 2380 330 2470 330 {lab=e_r}
N 2470 330 2500 330 {lab=e_r}
N 2540 330 2660 330 {lab=f_r}
N 2470 100 2470 330 {lab=e_r}
N 2900 170 2970 170 {lab=vdda}
N 2900 260 2970 260 {lab=vdda}
N 2900 400 2970 400 {lab=vss}
N 3060 400 3130 400 {lab=vss}
N 2900 0 2900 140 {lab=vdda}
N 2900 430 2900 690 {lab=vss}
N 3060 430 3060 690 {lab=vss}
N 2900 200 2900 230 {lab=nor_r}
N 2900 290 2900 330 {lab=k_r}
N 2900 330 2900 370 {lab=k_r}
N 3060 330 3060 370 {lab=k_r}
N 2470 100 2820 100 {lab=e_r}
N 2820 100 2820 170 {lab=e_r}
N 2820 170 2860 170 {lab=e_r}
N 2820 170 2820 400 {lab=e_r}
N 2820 400 2860 400 {lab=e_r}
N 2700 330 2840 330 {lab=h_r}
N 2840 260 2840 330 {lab=h_r}
N 2840 260 2860 260 {lab=h_r}
N 2840 330 2840 450 {lab=h_r}
N 2840 450 2840 560 {lab=h_r}
N 2840 450 3020 450 {lab=h_r}
N 3020 400 3020 450 {lab=h_r}
N 3240 260 3310 260 {lab=vdda}
N 3240 400 3310 400 {lab=vss}
N 3240 0 3240 230 {lab=vdda}
N 3240 430 3240 690 {lab=vss}
N 3200 260 3200 330 {lab=k_r}
N 3200 330 3200 400 {lab=k_r}
N 3240 290 3240 330 {lab=gx_r}
N 3240 330 3240 370 {lab=gx_r}
N 2900 330 3060 330 {lab=k_r}
N 3060 330 3200 330 {lab=k_r}
N 3660 260 3730 260 {lab=vdda}
N 3820 260 3890 260 {lab=vdda}
N 3660 400 3730 400 {lab=vss}
N 3660 490 3730 490 {lab=vss}
N 3660 0 3660 230 {lab=vdda}
N 3820 0 3820 230 {lab=vdda}
N 3660 520 3660 690 {lab=vss}
N 3660 290 3660 330 {lab=gd_r}
N 3660 330 3660 370 {lab=gd_r}
N 3820 290 3820 330 {lab=gd_r}
N 3660 330 3820 330 {lab=gd_r}
N 3660 430 3660 460 {lab=nand_r}
N 2820 100 3580 100 {lab=e_r}
N 3580 100 3580 260 {lab=e_r}
N 3580 260 3620 260 {lab=e_r}
N 3580 260 3580 400 {lab=e_r}
N 3580 400 3620 400 {lab=e_r}
N 2840 560 3600 560 {lab=h_r}
N 3600 560 3780 560 {lab=h_r}
N 3780 260 3780 560 {lab=h_r}
N 3600 490 3600 560 {lab=h_r}
N 3600 490 3620 490 {lab=h_r}
N 3440 260 3510 260 {lab=vss}
N 3240 330 3360 330 {lab=gx_r}
N 3360 260 3360 330 {lab=gx_r}
N 3360 260 3400 260 {lab=gx_r}
N 3440 70 3440 230 {lab=ir}
N 3440 290 3440 590 {lab=x}
N 4060 260 4130 260 {lab=vss}
N 3820 330 3980 330 {lab=gd_r}
N 3980 260 3980 330 {lab=gd_r}
N 3980 260 4020 260 {lab=gd_r}
N 4060 70 4060 230 {lab=ir}
N 3440 70 4060 70 {lab=ir}
N 4060 490 4130 490 {lab=vss}
N 4060 400 4130 400 {lab=vss}
N 4060 520 4060 690 {lab=vss}
N 4060 290 4060 330 {lab=dump_r}
N 4060 330 4060 370 {lab=dump_r}
N 4000 330 4060 330 {lab=dump_r}
N 4000 330 4000 400 {lab=dump_r}
N 4000 400 4000 490 {lab=dump_r}
N 4000 490 4020 490 {lab=dump_r}
N 4000 400 4020 400 {lab=dump_r}
N 4060 430 4060 460 {lab=dm_r}
N -100 330 80 330 {lab=sel_s}
N -100 620 2140 620 {lab=sel_r}
N 2140 330 2140 620 {lab=sel_r}
N 2140 330 2180 330 {lab=sel_r}
N -100 40 1340 40 {lab=is}
N -100 70 3440 70 {lab=ir}
N 4420 260 4490 260 {lab=vdda}
N 4420 400 4490 400 {lab=vss}
N 4420 0 4420 230 {lab=vdda}
N 4420 430 4420 690 {lab=vss}
N 4380 260 4380 330 {lab=preset}
N 4380 330 4380 400 {lab=preset}
N 4420 290 4420 330 {lab=pn}
N 4420 330 4420 370 {lab=pn}
N 4580 260 4650 260 {lab=vdda}
N 4580 400 4650 400 {lab=vss}
N 4580 0 4580 230 {lab=vdda}
N 4580 430 4580 690 {lab=vss}
N 4540 260 4540 330 {lab=pn}
N 4540 330 4540 400 {lab=pn}
N 4580 290 4580 330 {lab=pp}
N 4580 330 4580 370 {lab=pp}
N -100 650 4340 650 {lab=preset}
N 4340 330 4340 650 {lab=preset}
N 4340 330 4380 330 {lab=preset}
N 4420 330 4510 330 {lab=pn}
N 4510 330 4540 330 {lab=pn}
N 4510 100 4510 330 {lab=pn}
N 4510 100 4800 100 {lab=pn}
N 4800 100 5000 100 {lab=pn}
N 4580 330 4670 330 {lab=pp}
N 4670 330 4670 560 {lab=pp}
N 4670 560 4800 560 {lab=pp}
N 4800 560 5000 560 {lab=pp}
N 4800 230 4800 310 {lab=vdda}
N 4800 350 4800 430 {lab=vss}
N 4770 230 4770 330 {lab=x}
N 4770 330 4770 430 {lab=x}
N 4830 230 4830 330 {lab=vpn}
N 4830 330 4830 430 {lab=vpn}
N 4800 100 4800 190 {lab=pn}
N 4800 470 4800 560 {lab=pp}
N 1340 590 3440 590 {lab=x}
N 3440 590 4740 590 {lab=x}
N 4740 330 4740 590 {lab=x}
N 4740 330 4770 330 {lab=x}
N 4830 330 4860 330 {lab=vpn}
N 4860 40 4860 330 {lab=vpn}
N 4860 40 5160 40 {lab=vpn}
N 5000 230 5000 310 {lab=vdda}
N 5000 350 5000 430 {lab=vss}
N 4970 230 4970 330 {lab=vpp}
N 4970 330 4970 430 {lab=vpp}
N 5030 230 5030 330 {lab=pb}
N 5030 330 5030 430 {lab=pb}
N 5000 100 5000 190 {lab=pn}
N 5000 470 5000 560 {lab=pp}
N 4940 70 5160 70 {lab=vpp}
N 4940 70 4940 330 {lab=vpp}
N 4940 330 4970 330 {lab=vpp}
N 5030 330 5160 330 {lab=pb}
N 4740 590 5160 590 {lab=x}
N -100 0 120 0 {lab=vdda}
N 120 0 280 0 {lab=vdda}
N 280 0 440 0 {lab=vdda}
N 440 0 600 0 {lab=vdda}
N 600 0 800 0 {lab=vdda}
N 800 0 1140 0 {lab=vdda}
N 1140 0 1560 0 {lab=vdda}
N 1560 0 1720 0 {lab=vdda}
N 1720 0 2220 0 {lab=vdda}
N 2220 0 2380 0 {lab=vdda}
N 2380 0 2540 0 {lab=vdda}
N 2540 0 2700 0 {lab=vdda}
N 2700 0 2900 0 {lab=vdda}
N 2900 0 3240 0 {lab=vdda}
N 3240 0 3660 0 {lab=vdda}
N 3660 0 3820 0 {lab=vdda}
N 3820 0 4420 0 {lab=vdda}
N 4420 0 4580 0 {lab=vdda}
N -100 690 120 690 {lab=vss}
N 120 690 280 690 {lab=vss}
N 280 690 440 690 {lab=vss}
N 440 690 600 690 {lab=vss}
N 600 690 800 690 {lab=vss}
N 800 690 960 690 {lab=vss}
N 960 690 1140 690 {lab=vss}
N 1140 690 1560 690 {lab=vss}
N 1560 690 1960 690 {lab=vss}
N 1960 690 2220 690 {lab=vss}
N 2220 690 2380 690 {lab=vss}
N 2380 690 2540 690 {lab=vss}
N 2540 690 2700 690 {lab=vss}
N 2700 690 2900 690 {lab=vss}
N 2900 690 3060 690 {lab=vss}
N 3060 690 3240 690 {lab=vss}
N 3240 690 3660 690 {lab=vss}
N 3660 690 4060 690 {lab=vss}
N 4060 690 4420 690 {lab=vss}
N 4420 690 4580 690 {lab=vss}
C {lab_wire.sym} 4060 445 0 0 {name=w1 sig_type=std_logic lab=dm_r}
C {lab_wire.sym} 1960 445 0 0 {name=w2 sig_type=std_logic lab=dm_s}
C {lab_wire.sym} 4000 445 0 0 {name=w3 sig_type=std_logic lab=dump_r}
C {lab_wire.sym} 1900 445 0 0 {name=w4 sig_type=std_logic lab=dump_s}
C {lab_wire.sym} 3200 100 0 0 {name=w5 sig_type=std_logic lab=e_r}
C {lab_wire.sym} 1100 100 0 0 {name=w6 sig_type=std_logic lab=e_s}
C {lab_wire.sym} 2600 330 0 0 {name=w7 sig_type=std_logic lab=f_r}
C {lab_wire.sym} 500 330 0 0 {name=w8 sig_type=std_logic lab=f_s}
C {lab_wire.sym} 3740 330 0 0 {name=w9 sig_type=std_logic lab=gd_r}
C {lab_wire.sym} 1640 330 0 0 {name=w10 sig_type=std_logic lab=gd_s}
C {lab_wire.sym} 3300 330 0 0 {name=w11 sig_type=std_logic lab=gx_r}
C {lab_wire.sym} 1200 330 0 0 {name=w12 sig_type=std_logic lab=gx_s}
C {lab_wire.sym} 3220 560 0 0 {name=w13 sig_type=std_logic lab=h_r}
C {lab_wire.sym} 1120 560 0 0 {name=w14 sig_type=std_logic lab=h_s}
C {lab_wire.sym} 2980 330 0 0 {name=w15 sig_type=std_logic lab=k_r}
C {lab_wire.sym} 880 330 0 0 {name=w16 sig_type=std_logic lab=k_s}
C {lab_wire.sym} 2280 330 0 0 {name=w17 sig_type=std_logic lab=n_r}
C {lab_wire.sym} 180 330 0 0 {name=w18 sig_type=std_logic lab=n_s}
C {lab_wire.sym} 3660 445 0 0 {name=w19 sig_type=std_logic lab=nand_r}
C {lab_wire.sym} 1560 445 0 0 {name=w20 sig_type=std_logic lab=nand_s}
C {lab_wire.sym} 2900 215 0 0 {name=w21 sig_type=std_logic lab=nor_r}
C {lab_wire.sym} 800 215 0 0 {name=w22 sig_type=std_logic lab=nor_s}
C {lab_wire.sym} 4655 100 0 0 {name=w23 sig_type=std_logic lab=pn}
C {lab_wire.sym} 4670 445 0 0 {name=w24 sig_type=std_logic lab=pp}
C {iopin.sym} -100 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -100 690 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 40 0 0 {name=p3 lab=is}
C {iopin.sym} -100 70 0 0 {name=p4 lab=ir}
C {iopin.sym} 5160 590 0 1 {name=p5 lab=x}
C {iopin.sym} 5160 330 0 1 {name=p6 lab=pb}
C {iopin.sym} 5160 40 0 1 {name=p7 lab=vpn}
C {iopin.sym} 5160 70 0 1 {name=p8 lab=vpp}
C {ipin.sym} -100 330 0 0 {name=p9 lab=sel_s}
C {ipin.sym} -100 620 0 0 {name=p10 lab=sel_r}
C {ipin.sym} -100 650 0 0 {name=p11 lab=preset}
