* Generated from xschem/qt_rgc.sch by make netlists; do not edit.
.subckt qt_rgc vdda vss vcm in out tail comp
*.PININFO vdda:B vss:B vcm:I in:B out:B tail:B comp:B
XM1 d1 vcm tail vss sg13_lv_nmos w=1u l=16u ng=1 m=1
XM2 comp in tail vss sg13_lv_nmos w=1u l=16u ng=1 m=1
XM3 d1 d1 vdda vdda sg13_lv_pmos w=4u l=4u ng=1 m=1
XM4 comp d1 vdda vdda sg13_lv_pmos w=4.06u l=4u ng=1 m=1
XM5 lev lev tail vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM6 out comp in in sg13_lv_pmos w=100u l=0.5u ng=10 m=1
XR1 comp lev vss rhigh w=0.5u l=2700u m=1 b=0
.ends
