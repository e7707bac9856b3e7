# Row placement and track wiring for the drawn core cells

namespace eval qt {
    variable pitch 0.6
    variable track_pitch 0.5
    variable built [dict create]
}

proc qt::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc qt::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc qt::paint_box {layer x1 y1 x2 y2} {
    box [qt::um $x1] [qt::um $y1] [qt::um $x2] [qt::um $y2]
    paint $layer
}

proc qt::via1 {x y} {
    box [qt::um [expr {$x - 0.1}]] [qt::um [expr {$y - 0.1}]] [qt::um [expr {$x + 0.1}]] [qt::um [expr {$y + 0.1}]]
    units internal
    sg13g2::via1_draw vert
    units microns
}

proc qt::via2 {x y} {
    box [qt::um [expr {$x - 0.1}]] [qt::um [expr {$y - 0.1}]] [qt::um [expr {$x + 0.1}]] [qt::um [expr {$y + 0.1}]]
    units internal
    sg13g2::via2_draw
    units microns
}

# new cell
proc qt::start {name} {
    variable cell $name
    variable cursor 0.0
    variable terminals [list]
    variable wells [list]
    variable well_start ""
    variable top 0.0
    variable bottom 0.0
    variable ports [list]
    variable obstacles [list]
    variable quiet [list]
    variable shields [list]
    cellname create $name
    load $name
    box 0 0 0 0
}

proc qt::gap {width} {
    variable cursor
    set cursor [qt::snap [expr {$cursor + $width}]]
}

# every terminal is a Metal2 point from which a column rises
proc qt::terminal {net x y} {
    variable terminals
    lappend terminals [list $net $x $y]
}

proc qt::extent {y1 y2} {
    variable top
    variable bottom
    variable well_start
    variable well_top
    variable well_bottom
    if {$y2 > $top} {set top $y2}
    if {$y1 < $bottom} {set bottom $y1}
    if {$well_start ne ""} {
        if {$y2 > $well_top} {set well_top $y2}
        if {$y1 < $well_bottom} {set well_bottom $y1}
    }
}

# one MOS device from the kit's generator, drain on the left, its drain and source contacts on y = 0
proc qt::mos {name type w l drain gate source} {
    variable cursor
    variable pitch
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    foreach pin {D G S} {
        findlabel $name/$pin
        lassign [box values] px py
        set local($pin) [list [expr {$px - $x1}] [expr {$py - $y1}]]
    }

    # drain column half a pitch left of the drain contact, joined on Metal2
    set offset [expr {$pitch / 2.0 + 0.015}]
    set llx [qt::snap [expr {$cursor + $pitch / 2.0 + $offset - [lindex $local(D) 0]}]]
    set lly [qt::snap [expr {-[lindex $local(D) 1]}]]
    select cell $name
    move to [qt::um $llx] [qt::um $lly]
    select clear

    set dx [expr {$llx + [lindex $local(D) 0]}]
    set sx [expr {$llx + [lindex $local(S) 0]}]
    set gx [expr {$llx + [lindex $local(G) 0]}]
    set gy [expr {$lly + [lindex $local(G) 1]}]
    set dcol [qt::snap [expr {$dx - $offset}]]
    set scol [qt::snap [expr {$sx + $offset}]]
    # vias sit a little low on the contacts, away from the gate pad of a narrow device
    set yv -0.07
    foreach x [list $dx $sx] {
        qt::via1 $x $yv
    }
    qt::paint_box metal1 [expr {$dcol - 0.1}] [expr {$yv - 0.15}] $dx [expr {$yv + 0.15}]
    qt::paint_box metal1 $sx [expr {$yv - 0.15}] [expr {$scol + 0.1}] [expr {$yv + 0.15}]
    qt::paint_box metal2 $dcol [expr {$yv - 0.1}] $dx [expr {$yv + 0.1}]
    qt::paint_box metal2 $sx [expr {$yv - 0.1}] $scol [expr {$yv + 0.1}]

    # gate via lifted clear of the drain and source vias
    set gvia [qt::snap [expr {$gy + 0.3}]]
    qt::paint_box metal1 [expr {$gx - 0.105}] $gy [expr {$gx + 0.105}] $gvia
    qt::via1 $gx $gvia

    qt::terminal $drain $dcol $yv
    qt::terminal $gate $gx $gvia
    qt::terminal $source $scol $yv
    qt::extent [expr {$lly}] [expr {max($y2 - $y1 + $lly, $gvia + 0.25)}]
    set cursor [qt::snap [expr {$scol + $pitch / 2.0}]]
}

# vias from Metal2 up to the given metal, with pads for the minimum area of the metals between
proc qt::via_stack {x y top} {
    qt::via2 $x $y
    foreach layer [lrange {metal3 metal4} 0 [expr {$top - 4}]] {
        qt::paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer [lrange {3 4} 0 [expr {$top - 4}]] {
        box [qt::um [expr {$x - 0.1}]] [qt::um [expr {$y - 0.1}]] [qt::um [expr {$x + 0.1}]] [qt::um [expr {$y + 0.1}]]
        units internal
        sg13g2::via${layer}_draw
        units microns
    }
}

# MIM capacitor from the kit's generator, bottom plate out on the left and top plate on the right
proc qt::mim {name w l top bottom} {
    variable cursor
    variable pitch
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]

    set bcol [qt::snap [expr {$cursor + $pitch}]]
    set llx [qt::snap [expr {$bcol + 1.0}]]
    set lly [qt::snap [expr {-$height / 2.0}]]
    move to [qt::um $llx] [qt::um $lly]
    select clear

    # bottom plate: Metal5 tab and a stack down to Metal2
    qt::paint_box metal5 [expr {$bcol - 0.15}] -0.15 [expr {$llx + 0.5}] 0.15
    qt::via_stack $bcol 0 5

    # top plate: TopMetal1 strap to a TopVia1 beside the plate, then the stack
    set tcol [qt::snap [expr {$llx + $width + 1.2}]]
    qt::paint_box metal6 [expr {$llx + $width / 2.0}] -0.82 [expr {$tcol + 0.82}] 0.82
    box [qt::um [expr {$tcol - 0.31}]] -0.31um [qt::um [expr {$tcol + 0.31}]] 0.31um
    paint via5
    qt::via_stack $tcol 0 5

    qt::terminal $bottom $bcol 0
    qt::terminal $top $tcol 0
    qt::extent $lly [expr {$lly + $height}]
    set cursor [qt::snap [expr {$tcol + 0.82 + $pitch / 2.0}]]
}

# a port with nothing to connect inside the cell, brought out on a column of its own
proc qt::pin {net} {
    variable cursor
    variable pitch
    set x [qt::snap [expr {$cursor + $pitch}]]
    qt::terminal $net $x 0
    set cursor [qt::snap [expr {$x + $pitch}]]
}

# substrate tie, tied to the net given
proc qt::ptap {net} {
    variable cursor
    variable pitch
    set x [qt::snap [expr {$cursor + $pitch}]]
    box [qt::um [expr {$x - 0.08}]] -0.25um [qt::um [expr {$x + 0.08}]] 0.25um
    sg13g2::subconn_draw
    qt::via1 $x 0
    qt::terminal $net $x 0
    qt::extent -0.4 0.4
    set cursor [qt::snap [expr {$x + $pitch}]]
}

# n-well tie, inside the open well
proc qt::ntap {net} {
    variable cursor
    variable pitch
    set x [qt::snap [expr {$cursor + $pitch}]]
    qt::paint_box nsd [expr {$x - 0.15}] -0.32 [expr {$x + 0.15}] 0.32
    qt::paint_box nsc [expr {$x - 0.08}] -0.25 [expr {$x + 0.08}] 0.25
    qt::paint_box metal1 [expr {$x - 0.08}] -0.3 [expr {$x + 0.08}] 0.3
    qt::via1 $x 0
    qt::terminal $net $x 0
    qt::extent -0.4 0.4
    set cursor [qt::snap [expr {$x + $pitch}]]
}

# one n-well over every element placed until end_well
proc qt::well {} {
    variable well_start
    variable cursor
    variable well_top 0.0
    variable well_bottom 0.0
    set well_start $cursor
}

proc qt::end_well {} {
    variable well_start
    variable wells
    variable cursor
    variable well_top
    variable well_bottom
    lappend wells [list $well_start $cursor $well_bottom $well_top]
    set well_start ""
}

# nets that get a track with no other track beside it
proc qt::quiet {nets} {
    variable quiet
    set quiet [concat $quiet $nets]
}

# nets routed right after the quiet ones, so their tracks lie between the quiet nets and the nets routed last
proc qt::shield {nets} {
    variable shields
    set shields [concat $shields $nets]
}

# an instance of a cell built earlier in this run, its exits joined to nets of this cell
proc qt::place {cell name connections} {
    variable built
    variable cursor
    set info [dict get $built $cell]
    set shift [expr {$cursor - [dict get $info left]}]
    lassign [dict get $info corner] x1 y1
    box 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    identify $name
    select cell $name
    move to [qt::um [expr {$x1 + $shift}]] [qt::um $y1]
    select clear
    dict for {port net} $connections {
        lassign [dict get $info exits $port] x y
        qt::terminal $net [qt::snap [expr {$x + $shift}]] $y
    }
    variable obstacles
    lappend obstacles [list $cursor [expr {$cursor + [dict get $info right] - [dict get $info left]}] [dict get $info top]]
    qt::extent $y1 [dict get $info top]
    set cursor [qt::snap [expr {$cursor + [dict get $info right] - [dict get $info left]}]]
}

# wire every net on its own track and label the ports; a cell that is placed in another brings its ports out at its top edge
proc qt::finish {ports {exit_ports 0}} {
    variable cell
    variable terminals
    variable wells
    variable top
    variable cursor
    variable pitch
    variable track_pitch
    variable built

    # wells cover the whole span of their devices and ties
    foreach span $wells {
        lassign $span x1 x2 y1 y2
        qt::paint_box nwell [expr {$x1 + 0.1}] [expr {$y1 - 0.1}] [expr {$x2 - 0.1}] [expr {$y2 + 0.1}]
    }

    # spans of each net along the row
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # lowest height of each net's track: clear of its own terminals and of the tracks inside placed cells below it
    variable obstacles
    set floor [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y
        set need [expr {$y + 0.45}]
        if {![dict exists $floor $net] || [dict get $floor $net] < $need} {
            dict set floor $net $need
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        foreach obstacle $obstacles {
            lassign $obstacle x1 x2 ytop
            if {$low < $x2 + 0.5 && $high > $x1 - 0.5 && [dict get $floor $net] < $ytop + 0.5} {
                dict set floor $net [expr {$ytop + 0.5}]
            }
        }
    }

    # Tracks run on Metal3 over the devices, which use Metal1 and Metal2 only. Shortest nets first, each on the
    # lowest free track at or above its floor, so local nets stay short and low and the long ones pass above them.
    # Quiet nets go first and keep the tracks on either side of theirs empty along their span.
    variable quiet
    variable shields
    set lengths [lsort -real -index 1 [lmap {net span} $spans {list $net [expr {[lindex $span 1] - [lindex $span 0]}]}]]
    set first [list]
    set second [list]
    set rest [list]
    foreach item $lengths {
        if {[lsearch -exact $quiet [lindex $item 0]] >= 0} {
            lappend first $item
        } elseif {[lsearch -exact $shields [lindex $item 0]] >= 0} {
            lappend second $item
        } else {
            lappend rest $item
        }
    }
    set order [concat $first $second $rest]
    set occupied [dict create]
    set highest 0.0
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set level [expr {max(0, int(ceil(([dict get $floor $net] - 0.6) / $track_pitch - 1e-9)))}]
        set is_quiet [expr {[lsearch -exact $quiet $net] >= 0}]
        while 1 {
            set free 1
            set levels [expr {$is_quiet ? [list [expr {$level - 1}] $level [expr {$level + 1}]] : [list $level]}]
            foreach check $levels {
                if {![dict exists $occupied $check]} continue
                foreach span [dict get $occupied $check] {
                    lassign $span other_low other_high
                    if {$low - $other_high < 2 * $pitch && $other_low - $high < 2 * $pitch} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} break
            incr level
        }
        if {$is_quiet} {
            dict lappend occupied [expr {$level - 1}] [list $low $high]
            dict lappend occupied [expr {$level + 1}] [list $low $high]
        }
        dict lappend occupied $level [list $low $high]
        set y [qt::snap [expr {0.6 + $level * $track_pitch}]]
        if {$y > $highest} {set highest $y}
        if {$high - $low < 0.6} {
            set high [expr {$low + 0.6}]
        }
        qt::paint_box metal3 [expr {$low - 0.145}] [expr {$y - 0.1}] [expr {$high + 0.145}] [expr {$y + 0.1}]
        dict set spans $net [list $low $high $y]
    }
    set ceiling [qt::snap [expr {max($highest, $top) + 0.5}]]

    # columns from each terminal to its track, the first column of a port on to the top edge
    set exits [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y
        set ytrack [lindex [dict get $spans $net] 2]
        set yend $ytrack
        if {$exit_ports && [lsearch -exact $ports $net] >= 0 && ![dict exists $exits $net]} {
            set yend $ceiling
            dict set exits $net [list $x $ceiling]
        }
        qt::paint_box metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $yend
        qt::via2 $x $ytrack
    }

    # port labels on the tracks
    set index 1
    foreach net $ports {
        lassign [dict get $spans $net] low high y
        box [qt::um [expr {$low - 0.05}]] [qt::um [expr {$y - 0.05}]] [qt::um [expr {$low + 0.05}]] [qt::um [expr {$y + 0.05}]]
        label $net c metal3
        port make $index
        incr index
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set built $cell [dict create left 0.0 right $cursor top $ceiling exits $exits corner [list $x1 $y1]]
    puts "$cell: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um, [dict size $occupied] track levels"
}

proc qt::write {cell folder} {
    load $cell
    file mkdir $folder
    gds write $folder/$cell.gds
}
