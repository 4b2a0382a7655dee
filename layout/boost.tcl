namespace eval kakvec::boost {
    # Device outlines from the kit generator with guard 1, nf 1, measured from the
    # bounding-box lower-left: width height strip_x strip_bottom strip_top gate_y ring_bottom ring_top
    variable outline {
        tail         {17.96 16.19 8.145 0.8 15.08 15.415 0.15 0.38}
        load_n       {5.96 2.34 2.145 0.8 1.18 1.56 0.15 0.38}
        load_p       {5.96 3.84 2.145 0.8 2.68 3.06 0.15 0.38}
        input_thick  {3.28 4.27 0.645 1.35 3.23 1.015 3.83 4.06}
        input_thin   {2.96 3.79 0.645 1.11 2.99 0.775 3.41 3.64}
        shifter      {2.96 5.84 0.645 1.16 5.04 0.78 5.46 5.69}
        shift_source {5.96 5.84 2.145 1.16 5.04 0.78 5.46 5.69}
        sense        {2.31 2.84 0.32 1.16 2.04 0.78 2.46 2.69}
        pass_n       {2.11 2.79 0.22 1.05 1.99 0.775 2.41 2.64}
        pass_p       {2.31 3.84 0.32 1.16 3.04 0.78 3.46 3.69}
    }
    variable model {
        tail         {nfet_01v8 {w 14.4 l 16}}
        load_n       {pfet_01v8_lvt {w 0.5 l 4}}
        load_p       {pfet_01v8_lvt {w 2 l 4}}
        input_thick  {nfet_g5v0d10v5 {w 2 l 1}}
        input_thin   {nfet_01v8_lvt {w 2 l 1}}
        shifter      {pfet_01v8_lvt {w 4 l 1}}
        shift_source {pfet_01v8 {w 4 l 4}}
        sense        {pfet_01v8_lvt {w 1 l 0.35}}
        pass_n       {nfet_01v8_lvt {w 1 l 0.15}}
        pass_p       {pfet_01v8_lvt {w 2 l 0.35}}
    }

    # Channel tracks, bottom up. A pair shares a track, one net on each side. The order puts
    # every row 1 drop below any row 2 drop in the same column, and claim stops the draw if an
    # edit breaks that.
    variable tracks {
        ibn {tnl tnr} {dpl dpr} {gapl gapr} vssa {tpl tpr} {dnl dnr} {fsl fsr} vdda {ganl ganr}
        ibp fref {sapl sapr} {sanl sanr} {csl csr} c1 c1b c2 c2b nl nr g44l g44r pl pr g22l g22r
    }
    variable track_bottom 17.8
    variable track_pitch 0.8
    variable row_top 45.3
    variable height 46.4
    variable width 177.2
    variable side
    variable shapes
    variable drops
    variable pins
}

# SHAPES
proc kakvec::boost::x {value} {
    variable side
    variable width
    return [expr {$side eq "l" ? $value : $width - $value}]
}

proc kakvec::boost::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Coordinates are given in the frame of the left half and mirrored for the right half.
proc kakvec::boost::rect {layer x1 y1 x2 y2} {
    set x1 [x $x1]
    set x2 [x $x2]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc kakvec::boost::net {name} {
    variable side
    set other [expr {$side eq "l" ? "r" : "l"}]
    return [string map [list @ $side ~ $other] $name]
}

proc kakvec::boost::track_y {net} {
    variable tracks
    variable track_bottom
    variable track_pitch
    set index -1
    foreach group $tracks {
        incr index
        if {$net in $group} {
            return [expr {$track_bottom + $index * $track_pitch}]
        }
    }
    error "no track for $net"
}

# Metal2 shapes are kept per net so that a drop or pin crossing another net stops the draw.
proc kakvec::boost::claim {net x1 y1 x2 y2} {
    variable shapes
    set x1 [x $x1]
    set x2 [x $x2]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach shape $shapes {
        lassign $shape owner a b c d
        if {$owner ne $net && $left < $c + 0.14 && $right > $a - 0.14 \
                && $bottom < $d + 0.14 && $top > $b - 0.14} {
            return $owner
        }
    }
    lappend shapes [list $net $left $bottom $right $top]
    return ""
}

proc kakvec::boost::metal2 {net x1 y1 x2 y2} {
    set owner [claim $net $x1 $y1 $x2 $y2]
    if {$owner ne ""} {
        error "metal2 of $net at [x $x1] $y1 touches $owner"
    }
    rect m2 $x1 $y1 $x2 $y2
}

# Via1 with pads, taller in y unless flat
proc kakvec::boost::via1 {net x y {flat 0}} {
    set dx [expr {$flat ? 0.16 : 0.13}]
    set dy [expr {$flat ? 0.13 : 0.16}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    metal2 $net [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc kakvec::boost::via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal2 drop from (x, y) to the net's track
proc kakvec::boost::drop {net x y} {
    variable drops
    set ytrack [track_y $net]
    metal2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    metal2 $net [expr {$x - 0.19}] [expr {$ytrack - 0.19}] [expr {$x + 0.19}] [expr {$ytrack + 0.19}]
    via2 $x $ytrack
    dict lappend drops $net [x $x]
}

# DEVICES
# Places one device with its box corner at (x, y) and drops its source, gate and drain.
# Row 1 devices face up to the channel, row 2 devices face down.
proc kakvec::boost::device {kind name x y source gate drain {tie 0}} {
    variable outline
    variable model
    variable side
    variable width
    lassign [dict get $outline $kind] w h sx sy1 sy2 gy
    lassign [dict get $model $kind] device parameters
    set up [expr {$kind in {tail load_n load_p}}]
    set face [expr {$up ? {topc 1 botc 0 viagb 100 viagt 0} : {topc 0 botc 1 viagb 0 viagt 100}}]
    set left [expr {$side eq "l" ? $x : $width - $x - $w}]
    box [um $left] [um $y] [um $left] [um $y]
    magic::gencell sky130::sky130_fd_pr__$device ${name}_$side {*}$parameters nf 1 guard 1 {*}$face
    select cell ${name}_$side
    move to [um $left] [um $y]
    select clear

    set cx [expr {$x + $w / 2.0}]
    set ypad [expr {$up ? $y + $sy2 - 0.16 : $y + $sy1 + 0.16}]
    foreach net [list [net $source] [net $drain]] sign {-1 1} {
        set xstrip [expr {$cx + $sign * $sx}]
        via1 $net $xstrip $ypad
        set column $xstrip
        if {$sx < 0.5} {
            # Short gates leave no room beside the gate via, so the drop moves out.
            set column [expr {$cx + $sign * 0.65}]
            metal2 $net $xstrip [expr {$ypad - 0.16}] $column [expr {$ypad + 0.16}]
        }
        drop $net $column $ypad
    }
    via1 [net $gate] $cx [expr {$y + $gy}] 1
    drop [net $gate] $cx [expr {$y + $gy}]

    # body to the source strip
    if {$tie} {
        set xstrip [expr {$cx - $sx}]
        rect m1 [expr {$xstrip - 0.115}] [expr {$y + 0.15}] [expr {$xstrip + 0.115}] [expr {$y + $sy1 + 0.1}]
    }
}

# Ring rail of a group of touching devices, from x1 to x2
proc kakvec::boost::rail {kind x1 x2 y} {
    variable outline
    lassign [dict get $outline $kind] w h sx sy1 sy2 gy ry1 ry2
    rect m1 $x1 [expr {$y + $ry1}] $x2 [expr {$y + $ry2}]
}

# MIM capacitor over its tail device, top plate to the out track at cx + offset
proc kakvec::boost::capacitor {name cx cy offset out bottom} {
    variable side
    variable width
    variable drops
    set left [expr {$side eq "l" ? $cx - 7.93 : $width - $cx - 7.93}]
    box [um $left] [um [expr {$cy - 7.2}]] [um $left] [um [expr {$cy - 7.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_$side w 14 l 14
    select cell ${name}_$side
    move to [um $left] [um [expr {$cy - 7.2}]]
    if {$side eq "r"} {
        sideways
    }
    select clear

    # Other metal3 must keep 1.2 um from the bottom plate, so the top plate runs up to its
    # track on metal4.
    set column [expr {$cx + $offset}]
    set ytrack [track_y [net $out]]
    rect m4 [expr {$column - 0.3}] [expr {$cy + 6.3}] [expr {$column + 0.3}] [expr {$ytrack + 0.3}]
    rect m3 [expr {$column - 0.3}] [expr {$ytrack - 0.3}] [expr {$column + 0.3}] [expr {$ytrack + 0.3}]
    rect via3 [expr {$column - 0.16}] [expr {$ytrack - 0.16}] [expr {$column + 0.16}] [expr {$ytrack + 0.16}]
    dict lappend drops [net $out] [x $column]

    # bottom plate from the margin beside the top plate
    set ybottom [expr {$cy + 6.7}]
    metal2 $bottom [expr {$cx + 6.71}] [expr {$ybottom - 0.19}] [expr {$cx + 7.09}] [expr {$ybottom + 0.19}]
    via2 [expr {$cx + 6.9}] $ybottom
    drop $bottom [expr {$cx + 6.9}] $ybottom
}

# PINS
proc kakvec::boost::free {net x ytrack} {
    variable shapes
    variable pins
    foreach pin $pins {
        if {abs([lindex $pin 1] - $x) < 1.2} {
            return 0
        }
    }
    foreach shape $shapes {
        lassign $shape owner a b c d
        if {$owner ne $net && $x - 0.2 < $c + 0.14 && $x + 0.2 > $a - 0.14 && $ytrack - 0.2 < $d + 0.14} {
            return 0
        }
    }
    return 1
}

# Pin from the net's track to the top edge at the free place nearest to x (absolute)
proc kakvec::boost::pin {net x {rail ""}} {
    variable pins
    variable height
    variable side
    variable drops
    set side l                     ;# pins come in absolute x
    set ytrack [track_y $net]
    set step 0.0
    while {![free $net [expr {$x + $step}] $ytrack]} {
        set step [expr {$step > 0 ? -$step : 0.05 - $step}]
        if {abs($step) > 12} {
            error "no room for pin $net near $x"
        }
    }
    set x [expr {round(($x + $step) * 200.0) / 200.0}]
    metal2 $net [expr {$x - 0.2}] [expr {$ytrack - 0.2}] [expr {$x + 0.2}] $height
    via2 $x $ytrack
    dict lappend drops $net $x
    if {$rail ne ""} {
        rect m1 [expr {$x - 0.2}] [expr {$rail - 0.2}] [expr {$x + 0.2}] [expr {$rail + 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {$rail - 0.13}] [expr {$x + 0.13}] [expr {$rail + 0.13}]
    }
    box [um [expr {$x - 0.2}]] [um [expr {$height - 0.6}]] [um [expr {$x + 0.2}]] [um $height]
    label $net c metal2
    lappend pins [list $net $x $height]
    return $x
}

# HALF OF THE PART
proc kakvec::boost::half {} {
    variable row_top

    # Row 1: tails under their capacitors, A_P then A_N
    device tail ap_m5 0 0 vssa ibn tp@ 1
    capacitor ap_cb 8.98 8.8 -1.12 gap@ vssa
    device tail an_m5 17.96 0 vssa ibn tn@ 1
    capacitor an_cb 26.94 8.8 -3.44 gan@ vdda
    rail tail 0.29 35.63 0

    # Row 1: loads, ABBA
    set x 37.92
    foreach name {ap_m3a ap_m4a ap_m4b ap_m3b} gate {dp@ dp@ dp@ dp@} drain {gap@ dp@ dp@ gap@} {
        device load_p $name $x 0 vdda $gate $drain 1
        set x [expr {$x + 5.96}]
    }
    rail load_p 38.21 61.47 0
    set x 63.76
    foreach name {an_m3a an_m4a an_m4b an_m3b} drain {gan@ dn@ dn@ gan@} {
        device load_n $name $x 0 vdda dn@ $drain 1
        set x [expr {$x + 5.96}]
    }
    rail load_n 64.05 87.31 0

    # Row 2: A_N input pair, ABBA, thick oxide
    set x 1.0
    foreach name {an_m1a an_m2a an_m2b an_m1b} gate {san@ cs@ cs@ san@} drain {gan@ dn@ dn@ gan@} {
        device input_thick $name $x [expr {$row_top - 4.27}] tn@ $gate $drain
        set x [expr {$x + 3.48}]
    }
    rail input_thick 1.29 16.2 [expr {$row_top - 4.27}]

    # Row 2: A_P input pair and the swap n sides
    set x 17.6
    foreach name {ap_m1a ap_m2a ap_m2b ap_m1b} gate {fs@ fref fref fs@} drain {gap@ dp@ dp@ gap@} {
        device input_thin $name $x [expr {$row_top - 3.79}] tp@ $gate $drain
        set x [expr {$x + 2.96}]
    }
    foreach name {s4_a s4_b s4_cn s4_dn s3_cn s3_dn} source {n@ n~ g44@ g44~ g22@ g22~} \
            gate {c1 c2 c1 c2 c1 c2} drain {sap@ sap@ gap@ gap@ gan@ gan@} {
        device pass_n $name $x [expr {$row_top - 2.79}] $source $gate $drain
        set x [expr {$x + 2.11}]
    }
    rail pass_n 15.5 [expr {$x - 0.29}] [expr {$row_top - 2.79}]

    # Row 2: pfets of the swaps and the A_P level shift
    set x 45.0
    foreach name {s4_cp s4_dp s3_cp s3_dp} source {g44@ g44~ g22@ g22~} gate {c1b c2b c1b c2b} \
            drain {gap@ gap@ gan@ gan@} {
        device pass_p $name $x [expr {$row_top - 3.84}] $source $gate $drain
        set x [expr {$x + 2.31}]
    }
    foreach name {s3_a s3_b} source {p@ p~} gate {c1b c2b} {
        device sense $name $x [expr {$row_top - 2.84}] $source $gate san@
        set x [expr {$x + 2.31}]
    }
    device shifter ap_m6 $x [expr {$row_top - 5.84}] fs@ sap@ vssa
    device shift_source ap_m7 [expr {$x + 2.96}] [expr {$row_top - 5.84}] vdda ibp fs@
    rail pass_p 43.0 [expr {$x + 8.63}] [expr {$row_top - 3.84}]
}

# PART
proc kakvec::draw_boost {} {
    namespace upvar boost width width side side shapes shapes drops drops pins pins \
        row_top row_top
    set shapes {}
    set drops {}
    set pins {}
    load kakvec_core_boost
    foreach side {l r} {
        boost::half
    }

    # supply pins, the ring rails of row 2 on the way
    set rails [list 15.8 vssa [expr {$row_top - 0.295}] 43.3 vdda [expr {$row_top - 0.265}]]
    foreach {x net y} $rails {
        boost::pin $net $x $y
        boost::pin $net [expr {$width - $x}] $y
    }

    # signal pins, pairs mirrored
    set pairs {csl csr 70.0 pl pr 73.0 g22l g22r 76.0 nl nr 79.0 g44l g44r 82.0}
    foreach {left right x} $pairs {
        set placed [boost::pin $left $x]
        boost::pin $right [expr {$width - $placed}]
    }
    set x 85.0
    foreach net {c1 c1b vdda c2 c2b vssa fref ibn ibp vdda vssa} {
        boost::pin $net $x
        set x [expr {$x + 1.4}]
    }

    # tracks
    set side l
    foreach {net xs} $drops {
        set y [boost::track_y $net]
        box [boost::um [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]] [boost::um [expr {$y - 0.2}]] \
            [boost::um [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]] [boost::um [expr {$y + 0.2}]]
        paint m3
    }
    return [lmap pin $pins {lrange $pin 0 2}]
}
