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
