# qt_ring: bias groups with their dummies, then the three stages drawn alike, each beside its MIM
source [file join [file dirname [info script]] place.tcl]
drc off

qt::start qt_ring

# PMOS bias: pb sources interdigitated around their diode, then the ithr headers
qt::well
qt::ntap vdda
qt::mos DP1 sg13_lv_pmos 1 4 vdda vdda vdda
qt::mos M7 sg13_lv_pmos 1 4 t1 pb vdda
qt::mos M22 sg13_lv_pmos 1 4 t2 pb vdda
qt::mos M37 sg13_lv_pmos 1 4 t3 pb vdda
qt::ntap vdda
qt::mos M8 sg13_lv_pmos 1 4 t1 pb vdda
qt::mos M1 sg13_lv_pmos 1 4 pb pb vdda
qt::mos M23 sg13_lv_pmos 1 4 t2 pb vdda
qt::mos M2 sg13_lv_pmos 1 4 nb pb vdda
qt::mos M38 sg13_lv_pmos 1 4 t3 pb vdda
qt::ntap vdda
qt::mos M9 sg13_lv_pmos 1 4 t1 pb vdda
qt::mos M24 sg13_lv_pmos 1 4 t2 pb vdda
qt::mos M39 sg13_lv_pmos 1 4 t3 pb vdda
qt::mos DP2 sg13_lv_pmos 1 4 vdda vdda vdda
qt::ntap vdda
qt::mos DP3 sg13_lv_pmos 4 4 vdda vdda vdda
qt::mos M15 sg13_lv_pmos 4 4 h1 ithr vdda
qt::mos M4 sg13_lv_pmos 1 4 ithr ithr vdda
qt::mos M30 sg13_lv_pmos 4 4 h2 ithr vdda
qt::ntap vdda
qt::mos M5 sg13_lv_pmos 1 4 nt ithr vdda
qt::mos M45 sg13_lv_pmos 4 4 h3 ithr vdda
qt::mos DP4 sg13_lv_pmos 4 4 vdda vdda vdda
qt::ntap vdda
qt::end_well
qt::gap 0.6

# NMOS bias: nb sources interdigitated around their diode, then the nt footers
qt::ptap vss
qt::mos DN1 sg13_lv_nmos 1 4 vss vss vss
qt::mos M12 sg13_lv_nmos 1 4 u1 nb vss
qt::mos M27 sg13_lv_nmos 1 4 u2 nb vss
qt::mos M42 sg13_lv_nmos 1 4 u3 nb vss
qt::ptap vss
qt::mos M13 sg13_lv_nmos 1 4 u1 nb vss
qt::mos M3 sg13_lv_nmos 1 4 nb nb vss
qt::mos M28 sg13_lv_nmos 1 4 u2 nb vss
qt::mos M43 sg13_lv_nmos 1 4 u3 nb vss
qt::ptap vss
qt::mos M14 sg13_lv_nmos 1 4 u1 nb vss
qt::mos M29 sg13_lv_nmos 1 4 u2 nb vss
qt::mos M44 sg13_lv_nmos 1 4 u3 nb vss
qt::mos DN2 sg13_lv_nmos 1 4 vss vss vss
qt::ptap vss
qt::mos DN3 sg13_lv_nmos 4 4 vss vss vss
qt::mos M19 sg13_lv_nmos 4 4 f1 nt vss
qt::mos M6 sg13_lv_nmos 1 4 nt nt vss
qt::ptap vss
qt::mos M34 sg13_lv_nmos 4 4 f2 nt vss
qt::mos M49 sg13_lv_nmos 4 4 f3 nt vss
qt::mos DN4 sg13_lv_nmos 4 4 vss vss vss
qt::ptap vss
qt::gap 0.6

# stages: switch pair, load inverter and buffer beside the stage MIM
foreach {k input output switch_p switch_n load_p load_n load_diode buffer_p buffer_n cap} {
    1 a1 a2 M10 M11 M16 M17 M18 M20 M21 C1
    2 a2 a3 M25 M26 M31 M32 M33 M35 M36 C2
    3 a3 {} M40 M41 M46 M47 M48 {} {} C3
} {
    qt::well
    qt::ntap vdda
    qt::mos $switch_p sg13_lv_pmos 0.5 0.13 n$k $input t$k
    qt::mos $load_p sg13_lv_pmos 0.15 0.13 y$k n$k h$k
    if {$k < 3} {
        qt::mos $buffer_p sg13_lv_pmos 0.15 0.13 $output y$k vdda
    } else {
        qt::mos M50 sg13_lv_pmos 0.15 0.13 a1 y3 vdda
        qt::mos M51 sg13_lv_pmos 0.3 0.5 a1 osc_en vdda
        qt::mos M54 sg13_lv_pmos 0.3 0.13 out a1 vdda
    }
    qt::ntap vdda
    qt::end_well
    qt::gap 0.6
    qt::ptap vss
    qt::mos $switch_n sg13_lv_nmos 0.3 0.13 n$k $input u$k
    qt::mos $load_n sg13_lv_nmos 0.15 1 y$k n$k s$k
    qt::mos $load_diode sg13_lv_nmos 0.15 1 s$k s$k f$k
    if {$k < 3} {
        qt::mos $buffer_n sg13_lv_nmos 0.15 0.13 $output y$k vss
    } else {
        qt::mos M52 sg13_lv_nmos 0.15 0.13 a1 y3 x3
        qt::mos M53 sg13_lv_nmos 0.15 0.13 x3 osc_en vss
        qt::mos M55 sg13_lv_nmos 0.15 0.13 out a1 vss
    }
    qt::ptap vss
    qt::mim $cap 4.4 4.4 n$k vss
    qt::gap 0.6
}

# stage nodes, each mostly its MIM, and the switched source nodes, which must not kick one another
qt::quiet {n1 n2 n3 t1 t2 t3 u1 u2 u3 h1 h2 h3 f1 f2 f3}
qt::finish {vdda vss pb ithr osc_en out}
qt::write qt_ring [lindex $argv end]
quit -noprompt
