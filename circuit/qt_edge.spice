* Generated from xschem/qt_edge.sch by make netlists; do not edit.
.subckt qt_edge vddd vss in clk edge
*.PININFO vddd:B vss:B in:I clk:I edge:O
XM1 clkb clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 ck clkb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM4 ck clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
x1 vddd vss in ck q1 qt_dff
x2 vddd vss q1 ck q2 qt_dff
x3 vddd vss q1 q2 edge qt_xor
.ends
