# drawing procedures shared by the block scripts

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via with its metal pads, centred
proc via {kind x y} {
    set pads {
        via1 {m1 0.22 m2 0.25 via1 0.13}
        via2 {m2 0.25 m3 0.25 via2 0.14}
        via3 {m3 0.25 m4 0.3 via3 0.16}
    }
    foreach {layer half} [dict get $pads $kind] {
        square $layer $x $y $half
    }
}

proc place {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
}

# one unit is a two-finger device with the sources outside
proc unit {name device w l gate x y} {
    set p [sky130::${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 2
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bottom"}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$p
}

# each row of two-finger units centred on xc; returns per row the strips
# {kind outer mid gate xs diff bar} and records each row's span in the rows dict
proc row_units {rowsName xc} {
    upvar $rowsName rows
    set strips [dict create]
    foreach {row spec} $rows {
        set device [dict get $spec device]
        set l [dict get $spec l]
        set gap [dict get $spec gap]
        set pmos [string match *pfet* $device]
        set kinds [dict get $spec kinds]
        set pitch [expr {2 * $l + ($pmos ? 1.23 : 0.87) + $gap}]
        set span [expr {[llength $kinds] * $pitch - $gap}]
        set x0 [expr {$xc - $span / 2.0}]
        dict set rows $row span [list $x0 [expr {$x0 + $span}]]
        set offset [expr {$pmos ? 0.325 : 0.145}]
        set index 0
        foreach kind $kinds {
            set w [dict get $spec w $kind]
            if {[dict exists $spec top]} {
                set y [expr {[dict get $spec top] - $w}]
            } else {
                set y [dict get $spec y]
            }
            set x [expr {$x0 + $index * $pitch}]
            unit ${row}_$index $device $w $l [dict get $spec gate] $x $y
            set xs {}
            foreach i {0 1 2} {lappend xs [expr {$x + $offset + $i * ($l + 0.29)}]}
            if {$pmos} {
                if {[dict get $spec gate] eq "top"} {
                    set diff [list [expr {$y + 0.31}] [expr {$y + 0.31 + $w}]]
                    set bar [list [expr {$y + $w + 0.515}] [expr {$y + $w + 0.745}]]
                } else {
                    set diff [list [expr {$y + 0.5}] [expr {$y + 0.5 + $w}]]
                    set bar [list [expr {$y + 0.065}] [expr {$y + 0.295}]]
                }
            } else {
                set diff [list [expr {$y + 0.13}] [expr {$y + 0.13 + $w}]]
                set bar [list [expr {$y + $w + 0.29}] [expr {$y + $w + 0.52}]]
            }
            lassign [dict get $spec nets $kind] outer mid gatenet
            dict lappend strips $row [list $kind $outer $mid $gatenet $xs $diff $bar]
            incr index
        }
    }
    return $strips
}

proc row_gates {rows strips} {
    foreach {row spec} $rows {
        foreach s [dict get $strips $row] {
            lassign $s kind outer mid gatenet xs diff bar
            lassign $xs s0 s1 s2
            lassign $bar g0 g1
            if {$kind eq "d"} {
                if {[dict get $spec gate] eq "top"} {
                    rect m1 [expr {$s0 - 0.115}] [expr {[lindex $diff 1] - 0.3}] [expr {$s2 + 0.115}] $g1
                } else {
                    rect m1 [expr {$s0 - 0.115}] $g0 [expr {$s2 + 0.115}] [expr {[lindex $diff 0] + 0.3}]
                }
            } else {
                rect m1 [expr {$s0 + 0.165}] $g0 [expr {$s2 - 0.165}] $g1
            }
        }
    }
}

# switch block of an integrator: the p half drawn, the n half its mirror about y = 0
proc switch_block {cell spec} {
    load $cell
    select top cell
    delete

    set top 27.5
    set width [dict get $spec width]

    # upper and lower names, type, w, l, centre, left and right terminals, ring tie
    # A terminal gives the lane its stub ends on, the stub height, how it lands and the
    # track height, then the lane of the lower copy where that differs. A strap terminal
    # stops on a met2 strap, a stack climbs to its met3 track, and a jog runs up the lane.
    set devices [dict get $spec devices]

    set gate_bottom [dict create]
    set avss_top [dict create]
    foreach {upper lower type w l x y left right tie} $devices {
        set copies [list $upper 1]
        if {$lower ne ""} { lappend copies $lower -1 }
        foreach {name side} $copies {
            set yc [expr {$side * $y}]
            if {$type eq "n"} {
                set cell sky130::sky130_fd_pr__nfet_01v8_lvt
                set corner [expr {$w / 2.0 + 0.785}]
                set edge 0.79
                set pad 0.16
            } else {
                set cell sky130::sky130_fd_pr__pfet_01v8_lvt
                set corner [expr {$w / 2.0 + 0.83}]
                set edge 0.89
                set pad 0.205
            }
            set params [${cell}_defaults]
            dict set params w $w
            dict set params l $l
            dict set params nf 1
            box [format %.3fum [expr {$x - $edge}]] [format %.3fum [expr {$yc - $corner}]] \
                [format %.3fum [expr {$x - $edge}]] [format %.3fum [expr {$yc - $corner}]]
            magic::gencell $cell $name {*}$params

            # gate pads onto the clock strap
            set half [expr {$l / 2.0 + 0.145}]
            foreach sign {1 -1} {
                set inner [expr {$yc + $sign * ($w / 2.0 + $pad)}]
                set outer [expr {$inner + $sign * 0.26}]
                rect m1 [expr {$x - 0.16}] $inner [expr {$x + 0.16}] $outer
                rect via1 [expr {$x - 0.13}] $inner [expr {$x + 0.13}] $outer
            }
            set low [expr {$yc - $w / 2.0 - $pad - 0.31}]
            if {![dict exists $gate_bottom $x] || [dict get $gate_bottom $x] > $low} {
                dict set gate_bottom $x $low
            }

            # source and drain stubs
            foreach terminal [list $left $right] strip [list [expr {$x - $half}] [expr {$x + $half}]] {
                lassign $terminal lane stub kind track other
                if {$side < 0 && $other ne ""} { set lane $other }
                set stub [expr {$side * $stub}]
                set track [expr {$side * $track}]
                rect m1 $lane [expr {$stub - 0.15}] $strip [expr {$stub + 0.15}]
                via via1 $lane $stub
                if {$kind eq "jog"} {
                    rect m2 [expr {$lane - 0.25}] $stub [expr {$lane + 0.25}] $track
                }
                if {$kind ne "strap"} {
                    via via2 $lane $track
                }
            }

            # ring tie to an avdd or avss strap
            if {$tie ne ""} {
                lassign $tie lane level
                set ring [expr {$lane > $x ? $x + $edge : $x - $edge}]
                set inside [expr {$lane > $x ? $ring - 0.145 : $ring + 0.145}]
                set ties [list [expr {$side * $level}]]
                if {$lower eq ""} { lappend ties [expr {-$level}] }
                foreach level $ties {
                    rect li [expr {$ring - 0.085}] [expr {$level - 0.5}] [expr {$ring + 0.085}] [expr {$level + 0.5}]
                    square mcon $ring $level 0.085
                    rect m1 $inside [expr {$level - 0.15}] $lane [expr {$level + 0.15}]
                    via via1 $lane $level
                }
                if {$type eq "n"} {
                    set high [lindex $tie 1]
                    if {![dict exists $avss_top $lane] || [dict get $avss_top $lane] < $high} {
                        dict set avss_top $lane $high
                    }
                }
            }
        }
    }

    # avss straps from the bottom rail
    dict for {x high} $avss_top {
        rect m2 [expr {$x - 0.2}] [expr {0.7 - $top}] [expr {$x + 0.2}] $high
        via via1 $x [expr {1.0 - $top}]
    }

    # clock straps
    dict for {x low} $gate_bottom {
        rect m2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $top
    }

    # bias and supply straps
    foreach {x low} [dict get $spec straps] {
        rect m2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $top
    }
    set inn [dict get $spec inn]
    set inn_low [dict get $spec inn_low]
    rect m2 [expr {$inn - 0.25}] $inn_low [expr {$inn + 0.25}] $top
    rect m2 [expr {$inn - 0.25}] [expr {-$top}] [expr {$inn + 0.25}] [expr {-$inn_low}]
    foreach {x low} [dict get $spec drops] {
        rect m2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {$top - 0.5}]
        via via1 $x [expr {$top - 1.0}]
    }

    # horizontal tracks, upper half and mirror
    set tracks [list \
        1.2 0 $width   6.2 0 $width   2.2 19.15 35.7   7.2 19.15 34.1 \
        9.2 50.55 $width   10.2 [dict get $spec sp_start] $width]
    foreach {y x0 x1} $tracks {
        foreach side {1 -1} {
            rect m3 $x0 [expr {$side * $y - 0.25}] $x1 [expr {$side * $y + 0.25}]
        }
    }

    # vctrl at the mid-line
    rect m3 0 -0.25 16.05 0.25
    rect m2 15.55 -3.2 16.05 3.2

    # sense and refresh capacitors
    foreach {upper lower size x y} [dict get $spec caps] {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $size
        dict set params l $size
        foreach name [list $upper $lower] side {1 -1} {
            set yc [expr {$side * $y}]
            box [format %.3fum [expr {$x - $size / 2.0 - 0.93}]] [format %.3fum [expr {$yc - $size / 2.0 - 0.2}]] \
                [format %.3fum [expr {$x - $size / 2.0 - 0.93}]] [format %.3fum [expr {$yc - $size / 2.0 - 0.2}]]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        }
    }

    # top plates: vctrl across the mid-line, rcp and rcn down to their tracks
    rect m4 3.0 -3.4 3.8 3.4
    via via3 3.4 0
    foreach side {1 -1} {
        rect m4 35.0 [expr {$side * 1.9}] 35.6 [expr {$side * 8.0}]
        via via3 35.3 [expr {$side * 2.2}]
    }

    # links between straps of one net
    foreach {y xa xb} [dict get $spec links] {
        rect m3 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
        via via2 $xa $y
        via via2 $xb $y
    }

    # rails and substrate tie
    rect psd 0.5 [expr {0.35 - $top}] [expr {$width - 0.5}] [expr {1.05 - $top}]
    rect psc 0.7 [expr {0.5 - $top}] [expr {$width - 0.7}] [expr {0.9 - $top}]
    rect li 0.6 [expr {0.4 - $top}] [expr {$width - 0.6}] [expr {1.9 - $top}]
    rect mcon 0.7 [expr {1.3 - $top}] [expr {$width - 0.7}] [expr {1.7 - $top}]

    # edge pins
    set pins {
        0 0 vctrl  0 1.2 vgp  0 -1.2 vgn  0 6.2 outp  0 -6.2 outn
        1 1.2 vgp  1 -1.2 vgn  1 6.2 outp  1 -6.2 outn
        1 9.2 gp   1 -9.2 gn   1 10.2 sp  1 -10.2 sn
    }
    foreach {right y net} $pins {
        set x0 [expr {$right ? $width - 1.0 : 0}]
        via via2 [expr {$x0 + 0.5}] $y
        rect m2 $x0 [expr {$y - 0.3}] [expr {$x0 + 1.0}] [expr {$y + 0.3}]
        label $net center m2
    }
    foreach {x net} [dict get $spec labels] {
        rect m2 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top
        label $net center m2
    }
    rect m2 [expr {$inn - 0.25}] [expr {-$top}] [expr {$inn + 0.25}] [expr {1.0 - $top}]
    label inn center m2
    rect m1 0 [expr {$top - 2.0}] $width $top
    label avdd center m1
    rect m1 0 [expr {-$top}] $width [expr {2.0 - $top}]
    label avss center m1

    select top cell
}
