* startup: supply ramp, then enable with zero input current and the bias at its low end

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../circuit/qt_core.spice
.include sources.spice
.param vdd=1.2 vddd=1.2
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14
* ibias at 3/4 puts the pedestal at its low end of 3 nA, and slows every other bias as well
.param ibias_low=75n

vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin=0
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref={ibias_low}
* the clock is held high with vddd, as in the osc deck, so the first flip-flop's master is shut and follows no ring edge
vclk clk vddd 0
* the logic holds osc_en low and preset high until one clock after reset release at 12 us
ven osc_en 0 pwl(0 0 12u 0 12.001u {vddd})
vpreset preset 0 pwl(0 0 10u {vddd} 12u {vddd} 12.001u 0)
vsel_s sel_s 0 pwl(0 0 10u {vddd})
vsel_r sel_r 0 0
vhalf half 0 pwl(0 0 10u {vddd/2})

xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core

* ramps of microseconds at zero input need no finer step than 10 ns
.tran 10n 76u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(xcore.restored) v(half)
run
wrdata startup.dat v(xcore.restored) v(half)
rusage time
.endc
.end
