* Generated from xschem/qt_bias.sch by make netlists; do not edit.
.subckt qt_bias vdda vss ibias ped tail_s tail_r ilim ithr isch vpn vpp
*.PININFO vdda:B vss:B ibias:B ped:B tail_s:B tail_r:B ilim:B ithr:B isch:B vpn:B vpp:B
XM1 ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XM2 tail_s ibias vss vss sg13_lv_nmos w=6.4u l=4u ng=1 m=1
XM3 tail_r ibias vss vss sg13_lv_nmos w=1.2u l=4u ng=1 m=1
XM4 ithr ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM5 isch ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM6 pref ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XM7 vpp ibias vss vss sg13_lv_nmos w=0.8u l=4u ng=1 m=1
XM8 pref pref vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
XM9 ped pref vdda vdda sg13_lv_pmos w=1u l=14u ng=1 m=1
XM10 ilim pref vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
XM11 vpn pref vdda vdda sg13_lv_pmos w=10u l=14u ng=10 m=1
XM12 vpr vpn vss vss sg13_lv_nmos w=10u l=20u ng=10 m=1
XM13 vpn vpn vpr vss sg13_lv_nmos w=200u l=4u ng=10 m=1
XM14 vpp vpp vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
.ends
