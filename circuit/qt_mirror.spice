* Generated from xschem/qt_mirror.sch by make netlists; do not edit.
.subckt qt_mirror vss x out ilim
*.PININFO vss:B x:B out:B ilim:B
XM7 ilim ilim vss vss sg13_lv_nmos w=4u l=32u ng=1 m=1
XM2 x x net1 vss sg13_lv_nmos w=10u l=2u ng=1 m=1
XM1 net1 x net2 vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM5 net2 ilim vss vss sg13_lv_nmos w=4u l=32u ng=1 m=1
XM4 out x net3 vss sg13_lv_nmos w=10u l=2u ng=1 m=1
XM3 net3 x net4 vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM6 net4 ilim vss vss sg13_lv_nmos w=4u l=32u ng=1 m=1
.ends
