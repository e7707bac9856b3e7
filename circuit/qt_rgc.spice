* Generated from xschem/qt_rgc.sch by make netlists; do not edit.
.subckt qt_rgc vdda vss vcm in out tail comp gate lev
*.PININFO vdda:B vss:B vcm:I in:B out:B tail:B comp:B gate:B lev:B
XM7 lev net1 vdda vdda sg13_lv_pmos w=1u l=80u ng=1 m=1
XM3 net1 net1 vdda vdda sg13_lv_pmos w=4u l=16u ng=1 m=1
XM4 comp net1 vdda vdda sg13_lv_pmos w=4u l=16u ng=1 m=1
XM1 net1 vcm tail vss sg13_lv_nmos w=8u l=8u ng=1 m=1
XM2 comp in tail vss sg13_lv_nmos w=8u l=8u ng=1 m=1
XM5 lev lev tail vss sg13_lv_nmos w=1u l=32u ng=1 m=1
XM8 vdda comp gate vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM6 out gate in in sg13_lv_pmos w=100u l=0.5u ng=10 m=1
.ends
