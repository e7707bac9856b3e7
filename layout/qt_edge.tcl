# qt_edge: clock buffer, two identical flip-flops and the XOR in one row
source [file join [file dirname [info script]] place.tcl]
drc off

# flip-flop, drawn once and placed twice; the clocked devices and the clock inverters sit at the
# well boundary so that ckn and ckp, which toggle every clock, stay short
qt::start qt_dff
qt::well
qt::ntap vddd
qt::mos M7 sg13_lv_pmos 0.3 0.13 mb m vddd
qt::mos M9 sg13_lv_pmos 0.3 0.13 mf mb vddd
qt::mos M15 sg13_lv_pmos 0.3 0.13 q s vddd
qt::mos M17 sg13_lv_pmos 0.3 0.13 sf q vddd
qt::ntap vddd
qt::mos M5 sg13_lv_pmos 0.3 0.13 m ckp d
qt::mos M11 sg13_lv_pmos 0.3 0.13 m ckn mf
qt::mos M13 sg13_lv_pmos 0.3 0.13 s ckn mb
qt::mos M19 sg13_lv_pmos 0.3 0.13 s ckp sf
qt::mos M1 sg13_lv_pmos 0.3 0.13 ckn clk vddd
qt::mos M3 sg13_lv_pmos 0.3 0.13 ckp ckn vddd
qt::ntap vddd
qt::end_well
qt::gap 0.6
qt::ptap vss
qt::mos M2 sg13_lv_nmos 0.15 0.13 ckn clk vss
qt::mos M4 sg13_lv_nmos 0.15 0.13 ckp ckn vss
qt::mos M6 sg13_lv_nmos 0.15 0.13 d ckn m
qt::mos M12 sg13_lv_nmos 0.15 0.13 mf ckp m
qt::mos M14 sg13_lv_nmos 0.15 0.13 mb ckp s
qt::mos M20 sg13_lv_nmos 0.15 0.13 sf ckn s
qt::ptap vss
qt::mos M8 sg13_lv_nmos 0.15 0.13 mb m vss
qt::mos M10 sg13_lv_nmos 0.15 0.13 mf mb vss
qt::mos M16 sg13_lv_nmos 0.15 0.13 q s vss
qt::mos M18 sg13_lv_nmos 0.15 0.13 sf q vss
qt::ptap vss
qt::quiet {ckn ckp}
qt::finish {vddd vss d clk q} 1

# XOR with its input inverters
qt::start qt_xor
qt::well
qt::ntap vddd
qt::mos M1 sg13_lv_pmos 0.3 0.13 an a vddd
qt::mos M3 sg13_lv_pmos 0.3 0.13 bn b vddd
qt::mos M5 sg13_lv_pmos 0.6 0.13 up a vddd
qt::mos M6 sg13_lv_pmos 0.6 0.13 up b vddd
qt::mos M7 sg13_lv_pmos 0.6 0.13 y an up
qt::mos M8 sg13_lv_pmos 0.6 0.13 y bn up
qt::ntap vddd
qt::end_well
qt::gap 0.6
qt::ptap vss
qt::mos M2 sg13_lv_nmos 0.15 0.13 an a vss
qt::mos M4 sg13_lv_nmos 0.15 0.13 bn b vss
qt::mos M9 sg13_lv_nmos 0.3 0.13 y a dn1
qt::mos M10 sg13_lv_nmos 0.3 0.13 dn1 b vss
qt::mos M11 sg13_lv_nmos 0.3 0.13 y an dn2
qt::mos M12 sg13_lv_nmos 0.3 0.13 dn2 bn vss
qt::ptap vss
qt::finish {vddd vss a b y} 1

# edge detector: clock buffer, then x1, x2 and x3 as in the schematic
qt::start qt_edge
qt::well
qt::ntap vddd
qt::mos M1 sg13_lv_pmos 0.3 0.13 clkb clk vddd
qt::mos M3 sg13_lv_pmos 0.3 0.13 ck clkb vddd
qt::ntap vddd
qt::end_well
qt::gap 0.6
qt::ptap vss
qt::mos M2 sg13_lv_nmos 0.15 0.13 clkb clk vss
qt::mos M4 sg13_lv_nmos 0.15 0.13 ck clkb vss
qt::ptap vss
qt::gap 0.6
qt::place qt_dff x1 {vddd vddd vss vss d in clk ck q q1}
qt::gap 0.6
qt::place qt_dff x2 {vddd vddd vss vss d q1 clk ck q q2}
qt::gap 0.6
qt::place qt_xor x3 {vddd vddd vss vss a q1 b q2 y edge}
qt::quiet ck
qt::finish {vddd vss in clk edge}

qt::write qt_edge [lindex $argv end]
quit -noprompt
