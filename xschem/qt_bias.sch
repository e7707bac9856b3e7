v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/bias_and_input.py. Edit the script, then run make schematics.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -200 -380 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=ped}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=tail_s}
C {iopin.sym} -200 -280 0 0 {name=p6 lab=tail_r}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=ilim}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=ithr}
C {iopin.sym} -200 -220 0 0 {name=p9 lab=isch}
C {iopin.sym} -200 -200 0 0 {name=p10 lab=vpn}
C {iopin.sym} -200 -180 0 0 {name=p11 lab=vpp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=vss}
T {reference diode, 100 nA from ibias} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=4u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l16 lab=tail_s}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 320 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=vss}
T {460 nA sensor amplifier tail, width trimmed in simulation for the narrow-width effect} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M3 l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l20 lab=tail_r}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 320 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l23 lab=vss}
T {0.6x, 60 nA ical amplifier tail} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l24 lab=ithr}
C {lab_pin.sym} 280 600 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l27 lab=vss}
T {0.5x, 50 nA load-inverter bias} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l28 lab=isch}
C {lab_pin.sym} 280 800 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 320 830 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l31 lab=vss}
T {0.5x, 50 nA restorer bias} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l32 lab=pref}
C {lab_pin.sym} 280 1000 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 320 1030 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l35 lab=vss}
T {copy of M1, about 145 nA at its higher drain voltage} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M7 l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l36 lab=vpp}
C {lab_pin.sym} 280 1200 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 320 1230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l39 lab=vss}
T {0.4x, 40 nA out of the vpp replica} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=M8 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l40 lab=pref}
C {lab_pin.sym} 280 1400 0 0 {name=l41 lab=pref}
C {lab_pin.sym} 320 1370 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 320 1400 0 1 {name=l43 lab=vdda}
T {PMOS reference, ten 1u/4u fingers} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M9 l=14u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l44 lab=ped}
C {lab_pin.sym} 540 0 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 580 -30 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 580 0 0 1 {name=l47 lab=vdda}
T {4 nA pedestal, one finger lengthened to 14u, trimmed in simulation} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=M10 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l48 lab=ilim}
C {lab_pin.sym} 540 200 0 0 {name=l49 lab=pref}
C {lab_pin.sym} 580 170 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 580 200 0 1 {name=l51 lab=vdda}
T {ten fingers, 130 to 145 nA limiter bias} 600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 400 0 0 {name=M11 l=14u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l52 lab=vpn}
C {lab_pin.sym} 540 400 0 0 {name=l53 lab=pref}
C {lab_pin.sym} 580 370 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 580 400 0 1 {name=l55 lab=vdda}
T {ten copies of the pedestal device, so vpn tracks the pedestal at every corner} 600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M12 l=20u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l56 lab=vpr}
C {lab_pin.sym} 540 600 0 0 {name=l57 lab=vpn}
C {lab_pin.sym} 580 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l59 lab=vss}
T {ten copies of the mirror's M1, 4 nA each} 600 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=M13 l=4u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l60 lab=vpn}
C {lab_pin.sym} 540 800 0 0 {name=l61 lab=vpn}
C {lab_pin.sym} 580 830 0 1 {name=l62 lab=vpr}
C {lab_pin.sym} 580 800 0 1 {name=l63 lab=vss}
T {ten copies of the mirror's M2} 600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=M14 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 1 {name=l64 lab=vpp}
C {lab_pin.sym} 540 1000 0 0 {name=l65 lab=vpp}
C {lab_pin.sym} 580 970 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 580 1000 0 1 {name=l67 lab=vdda}
T {ten copies of the ring's 1u/4u bias diode} 600 940 0 0 0.2 0.2 {}
T {The replicas carry ten times the pedestal in ten unit copies, so they sit at the open-input voltage of x and pb.} -400 200 0 0 0.2 0.2 {}
