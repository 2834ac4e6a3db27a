source [file join [file dirname [info script]] cells.tcl]

# one-finger device centred on its gate
proc finger {name device w l gate x y} {
    set sides [dict create topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    set p [dict merge [sky130::${device}_defaults] [dict create w $w l $l nf 1 guard 0] $sides]
    set x0 [expr {$x - ($l + 0.29) / 2.0 - ([string match *pfet* $device] ? 0.325 : 0.145)}]
    box values [format %.3fum $x0] [format %.3fum $y] [format %.3fum $x0] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$p
}

# a half row mirrored about xc, with nets renamed through the map
proc mirror {fingers xc {map {}}} {
    set out {}
    foreach f [lreverse $fingers] {
        lassign $f x w l left gate right
        set nets {}
        foreach net [list $right $gate $left] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        }
        lappend out [list [expr {round((2 * $xc - $x) * 1000) / 1000.0}] $w $l {*}$nets]
    }
    return $out
}

# columns of an nmos and a pmos finger, each {w l left gate right} or -
# returns the two rows as {x w l left gate right} and the right edge of the last column
proc columns {x cols} {
    set nrow {}
    set prow {}
    set last 0
    foreach {n p} $cols {
        set width 0.73
        foreach spec [list $n $p] {
            if {$spec ne "-"} {set width [expr {max($width, [lindex $spec 1] + 0.58)}]}
        }
        set x [expr {round(($x + $last + 0.4 + $width / 2.0) * 1000) / 1000.0}]
        if {$n ne "-"} {lappend nrow [list $x {*}$n]}
        if {$p ne "-"} {lappend prow [list $x {*}$p]}
        set last [expr {$width / 2.0}]
    }
    return [list $nrow $prow [expr {$x + $last}]]
}

proc draw_quant {} {
    load quant
    select top cell
    delete

    # clock delay, output buffers and sr latch, the left half of the last two mirrored
    set row1 {
        {0.42 4 dvss pc k1}      {1 0.15 dvdd pc k1}
        {5 0.15 dvss k1 dvss}    -
        {5 0.15 dvss k1 dvss}    -
        {0.5 0.15 dvss k1 k2}    {0.42 2 dvdd k1 k2}
        {5 0.15 dvss k2 dvss}    -
        {5 0.15 dvss k2 dvss}    -
        {0.42 4 dvss k2 k3}      {1 0.15 dvdd k2 k3}
        {5 0.15 dvss k3 dvss}    -
        {5 0.15 dvss k3 dvss}    -
        {0.5 0.15 dvss k3 ffck}  {1 0.15 dvdd k3 ffck}
    }
    set half1 {
        {0.5 0.15 dvss ln bn}    {1 0.15 dvdd ln bn}
        {1 0.15 dvss bn outn}    {1 0.15 dvdd bn outn}
        -                        {1 0.15 outn bn dvdd}
        {1 0.15 qx outn q}       {1 0.15 dvdd outn q}
        {1 0.15 dvss qb qx}      {1 0.15 q qb dvdd}
    }
    set sides {ln lp lp ln bn bp bp bn outn outp outp outn q qb qb q qx bx bx qx sp sn sn sp pc pc}
    lassign [columns 1.0 $row1] n1 p1 x

    # The delay chain switches while the latch regenerates, so it stays well clear of the
    # ln, sp and pc lanes; 0.5 fF from k3 and ffck to ln alone was a 7 mV offset.
    lassign [columns [expr {$x + 8.0}] $half1] nh ph x
    set xc [expr {$x + 0.2}]
    set n1 [concat $n1 $nh [mirror $nh $xc $sides]]
    set p1 [concat $p1 $ph [mirror $ph $xc $sides]]

    # flip-flop and bitstream buffer
    set row2 {
        {0.5 0.15 dvss ffck ckb}  {1 0.15 dvdd ffck ckb}
        {0.5 0.15 dvss ckb ck}    {1 0.15 dvdd ckb ck}
        {0.5 0.15 q ckb a}        {1 0.15 q ck a}
        {1 0.15 mx a ab}          {0.5 0.15 dvdd a ab}
        {1 0.15 dvss rstn mx}     {0.5 0.15 ab rstn dvdd}
        {0.42 0.15 dvss ab af}    {0.42 0.15 dvdd ab af}
        {0.42 0.15 af ck a}       {0.42 0.15 af ckb a}
        {0.5 0.15 ab ck s}        {1 0.15 ab ckb s}
        {0.5 0.15 dvss s qi}      {1 0.15 dvdd s qi}
        {1 0.15 sx qi sf}         {0.5 0.15 dvdd qi sf}
        {1 0.15 dvss rstn sx}     {0.5 0.15 sf rstn dvdd}
        {0.42 0.15 sf ckb s}      {0.42 0.15 sf ck s}
        {1 0.15 dvss s y}         {1 0.15 dvdd s y}
        -                         {1 0.15 y s dvdd}
        -                         {1 0.15 dvdd qi yb}
        {1 0.15 yb qi dvss}       {1 0.15 yb qi dvdd}
        {0.5 0.15 dvss y bsi}     {1 0.15 dvdd y bsi}
        {1 0.15 dvss bsi bs}      {1 0.15 dvdd bsi bs}
        -                         {1 0.15 bs bsi dvdd}
    }
    lassign [columns 7.0 $row2] n2 p2

    # strongarm rows about xc, pairs in common centroid, precharge outside
    # A dummy stands between every two fingers, so that each finger of sp, sn, ln and lp
    # sees the same neighbours as its mirror image. An imbalance of 0.1 fF on sp and sn
    # alone is a systematic offset of about 0.5 mV, half the input of the decision row.
    set core {}
    foreach {row half} {
        pair {{-4.4 2 0.15 dvss dvss dvss} {-3.3 2 0.15 tail inp sp} {-2.2 2 0.15 dvss dvss dvss} {-1.1 2 0.15 tail inn sn}}
        nlatch {{-4.4 1 0.15 dvss dvss dvss} {-3.3 1 0.15 sp lp ln} {-2.2 1 0.15 dvss dvss dvss} {-1.1 1 0.15 sn ln lp}}
        platch {{-4.4 1 0.15 dvdd dvdd dvdd} {-3.3 1 0.15 dvdd lp ln} {-2.2 1 0.15 dvdd dvdd dvdd} {-1.1 1 0.15 dvdd ln lp}}
        tail {{-0.55 2 0.15 dvss pc tail}}
    } {
        set left {}
        foreach f $half {lappend left [lreplace $f 0 0 [expr {$xc + [lindex $f 0]}]]}
        set middle {}
        if {$row ne "tail"} {
            set supply [lindex $half 0 3]
            set middle [list [list $xc [lindex $half 0 1] 0.15 $supply $supply $supply]]
        }
        dict set core $row [concat $left $middle [mirror $left $xc]]
    }
    set pre {}
    foreach f {{-6.6 0.5 0.15 sp pc dvdd} {-5.5 1 0.15 ln pc dvdd}} {
        lappend pre [lreplace $f 0 0 [expr {$xc + [lindex $f 0]}]]
    }
    dict set core platch [concat $pre [dict get $core platch] [mirror $pre $xc $sides]]

    # the stack from the bottom: channels of tracks (rail: an m1 rail with its tap) and rows
    set stack [list \
        {channel a {rail:dvdd yb y q ckb ck a ab af s sf qi bsi bs}} \
        [list row p2 pfet top $p2] \
        {channel b {ck ffck ckb a ab ck s qi rstn y bsi}} \
        [list row n2 nfet bottom $n2] \
        {channel c {q ckb ck a mx ab af s sx sf qi y yb bsi bs rail:dvss k1 k2 k3 ffck bn outn q qx qb bx outp bp}} \
        [list row n1 nfet top $n1] \
        {channel d {pc k1 k2 k3 bn ln outn qb q outp lp bp}} \
        [list row p1 pfet bottom $p1] \
        {channel e {k1 k2 k3 ffck bn outn q qb outp bp rail:dvdd dvdd sp ln lp sn dvdd}} \
        [list row platch pfet top [dict get $core platch]] \
        {channel f {dvdd pc lp ln pc dvss}} \
        [list row nlatch nfet bottom [dict get $core nlatch]] \
        {channel g {dvss sp sn dvss ln lp dvss rail:dvss dvss tail sp sn tail dvss}} \
        [list row pair nfet top [dict get $core pair]] \
        {channel h {dvss inp inn dvss pc}} \
        [list row tail nfet bottom [dict get $core tail]] \
        {channel i {tail rail:dvss}}]

    set width [expr {$xc + 12.5}]

    # lanes on met3 (net, x, lowest and highest channel)
    set lanes {
        ckb 8.4 a c  ck 9.5 a c  a 11.1 a c  ab 12.0 a c  af 13.9 a c  s 16.4 a c
        qi 17.5 a c  sf 19.0 a c  y 22.0 a c  yb 24.2 a c  bsi 26.1 a c  bs 28.5 a c
        k1 4.9 c e  k2 10.6 c e  k3 17.4 c e  ffck 20.6 b e
    }
    foreach {net dx from to} {
        bn -4.4 c e  outn -3.3 c e  ln -8.0 d g  sp -8.8 e g  pc -9.6 d h
    } {
        lappend lanes $net [expr {$xc + $dx}] $from $to
        lappend lanes [dict get $sides $net] [expr {$xc - $dx}] $from $to
    }
    lappend lanes q [expr {$xc - 2.3}] a e qb [expr {$xc + 2.3}] c e
    lappend lanes tail [expr {$xc - 3.9}] g i tail [expr {$xc + 3.9}] g i

    # supplies at the block edges, and on the left of the strongarm as on its right
    foreach x [list 0.6 [expr {$width - 0.6}]] {
        lappend lanes dvss $x a i
    }
    foreach x [list 1.4 [expr {$width - 1.4}]] {
        lappend lanes dvdd $x a f
    }
    lappend lanes dvss [expr {2 * $xc - $width + 0.6}] f i dvdd [expr {2 * $xc - $width + 1.4}] e f

    # pins (net, channel, edge or the x of a lane to the top edge)
    set pins [list inp h [expr {$xc - 5.5}] inn h [expr {$xc + 5.5}] pc d left rstn b left y a right yb a right bs a right]

    # place rows, collect stubs: channel, x, edge, net, whether from below
    set y 0.0
    set stubs {}
    set pending {}
    set index 0
    foreach item $stack {
        lassign $item kind name type gate fingers
        if {$kind eq "channel"} {
            set p [expr {$y + 0.3}]
            set tracks {}
            foreach item $type {
                if {[string match rail:* $item]} {
                    lappend tracks [list [string range $item 5 end] [expr {$p + 0.8}] m1]
                    set p [expr {$p + 1.6}]
                } else {
                    lappend tracks [list $item [expr {$p + 0.2}] m2]
                    set p [expr {$p + 0.6}]
                }
            }
            dict set channels $name [list $y [expr {$p + 0.3}] $tracks]
            foreach s $pending {lappend stubs [list $name {*}$s 1]}
            set pending {}
            set y [expr {$p + 0.3}]
            set below $name
            continue
        }
        set device sky130_fd_pr__${type}_01v8
        set pmos [expr {$type eq "pfet"}]
        set height 0
        foreach f $fingers {
            lassign $f x w l left net right
            finger f$index $device $w $l $gate $x $y
            incr index
            set half [expr {($l + 0.29) / 2.0}]
            set low [expr {$y + ($gate eq "top" ? ($pmos ? 0.31 : 0.13) : ($pmos ? 0.5 : 0.44))}]
            set high [expr {$low + $w}]
            if {$gate eq "top"} {
                set pad [expr {$high + ($pmos ? 0.32 : 0.275)}]
                lappend stubs [list $below [expr {$x - $half}] $low $left 0]
                lappend stubs [list $below [expr {$x + $half}] $low $right 0]
                lappend pending [list $x $pad $net]
            } else {
                set pad [expr {$y + ($pmos ? 0.18 : 0.165)}]
                lappend stubs [list $below $x $pad $net 0]
                lappend pending [list [expr {$x - $half}] $high $left]
                lappend pending [list [expr {$x + $half}] $high $right]
            }
            set height [expr {max($height, $w + ($pmos ? 0.81 : 0.57))}]
        }
        dict set rows $name [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
    }
    set top [expr {$y + 0.3}]

    # stubs down or up to the net's nearest track, or to its rail
    # The stub of one of twin nets runs on to the other's track as well, so that both
    # stubs are equally long and cross the same tracks.
    set twins {ln lp lp ln sp sn sn sp bn bp bp bn outn outp outp outn inp inn inn inp}
    set spans {}
    foreach s $stubs {
        lassign $s ch x edge net up
        lassign [dict get $channels $ch] y0 y1 tracks
        set target {}
        set reach {}
        foreach t $tracks {
            lassign $t tnet ty layer
            if {$tnet eq $net && ($target eq "" || ($up ? $ty < [lindex $target 0] : $ty > [lindex $target 0]))} {
                set target [list $ty $layer]
            }
            if {[dict exists $twins $net] && $tnet eq [dict get $twins $net]} {
                if {$reach eq "" || ($up ? $ty < $reach : $ty > $reach)} {set reach $ty}
            }
        }
        if {$target eq ""} {error "no track for $net in channel $ch"}
        lassign $target ty layer
        set from [expr {$up ? $edge - 0.1 : $edge + 0.1}]
        foreach t $tracks {
            lassign $t tnet rail tlayer
            if {$tlayer eq "m1" && $tnet ne $net && ($rail - $from) * ($rail - $ty) < 0} {
                error "$net at $x crosses the $tnet rail in channel $ch"
            }
        }
        set far $ty
        if {$reach ne "" && ($up ? $reach > $ty : $reach < $ty)} {set far $reach}
        set end [expr {$up ? $far + 0.165 : $far - 0.165}]
        if {$layer eq "m1"} {set end $ty}
        rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $end
        dict lappend used $ch [list $x [expr {min($from, $end)}] [expr {max($from, $end)}] $net]
        if {$layer eq "m2"} {
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
            dict lappend spans "$ch $ty" $x
        }
    }

    # stubs of two nets that meet in one channel
    dict for {ch list} $used {
        foreach s $list {
            lassign $s x a b net
            foreach o $list {
                lassign $o ox oa ob onet
                if {$onet ne $net && abs($ox - $x) < 0.4 && $oa < $b + 0.14 && $a < $ob + 0.14} {
                    error "$net and $onet meet at $x in channel $ch"
                }
            }
        }
    }

    # lanes land on every track and rail of their net in the channels they span
    # and a twin's lane is as long as the other's
    foreach {net x from to} $lanes {
        set ys {}
        set reach {}
        set inside 0
        dict for {ch spec} $channels {
            if {$ch eq $from} {set inside 1}
            if {$inside} {
                foreach t [lindex $spec 2] {
                    lassign $t tnet ty layer
                    if {[dict exists $twins $net] && $tnet eq [dict get $twins $net]} {lappend reach $ty}
                    if {$tnet ne $net} continue
                    lappend ys $ty
                    if {$layer eq "m1"} {
                        via via1 $x $ty
                    } else {
                        dict lappend spans "$ch $ty" $x
                    }
                    via via2 $x $ty
                }
            }
            if {$ch eq $to} {set inside 0}
        }
        lappend reach {*}$ys
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$reach] - 0.25}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$reach] + 0.25}]
    }

    # pins on tracks taken to the block edge
    foreach {net ch side} $pins {
        foreach t [lindex [dict get $channels $ch] 2] {
            lassign $t tnet ty
            if {$tnet eq $net} {set py $ty}
        }
        if {[string is double $side]} {
            dict lappend spans "$ch $py" $side
            via via2 $side $py
            rect m3 [expr {$side - 0.2}] [expr {$py - 0.25}] [expr {$side + 0.2}] $top
            box values [format %.3fum [expr {$side - 0.2}]] [format %.3fum [expr {$top - 0.4}]] \
                [format %.3fum [expr {$side + 0.2}]] [format %.3fum $top]
            label $net center m3
            continue
        }
        set px [expr {$side eq "left" ? 0.2 : $width - 0.2}]
        dict lappend spans "$ch $py" $px
        box values [format %.3fum [expr {$px - 0.2}]] [format %.3fum [expr {$py - 0.2}]] \
            [format %.3fum [expr {$px + 0.2}]] [format %.3fum [expr {$py + 0.2}]]
        label $net center m2
    }

    # tracks; a twin takes the mirror image of the other's span too, so both sides carry equal wire
    dict for {key xs} $spans {
        lassign $key ch ty
        foreach t [lindex [dict get $channels $ch] 2] {
            if {[lindex $t 1] == $ty} {set net [lindex $t 0]}
        }
        dict set nets "$ch $ty" $net
    }
    dict for {key xs} $spans {
        lassign $key ch ty
        set net [dict get $nets $key]
        set near {}
        dict for {other oxs} $spans {
            lassign $other och oty
            if {$och ne $ch || ![dict exists $twins $net] || [dict get $nets $other] ne [dict get $twins $net]} continue
            if {$near eq "" || abs($oty - $ty) < abs([lindex $near 0] - $ty)} {set near [list $oty $oxs]}
        }
        foreach x [lindex $near 1] {lappend xs [expr {2 * $xc - $x}]}
        if {$net in {y yb}} {
            dict for {other oxs} $spans {
                if {[lindex $other 0] eq $ch && [dict get $nets $other] in {y yb}} {lappend xs {*}$oxs}
            }
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {$right + 0.2}] [expr {$ty + 0.2}]
    }

    # rails with their taps
    dict for {ch spec} $channels {
        foreach t [lindex $spec 2] {
            lassign $t net ty layer
            if {$layer ne "m1"} continue
            set kind [expr {$net eq "dvdd" ? "n" : "p"}]
            rect m1 0 [expr {$ty - 0.5}] $width [expr {$ty + 0.5}]
            rect ${kind}sd 0.3 [expr {$ty - 0.35}] [expr {$width - 0.3}] [expr {$ty + 0.35}]
            rect ${kind}sc 0.5 [expr {$ty - 0.2}] [expr {$width - 0.5}] [expr {$ty + 0.2}]
            rect li 0.4 [expr {$ty - 0.3}] [expr {$width - 0.4}] [expr {$ty + 0.3}]
            rect mcon 0.5 [expr {$ty - 0.2}] [expr {$width - 0.5}] [expr {$ty + 0.2}]
            box values 0um [format %.3fum [expr {$ty - 0.5}]] 1um [format %.3fum [expr {$ty + 0.5}]]
            label $net center m1
        }
    }

    # wells over the pmos rows and their dvdd taps
    foreach {y0 high} [list 0 p2 [lindex [dict get $rows p1] 0] platch] {
        rect nwell 0 $y0 $width [lindex [dict get $rows $high] 1]
    }

    select top cell
}

draw_quant
file mkdir build/layout
gds write build/layout/quant.gds
quit -noprompt
