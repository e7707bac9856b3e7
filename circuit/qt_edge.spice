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

* expanding   symbol:  xschem/qt_dff.sym # of pins=5
.subckt qt_dff vddd vss d clk q
*.PININFO vddd:B vss:B d:I clk:I q:O
XM1 ckn clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 ckn clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 ckp ckn vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM4 ckp ckn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM5 m ckp d vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM6 d ckn m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM7 mb m vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM8 mb m vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM9 mf mb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM10 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM11 m ckn mf vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM12 mf ckp m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM13 s ckn mb vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM14 mb ckp s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM15 q s vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM16 q s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM17 sf q vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM18 sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM19 s ckp sf vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM20 sf ckn s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends


* expanding   symbol:  xschem/qt_xor.sym # of pins=5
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

