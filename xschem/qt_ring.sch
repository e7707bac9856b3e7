v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/ring.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=pb}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=ithr}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=osc_en}
C {opin.sym} -200 -280 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdda}
T {pb diode, reference size for the preset replica} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 280 200 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 320 200 0 1 {name=l14 lab=vdda}
T {iosc copy for the NMOS starving bias} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 280 400 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 320 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l18 lab=vss}
T {NMOS starving diode} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l19 lab=ithr}
C {lab_pin.sym} 280 600 0 0 {name=l20 lab=ithr}
C {lab_pin.sym} 320 570 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 320 600 0 1 {name=l22 lab=vdda}
T {load inverter bias diode, 50 nA} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l23 lab=nt}
C {lab_pin.sym} 280 800 0 0 {name=l24 lab=ithr}
C {lab_pin.sym} 320 770 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 320 800 0 1 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l27 lab=nt}
C {lab_pin.sym} 280 1000 0 0 {name=l28 lab=nt}
C {lab_pin.sym} 320 1030 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l30 lab=vss}
T {footer bias diode} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 280 1200 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 320 1170 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 320 1200 0 1 {name=l34 lab=vdda}
T {k copies of the pb diode, repeated for own mismatch} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 280 1400 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 320 1370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 320 1400 0 1 {name=l38 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l39 lab=t1}
C {lab_pin.sym} 540 0 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 580 -30 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 580 0 0 1 {name=l42 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=a1}
C {lab_pin.sym} 580 170 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 580 200 0 1 {name=l46 lab=vdda}
T {switch next to the node} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l47 lab=n1}
C {lab_pin.sym} 540 400 0 0 {name=l48 lab=a1}
C {lab_pin.sym} 580 430 0 1 {name=l49 lab=u1}
C {lab_pin.sym} 580 400 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l51 lab=u1}
C {lab_pin.sym} 540 600 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 580 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=vss}
T {k copies of the nb diode} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l55 lab=u1}
C {lab_pin.sym} 540 800 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 580 830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=M14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l59 lab=u1}
C {lab_pin.sym} 540 1000 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 580 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 1200 0 0 {name=C1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1170 0 1 {name=l63 lab=n1}
C {lab_pin.sym} 560 1230 0 1 {name=l64 lab=vss}
T {stage MIM, 30 fF of the node's 35 fF} 600 1140 0 0 0.2 0.2 {}
C {capa.sym} 560 1400 0 0 {name=CW1 m=1 value=2.5f}
C {lab_pin.sym} 560 1370 0 1 {name=l65 lab=n1}
C {lab_pin.sym} 560 1430 0 1 {name=l66 lab=vss}
T {estimated wiring of the stage node, dropped once the ring is extracted} 600 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l67 lab=h1}
C {lab_pin.sym} 800 0 0 0 {name=l68 lab=ithr}
C {lab_pin.sym} 840 -30 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 840 0 0 1 {name=l70 lab=vdda}
T {header and footer cap the crowbar near 170 nA} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l71 lab=y1}
C {lab_pin.sym} 800 200 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 840 170 0 1 {name=l73 lab=h1}
C {lab_pin.sym} 840 200 0 1 {name=l74 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M17 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l75 lab=y1}
C {lab_pin.sym} 800 400 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 840 430 0 1 {name=l77 lab=s1}
C {lab_pin.sym} 840 400 0 1 {name=l78 lab=vss}
T {diode under the input NMOS lifts the trip to mid supply} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=M18 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 800 600 0 0 {name=l80 lab=s1}
C {lab_pin.sym} 840 630 0 1 {name=l81 lab=f1}
C {lab_pin.sym} 840 600 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=M19 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l83 lab=f1}
C {lab_pin.sym} 800 800 0 0 {name=l84 lab=nt}
C {lab_pin.sym} 840 830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 840 800 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1000 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1030 0 1 {name=l87 lab=a2}
C {lab_pin.sym} 800 1000 0 0 {name=l88 lab=y1}
C {lab_pin.sym} 840 970 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 840 1000 0 1 {name=l90 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1200 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l91 lab=a2}
C {lab_pin.sym} 800 1200 0 0 {name=l92 lab=y1}
C {lab_pin.sym} 840 1230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 840 1200 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1400 0 0 {name=M22 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1430 0 1 {name=l95 lab=t2}
C {lab_pin.sym} 800 1400 0 0 {name=l96 lab=pb}
C {lab_pin.sym} 840 1370 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 840 1400 0 1 {name=l98 lab=vdda}
T {k copies of the pb diode, repeated for own mismatch} 860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M23 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l99 lab=t2}
C {lab_pin.sym} 1060 0 0 0 {name=l100 lab=pb}
C {lab_pin.sym} 1100 -30 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1100 0 0 1 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l103 lab=t2}
C {lab_pin.sym} 1060 200 0 0 {name=l104 lab=pb}
C {lab_pin.sym} 1100 170 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 1100 200 0 1 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l107 lab=n2}
C {lab_pin.sym} 1060 400 0 0 {name=l108 lab=a2}
C {lab_pin.sym} 1100 370 0 1 {name=l109 lab=t2}
C {lab_pin.sym} 1100 400 0 1 {name=l110 lab=vdda}
T {switch next to the node} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l111 lab=n2}
C {lab_pin.sym} 1060 600 0 0 {name=l112 lab=a2}
C {lab_pin.sym} 1100 630 0 1 {name=l113 lab=u2}
C {lab_pin.sym} 1100 600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=M27 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l115 lab=u2}
C {lab_pin.sym} 1060 800 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 1100 830 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l118 lab=vss}
T {k copies of the nb diode} 1120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1000 0 0 {name=M28 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l119 lab=u2}
C {lab_pin.sym} 1060 1000 0 0 {name=l120 lab=nb}
C {lab_pin.sym} 1100 1030 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=M29 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l123 lab=u2}
C {lab_pin.sym} 1060 1200 0 0 {name=l124 lab=nb}
C {lab_pin.sym} 1100 1230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 1400 0 0 {name=C2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1370 0 1 {name=l127 lab=n2}
C {lab_pin.sym} 1080 1430 0 1 {name=l128 lab=vss}
T {stage MIM, 30 fF of the node's 35 fF} 1120 1340 0 0 0.2 0.2 {}
C {capa.sym} 1340 0 0 0 {name=CW2 m=1 value=2.5f}
C {lab_pin.sym} 1340 -30 0 1 {name=l129 lab=n2}
C {lab_pin.sym} 1340 30 0 1 {name=l130 lab=vss}
T {estimated wiring of the stage node, dropped once the ring is extracted} 1380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=M30 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 230 0 1 {name=l131 lab=h2}
C {lab_pin.sym} 1320 200 0 0 {name=l132 lab=ithr}
C {lab_pin.sym} 1360 170 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1360 200 0 1 {name=l134 lab=vdda}
T {header and footer cap the crowbar near 170 nA} 1380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 430 0 1 {name=l135 lab=y2}
C {lab_pin.sym} 1320 400 0 0 {name=l136 lab=n2}
C {lab_pin.sym} 1360 370 0 1 {name=l137 lab=h2}
C {lab_pin.sym} 1360 400 0 1 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 600 0 0 {name=M32 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l139 lab=y2}
C {lab_pin.sym} 1320 600 0 0 {name=l140 lab=n2}
C {lab_pin.sym} 1360 630 0 1 {name=l141 lab=s2}
C {lab_pin.sym} 1360 600 0 1 {name=l142 lab=vss}
T {diode under the input NMOS lifts the trip to mid supply} 1380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=M33 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l143 lab=s2}
C {lab_pin.sym} 1320 800 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 1360 830 0 1 {name=l145 lab=f2}
C {lab_pin.sym} 1360 800 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=M34 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 970 0 1 {name=l147 lab=f2}
C {lab_pin.sym} 1320 1000 0 0 {name=l148 lab=nt}
C {lab_pin.sym} 1360 1030 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1360 1000 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1200 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1230 0 1 {name=l151 lab=a3}
C {lab_pin.sym} 1320 1200 0 0 {name=l152 lab=y2}
C {lab_pin.sym} 1360 1170 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 1360 1200 0 1 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1400 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1370 0 1 {name=l155 lab=a3}
C {lab_pin.sym} 1320 1400 0 0 {name=l156 lab=y2}
C {lab_pin.sym} 1360 1430 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1360 1400 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M37 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l159 lab=t3}
C {lab_pin.sym} 1580 0 0 0 {name=l160 lab=pb}
C {lab_pin.sym} 1620 -30 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l162 lab=vdda}
T {k copies of the pb diode, repeated for own mismatch} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M38 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l163 lab=t3}
C {lab_pin.sym} 1580 200 0 0 {name=l164 lab=pb}
C {lab_pin.sym} 1620 170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 1620 200 0 1 {name=l166 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M39 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l167 lab=t3}
C {lab_pin.sym} 1580 400 0 0 {name=l168 lab=pb}
C {lab_pin.sym} 1620 370 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} 1620 400 0 1 {name=l170 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l171 lab=n3}
C {lab_pin.sym} 1580 600 0 0 {name=l172 lab=a3}
C {lab_pin.sym} 1620 570 0 1 {name=l173 lab=t3}
C {lab_pin.sym} 1620 600 0 1 {name=l174 lab=vdda}
T {switch next to the node} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l175 lab=n3}
C {lab_pin.sym} 1580 800 0 0 {name=l176 lab=a3}
C {lab_pin.sym} 1620 830 0 1 {name=l177 lab=u3}
C {lab_pin.sym} 1620 800 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M42 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l179 lab=u3}
C {lab_pin.sym} 1580 1000 0 0 {name=l180 lab=nb}
C {lab_pin.sym} 1620 1030 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l182 lab=vss}
T {k copies of the nb diode} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M43 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l183 lab=u3}
C {lab_pin.sym} 1580 1200 0 0 {name=l184 lab=nb}
C {lab_pin.sym} 1620 1230 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M44 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l187 lab=u3}
C {lab_pin.sym} 1580 1400 0 0 {name=l188 lab=nb}
C {lab_pin.sym} 1620 1430 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 0 0 0 {name=C3 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l191 lab=n3}
C {lab_pin.sym} 1860 30 0 1 {name=l192 lab=vss}
T {stage MIM, 30 fF of the node's 35 fF} 1900 -60 0 0 0.2 0.2 {}
C {capa.sym} 1860 200 0 0 {name=CW3 m=1 value=2.5f}
C {lab_pin.sym} 1860 170 0 1 {name=l193 lab=n3}
C {lab_pin.sym} 1860 230 0 1 {name=l194 lab=vss}
T {estimated wiring of the stage node, dropped once the ring is extracted} 1900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 400 0 0 {name=M45 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 430 0 1 {name=l195 lab=h3}
C {lab_pin.sym} 1840 400 0 0 {name=l196 lab=ithr}
C {lab_pin.sym} 1880 370 0 1 {name=l197 lab=vdda}
C {lab_pin.sym} 1880 400 0 1 {name=l198 lab=vdda}
T {header and footer cap the crowbar near 170 nA} 1900 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 600 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 630 0 1 {name=l199 lab=y3}
C {lab_pin.sym} 1840 600 0 0 {name=l200 lab=n3}
C {lab_pin.sym} 1880 570 0 1 {name=l201 lab=h3}
C {lab_pin.sym} 1880 600 0 1 {name=l202 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=M47 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l203 lab=y3}
C {lab_pin.sym} 1840 800 0 0 {name=l204 lab=n3}
C {lab_pin.sym} 1880 830 0 1 {name=l205 lab=s3}
C {lab_pin.sym} 1880 800 0 1 {name=l206 lab=vss}
T {diode under the input NMOS lifts the trip to mid supply} 1900 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1000 0 0 {name=M48 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 970 0 1 {name=l207 lab=s3}
C {lab_pin.sym} 1840 1000 0 0 {name=l208 lab=s3}
C {lab_pin.sym} 1880 1030 0 1 {name=l209 lab=f3}
C {lab_pin.sym} 1880 1000 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1200 0 0 {name=M49 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1170 0 1 {name=l211 lab=f3}
C {lab_pin.sym} 1840 1200 0 0 {name=l212 lab=nt}
C {lab_pin.sym} 1880 1230 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1880 1200 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1400 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1430 0 1 {name=l215 lab=a1}
C {lab_pin.sym} 1840 1400 0 0 {name=l216 lab=y3}
C {lab_pin.sym} 1880 1370 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 1880 1400 0 1 {name=l218 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l219 lab=a1}
C {lab_pin.sym} 2100 0 0 0 {name=l220 lab=osc_en}
C {lab_pin.sym} 2140 -30 0 1 {name=l221 lab=vdda}
C {lab_pin.sym} 2140 0 0 1 {name=l222 lab=vdda}
T {long, since osc_en may sit 0.24 V under vdda} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l223 lab=a1}
C {lab_pin.sym} 2100 200 0 0 {name=l224 lab=y3}
C {lab_pin.sym} 2140 230 0 1 {name=l225 lab=x3}
C {lab_pin.sym} 2140 200 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 400 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l227 lab=x3}
C {lab_pin.sym} 2100 400 0 0 {name=l228 lab=osc_en}
C {lab_pin.sym} 2140 430 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2140 400 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 600 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 630 0 1 {name=l231 lab=out}
C {lab_pin.sym} 2100 600 0 0 {name=l232 lab=a1}
C {lab_pin.sym} 2140 570 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} 2140 600 0 1 {name=l234 lab=vdda}
T {decoupling inverter} 2160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 770 0 1 {name=l235 lab=out}
C {lab_pin.sym} 2100 800 0 0 {name=l236 lab=a1}
C {lab_pin.sym} 2140 830 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 2140 800 0 1 {name=l238 lab=vss}
