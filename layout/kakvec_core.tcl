# Magic batch script for the Kakvec core: three part cells stacked and joined by two
# wiring channels. Run from the project root with KAKVEC_LAYOUT set to the output folder.

cellname rename (UNNAMED) kakvec_core
set here [file dirname [file normalize [info script]]]
set out $env(KAKVEC_LAYOUT)
foreach part {res mos boost} {
    source [file join $here $part.tcl]
}

namespace eval kakvec {
    variable ports {vdda vssa gl gr g2l g2r xl xr r1mid sl sr outp outn cm vcmfb ibn ibp
        c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40}
    for {set code 0} {$code < 32} {incr code} {
        lappend ports tsel$code
    }
    variable supplies {vdda vssa}
    variable track_pitch 1.0       ;# metal3 tracks 0.5 wide
    variable supply_width 2.0
    variable edge_gap 1.5          ;# room for the stacked vias at the lower edge
}

# SHAPES
proc kakvec::um {value} {
    return [format %.3fum $value]
}

proc kakvec::paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc kakvec::bbox_um {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    return [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
}

# PLACEMENT
# Places a part with its lower-left bounding-box corner at (x, y) and returns its pins
# moved into the top cell as {net x y side}.
proc kakvec::place {cell instance x y pins} {
    lassign [bbox_um $cell] bx1 by1 bx2 by2
    load kakvec_core
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $instance
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    set placed {}
    foreach pin $pins {
        lassign $pin net px py
        set side [expr {abs($py - $by2) < abs($py - $by1) ? "top" : "bottom"}]
        lappend placed [list $net [expr {$px + $dx}] [expr {$py + $dy}] $side]
    }
    return $placed
}

# CHANNEL
# Every net gets its own metal3 track. Pins of the part below rise on metal4 from a stacked
# via at the channel's lower edge, pins of the part above drop on metal2, so the two sides
# never share a layer whatever their x.
proc kakvec::channel {below above y1 y2} {
    variable supplies
    variable track_pitch
    variable supply_width
    variable edge_gap
    set nets {}
    foreach pin [concat $below $above] {
        set net [lindex $pin 0]
        dict lappend xs $net [lindex $pin 1]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set ordered [concat [lmap net $supplies {expr {$net in $nets ? $net : [continue]}}] \
        [lsort [lmap net $nets {expr {$net in $supplies ? [continue] : $net}}]]]

    # tracks
    set y [expr {$y1 + $edge_gap}]
    set tracks {}
    foreach net $ordered {
        set width [expr {$net in $supplies ? $supply_width : 0.5}]
        set xlist [dict get $xs $net]
        set left [expr {[tcl::mathfunc::min {*}$xlist] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xlist] + 0.25}]
        paint_box m3 $left $y $right [expr {$y + $width}]
        dict set tracks $net [list $y [expr {$y + $width}] $left]
        set y [expr {$y + $width + $track_pitch - 0.5}]
    }
    set top [expr {$y - $track_pitch + 0.5 + $edge_gap}]
    if {$top > $y2} {
        error "channel between $y1 and $y2 um needs [format %.2f [expr {$top - $y1}]] um"
    }

    # pins below
    foreach pin $below {
        lassign $pin net x
        lassign [dict get $tracks $net] t1 t2
        paint_box m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1.05}]
        paint_box m3 [expr {$x - 0.25}] [expr {$y1 + 0.55}] [expr {$x + 0.25}] [expr {$y1 + 1.05}]
        paint_box via2 [expr {$x - 0.2}] [expr {$y1 + 0.6}] [expr {$x + 0.2}] [expr {$y1 + 1.0}]
        paint_box via3 [expr {$x - 0.2}] [expr {$y1 + 0.6}] [expr {$x + 0.2}] [expr {$y1 + 1.0}]
        paint_box m4 [expr {$x - 0.25}] [expr {$y1 + 0.55}] [expr {$x + 0.25}] [expr {$t1 + 0.5}]
        paint_box via3 [expr {$x - 0.2}] [expr {$t1 + 0.05}] [expr {$x + 0.2}] [expr {$t1 + 0.45}]
    }

    # pins above
    foreach pin $above {
        lassign $pin net x
        lassign [dict get $tracks $net] t1 t2
        paint_box m2 [expr {$x - 0.2}] [expr {$t2 - 0.5}] [expr {$x + 0.2}] $y2
        paint_box via2 [expr {$x - 0.2}] [expr {$t2 - 0.45}] [expr {$x + 0.2}] [expr {$t2 - 0.05}]
    }
    return $tracks
}

# Height a channel needs for these pins.
proc kakvec::channel_height {pins} {
    variable supplies
    variable track_pitch
    variable supply_width
    variable edge_gap
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set height [expr {2 * $edge_gap - $track_pitch + 0.5}]
    foreach net $nets {
        set width [expr {$net in $supplies ? $supply_width : 0.5}]
        set height [expr {$height + $width + $track_pitch - 0.5}]
    }
    return $height
}

proc kakvec::side {pins side} {
    return [lmap pin $pins {expr {[lindex $pin 3] eq $side ? $pin : [continue]}}]
}

# PORTS
proc kakvec::label_port {net layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
}

# PARTS
set parts {kakvec_core_boost xboost kakvec::draw_boost kakvec_core_mos xmos kakvec::draw_mos
    kakvec_core_res xres kakvec::draw_res}
set width 0
foreach {cell instance draw} $parts {
    set raw($cell) [$draw]
    set size($cell) [kakvec::bbox_um $cell]
    lassign $size($cell) x1 y1 x2 y2
    set width [expr {max($width, $x2 - $x1)}]
}

# Pin sides before placement, for the channel heights
foreach {cell instance draw} $parts {
    lassign $size($cell) x1 y1 x2 y2
    foreach side {top bottom} {
        set edge($cell,$side) {}
    }
    foreach pin $raw($cell) {
        lassign $pin net px py
        lappend edge($cell,[expr {abs($py - $y2) < abs($py - $y1) ? "top" : "bottom"}]) $net
    }
}
set gap(kakvec_core_boost) [expr {ceil(10 * [kakvec::channel_height \
    [concat $edge(kakvec_core_boost,top) $edge(kakvec_core_mos,bottom)]]) / 10.0}]
set gap(kakvec_core_mos) [expr {ceil(10 * [kakvec::channel_height \
    [concat $edge(kakvec_core_mos,top) $edge(kakvec_core_res,bottom)]]) / 10.0}]
set gap(kakvec_core_res) 0

# STACK
set y 0
foreach {cell instance draw} $parts {
    lassign $size($cell) x1 y1 x2 y2
    set x [expr {round(100 * ($width - ($x2 - $x1)) / 2.0) / 100.0}]
    set pins($cell) [kakvec::place $cell $instance $x $y $raw($cell)]
    set bottom($cell) $y
    set y [expr {$y + ($y2 - $y1)}]
    set top($cell) $y
    set y [expr {$y + $gap($cell)}]
}

# CHANNELS
load kakvec_core
set tracks(2) [kakvec::channel [kakvec::side $pins(kakvec_core_boost) top] \
    [kakvec::side $pins(kakvec_core_mos) bottom] $top(kakvec_core_boost) $bottom(kakvec_core_mos)]
set tracks(1) [kakvec::channel [kakvec::side $pins(kakvec_core_mos) top] \
    [kakvec::side $pins(kakvec_core_res) bottom] $top(kakvec_core_mos) $bottom(kakvec_core_res)]

# PORTS
# Nets of a channel are labelled on their track at the left end, and the resistor part's
# top pins on a short metal2 stub above its edge.
set index 0
foreach net $kakvec::ports {
    incr index
    set done 0
    foreach channel {2 1} {
        if {!$done && [dict exists $tracks($channel) $net]} {
            lassign [dict get $tracks($channel) $net] t1 t2 left
            kakvec::label_port $net m3 $left $t1 [expr {$left + 0.5}] $t2 $index
            set done 1
        }
    }
    foreach pin [kakvec::side $pins(kakvec_core_res) top] {
        lassign $pin name x y
        if {!$done && $name eq $net} {
            kakvec::label_port $net m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}] $index
            set done 1
        }
    }
    if {!$done} {
        error "no pin for port $net"
    }
}

# OUTPUT
cd $out
select top cell
writeall force
gds write kakvec_core.gds
quit -noprompt
