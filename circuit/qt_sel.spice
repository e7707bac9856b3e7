* Generated from xschem/qt_sel.sch by make netlists; do not edit.
.subckt qt_sel vdda vss is ir x pb vpn vpp sel_s sel_r preset
*.PININFO vdda:B vss:B is:B ir:B x:B pb:B vpn:B vpp:B sel_s:I sel_r:I preset:I
XM1 n_s sel_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 n_s sel_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 e_s n_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 e_s n_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 f_s e_s vdda vdda sg13_lv_pmos w=0.6u l=2u ng=1 m=1
XM6 f_s e_s vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XM7 h_s f_s vdda vdda sg13_lv_pmos w=0.6u l=2u ng=1 m=1
XM8 h_s f_s vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XM9 nor_s e_s vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM10 k_s h_s nor_s vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM11 k_s e_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM12 k_s h_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 gx_s k_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM14 gx_s k_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM15 gd_s e_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM16 gd_s h_s vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM17 gd_s e_s nand_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM18 nand_s h_s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM19 is gx_s x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM20 is gd_s dump_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM21 dm_s dump_s vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM22 dump_s dump_s dm_s vss sg13_lv_nmos w=20u l=4u ng=1 m=1
XM23 n_r sel_r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM24 n_r sel_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM25 e_r n_r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM26 e_r n_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM27 f_r e_r vdda vdda sg13_lv_pmos w=0.6u l=2u ng=1 m=1
XM28 f_r e_r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XM29 h_r f_r vdda vdda sg13_lv_pmos w=0.6u l=2u ng=1 m=1
XM30 h_r f_r vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XM31 nor_r e_r vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM32 k_r h_r nor_r vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM33 k_r e_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM34 k_r h_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM35 gx_r k_r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM36 gx_r k_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM37 gd_r e_r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM38 gd_r h_r vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM39 gd_r e_r nand_r vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM40 nand_r h_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM41 ir gx_r x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM42 ir gd_r dump_r vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM43 dm_r dump_r vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM44 dump_r dump_r dm_r vss sg13_lv_nmos w=20u l=4u ng=1 m=1
XM45 pn preset vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM46 pn preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM47 pp pn vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM48 pp pn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM49 x pp vpn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM50 x pn vpn vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM51 pb pp vpp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM52 pb pn vpp vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
