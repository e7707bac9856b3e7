* ring_alone: the ring by itself at 100 nA of iosc

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../circuit/qt_ring.spice
.param vdd=1.2
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14

vdda vdda 0 {vdd}
* the mirror's output, a sink
ipb pb 0 100n
* ithr is a port that the ring leaves unused
vthr ithr 0 0
ven osc_en 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
* next stage, the restorer's input pair
cload out 0 2f
vhalf half 0 {vdd/2}

xdut vdda 0 pb ithr osc_en out qt_ring

.tran 2n 5u
.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
save v(out) v(half)
run
meas tran tstart when v(out)=v(half) rise=3
meas tran tstop when v(out)=v(half) rise=9
meas tran vmean avg v(out) from=$&tstart to=$&tstop
let f100_mhz = 6 / (tstop - tstart) / 1e6
let duty_pct = 50 * vmean / v(half)[0]
echo "f100_mhz = $&f100_mhz"
echo "duty_pct = $&duty_pct"
.endc
.end
