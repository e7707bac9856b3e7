* settle: one switch from the reference to open input, with preset and guard, against an input that stays open
* The probes give the mirror's output current, which the ring integrates once pb has settled.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../circuit/qt_ring.spice
.include sources.spice
.param vdd=1.2 vddd=1.2
.param tclk=62.5n tswitch=3u
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14
* one frame of N = 700 clocks after a guard of 32 clocks, preset high for its first 16
.param tframe={tswitch + 32 * tclk} nframe=700

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.6
vsel_s sel_s 0 0
vsel_r sel_r 0 pwl(0 {vddd} {tswitch} {vddd} {tswitch + 1n} 0)
vpreset preset 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} {vddd} {tswitch + 16 * tclk} {vddd} {tswitch + 16 * tclk + 1n} 0)
vopen open 0 0
* the rings are held, so they load pb as in operation and the run can take long steps
ven osc_en 0 0

* switched: the reference leaves node X at tswitch
xsensor vcm sens qt_sensor iin=0
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n
* the front end's blocks, placed here so that the probe sits at the mirror's output
xbias vdda 0 ibias x tail_s tail_r ilim ithr isch vpn vpp fol_s fol_r qt_bias
xrgc_sens vdda 0 vcm sens is tail_s comp_s fol_s lev_s qt_rgc
xrgc_ical vdda 0 vcm ical ir tail_r comp_r fol_r lev_r qt_rgc
xrgain_s comp_s lev_s 0 rhigh w=0.5u l=3000u m=1 b=0
xccomp_r comp_r 0 cap_cmim w=48u l=48u m=1
xsel vdda 0 is ir x pb vpn vpp sel_s sel_r preset qt_sel
xmirror 0 x mout ilim qt_mirror
vprobe pb mout 0
xring vdda 0 pb ithr osc_en ring qt_ring
xschmitt vdda 0 vddd isch ring restored qt_schmitt

* steady: the same circuit with the input open throughout
xsensor2 vcm sens2 qt_sensor iin=0
xical2 vcm ical2 qt_reference iref=80n
xibias2 vcm ibias2 qt_reference iref=100n
xbias2 vdda 0 ibias2 x2 tail_s2 tail_r2 ilim2 ithr2 isch2 vpn2 vpp2 fol_s2 fol_r2 qt_bias
xrgc_sens2 vdda 0 vcm sens2 is2 tail_s2 comp_s2 fol_s2 lev_s2 qt_rgc
xrgc_ical2 vdda 0 vcm ical2 ir2 tail_r2 comp_r2 fol_r2 lev_r2 qt_rgc
xrgain_s2 comp_s2 lev_s2 0 rhigh w=0.5u l=3000u m=1 b=0
xccomp_r2 comp_r2 0 cap_cmim w=48u l=48u m=1
xsel2 vdda 0 is2 ir2 x2 pb2 vpn2 vpp2 sel_s open open qt_sel
xmirror2 0 x2 mout2 ilim2 qt_mirror
vprobe2 pb2 mout2 0
xring2 vdda 0 pb2 ithr2 osc_en ring2 qt_ring
xschmitt2 vdda 0 vddd isch2 ring2 restored2 qt_schmitt

.tran 2n 50u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save i(vprobe) i(vprobe2)
run
let excess = i(vprobe) - i(vprobe2)
meas tran charge integ excess from=5u to=48.75u
* one LSB of input current for one frame of 700 clocks
let settle_lsb = abs(charge) / (100n / 255 * 700 * 62.5n)
meas tran ileft avg excess from=48u to=48.75u
echo "settle_lsb = $&settle_lsb"
let excess_end_pa = 1e12 * ileft
echo "excess_end_pa = $&excess_end_pa"
rusage time
.endc
.end
