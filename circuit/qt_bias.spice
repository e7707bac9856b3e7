* Generated from xschem/qt_bias.sch by make netlists; do not edit.
.subckt qt_bias vdda vss ibias ped tail_s tail_r ilim ithr isch vpn vpp fol_s fol_r
*.PININFO vdda:B vss:B ibias:B ped:B tail_s:B tail_r:B ilim:B ithr:B isch:B vpn:B vpp:B fol_s:B fol_r:B
XM1 ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XM6 net1 ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XM8 net1 net1 vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
XM9 ped net1 vdda vdda sg13_lv_pmos w=1u l=14u ng=1 m=1
XM10 ilim net1 vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
XM2 tail_s ibias vss vss sg13_lv_nmos w=6.4u l=4u ng=1 m=1
XM3 tail_r ibias vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1
XM4 ithr ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM5 isch ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XM15 fol_s ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XM16 fol_r ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XM11 vpn net1 vdda vdda sg13_lv_pmos w=10u l=14u ng=10 m=1
XM13 vpn vpn net2 vss sg13_lv_nmos w=100u l=2u ng=10 m=1
XM12 net2 vpn vss vss sg13_lv_nmos w=10u l=20u ng=10 m=1
XM19 net4 net1 vdda vdda sg13_lv_pmos w=10u l=14u ng=10 m=1
XM20 net4 net4 net3 vss sg13_lv_nmos w=100u l=2u ng=10 m=1
XM21 net3 net4 vss vss sg13_lv_nmos w=10u l=20u ng=10 m=1
XM14 vpp vpp vdda vdda sg13_lv_pmos w=10u l=4u ng=10 m=1
XM17 vpp net4 net5 vss sg13_lv_nmos w=100u l=2u ng=10 m=1
XM18 net5 net4 vss vss sg13_lv_nmos w=10u l=20u ng=10 m=1
.ends
