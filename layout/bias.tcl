# Bias resistors in columns outside the blocks, the vbv and vbs followers with
# their decoupling in the bottom corners, and vlo, vbv and vbs along the bottom

# name, node at the top end (with its y and x), net at the bottom end. A
# trunk has no resistor and carries its net up to the bank pull-ups.
proc bias_columns {side} {
    global tank ifbuf
    set s [expr {$side > 0 ? "p" : "n"}]
    set ends [list \
        ifbuf_rb$s  $ifbuf(gb,$side)   vlo \
        quad_rq$s   $tank(gq,$side)    vlo \
        trunk       $tank(vbs,$side)   vbs \
        trunk       $tank(vlo,$side)   vlo \
        vco_rv$s    $tank(gv,$side)    vbv]
    if {$side > 0} {
        lappend ends vco_rpd {} vbv
    } else {
        lappend ends vco_rps {} vbs
    }
    return $ends
}

# follower, pull-down and decoupling capacitor of each corner
set bias(corners) {
    1  vco_mb  vco_cd vbv
    -1 vco_mbs vco_cs vbs
}

proc bias_place {} {
    global bias core side
    lassign [extent] half
    set core(vdd_x) [expr {-$half - 1.2}]
    set bias(line,vlo) 3.1
    set bias(line,vbv) 4.1
    set bias(line,vbs) 5.1
    foreach side {1 -1} {
        set column 0
        foreach {name node net} [bias_columns $side] {
            set x [expr {-$half - 2.8 - 2.2 * $column}]
            set bias(x,$side,$column) $x
            incr column
            if {$name eq "trunk"} {
                continue
            }
            lassign [dict get $::device $name bbox] u1 v1 u2 v2
            set top [lindex [dict get $::device $name m1] 1]
            if {$node eq ""} {
                # pull-downs stand on the bottom lines
                set y [expr {$core(bottom) + 0.6 - $v1}]
            } else {
                set y [expr {[lindex $node 1] - ([lindex $top 1] + [lindex $top 3]) / 2.0}]
            }
            place $name [expr {$x - ($u1 + $u2) / 2.0}] $y
        }
    }
    set bias(outer) [expr {-$half - 2.8 - 2.2 * ($column - 1)}]

    # Followers beside the emitter return of the mirror npn, capacitors
    # outside them. The capacitors reach over the columns, which carry
    # nothing above Metal4 there.
    set side 1
    set inner [expr {[x1 [bbox gm_cin1]] - 2.5}]
    foreach {side follower cap net} $bias(corners) {
        lassign [size $follower] width
        place $follower [expr {$inner - $width}] [expr {$core(bottom) + 0.8}]
        lassign [size $cap] width
        put $cap [expr {$inner - 4.7 - $width}] [expr {$core(bottom) + 1.2}]
    }
    set side 1
}

proc bias_wire {} {
    global bias core side
    set side 1
    set right [expr {-$bias(outer) + 0.4}]
    foreach net {vlo vbv vbs} {
        set left [expr {$net eq "vlo" ? -$core(half) + 0.3 : $bias(outer) - 0.4}]
        hwire m4 $bias(line,$net) $left $right 0.6
    }

    foreach side {1 -1} {
        set column 0
        foreach {name node net} [bias_columns $side] {
            set x $bias(x,$side,$column)
            incr column

            # Trunk: bottom line up to its line over the bank, all on Metal3
            # there because Metal4 would couple more to the tank bus.
            if {$name eq "trunk"} {
                lassign $node node_x node_y
                vwire m3 $x $bias(line,$net) $node_y 0.4
                viapoint $x $bias(line,$net) 3 4
                hwire m3 $node_y [expr {$x - 0.2}] $node_x 0.4
                continue
            }
            set lower [shape $name m1 0]
            set upper [shape $name m1 1]

            # top end to its node, or a pull-down's to the ring
            if {$node ne ""} {
                # the quad gate line runs on Metal5, away from the control lines
                set level [expr {[string match quad_rq* $name] ? 5 : 4}]
                lassign $node node_x node_y
                viapoint $x [cy $upper] 1 3
                if {abs([cy $upper] - $node_y) > 0.01} {
                    vwire m3 $x $node_y [cy $upper] 0.4
                }
                viapoint $x $node_y 3 $level
                hwire [metal $level] $node_y $x $node_x 0.6
            } else {
                hwire m1 [cy $upper] [expr {-$core(half)}] [expr {$x + 0.2}] 0.4
            }

            # bottom end down to its line
            set y $bias(line,$net)
            if {[y1 $lower] < $bias(line,vbs) + 2.0} {
                rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [cy $lower]
                viapoint $x $y 1 4
            } else {
                viapoint $x [cy $lower] 1 3
                vwire m3 $x $y [cy $lower] 0.4
                viapoint $x $y 3 4
            }
        }
    }

    foreach {side follower cap net} $bias(corners) {
        bias_corner $follower $cap $net
    }
    set side 1
}

# A follower from vlo and its capacitor, onto the bottom lines
proc bias_corner {follower cap net} {
    global bias core

    # gate and drain to vlo, source to its own line
    set straps [mos $follower]
    set gate [dict get $straps gate]
    set x [cx $gate]
    rect m1 [expr {$x - 0.2}] $bias(line,vlo) [expr {$x + 0.2}] [y2 $gate]
    viapoint $x $bias(line,vlo) 1 4
    set drain [dict get $straps drain]
    set x [expr {[x2 $drain] - 0.3}]
    vwire m2 $x $bias(line,vlo) [y2 $drain] 0.4
    viapoint $x $bias(line,vlo) 2 4
    set source [dict get $straps source]
    set x [expr {[x1 [bbox $follower]] - 0.5}]
    rect m1 [expr {$x - 0.2}] [y1 $source] [x2 $source] [y2 $source]
    rect m1 [expr {$x - 0.2}] $bias(line,$net) [expr {$x + 0.2}] [y2 $source]
    viapoint $x $bias(line,$net) 1 4

    # top plate down to its line on TopMetal1, bottom plate to the ring
    set plate [bbox $cap]
    set x [expr {[x2 $plate] - 2.0}]
    set y $bias(line,$net)
    rect m6 [expr {$x - 1.0}] [expr {$y - 0.82}] [expr {$x + 1.0}] [expr {[y1 $plate] + 3.0}]
    via [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 4 6
    set x [cx $plate]
    rect m5 [expr {$x - 1.0}] $core(ring_y) [expr {$x + 1.0}] [expr {[y1 $plate] + 1.0}]
    via [expr {$x - 0.3}] [expr {$core(ring_y) - 0.3}] [expr {$x + 0.3}] [expr {$core(ring_y) + 0.3}] 1 5
}
