source [file join [file dirname [info script]] cells.tcl]

# every finger is at least 7 um wide where the schematic has one finger (the kit's widest bin),
# so only the input pair and the cmfb share carry nf in circuits/ota2.sp

proc draw_ota {} {
    global ota_pins
    load int2_ota

    # block outline, the avss rail at the bottom
    set width 62.6
    set height 58.9
    set bottom 0.0
    set xc [expr {$width / 2.0}]

    # rows: kinds, per-kind nets (outer mid gate), buses over the diffusion
    set rows {
        sink {
            device sky130_fd_pr__nfet_01v8 l 4 gate top top 10.1 gap 0.4
            kinds {c a b b a e}
            w {a 7.5 b 7.5 c 4 e 4}
            nets {a {avss foldp vbn} b {avss foldn vbn} c {avss foldp vctrl} e {avss foldn vctrl}}
            buses {foldp {7.0 7.8} foldn {8.4 9.2}}
        }
        ncas {
            device sky130_fd_pr__nfet_01v8 l 1.5 gate top y 13.4 gap 0.4
            kinds {d a b b a d}
            w {d 9 a 9 b 9}
            nets {d {avss avss avss} a {foldp outp vcn} b {foldn outn vcn}}
            buses {foldp {14.0 15.0} foldn {15.8 16.8} outp {17.6 18.6} outn {19.4 20.4}}
        }
        pair {
            device sky130_fd_pr__pfet_01v8_lvt l 1 gate top y 24.7 gap 0
            kinds {d a b b a d}
            w {d 4 a 4 b 4}
            nets {d {tail tail tail} a {tail foldn inp} b {tail foldp inn}}
            buses {tail {25.2 26.0} foldn {26.6 27.4} foldp {28.0 28.8}}
        }
        pcas {
            device sky130_fd_pr__pfet_01v8 l 1 gate bottom y 34.6 gap 0
            kinds {d a b b a a b b a d}
            w {d 10 a 10 b 10}
            nets {d {avdd avdd avdd} a {loadp outp vcp} b {loadn outn vcp}}
            buses {loadp {35.8 37.0} outp {38.4 39.6} outn {40.2 41.4} loadn {42.6 43.8}}
        }
        load {
            device sky130_fd_pr__pfet_01v8 l 1 gate bottom y 46.0 gap 0
            kinds {d t t a b b a t t d}
            w {d 10 a 10 b 10 t 10}
            nets {d {avdd avdd avdd} a {avdd loadp vbp} b {avdd loadn vbp} t {avdd tail vbp}}
            buses {loadp {47.5 49.0} tail {50.7 52.2} loadn {53.9 55.4}}
        }
    }

    # vertical trunks on met3 (net, offset from the centre, rows joined), mirrored pairs
    set trunks {
        tail -18.6 {pair load} tail 18.6 {pair load}
        loadp -6 {pcas load} loadp 2 {pcas load} loadn -2 {pcas load} loadn 6 {pcas load}
        outp -17.2 {ncas pcas} outn 17.2 {ncas pcas}
        foldp -10.6 {sink ncas pair} foldp 4 {sink ncas pair}
        foldn -4 {sink ncas pair} foldn 10.6 {sink ncas pair}
    }

    # devices and their strips
    set strips [row_units rows $xc]

    # source and drain buses, each as wide as its row and reaching its trunks
    foreach {row spec} $rows {
        foreach {net range} [dict get $spec buses] {
            lassign $range b0 b1
            lassign [dict get $spec span] left right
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

    # gates joined per unit, dummies shorted
    row_gates $rows $strips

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
    foreach {row buses} {pair {inn {29.95 30.55} inp {30.85 31.45}} sink {vbn {11.1 11.7} vctrl {12.0 12.6}}} {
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
    box values [expr {$xc - $ringx}]um 34.0um [expr {$xc + $ringx}]um ${welltop}um
    sky130::nwell_draw
    set pairx [expr {[lindex [dict get $rows pair span] 1] - $xc + 0.6}]
    box values [expr {$xc - $pairx}]um 24.1um [expr {$xc + $pairx}]um 32.1um
    sky130::nwell_draw
    box values 0.5um [expr {$bottom + 1.0}]um [expr {$width - 0.5}]um [expr {$height - 0.5}]um
    sky130::subconn_guard_draw

    # substrate tie between the nmos rows
    rect psd 0.5 12.8 [expr {$width - 0.5}] 13.0
    rect li 0.5 12.815 [expr {$width - 0.5}] 12.985
    rect psc 0.9 12.815 [expr {$width - 0.9}] 12.985

    # ring contacts: avdd well on the top rail, pair well on tail, substrate on the sides
    rect mcon [expr {$xc - $ringx + 0.4}] [expr {$welltop - 0.085}] [expr {$xc + $ringx - 0.4}] [expr {$welltop + 0.085}]
    rect mcon 0.9 [expr {$bottom + 0.915}] [expr {$width - 0.9}] [expr {$bottom + 1.085}]
    lassign [dict get $rows pair buses tail] t0 t1
    foreach side {-1 1} {
        set xr [expr {$xc + $side * $pairx}]
        rect m1 [expr {$xr - 0.17}] 24.5 [expr {$xr + 0.17}] 31.7
        rect mcon [expr {$xr - 0.085}] 24.6 [expr {$xr + 0.085}] 31.6
        rect via1 [expr {$xr - 0.13}] [expr {$t0 + 0.1}] [expr {$xr + 0.13}] [expr {$t1 - 0.1}]
        set xs [expr {$side < 0 ? 0.5 : $width - 0.5}]
        rect m1 [expr {$xs - 0.17}] [expr {$bottom + 1.0}] [expr {$xs + 0.17}] 32.5
        rect mcon [expr {$xs - 0.085}] [expr {$bottom + 1.4}] [expr {$xs + 0.085}] 32.1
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
    set reach [expr {$pairx + 0.4}]
    rect m2 [expr {$xc - $reach}] $t0 [expr {$xc + $reach}] $t1

    # outputs to the right edge
    foreach {net row} {outp pcas outn ncas} {
        lassign [dict get $rows $row buses $net] b0 b1
        rect m2 [expr {$xc + 12.0}] $b0 $width $b1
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
    set ota_pins $pins

    select top cell
}
proc draw_sw {} {
    # The cmfb columns are int1's. The smaller int2 switches sit at 6.05, with stubs inside their
    # diffusion that jog up or down their lanes to the met3 tracks of int1. The sense and refresh
    # caps keep int1's lower left corners, so their plates meet the same tracks.
    switch_block int2_sw {
        width 94.2
        devices {
            xm11   xm12   n 2  0.15 17.6 2.6  {15.8 3.2 jog 0}        {19.4 2.2 stack 2.2}    {16.5 1.8}
            xm7    xm9    n 2  0.15 17.6 6.7  {15.8 6.2 stack 6.2}    {19.4 7.2 stack 7.2}    {16.5 7.6}
            xm8    xm10   p 4  0.35 21.2 6.7  {19.4 6.2 stack 6.2}    {24.0 7.2 stack 7.2}    {23.0 5.2}
            xm5    xm6    n 2  0.15 25.8 2.6  {24.0 2.2 stack 2.2}    {27.6 3.2 strap 0}      {24.7 3.6}
            xm1    xm3    n 2  0.15 25.8 6.7  {24.0 7.2 stack 7.2}    {28.6 6.2 strap 0}      {24.7 5.8}
            xm2    xm4    p 4  0.35 30.4 6.7  {28.6 6.2 strap 0}      {33.2 7.2 stack 7.2}    {32.2 5.2}
            xmrp   xmrn   n 3  0.15 45.4 6.05 {43.6 7.1 jog 1.2}      {47.2 5.0 strap 0}      {44.3 5.0}
            xmcp   xmcn   n 3  0.15 49.0 6.05 {47.2 5.0 strap 0}      {50.8 7.1 jog 9.2}      {47.9 7.1}
            xmvp   xmvn   n 3  0.15 52.6 6.05 {50.8 7.1 jog 9.2}      {54.4 5.0 jog 1.2}      {51.5 5.0}
            xmipn  xminn  n 3  0.15 67.4 6.05 {65.6 7.1 jog 10.2}     {69.2 5.0 strap 0}      {66.3 5.0}
            xmipp  xminp  p 6  0.35 71.0 6.05 {69.2 5.0 strap 0}      {73.8 8.6 jog 10.2}     {72.8 3.6}
            xmdp1n xmdn1n n 3  0.15 75.6 6.05 {73.8 7.1 jog 10.2}     {77.4 5.0 strap 0 78.4} {74.5 5.0}
            xmdp1p xmdn1p p 6  0.35 80.2 6.05 {77.4 5.0 strap 0 78.4} {83.0 8.6 jog 10.2}     {82.0 3.6}
            xmdp2n xmdn2n n 3  0.15 84.8 6.05 {83.0 7.1 jog 10.2}     {86.6 5.0 strap 0 87.6} {83.7 5.0}
            xmdp2p xmdn2p p 6  0.35 89.4 6.05 {86.6 5.0 strap 0 87.6} {92.2 8.6 jog 10.2}     {91.2 3.6}
            xmron  {}     n 3  0.15 57.1 0    {55.3 1.0 jog 6.2}      {58.9 -1.0 jog -6.2}    {56.0 2.0}
            xmrop  {}     p 6  0.35 60.8 0    {58.9 2.4 jog 6.2}      {62.7 -2.4 jog -6.2}    {63.6 1.2}
        }
        straps {27.6 -3.45  28.6 -6.45  47.2 -5.45  77.4 -5.45  78.4 -5.45  86.6 -5.45  87.6 -5.45}
        inn 69.2
        inn_low 4.75
        drops {23.0 -5.45  32.2 -5.45  63.6 -1.45  72.8 -3.85  82.0 -3.85  91.2 -3.85}
        sp_start 65.35
        caps {xccp xccn 8 6.93 6.85  xcrp xcrn 5 37.43 9.65}
        links {23.0 17.6 49.0  23.9 25.8 52.6  24.8 45.4 57.1  23.0 77.4 87.6  23.9 78.4 86.6}
        labels {
            17.6 p1  21.2 p1b  25.8 p2  30.4 p2b  45.4 rst  60.8 rstb
            67.4 p1d  71.0 p1db  75.6 dp  80.2 dpb  84.8 dn  89.4 dnb
            27.6 vbn  28.6 vcm  47.2 vcmi  69.2 inp  77.4 vrefp  78.4 vrefn
        }
    }
}

proc draw_caps {} {
    load int2_caps
    select top cell
    delete

    # five columns by two rows a side: the active row {i s i} between dummy columns, a dummy row outside
    set pitch 19.2
    set left 8.0
    set height 16.2
    set columns 5
    set right [expr {$left + ($columns - 1) * $pitch + 17.66 + 0.5}]
    set rail 41.0
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 15.8
    dict set unit l 15.8

    # row bottoms, upper half
    # The lower half is drawn as the exact mirror in y, so every p track has an n twin.
    set rows {3.4 23.8}

    # active columns 1-3 (s sampling, i integrating), centred on the sampling unit
    set pattern {i s i}

    # plate stub spans per kind in the active row: top plate (met4), bottom plate (met3)
    set stubs {
        s {{1.9 3.9} {0.4 3.6}}
        i {{19.0 21.1} {19.4 22.6}}
    }

    # channel buses (net, layer, bottom, start)
    set tracks {
        g m4 1.9 0.3    s m3 0.4 0.3
        vg m4 20.1 0.3  out m3 21.6 0.3
    }
    set bus_end [expr {$left + 3 * $pitch + 14.0}]

    foreach side {1 -1} suffix {p n} {

        # unit array
        for {set r 0} {$r < 2} {incr r} {
            set y0 [expr {$side > 0 ? [lindex $rows $r] : -[lindex $rows $r] - $height}]
            for {set c 0} {$c < $columns} {incr c} {
                set x0 [expr {$left + $c * $pitch}]
                set dummy [expr {$r == 1 || $c == 0 || $c == $columns - 1}]
                box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c${suffix}${r}_$c {*}$unit

                if {$dummy} {
                    # plates shorted and tied to avss
                    rect m4 [expr {$x0 + 15.5}] [expr {$y0 + 7.0}] [expr {$x0 + 17.5}] [expr {$y0 + 9.2}]
                    rect m3 [expr {$x0 + 16.2}] [expr {$y0 + 6.5}] [expr {$x0 + 17.0}] [expr {$y0 + 9.7}]
                    rect m2 [expr {$x0 + 16.2}] [expr {$y0 + 6.5}] [expr {$x0 + 17.0}] [expr {$y0 + 9.7}]
                    rect m1 [expr {$x0 + 16.2}] [expr {$y0 + 7.7}] [expr {$x0 + 17.0}] [expr {$y0 + 8.5}]
                    rect via2 [expr {$x0 + 16.3}] [expr {$y0 + 6.6}] [expr {$x0 + 16.9}] [expr {$y0 + 7.2}]
                    rect via2 [expr {$x0 + 16.3}] [expr {$y0 + 9.0}] [expr {$x0 + 16.9}] [expr {$y0 + 9.6}]
                    rect via1 [expr {$x0 + 16.3}] [expr {$y0 + 7.8}] [expr {$x0 + 16.9}] [expr {$y0 + 8.4}]
                    if {$c == 0 || $c == $columns - 1} {
                        rect m1 [expr {$x0 + 16.2}] [expr {-$rail}] [expr {$x0 + 17.0}] $rail
                    } else {
                        rect m1 [expr {$x0 + 16.2}] [expr {$y0 + 8.1}] [expr {$x0 + 17.0}] [expr {$side * $rail}]
                    }
                    continue
                }

                # stubs into the channels
                set spans [dict get $stubs [lindex $pattern [expr {$c - 1}]]]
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

        # edge pins
        foreach {net layer bottom} {g m4 1.9 s m3 0.4 vg m4 20.1 out m3 21.6} {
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
proc draw_int2 {} {
    global ota_pins
    draw_ota
    draw_sw
    draw_caps
    load int2
    select top cell
    delete

    # blocks on one mid-line, left to right
    set ota_y -32.2
    set sw_x 73.0
    set sw_width 94.2
    set caps_x 177.2
    # the box sets the amplifier's lower left corner, the bottom of its avss rail
    place int2_ota xota 0 $ota_y
    place int2_sw xsw $sw_x -27.5
    place int2_caps xcaps $caps_x -43.0
    set ota_right 62.6
    set ota_top [expr {$ota_y + 58.9}]
    set sw_right [expr {$sw_x + $sw_width}]

    # amplifier pin centres on the mid-line's scale
    foreach net {inp inn outp outn vctrl vbp vcp vcn vbn} {
        lassign [dict get $ota_pins $net] x0 y0 x1 y1
        set at($net) [expr {($y0 + $y1) / 2.0 + $ota_y}]
    }

    # amplifier to switches (net, lane, y at amplifier, y at switches)
    set straps [list \
        vgp   64.6 $at(inn) 1.2 \
        vctrl 66.4 $at(vctrl) 0 \
        outn  68.2 $at(outn) -6.2 \
        outp  70.0 $at(outp) 6.2]
    foreach {net lane from to} $straps {
        rect m2 [expr {$ota_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.3}] [expr {$from + 0.3}]
        rect m3 [expr {$lane - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$lane + 0.3}] [expr {max($from, $to) + 0.3}]
        rect m2 [expr {$lane - 0.3}] [expr {$to - 0.3}] [expr {$sw_x + 1.0}] [expr {$to + 0.3}]
        via via2 $lane $from
        via via2 $lane $to
    }

    # vgn pins nearly face each other, so no lane
    set y $at(inp)
    rect m2 [expr {$ota_right - 1.0}] [expr {$y - 0.3}] [expr {$ota_right + 1.0}] [expr {$y + 0.3}]
    rect m2 [expr {$ota_right + 0.4}] [expr {min($y, -1.2) - 0.3}] [expr {$ota_right + 1.0}] [expr {max($y, -1.2) + 0.3}]
    rect m2 [expr {$ota_right + 0.4}] -1.5 [expr {$sw_x + 1.0}] -0.9

    # switches to array, p half and its mirror: lanes in the order that keeps the met2 legs apart
    set straps {
        vg  169.2 1.2  20.6
        out 171.2 6.2  22.1
        g   173.2 9.2  2.4
        s   175.2 10.2 0.9
    }
    foreach side {1 -1} suffix {p n} {
        foreach {net lane from to} $straps {
            set from [expr {$side * $from}]
            set to [expr {$side * $to}]
            rect m2 [expr {$sw_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.4}] [expr {$from + 0.3}]
            rect m3 [expr {$lane - 0.4}] [expr {min($from, $to) - 0.5}] [expr {$lane + 0.4}] [expr {max($from, $to) + 0.5}]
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

    # supply joins
    set avdd0 [expr {$ota_top - 2.0}]
    rect m1 [expr {$ota_right - 1.0}] $avdd0 68.0 $ota_top
    rect m1 [expr {$ota_right - 1.0}] $ota_y 68.0 [expr {$ota_y + 2.0}]
    foreach side {1 -1} {
        rect m1 66.0 [expr {$side * 25.5}] [expr {$sw_x + 1.0}] [expr {$side * 27.5}]
    }
    rect m1 66.0 [expr {min($avdd0, 25.5)}] 68.0 [expr {max($ota_top, 27.5)}]
    rect m1 66.0 $ota_y 68.0 -25.5
    rect m1 [expr {$sw_right - 1.0}] -27.5 [expr {$sw_right + 1.0}] -25.5
    rect m1 [expr {$sw_right - 0.4}] -43.0 [expr {$sw_right + 1.0}] -25.5
    rect m1 [expr {$sw_right - 0.4}] -43.0 [expr {$caps_x + 1.0}] -41.0
    box 66.0um 25.5um 68.0um 27.5um
    label avdd center m1
    box 66.0um -27.5um 68.0um -25.5um
    label avss center m1

    # vbn over the amplifier to its left edge
    set bias_x [expr {$sw_x + 27.6}]
    set over 29.2
    rect m2 [expr {$bias_x - 0.25}] 26.5 [expr {$bias_x + 0.25}] [expr {$over + 0.3}]
    rect m3 -3.3 [expr {$over - 0.3}] [expr {$bias_x + 0.3}] [expr {$over + 0.3}]
    via via2 $bias_x $over
    rect m3 -3.3 [expr {$at(vbn) - 0.3}] -2.7 [expr {$over + 0.3}]
    via via2 -3.0 $at(vbn)
    rect m2 -3.3 [expr {$at(vbn) - 0.3}] 1.0 [expr {$at(vbn) + 0.3}]
    box 0um [format %.3fum [expr {$at(vbn) - 0.3}]] 1.0um [format %.3fum [expr {$at(vbn) + 0.3}]]
    label vbn center m2

    # amplifier bias pins
    foreach net {vbp vcp vcn} {
        set y $at($net)
        rect m2 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
        label $net center m2
    }

    # clock, reference and input pins on the switch edges
    set pins {
        17.6 p1  21.2 p1b  25.8 p2  30.4 p2b  45.4 rst  60.8 rstb
        67.4 p1d  71.0 p1db  75.6 dp  80.2 dpb  84.8 dn  89.4 dnb
        28.6 vcm  47.2 vcmi  69.2 inp  77.4 vrefp  78.4 vrefn
    }
    foreach {x net} $pins {
        set x [expr {$sw_x + $x}]
        rect m2 [expr {$x - 0.25}] 26.5 [expr {$x + 0.25}] 27.5
        label $net center m2
    }
    rect m2 [expr {$sw_x + 68.95}] -27.5 [expr {$sw_x + 69.45}] -26.5
    label inn center m2

    select top cell
}

draw_int2
file mkdir build/layout
gds write build/layout/int2.gds
quit -noprompt
