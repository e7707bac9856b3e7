* Generated from xschem/qt_ring.sch by make netlists; do not edit.
.subckt qt_ring vdda vss pb ithr osc_en out
*.PININFO vdda:B vss:B pb:B ithr:B osc_en:I out:O
XM1 pbm1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM1B pb pb pbm1 vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM1C pbm2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM1D pb pb pbm2 vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM2 nb pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM3 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM4 nb pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM5 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM6 nb pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM7 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM8 nb pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM9 nb nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM10 t1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM11 u1 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM12 t1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM13 u1 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM14 t1 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM15 u1 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM16 n1 a1 t1 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM17 n1 a1 u1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1 n1 vss cap_cmim w=2.7u l=2.7u m=1
XM18 h1 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM19 y1 n1 h1 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM20 y1 n1 f1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM21 f1 nb vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM22 a2 y1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM23 a2 y1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 t2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM25 u2 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM26 t2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM27 u2 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM28 t2 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM29 u2 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM30 n2 a2 t2 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM31 n2 a2 u2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC2 n2 vss cap_cmim w=2.7u l=2.7u m=1
XM32 h2 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM33 y2 n2 h2 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM34 y2 n2 f2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM35 f2 nb vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM36 a3 y2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM37 a3 y2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM38 t3 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM39 u3 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM40 t3 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM41 u3 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM42 t3 pb vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM43 u3 nb vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM44 n3 a3 t3 vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM45 n3 a3 u3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC3 n3 vss cap_cmim w=2.7u l=2.7u m=1
XM46 h3 pb vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM47 y3 n3 h3 vdda sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM48 y3 n3 f3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM49 f3 nb vss vss sg13_lv_nmos w=6u l=4u ng=1 m=1
XM50 a1 y3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM51 a1 y3 x3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM52 x3 osc_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM53 a1 osc_en vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XM54 out a1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM55 out a1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
