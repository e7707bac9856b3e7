* qt_top: the converter with its logic (hand-written)

.include qt_core.spice
.include qt_logic.spice

.subckt qt_top vdda vddd vss vcm sens ical ibias clk rst_n cal_req trim_load
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_zero0 trim_zero1 trim_zero2 trim_zero3 trim_zero4 trim_zero5 trim_zero6 trim_zero7 trim_zero8 trim_zero9
+ trim_zero10 trim_zero11 trim_zero12
+ code0 code1 code2 code3 code4 code5 code6 code7 frame cal_busy cal_fail
+ cal_n0 cal_n1 cal_n2 cal_n3 cal_n4 cal_n5 cal_n6 cal_n7 cal_n8 cal_n9
+ cal_zero0 cal_zero1 cal_zero2 cal_zero3 cal_zero4 cal_zero5 cal_zero6 cal_zero7 cal_zero8 cal_zero9 cal_zero10 cal_zero11 cal_zero12
xcore vdda vddd vss vcm sens ical ibias clk osc_en sel_s sel_r preset edge qt_core
xlogic vddd vss clk rst_n edge cal_req trim_load
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 trim_n6 trim_n7 trim_n8 trim_n9
+ trim_zero0 trim_zero1 trim_zero2 trim_zero3 trim_zero4 trim_zero5 trim_zero6 trim_zero7 trim_zero8 trim_zero9
+ trim_zero10 trim_zero11 trim_zero12
+ code0 code1 code2 code3 code4 code5 code6 code7 frame cal_busy cal_fail sel_s sel_r preset osc_en
+ cal_n0 cal_n1 cal_n2 cal_n3 cal_n4 cal_n5 cal_n6 cal_n7 cal_n8 cal_n9
+ cal_zero0 cal_zero1 cal_zero2 cal_zero3 cal_zero4 cal_zero5 cal_zero6 cal_zero7 cal_zero8 cal_zero9 cal_zero10 cal_zero11 cal_zero12 qt_logic

* estimated wire loads of the controls, until the core is drawn
cw_osc_en osc_en vss 5f
cw_sel_s sel_s vss 5f
cw_sel_r sel_r vss 5f
cw_preset preset vss 5f
.ends
