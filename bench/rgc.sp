* rgc: input loop gain with the sensor, ical loop, pin errors
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.option method=gear reltol=1e-4
* a conductance floor under nodes that only leakage holds, as in osc.sp
.option gshunt=1e-14
* Some mismatch samples' operating points do not close at abstol 1e-15 with the nA nodes of the
* ical loop; 1e-13 leaves every nominal figure unchanged, and this deck has no transient.
.option abstol=1e-13

.param vdd=1.2
.param isens=100n cpin=1n rpin=100Meg
.param sel_sens=1.2 sel_ical=0

.include ../circuit/qt_bias.spice
.include ../circuit/qt_rgc.spice
.include ../circuit/qt_sel.spice
.include ../circuit/qt_mirror.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm vcm 0 0.6
vamp_s vcm_s 0 dc 0.6 ac 0
vamp_r vcm_r 0 dc 0.6 ac 0
ibias vdda ibias 100n
rbias ibias 0 1G
cbias ibias 0 1p

* sensor
is vcm sens {isens}
rs sens vcm 100Meg
cs sens vcm 1n
iinj_s 0 sens dc 0 ac 0

* ical reference, pin capacitance swept
ir vcm ical 80n
rr ical vcm 1G
cr ical vcm {cpin}
iinj_r 0 ical dc 0 ac 0

* front end as the upper level wires it
xbias vdda 0 ibias x tail_s tail_r ilim ithr isch vpn vpp fol_s fol_r qt_bias
xsens vdda 0 vcm_s sens is tail_s comp_s fol_s lev_s qt_rgc
xical vdda 0 vcm_r ical ir tail_r comp_r fol_r lev_r qt_rgc
xrgain comp_s lev_s 0 rhigh w=0.5u l=3000u m=1 b=0
xccomp comp_r 0 cap_cmim w=48u l=48u m=1
xsel vdda 0 is ir x pb vpn vpp sel_s sel_r preset qt_sel
xmirror 0 x pb ilim qt_mirror
* the ring's bias diode as the mirror's load (two strings of two 1u/4u units), with a probe for iosc
vosc pbd pb 0
xring1 pbm1 pbd vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
xring2 pbd pbd pbm1 vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
xring3 pbm2 pbd vdda vdda sg13_lv_pmos w=1u l=4u ng=1 m=1
xring4 pbd pbd pbm2 vdda sg13_lv_pmos w=1u l=4u ng=1 m=1

* logic inputs and the ring's bias sinks
vsel_s sel_s 0 {sel_sens}
vsel_r sel_r 0 {sel_ical}
vpreset preset 0 0
rthr vdda ithr 1Meg
rsch vdda isch 1Meg

* The operating point has a false solution with the ical pin above vdda at ss, 1.32 V, which a
* supply ramp never reaches, so both pins start at vcm.
.nodeset v(sens)=0.6 v(ical)=0.6 v(x)=0.3 v(is)=0.3 v(ir)=0.3 v(comp_s)=0.6 v(comp_r)=0.6 v(fol_s)=0.4 v(fol_r)=0.4 v(lev_s)=0.6

.control
set num_threads=1
* no transient fallback for a failed operating point, as in osc.sp
optran 1 1 1 0 1u 0
let pm_all = vector(5)
let gain_sens = vector(3)
let gain_ical = vector(2)
let err_mv = vector(4)
let err_ical = vector(2)
let iosc = vector(2)

* loop gain = (in/comp with vcm-pin drive) x (-comp/in with current into the pin), exact since neither stimulus enters the loop elsewhere
let k = 0
while k < 5
  if k = 0
    alterparam isens=1n
  end
  if k = 1
    alterparam isens=10n
  end
  if k = 2
    alterparam isens=100n
  end
  if k = 3
    alterparam isens=10n
    alterparam cpin=1p
    alterparam sel_sens=0
    alterparam sel_ical=1.2
  end
  if k = 4
    alterparam cpin=10p
  end
  reset

  if k < 3
    op
    let slot = k + 1
    let err_mv[slot] = 1000 * (v(sens) - 0.6)
    let err_ical[0] = 1000 * (v(ical) - 0.6)
    let iosc[0] = 1e9 * i(vosc)
    destroy all
  end

  if k < 3
    alter vamp_s ac=1
    ac dec 10 1m 10Meg
    let plant = v(sens)/v(comp_s)
    alter vamp_s ac=0
    alter @iinj_s[acmag]=1
    ac dec 10 1m 10Meg
    let amp = -v(comp_s)/v(sens)
    alter @iinj_s[acmag]=0
  else
    alter vamp_r ac=1
    ac dec 10 1m 10Meg
    let plant = v(ical)/v(comp_r)
    alter vamp_r ac=0
    alter @iinj_r[acmag]=1
    ac dec 10 1m 10Meg
    let amp = -v(comp_r)/v(ical)
    alter @iinj_r[acmag]=0
  end

  let loop = ac1.plant*amp
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let fc = -1
  meas ac fc when loop_db=0 fall=1
  let pm = -1
  if fc > 0
    meas ac phase_c find loop_deg at=fc
    let pm = 180 + phase_c
  end
  let pm_all[k] = pm
  let dc_db = loop_db[0]
  let amp_db = db(amp)
  let amp_dc_db = amp_db[0]
  if k < 3
    let gain_sens[k] = amp_dc_db
  else
    let slot = k - 3
    let gain_ical[slot] = amp_dc_db
  end
  echo "case $&k: fc_hz $&fc pm_deg $&pm loop_db $&dc_db amp_db $&amp_dc_db"
  destroy all
  let k = k + 1
end

* a case with no crossing counts as a failed margin
let pm_min_deg = vecmin(pm_all)
echo "pm_min_deg = $&pm_min_deg"

* amplifier DC gain A of each loop
let gain_sens_db_min = vecmin(gain_sens)
let gain_sens_db_max = vecmax(gain_sens)
let gain_ical_db_min = vecmin(gain_ical)
let gain_ical_db_max = vecmax(gain_ical)
echo "gain_sens_db_min = $&gain_sens_db_min"
echo "gain_sens_db_max = $&gain_sens_db_max"
echo "gain_ical_db_min = $&gain_ical_db_min"
echo "gain_ical_db_max = $&gain_ical_db_max"

* pin errors, signed, at 0, 1, 10 and 100 nA; the row takes 100 nA
alterparam isens=0
reset
op
let err_mv[0] = 1000 * (v(sens) - 0.6)
let sens_err_mv = abs(err_mv[3])
let sens_span_mv = vecmax(err_mv) - vecmin(err_mv)
let sens_err_0na_mv = err_mv[0]
let sens_err_1na_mv = err_mv[1]
let sens_err_10na_mv = err_mv[2]
let sens_err_100na_mv = err_mv[3]
echo "sens_err_mv = $&sens_err_mv"
echo "sens_err_0na_mv = $&sens_err_0na_mv"
echo "sens_err_1na_mv = $&sens_err_1na_mv"
echo "sens_err_10na_mv = $&sens_err_10na_mv"
echo "sens_err_100na_mv = $&sens_err_100na_mv"
echo "sens_span_mv = $&sens_span_mv"
let ical_err_mv = err_ical[0]
echo "ical_err_mv = $&ical_err_mv"

* mirror output at 100 nA, pedestal included
let iosc_na = iosc[0]
echo "iosc_na = $&iosc_na"
rusage time
.endc
.end
