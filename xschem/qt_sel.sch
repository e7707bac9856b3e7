v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/bias_and_input.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=is}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=ir}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=x}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=pb}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=vpn}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=vpp}
C {ipin.sym} -200 -220 0 0 {name=p9 lab=sel_s}
C {ipin.sym} -200 -200 0 0 {name=p10 lab=sel_r}
C {ipin.sym} -200 -180 0 0 {name=p11 lab=preset}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=n_s}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=sel_s}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vdda}
T {input from vddd, restored on vdda} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l16 lab=n_s}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=sel_s}
C {lab_pin.sym} 320 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l20 lab=e_s}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=n_s}
C {lab_pin.sym} 320 370 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 320 400 0 1 {name=l23 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l24 lab=e_s}
C {lab_pin.sym} 280 600 0 0 {name=l25 lab=n_s}
C {lab_pin.sym} 320 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M5 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l28 lab=f_s}
C {lab_pin.sym} 280 800 0 0 {name=l29 lab=e_s}
C {lab_pin.sym} 320 770 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 320 800 0 1 {name=l31 lab=vdda}
T {long channel, sets the make-before-break overlap} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l32 lab=f_s}
C {lab_pin.sym} 280 1000 0 0 {name=l33 lab=e_s}
C {lab_pin.sym} 320 1030 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M7 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l36 lab=h_s}
C {lab_pin.sym} 280 1200 0 0 {name=l37 lab=f_s}
C {lab_pin.sym} 320 1170 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 320 1200 0 1 {name=l39 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l40 lab=h_s}
C {lab_pin.sym} 280 1400 0 0 {name=l41 lab=f_s}
C {lab_pin.sym} 320 1430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l44 lab=nor_s}
C {lab_pin.sym} 540 0 0 0 {name=l45 lab=e_s}
C {lab_pin.sym} 580 -30 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 580 0 0 1 {name=l47 lab=vdda}
T {NOR of sel and delayed sel} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l48 lab=k_s}
C {lab_pin.sym} 540 200 0 0 {name=l49 lab=h_s}
C {lab_pin.sym} 580 170 0 1 {name=l50 lab=nor_s}
C {lab_pin.sym} 580 200 0 1 {name=l51 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l52 lab=k_s}
C {lab_pin.sym} 540 400 0 0 {name=l53 lab=e_s}
C {lab_pin.sym} 580 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l56 lab=k_s}
C {lab_pin.sym} 540 600 0 0 {name=l57 lab=h_s}
C {lab_pin.sym} 580 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l60 lab=gx_s}
C {lab_pin.sym} 540 800 0 0 {name=l61 lab=k_s}
C {lab_pin.sym} 580 770 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 580 800 0 1 {name=l63 lab=vdda}
T {switch to x closes at once, opens late} 600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l64 lab=gx_s}
C {lab_pin.sym} 540 1000 0 0 {name=l65 lab=k_s}
C {lab_pin.sym} 580 1030 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1230 0 1 {name=l68 lab=gd_s}
C {lab_pin.sym} 540 1200 0 0 {name=l69 lab=e_s}
C {lab_pin.sym} 580 1170 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 580 1200 0 1 {name=l71 lab=vdda}
T {NAND, dump switch closes at once, opens late} 600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1430 0 1 {name=l72 lab=gd_s}
C {lab_pin.sym} 540 1400 0 0 {name=l73 lab=h_s}
C {lab_pin.sym} 580 1370 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 580 1400 0 1 {name=l75 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l76 lab=gd_s}
C {lab_pin.sym} 800 0 0 0 {name=l77 lab=e_s}
C {lab_pin.sym} 840 30 0 1 {name=l78 lab=nand_s}
C {lab_pin.sym} 840 0 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l80 lab=nand_s}
C {lab_pin.sym} 800 200 0 0 {name=l81 lab=h_s}
C {lab_pin.sym} 840 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 840 200 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l84 lab=is}
C {lab_pin.sym} 800 400 0 0 {name=l85 lab=gx_s}
C {lab_pin.sym} 840 430 0 1 {name=l86 lab=x}
C {lab_pin.sym} 840 400 0 1 {name=l87 lab=vss}
T {steering switch to x} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l88 lab=is}
C {lab_pin.sym} 800 600 0 0 {name=l89 lab=gd_s}
C {lab_pin.sym} 840 630 0 1 {name=l90 lab=dump_s}
C {lab_pin.sym} 840 600 0 1 {name=l91 lab=vss}
T {steering switch to the dummy} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=M21 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l92 lab=dm_s}
C {lab_pin.sym} 800 800 0 0 {name=l93 lab=dump_s}
C {lab_pin.sym} 840 830 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 840 800 0 1 {name=l95 lab=vss}
T {dummy, same stack as the mirror input} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 0 0 {name=M22 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l96 lab=dump_s}
C {lab_pin.sym} 800 1000 0 0 {name=l97 lab=dump_s}
C {lab_pin.sym} 840 1030 0 1 {name=l98 lab=dm_s}
C {lab_pin.sym} 840 1000 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1200 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1230 0 1 {name=l100 lab=n_r}
C {lab_pin.sym} 800 1200 0 0 {name=l101 lab=sel_r}
C {lab_pin.sym} 840 1170 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 840 1200 0 1 {name=l103 lab=vdda}
T {input from vddd, restored on vdda} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l104 lab=n_r}
C {lab_pin.sym} 800 1400 0 0 {name=l105 lab=sel_r}
C {lab_pin.sym} 840 1430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 840 1400 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l108 lab=e_r}
C {lab_pin.sym} 1060 0 0 0 {name=l109 lab=n_r}
C {lab_pin.sym} 1100 -30 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 1100 0 0 1 {name=l111 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l112 lab=e_r}
C {lab_pin.sym} 1060 200 0 0 {name=l113 lab=n_r}
C {lab_pin.sym} 1100 230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1100 200 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=M27 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l116 lab=f_r}
C {lab_pin.sym} 1060 400 0 0 {name=l117 lab=e_r}
C {lab_pin.sym} 1100 370 0 1 {name=l118 lab=vdda}
C {lab_pin.sym} 1100 400 0 1 {name=l119 lab=vdda}
T {long channel, sets the make-before-break overlap} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=M28 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l120 lab=f_r}
C {lab_pin.sym} 1060 600 0 0 {name=l121 lab=e_r}
C {lab_pin.sym} 1100 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=M29 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l124 lab=h_r}
C {lab_pin.sym} 1060 800 0 0 {name=l125 lab=f_r}
C {lab_pin.sym} 1100 770 0 1 {name=l126 lab=vdda}
C {lab_pin.sym} 1100 800 0 1 {name=l127 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=M30 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l128 lab=h_r}
C {lab_pin.sym} 1060 1000 0 0 {name=l129 lab=f_r}
C {lab_pin.sym} 1100 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l132 lab=nor_r}
C {lab_pin.sym} 1060 1200 0 0 {name=l133 lab=e_r}
C {lab_pin.sym} 1100 1170 0 1 {name=l134 lab=vdda}
C {lab_pin.sym} 1100 1200 0 1 {name=l135 lab=vdda}
T {NOR of sel and delayed sel} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l136 lab=k_r}
C {lab_pin.sym} 1060 1400 0 0 {name=l137 lab=h_r}
C {lab_pin.sym} 1100 1370 0 1 {name=l138 lab=nor_r}
C {lab_pin.sym} 1100 1400 0 1 {name=l139 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l140 lab=k_r}
C {lab_pin.sym} 1320 0 0 0 {name=l141 lab=e_r}
C {lab_pin.sym} 1360 30 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l144 lab=k_r}
C {lab_pin.sym} 1320 200 0 0 {name=l145 lab=h_r}
C {lab_pin.sym} 1360 230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1360 200 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 430 0 1 {name=l148 lab=gx_r}
C {lab_pin.sym} 1320 400 0 0 {name=l149 lab=k_r}
C {lab_pin.sym} 1360 370 0 1 {name=l150 lab=vdda}
C {lab_pin.sym} 1360 400 0 1 {name=l151 lab=vdda}
T {switch to x closes at once, opens late} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 600 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l152 lab=gx_r}
C {lab_pin.sym} 1320 600 0 0 {name=l153 lab=k_r}
C {lab_pin.sym} 1360 630 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1360 600 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 830 0 1 {name=l156 lab=gd_r}
C {lab_pin.sym} 1320 800 0 0 {name=l157 lab=e_r}
C {lab_pin.sym} 1360 770 0 1 {name=l158 lab=vdda}
C {lab_pin.sym} 1360 800 0 1 {name=l159 lab=vdda}
T {NAND, dump switch closes at once, opens late} 1380 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1000 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1030 0 1 {name=l160 lab=gd_r}
C {lab_pin.sym} 1320 1000 0 0 {name=l161 lab=h_r}
C {lab_pin.sym} 1360 970 0 1 {name=l162 lab=vdda}
C {lab_pin.sym} 1360 1000 0 1 {name=l163 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1200 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1170 0 1 {name=l164 lab=gd_r}
C {lab_pin.sym} 1320 1200 0 0 {name=l165 lab=e_r}
C {lab_pin.sym} 1360 1230 0 1 {name=l166 lab=nand_r}
C {lab_pin.sym} 1360 1200 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1400 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1370 0 1 {name=l168 lab=nand_r}
C {lab_pin.sym} 1320 1400 0 0 {name=l169 lab=h_r}
C {lab_pin.sym} 1360 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1360 1400 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M41 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l172 lab=ir}
C {lab_pin.sym} 1580 0 0 0 {name=l173 lab=gx_r}
C {lab_pin.sym} 1620 30 0 1 {name=l174 lab=x}
C {lab_pin.sym} 1620 0 0 1 {name=l175 lab=vss}
T {steering switch to x} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l176 lab=ir}
C {lab_pin.sym} 1580 200 0 0 {name=l177 lab=gd_r}
C {lab_pin.sym} 1620 230 0 1 {name=l178 lab=dump_r}
C {lab_pin.sym} 1620 200 0 1 {name=l179 lab=vss}
T {steering switch to the dummy} 1640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M43 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l180 lab=dm_r}
C {lab_pin.sym} 1580 400 0 0 {name=l181 lab=dump_r}
C {lab_pin.sym} 1620 430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l183 lab=vss}
T {dummy, same stack as the mirror input} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M44 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l184 lab=dump_r}
C {lab_pin.sym} 1580 600 0 0 {name=l185 lab=dump_r}
C {lab_pin.sym} 1620 630 0 1 {name=l186 lab=dm_r}
C {lab_pin.sym} 1620 600 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l188 lab=pn}
C {lab_pin.sym} 1580 800 0 0 {name=l189 lab=preset}
C {lab_pin.sym} 1620 770 0 1 {name=l190 lab=vdda}
C {lab_pin.sym} 1620 800 0 1 {name=l191 lab=vdda}
T {preset buffer} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l192 lab=pn}
C {lab_pin.sym} 1580 1000 0 0 {name=l193 lab=preset}
C {lab_pin.sym} 1620 1030 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l196 lab=pp}
C {lab_pin.sym} 1580 1200 0 0 {name=l197 lab=pn}
C {lab_pin.sym} 1620 1170 0 1 {name=l198 lab=vdda}
C {lab_pin.sym} 1620 1200 0 1 {name=l199 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l200 lab=pp}
C {lab_pin.sym} 1580 1400 0 0 {name=l201 lab=pn}
C {lab_pin.sym} 1620 1430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l204 lab=x}
C {lab_pin.sym} 1840 0 0 0 {name=l205 lab=pp}
C {lab_pin.sym} 1880 30 0 1 {name=l206 lab=vpn}
C {lab_pin.sym} 1880 0 0 1 {name=l207 lab=vss}
T {preset gate x to vpn} 1900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 200 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 230 0 1 {name=l208 lab=x}
C {lab_pin.sym} 1840 200 0 0 {name=l209 lab=pn}
C {lab_pin.sym} 1880 170 0 1 {name=l210 lab=vpn}
C {lab_pin.sym} 1880 200 0 1 {name=l211 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 400 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 370 0 1 {name=l212 lab=pb}
C {lab_pin.sym} 1840 400 0 0 {name=l213 lab=pp}
C {lab_pin.sym} 1880 430 0 1 {name=l214 lab=vpp}
C {lab_pin.sym} 1880 400 0 1 {name=l215 lab=vss}
T {preset gate pb to vpp} 1900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 630 0 1 {name=l216 lab=pb}
C {lab_pin.sym} 1840 600 0 0 {name=l217 lab=pn}
C {lab_pin.sym} 1880 570 0 1 {name=l218 lab=vpp}
C {lab_pin.sym} 1880 600 0 1 {name=l219 lab=vdda}
