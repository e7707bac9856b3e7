* Generated from xschem/qt_mirror.sch by make netlists; do not edit.
.subckt qt_mirror vss x out ilim
*.PININFO vss:B x:B out:B ilim:B
XM1 n1 x s1 vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM2 x x n1 vss sg13_lv_nmos w=20u l=4u ng=1 m=1
XM3 n2 x s2 vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM4 out x n2 vss sg13_lv_nmos w=20u l=4u ng=1 m=1
XM5 s1 ilim vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM6 s2 ilim vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM7 ilim ilim vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
