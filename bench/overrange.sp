* overrange: ring frequency with 1 uA and 10 uA into sens, front end, ring and restorer loaded by the held edge detector

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../circuit/qt_core.spice
.include sources.spice
.param vdd=1.2 vddd=1.2 iin=1u
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin={iin}
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n
* the clock is held high, as in the osc deck, so the first flip-flop's master is shut and follows no ring edge
vclk clk 0 {vddd}
ven osc_en 0 pulse(0 {vddd} 0.5u 1n 1n 1 2)
vpreset preset 0 0
vsel_s sel_s 0 {vddd}
vsel_r sel_r 0 0
vhalf half 0 {vddd/2}

xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core

.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(xcore.restored) v(half)
let f_all = vector(2)
let k = 0
foreach current 1u 10u
  alterparam iin=$current
  reset
  tran 2n 3u
  let f_mhz = -1
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(xcore.restored)=v(half) rise=2
  meas tran tstop when v(xcore.restored)=v(half) rise=6
  if tstop > tstart
    let f_mhz = 4 / (tstop - tstart) / 1e6
  end
  let f_all[k] = f_mhz
  echo "f at $current: $&f_mhz MHz"
  destroy all
  let k = k + 1
end
* a run without four periods voids the figure, since -1 fails a lone max
let f_max_mhz = vecmax(f_all)
if vecmin(f_all) < 0
  let f_max_mhz = -1
end
echo "f_max_mhz = $&f_max_mhz"
.endc
.end
