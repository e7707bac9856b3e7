# qt_ring: the bias reference, then three blocks drawn alike around the stages' switches
source [file join [file dirname [info script]] place.tcl]
drc off

# MIM side in um, the same for every stage and the same as the schematic's cap_cmim
set mim_side 2.7

qt::start qt_ring

# pb diode's four units among the four PMOS copies of the nb reference, dummies at the ends
qt::well
qt::ntap vdda
qt::mos DP1 sg13_lv_pmos 1 4 vdda vdda vdda
qt::mos M2 sg13_lv_pmos 1 4 nb pb vdda
qt::mos M4 sg13_lv_pmos 1 4 nb pb vdda
qt::ntap vdda
qt::mos M1 sg13_lv_pmos 1 4 pbm1 pb vdda
qt::mos M1B sg13_lv_pmos 1 4 pb pb pbm1
qt::mos M1D sg13_lv_pmos 1 4 pb pb pbm2
qt::mos M1C sg13_lv_pmos 1 4 pbm2 pb vdda
qt::ntap vdda
qt::mos M6 sg13_lv_pmos 1 4 nb pb vdda
qt::mos M8 sg13_lv_pmos 1 4 nb pb vdda
qt::mos DP2 sg13_lv_pmos 1 4 vdda vdda vdda
qt::ntap vdda
qt::end_well
qt::gap 0.6

# the four nb reference diodes, dummies at the ends
qt::ptap vss
qt::mos DN1 sg13_lv_nmos 1 4 vss vss vss
qt::mos M3 sg13_lv_nmos 1 4 nb nb vss
qt::mos M5 sg13_lv_nmos 1 4 nb nb vss
qt::ptap vss
qt::mos M7 sg13_lv_nmos 1 4 nb nb vss
qt::mos M9 sg13_lv_nmos 1 4 nb nb vss
qt::mos DN2 sg13_lv_nmos 1 4 vss vss vss
qt::ptap vss
qt::gap 0.6

# Block k: stage k's starving sources, switches and MIM on node n$k, beside the load stage and drive of the
# stage before it (stage j), which turn node n$j into a$k. Stage 3's drive is the osc_en NAND, whose output is a1.
#
# Each stage's sources sit next to its own switch. While a switch is open its source net rests at the
# rail, and that net's whole charge lands on the stage node when the switch closes, so t and u must
# stay short. The drive inverters switch at a fixed strength whatever iosc is, so their outputs a and
# inputs y stay a few devices long, and the long run between blocks is the stage node, whose wiring
# only adds to its MIM. The MIM sits at the end that faces the block with the next load stage.
proc block {k j mim_left sources_p sources_n switch_p switch_n load_p load_n header footer drive_p drive_n} {
    global mim_side
    set dummy [expr {$k + 2}]

    if {$mim_left} {
        qt::ptap vss
        qt::mim C$k $mim_side $mim_side n$k vss
        qt::gap 0.6
    }

    qt::well
    qt::ntap vdda
    qt::mos $header sg13_lv_pmos 6 4 vdda pb h$j
    qt::ntap vdda
    qt::mos DP$dummy sg13_lv_pmos 1 4 vdda vdda vdda
    foreach source $sources_p {
        qt::mos $source sg13_lv_pmos 1 4 vdda pb t$k
    }
    qt::mos $switch_p sg13_lv_pmos 0.5 0.13 t$k a$k n$k
    if {$j < 3} {
        qt::mos $drive_p sg13_lv_pmos 0.6 0.13 a$k y$j vdda
    } else {
        lassign $drive_p nand_y nand_enable decouple
        qt::mos $nand_y sg13_lv_pmos 0.3 0.13 a1 y3 vdda
        qt::mos $nand_enable sg13_lv_pmos 0.3 0.5 a1 osc_en vdda
        qt::mos $decouple sg13_lv_pmos 0.3 0.13 out a1 vdda
    }
    qt::mos $load_p sg13_lv_pmos 0.8 0.13 h$j n$j y$j
    qt::ntap vdda
    qt::end_well
    qt::gap 0.6

    qt::ptap vss
    qt::mos $load_n sg13_lv_nmos 0.2 0.13 y$j n$j f$j
    if {$j < 3} {
        qt::mos $drive_n sg13_lv_nmos 0.15 0.13 vss y$j a$k
    } else {
        lassign $drive_n nand_y nand_enable decouple
        qt::mos $decouple sg13_lv_nmos 0.15 0.13 out a1 vss
        qt::mos $nand_enable sg13_lv_nmos 0.15 0.13 vss osc_en x3
        qt::mos $nand_y sg13_lv_nmos 0.15 0.13 x3 y3 a1
    }
    qt::mos $switch_n sg13_lv_nmos 0.3 0.13 n$k a$k u$k
    foreach source $sources_n {
        qt::mos $source sg13_lv_nmos 1 4 u$k nb vss
    }
    qt::mos DN$dummy sg13_lv_nmos 1 4 vss vss vss
    qt::ptap vss
    qt::mos $footer sg13_lv_nmos 6 4 f$j nb vss
    qt::ptap vss
    qt::gap 0.6

    if {!$mim_left} {
        qt::mim C$k $mim_side $mim_side n$k vss
        qt::ptap vss
        qt::gap 0.6
    }
}

# Block 1 is placed between blocks 2 and 3, so n1 and n3 run to the neighbouring block and only n2 runs the
# length of the row. The long node is the middle stage's of each half period: a stage that ramps up takes a
# little longer than one that ramps down, and with the extra wiring on n1 instead the two halves differed by
# enough to bring the duty after the restorer to 46.3 % at fast_1p32V_70C.
block 2 1 0 {M24 M26 M28} {M25 M27 M29} M30 M31 M19 M20 M18 M21 M22 M23
block 1 3 1 {M10 M12 M14} {M11 M13 M15} M16 M17 M47 M48 M46 M49 {M50 M53 M54} {M51 M52 M55}
block 3 2 1 {M38 M40 M42} {M39 M41 M43} M44 M45 M33 M34 M32 M35 M36 M37

# ithr is a port of the ring that nothing inside uses
qt::pin ithr

# every switching net, so none couples into another or into pb and nb
qt::quiet {n1 n2 n3 t1 t2 t3 u1 u2 u3 h1 h2 h3 f1 f2 f3 y1 y2 y3 a1 a2 a3}

# The supply tracks go in next, between the switching nets and pb and nb. Every a edge coupled into pb
# moves all the starving currents, and the ring speeds up at low current, so the curve bows.
qt::shield {vdda vss}
qt::finish {vdda vss pb ithr osc_en out}
qt::write qt_ring [lindex $argv end]
quit -noprompt
