namespace eval kakvec::res {
    variable pitch 3.33
    variable columns 59
    variable left 20.0
    variable lanes {1.75 2.4 3.05}
    variable trackpitch 1.2
}

# GEOMETRY HELPERS

proc kakvec::res::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc kakvec::res::paint_rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc kakvec::res::label_rect {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
}

# Square via with its two metal pads, centred on (x, y)
proc kakvec::res::via {kind x y} {
    set pads {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    set half [expr {$kind eq "via3" ? 0.3 : 0.25}]
    foreach layer [dict get $pads $kind] {
        paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    paint_rect $kind [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc kakvec::res::stack {x y from to} {
    set order {m1 via1 m2 via2 m3 via3 m4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i [expr {$first + 1}]} {$i < $last} {incr i 2} {
        via [lindex $order $i] $x $y
    }
}

# Pin stub on metal2 from an inner point to the cell edge
proc kakvec::res::pin {net x yinner yedge} {
    variable pins
    paint_rect m2 [expr {$x - 0.2}] $yinner [expr {$x + 0.2}] $yedge
    set yl [expr {$yedge > $yinner ? $yedge - 0.6 : $yedge}]
    label_rect $net m2 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] [expr {$yl + 0.6}]
    lappend pins [list $net [format %.3f $x] [format %.3f $yedge]]
}

# RESISTOR ARRAY PLACEMENT

proc kakvec::res::column_x {col} {
    variable left
    variable pitch
    return [expr {$left + $pitch / 2.0 + $col * $pitch}]
}

proc kakvec::res::place_unit {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# Lane height over a head, side 1 for the top head and -1 for the bottom
proc kakvec::res::head_y {row side lane} {
    variable rowy
    variable lanes
    return [expr {[dict get $rowy $row] + $side * [lindex $lanes $lane]}]
}

# A string is a list of {row col} slots. Unit i has its out head on top when i + parity is even.
proc kakvec::res::out_side {i parity} {
    return [expr {($i + $parity) % 2 == 0 ? 1 : -1}]
}

proc kakvec::res::strap_string {slots parity} {
    variable rowy
    set jumps {}
    for {set i 0} {$i < [llength $slots] - 1} {incr i} {
        lassign [lindex $slots $i] row col
        lassign [lindex $slots [expr {$i + 1}]] nrow ncol
        set side [out_side $i $parity]
        if {$row eq $nrow && abs($ncol - $col) == 1} {
            set y [dict get $rowy $row]
            paint_rect m1 [column_x $col] [expr {$y + $side * 1.375}] \
                [column_x $ncol] [expr {$y + $side * 3.42}]
        } else {
            lappend jumps [list [list $row $col $side] [list $nrow $ncol $side]]
        }
    }
    return $jumps
}

# Metal2 lane over a row of heads, from a head to some x, taken first come first served
proc kakvec::res::lane {head xend} {
    variable lanebusy
    lassign $head row col side
    set x [column_x $col]
    set lo [expr {min($x, $xend) - 0.5}]
    set hi [expr {max($x, $xend) + 0.5}]
    for {set lane 0} {$lane < 3} {incr lane} {
        set key "$row $side $lane"
        set free 1
        if {[dict exists $lanebusy $key]} {
            foreach span [dict get $lanebusy $key] {
                lassign $span a b
                if {$lo < $b && $hi > $a} {set free 0}
            }
        }
        if {$free} break
    }
    if {$lane == 3} {error "no free lane on $row $side for column $col"}
    dict lappend lanebusy $key [list $lo $hi]
    set y [head_y $row $side $lane]
    paint_rect m2 $x [expr {$y - 0.2}] $xend [expr {$y + 0.2}]
    via via1 $x $y
    return $y
}

# Metal3 track in a side margin joining heads, optionally run to a pin
proc kakvec::res::margin_net {net margin index heads {pinedge {}}} {
    variable left
    variable right
    variable trackpitch
    variable height
    if {$margin eq "left"} {
        set x [expr {$left - $trackpitch - $index * $trackpitch}]
    } else {
        set x [expr {$right + $trackpitch + $index * $trackpitch}]
    }
    set ys {}
    foreach head $heads {
        set y [lane $head $x]
        via via2 $x $y
        lappend ys $y
    }
    if {$pinedge eq "top"} {
        lappend ys [expr {$height - 2.0}]
        via via2 $x [expr {$height - 2.0}]
        pin $net $x [expr {$height - 2.0}] $height
    } elseif {$pinedge eq "bottom"} {
        lappend ys 2.0
        via via2 $x 2.0
        pin $net $x 2.0 0
    }
    paint_rect m3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}

# DEGENERATION ROW

proc kakvec::res::draw_degeneration {cell x0 y} {
    variable pitch
    set order {A B C D D C B A A B C D D C B A A B C D D C B A A B C D}  ;# m1sl m2sl m1sr m2sr
    set nets {A m1sl B m2sl C m1sr D m2sr}
    set index {A 0 B 1 C 2 D 3}
    for {set col 0} {$col < 32} {incr col} {
        place_unit $cell [expr {$x0 + $col * $pitch}] $y
    }

    # dummies
    foreach {a b} {0 1 30 31} {
        set xa [expr {$x0 + $a * $pitch - 1.405}]
        set xb [expr {$x0 + $b * $pitch + 1.405}]
        paint_rect m1 $xa [expr {$y - 3.42}] $xb [expr {$y + 3.42}]
        stack [expr {($xa + $xb) / 2.0}] $y m1 m4
    }

    # four strings from vdda, each on its own pair of tracks
    foreach id {A B C D} {
        set cols {}
        for {set k 0} {$k < 28} {incr k} {
            if {[lindex $order $k] eq $id} {lappend cols [expr {$k + 2}]}
        }
        set track [dict get $index $id]
        set ytop [expr {$y + 4.02 + $track * 0.9}]
        set ybot [expr {$y - 4.02 - $track * 0.9}]
        for {set i 0} {$i < 7} {incr i} {
            set x [expr {$x0 + [lindex $cols $i] * $pitch}]
            if {$i == 0} {
                paint_rect m1 [expr {$x - 0.25}] [expr {$y + 3.0}] [expr {$x + 0.25}] [expr {$y + 7.8}]
            }
            if {$i < 6} {
                set side [out_side $i 1]
                set yt [expr {$side > 0 ? $ytop : $ybot}]
                set xn [expr {$x0 + [lindex $cols [expr {$i + 1}]] * $pitch}]
                foreach xh [list $x $xn] {
                    paint_rect m1 [expr {$xh - 0.25}] [expr {$y + $side * 3.0}] [expr {$xh + 0.25}] $yt
                    via via1 $xh $yt
                }
                paint_rect m2 $x [expr {$yt - 0.2}] $xn [expr {$yt + 0.2}]
            } else {
                paint_rect m1 [expr {$x - 0.25}] [expr {$y - 3.0}] [expr {$x + 0.25}] 1.4
                via via1 $x 1.4
                pin [dict get $nets $id] $x 1.4 0
            }
        }
    }

    # vdda rail over the string heads
    set xa [expr {$x0 + 1.5 * $pitch}]
    set xb [expr {$x0 + 29.5 * $pitch}]
    paint_rect m1 $xa [expr {$y + 7.3}] $xb [expr {$y + 8.1}]
    for {set col 4} {$col < 30} {incr col 8} {
        stack [expr {$x0 + $col * $pitch + $pitch / 2.0}] [expr {$y + 7.7}] m1 m4
    }
}

# TAP AND SWITCH CELLS

# Cells are drawn in a (u, v) frame with x = xc + flip * u and y = ybase + dir * v
proc kakvec::res::frame {xc flip ybase dir} {
    variable frame [list $xc $flip $ybase $dir]
}

proc kakvec::res::fx {u} {
    variable frame
    return [expr {[lindex $frame 0] + [lindex $frame 1] * $u}]
}

proc kakvec::res::fy {v} {
    variable frame
    return [expr {[lindex $frame 2] + [lindex $frame 3] * $v}]
}

proc kakvec::res::frect {layer u1 v1 u2 v2} {
    paint_rect $layer [fx $u1] [fy $v1] [fx $u2] [fy $v2]
}

proc kakvec::res::fvia {kind u v} {
    via $kind [fx $u] [fy $v]
}

proc kakvec::res::fcontact {u v} {
    frect mcon [expr {$u - 0.085}] [expr {$v - 0.085}] [expr {$u + 0.085}] [expr {$v + 0.085}]
    frect m1 [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$v + 0.15}]
}

# Device with its gate contact facing +v (nfet) or -v (pfet)
proc kakvec::res::fdevice {kind u v} {
    variable devices
    variable frame
    set cell [dict get $devices $kind[lindex $frame 3]]
    place_unit $cell [fx $u] [fy $v]
}

# Transmission gate column, nfet below the gate channel at nt and pfet above
proc kakvec::res::pass_gate {u nt nkind nw pkind pw pinner} {
    set vn0 [expr {$nt - $nw}]
    set pdb [expr {$nt + 1.155}]
    set ptop [expr {$pdb + $pw}]
    fdevice $nkind $u [expr {$nt - $nw / 2.0 + 0.155}]
    fdevice $pkind $u [expr {$pdb + $pw / 2.0 - 0.18}]
    foreach side {-1 1} {
        frect m1 [expr {$u + $side * 1.0}] $vn0 [expr {$u + $side * 0.105}] [expr {$vn0 + 0.3}]
        frect m1 [expr {$u + $side * 1.0}] $vn0 [expr {$u + $side * 0.7}] $ptop
        frect m1 [expr {$u + $side * 1.0}] [expr {$ptop - 0.3}] [expr {$u + $side * $pinner}] $ptop
    }
    gate_pads $u $nt
}

# The gates are joined on li, so the lone metal1 pads of their contacts are widened to
# the minimum area.
proc kakvec::res::gate_pads {u nt} {
    frect li [expr {$u - 0.165}] [expr {$nt + 0.19}] [expr {$u + 0.165}] [expr {$nt + 0.36}]
    frect li [expr {$u - 0.175}] [expr {$nt + 0.75}] [expr {$u + 0.175}] [expr {$nt + 0.92}]
    frect m1 [expr {$u - 0.2}] [expr {$nt + 0.16}] [expr {$u + 0.2}] [expr {$nt + 0.39}]
    frect m1 [expr {$u - 0.2}] [expr {$nt + 0.72}] [expr {$u + 0.2}] [expr {$nt + 0.95}]
}

# Supply rails with their taps, from u1 to u2, and the n-well over the pfets
proc kakvec::res::cell_rails {u1 u2 vssa vdda nwell} {
    foreach {layer contact v well} [list psd psc $vssa {} nsd nsc $vdda nwell] {
        if {$well ne ""} {
            frect nwell $u1 $nwell $u2 [expr {$vdda + 0.8}]
        }
        frect $layer [expr {$u1 + 0.2}] $v [expr {$u2 - 0.2}] [expr {$v + 0.5}]
        frect $contact [expr {$u1 + 0.33}] [expr {$v + 0.165}] [expr {$u2 - 0.33}] [expr {$v + 0.335}]
        frect li $u1 [expr {$v + 0.1}] $u2 [expr {$v + 0.4}]
        frect mcon [expr {$u1 + 0.33}] [expr {$v + 0.165}] [expr {$u2 - 0.33}] [expr {$v + 0.335}]
        frect m1 $u1 $v $u2 [expr {$v + 0.5}]
    }
}

# Select inverter at u, gate channel at nt, output on the jog at u + 0.8
proc kakvec::res::inverter {u nt vdda} {
    fdevice ninv $u [expr {$nt - 0.095}]
    fdevice pinv $u [expr {$nt + 1.475}]
    frect m1 [expr {$u - 0.335}] 0.5 [expr {$u - 0.105}] [expr {$nt - 0.4}]
    frect m1 [expr {$u - 0.335}] [expr {$nt + 2.0}] [expr {$u - 0.105}] $vdda
    frect m1 [expr {$u + 0.105}] [expr {$nt - 0.5}] [expr {$u + 0.95}] [expr {$nt - 0.2}]
    frect m1 [expr {$u + 0.65}] [expr {$nt - 0.5}] [expr {$u + 0.95}] [expr {$nt + 1.5}]
    frect m1 [expr {$u + 0.105}] [expr {$nt + 1.2}] [expr {$u + 0.95}] [expr {$nt + 1.5}]
    frect li [expr {$u - 0.165}] [expr {$nt + 0.19}] [expr {$u + 0.165}] [expr {$nt + 0.92}]
    gate_pads $u $nt
}

# Tap cell with its select inverter at u = -1.5 and pass gate at u = 1.5
proc kakvec::res::tap_cell {} {
    cell_rails -3.33 3.33 0 5.45 2.6
    inverter -1.5 2.0 5.45
    pass_gate 1.5 2.0 npass 1 ppass 2 0.205

    # select in, through a via stack for the select line
    frect li -2.5 2.19 1.5 2.36
    fcontact -2.35 2.275
    fvia via1 -2.35 2.275
    fvia via2 -2.35 2.275

    # inverted select to the pfet gate
    frect li -0.85 2.75 1.675 2.92
    fcontact -0.7 2.835

    # node down to the head, out up to the bus
    fvia via1 0.65 1.25
    frect m2 0.45 -2.1 0.85 1.25
    fvia via1 0.65 -2.1
    fvia via1 2.35 4.85
    frect m2 2.15 4.85 2.55 6.8
}

# Gain group of one select inverter and the sense and force switches of both sides, all
# on one gate channel. Each force switch is drawn as two parallel halves to keep the
# block low. Bus heights are given in v.
proc kakvec::res::gain_group {vselect vsl vsr vxl vxr vforce vsense} {
    set nt 6.0
    cell_rails -1.6 15.4 0 17.5 6.6
    inverter 0 $nt 17.5
    pass_gate 2.6 $nt npass 1 ppass 2 0.205
    pass_gate 4.9 $nt nforce 5 pforce 10 0.205
    pass_gate 6.9 $nt nforce 5 pforce 10 0.205
    pass_gate 9.5 $nt nforce 5 pforce 10 0.205
    pass_gate 11.5 $nt nforce 5 pforce 10 0.205
    pass_gate 13.8 $nt npass 1 ppass 2 0.205

    # gate lines
    frect li -1.0 [expr {$nt + 0.19}] 13.965 [expr {$nt + 0.36}]
    frect li 0.65 [expr {$nt + 0.75}] 13.975 [expr {$nt + 0.92}]
    fcontact 0.8 [expr {$nt + 0.835}]
    fcontact -0.85 [expr {$nt + 0.275}]
    frect m1 -1.0 [expr {$nt + 0.275}] -0.7 $vselect
    fvia via1 -0.85 $vselect
    fvia via2 -0.85 $vselect

    # sense outputs and sense taps
    foreach {u v} [list 1.75 $vsl 14.65 $vsr 3.45 $vsense 12.95 $vsense] {
        frect m1 [expr {$u - 0.15}] 8.0 [expr {$u + 0.15}] [expr {$v + 0.25}]
        fvia via1 $u $v
        fvia via2 $u $v
    }

    # force inputs
    foreach {u v} [list 5.9 $vxl 10.5 $vxr] {
        fvia via1 $u $v
        fvia via2 $u $v
    }

    # force taps, linking the two halves
    foreach {u1 u2} {4.05 7.75 8.65 12.35} {
        fvia via1 $u1 $vforce
        fvia via1 $u2 $vforce
        frect m2 $u1 [expr {$vforce - 0.2}] $u2 [expr {$vforce + 0.2}]
    }
}

# PART

proc kakvec::res::device {kind dev params} {
    variable devices
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev scratch {*}$params
    dict set devices $kind [instance list celldef scratch]
    select cell scratch
    delete
}

proc kakvec::res::draw {} {
    variable pitch
    variable columns
    variable left
    variable right
    variable height
    variable rowy
    variable devices {}
    variable lanebusy {}
    variable pins {}
    set supply {}

    load kakvec_core_res
    select top cell
    select area
    delete

    # DEVICES
    device unit res_high_po_2p85 {l 2.8 nx 1 guard 0}
    foreach {dir n p} {1 {topc 1 botc 0} {topc 0 botc 1} -1 {topc 0 botc 1} {topc 1 botc 0}} {
        device ninv$dir nfet_01v8 [concat {w 0.5 l 0.15 guard 0} $n]
        device pinv$dir pfet_01v8 [concat {w 1 l 0.15 guard 0} $p]
        device npass$dir nfet_01v8_lvt [concat {w 1 l 0.15 guard 0} $n]
        device ppass$dir pfet_01v8_lvt [concat {w 2 l 0.35 guard 0} $p]
    }
    device nforce1 nfet_01v8_lvt {w 5 l 0.15 guard 0 topc 1 botc 0}
    device pforce1 pfet_01v8_lvt {w 10 l 0.35 guard 0 topc 0 botc 1}
    set unit [dict get $devices unit]

    set right [expr {$left + $columns * $pitch}]
    set width [expr {$right + 11.5}]
    set height 147.0
    set rowy {}
    foreach {row y} {la 32 ra 40 rb 48 lb 56 lc 64 rc 72 rd 80 ld 88 rt 104.5 lt 128.5} {
        dict set rowy $row $y
    }

    # ARRAY ROWS
    # The l and r rows of R1 and R2 alternate ABBA so that each string and its twin share a
    # centroid. Each tap string puts its first 18 units in its own tap row (lt or rt) and the
    # other 17 in the other row, in the columns of its twin, so the tap strings share a
    # centroid too. The section of each side sits in the other row as well.
    dict for {row y} $rowy {
        for {set col 0} {$col < $columns} {incr col} {
            place_unit $unit [column_x $col] $y
        }
    }

    # dummy columns and substrate ties
    set ylo [expr {32 - 3.42}]
    set yhi [expr {128.5 + 3.42}]
    foreach col [list 0 [expr {$columns - 1}]] dir {-1 1} {
        set x [column_x $col]
        set xt [expr {$x + $dir * 2.6}]
        paint_rect m1 [expr {$x - 0.7}] 27.0 [expr {$x + 0.7}] 133.5
        paint_rect psd [expr {$xt - 0.4}] $ylo [expr {$xt + 0.4}] $yhi
        paint_rect psc [expr {$xt - 0.2}] [expr {$ylo + 0.2}] [expr {$xt + 0.2}] [expr {$yhi - 0.2}]
        paint_rect li [expr {$xt - 0.25}] [expr {$ylo + 0.1}] [expr {$xt + 0.25}] [expr {$yhi - 0.1}]
        paint_rect mcon [expr {$xt - 0.15}] [expr {$ylo + 0.3}] [expr {$xt + 0.15}] [expr {$yhi - 0.3}]
        paint_rect m1 [expr {$xt - 0.25}] 27.0 [expr {$xt + 0.25}] 133.5
        foreach y {27.5 93.0 133.0} {
            paint_rect m1 [expr {min($x, $xt)}] [expr {$y - 0.5}] [expr {max($x, $xt)}] [expr {$y + 0.5}]
        }
        stack $x 27.5 m1 m4
        stack $x 133.0 m1 m4
    }

    # STRINGS
    foreach s {l r} {
        set r1 {}
        for {set k 0} {$k < 120} {incr k} {
            if {$k < 57} {
                lappend r1 [list ${s}a [expr {1 + $k}]]
            } elseif {$k < 114} {
                lappend r1 [list ${s}b [expr {114 - $k}]]
            } else {
                lappend r1 [list ${s}c [expr {$k - 113}]]
            }
        }
        set other [expr {$s eq "l" ? "rt" : "lt"}]
        set r2 {}
        for {set j 0} {$j < 165} {incr j} {
            if {$j < 51} {
                lappend r2 [list ${s}c [expr {7 + $j}]]
            } elseif {$j < 108} {
                lappend r2 [list ${s}d [expr {108 - $j}]]
            } elseif {$j < 133} {
                lappend r2 [list ${s}t [expr {$j - 107}]]
            } else {
                lappend r2 [list $other [expr {$j - 107}]]
            }
        }
        set cm_head($s) [list ${s}c 7 -1]
        set r1mid_head($s) [list ${s}a 1 -1]
        set zhead($s) [list $other 42 -1]
        set jumps($s) [concat [strap_string $r1 0] [strap_string [lrange $r2 0 132] 0] \
            [strap_string [lrange $r2 133 end] 1]]

        # til from the section end in the other row back to the tap string start runs on
        # metal4 over the row bodies, clear of the tap cells' metal2 stubs on the heads
        set xturn [expr {[column_x 57] + ($s eq "l" ? -1.0 : 1.0)}]
        set yend [expr {[dict get $rowy $other] + 2.4}]
        set yrow [dict get $rowy ${s}t]
        stack $xturn $yend m1 m4
        stack [column_x 7] [expr {$yrow + 2.4}] m1 m4
        paint_rect m4 [expr {$xturn - 0.5}] $yend [expr {$xturn + 0.5}] $yrow
        paint_rect m4 [column_x 7] [expr {$yrow - 0.5}] $xturn [expr {$yrow + 0.5}]
        paint_rect m4 [expr {[column_x 7] - 0.5}] $yrow [expr {[column_x 7] + 0.5}] \
            [expr {$yrow + 2.4}]
    }

    # Both tap strings change rows after unit 17, from the top head of column 25 to the top
    # head of column 26 in the other row. The two links cross, so l jogs on metal4 and r on
    # metal2 between the tap cell rows.
    set xmid [column_x 25.5]
    set yupper [expr {[dict get $rowy lt] + 1.75}]
    set ylower [expr {[dict get $rowy rt] + 1.75}]
    set yjog [expr {([dict get $rowy lt] + [dict get $rowy rt]) / 2.0}]
    foreach {upper lower kind} {-1.5 0.5 via3 1.5 -0.5 via2} {
        set xu [expr {$xmid + $upper}]
        set xl [expr {$xmid + $lower}]
        foreach {x y} [list $xu $yupper $xl $ylower] {
            via via1 $x $y
            via via2 $x $y
            paint_rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yjog
            via $kind $x $yjog
        }
        paint_rect [expr {$kind eq "via3" ? "m4" : "m2"}] $xu [expr {$yjog - 0.25}] \
            $xl [expr {$yjog + 0.25}]
    }

    # MARGIN TRACKS
    margin_net r1mid left 0 [list $r1mid_head(l) $r1mid_head(r)] top
    margin_net cm left 1 [list $cm_head(l) $cm_head(r)] top
    set index(left) 2
    set index(right) 0
    foreach s {l r} {
        foreach jump $jumps($s) {
            set margin [expr {[lindex $jump 0 1] < 30 ? "left" : "right"}]
            margin_net jump $margin $index($margin) $jump
            incr index($margin)
        }
    }
    margin_net zl right $index(right) [list $zhead(l)] bottom
    margin_net zr right [expr {$index(right) + 1}] [list $zhead(r)] bottom

    # FORCE AND SENSE SWITCHES
    set yblock 5.5
    foreach {gain xg} {40 17.0 20 34.0 12 51.0 1 68.0} order {0 1 2 3} {
        frame $xg 1 $yblock 1
        gain_group [expr {12.5 - $order}] 14.5 13.5 3.5 2.5 16.0 17.0
        set groupx($gain) $xg
    }
    frame 0 1 $yblock 1
    foreach v {0.25 17.75} {
        frect m1 82.0 [expr {$v - 0.25}] 84.3 [expr {$v + 0.25}]
        stack 84.0 [fy $v] m1 m4
        frect m4 0 [expr {$v - 0.25}] 84.0 [expr {$v + 0.25}]
        lappend supply [fy $v] [expr {$v < 1 ? "vssa" : "vdda"}]
    }

    # Force and sense reach each tap on their own lines, so the force current drops
    # nothing on the sense path.
    foreach {gain force sense} {
        40 {la 3 1 6.0} {la 4 1 3.45} 40 {ra 3 1 10.5} {ra 4 1 12.95}
        20 {la 6 -1 6.0} {la 7 -1 3.45} 20 {ra 6 -1 10.5} {ra 7 -1 12.95}
        12 {la 10 -1 6.0} {la 11 -1 3.45} 12 {ra 10 -1 10.5} {ra 11 -1 12.95}
        1 {lc 6 -1 6.0} {lc 6 -1 3.45} 1 {rc 6 -1 10.5} {rc 6 -1 12.95}
    } {
        foreach tap [list $force $sense] v {16.0 17.0} {
            lassign $tap row col side u
            set x [expr {$groupx($gain) + $u}]
            set y [lane [list $row $col $side] $x]
            via via2 $x $y
            via via2 $x [fy $v]
            paint_rect m3 [expr {$x - 0.2}] [fy $v] [expr {$x + 0.2}] $y
        }
    }

    # force buses to the bottom pins
    foreach {net x v xend} {xl 13.0 3.5 74.2 xr 14.6 2.5 78.8} {
        frect m3 $x [expr {$v - 0.3}] $xend [expr {$v + 0.3}]
        via via2 $x [fy $v]
        pin $net $x [fy $v] 0
    }

    # sense buses and gain selects up the left margin
    # Lower buses take outer tracks so that no turn crosses another track.
    foreach {net track v xend} [list sl 6 14.5 69.75 sr 7 13.5 82.65 \
            gsel40 8 12.5 [expr {$groupx(40) - 0.85}] gsel20 9 11.5 [expr {$groupx(20) - 0.85}] \
            gsel12 10 10.5 [expr {$groupx(12) - 0.85}] gsel1 11 9.5 [expr {$groupx(1) - 0.85}]] {
        set x [expr {$left - 1.2 - $track * 1.2}]
        frect m3 [expr {$x - 0.2}] [expr {$v - 0.2}] $xend [expr {$v + 0.2}]
        paint_rect m3 [expr {$x - 0.2}] [fy $v] [expr {$x + 0.2}] [expr {$height - 2.0}]
        via via2 $x [expr {$height - 2.0}]
        pin $net $x [expr {$height - 2.0}] $height
    }

    # TAP CELLS
    # Even codes sit over the top heads, odd codes under the bottom heads and mirrored. A row
    # serves its own string up to code 13 and the other string from code 14, so each output
    # bus is cut there. The left parts reach outp and outn on tracks left of the cells.
    foreach s {l r} xleft {52.8 54.0} xright {173.0 174.5} yjoin {140.5 141.5} {
        set yrow [dict get $rowy ${s}t]
        foreach dir {1 -1} {
            set ybase [expr {$yrow + $dir * 4.5}]
            for {set code [expr {$dir > 0 ? 0 : 1}]} {$code < 32} {incr code 2} {
                set xc [column_x [expr {11.5 + $code + ($dir > 0 ? 0 : 1)}]]
                frame $xc $dir $ybase $dir
                tap_cell
                set select($code) [list [fx -2.35] [fy 2.275]]
            }
            frame 0 1 $ybase $dir
            set xstart [column_x [expr {$dir > 0 ? 11.5 : 13.5}]]
            frect m2 $xleft 6.6 [expr {$xmid - 2.0}] 7.0
            frect m2 [expr {$xmid + 2.0}] 6.6 $xright 7.0
            fvia via2 $xleft 6.8
            fvia via2 $xright 6.8
            foreach v {0.25 5.7} {
                frect m1 55.0 [expr {$v - 0.25}] [expr {$xstart - 3.0}] [expr {$v + 0.25}]
                stack 55.5 [fy $v] m1 m4
                lappend supply [fy $v] [expr {$v < 1 ? "vssa" : "vdda"}]
                frect m4 0 [expr {$v - 0.25}] 55.5 [expr {$v + 0.25}]
            }
        }
        paint_rect m3 [expr {$xleft - 0.3}] [expr {$yrow - 11.3}] \
            [expr {$xleft + 0.3}] $yjoin    ;# covers the via pads, no notch between them
        paint_rect m3 [expr {$xright - 0.2}] [expr {$yrow - 11.3}] \
            [expr {$xright + 0.2}] [expr {$height - 2.0}]
    }

    # output joins over the upper cells
    foreach {net xleft xright y} {outp 52.8 174.5 140.5 outn 54.0 173.0 141.5} {
        via via3 $xleft $y
        via via3 $xright $y
        paint_rect m4 $xleft [expr {$y - 0.25}] $xright [expr {$y + 0.25}]
        via via2 $xright [expr {$height - 2.0}]
        pin $net $xright [expr {$height - 2.0}] $height
    }

    # select lines from each lower cell up through its upper twin to the pin
    for {set code 0} {$code < 32} {incr code} {
        lassign $select($code) x y
        paint_rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$height - 2.0}]
        via via2 $x [expr {$height - 2.0}]
        pin tsel$code $x [expr {$height - 2.0}] $height
    }

    # DEGENERATION
    draw_degeneration $unit [expr {[column_x 57] - 31 * $pitch}] 10.5

    # POWER
    foreach {net ylo} {vssa 1.8 vdda 3.4} {
        paint_rect m4 0 $ylo $width [expr {$ylo + 1.2}]
        paint_rect m4 0 [expr {$height - $ylo - 1.2}] $width [expr {$height - $ylo}]
    }
    paint_rect m4 0 27.0 $width 28.0
    paint_rect m4 0 132.5 $width 133.5
    paint_rect m4 0 10.0 $width 11.0
    paint_rect m4 0 17.8 $width 18.6
    foreach {net x} [list vssa 0.5 vdda 1.9 vssa [expr {$width - 0.5}] vdda [expr {$width - 1.9}]] {
        paint_rect m3 [expr {$x - 0.5}] 1.8 [expr {$x + 0.5}] [expr {$height - 1.8}]
        if {$net eq "vssa"} {
            set ys [list 2.4 10.5 27.5 133.0 [expr {$height - 2.4}]]
        } else {
            set ys [list 4.0 18.2 [expr {$height - 4.0}]]
        }
        foreach y $ys {via via3 $x $y}
    }
    foreach {y net} $supply {
        via via3 [expr {$net eq "vssa" ? 0.5 : 1.9}] $y
    }
    foreach {net x y} {vssa 30.0 2.4 vdda 32.0 4.0 vssa 108.9 2.4 vdda 110.9 4.0 vssa 208.3 2.4 vdda 210.3 4.0} {
        stack $x $y m2 m4
        pin $net $x $y 0
    }
    foreach {net x y} {vssa 30.0 2.4 vdda 32.0 4.0 vssa 60.4 2.4 vdda 62.4 4.0 vssa 208.3 2.4 vdda 210.3 4.0} {
        stack $x [expr {$height - $y}] m2 m4
        pin $net $x [expr {$height - $y}] $height
    }

    return $pins
}

# Helpers live in their own namespace so the other parts' files cannot redefine them.
proc kakvec::draw_res {} {
    return [res::draw]
}
