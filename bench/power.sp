* power: analog supply of the front end, ring and restorer at 100 nA, with the edge detector on vddd

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../circuit/qt_core.spice
.include sources.spice
.param vdd=1.2 vddd=1.2 iin=100n
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin={iin}
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n
vclk clk 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n)
ven osc_en 0 pwl(0 0 0.2u 0 0.201u {vddd})
* preset stays low, so the operating point starts the front end settled at its input current
vpreset preset 0 0
vsel_s sel_s 0 {vddd}
vsel_r sel_r 0 0
vhalf half 0 {vddd/2}

xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core

* averaged over three periods from 1 us after enable, once pb and node X have settled

.tran 2n 3.8u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(xcore.restored) v(half) i(vdda) i(vddd) v(vdda) v(vddd)
run
meas tran tstart when v(xcore.restored)=v(half) rise=1 td=1.2u
meas tran tstop when v(xcore.restored)=v(half) rise=4 td=1.2u
meas tran ianalog avg i(vdda) from=$&tstart to=$&tstop
meas tran idigital avg i(vddd) from=$&tstart to=$&tstop
let vdda_uw = -1e6 * ianalog * v(vdda)[0]
let vddd_uw = -1e6 * idigital * v(vddd)[0]
echo "vdda_uw = $&vdda_uw"
echo "vddd_uw = $&vddd_uw"
rusage time
.endc
.end
