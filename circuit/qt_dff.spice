* Generated from xschem/qt_dff.sch by make netlists; do not edit.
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
