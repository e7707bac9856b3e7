v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p_vdda lab=vdda}
C {iopin.sym} 0 540 0 1 {name=p_vss lab=vss}
C {iopin.sym} 0 360 0 1 {name=p_ibias lab=ibias}
C {iopin.sym} 520 150 0 0 {name=p_ped lab=ped}
C {iopin.sym} 520 390 0 0 {name=p_tail_s lab=tail_s}
C {iopin.sym} 720 390 0 0 {name=p_tail_r lab=tail_r}
C {iopin.sym} 720 150 0 0 {name=p_ilim lab=ilim}
C {iopin.sym} 920 390 0 0 {name=p_ithr lab=ithr}
C {iopin.sym} 1120 390 0 0 {name=p_isch lab=isch}
C {iopin.sym} 1800 230 0 0 {name=p_vpn lab=vpn}
C {iopin.sym} 2600 200 0 0 {name=p_vpp lab=vpp}
C {iopin.sym} 1320 390 0 0 {name=p_fol_s lab=fol_s}
C {iopin.sym} 1520 390 0 0 {name=p_fol_r lab=fol_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 410 120 360 {lab=ibias}
N 0 360 1460 360 {lab=ibias}
N 80 440 60 440 {lab=ibias}
N 60 440 60 360 {lab=ibias}
T {reference diode,} 40 570 0 0 0.2 0.2 {}
T {100 nA from ibias} 40 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 440 260 440 {lab=ibias}
N 260 440 260 360 {lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M8 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 130 320 190 {lab=pref}
N 320 190 320 410 {lab=pref}
N 280 100 260 100 {lab=pref}
N 260 100 260 190 {lab=pref}
N 260 190 2060 190 {lab=pref}
T {copy of M1, about 145 nA} 240 570 0 0 0.2 0.2 {}
T {at its higher drain voltage} 240 585 0 0 0.2 0.2 {}
T {PMOS reference,} 240 220 0 0 0.2 0.2 {}
T {ten 1u/4u fingers} 240 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M9 l=14u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 100 460 100 {lab=pref}
N 460 100 460 190 {lab=pref}
N 520 130 520 150 {lab=ped}
T {4 nA pedestal, one finger} 440 220 0 0 0.2 0.2 {}
T {lengthened to 14u,} 440 235 0 0 0.2 0.2 {}
T {trimmed in simulation} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M10 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 100 660 100 {lab=pref}
N 660 100 660 190 {lab=pref}
N 720 130 720 150 {lab=ilim}
T {ten fingers, 130 to} 640 220 0 0 0.2 0.2 {}
T {145 nA limiter bias} 640 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M2 l=4u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 440 460 440 {lab=ibias}
N 460 440 460 360 {lab=ibias}
N 520 410 520 390 {lab=tail_s}
T {460 nA sensor amplifier tail,} 440 570 0 0 0.2 0.2 {}
T {width trimmed in simulation} 440 585 0 0 0.2 0.2 {}
T {for the narrow-width effect} 440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=M3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 440 660 440 {lab=ibias}
N 660 440 660 360 {lab=ibias}
N 720 410 720 390 {lab=tail_r}
T {10 nA ical amplifier tail,} 640 570 0 0 0.2 0.2 {}
T {low so a small MIM sets} 640 585 0 0 0.2 0.2 {}
T {its bandwidth} 640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 440 860 440 {lab=ibias}
N 860 440 860 360 {lab=ibias}
N 920 410 920 390 {lab=ithr}
T {0.5x, 50 nA} 840 570 0 0 0.2 0.2 {}
T {load-inverter bias} 840 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 440 1060 440 {lab=ibias}
N 1060 440 1060 360 {lab=ibias}
N 1120 410 1120 390 {lab=isch}
T {0.5x, 50 nA} 1040 570 0 0 0.2 0.2 {}
T {restorer bias} 1040 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=M15 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1280 440 1260 440 {lab=ibias}
N 1260 440 1260 360 {lab=ibias}
N 1320 410 1320 390 {lab=fol_s}
T {20 nA sink of the} 1240 570 0 0 0.2 0.2 {}
T {sensor loop's follower} 1240 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=M16 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1480 440 1460 440 {lab=ibias}
N 1460 440 1460 360 {lab=ibias}
N 1520 410 1520 390 {lab=fol_r}
T {20 nA sink of the} 1440 570 0 0 0.2 0.2 {}
T {ical loop's follower} 1440 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M11 l=14u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 100 1660 100 {lab=pref}
N 1660 100 1660 190 {lab=pref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 280 0 0 {name=M13 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=M12 l=20u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 310 1720 410 {lab=mid_n}
N 1640 230 1640 440 {lab=vpn}
N 1640 440 1680 440 {lab=vpn}
N 1640 280 1680 280 {lab=vpn}
T {ten copies of the mirror's M2} 1640 570 0 0 0.2 0.2 {}
T {over ten of its M1,} 1640 585 0 0 0.2 0.2 {}
T {4 nA each} 1640 600 0 0 0.2 0.2 {}
N 1720 130 1720 250 {lab=vpn}
N 1720 230 1640 230 {lab=vpn}
N 1720 230 1800 230 {lab=vpn}
T {ten copies of the} 1640 220 0 0 0.2 0.2 {}
T {pedestal device, so the} 1640 235 0 0 0.2 0.2 {}
T {replicas track it} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M19 l=14u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2080 100 2060 100 {lab=pref}
N 2060 100 2060 190 {lab=pref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 280 0 0 {name=M20 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=M21 l=20u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 310 2120 410 {lab=mid_r}
N 2040 230 2040 440 {lab=vpr}
N 2040 440 2080 440 {lab=vpr}
N 2040 280 2080 280 {lab=vpr}
T {the vpn replica again, as} 2040 570 0 0 0.2 0.2 {}
T {the gate of vpp's sink} 2040 585 0 0 0.2 0.2 {}
N 2120 130 2120 250 {lab=vpr}
N 2120 230 2040 230 {lab=vpr}
N 2120 230 2440 230 {lab=vpr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=M14 l=4u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 280 0 0 {name=M17 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 440 0 0 {name=M18 l=20u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 310 2520 410 {lab=mid_p}
N 2440 230 2440 440 {lab=vpr}
N 2440 440 2480 440 {lab=vpr}
N 2440 280 2480 280 {lab=vpr}
T {copy of the mirror's output} 2440 570 0 0 0.2 0.2 {}
T {stack, so M14 carries ten} 2440 585 0 0 0.2 0.2 {}
T {times its open-input current} 2440 600 0 0 0.2 0.2 {}
N 2520 130 2520 250 {lab=vpp}
N 2480 100 2460 100 {lab=vpp}
N 2460 100 2460 160 {lab=vpp}
N 2460 160 2520 160 {lab=vpp}
N 2520 200 2600 200 {lab=vpp}
T {ten copies of the ring's} 2500 220 0 0 0.2 0.2 {}
T {1u/4u bias diode} 2500 235 0 0 0.2 0.2 {}
T {The replicas carry ten times the pedestal in ten unit copies, so vpn and vpp} 1700 640 0 0 0.2 0.2 {}
T {sit at the open-input voltage of x and pb at every corner.} 1700 655 0 0 0.2 0.2 {}
N 0 0 2520 0 {lab=vdda}
N 320 70 320 0 {lab=vdda}
N 320 100 400 100 {lab=vdda}
C {lab_pin.sym} 400 100 0 1 {name=l1 lab=vdda}
N 520 70 520 0 {lab=vdda}
N 520 100 600 100 {lab=vdda}
C {lab_pin.sym} 600 100 0 1 {name=l2 lab=vdda}
N 720 70 720 0 {lab=vdda}
N 720 100 800 100 {lab=vdda}
C {lab_pin.sym} 800 100 0 1 {name=l3 lab=vdda}
N 1720 70 1720 0 {lab=vdda}
N 1720 100 1800 100 {lab=vdda}
C {lab_pin.sym} 1800 100 0 1 {name=l4 lab=vdda}
N 2120 70 2120 0 {lab=vdda}
N 2120 100 2200 100 {lab=vdda}
C {lab_pin.sym} 2200 100 0 1 {name=l5 lab=vdda}
N 2520 70 2520 0 {lab=vdda}
N 2520 100 2600 100 {lab=vdda}
C {lab_pin.sym} 2600 100 0 1 {name=l6 lab=vdda}
N 0 540 2520 540 {lab=vss}
N 120 470 120 540 {lab=vss}
N 120 440 200 440 {lab=vss}
C {lab_pin.sym} 200 440 0 1 {name=l7 lab=vss}
N 320 470 320 540 {lab=vss}
N 320 440 400 440 {lab=vss}
C {lab_pin.sym} 400 440 0 1 {name=l8 lab=vss}
N 520 470 520 540 {lab=vss}
N 520 440 600 440 {lab=vss}
C {lab_pin.sym} 600 440 0 1 {name=l9 lab=vss}
N 720 470 720 540 {lab=vss}
N 720 440 800 440 {lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l10 lab=vss}
N 920 470 920 540 {lab=vss}
N 920 440 1000 440 {lab=vss}
C {lab_pin.sym} 1000 440 0 1 {name=l11 lab=vss}
N 1120 470 1120 540 {lab=vss}
N 1120 440 1200 440 {lab=vss}
C {lab_pin.sym} 1200 440 0 1 {name=l12 lab=vss}
N 1320 470 1320 540 {lab=vss}
N 1320 440 1400 440 {lab=vss}
C {lab_pin.sym} 1400 440 0 1 {name=l13 lab=vss}
N 1520 470 1520 540 {lab=vss}
N 1520 440 1600 440 {lab=vss}
C {lab_pin.sym} 1600 440 0 1 {name=l14 lab=vss}
N 1720 470 1720 540 {lab=vss}
N 1720 440 1800 440 {lab=vss}
C {lab_pin.sym} 1800 440 0 1 {name=l15 lab=vss}
N 2120 470 2120 540 {lab=vss}
N 2120 440 2200 440 {lab=vss}
C {lab_pin.sym} 2200 440 0 1 {name=l16 lab=vss}
N 2520 470 2520 540 {lab=vss}
N 2520 440 2600 440 {lab=vss}
C {lab_pin.sym} 2600 440 0 1 {name=l17 lab=vss}
N 1720 280 1800 280 {lab=vss}
C {lab_pin.sym} 1800 280 0 1 {name=l18 lab=vss}
N 2120 280 2200 280 {lab=vss}
C {lab_pin.sym} 2200 280 0 1 {name=l19 lab=vss}
N 2520 280 2600 280 {lab=vss}
C {lab_pin.sym} 2600 280 0 1 {name=l20 lab=vss}
T {Typed out by xschem/generate/front_end.py. Edit the script, then run make schematics.} -100 -260 0 0 0.3 0.3 {}
