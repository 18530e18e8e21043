# Switching quad in two common-centroid rows of half devices

# Sources go to Metal2 tracks below and above the rows, gates to two tracks
# between them, and drains to Metal4 tracks over the rows.

# name row column drain gate source, for the left half and its mirror
set quad(units) {
    quad_m3a 1 1 ip gqp cp   quad_m5a 1 2 ip gqn cn
    quad_m6b 2 1 in gqp cn   quad_m4b 2 2 in gqn cp
}
set quad(mirror) {
    quad_m6a 1 1 in gqp cn   quad_m4a 1 2 in gqn cp
    quad_m3b 2 1 ip gqp cp   quad_m5b 2 2 ip gqn cn
}

proc quad_place {} {
    global quad bleed side
    set side 1
    set unit [lindex $quad(units) 0]
    set width [finger $unit]
    set y $bleed(top)

    # channel C: row 2 sources
    set quad(track,C,cn) [expr {$y + 0.6}]
    set quad(track,C,cp) [expr {$y + 1.4}]
    set quad(row2) [expr {$y + 1.9 + 0.64 + $width}]
    # channel B: gates
    set quad(track,gqn) [expr {$quad(row2) + 1.1}]
    set quad(track,gqp) [expr {$quad(row2) + 1.9}]
    # Metal4 straps, 1.14 wide, over the gate tracks: each keeps at least
    # 0.25 from the other's strap and gate pads, since Metal4 needs 0.24
    # beside a line wider than 0.39 over a run of more than 1.0
    set quad(strap,gqn) [expr {$quad(track,gqn) - 0.23}]
    set quad(strap,gqp) [expr {$quad(track,gqp) + 0.37}]
    set quad(row1) [expr {$quad(row2) + 2.9}]
    # channel A: row 1 sources on the outer tracks, the split pairs' sources
    # between them, so that each IF track lies beside one collector track
    set top [expr {$quad(row1) + $width + 0.64}]
    set quad(track,A,cp) [expr {$top + 0.5}]
    set quad(track,ip) [expr {$top + 1.3}]
    set quad(track,in) [expr {$top + 2.1}]
    set quad(track,A,cn) [expr {$top + 2.9}]
    set quad(top) [expr {$top + 3.4}]

    # drains: one track over row 1 (each half its own net), two over row 2
    set quad(drain,1) [expr {$quad(row1) + $width / 2.0}]
    set quad(drain,2,in) [expr {$quad(row2) - $width + 1.0}]
    set quad(drain,2,ip) [expr {$quad(row2) - 1.0}]

    set quad(column,1) -4.5
    set quad(column,2) -1.5
    set bleed(cp_top) [expr {max($quad(track,A,cp), $quad(track,A,cn)) + 0.2}]
    set quad(gate_x) [expr {$bleed(cp_x) - 2.4}]
    set quad(column_x) [expr {$bleed(cp_x) - 0.3}]
    set quad(if_x) [expr {$bleed(cp_x) - 4.6}]

    # substrate tie on the axis in row 1, within the latch-up distance of the
    # quad and the split pairs
    dict set ::device ptap_quad [dict get $::device ptap]
    put ptap_quad -0.53 [expr {$quad(drain,1) - 0.53}]

    foreach side {1 -1} list [list $quad(units) $quad(mirror)] {
        foreach {name row column drain gate source} $list {
            set x [expr {$quad(column,$column) - [active_width $name] / 2.0}]
            if {$row == 1} {
                place $name $x $quad(row1)
            } else {
                place $name $x $quad(row2) v
            }
        }
    }
    set side 1
}

proc quad_wire {} {
    global quad bleed side
    set span [expr {-$bleed(cp_x) + 1.3}]

    # source and gate tracks, full width so that both nets see the same length
    set side 1
    foreach key {C,cn C,cp A,cp A,cn} {
        hwire m2 $quad(track,$key) -$span $span 0.4
    }
    set edge [expr {-$quad(if_x) + 0.5}]
    foreach key {ip in} {
        hwire m2 $quad(track,$key) -$edge $edge 0.4
    }
    set gates [expr {-$quad(gate_x) + 0.4}]
    foreach key {gqn gqp} {
        hwire m2 $quad(track,$key) -$gates $gates 0.4
    }

    # Metal4 straps over the gate tracks, each reaching over the collector
    # trunk on its feed side, where the coupler's Metal5 comes down
    foreach side {1 -1} key {gqp gqn} {
        set y $quad(strap,$key)
        rect m4 [expr {$quad(column_x) - 0.9}] [expr {$y - 0.57}] $gates [expr {$y + 0.57}]
    }
    set side 1

    foreach side {1 -1} list [list $quad(units) $quad(mirror)] {
        foreach {name row column drain gate source} $list {
            set straps [mos $name]
            set x [expr {$quad(column,$column)}]

            # Source to its track in channel A (row 1) or C (row 2). The strip
            # keeps to the inner half of the column, clear of the split pair's
            # source strip beside it.
            set channel [expr {$row == 1 ? "A" : "C"}]
            set bar [dict get $straps source]
            set y $quad(track,$channel,$source)
            lassign [cuts [expr {$x + 0.36}] $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] [expr {min($y, [y1 $bar])}] [expr {$right + 0.1}] [expr {max($y, [y2 $bar])}]
            via $left $low $right $high 1 2 $source.quad

            # gate to its track between the rows
            set bar [dict get $straps gate]
            set y $quad(track,$gate)
            lassign [cuts $x $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] [expr {min($y, [y1 $bar])}] [expr {$right + 0.1}] [expr {max($y, [y2 $bar])}]
            via $left $low $right $high 1 2 $gate.gate
            via $left $low $right $high 2 4 $gate.strap

            # drain up to the Metal4 tracks over the rows, as many cuts as the
            # drain bar's width takes
            set bar [dict get $straps drain]
            if {$row == 1} {
                via {*}[cuts $x [cy $bar] 1 3] 2 4 $drain.row1
            } else {
                set y $quad(drain,2,$drain)
                via {*}[cuts $x [cy $bar] 1 3] 2 3 $drain.row2
                vwire m3 $x [cy $bar] $y 0.6
                via {*}[cuts $x $y 3 2] 3 4 $drain.track2
            }
        }

        # collector trunk into both source tracks of its side
        set net [expr {$side > 0 ? "cp" : "cn"}]
        foreach channel {A C} {
            set y $quad(track,$channel,$net)
            via [expr {$bleed(cp_x) - 1.3}] [expr {$y - 0.1}] [expr {$bleed(cp_x) + 1.3}] [expr {$y + 0.1}] 2 3 $net.trunk
        }
    }

    # drain tracks: row 1 splits at the axis, row 2 crosses it
    set side 1
    set edge [expr {-$quad(if_x) + 0.5}]
    foreach side {1 -1} {
        hwire m4 $quad(drain,1) -$edge -0.4 0.8
    }
    set side 1
    set inner [expr {$quad(column,1) - 0.5}]
    hwire m4 $quad(drain,2,in) $inner $edge 0.8
    hwire m4 $quad(drain,2,ip) -$edge [expr {-$inner}] 0.8

    # the tie's vss runs down the axis on Metal3 to the Re return of D1
    set tie [shape ptap_quad m1 0]
    viapoint 0 [cy $tie] 1 3
    set return [shape gm_re m1 0]
    vwire m3 0 [cy $return] [cy $tie] 0.4
    hwire m3 [cy $return] 0 [cx $return] 0.4

    # IF trunks on Metal5 beside the quad, ip on the left and in on the
    # right. The Metal2 track takes one row of Via2, the rest are 3 x 3.
    foreach side {1 -1} net {ip in} {
        set x $quad(if_x)
        set low $quad(drain,2,$net)
        set y $quad(track,$net)
        via {*}[cuts $x $y 3 1] 2 3 $net.trunk_track
        via {*}[cuts $x $y 3 3] 3 5 $net.trunk_stack
        foreach y [list $quad(drain,1) $low] {
            via {*}[cuts $x $y 3 3] 4 5 $net.trunk_drain
        }
        vwire m5 $x [expr {$low - 0.62}] [expr {$quad(track,$net) + 0.62}] 1.24
    }
    set side 1
}
