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
    # The cmfb switches on the left are common to both integrators.
    set devices {
        xm11   xm12   n 2  0.15 17.6 2.6  {15.8 3.2 jog 0}        {19.4 2.2 stack 2.2}    {16.5 1.8}
        xm7    xm9    n 2  0.15 17.6 6.7  {15.8 6.2 stack 6.2}    {19.4 7.2 stack 7.2}    {16.5 7.6}
        xm8    xm10   p 4  0.35 21.2 6.7  {19.4 6.2 stack 6.2}    {24.0 7.2 stack 7.2}    {23.0 5.2}
        xm5    xm6    n 2  0.15 25.8 2.6  {24.0 2.2 stack 2.2}    {27.6 3.2 strap 0}      {24.7 3.6}
        xm1    xm3    n 2  0.15 25.8 6.7  {24.0 7.2 stack 7.2}    {28.6 6.2 strap 0}      {24.7 5.8}
        xm2    xm4    p 4  0.35 30.4 6.7  {28.6 6.2 strap 0}      {33.2 7.2 stack 7.2}    {32.2 5.2}
    }
    lappend devices {*}[dict get $spec devices]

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

# folded cascode amplifier of an integrator, returning its pin boxes
proc ota_block {cell spec} {
    load $cell
    set bus_spans {}
    dict with spec {}
    set xc [expr {$width / 2.0}]

    # devices and their strips
    set strips [row_units rows $xc]

    # source and drain buses
    ota_buses $rows $strips $trunks $xc $bus_spans

    # gates joined per unit, dummies shorted
    row_gates $rows $strips

    set pins [ota_gates $rows $strips $gate_buses $width]
    set pairx [ota_wells $rows $strips $spec]

    # vertical trunks on met3
    foreach {net dx tiers} $trunks {
        set xt [expr {$xc + $dx}]
        set ys {}
        foreach row $tiers {
            lassign [dict get $rows $row buses $net] b0 b1
            rect via2 [expr {$xt - 0.25}] [expr {$b0 + 0.1}] [expr {$xt + 0.25}] [expr {$b1 - 0.1}]
            lappend ys $b0 $b1
        }
        rect m3 [expr {$xt - 0.4}] [tcl::mathfunc::min {*}$ys] [expr {$xt + 0.4}] [tcl::mathfunc::max {*}$ys]
    }

    # tail bus reaches the via of each pair-well contact
    lassign [dict get $rows pair buses tail] t0 t1
    set reach [expr {$pairx + 0.4}]
    rect m2 [expr {$xc - $reach}] $t0 [expr {$xc + $reach}] $t1

    # outputs to the right edge
    foreach {net row} {outp pcas outn ncas} {
        lassign [dict get $rows $row buses $net] b0 b1
        rect m2 $xc $b0 $width $b1
        dict set pins $net [list [expr {$width - 1.0}] $b0 $width $b1]
    }

    # pins
    set order {inp inn outp outn vctrl vbp vcp vcn vbn avdd avss}
    dict set pins avdd [list 0 [expr {$height - 2.0}] $width $height]
    dict set pins avss [list 0 $bottom $width [expr {$bottom + 2.0}]]
    set index 1
    foreach net $order {
        lassign [dict get $pins $net] x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $net c [expr {$net in {avdd avss} ? "m1" : "m2"}]
        port make $index
        incr index
    }

    select top cell
    return $pins
}

# each bus is as wide as its row, or as the row named for its net in spans,
# and reaches the trunks that join it
proc ota_buses {rows strips trunks xc spans} {
    foreach {row spec} $rows {
        foreach {net range} [dict get $spec buses] {
            lassign $range b0 b1
            set from [expr {[dict exists $spans $net] ? [dict get $spans $net] : $row}]
            lassign [dict get $rows $from span] left right
            set left [expr {$left - 0.5}]
            set right [expr {$right + 0.5}]
            foreach {tnet dx tiers} $trunks {
                if {$tnet ne $net || $row ni $tiers} continue
                set left [expr {min($left, $xc + $dx - 0.6)}]
                set right [expr {max($right, $xc + $dx + 0.6)}]
            }
            rect m2 $left $b0 $right $b1
            foreach s [dict get $strips $row] {
                lassign $s kind outer mid gatenet xs
                foreach i {0 1 2} {
                    set net_here [expr {$i == 1 ? $mid : $outer}]
                    if {$net_here ne $net} continue
                    set xv [lindex $xs $i]
                    rect m1 [expr {$xv - 0.13}] [expr {$b0 + 0.04}] [expr {$xv + 0.13}] [expr {$b1 - 0.04}]
                    rect via1 [expr {$xv - 0.13}] [expr {$b0 + 0.1}] [expr {$xv + 0.13}] [expr {$b1 - 0.1}]
                }
            }
        }
    }
}

# common gate bars and split gate buses, returning the pins they reach
proc ota_gates {rows strips gate_buses width} {
    set pins [dict create]

    # common gate bars and their feeds to the left edge
    foreach {row net} {load vbp pcas vcp ncas vcn} {
        set units [lrange [dict get $strips $row] 1 end-1]
        set first [lindex $units 0 4 0]
        set last [lindex $units end 4 2]
        lassign [lindex $units 0 6] g0 g1
        rect m1 [expr {$first + 0.165}] $g0 [expr {$last - 0.165}] $g1
        if {[dict get $rows $row gate] eq "top"} {
            set ym [expr {$g0 + 0.28}]
        } else {
            set ym [expr {$g1 - 0.28}]
        }
        rect m1 [expr {$first + 0.165}] [expr {$ym - 0.28}] [expr {$first + 0.735}] [expr {$ym + 0.28}]
        rect via1 [expr {$first + 0.285}] [expr {$ym - 0.13}] [expr {$first + 0.615}] [expr {$ym + 0.13}]
        rect m2 0 [expr {$ym - 0.3}] [expr {$first + 0.735}] [expr {$ym + 0.3}]
        dict set pins $net [list 0 [expr {$ym - 0.3}] 1.0 [expr {$ym + 0.3}]]
    }

    # split gate buses with stubs
    foreach {row buses} $gate_buses {
        lassign [dict get $rows $row span] left right
        foreach {net range} $buses {
            lassign $range b0 b1
            if {$net eq "vbn"} {
                rect m2 0 $b0 [expr {$right + 0.5}] $b1
                dict set pins $net [list 0 $b0 1.0 $b1]
            } else {
                # inputs run left past the outp trunk too, so each crosses both output trunks
                set start [expr {$row eq "pair" ? 1.0 : $left - 0.5}]
                rect m2 $start $b0 $width $b1
                dict set pins $net [list [expr {$width - 1.0}] $b0 $width $b1]
            }
            foreach s [dict get $strips $row] {
                lassign $s kind outer mid gatenet xs diff bar
                if {$gatenet ne $net} continue
                set xm [lindex $xs 1]
                rect m1 [expr {$xm - 0.2}] [lindex $bar 0] [expr {$xm + 0.2}] $b1
                rect via1 [expr {$xm - 0.13}] [expr {$b0 + 0.1}] [expr {$xm + 0.13}] [expr {$b1 - 0.1}]
            }
        }
    }
    return $pins
}

# supply strips, wells, rings and rails, returning the pair well's half width
proc ota_wells {rows strips spec} {
    foreach key {width height bottom nwell_bottom pair_well} {
        set $key [dict get $spec $key]
    }
    set xc [expr {$width / 2.0}]

    # supply strips to the rails
    foreach s [dict get $strips load] {
        lassign $s kind outer mid gatenet xs diff
        foreach i {0 2} {
            set xv [lindex $xs $i]
            rect m1 [expr {$xv - 0.115}] [lindex $diff 1] [expr {$xv + 0.115}] [expr {$height - 1.0}]
        }
    }
    foreach s [dict get $strips sink] {
        lassign $s kind outer mid gatenet xs diff
        foreach i {0 2} {
            set xv [lindex $xs $i]
            rect m1 [expr {$xv - 0.115}] [expr {$bottom + 1.0}] [expr {$xv + 0.115}] [lindex $diff 0]
        }
    }

    # pmos cascode dummies reach the load row dummies
    foreach end {0 end} {
        set low [lindex [dict get $strips pcas] $end]
        set high [lindex [dict get $strips load] $end]
        foreach xv [lindex $low 4] {
            rect m1 [expr {$xv - 0.115}] [lindex $low 5 1] [expr {$xv + 0.115}] [expr {[lindex $high 6 0] + 0.2}]
        }
    }

    # wells and rings
    # the pair's bodies are on tail, so it has a well of its own apart from the avdd well
    set ringx [expr {[lindex [dict get $rows load span] 1] - $xc + 0.6}]
    set welltop [expr {$height - 1.5}]
    box values [expr {$xc - $ringx}]um ${nwell_bottom}um [expr {$xc + $ringx}]um ${welltop}um
    sky130::nwell_draw
    set pairx [expr {[lindex [dict get $rows pair span] 1] - $xc + 0.6}]
    lassign $pair_well w0 w1
    box values [expr {$xc - $pairx}]um ${w0}um [expr {$xc + $pairx}]um ${w1}um
    sky130::nwell_draw
    box values 0.5um [expr {$bottom + 1.0}]um [expr {$width - 0.5}]um [expr {$height - 0.5}]um
    sky130::subconn_guard_draw

    # substrate tie between the nmos rows
    # without it the nmos cascodes are more than 15 um from a tap (LU.2)
    rect psd 0.5 12.8 [expr {$width - 0.5}] 13.0
    rect li 0.5 12.815 [expr {$width - 0.5}] 12.985
    rect psc 0.9 12.815 [expr {$width - 0.9}] 12.985

    # ring contacts: avdd well on the top rail, pair well on tail, substrate on the sides
    rect mcon [expr {$xc - $ringx + 0.4}] [expr {$welltop - 0.085}] [expr {$xc + $ringx - 0.4}] [expr {$welltop + 0.085}]
    rect mcon 0.9 [expr {$bottom + 0.915}] [expr {$width - 0.9}] [expr {$bottom + 1.085}]
    lassign [dict get $rows pair buses tail] t0 t1
    foreach side {-1 1} {
        set xr [expr {$xc + $side * $pairx}]
        rect m1 [expr {$xr - 0.17}] [expr {$w0 + 0.4}] [expr {$xr + 0.17}] [expr {$w1 - 0.4}]
        rect mcon [expr {$xr - 0.085}] [expr {$w0 + 0.5}] [expr {$xr + 0.085}] [expr {$w1 - 0.5}]
        rect via1 [expr {$xr - 0.13}] [expr {$t0 + 0.1}] [expr {$xr + 0.13}] [expr {$t1 - 0.1}]
        set xs [expr {$side < 0 ? 0.5 : $width - 0.5}]
        rect m1 [expr {$xs - 0.17}] [expr {$bottom + 1.0}] [expr {$xs + 0.17}] [expr {$w1 + 0.4}]
        rect mcon [expr {$xs - 0.085}] [expr {$bottom + 1.4}] [expr {$xs + 0.085}] $w1
    }

    # pair and nmos cascode dummies to their rings
    foreach {row target} [list pair $pairx ncas [expr {$xc - 0.5}]] {
        lassign [lindex [dict get $strips $row] 0] kind outer mid gatenet xs diff bar
        rect m1 [expr {$xc - $target}] [lindex $bar 0] [lindex $xs 0] [lindex $bar 1]
        lassign [lindex [dict get $strips $row] end] kind outer mid gatenet xs diff bar
        rect m1 [lindex $xs 2] [lindex $bar 0] [expr {$xc + $target}] [lindex $bar 1]
    }

    # rails
    rect m1 0 $bottom $width [expr {$bottom + 2.0}]
    rect m1 0 [expr {$height - 2.0}] $width $height
    return $pairx
}

# capacitor array of an integrator: the p half drawn, the n half its mirror in y
proc cap_array {cell spec} {
    load $cell
    select top cell
    delete

    set joins {}
    dict with spec {}
    set pitch 19.2
    set left 8.0
    set height 16.2
    set right [expr {$left + ($columns - 1) * $pitch + 17.66 + 0.5}]
    set bus_end [expr {$left + ($columns - 2) * $pitch + 14.0}]
    set last [expr {[llength $rows] - 1}]
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 15.8
    dict set unit l 15.8

    foreach side {1 -1} suffix {p n} {

        # unit array
        for {set r 0} {$r <= $last} {incr r} {
            set y0 [expr {$side > 0 ? [lindex $rows $r] : -[lindex $rows $r] - $height}]
            for {set c 0} {$c < $columns} {incr c} {
                set x0 [expr {$left + $c * $pitch}]
                set dummy [expr {$r == $last || $c == 0 || $c == $columns - 1}]
                box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${suffix}${r}_$c {*}$unit

                if {$dummy} {
                    cap_dummy $x0 $y0 [expr {$c == 0 || $c == $columns - 1}] $side $rail
                    continue
                }

                # stubs into the channels
                set spans [lindex [dict get $stubs [lindex $pattern $r [expr {$c - 1}]]] $r]
                lassign [lindex $spans 0] a b
                rect m4 [expr {$x0 + 3.0}] [expr {$side * $a}] [expr {$x0 + 5.0}] [expr {$side * $b}]
                lassign [lindex $spans 1] a b
                rect m3 [expr {$x0 + 11.0}] [expr {$side * $a}] [expr {$x0 + 13.0}] [expr {$side * $b}]
            }
        }

        # channel buses
        foreach {net layer bottom start} $tracks {
            rect $layer $start [expr {$side * $bottom}] $bus_end [expr {$side * ($bottom + 1.0)}]
        }

        # channels of one net joined on met2
        foreach {net x} $joins {
            set ends {}
            foreach {track layer bottom start} $tracks {
                if {$track ne $net} continue
                lappend ends $bottom [expr {$bottom + 1.0}]
                if {$layer eq "m4"} {
                    rect m3 $x [expr {$side * $bottom}] [expr {$x + 1.0}] [expr {$side * ($bottom + 1.0)}]
                    rect via3 [expr {$x + 0.1}] [expr {$side * ($bottom + 0.1)}] [expr {$x + 0.9}] [expr {$side * ($bottom + 0.9)}]
                }
                rect via2 [expr {$x + 0.1}] [expr {$side * ($bottom + 0.1)}] [expr {$x + 0.9}] [expr {$side * ($bottom + 0.9)}]
            }
            rect m2 $x [expr {$side * [tcl::mathfunc::min {*}$ends]}] [expr {$x + 1.0}] [expr {$side * [tcl::mathfunc::max {*}$ends]}]
        }

        # edge pins
        foreach {net layer bottom} $pins {
            set y0 [expr {$side * $bottom}]
            set y1 [expr {$side * ($bottom + 1.0)}]
            if {$layer eq "m4"} {
                rect m3 0.3 $y0 1.5 $y1
                rect via3 0.4 [expr {$side * ($bottom + 0.1)}] 1.4 [expr {$side * ($bottom + 0.9)}]
            }
            rect via2 0.4 [expr {$side * ($bottom + 0.1)}] 1.4 [expr {$side * ($bottom + 0.9)}]
            rect m2 0.0 $y0 1.5 $y1
            label $net$suffix center m2
        }

        # avss rail with substrate tie
        set r0 [expr {$rail + 0.15}]
        rect psd 0.5 [expr {$side * $r0}] [expr {$right - 0.5}] [expr {$side * ($r0 + 0.7)}]
        rect psc 0.7 [expr {$side * ($r0 + 0.15)}] [expr {$right - 0.7}] [expr {$side * ($r0 + 0.55)}]
        rect li 0.6 [expr {$side * ($r0 + 0.05)}] [expr {$right - 0.6}] [expr {$side * ($r0 + 1.65)}]
        rect mcon 0.7 [expr {$side * ($r0 + 1.05)}] [expr {$right - 0.7}] [expr {$side * ($r0 + 1.45)}]
        rect m1 0.0 [expr {$side * $rail}] $right [expr {$side * ($rail + 2.0)}]
        label avss center m1
    }
    select top cell
}

# dummy unit with its plates shorted and tied to avss, an end column running rail to rail
proc cap_dummy {x0 y0 end side rail} {
    rect m4 [expr {$x0 + 15.5}] [expr {$y0 + 7.0}] [expr {$x0 + 17.5}] [expr {$y0 + 9.2}]
    rect m3 [expr {$x0 + 16.2}] [expr {$y0 + 6.5}] [expr {$x0 + 17.0}] [expr {$y0 + 9.7}]
    rect m2 [expr {$x0 + 16.2}] [expr {$y0 + 6.5}] [expr {$x0 + 17.0}] [expr {$y0 + 9.7}]
    rect m1 [expr {$x0 + 16.2}] [expr {$y0 + 7.7}] [expr {$x0 + 17.0}] [expr {$y0 + 8.5}]
    rect via2 [expr {$x0 + 16.3}] [expr {$y0 + 6.6}] [expr {$x0 + 16.9}] [expr {$y0 + 7.2}]
    rect via2 [expr {$x0 + 16.3}] [expr {$y0 + 9.0}] [expr {$x0 + 16.9}] [expr {$y0 + 9.6}]
    rect via1 [expr {$x0 + 16.3}] [expr {$y0 + 7.8}] [expr {$x0 + 16.9}] [expr {$y0 + 8.4}]
    if {$end} {
        rect m1 [expr {$x0 + 16.2}] [expr {-$rail}] [expr {$x0 + 17.0}] $rail
    } else {
        rect m1 [expr {$x0 + 16.2}] [expr {$y0 + 8.1}] [expr {$x0 + 17.0}] [expr {$side * $rail}]
    }
}

# Top level of an integrator. The frame gives the block edges on the top cell:
# ota_right ota_bottom ota_top sw_x sw_right caps_x caps_bottom, and ota_left where the
# amplifier does not start at x = 0.

# amplifier to switches (net, lane, y at amplifier, y at switches)
# The vgn pins nearly face each other, so vgn has a short jog and no lane.
proc ota_straps {frame straps vgn} {
    dict with frame {}
    foreach {net lane from to} $straps {
        rect m2 [expr {$ota_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.3}] [expr {$from + 0.3}]
        rect m3 [expr {$lane - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$lane + 0.3}] [expr {max($from, $to) + 0.3}]
        rect m2 [expr {$lane - 0.3}] [expr {$to - 0.3}] [expr {$sw_x + 1.0}] [expr {$to + 0.3}]
        via via2 $lane $from
        via via2 $lane $to
    }

    rect m2 [expr {$ota_right - 1.0}] [expr {$vgn - 0.3}] [expr {$ota_right + 1.0}] [expr {$vgn + 0.3}]
    rect m2 [expr {$ota_right + 0.4}] [expr {min($vgn, -1.2) - 0.3}] [expr {$ota_right + 1.0}] [expr {max($vgn, -1.2) + 0.3}]
    rect m2 [expr {$ota_right + 0.4}] -1.5 [expr {$sw_x + 1.0}] -0.9
}

# switches to array, p half and its mirror (net, lane, y at switches, y at array),
# each met3 lane running past its lower end by below
proc array_straps {frame straps below} {
    dict with frame {}
    foreach side {1 -1} suffix {p n} {
        foreach {net lane from to} $straps {
            set from [expr {$side * $from}]
            set to [expr {$side * $to}]
            rect m2 [expr {$sw_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.4}] [expr {$from + 0.3}]
            rect m3 [expr {$lane - 0.4}] [expr {min($from, $to) - $below}] [expr {$lane + 0.4}] [expr {max($from, $to) + 0.5}]
            rect m2 [expr {$lane - 0.4}] [expr {$to - 0.5}] [expr {$caps_x + 1.5}] [expr {$to + 0.5}]
            via via2 $lane $from
            via via2 $lane $to
            if {$net in {out vg}} {
                box [format %.3fum [expr {$caps_x - 1.0}]] [format %.3fum [expr {$to - 0.5}]] \
                    [format %.3fum [expr {$caps_x + 1.0}]] [format %.3fum [expr {$to + 0.5}]]
                label $net$suffix center m2
            }
        }
    }
}

# amplifier and switch rails meet at x 66-68, and the switch avss rail drops down
# the riser {x0 x1} to the array's rail, with labels giving each supply label's y span
proc supply_joins {frame riser labels} {
    dict with frame {}
    lassign $riser x0 x1
    set avdd0 [expr {$ota_top - 2.0}]
    rect m1 [expr {$ota_right - 1.0}] $avdd0 68.0 $ota_top
    rect m1 [expr {$ota_right - 1.0}] $ota_bottom 68.0 [expr {$ota_bottom + 2.0}]
    foreach side {1 -1} {
        rect m1 66.0 [expr {$side * 25.5}] [expr {$sw_x + 1.0}] [expr {$side * 27.5}]
    }
    rect m1 66.0 [expr {min($avdd0, 25.5)}] 68.0 [expr {max($ota_top, 27.5)}]
    rect m1 66.0 $ota_bottom 68.0 -25.5
    rect m1 [expr {$sw_right - 1.0}] -27.5 $x1 -25.5
    rect m1 $x0 $caps_bottom $x1 -25.5
    rect m1 $x0 $caps_bottom [expr {$caps_x + 1.0}] [expr {$caps_bottom + 2.0}]
    foreach {net span} $labels {
        lassign $span y0 y1
        box 66.0um ${y0}um 68.0um ${y1}um
        label $net center m1
    }
}

# vbn from the switch block's strap over the amplifier (at y over) to its left edge (at y)
proc bias_feed {frame sw over y} {
    set ota_left 0.0
    dict with frame {}
    foreach {x net} [dict get $sw labels] {
        if {$net eq "vbn"} { set bias_x [expr {$sw_x + $x}] }
    }
    set x0 [expr {$ota_left - 3.3}]
    rect m2 [expr {$bias_x - 0.25}] 26.5 [expr {$bias_x + 0.25}] [expr {$over + 0.3}]
    rect m3 $x0 [expr {$over - 0.3}] [expr {$bias_x + 0.3}] [expr {$over + 0.3}]
    via via2 $bias_x $over
    rect m3 $x0 [expr {$y - 0.3}] [expr {$x0 + 0.6}] [expr {$over + 0.3}]
    via via2 [expr {$x0 + 0.3}] $y
    rect m2 $x0 [expr {$y - 0.3}] [expr {$ota_left + 1.0}] [expr {$y + 0.3}]
    box [format %.3fum $ota_left] [format %.3fum [expr {$y - 0.3}]] \
        [format %.3fum [expr {$ota_left + 1.0}]] [format %.3fum [expr {$y + 0.3}]]
    label vbn center m2
}

# amplifier bias pins (net, y) on the left edge, the switch block's pins on its edges
proc edge_pins {frame bias sw} {
    set ota_left 0.0
    dict with frame {}
    foreach {net y} $bias {
        rect m2 $ota_left [expr {$y - 0.3}] [expr {$ota_left + 1.0}] [expr {$y + 0.3}]
        label $net center m2
    }

    # vbn arrives over the amplifier instead
    foreach {x net} [dict get $sw labels] {
        if {$net eq "vbn"} continue
        set x [expr {$sw_x + $x}]
        rect m2 [expr {$x - 0.25}] 26.5 [expr {$x + 0.25}] 27.5
        label $net center m2
    }
    set x [expr {$sw_x + [dict get $sw inn]}]
    rect m2 [expr {$x - 0.25}] -27.5 [expr {$x + 0.25}] -26.5
    label inn center m2
}

# the folded-cascode amplifier's rows: device, length, gate side and nets (outer mid gate) per kind
set ota_topology {
    sink {device sky130_fd_pr__nfet_01v8 l 4 gate top
        nets {a {avss foldp vbn} b {avss foldn vbn} c {avss foldp vctrl} e {avss foldn vctrl}}}
    ncas {device sky130_fd_pr__nfet_01v8 l 1.5 gate top
        nets {d {avss avss avss} a {foldp outp vcn} b {foldn outn vcn}}}
    pair {device sky130_fd_pr__pfet_01v8_lvt l 1 gate top
        nets {d {tail tail tail} a {tail foldn inp} b {tail foldp inn}}}
    pcas {device sky130_fd_pr__pfet_01v8 l 1 gate bottom
        nets {d {avdd avdd avdd} a {loadp outp vcp} b {loadn outn vcp}}}
    load {device sky130_fd_pr__pfet_01v8 l 1 gate bottom
        nets {d {avdd avdd avdd} a {avdd loadp vbp} b {avdd loadn vbp} t {avdd tail vbp}}}
}

# each row's placement (kinds, widths, height, gap, buses) joined to the topology, in placement order
proc ota_rows {placement} {
    global ota_topology
    set rows [dict create]
    foreach {row spec} $placement {
        dict set rows $row [dict merge [dict get $ota_topology $row] $spec]
    }
    return $rows
}
