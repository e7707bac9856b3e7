* Generated from xschem/qt_xor.sch by make netlists; do not edit.
.subckt qt_xor vddd vss a b y
*.PININFO vddd:B vss:B a:I b:I y:O
XM1 an a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 an a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 bn b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM4 bn b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM5 up a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM6 up b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM7 y an up vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM8 y bn up vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM9 y a dn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 dn1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 y an dn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 dn2 bn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
