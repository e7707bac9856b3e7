* Generated from xschem/qt_ring.sch by make netlists; do not edit.
.subckt qt_ring vdda vss pb ithr osc_en out
*.PININFO vdda:B vss:B pb:B ithr:B osc_en:I out:O
XM1 pb pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM2 net1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM3 net1 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM4 net1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM5 net1 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM6 net1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM7 net1 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM8 net1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM9 net1 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM10 net2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM11 net3 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM12 net2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM13 net3 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM14 net2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM15 net3 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM16 net4 a1 net2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM17 net4 a1 net3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1 net4 vss cap_cmim w=4.5u l=4.5u m=1
CW1 net4 vss 2.5f m=1
XM18 net5 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM19 net7 net4 net5 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM20 net7 net4 net6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM21 net6 net1 vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM22 net8 net7 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM23 net8 net7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 net9 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM25 net10 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM26 net9 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM27 net10 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM28 net9 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM29 net10 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM30 net11 net8 net9 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM31 net11 net8 net10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC2 net11 vss cap_cmim w=4.5u l=4.5u m=1
CW2 net11 vss 2.5f m=1
XM32 net12 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM33 net14 net11 net12 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM34 net14 net11 net13 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM35 net13 net1 vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM36 net15 net14 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM37 net15 net14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM38 net16 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM39 net17 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM40 net16 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM41 net17 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM42 net16 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM43 net17 net1 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM44 net18 net15 net16 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM45 net18 net15 net17 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC3 net18 vss cap_cmim w=4.5u l=4.5u m=1
CW3 net18 vss 2.5f m=1
XM46 net19 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM47 net21 net18 net19 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM48 net21 net18 net20 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM49 net20 net1 vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM50 a1 net21 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM51 a1 net21 net22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM52 net22 osc_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM53 a1 osc_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XM54 out a1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM55 out a1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
