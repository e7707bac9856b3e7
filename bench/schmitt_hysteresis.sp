* schmitt_hysteresis: restorer alone on a 6 mV/us triangle, trip points up and down

.include ../circuit/qt_schmitt.spice
.param vdd=1.2 vddd=1.2
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* isch as qt_bias delivers it, a 50 nA sink
iisch isch 0 50n
vin in 0 pwl(0 0 1u 0 201u {vdd} 401u 0)
* next stage, the edge detector's first inverter
cload out 0 2f
vhalf half 0 {vddd/2}

xdut vdda 0 vddd isch in out qt_schmitt

.tran 20n 401u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(in) v(out) v(half)
run
meas tran vup find v(in) when v(out)=v(half) rise=1
meas tran vdown find v(in) when v(out)=v(half) fall=1
let hyst_mv = (vup - vdown) * 1000
echo "vup_v = $&vup"
echo "vdown_v = $&vdown"
echo "hyst_mv = $&hyst_mv"
.endc
.end
