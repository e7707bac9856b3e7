v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/generate/ring.py. Edit the script, then run make schematics.} 0 -260 0 0 0.3 0.3 {}
T {pb diode: two strings of two 1u/4u units,} 20 -110 0 0 0.2 0.2 {}
T {the copies' W/L on four times their area,} 20 -90 0 0 0.2 0.2 {}
T {so its mismatch is half of one unit's} 20 -70 0 0 0.2 0.2 {}
T {nb reference: four repeated} 320 -110 0 0 0.2 0.2 {}
T {units at 4 iosc, for matching} 320 -90 0 0 0.2 0.2 {}
T {k = 3 copies of the pb diode, each} 780 -110 0 0 0.2 0.2 {}
T {its own instance for its own mismatch} 780 -90 0 0 0.2 0.2 {}
T {k = 3 copies of the nb units} 780 680 0 0 0.2 0.2 {}
T {2.7u MIM, about 11 fF, puts f100 mid-window;} 1200 680 0 0 0.2 0.2 {}
T {the drawn node adds 13 to 27 fF of wiring and 3 fF of devices} 1200 700 0 0 0.2 0.2 {}
T {header and footer at 6 iosc, so the} 1760 -110 0 0 0.2 0.2 {}
T {load delay scales as 1/iosc} 1760 -90 0 0 0.2 0.2 {}
T {strong inputs, no series diode} 1760 680 0 0 0.2 0.2 {}
T {0.6u PMOS: the drive's trip nearer mid-supply} 1900 720 0 0 0.2 0.2 {}
T {and its fixed delay shorter, at some crowbar current} 1900 740 0 0 0.2 0.2 {}
T {osc_en NAND: low holds a1 high,} 4500 680 0 0 0.2 0.2 {}
T {so the ring starts from a known state} 4500 700 0 0 0.2 0.2 {}
T {long osc_en device, which may sit} 4640 -110 0 0 0.2 0.2 {}
T {0.24 V under vdda} 4640 -90 0 0 0.2 0.2 {}
T {decoupling inverter} 4840 680 0 0 0.2 0.2 {}
T {ithr is not used: every load-stage current is a copy of iosc} 40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 230 0 0 {name=M1B l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=M1C l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 230 0 0 {name=M1D l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 140 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 500 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 500 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 140 0 0 {name=M14 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 380 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1320 350 0 1 {name=C1 model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 140 0 0 {name=M18 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 260 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 380 0 0 {name=M20 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 500 0 0 {name=M21 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 260 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 380 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 140 0 0 {name=M26 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M27 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 140 0 0 {name=M28 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 260 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 380 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2620 350 0 1 {name=C2 model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 140 0 0 {name=M32 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 260 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 380 0 0 {name=M34 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 500 0 0 {name=M35 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 260 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 380 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 140 0 0 {name=M38 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 500 0 0 {name=M39 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 140 0 0 {name=M40 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 500 0 0 {name=M41 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 140 0 0 {name=M42 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=M43 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 260 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 380 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3920 350 0 1 {name=C3 model=cap_cmim w=2.7u l=2.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 140 0 0 {name=M46 l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 260 0 0 {name=M47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 380 0 0 {name=M48 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 500 0 0 {name=M49 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 260 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 380 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4540 470 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 260 0 0 {name=M53 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 260 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 380 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 120 230 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 220 140 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 230 0 1 {name=l4 lab=vdda}
C {lab_pin.sym} 340 140 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 340 500 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 440 500 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 540 140 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 540 500 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 640 140 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 640 500 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 820 500 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 920 500 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1020 500 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1140 380 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1040 320 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1800 140 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1800 260 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1800 380 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1800 500 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1960 260 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1960 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2120 140 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 2120 500 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2220 140 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 2220 500 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2320 140 0 1 {name=l32 lab=vdda}
C {lab_pin.sym} 2320 500 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2440 260 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 2440 380 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3100 140 0 1 {name=l36 lab=vdda}
C {lab_pin.sym} 3100 260 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 3100 380 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 3100 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3260 260 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 3260 380 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3420 140 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 3420 500 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3520 140 0 1 {name=l44 lab=vdda}
C {lab_pin.sym} 3520 500 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3620 140 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 3620 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3740 260 0 1 {name=l48 lab=vdda}
C {lab_pin.sym} 3740 380 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 4400 140 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 4400 260 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 4400 380 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 4400 500 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 4560 260 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 4560 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 4560 470 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 4700 260 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 4880 260 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 4880 380 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 4780 420 0 0 {name=l60 lab=a1}
N 120 0 120 110 {lab=vdda}
N 120 170 120 200 {lab=pbm1}
N 120 260 120 290 {lab=pb}
N 80 290 120 290 {lab=pb}
N 80 230 80 290 {lab=pb}
N 80 140 80 230 {lab=pb}
N 80 60 80 140 {lab=pb}
N 220 0 220 110 {lab=vdda}
N 220 170 220 200 {lab=pbm2}
N 220 260 220 290 {lab=pb}
N 180 290 220 290 {lab=pb}
N 180 230 180 290 {lab=pb}
N 180 140 180 230 {lab=pb}
N 180 60 180 140 {lab=pb}
N 340 0 340 110 {lab=vdda}
N 300 60 300 140 {lab=pb}
N 340 530 340 640 {lab=vss}
N 340 170 340 450 {lab=nb}
N 340 450 340 470 {lab=nb}
N 300 450 300 500 {lab=nb}
N 300 450 340 450 {lab=nb}
N 300 500 300 580 {lab=nb}
N 440 0 440 110 {lab=vdda}
N 400 60 400 140 {lab=pb}
N 440 530 440 640 {lab=vss}
N 440 170 440 450 {lab=nb}
N 440 450 440 470 {lab=nb}
N 400 450 400 500 {lab=nb}
N 400 450 440 450 {lab=nb}
N 400 500 400 580 {lab=nb}
N 540 0 540 110 {lab=vdda}
N 500 60 500 140 {lab=pb}
N 540 530 540 640 {lab=vss}
N 540 170 540 450 {lab=nb}
N 540 450 540 470 {lab=nb}
N 500 450 500 500 {lab=nb}
N 500 450 540 450 {lab=nb}
N 500 500 500 580 {lab=nb}
N 640 0 640 110 {lab=vdda}
N 600 60 600 140 {lab=pb}
N 640 530 640 640 {lab=vss}
N 640 170 640 450 {lab=nb}
N 640 450 640 470 {lab=nb}
N 600 450 600 500 {lab=nb}
N 600 450 640 450 {lab=nb}
N 600 500 600 580 {lab=nb}
N 820 0 820 110 {lab=vdda}
N 780 60 780 140 {lab=pb}
N 820 170 820 200 {lab=t1}
N 820 530 820 640 {lab=vss}
N 780 500 780 580 {lab=nb}
N 820 440 820 470 {lab=u1}
N 920 0 920 110 {lab=vdda}
N 880 60 880 140 {lab=pb}
N 920 170 920 200 {lab=t1}
N 920 530 920 640 {lab=vss}
N 880 500 880 580 {lab=nb}
N 920 440 920 470 {lab=u1}
N 1020 0 1020 110 {lab=vdda}
N 980 60 980 140 {lab=pb}
N 1020 170 1020 200 {lab=t1}
N 1020 530 1020 640 {lab=vss}
N 980 500 980 580 {lab=nb}
N 1020 440 1020 470 {lab=u1}
N 820 200 920 200 {lab=t1}
N 920 200 1020 200 {lab=t1}
N 1020 200 1140 200 {lab=t1}
N 1140 200 1140 230 {lab=t1}
N 820 440 920 440 {lab=u1}
N 920 440 1020 440 {lab=u1}
N 1020 440 1140 440 {lab=u1}
N 1140 410 1140 440 {lab=u1}
N 1100 260 1100 320 {lab=a1}
N 1100 320 1100 380 {lab=a1}
N 1140 290 1140 320 {lab=n1}
N 1140 320 1140 350 {lab=n1}
N 1040 320 1100 320 {lab=a1}
N 1320 380 1320 640 {lab=vss}
N 1800 0 1800 110 {lab=vdda}
N 1800 530 1800 640 {lab=vss}
N 1760 60 1760 140 {lab=pb}
N 1760 500 1760 580 {lab=nb}
N 1800 170 1800 230 {lab=h1}
N 1800 410 1800 470 {lab=f1}
N 1140 320 1320 320 {lab=n1}
N 1320 320 1760 320 {lab=n1}
N 1760 260 1760 320 {lab=n1}
N 1760 320 1760 380 {lab=n1}
N 1800 290 1800 320 {lab=y1}
N 1800 320 1800 350 {lab=y1}
N 1960 0 1960 230 {lab=vdda}
N 1800 320 1920 320 {lab=y1}
N 1960 410 1960 640 {lab=vss}
N 1920 260 1920 320 {lab=y1}
N 1920 320 1920 380 {lab=y1}
N 1960 290 1960 320 {lab=a2}
N 1960 320 1960 350 {lab=a2}
N 2120 0 2120 110 {lab=vdda}
N 2080 60 2080 140 {lab=pb}
N 2120 170 2120 200 {lab=t2}
N 2120 530 2120 640 {lab=vss}
N 2080 500 2080 580 {lab=nb}
N 2120 440 2120 470 {lab=u2}
N 2220 0 2220 110 {lab=vdda}
N 2180 60 2180 140 {lab=pb}
N 2220 170 2220 200 {lab=t2}
N 2220 530 2220 640 {lab=vss}
N 2180 500 2180 580 {lab=nb}
N 2220 440 2220 470 {lab=u2}
N 2320 0 2320 110 {lab=vdda}
N 2280 60 2280 140 {lab=pb}
N 2320 170 2320 200 {lab=t2}
N 2320 530 2320 640 {lab=vss}
N 2280 500 2280 580 {lab=nb}
N 2320 440 2320 470 {lab=u2}
N 2120 200 2220 200 {lab=t2}
N 2220 200 2320 200 {lab=t2}
N 2320 200 2440 200 {lab=t2}
N 2440 200 2440 230 {lab=t2}
N 2120 440 2220 440 {lab=u2}
N 2220 440 2320 440 {lab=u2}
N 2320 440 2440 440 {lab=u2}
N 2440 410 2440 440 {lab=u2}
N 2400 260 2400 320 {lab=a2}
N 2400 320 2400 380 {lab=a2}
N 2440 290 2440 320 {lab=n2}
N 2440 320 2440 350 {lab=n2}
N 1960 320 2400 320 {lab=a2}
N 2620 380 2620 640 {lab=vss}
N 3100 0 3100 110 {lab=vdda}
N 3100 530 3100 640 {lab=vss}
N 3060 60 3060 140 {lab=pb}
N 3060 500 3060 580 {lab=nb}
N 3100 170 3100 230 {lab=h2}
N 3100 410 3100 470 {lab=f2}
N 2440 320 2620 320 {lab=n2}
N 2620 320 3060 320 {lab=n2}
N 3060 260 3060 320 {lab=n2}
N 3060 320 3060 380 {lab=n2}
N 3100 290 3100 320 {lab=y2}
N 3100 320 3100 350 {lab=y2}
N 3260 0 3260 230 {lab=vdda}
N 3100 320 3220 320 {lab=y2}
N 3260 410 3260 640 {lab=vss}
N 3220 260 3220 320 {lab=y2}
N 3220 320 3220 380 {lab=y2}
N 3260 290 3260 320 {lab=a3}
N 3260 320 3260 350 {lab=a3}
N 3420 0 3420 110 {lab=vdda}
N 3380 60 3380 140 {lab=pb}
N 3420 170 3420 200 {lab=t3}
N 3420 530 3420 640 {lab=vss}
N 3380 500 3380 580 {lab=nb}
N 3420 440 3420 470 {lab=u3}
N 3520 0 3520 110 {lab=vdda}
N 3480 60 3480 140 {lab=pb}
N 3520 170 3520 200 {lab=t3}
N 3520 530 3520 640 {lab=vss}
N 3480 500 3480 580 {lab=nb}
N 3520 440 3520 470 {lab=u3}
N 3620 0 3620 110 {lab=vdda}
N 3580 60 3580 140 {lab=pb}
N 3620 170 3620 200 {lab=t3}
N 3620 530 3620 640 {lab=vss}
N 3580 500 3580 580 {lab=nb}
N 3620 440 3620 470 {lab=u3}
N 3420 200 3520 200 {lab=t3}
N 3520 200 3620 200 {lab=t3}
N 3620 200 3740 200 {lab=t3}
N 3740 200 3740 230 {lab=t3}
N 3420 440 3520 440 {lab=u3}
N 3520 440 3620 440 {lab=u3}
N 3620 440 3740 440 {lab=u3}
N 3740 410 3740 440 {lab=u3}
N 3700 260 3700 320 {lab=a3}
N 3700 320 3700 380 {lab=a3}
N 3740 290 3740 320 {lab=n3}
N 3740 320 3740 350 {lab=n3}
N 3260 320 3700 320 {lab=a3}
N 3920 380 3920 640 {lab=vss}
N 4400 0 4400 110 {lab=vdda}
N 4400 530 4400 640 {lab=vss}
N 4360 60 4360 140 {lab=pb}
N 4360 500 4360 580 {lab=nb}
N 4400 170 4400 230 {lab=h3}
N 4400 410 4400 470 {lab=f3}
N 3740 320 3920 320 {lab=n3}
N 3920 320 4360 320 {lab=n3}
N 4360 260 4360 320 {lab=n3}
N 4360 320 4360 380 {lab=n3}
N 4400 290 4400 320 {lab=y3}
N 4400 320 4400 350 {lab=y3}
N 4560 0 4560 230 {lab=vdda}
N 4400 320 4520 320 {lab=y3}
N 4560 410 4560 440 {lab=x3}
N 4560 500 4560 640 {lab=vss}
N 4700 0 4700 230 {lab=vdda}
N 4520 470 4520 540 {lab=osc_en}
N 4520 540 4660 540 {lab=osc_en}
N 4660 540 4740 540 {lab=osc_en}
N 4660 260 4660 540 {lab=osc_en}
N 4700 290 4700 320 {lab=a1}
N 4520 260 4520 320 {lab=y3}
N 4520 320 4520 380 {lab=y3}
N 4560 290 4560 320 {lab=a1}
N 4560 320 4560 350 {lab=a1}
N 4880 0 4880 230 {lab=vdda}
N 4880 410 4880 640 {lab=vss}
N 4560 320 4700 320 {lab=a1}
N 4700 320 4780 320 {lab=a1}
N 4780 320 4840 320 {lab=a1}
N 4840 260 4840 320 {lab=a1}
N 4840 320 4840 380 {lab=a1}
N 4880 290 4880 320 {lab=out}
N 4880 320 4880 350 {lab=out}
N 4880 320 4980 320 {lab=out}
N 4780 320 4780 420 {lab=a1}
N 0 0 120 0 {lab=vdda}
N 120 0 220 0 {lab=vdda}
N 220 0 340 0 {lab=vdda}
N 340 0 440 0 {lab=vdda}
N 440 0 540 0 {lab=vdda}
N 540 0 640 0 {lab=vdda}
N 640 0 820 0 {lab=vdda}
N 820 0 920 0 {lab=vdda}
N 920 0 1020 0 {lab=vdda}
N 1020 0 1800 0 {lab=vdda}
N 1800 0 1960 0 {lab=vdda}
N 1960 0 2120 0 {lab=vdda}
N 2120 0 2220 0 {lab=vdda}
N 2220 0 2320 0 {lab=vdda}
N 2320 0 3100 0 {lab=vdda}
N 3100 0 3260 0 {lab=vdda}
N 3260 0 3420 0 {lab=vdda}
N 3420 0 3520 0 {lab=vdda}
N 3520 0 3620 0 {lab=vdda}
N 3620 0 4400 0 {lab=vdda}
N 4400 0 4560 0 {lab=vdda}
N 4560 0 4700 0 {lab=vdda}
N 4700 0 4880 0 {lab=vdda}
N 0 640 340 640 {lab=vss}
N 340 640 440 640 {lab=vss}
N 440 640 540 640 {lab=vss}
N 540 640 640 640 {lab=vss}
N 640 640 820 640 {lab=vss}
N 820 640 920 640 {lab=vss}
N 920 640 1020 640 {lab=vss}
N 1020 640 1320 640 {lab=vss}
N 1320 640 1800 640 {lab=vss}
N 1800 640 1960 640 {lab=vss}
N 1960 640 2120 640 {lab=vss}
N 2120 640 2220 640 {lab=vss}
N 2220 640 2320 640 {lab=vss}
N 2320 640 2620 640 {lab=vss}
N 2620 640 3100 640 {lab=vss}
N 3100 640 3260 640 {lab=vss}
N 3260 640 3420 640 {lab=vss}
N 3420 640 3520 640 {lab=vss}
N 3520 640 3620 640 {lab=vss}
N 3620 640 3920 640 {lab=vss}
N 3920 640 4400 640 {lab=vss}
N 4400 640 4560 640 {lab=vss}
N 4560 640 4880 640 {lab=vss}
N 0 60 80 60 {lab=pb}
N 80 60 180 60 {lab=pb}
N 180 60 300 60 {lab=pb}
N 300 60 400 60 {lab=pb}
N 400 60 500 60 {lab=pb}
N 500 60 600 60 {lab=pb}
N 600 60 780 60 {lab=pb}
N 780 60 880 60 {lab=pb}
N 880 60 980 60 {lab=pb}
N 980 60 1760 60 {lab=pb}
N 1760 60 2080 60 {lab=pb}
N 2080 60 2180 60 {lab=pb}
N 2180 60 2280 60 {lab=pb}
N 2280 60 3060 60 {lab=pb}
N 3060 60 3380 60 {lab=pb}
N 3380 60 3480 60 {lab=pb}
N 3480 60 3580 60 {lab=pb}
N 3580 60 4360 60 {lab=pb}
N 300 580 400 580 {lab=nb}
N 400 580 500 580 {lab=nb}
N 500 580 600 580 {lab=nb}
N 600 580 780 580 {lab=nb}
N 780 580 880 580 {lab=nb}
N 880 580 980 580 {lab=nb}
N 980 580 1760 580 {lab=nb}
N 1760 580 2080 580 {lab=nb}
N 2080 580 2180 580 {lab=nb}
N 2180 580 2280 580 {lab=nb}
N 2280 580 3060 580 {lab=nb}
N 3060 580 3380 580 {lab=nb}
N 3380 580 3480 580 {lab=nb}
N 3480 580 3580 580 {lab=nb}
N 3580 580 4360 580 {lab=nb}
C {lab_wire.sym} 2180 320 0 0 {name=w1 sig_type=std_logic lab=a2}
C {lab_wire.sym} 3480 320 0 0 {name=w2 sig_type=std_logic lab=a3}
C {lab_wire.sym} 1800 440 0 0 {name=w3 sig_type=std_logic lab=f1}
C {lab_wire.sym} 3100 440 0 0 {name=w4 sig_type=std_logic lab=f2}
C {lab_wire.sym} 4400 440 0 0 {name=w5 sig_type=std_logic lab=f3}
C {lab_wire.sym} 1800 200 0 0 {name=w6 sig_type=std_logic lab=h1}
C {lab_wire.sym} 3100 200 0 0 {name=w7 sig_type=std_logic lab=h2}
C {lab_wire.sym} 4400 200 0 0 {name=w8 sig_type=std_logic lab=h3}
C {lab_wire.sym} 1540 320 0 0 {name=w9 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2840 320 0 0 {name=w10 sig_type=std_logic lab=n2}
C {lab_wire.sym} 4140 320 0 0 {name=w11 sig_type=std_logic lab=n3}
C {lab_wire.sym} 1370 580 0 0 {name=w12 sig_type=std_logic lab=nb}
C {lab_wire.sym} 120 185 0 0 {name=w13 sig_type=std_logic lab=pbm1}
C {lab_wire.sym} 220 185 0 0 {name=w14 sig_type=std_logic lab=pbm2}
C {lab_wire.sym} 1080 200 0 0 {name=w15 sig_type=std_logic lab=t1}
C {lab_wire.sym} 2380 200 0 0 {name=w16 sig_type=std_logic lab=t2}
C {lab_wire.sym} 3680 200 0 0 {name=w17 sig_type=std_logic lab=t3}
C {lab_wire.sym} 1080 440 0 0 {name=w18 sig_type=std_logic lab=u1}
C {lab_wire.sym} 2380 440 0 0 {name=w19 sig_type=std_logic lab=u2}
C {lab_wire.sym} 3680 440 0 0 {name=w20 sig_type=std_logic lab=u3}
C {lab_wire.sym} 4560 425 0 0 {name=w21 sig_type=std_logic lab=x3}
C {lab_wire.sym} 1860 320 0 0 {name=w22 sig_type=std_logic lab=y1}
C {lab_wire.sym} 3160 320 0 0 {name=w23 sig_type=std_logic lab=y2}
C {lab_wire.sym} 4460 320 0 0 {name=w24 sig_type=std_logic lab=y3}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 640 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p3 lab=pb}
C {iopin.sym} -100 780 0 0 {name=p4 lab=ithr}
C {ipin.sym} 4740 540 0 1 {name=p5 lab=osc_en}
C {opin.sym} 4980 320 0 1 {name=p6 lab=out}
