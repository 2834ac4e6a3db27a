source [file join [file dirname [info script]] cells.tcl]

# circuits/ota2.sp carries each device's drawn finger count as nf, because the kit's models
# follow the finger width and count, and the common mode follows them (design notes)

proc draw_ota {} {
    # rows: kinds, widths, placement, buses over the diffusion
    set rows [ota_rows {
        sink {
            top 10.1 gap 0.4
            kinds {c a b b a e}
            w {a 6.73 b 6.73 c 6.73 e 6.73}
            buses {foldp {7.0 7.8} foldn {8.4 9.2}}
        }
        ncas {
            y 13.4 gap 0.4
            kinds {d a b b a d}
            w {d 9 a 9 b 9}
            buses {foldp {14.0 15.0} foldn {15.8 16.8} outp {17.6 18.6} outn {19.4 20.4}}
        }
        pair {
            y 24.7 gap 0
            kinds {d a b b a d}
            w {d 4 a 4 b 4}
            buses {tail {25.2 26.0} foldn {26.6 27.4} foldp {28.0 28.8}}
        }
        pcas {
            y 34.6 gap 0
            kinds {d a b b a a b b a d}
            w {d 10 a 10 b 10}
            buses {loadp {35.8 37.0} outp {38.4 39.6} outn {40.2 41.4} loadn {42.6 43.8}}
        }
        load {
            y 46.0 gap 0
            kinds {d t t a b b a t t d}
            w {d 10 a 10 b 10 t 10}
            buses {loadp {47.5 49.0} tail {50.7 52.2} loadn {53.9 55.4}}
        }
    }]

    # split gate buses
    set gate_buses {pair {inn {29.95 30.55} inp {30.85 31.45}} sink {vbn {11.1 11.7} vctrl {12.0 12.6}}}

    # vertical trunks on met3 (net, offset from the centre, rows joined), mirrored pairs
    set trunks {
        tail -18.6 {pair load} tail 18.6 {pair load}
        loadp -6 {pcas load} loadp 2 {pcas load} loadn -2 {pcas load} loadn 6 {pcas load}
        outp -17.2 {ncas pcas} outn 17.2 {ncas pcas}
        foldp -10.6 {sink ncas pair} foldp 4 {sink ncas pair}
        foldn -4 {sink ncas pair} foldn 10.6 {sink ncas pair}
    }

    # block outline with the avss rail at the bottom, the avdd well bottom and the pair well
    ota_block int2_ota [dict create width 62.6 height 58.9 bottom -0.6 rows $rows \
        gate_buses $gate_buses trunks $trunks nwell_bottom 34.0 pair_well {24.1 32.1}]
}

proc draw_sw {} {
    # The cmfb columns are int1's. The smaller int2 switches sit at 6.05, with stubs inside their
    # diffusion that jog up or down their lanes to the met3 tracks of int1. The sense and refresh
    # caps keep int1's lower left corners, so their plates meet the same tracks.
    set spec {
        width 94.2
        devices {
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
    switch_block int2_sw $spec
    return $spec
}

proc draw_caps {} {
    # five columns by two rows a side: the active row {i s i} between dummy columns, a dummy row outside
    # row bottoms, upper half
    # The lower half is drawn as the exact mirror in y, so every p track has an n twin.
    set rows {3.4 23.8}

    # active columns 1-3 (s sampling, i integrating), centred on the sampling unit
    set pattern {{i s i}}

    # plate stub spans per kind in the active row: top plate (met4), bottom plate (met3)
    set stubs {
        s {{{1.9 3.9} {0.4 3.6}}}
        i {{{19.0 21.1} {19.4 22.6}}}
    }

    # channel buses (net, layer, bottom, start)
    set tracks {
        g m4 1.9 0.3    s m3 0.4 0.3
        vg m4 20.1 0.3  out m3 21.6 0.3
    }

    # edge pins (net, layer, bottom)
    cap_array int2_caps [dict create columns 5 rows $rows rail 41.0 pattern $pattern \
        stubs $stubs tracks $tracks pins {g m4 1.9 s m3 0.4 vg m4 20.1 out m3 21.6}]
}

proc draw_int2 {} {
    set ota_pins [draw_ota]
    set sw [draw_sw]
    draw_caps
    load int2
    select top cell
    delete

    # blocks on one mid-line, left to right
    set ota_y -32.2
    set sw_x 73.0
    set sw_width 94.2
    set caps_x 177.2
    # the box sets the amplifier's lower left corner, the bottom of its avss rail, 0.6 below the
    # amplifier's own origin
    place int2_ota xota 0 [expr {$ota_y - 0.6}]
    place int2_sw xsw $sw_x -27.5
    place int2_caps xcaps $caps_x -43.0
    set frame [dict create ota_right 62.6 ota_bottom [expr {$ota_y - 0.6}] ota_top [expr {$ota_y + 58.9}] \
        sw_x $sw_x sw_right [expr {$sw_x + $sw_width}] caps_x $caps_x caps_bottom -43.0]

    # amplifier pin centres on the mid-line's scale
    foreach net {inp inn outp outn vctrl vbp vcp vcn vbn} {
        lassign [dict get $ota_pins $net] x0 y0 x1 y1
        set at($net) [expr {($y0 + $y1) / 2.0 + $ota_y}]
    }

    # amplifier to switches (net, lane, y at amplifier, y at switches), vgn from inp
    set straps [list \
        vgp   64.6 $at(inn) 1.2 \
        vctrl 66.4 $at(vctrl) 0 \
        outn  68.2 $at(outn) -6.2 \
        outp  70.0 $at(outp) 6.2]
    ota_straps $frame $straps $at(inp)

    # switches to array, lanes in the order that keeps the met2 legs apart
    set straps {
        vg  169.2 1.2  20.6
        out 171.2 6.2  22.1
        g   173.2 9.2  2.4
        s   175.2 10.2 0.9
    }
    array_straps $frame $straps 0.5

    # supply joins
    set riser [list [expr {$sw_x + $sw_width - 0.4}] [expr {$sw_x + $sw_width + 1.0}]]
    supply_joins $frame $riser {avdd {25.5 27.5} avss {-27.5 -25.5}}

    # vbn over the amplifier to its left edge
    bias_feed $frame $sw 29.2 $at(vbn)

    # amplifier bias pins, switch pins
    edge_pins $frame [list vbp $at(vbp) vcp $at(vcp) vcn $at(vcn)] $sw

    select top cell
}

draw_int2
file mkdir build/layout
gds write build/layout/int2.gds
quit -noprompt
