* osc: front end, ring and restorer at 100 nA, loaded by the edge detector

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../circuit/qt_core.spice
.include sources.spice
.param vdd=1.2 vddd=1.2 iin=100n
* The selector's idle dump diode and the logic's stacked-off nodes carry no current, so leakage alone
* holds them (10 to 600 GOhm at slow_1p32V_m20C), and the operating point's last gmin step could fail
* on them in some mismatch samples. A 1e-14 S floor on every node keeps them solvable and moves no node
* that carries current.
.option gshunt=1e-14

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.6
xsensor vcm sens qt_sensor iin={iin}
xical vcm ical qt_reference iref=80n
xibias vcm ibias qt_reference iref=100n
* The clock is held high: the first flip-flop's master is then shut, so the restorer drives only its
* input switch, as it does in every clock's high half. Held low, the master follows each ring edge and
* the run took 23 % longer for the same f100 to 0.01 % (typ_1p20V_27C, extracted core).
vclk clk 0 {vddd}
* The ring runs from the start, from stage 1's capacitor held empty in the operating point, so no
* enable edge kicks pb (see below).
ven osc_en 0 {vddd}
.ic v(xcore.xring.n1)=0
* preset stays low, so the operating point starts the front end settled at its input current
vpreset preset 0 0
vsel_s sel_s 0 {vddd}
vsel_r sel_r 0 0
vhalf half 0 {vddd/2}

xcore vdda vddd 0 vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core

* Enabled at 0.2 us, the ring's first switching pulls pb down by about 8 mV, which recovers with a time
* constant of about 0.8 us, so the first period is 9 % short and the period settles within 0.1 % only
* about 4 us after enable. Started with stage 1's capacitor empty, the first period is 0.6 to 5.7 % short.
* Three periods from the first rise after 3.0 us read f100 at most 0.07 % above three periods from 3.6 us
* (0.005 % at the slow corners, where f100 is lowest) and the duty within 0.002 points, at all five
* corners (nominal extracted core). Timing starts at 3.0 us, and the three periods still fit by 4.95 us a
* ring as slow as 2.05 MHz, under the 2.2 MHz that osc_f100 allows.

* The whole run keeps sign-off's tolerances. A looser reltol while the ring settled took a quarter off,
* but stalled 3 to 6 of the 100 mismatch runs with a timestep too small.
.tran 2n 4.95u
.control
set num_threads=1
* With gmin and source stepping failed, ngspice would start from a transient instead, far from the
* operating point, so that fallback is switched off and such a run fails.
optran 1 1 1 0 1u 0
save v(xcore.restored) v(half) v(vdda)
+ v(xcore.xring.y1) v(xcore.xring.y2) v(xcore.xring.y3) v(xcore.xring.a1) v(xcore.xring.a2) v(xcore.xring.a3)
run
meas tran tstart when v(xcore.restored)=v(half) rise=1 td=3.0u
meas tran tstop when v(xcore.restored)=v(half) rise=4 td=3.0u
meas tran vmean avg v(xcore.restored) from=$&tstart to=$&tstop
let f100_mhz = 3 / (tstop - tstart) / 1e6
let duty_pct = 50 * vmean / v(half)[0]
echo "f100_mhz = $&f100_mhz"
echo "duty_pct = $&duty_pct"

* load output y to next switch drive a, mid-supply to mid-supply, every edge of the three timed periods
* A failed meas keeps its old value, so each one starts from a time that no edge can give. The a edge is
* searched from a quarter period before its y edge, since at the fast corners a can cross first.
let mid = v(vdda)[0] / 2
let delays = 0
let period = (tstop - tstart) / 3
let edges = 0
foreach stage 1 2 3
  if $stage = 1
    set y = v(xcore.xring.y1)
    set a = v(xcore.xring.a2)
  end
  if $stage = 2
    set y = v(xcore.xring.y2)
    set a = v(xcore.xring.a3)
  end
  if $stage = 3
    set y = v(xcore.xring.y3)
    set a = v(xcore.xring.a1)
  end
  foreach rising 1 0
    let after = tstart
    repeat 3
      let ty = -1
      let ta = -1
      if $rising = 1
        meas tran ty when $y=$&mid rise=1 td=$&after
        let before = ty - period / 4
        meas tran ta when $a=$&mid fall=1 td=$&before
      else
        meas tran ty when $y=$&mid fall=1 td=$&after
        let before = ty - period / 4
        meas tran ta when $a=$&mid rise=1 td=$&before
      end
      if ty > tstart and ty < tstop and ta > before
        let delays = delays + ta - ty
        let edges = edges + 1
      end
      let after = ty + period / 4
    end
  end
end
if edges = 18
  let delay_share_pct = 100 * delays / (tstop - tstart)
  echo "delay_share_pct = $&delay_share_pct"
else
  echo "delay_share_pct: $&edges of the 18 y-to-a edges found in the timed periods"
end
rusage time
.endc
.end
