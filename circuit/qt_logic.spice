* quiet-tally logic, cosimulated from rtl/ by d_cosim (build it with make cosim)

.subckt qt_logic vddd vss clk rst_n edge cal_req trim_load
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_zero0 trim_zero1 trim_zero2 trim_zero3 trim_zero4 trim_zero5 trim_zero6 trim_zero7 trim_zero8 trim_zero9 trim_zero10 trim_zero11 trim_zero12
+ code0 code1 code2 code3 code4 code5 code6 code7
+ frame cal_busy cal_fail sel_s sel_r preset osc_en
+ cal_n0 cal_n1 cal_n2 cal_n3 cal_n4 cal_n5 cal_n6 cal_n7 cal_n8 cal_n9
+ cal_zero0 cal_zero1 cal_zero2 cal_zero3 cal_zero4 cal_zero5 cal_zero6 cal_zero7 cal_zero8 cal_zero9 cal_zero10 cal_zero11 cal_zero12
+ params: vddd=1.2

* input bridges
ain_clk [%vd(clk vss)] [d_clk] qt_logic_in
ain_rst_n [%vd(rst_n vss)] [d_rst_n] qt_logic_in
ain_edge [%vd(edge vss)] [d_edge] qt_logic_edge
ain_cal_req [%vd(cal_req vss)] [d_cal_req] qt_logic_in
ain_trim_load [%vd(trim_load vss)] [d_trim_load] qt_logic_in
ain_trim_n9 [%vd(trim_n9 vss)] [d_trim_n9] qt_logic_in
ain_trim_n8 [%vd(trim_n8 vss)] [d_trim_n8] qt_logic_in
ain_trim_n7 [%vd(trim_n7 vss)] [d_trim_n7] qt_logic_in
ain_trim_n6 [%vd(trim_n6 vss)] [d_trim_n6] qt_logic_in
ain_trim_n5 [%vd(trim_n5 vss)] [d_trim_n5] qt_logic_in
ain_trim_n4 [%vd(trim_n4 vss)] [d_trim_n4] qt_logic_in
ain_trim_n3 [%vd(trim_n3 vss)] [d_trim_n3] qt_logic_in
ain_trim_n2 [%vd(trim_n2 vss)] [d_trim_n2] qt_logic_in
ain_trim_n1 [%vd(trim_n1 vss)] [d_trim_n1] qt_logic_in
ain_trim_n0 [%vd(trim_n0 vss)] [d_trim_n0] qt_logic_in
ain_trim_zero12 [%vd(trim_zero12 vss)] [d_trim_zero12] qt_logic_in
ain_trim_zero11 [%vd(trim_zero11 vss)] [d_trim_zero11] qt_logic_in
ain_trim_zero10 [%vd(trim_zero10 vss)] [d_trim_zero10] qt_logic_in
ain_trim_zero9 [%vd(trim_zero9 vss)] [d_trim_zero9] qt_logic_in
ain_trim_zero8 [%vd(trim_zero8 vss)] [d_trim_zero8] qt_logic_in
ain_trim_zero7 [%vd(trim_zero7 vss)] [d_trim_zero7] qt_logic_in
ain_trim_zero6 [%vd(trim_zero6 vss)] [d_trim_zero6] qt_logic_in
ain_trim_zero5 [%vd(trim_zero5 vss)] [d_trim_zero5] qt_logic_in
ain_trim_zero4 [%vd(trim_zero4 vss)] [d_trim_zero4] qt_logic_in
ain_trim_zero3 [%vd(trim_zero3 vss)] [d_trim_zero3] qt_logic_in
ain_trim_zero2 [%vd(trim_zero2 vss)] [d_trim_zero2] qt_logic_in
ain_trim_zero1 [%vd(trim_zero1 vss)] [d_trim_zero1] qt_logic_in
ain_trim_zero0 [%vd(trim_zero0 vss)] [d_trim_zero0] qt_logic_in

* logic
acore [
+ d_clk d_rst_n d_edge d_cal_req d_trim_load d_trim_n9 d_trim_n8 d_trim_n7
+ d_trim_n6 d_trim_n5 d_trim_n4 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_trim_zero12
+ d_trim_zero11 d_trim_zero10 d_trim_zero9 d_trim_zero8 d_trim_zero7 d_trim_zero6 d_trim_zero5 d_trim_zero4
+ d_trim_zero3 d_trim_zero2 d_trim_zero1 d_trim_zero0
+ ] [
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_frame d_cal_busy d_cal_fail d_sel_s d_sel_r d_preset d_osc_en
+ d_cal_n9 d_cal_n8 d_cal_n7 d_cal_n6 d_cal_n5 d_cal_n4 d_cal_n3 d_cal_n2 d_cal_n1 d_cal_n0
+ d_cal_zero12 d_cal_zero11 d_cal_zero10 d_cal_zero9 d_cal_zero8 d_cal_zero7 d_cal_zero6 d_cal_zero5
+ d_cal_zero4 d_cal_zero3 d_cal_zero2 d_cal_zero1 d_cal_zero0
+ ] qt_logic_core

* output bridges
aout_code7 [d_code7] [%vd(code7 vss)] qt_logic_out
aout_code6 [d_code6] [%vd(code6 vss)] qt_logic_out
aout_code5 [d_code5] [%vd(code5 vss)] qt_logic_out
aout_code4 [d_code4] [%vd(code4 vss)] qt_logic_out
aout_code3 [d_code3] [%vd(code3 vss)] qt_logic_out
aout_code2 [d_code2] [%vd(code2 vss)] qt_logic_out
aout_code1 [d_code1] [%vd(code1 vss)] qt_logic_out
aout_code0 [d_code0] [%vd(code0 vss)] qt_logic_out
aout_frame [d_frame] [%vd(frame vss)] qt_logic_out
aout_cal_busy [d_cal_busy] [%vd(cal_busy vss)] qt_logic_out
aout_cal_fail [d_cal_fail] [%vd(cal_fail vss)] qt_logic_out
aout_sel_s [d_sel_s] [%vd(sel_s vss)] qt_logic_out
aout_sel_r [d_sel_r] [%vd(sel_r vss)] qt_logic_out
aout_preset [d_preset] [%vd(preset vss)] qt_logic_out
aout_osc_en [d_osc_en] [%vd(osc_en vss)] qt_logic_out
aout_cal_n9 [d_cal_n9] [%vd(cal_n9 vss)] qt_logic_out
aout_cal_n8 [d_cal_n8] [%vd(cal_n8 vss)] qt_logic_out
aout_cal_n7 [d_cal_n7] [%vd(cal_n7 vss)] qt_logic_out
aout_cal_n6 [d_cal_n6] [%vd(cal_n6 vss)] qt_logic_out
aout_cal_n5 [d_cal_n5] [%vd(cal_n5 vss)] qt_logic_out
aout_cal_n4 [d_cal_n4] [%vd(cal_n4 vss)] qt_logic_out
aout_cal_n3 [d_cal_n3] [%vd(cal_n3 vss)] qt_logic_out
aout_cal_n2 [d_cal_n2] [%vd(cal_n2 vss)] qt_logic_out
aout_cal_n1 [d_cal_n1] [%vd(cal_n1 vss)] qt_logic_out
aout_cal_n0 [d_cal_n0] [%vd(cal_n0 vss)] qt_logic_out
aout_cal_zero12 [d_cal_zero12] [%vd(cal_zero12 vss)] qt_logic_out
aout_cal_zero11 [d_cal_zero11] [%vd(cal_zero11 vss)] qt_logic_out
aout_cal_zero10 [d_cal_zero10] [%vd(cal_zero10 vss)] qt_logic_out
aout_cal_zero9 [d_cal_zero9] [%vd(cal_zero9 vss)] qt_logic_out
aout_cal_zero8 [d_cal_zero8] [%vd(cal_zero8 vss)] qt_logic_out
aout_cal_zero7 [d_cal_zero7] [%vd(cal_zero7 vss)] qt_logic_out
aout_cal_zero6 [d_cal_zero6] [%vd(cal_zero6 vss)] qt_logic_out
aout_cal_zero5 [d_cal_zero5] [%vd(cal_zero5 vss)] qt_logic_out
aout_cal_zero4 [d_cal_zero4] [%vd(cal_zero4 vss)] qt_logic_out
aout_cal_zero3 [d_cal_zero3] [%vd(cal_zero3 vss)] qt_logic_out
aout_cal_zero2 [d_cal_zero2] [%vd(cal_zero2 vss)] qt_logic_out
aout_cal_zero1 [d_cal_zero1] [%vd(cal_zero1 vss)] qt_logic_out
aout_cal_zero0 [d_cal_zero0] [%vd(cal_zero0 vss)] qt_logic_out

* The vector order matches the wrapper: the first node is the top bit.
.model qt_logic_core d_cosim simulation="$ROOT/build/cosim/qt_logic_cosim.so" delay=100p
.model qt_logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
* The edge detector's output changes a clock-to-output delay after each clock edge, and the logic's
* flip-flops take it at the next one. Its bridge holds each change back 5 ns, so the logic always takes the
* value from before its own clock edge: the clock bridge fires only at the first time point past the clock's
* crossing, which can fall after the edge detector has switched.
.model qt_logic_edge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=5n fall_delay=5n
.model qt_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p input_load=1f
.ends
