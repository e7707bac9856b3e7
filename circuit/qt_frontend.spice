* qt_frontend: input loops, selector, mirror and bias (hand-written)

.subckt qt_frontend vdda vss vcm sens ical ibias pb ithr isch sel_s sel_r preset
xbias vdda vss ibias x tail_s tail_r ilim ithr isch vpn vpp qt_bias
xrgc_sens vdda vss vcm sens is tail_s comp_s qt_rgc
xrgc_ical vdda vss vcm ical ir tail_r comp_r qt_rgc
xsel vdda vss is ir x pb vpn vpp sel_s sel_r preset qt_sel
xmirror vss x pb ilim qt_mirror

* the ical pin has no sensor capacitance, so its loop is compensated at the amplifier output
xccomp_r comp_r vss cap_cmim w=58u l=58u m=1

* estimated wire loads, until the front end is drawn
cw_x x vss 8f
cw_is is vss 3f
cw_ir ir vss 3f
cw_pb pb vss 5f
.ends
