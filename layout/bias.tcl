# Bias resistors in columns outside the blocks, with vlo and vbv along the bottom

# name, node at the top end (with its y and x), net at the bottom end
proc bias_columns {side} {
    global tank ifbuf quad
    set s [expr {$side > 0 ? "p" : "n"}]
    set ends [list \
        ifbuf_rb$s  $ifbuf(gb,$side)   vlo \
        quad_rq$s   $tank(gq,$side)    vlo \
        vco_rv$s    $tank(gv,$side)    vbv \
        vco_rs0$s   $tank(drain,b0,$side) vbv \
        vco_rs1$s   $tank(drain,b1,$side) vbv]
    if {$side > 0} {
        lappend ends vco_rv1 {} vlo
    } else {
        lappend ends vco_rv2 {} vss
    }
    return $ends
}

proc bias_place {} {
    global bias core tank side
    lassign [extent] half
    set core(vdd_x) [expr {-$half - 1.2}]
    set bias(line,vlo) 3.1
    set bias(line,vbv) 4.1
    set bias(d0_y) [expr {$tank(switch_y) + 1.0}]
    foreach side {1 -1} {
        set column 0
        foreach {name node net} [bias_columns $side] {
            set x [expr {-$half - 2.8 - 2.2 * $column}]
            set bias(x,$name) $x
            lassign [dict get $::device $name bbox] u1 v1 u2 v2
            set top [lindex [dict get $::device $name m1] 1]
            if {$node eq "" || [string match vco_rs* $name]} {
                # long ones stand on the bottom lines
                set y [expr {$core(bottom) + 0.6 - $v1}]
            } else {
                set y [expr {[lindex $node 1] - ([lindex $top 1] + [lindex $top 3]) / 2.0}]
            }
            place $name [expr {$x - ($u1 + $u2) / 2.0}] $y
            incr column
        }
    }
    set side 1
}

proc bias_wire {} {
    global bias core tank side
    set side 1
    set right [expr {-$bias(x,vco_rv2) + 0.4}]
    foreach net {vlo vbv} {
        hwire m4 $bias(line,$net) [expr {$net eq "vlo" ? -$core(half) + 0.3 : $bias(x,vco_rv1) - 0.4}] $right 0.6
    }

    foreach side {1 -1} {
        foreach {name node net} [bias_columns $side] {
            set x $bias(x,$name)
            set lower [shape $name m1 0]
            set upper [shape $name m1 1]

            # top end to its node
            if {[string match vco_rs0* $name]} {
                lassign $node drain_x drain_y
                via [expr {$drain_x - 0.3}] [expr {$bias(d0_y) - 0.3}] [expr {$drain_x + 0.3}] [expr {$bias(d0_y) + 0.3}] 3 4
                vwire m3 $drain_x $bias(d0_y) $drain_y 0.6
                set node [list $drain_x $bias(d0_y)]
            }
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
                viapoint $x [cy $upper] 1 3
                vwire m3 $x $bias(line,vbv) [cy $upper] 0.4
                viapoint $x $bias(line,vbv) 3 4
            }

            # bottom end down to its line (or the ring)
            if {$net eq "vss"} {
                rect m1 [expr {$x - 0.2}] $core(ring_y) [expr {$x + 0.2}] [cy $lower]
            } elseif {[y1 $lower] < $bias(line,vbv) + 2.0} {
                set y $bias(line,$net)
                rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [cy $lower]
                viapoint $x $y 1 4
            } else {
                viapoint $x [cy $lower] 1 3
                vwire m3 $x $bias(line,$net) [cy $lower] 0.4
                viapoint $x $bias(line,$net) 3 4
            }
        }
    }
    set side 1
}
