namespace eval kakvec::mos {}

# GEOMETRY HELPERS

proc kakvec::mos::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc kakvec::mos::paint_box {layer x0 y0 x1 y1} {
    variable dry
    if {$dry} {
        return
    }
    set coords {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend coords "[kakvec::mos::snap $value]um"
    }
    box {*}$coords
    paint $layer
}

# Every m2 shape is kept with its net so that spacing between nets can be checked.
proc kakvec::mos::metal2 {net x0 y0 x1 y1} {
    variable wires
    variable dry
    if {$dry} {
        return
    }
    kakvec::mos::paint_box metal2 $x0 $y0 $x1 $y1
    lappend wires [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc kakvec::mos::via1 {net x y} {
    kakvec::mos::paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    kakvec::mos::paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    kakvec::mos::metal2 $net [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
}

proc kakvec::mos::via2 {net x y} {
    kakvec::mos::metal2 $net [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    kakvec::mos::paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    kakvec::mos::paint_box metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
}

proc kakvec::mos::via3 {x y} {
    kakvec::mos::paint_box metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    kakvec::mos::paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    kakvec::mos::paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc kakvec::mos::corner {x y} {
    set x [kakvec::mos::snap $x]
    set y [kakvec::mos::snap $y]
    box ${x}um ${y}um ${x}um ${y}um
}

# A vertical m2 wire from a device terminal at (x, y) into a routing channel.
proc kakvec::mos::stub {net channel x y direction} {
    variable stubs
    lappend stubs [list $net $channel $x $y $direction]
}

# Tap strip under a row, 0.6 um of tap diffusion carrying li and m1.
proc kakvec::mos::tap {net kind x0 x1 y} {
    variable taps
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    kakvec::mos::paint_box $diffusion $x0 [expr {$y - 2.0}] $x1 [expr {$y - 1.4}]
    kakvec::mos::paint_box locali $x0 [expr {$y - 1.9}] $x1 [expr {$y - 1.5}]
    kakvec::mos::paint_box $contact [expr {$x0 + 0.2}] [expr {$y - 1.785}] [expr {$x1 - 0.2}] [expr {$y - 1.615}]
    kakvec::mos::paint_box metal1 [expr {$x0 + 0.1}] [expr {$y - 1.9}] [expr {$x1 - 0.1}] [expr {$y - 1.5}]
    kakvec::mos::paint_box viali [expr {$x0 + 0.3}] [expr {$y - 1.785}] [expr {$x1 - 0.3}] [expr {$y - 1.615}]
    lappend taps [list $net [expr {$x0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y - 1.7}]]
}

# Exit from a tap strip into the channel below the row.
proc kakvec::mos::tap_exit {net channel x y} {
    kakvec::mos::via1 $net $x [expr {$y - 1.7}]
    kakvec::mos::stub $net $channel $x [expr {$y - 1.7}] down
}

# DEVICES
# A device is drawn by the kit generator with its diffusion lower-left at (x, y),
# gate contacts on top only. Odd columns go up as m2, even columns go down to an
# m1 strap (or straight to the tap strip when they carry the tap net), and the gate
# strap leaves through a via left of the first column.

# Lower-left corner of a generated device, and the y of its top gate contact row.
proc kakvec::mos::frame {type w x y} {
    if {[string index $type 0] eq "p"} {
        return [list [list [expr {$x - 0.18}] [expr {$y - 0.31}]] [expr {$y + $w + 0.205}]]
    }
    return [list [list $x [expr {$y - 0.13}]] [expr {$y + $w + 0.16}]]
}

proc kakvec::mos::transistor {name type w l nf x y up gate down row {tapnet ""} {gate_x ""}} {
    set model sky130_fd_pr__$type
    set pitch [expr {$l + 0.29}]
    lassign [kakvec::mos::frame $type $w $x $y] corner pad
    variable dry
    variable row_top
    if {!$dry} {
        kakvec::mos::corner {*}$corner
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 0
    }
    set top [expr {$y + $w}]
    set row_top($row) [expr {max($row_top($row), $pad + 0.38 - $y)}]

    # drain columns
    for {set k 1} {$k <= $nf} {incr k 2} {
        set column [expr {$x + 0.145 + $k * $pitch}]
        kakvec::mos::via1 $up $column [expr {$top - 0.23}]
        kakvec::mos::stub $up [expr {$row + 1}] $column [expr {$top - 0.23}] up
    }

    # source columns
    set first [expr {$x + 0.145}]
    set last [expr {$x + 0.145 + 2 * ($nf / 2) * $pitch}]
    if {$down eq $tapnet} {
        set bottom [expr {$y - 1.6}]
    } else {
        set bottom [expr {$y - 0.71}]
        kakvec::mos::paint_box metal1 [expr {$first - 0.115}] [expr {$y - 0.9}] \
            [expr {$last + 0.115}] [expr {$y - 0.52}]
        kakvec::mos::via1 $down $first [expr {$y - 0.71}]
        kakvec::mos::stub $down $row $first [expr {$y - 0.71}] down
    }
    for {set k 0} {$k <= $nf} {incr k 2} {
        set column [expr {$x + 0.145 + $k * $pitch}]
        kakvec::mos::paint_box metal1 [expr {$column - 0.115}] $bottom \
            [expr {$column + 0.115}] [expr {$y + 0.06}]
    }

    # gate strap
    if {$gate_x eq ""} {
        set gate_x [expr {$first - 0.6}]
    }
    set strap_end [expr {$x + 0.145 + $nf * $pitch - 0.165}]
    kakvec::mos::paint_box metal1 [expr {min($gate_x - 0.16, $first + 0.165)}] $pad $strap_end [expr {$pad + 0.23}]
    if {$gate ne ""} {
        kakvec::mos::paint_box metal1 [expr {$gate_x - 0.16}] $pad [expr {$gate_x + 0.16}] [expr {$pad + 0.38}]
        kakvec::mos::paint_box via1 [expr {$gate_x - 0.13}] [expr {$pad + 0.06}] [expr {$gate_x + 0.13}] [expr {$pad + 0.32}]
        kakvec::mos::metal2 $gate [expr {$gate_x - 0.16}] $pad [expr {$gate_x + 0.16}] [expr {$pad + 0.38}]
        kakvec::mos::stub $gate [expr {$row + 1}] $gate_x [expr {$pad + 0.19}] up
    }
    return [expr {$x + 0.29 + $nf * $pitch}]
}

# A dummy finger with every terminal on the tap net under one m1 sheet.
proc kakvec::mos::dummy {name type w l x y} {
    lassign [kakvec::mos::frame $type $w $x $y] corner pad
    variable dry
    if {!$dry} {
        kakvec::mos::corner {*}$corner
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
    }
    kakvec::mos::paint_box metal1 [expr {$x + 0.03}] [expr {$y - 1.6}] \
        [expr {$x + $l + 0.55}] [expr {$pad + 0.23}]
}

proc kakvec::mos::resistor {name length x y up_left up_right row} {
    variable dry
    variable row_top
    if {!$dry} {
        kakvec::mos::corner $x $y
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
        select cell $name
        rotate 90
        move to [kakvec::mos::snap $x]um [kakvec::mos::snap $y]um
        select clear
    }
    set half [expr {$length / 2.0 + 2.08}]
    set centre_x [expr {$x + $half}]
    set centre_y [expr {$y + 0.175}]
    set offset [expr {$length / 2.0 + 1.0}]
    foreach net [list $up_left $up_right] side {-1 1} {
        set column [expr {$centre_x + $side * $offset}]
        kakvec::mos::via1 $net $column $centre_y
        kakvec::mos::stub $net [expr {$row + 1}] $column $centre_y up
    }
    set row_top($row) [expr {max($row_top($row), 0.6)}]
    return [expr {$x + 2 * $half}]
}

# FLOORPLAN
# Rows from the bottom: seven rows of the L = 16 mirror bank, then the nfet row,
# the pfet row with a well for each body net, and the vdda pfet row under the top edge.

proc kakvec::mos::finger_width {width nominal} {
    set fingers [expr {max(1, round($width / $nominal))}]
    return [list [kakvec::mos::snap [expr {double($width) / $fingers}]] $fingers]
}

proc kakvec::mos::extent {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

proc kakvec::mos::place {dbot} {
    variable size
    variable width
    set centre [expr {$width / 2.0}]

    # MIRROR BANK
    set pitch 17.0
    # Each quad holds l at (r, s) and (6 - r, 13 - s) and r at the mirror slots, so
    # both sides share one centroid.
    set quads {}
    foreach {r count} {0 10 1 12 2 12} {
        for {set s [expr {7 - $count / 2}]} {$s < 7} {incr s} {
            lappend quads [list [expr {(3 - $r) * 1.0 + (6 - $s) * 0.7}] $r $s]
        }
    }
    set kinds {nb m3 m4 m3 m4 m3 m4 m3 m4 m3 m4 m3 m4 m3 m4 m3 m3}
    foreach quad [lsort -real -index 0 $quads] kind $kinds {
        lassign $quad rank r s
        set mirror [expr {13 - $s}]
        set opposite [expr {6 - $r}]
        foreach {row slot hand} [list $r $s l $opposite $mirror l $r $mirror r $opposite $s r] {
            set slot_kind($row,$slot) $kind
            set side($row,$slot) $hand
        }
    }

    # The middle row is shifted by half a slot and holds three fingers of each M4
    # side, because an odd count (17) cannot centre on the slots of the other rows.
    # Its centre slot is a dummy, since every other device needs an even count there.
    foreach {s kind hand} {2 m4 l 3 m4 r 4 nb l 5 m4 r 7 m4 l 8 nb l 9 m4 l 10 m4 r} {
        set slot_kind(3,$s) $kind
        set side(3,$s) $hand
    }
    for {set r 0} {$r < 7} {incr r} {
        set y [lindex $dbot $r]
        kakvec::mos::tap vssa p 0.125 [expr {$width - 0.125}] $y
        kakvec::mos::paint_box metal1 0 [expr {$y - 1.9}] $width [expr {$y - 1.5}]
        set slots [expr {$r == 3 ? 13 : 14}]
        set start [expr {$r == 3 ? 1.0 + $pitch / 2 : 1.0}]
        set runs {}
        set run {}
        for {set s 0} {$s < $slots} {incr s} {
            set x [expr {$start + $s * $pitch}]
            if {![info exists slot_kind($r,$s)]} {
                kakvec::mos::dummy bank_dummy_${r}_$s nfet_01v8 4 16 $x $y
                if {[llength $run]} {
                    lappend runs $run
                    set run {}
                }
                continue
            }
            switch $slot_kind($r,$s) {
                nb {set drain ibn}
                m3 {set drain m3d$side($r,$s)}
                m4 {set drain m4d$side($r,$s)}
            }
            kakvec::mos::transistor bank_${r}_$s nfet_01v8 4 16 1 $x $y $drain "" vssa $r vssa [expr {$x + 0.145}]
            lappend run [expr {$x + 0.145}]
        }

        # gate strap for each run of fingers between dummies
        set pad [expr {$y + 4.16}]
        foreach run $runs {
            set left [lindex $run 0]
            set right [lindex $run end]
            kakvec::mos::paint_box metal1 [expr {$left - 0.16}] $pad [expr {$right + 16.125}] [expr {$pad + 0.23}]
            foreach gate_x [list $left $right] {
                kakvec::mos::paint_box metal1 [expr {$gate_x - 0.16}] $pad [expr {$gate_x + 0.16}] [expr {$pad + 0.38}]
                kakvec::mos::paint_box via1 [expr {$gate_x - 0.13}] [expr {$pad + 0.06}] [expr {$gate_x + 0.13}] [expr {$pad + 0.32}]
                kakvec::mos::metal2 ibn [expr {$gate_x - 0.16}] $pad [expr {$gate_x + 0.16}] [expr {$pad + 0.38}]
                kakvec::mos::stub ibn [expr {$r + 1}] $gate_x [expr {$pad + 0.19}] up
            }
        }
    }

    # NFET ROW
    set r 7
    set y [lindex $dbot $r]
    set gap 1.2
    set x_left [expr {$centre - 1.2}]
    set x_right [expr {$centre + 1.2}]
    foreach {name type w l nf left right} [list \
        m4b nfet_01v8 1 4 1 {m4dl vcmfb vssa} {m4dr vcmfb vssa} \
        s2b nfet_01v8_lvt 2 0.15 1 {m4dl c2 nr} {m4dr c2 nl} \
        s2a nfet_01v8_lvt 2 0.15 1 {m4dl c1 nl} {m4dr c1 nr} \
        m44 nfet_01v8_lvt 8 0.5 5 {zl g44l nl} {zr g44r nr} \
        mdn nfet_01v8_lvt 2 0.15 1 {m3dl vdda nsl} {m3dr vdda nsr} \
        m33 nfet_01v8_lvt 8 2 10 {xl vbnc nsl} {xr vbnc nsr}] {
        set span [kakvec::mos::extent $l $nf]
        set x_left [expr {$x_left - $span}]
        kakvec::mos::transistor ${name}_l $type $w $l $nf $x_left $y {*}$left $r vssa
        kakvec::mos::transistor ${name}_r $type $w $l $nf $x_right $y {*}$right $r vssa
        set x_right [expr {$x_right + $span + $gap}]
        set x_left [expr {$x_left - $gap}]
    }
    set x_left [expr {$x_left - [kakvec::mos::extent 16 3] - 0.8}]
    set row_left $x_left
    kakvec::mos::transistor mcrs nfet_01v8 4 16 3 $x_left $y vbpc ibn vssa $r vssa
    set x_right [expr {[kakvec::mos::transistor mbot nfet_01v8 4 16 2 [expr {$x_right + 0.8}] $y vrefp vbnc vssa $r vssa] + 1.2}]
    set x_right [expr {[kakvec::mos::transistor mcn nfet_01v8_lvt 6.665 2 2 $x_right $y vbnc vbnc vrefp $r vssa] + 2.0}]
    set x_right [kakvec::mos::resistor rtop 16.4 $x_right [expr {$y + 2.0}] vdda tops $r]
    kakvec::mos::tap vssa p [expr {$row_left - 0.8}] [expr {$x_right + 0.3}] $y

    # OWN WELL PFET ROW
    set r 8
    set y [lindex $dbot $r]
    lassign $size(mcr) total l
    lassign [kakvec::mos::finger_width $total 8] w nf
    set span [kakvec::mos::extent $l $nf]
    set x_left [expr {$centre - $span / 2.0}]
    set x_right [expr {$x_left + $span + 3.0}]
    kakvec::mos::transistor mcr pfet_01v8_lvt $w $l $nf $x_left $y vbpc vbpc m1rep $r m1rep
    kakvec::mos::well m1rep $x_left [expr {$x_left + $span}] $y $w $r
    foreach {name left right} {
        m22 {zl g22l pl} {zr g22r pr}
        m11 {xl vbpc csl} {xr vbpc csr}} {
        lassign $size($name) total l
        lassign [kakvec::mos::finger_width $total 8] w nf
        set span [kakvec::mos::extent $l $nf]
        set x_left [expr {$x_left - 3.0 - $span}]
        kakvec::mos::transistor ${name}_l pfet_01v8_lvt $w $l $nf $x_left $y {*}$left $r [lindex $left 2]
        kakvec::mos::well [lindex $left 2] $x_left [expr {$x_left + $span}] $y $w $r
        kakvec::mos::transistor ${name}_r pfet_01v8_lvt $w $l $nf $x_right $y {*}$right $r [lindex $right 2]
        kakvec::mos::well [lindex $right 2] $x_right [expr {$x_right + $span}] $y $w $r
        set x_right [expr {$x_right + $span + 3.0}]
    }

    # VDDA PFET ROW
    set r 9
    set y [lindex $dbot $r]
    set units {a b c d d c b a a b c d d c b a a b c d d c b a}
    set pins(a) {m1sl gl m1dl}
    set pins(b) {m2sl g2l m2dl}
    set pins(c) {m1sr gr m1dr}
    set pins(d) {m2sr g2r m2dr}
    set span [expr {25 * 2.9 + 1.98}]
    set x [expr {$centre - $span / 2.0}]
    set array_left $x
    kakvec::mos::dummy copy_dummy_l pfet_01v8_lvt 5 1.4 $x $y
    set index 0
    foreach unit $units {
        set x [expr {$x + 2.9}]
        kakvec::mos::transistor copy_$index pfet_01v8_lvt 5 1.4 1 $x $y {*}$pins($unit) $r vdda
        incr index
    }
    set x [expr {$x + 2.9}]
    kakvec::mos::dummy copy_dummy_r pfet_01v8_lvt 5 1.4 $x $y
    lassign $size(switch) total l
    lassign [kakvec::mos::finger_width $total 6] w nf
    set switch_w $w
    set x_left $array_left
    set x_right [expr {$array_left + $span + 1.2}]
    set switch_span [kakvec::mos::extent $l $nf]
    foreach {name left right} {
        mdp {csl vssa m1dl} {csr vssa m1dr}
        s1a {pl c1b m2dl} {pr c1b m2dr}
        s1b {pr c2b m2dl} {pl c2b m2dr}} {
        set x_left [expr {$x_left - 1.2 - $switch_span}]
        kakvec::mos::transistor ${name}_l pfet_01v8_lvt $w $l $nf $x_left $y {*}$left $r vdda
        kakvec::mos::transistor ${name}_r pfet_01v8_lvt $w $l $nf $x_right $y {*}$right $r vdda
        set x_right [expr {$x_right + $switch_span + 1.2}]
    }
    set x_left [expr {$x_left - 1.2 - [kakvec::mos::extent 4 2]}]
    kakvec::mos::transistor mcns pfet_01v8 5 4 2 $x_left $y vbnc ibp vdda $r vdda
    set x_left [expr {$x_left - 1.2 - [kakvec::mos::extent 4 4]}]
    kakvec::mos::transistor mpb pfet_01v8 5 4 4 $x_left $y ibp ibp vdda $r vdda
    set x_right [expr {[kakvec::mos::transistor mfrs pfet_01v8 4 4 1 $x_right $y fref ibp vdda $r vdda] + 1.2}]
    set x_right [expr {[kakvec::mos::transistor mfr pfet_01v8_lvt 4 1 1 $x_right $y vssa vrefp fref $r vdda] + 1.2}]
    lassign $size(mtop) w l
    set x_right [kakvec::mos::transistor mtop pfet_01v8_lvt $w $l 1 $x_right $y m1rep vbpc tops $r vdda]
    kakvec::mos::tap vdda n [expr {$x_left - 0.8}] [expr {$x_right + 0.3}] $y
    kakvec::mos::paint_box nwell [expr {$x_left - 1.0}] [expr {$y - 2.2}] [expr {$x_right + 0.5}] [expr {$y + max(5, $switch_w) + 0.5}]
}

# Well of its own for a pfet whose body is its source, tapped below and led
# down into the channel from the left end of the tap.
proc kakvec::mos::well {net x0 x1 y w row} {
    kakvec::mos::tap $net n [expr {$x0 - 0.8}] [expr {$x1 + 0.2}] $y
    kakvec::mos::paint_box nwell [expr {$x0 - 1.0}] [expr {$y - 2.2}] [expr {$x1 + 0.4}] [expr {$y + $w + 0.5}]
    kakvec::mos::tap_exit $net $row [expr {$x0 - 0.4}] $y
}

# ROUTING
# Terminals rise or fall in m2 to one m3 track per net in the channel between
# rows, and m4 verticals join a net's tracks across channels and to its pins.

proc kakvec::mos::free_x {wanted taken} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach sign {1 -1} {
            set x [kakvec::mos::snap [expr {$wanted + $sign * $step * 0.1}]]
            if {$x < 2.0 || $x > $::kakvec::mos::width - 2.0} {
                continue
            }
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < 1.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no free x near $wanted"
}

proc kakvec::mos::verticals {top_pins bottom_pins} {
    variable stubs
    variable vertical
    array unset vertical
    set taken {}

    # Supply verticals sit within the vdda row and a quarter slot into bank units,
    # away from finger edges in both slot grids and clear of any m2 that crosses a
    # tap strip.
    set centre [expr {$::kakvec::mos::width / 2.0}]
    foreach net {vdda vssa} wanted_list [list \
        [list [expr {$centre - 62}] [expr {$centre - 30}] [expr {$centre + 30}] [expr {$centre + 62}]] \
        {22.3 73.3 166.3 217.3}] {
        set crossings {}
        foreach stub $stubs {
            lassign $stub other channel x y direction
            if {$direction eq "down" && $other ne $net} {
                lappend crossings $x
            }
        }
        set vertical($net) {}
        foreach wanted $wanted_list {
            set x [kakvec::mos::free_x $wanted [concat $taken $crossings]]
            lappend vertical($net) $x
            lappend taken $x
        }
    }

    # signal verticals near the mean of their terminals
    foreach stub $stubs {
        lassign $stub net channel x
        lappend where($net) $x
        dict set channels $net $channel 1
    }
    foreach net [lsort [array names where]] {
        if {$net in {vdda vssa}} {
            continue
        }
        if {[dict size [dict get $channels $net]] < 2 && $net ni $top_pins && $net ni $bottom_pins} {
            continue
        }
        set sum 0.0
        foreach x $where($net) {
            set sum [expr {$sum + $x}]
        }
        set x [kakvec::mos::free_x [expr {$sum / [llength $where($net)]}] $taken]
        set vertical($net) [list $x]
        lappend taken $x
    }
}

proc kakvec::mos::tracks {} {
    variable stubs
    variable vertical
    variable track
    array unset track
    set result {}
    foreach stub $stubs {
        lassign $stub net channel x y direction
        lappend points($channel,$net) $x
        dict set directions $channel $net $direction 1
    }
    foreach channel [dict keys $directions] {
        set bands {{} {} {}}
        foreach net [dict keys [dict get $directions $channel]] {
            set xs $points($channel,$net)
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {[info exists vertical($net)]} {
                set nearest [lindex $vertical($net) 0]
                foreach x $vertical($net) {
                    if {abs($x - $low) < abs($nearest - $low)} {
                        set nearest $x
                    }
                }
                set low [expr {min($low, $nearest)}]
                set high [expr {max($high, $nearest)}]
            }
            set kind [dict keys [dict get $directions $channel $net]]
            set band [expr {[llength $kind] == 2 ? 1 : ($kind eq "up" ? 0 : 2)}]
            lset bands $band [linsert [lindex $bands $band] end [list $net [expr {$low - 0.3}] [expr {$high + 0.3}]]]
        }
        set index 0
        foreach band $bands {
            set ends {}
            foreach item [lsort -real -index 1 $band] {
                lassign $item net low high
                set slot -1
                for {set i 0} {$i < [llength $ends]} {incr i} {
                    if {[lindex $ends $i] + 0.6 < $low} {
                        set slot $i
                        break
                    }
                }
                if {$slot < 0} {
                    set slot [llength $ends]
                    lappend ends $high
                } else {
                    lset ends $slot $high
                }
                set track($channel,$net) [list [expr {$index + $slot}] $low $high]
            }
            incr index [llength $ends]
        }
        dict set result $channel $index
    }
    return $result
}

proc kakvec::mos::route {track_y height top_pins bottom_pins} {
    variable stubs
    variable track
    variable vertical
    variable taps
    set pins {}

    # stubs and tracks
    foreach stub $stubs {
        lassign $stub net channel x y
        set y_track [dict get $track_y $channel,[lindex $track($channel,$net) 0]]
        kakvec::mos::metal2 $net [expr {$x - 0.16}] $y [expr {$x + 0.16}] $y_track
        kakvec::mos::via2 $net $x $y_track
    }
    foreach key [array names track] {
        lassign [split $key ,] channel net
        lassign $track($key) index low high
        set y_track [dict get $track_y $channel,$index]
        kakvec::mos::paint_box metal3 $low [expr {$y_track - 0.2}] $high [expr {$y_track + 0.2}]
        lappend levels($net) $y_track
        foreach x [kakvec::mos::lget vertical $net] {
            if {$x > $low && $x < $high} {
                kakvec::mos::via3 $x $y_track
            }
        }
    }

    # verticals, supply stacks and pins
    foreach net [array names vertical] {
        set ends [kakvec::mos::lget levels $net]
        set top [expr {$net in $top_pins || $net in {vdda vssa}}]
        set bottom [expr {$net in $bottom_pins || $net in {vdda vssa}}]
        foreach x $vertical($net) {
            set span $ends
            if {$top} {
                lappend span [expr {$height - 2.0}]
            }
            if {$bottom} {
                lappend span 2.0
            }
            set low [tcl::mathfunc::min {*}$span]
            set high [tcl::mathfunc::max {*}$span]
            kakvec::mos::paint_box metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
            foreach tap $taps {
                lassign $tap tap_net x0 x1 y
                if {$tap_net eq $net && $x > $x0 && $x < $x1} {
                    kakvec::mos::via1 $net $x $y
                    kakvec::mos::via2 $net $x $y
                    kakvec::mos::via3 $x $y
                }
            }
            foreach edge {top bottom} y_stack [list [expr {$height - 2.0}] 2.0] y_edge [list $height 0] {
                if {![set $edge]} {
                    continue
                }
                kakvec::mos::via3 $x $y_stack
                kakvec::mos::via2 $net $x $y_stack
                kakvec::mos::metal2 $net [expr {$x - 0.2}] $y_stack [expr {$x + 0.2}] $y_edge
                kakvec::mos::paint_box metal2 [expr {$x - 0.2}] [expr {min($y_stack, $y_edge)}] [expr {$x + 0.2}] [expr {max($y_stack, $y_edge)}]
                label $net c metal2
                lappend pins [list $net [kakvec::mos::snap $x] [kakvec::mos::snap $y_edge]]
            }
        }
    }
    return $pins
}

proc kakvec::mos::lget {name key} {
    upvar 1 $name values
    if {[info exists values($key)]} {
        return $values($key)
    }
    return {}
}

# The channel scheme cannot see every clash between stubs, so report any left.
proc kakvec::mos::check_metal2 {} {
    variable wires
    set sorted [lsort -real -index 1 $wires]
    set count [llength $sorted]
    set problems {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other u0 v0 u1 v1
            if {$u0 >= $x1 + 0.14} {
                break
            }
            if {$net ne $other && $v0 < $y1 + 0.14 && $v1 > $y0 - 0.14} {
                lappend problems [list $net $other $x0 $y0 $u0 $v0]
            }
        }
    }
    return $problems
}

# DRAW

proc kakvec::mos::draw {} {
    variable size
    variable width 239.6
    variable dry
    variable stubs
    variable taps
    variable wires
    variable row_top

    # width and length of the sizes still being tuned
    set size(switch) {12 0.35}
    set size(m22) {120 0.5}
    set size(m11) {120 0.5}
    set size(mcr) {20 0.5}
    set size(mtop) {2.86 1.4}

    set top_pins {xl xr zl zr m1sl m2sl m1sr m2sr}
    set bottom_pins {pl pr nl nr g22l g22r g44l g44r csl csr fref ibn ibp c1 c1b c2 c2b gl gr g2l g2r vcmfb}

    # The floorplan runs twice. The dry pass only collects the terminals, so the
    # channel heights are known before the rows are placed.
    set dry 1
    set stubs {}
    set taps {}
    set wires {}
    for {set r 0} {$r < 10} {incr r} {
        set row_top($r) 0.0
    }
    kakvec::mos::place {0 0 0 0 0 0 0 0 0 0}
    kakvec::mos::verticals $top_pins $bottom_pins
    set counts [kakvec::mos::tracks]

    # row heights
    # A channel inside the bank is as tall as its mirror about the middle row, so the
    # rows stay symmetric and the y centroids hold.
    for {set channel 1} {$channel <= 10} {incr channel} {
        set count($channel) [expr {[dict exists $counts $channel] ? [dict get $counts $channel] : 0}]
    }
    foreach channel {1 2 3} {
        set mirror [expr {7 - $channel}]
        set count($channel) [expr {max($count($channel), $count($mirror))}]
        set count($mirror) $count($channel)
    }
    set dbot {}
    set y 5.0
    for {set r 0} {$r < 10} {incr r} {
        lappend dbot $y
        set base [expr {$y + $row_top($r) + 0.6}]
        set n $count([expr {$r + 1}])
        for {set i 0} {$i < $n} {incr i} {
            dict set track_y [expr {$r + 1}],$i [expr {$base + 0.8 * $i}]
        }
        set y [expr {$base + 0.8 * $n + 2.2}]
    }
    set height [kakvec::mos::snap [expr {$y - 2.2 + 2.6}]]

    # devices and wiring
    load kakvec_core_mos
    set dry 0
    set stubs {}
    set taps {}
    kakvec::mos::place $dbot
    set pins [kakvec::mos::route $track_y $height $top_pins $bottom_pins]
    foreach problem [kakvec::mos::check_metal2] {
        puts "kakvec_core_mos: m2 spacing $problem"
    }
    return $pins
}

proc kakvec::draw_mos {} {
    return [kakvec::mos::draw]
}
