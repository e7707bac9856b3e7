* Generated from xschem/qt_schmitt.sch by make netlists; do not edit.
.subckt qt_schmitt vdda vss vddd isch in out
*.PININFO vdda:B vss:B vddd:B isch:B in:I out:O
XM1 isch isch vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM2 ns isch vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
XM3 ns ns vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM4 hp isch vdda vdda sg13_lv_pmos w=9.5u l=4u ng=1 m=1
XM5 y in hp vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 y in fn vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM7 fn ns vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
XM10 kp isch vdda vdda sg13_lv_pmos w=6u l=4u ng=1 m=1
XM11 y w kp vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM12 y w kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 kn ns vss vss sg13_lv_nmos w=3.15u l=4u ng=1 m=1
XM8 w y vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 w y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 z w vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XM15 z w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM16 out z vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM17 out z vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
