source [file join [file dirname [info script]] cells.tcl]

proc draw_ota {} {
    load int1_ota

    # block outline
    set width 62.6
    set height 63.4
    set bottom -11.1
    set xc [expr {$width / 2.0}]

    # rows: kinds, per-kind nets (outer mid gate), buses over the diffusion
    set rows {
        sink {
            device sky130_fd_pr__nfet_01v8 l 4 gate top top 10.1 gap 0.4
            kinds {c a b b a e}
            w {a 18.6 b 18.6 c 11.5 e 11.5}
            nets {a {avss foldp vbn} b {avss foldn vbn} c {avss foldp vctrl} e {avss foldn vctrl}}
            buses {foldp {3.0 3.8} foldn {4.2 5.0}}
        }
        ncas {
            device sky130_fd_pr__nfet_01v8 l 1.5 gate top y 13.4 gap 0.4
            kinds {d a b b a a b b a a b b a d}
            w {d 7.5 a 7.5 b 7.5}
            nets {d {avss avss avss} a {foldp outp vcn} b {foldn outn vcn}}
            buses {foldp {14.0 15.0} foldn {15.8 16.8} outp {17.6 18.6} outn {19.4 20.4}}
        }
        pair {
            device sky130_fd_pr__pfet_01v8_lvt l 1 gate top y 23.2 gap 0
            kinds {d a b b a a b b a a b b a a b b a d}
            w {d 5 a 5 b 5}
            nets {d {tail tail tail} a {tail foldn inp} b {tail foldp inn}}
            buses {tail {23.9 24.9} foldn {25.5 26.5} foldp {27.1 28.1}}
        }
        pcas {
            device sky130_fd_pr__pfet_01v8 l 1 gate bottom y 34.1 gap 0
            kinds {d a b b a a b b a a b b a a b b a d}
            w {d 12.5 a 12.5 b 12.5}
            nets {d {avdd avdd avdd} a {loadp outp vcp} b {loadn outn vcp}}
            buses {loadp {36.0 37.2} outp {39.0 40.2} outn {40.8 42.0} loadn {43.8 45.0}}
        }
        load {
            device sky130_fd_pr__pfet_01v8 l 1 gate bottom y 48.0 gap 0
            kinds {d t t t t a b b a a b b a t t t t d}
            w {d 12.5 a 12.5 b 12.5 t 12.5}
            nets {d {avdd avdd avdd} a {avdd loadp vbp} b {avdd loadn vbp} t {avdd tail vbp}}
            buses {loadp {50.0 51.5} tail {53.5 55.0} loadn {57.0 58.5}}
        }
    }

    # devices and their strips
    set strips [row_units rows $xc]

    # source and drain buses
    # the nmos cascode row's output buses are as wide as the pmos cascode row to keep outp and outn equal
    foreach {row spec} $rows {
        foreach {net range} [dict get $spec buses] {
            lassign $range b0 b1
            lassign [dict get $spec span] left right
            if {$net in {outp outn}} {
                lassign [dict get $rows pcas span] left right
            }
            rect m2 [expr {$left - 0.5}] $b0 [expr {$right + 0.5}] $b1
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
    foreach {row buses} {pair {inn {29.45 30.05} inp {30.35 30.95}} sink {vbn {11.1 11.7} vctrl {12.0 12.6}}} {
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
    box values [expr {$xc - $ringx}]um 33.5um [expr {$xc + $ringx}]um 61.9um
    sky130::nwell_draw
    set pairx [expr {[lindex [dict get $rows pair span] 1] - $xc + 0.6}]
    box values [expr {$xc - $pairx}]um 22.6um [expr {$xc + $pairx}]um 31.6um
    sky130::nwell_draw
    box values 0.5um [expr {$bottom + 1.0}]um [expr {$width - 0.5}]um [expr {$height - 0.5}]um
    sky130::subconn_guard_draw

    # substrate tie between the nmos rows
    # without it the nmos cascodes are more than 15 um from a tap (LU.2)
    rect psd 0.5 12.8 [expr {$width - 0.5}] 13.0
    rect li 0.5 12.815 [expr {$width - 0.5}] 12.985
    rect psc 0.9 12.815 [expr {$width - 0.9}] 12.985

    # ring contacts: avdd well on the top rail, pair well on tail, substrate on the sides
    rect mcon [expr {$xc - $ringx + 0.4}] 61.815 [expr {$xc + $ringx - 0.4}] 61.985
    rect mcon 0.9 [expr {$bottom + 0.915}] [expr {$width - 0.9}] [expr {$bottom + 1.085}]
    foreach side {-1 1} {
        set xr [expr {$xc + $side * $pairx}]
        rect m1 [expr {$xr - 0.17}] 23.0 [expr {$xr + 0.17}] 31.2
        rect mcon [expr {$xr - 0.085}] 23.1 [expr {$xr + 0.085}] 31.1
        rect via1 [expr {$xr - 0.13}] 24.0 [expr {$xr + 0.13}] 24.8
        set xs [expr {$side < 0 ? 0.5 : $width - 0.5}]
        rect m1 [expr {$xs - 0.17}] [expr {$bottom + 1.0}] [expr {$xs + 0.17}] 32.0
        rect mcon [expr {$xs - 0.085}] [expr {$bottom + 1.4}] [expr {$xs + 0.085}] 31.6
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
    set trunks [list \
        tail -18.3 {pair load} tail 18.3 {pair load} \
        loadp -6 {pcas load} loadp 2 {pcas load} loadn -2 {pcas load} loadn 6 {pcas load} \
        outp -20 {ncas pcas} outn 20 {ncas pcas} \
        foldp -10 {sink ncas pair} foldp 4 {sink ncas pair} \
        foldn -4 {sink ncas pair} foldn 10 {sink ncas pair}]
    foreach {net dx tiers} $trunks {
        set xt [expr {$xc + $dx}]
        set ys {}
        foreach row $tiers {
            lassign [dict get $rows $row buses $net] b0 b1
            if {$row eq "pair" && $net eq "tail"} {
                rect m2 [expr {$xt - 0.6}] $b0 [expr {$xt + 0.6}] $b1
            }
            rect via2 [expr {$xt - 0.25}] [expr {$b0 + 0.1}] [expr {$xt + 0.25}] [expr {$b1 - 0.1}]
            lappend ys $b0 $b1
        }
        rect m3 [expr {$xt - 0.4}] [tcl::mathfunc::min {*}$ys] [expr {$xt + 0.4}] [tcl::mathfunc::max {*}$ys]
    }

    # tail bus reaches the trunks
    # and the via of each pair-well contact
    lassign [dict get $rows pair buses tail] b0 b1
    set reach [expr {max(18.9, $pairx + 0.4)}]
    rect m2 [expr {$xc - $reach}] $b0 [expr {$xc + $reach}] $b1

    # outputs to the right edge
    foreach {net row} {outp pcas outn ncas} {
        lassign [dict get $rows $row buses $net] b0 b1
        lassign [dict get $rows pcas span] left right
        rect m2 $right $b0 $width $b1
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
}

proc draw_sw {} {
    switch_block int1_sw {
        width 92.4
        devices {
            xm11   xm12   n 2  0.15 17.6 2.6  {15.8 3.2 jog 0}        {19.4 2.2 stack 2.2}    {16.5 1.8}
            xm7    xm9    n 2  0.15 17.6 6.7  {15.8 6.2 stack 6.2}    {19.4 7.2 stack 7.2}    {16.5 7.6}
            xm8    xm10   p 4  0.35 21.2 6.7  {19.4 6.2 stack 6.2}    {24.0 7.2 stack 7.2}    {23.0 5.2}
            xm5    xm6    n 2  0.15 25.8 2.6  {24.0 2.2 stack 2.2}    {27.6 3.2 strap 0}      {24.7 3.6}
            xm1    xm3    n 2  0.15 25.8 6.7  {24.0 7.2 stack 7.2}    {28.6 6.2 strap 0}      {24.7 5.8}
            xm2    xm4    p 4  0.35 30.4 6.7  {28.6 6.2 strap 0}      {33.2 7.2 stack 7.2}    {32.2 5.2}
            xmrp   xmrn   n 10 0.15 45.4 6.05 {43.6 1.2 stack 1.2}    {47.2 5.2 strap 0}      {44.3 6.0}
            xmcp   xmcn   n 10 0.15 49.0 6.05 {47.2 5.2 strap 0}      {50.8 9.2 stack 9.2}    {47.9 8.0}
            xmvp   xmvn   n 10 0.15 52.6 6.05 {50.8 9.2 stack 9.2}    {54.4 1.2 stack 1.2}    {51.5 6.0}
            xmipn  xminn  n 10 0.15 65.6 6.05 {63.8 10.2 stack 10.2}  {67.4 5.2 strap 0}      {64.5 6.0}
            xmipp  xminp  p 20 0.35 69.2 11.75 {67.4 5.2 strap 0}      {72.0 10.2 stack 10.2}  {71.0 3.0}
            xmdp1n xmdn1n n 10 0.15 73.8 6.05 {72.0 10.2 stack 10.2}  {75.6 5.2 strap 0 76.6} {72.7 6.0}
            xmdp1p xmdn1p p 20 0.35 78.4 11.75 {75.6 5.2 strap 0 76.6} {81.2 10.2 stack 10.2}  {80.2 3.0}
            xmdp2n xmdn2n n 10 0.15 83.0 6.05 {81.2 10.2 stack 10.2}  {84.8 5.2 strap 0 85.8} {81.9 6.0}
            xmdp2p xmdn2p p 20 0.35 87.6 11.75 {84.8 5.2 strap 0 85.8} {90.4 10.2 stack 10.2}  {89.4 3.0}
            xmron  {}     n 10 0.15 56.2 0    {54.4 4.6 jog 6.2}      {58.0 -4.6 jog -6.2}    {55.1 2.0}
            xmrop  {}     p 20 0.35 59.9 0    {58.0 6.2 stack 6.2}    {61.8 -6.2 stack -6.2}  {62.8 3.0}
        }
        straps {27.6 -3.45  28.6 -6.45  47.2 -5.45  75.6 -5.45  76.6 -5.45  84.8 -5.45  85.8 -5.45}
        inn 67.4
        inn_low 4.95
        drops {23.0 -5.45  32.2 -5.45  62.8 -3.25  71.0 -3.25  80.2 -3.25  89.4 -3.25}
        sp_start 63.55
        caps {xccp xccn 11 8.43 8.35  xcrp xcrn 7 38.43 10.65}
        links {23.0 17.6 49.0  23.9 25.8 52.6  24.8 45.4 56.2  23.0 75.6 85.8  23.9 76.6 84.8}
        labels {
            17.6 p1  21.2 p1b  25.8 p2  30.4 p2b  45.4 rst  59.9 rstb
            65.6 p1d  69.2 p1db  73.8 dp  78.4 dpb  83.0 dn  87.6 dnb
            27.6 vbn  28.6 vcm  47.2 vcmi  67.4 inp  75.6 vrefp  76.6 vrefn
        }
    }
}

proc draw_caps {} {
    load int1_caps
    select top cell
    delete

    set pitch 19.2
    set left 8.0
    set height 16.2
    set right [expr {$left + 7 * $pitch + 17.66 + 0.5}]
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 15.8
    dict set unit l 15.8

    # row bottoms, upper half
    # The lower half is drawn as the exact mirror in y, so every p track has an n twin.
    set rows {3.4 23.8 44.2}

    # active columns 1-6 (s sampling, i integrating)
    set pattern {{s i i i i s} {i s i i s i}}

    # plate stub spans per kind and row
    set stubs {
        s {{{1.9 3.9} {0.4 3.6}} {{39.0 41.5} {39.8 43.0}}}
        i {{{19.0 21.1} {19.4 22.6}} {{20.1 24.4} {21.6 24.0}}}
    }

    # channel buses (net, layer, bottom, start)
    set tracks {
        g m4 1.9 5.0    s m3 0.4 3.0
        vg m4 20.1 0.3  out m3 21.6 0.3
        g m4 40.5 0.3   s m3 42.0 0.3
    }
    set bus_end [expr {$left + 6 * $pitch + 14.0}]

    foreach side {1 -1} suffix {p n} {

        # unit array
        for {set r 0} {$r < 3} {incr r} {
            set y0 [expr {$side > 0 ? [lindex $rows $r] : -[lindex $rows $r] - $height}]
            for {set c 0} {$c < 8} {incr c} {
                set x0 [expr {$left + $c * $pitch}]
                set dummy [expr {$r == 2 || $c == 0 || $c == 7}]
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
                    if {$c == 0 || $c == 7} {
                        rect m1 [expr {$x0 + 16.2}] -61.0 [expr {$x0 + 17.0}] 61.0
                    } else {
                        rect m1 [expr {$x0 + 16.2}] [expr {$y0 + 8.1}] [expr {$x0 + 17.0}] [expr {$side * 61.0}]
                    }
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

        # sampling channels joined
        rect m2 3.0 [expr {$side * 0.4}] 4.0 [expr {$side * 43.0}]
        rect m2 5.0 [expr {$side * 1.9}] 6.0 [expr {$side * 41.5}]
        foreach bottom {0.4 42.0} {
            rect via2 3.1 [expr {$side * ($bottom + 0.1)}] 3.9 [expr {$side * ($bottom + 0.9)}]
        }
        foreach bottom {1.9 40.5} {
            rect m3 5.0 [expr {$side * $bottom}] 6.0 [expr {$side * ($bottom + 1.0)}]
            rect via3 5.1 [expr {$side * ($bottom + 0.1)}] 5.9 [expr {$side * ($bottom + 0.9)}]
            rect via2 5.1 [expr {$side * ($bottom + 0.1)}] 5.9 [expr {$side * ($bottom + 0.9)}]
        }

        # edge pins
        foreach {net layer bottom} {g m4 40.5 s m3 42.0 vg m4 20.1 out m3 21.6} {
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
        rect psd 0.5 [expr {$side * 61.15}] [expr {$right - 0.5}] [expr {$side * 61.85}]
        rect psc 0.7 [expr {$side * 61.3}] [expr {$right - 0.7}] [expr {$side * 61.7}]
        rect li 0.6 [expr {$side * 61.2}] [expr {$right - 0.6}] [expr {$side * 62.8}]
        rect mcon 0.7 [expr {$side * 62.2}] [expr {$right - 0.7}] [expr {$side * 62.6}]
        rect m1 0.0 [expr {$side * 61.0}] $right [expr {$side * 63.0}]
        label avss center m1
    }
    select top cell
}

proc draw_int1 {} {
    draw_ota
    draw_sw
    draw_caps
    load int1
    select top cell
    delete

    # blocks on one mid-line, left to right
    set sw_x 73.0
    set caps_x 175.4
    # the box sets the amplifier's lower left corner, the bottom of its avss rail
    place int1_ota xota 0 -42.8
    place int1_sw xsw $sw_x -27.5
    place int1_caps xcaps $caps_x -63.0
    set ota_right 62.6
    set sw_right [expr {$sw_x + 92.4}]

    # amplifier to switches (net, lane, y at amplifier, y at switches)
    set straps {
        vgp   64.6 -1.95 1.2
        vctrl 66.4 -19.4 0
        outn  68.2 -11.8 -6.2
        outp  70.0 7.5 6.2
    }
    foreach {net lane from to} $straps {
        rect m2 [expr {$ota_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.3}] [expr {$from + 0.3}]
        rect m3 [expr {$lane - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$lane + 0.3}] [expr {max($from, $to) + 0.3}]
        rect m2 [expr {$lane - 0.3}] [expr {$to - 0.3}] [expr {$sw_x + 1.0}] [expr {$to + 0.3}]
        via via2 $lane $from
        via via2 $lane $to
    }

    # vgn pins nearly face each other, so no lane
    rect m2 [expr {$ota_right - 1.0}] -1.35 [expr {$ota_right + 1.0}] -0.75
    rect m2 [expr {$ota_right + 0.4}] -1.5 [expr {$sw_x + 1.0}] -0.9

    # switches to array, p half and its mirror
    set straps {
        s   167.4 10.2 42.5
        g   169.4 9.2  41.0
        out 171.4 6.2  22.1
        vg  173.4 1.2  20.6
    }
    foreach side {1 -1} suffix {p n} {
        foreach {net lane from to} $straps {
            set from [expr {$side * $from}]
            set to [expr {$side * $to}]
            rect m2 [expr {$sw_right - 1.0}] [expr {$from - 0.3}] [expr {$lane + 0.4}] [expr {$from + 0.3}]
            rect m3 [expr {$lane - 0.4}] [expr {min($from, $to) - 0.3}] [expr {$lane + 0.4}] [expr {max($from, $to) + 0.5}]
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

    # supply joins, the amplifier's avss rail lies below its sink row
    rect m1 [expr {$ota_right - 1.0}] 29.7 68.0 31.7
    rect m1 [expr {$ota_right - 1.0}] -42.8 68.0 -40.8
    foreach side {1 -1} {
        rect m1 66.0 [expr {$side * 25.5}] [expr {$sw_x + 1.0}] [expr {$side * 27.5}]
    }
    rect m1 66.0 25.5 68.0 31.7
    rect m1 66.0 -42.8 68.0 -25.5
    rect m1 [expr {$sw_right - 1.0}] -27.5 167.0 -25.5
    rect m1 165.6 -63.0 167.0 -25.5
    rect m1 165.6 -63.0 [expr {$caps_x + 1.0}] -61.0
    box 66.0um 25.5um 68.0um 31.7um
    label avdd center m1
    box 66.0um -31.7um 68.0um -25.5um
    label avss center m1

    # output load below the switches (unit, left edge, top plate, bottom plate)
    # Each output reaches one top and one bottom plate, on a row of its own under the units.
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 15.8
    dict set unit l 15.8
    set cap_y -50.0
    set rows {outn -53.0 outp -56.0}
    rect m3 67.9 -53.5 68.5 -12.1
    rect m3 69.7 -56.5 70.3 6.5
    via via2 68.2 -53.0
    via via2 70.0 -56.0
    rect m2 67.9 -53.5 100.5 -52.5
    rect m2 69.7 -56.5 108.5 -55.5
    foreach {name x0 top bottom} {xclp 76.0 outp outn xcln 96.0 outn outp} {
        box [format %.3fum $x0] [format %.3fum $cap_y] [format %.3fum $x0] [format %.3fum $cap_y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$unit
        set y_top [dict get $rows $top]
        set y_bottom [dict get $rows $bottom]
        rect m4 [expr {$x0 + 3.0}] [expr {$y_top - 0.5}] [expr {$x0 + 5.0}] [expr {$cap_y + 0.5}]
        rect m3 [expr {$x0 + 3.5}] [expr {$y_top - 0.5}] [expr {$x0 + 4.5}] [expr {$y_top + 0.5}]
        rect via3 [expr {$x0 + 3.6}] [expr {$y_top - 0.4}] [expr {$x0 + 4.4}] [expr {$y_top + 0.4}]
        rect via2 [expr {$x0 + 3.6}] [expr {$y_top - 0.4}] [expr {$x0 + 4.4}] [expr {$y_top + 0.4}]
        rect m3 [expr {$x0 + 11.0}] [expr {$y_bottom - 0.5}] [expr {$x0 + 13.0}] [expr {$cap_y + 0.5}]
        rect via2 [expr {$x0 + 11.6}] [expr {$y_bottom - 0.4}] [expr {$x0 + 12.4}] [expr {$y_bottom + 0.4}]
    }

    # vbn over the amplifier to its left edge
    set bias_x [expr {$sw_x + 27.6}]
    rect m2 [expr {$bias_x - 0.25}] 26.5 [expr {$bias_x + 0.25}] 34.5
    rect m3 -3.3 33.9 [expr {$bias_x + 0.3}] 34.5
    via via2 $bias_x 34.2
    rect m3 -3.3 -20.6 -2.7 34.5
    via via2 -3.0 -20.3
    rect m2 -3.3 -20.6 1.0 -20.0
    box 0um -20.6um 1.0um -20.0um
    label vbn center m2

    # amplifier bias pins
    foreach {net y} {vbp 16.315 vcp 2.415 vcn -10.23} {
        rect m2 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
        label $net center m2
    }

    # clock, reference and input pins on the switch edges
    set pins {
        17.6 p1  21.2 p1b  25.8 p2  30.4 p2b  45.4 rst  59.9 rstb
        65.6 p1d  69.2 p1db  73.8 dp  78.4 dpb  83.0 dn  87.6 dnb
        28.6 vcm  47.2 vcmi  67.4 inp  75.6 vrefp  76.6 vrefn
    }
    foreach {x net} $pins {
        set x [expr {$sw_x + $x}]
        rect m2 [expr {$x - 0.25}] 26.5 [expr {$x + 0.25}] 27.5
        label $net center m2
    }
    rect m2 [expr {$sw_x + 67.15}] -27.5 [expr {$sw_x + 67.65}] -26.5
    label inn center m2

    select top cell
}

draw_int1
file mkdir build/layout
gds write build/layout/int1.gds
quit -noprompt
