* qt_frontend: input loops, selector, mirror and bias (hand-written)

.subckt qt_frontend vdda vss vcm sens ical ibias pb ithr isch sel_s sel_r preset
xbias vdda vss ibias x tail_s tail_r ilim ithr isch vpn vpp fol_s fol_r qt_bias
xrgc_sens vdda vss vcm sens is tail_s comp_s fol_s lev_s qt_rgc
xrgc_ical vdda vss vcm ical ir tail_r comp_r fol_r lev_r qt_rgc
xsel vdda vss is ir x pb vpn vpp sel_s sel_r preset qt_sel
xmirror vss x pb ilim qt_mirror

* sensor loop gain, about 8 MOhm to its level diode
xrgain_s comp_s lev_s vss rhigh w=0.5u l=3000u m=1 b=0

* The ical pin has no sensor capacitance, so its amplifier runs open at its own output
* resistance and this MIM sets the dominant pole.
xccomp_r comp_r vss cap_cmim w=48u l=48u m=1

* estimated wire loads, until the front end is drawn
cw_x x vss 8f
cw_is is vss 3f
cw_ir ir vss 3f
cw_pb pb vss 5f
.ends
