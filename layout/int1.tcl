source [file join [file dirname [info script]] cells.tcl]

proc draw_ota {} {
    # rows: kinds, widths, placement, buses over the diffusion
    set rows [ota_rows {
        sink {
            top 10.1 gap 0.4 l 8
            kinds {c a b b a e}
            w {a 24.4 b 24.4 c 19.8 e 19.8}
            buses {foldp {3.0 3.8} foldn {4.2 5.0}}
        }
        ncas {
            y 13.4 gap 0.4
            kinds {d a b b a a b b a a b b a d}
            w {d 7.5 a 7.5 b 7.5}
            buses {foldp {14.0 15.0} foldn {15.8 16.8} outp {17.6 18.6} outn {19.4 20.4}}
        }
        pair {
            y 23.2 gap 0
            kinds {d a b b a a b b a a b b a a b b a d}
            w {d 5 a 5 b 5}
            buses {tail {23.9 24.9} foldn {25.5 26.5} foldp {27.1 28.1}}
        }
        pcas {
            y 34.1 gap 0
            kinds {d a b b a a b b a a b b a a b b a d}
            w {d 12.5 a 12.5 b 12.5}
            buses {loadp {36.0 37.2} outp {39.0 40.2} outn {40.8 42.0} loadn {43.8 45.0}}
        }
        load {
            y 48.0 gap 0
            kinds {d t t t t a b b a a b b a t t t t d}
            w {d 12.5 a 6.25 b 6.25 t 12.5}
            buses {loadp {50.0 51.5} loadn {53.0 54.4} tail {57.0 58.5}}
        }
    }]

    # the nmos cascode row's output buses are as wide as the pmos cascode row to keep outp and outn equal
    set bus_spans {outp pcas outn pcas}

    # split gate buses
    set gate_buses {pair {inn {29.45 30.05} inp {30.35 30.95}} sink {vbn {11.1 11.7} vctrl {12.0 12.6}}}

    # vertical trunks on met3 (net, offset from the centre, rows joined), mirrored pairs
    set trunks {
        tail -18.3 {pair load} tail 18.3 {pair load}
        loadp -6 {pcas load} loadp 2 {pcas load} loadn -2 {pcas load} loadn 6 {pcas load}
        outp -20 {ncas pcas} outn 20 {ncas pcas}
        foldp -10 {sink ncas pair} foldp 4 {sink ncas pair}
        foldn -4 {sink ncas pair} foldn 10 {sink ncas pair}
    }

    # block outline, with the avdd well bottom and the pair well
    # The sink row at l = 8 sets the width, so the amplifier grows to the left of int1's origin.
    ota_block int1_ota [dict create width 110.6 height 63.4 bottom -16.9 rows $rows \
        bus_spans $bus_spans gate_buses $gate_buses trunks $trunks \
        nwell_bottom 33.5 pair_well {22.6 31.6}]
}

proc draw_sw {} {
    set spec {
        width 92.4
        devices {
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
    switch_block int1_sw $spec
    return $spec
}

proc draw_caps {} {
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

    # sampling channels joined on met2 columns (net, left edge), edge pins (net, layer, bottom)
    cap_array int1_caps [dict create columns 8 rows $rows rail 61.0 pattern $pattern \
        stubs $stubs tracks $tracks joins {s 3.0 g 5.0} \
        pins {g m4 40.5 s m3 42.0 vg m4 20.1 out m3 21.6}]
}

proc draw_int1 {} {
    draw_ota
    set sw [draw_sw]
    draw_caps
    load int1
    select top cell
    delete

    # blocks on one mid-line, left to right
    set sw_x 73.0
    set caps_x 175.4
    # the box sets the amplifier's lower left corner, the bottom of its avss rail
    place int1_ota xota -48.0 -48.6
    place int1_sw xsw $sw_x -27.5
    place int1_caps xcaps $caps_x -63.0
    set frame [dict create ota_left -48.0 ota_right 62.6 ota_bottom -48.6 ota_top 31.7 \
        sw_x $sw_x sw_right [expr {$sw_x + 92.4}] caps_x $caps_x caps_bottom -63.0]

    # amplifier to switches (net, lane, y at amplifier, y at switches), vgn at -1.05
    set straps {
        vgp   64.6 -1.95 1.2
        vctrl 66.4 -19.4 0
        outn  68.2 -11.8 -6.2
        outp  70.0 7.5 6.2
    }
    ota_straps $frame $straps -1.05

    # switches to array (net, lane, y at switches, y at array)
    set straps {
        s   167.4 10.2 42.5
        g   169.4 9.2  41.0
        out 171.4 6.2  22.1
        vg  173.4 1.2  20.6
    }
    array_straps $frame $straps 0.3

    # supply joins, the amplifier's avss rail lies below its sink row
    supply_joins $frame {165.6 167.0} {avdd {25.5 31.7} avss {-31.7 -25.5}}

    # output load below the switches (unit, left edge, top plate, bottom plate)
    # Each output reaches one top and one bottom plate, on a row of its own under the units.
    set unit [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set unit w 13.7
    dict set unit l 13.7
    set cap_y -50.0
    set rows {outn -53.0 outp -56.0}
    rect m3 67.9 -53.5 68.5 -12.1
    rect m3 69.7 -56.5 70.3 6.5
    via via2 68.2 -53.0
    via via2 70.0 -56.0
    rect m2 67.9 -53.5 141.5 -52.5
    rect m2 69.7 -56.5 149.5 -55.5
    foreach {name x0 top bottom} {xclp 76.0 outp outn xcln 96.0 outn outp xclp2 116.0 outp outn xcln2 136.0 outn outp} {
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
    bias_feed $frame $sw 34.2 -20.3

    # amplifier bias pins, switch pins
    edge_pins $frame {vbp 16.315 vcp 2.415 vcn -10.23} $sw

    select top cell
}

draw_int1
file mkdir build/layout
gds write build/layout/int1.gds
quit -noprompt
