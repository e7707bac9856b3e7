# qt_schmitt: restorer, one row with the starving mirrors side by side
source [file join [file dirname [info script]] place.tcl]
drc off

qt::start qt_schmitt

# vdda well: isch mirrors in one orientation, then the keeper and the trigger's input device
qt::well
qt::ntap vdda
qt::mos M1 sg13_lv_pmos 1 4 isch isch vdda
qt::mos M2 sg13_lv_pmos 1 4 ns isch vdda
qt::mos M4 sg13_lv_pmos 9.5 4 hp isch vdda
qt::mos M10 sg13_lv_pmos 6 4 kp isch vdda
qt::ntap vdda
qt::mos M8 sg13_lv_pmos 1 0.13 w y vdda
qt::mos M11 sg13_lv_pmos 0.15 0.13 y w kp
qt::mos M5 sg13_lv_pmos 1 0.13 y in hp
qt::end_well
qt::gap 0.6

# NMOS: the trigger beside its PMOS with no tie between, so that y stays short, then the ns mirrors in one orientation
qt::mos M6 sg13_lv_nmos 0.15 1 y in fn
qt::mos M12 sg13_lv_nmos 0.15 0.13 y w kn
qt::mos M9 sg13_lv_nmos 0.3 0.13 w y vss
qt::ptap vss
qt::mos M15 sg13_lv_nmos 0.3 0.13 z w vss
qt::mos M17 sg13_lv_nmos 0.15 0.13 out z vss
qt::ptap vss
qt::mos M3 sg13_lv_nmos 1 4 ns ns vss
qt::mos M7 sg13_lv_nmos 8 4 fn ns vss
qt::mos M13 sg13_lv_nmos 3.15 4 kn ns vss
qt::ptap vss
qt::gap 0.6

# vddd well: output stages
qt::well
qt::ntap vddd
qt::mos M14 sg13_lv_pmos 0.3 0.5 z w vddd
qt::mos M16 sg13_lv_pmos 0.3 0.13 out z vddd
qt::ntap vddd
qt::end_well

# the trigger node moves on starved currents, so it keeps its neighbours at a distance
qt::quiet y
qt::finish {vdda vss vddd isch in out}
qt::write qt_schmitt [lindex $argv end]
quit -noprompt
