# Tank capacitors along the top edge, bank switches, pull-ups and varactors under them

# Each tank node has a TopMetal1 bus over the switch row, which the top plates
# of its capacitors and the split pairs' drains reach.

proc tank_place {} {
    global tank pairs quad bleed side
    set side 1

    # above the split pairs and clear of the IF couplers beside them
    set tank(y0) [expr {$pairs(top) + 0.5}]
    foreach name {ifbuf_cbp ifbuf_cbn} {
        lassign [size $name] width height
        set tank(y0) [expr {max($tank(y0), $bleed(top) + 0.6 + $height + 0.8)}]
    }
    set tank(gq_y) [expr {$tank(y0) + 0.4}]
    set tank(line,b0) [expr {$tank(y0) + 1.5}]
    set tank(line,b1) [expr {$tank(y0) + 2.5}]
    set tank(line,vtune) [expr {$tank(y0) + 3.5}]
    set tank(switch_y) [expr {$tank(y0) + 4.8}]
    set tank(bus_lo) [expr {$tank(switch_y) + 0.5}]
    set tank(bus_y) [expr {$tank(bus_lo) + 2.0}]

    # Pull-up lines on Metal3 across the switch row, kept narrow and well
    # above the bus, because each fF on them near the bus is a fF on the tank.
    set tank(line,vbs) [expr {$tank(switch_y) + 4.5}]
    set tank(line,vlo) [expr {$tank(switch_y) + 5.4}]

    # capacitor row, above the vss line of the switches and the varactor's gate
    set tallest 0
    foreach name {vco_ms0p vco_ms1p} {
        set tallest [expr {max($tallest, [finger $name])}]
    }
    set tank(vss_y) [expr {$tank(switch_y) + $tallest + 1.2}]
    set tank(gv_y) [expr {max($tank(vss_y) + 0.9, $tank(switch_y) + [finger vco_mvp] + 1.35)}]
    set inset [expr {[lindex [dict get $::device vco_cf tm1] 0 1] - [lindex [dict get $::device vco_cf bbox] 1]}]
    set tank(caps) [expr {max($tank(gv_y) + 0.8, $tank(bus_y) + 1.7 - $inset)}]
    lassign [size vco_cf] width
    put vco_cf [expr {-$width / 2.0}] $tank(caps)
    foreach side {1 -1} names {{quad_cqp vco_cb0p vco_cb1p vco_cvp} {quad_cqn vco_cb0n vco_cb1n vco_cvn}} {
        set x [expr {-$width / 2.0 - 5.0}]
        foreach name $names {
            lassign [size $name] across
            put $name [expr {$x - $across}] $tank(caps)
            set x [expr {$x - $across - 3.0}]
        }

        # bank switches under their capacitors, the varactor under its coupler
        lassign $names cq cb0 cb1 cv
        regsub {^vco_cb} $cb0 vco_ms switch0
        regsub {^vco_cb} $cb1 vco_ms switch1
        regsub {^vco_c} $cv vco_m varactor
        set x [expr {[cx [bbox $cb0]] - [active_width $switch0] / 2.0}]
        place $switch0 $x $tank(switch_y)
        set x [expr {min([cx [bbox $cb1]] + [active_width $switch1] / 2.0, [x1 [bbox $switch0]] - 3.0)}]
        place $switch1 [expr {$x - [active_width $switch1]}] $tank(switch_y)
        set x [expr {min([cx [bbox $cv]] + [active_width $varactor] / 2.0, [x1 [bbox $switch1]] - 3.0)}]
        place $varactor [expr {$x - [active_width $varactor]}] [expr {$tank(switch_y) + [finger $varactor]}] v
        foreach name [list $switch0 $switch1 $varactor] tie {ptap_s0 ptap_s1 ptap_v} {
            set tie ${tie}[expr {$side > 0 ? "p" : "n"}]
            dict set ::device $tie [dict get $::device ptap]
            put $tie [expr {[x1 [bbox $name]] - 2.2}] [expr {$tank(switch_y) + 1.2}]
        }

        # bank pull-ups inside the inner switch, in one well with its vlo tie
        set s [expr {$side > 0 ? "p" : "n"}]
        set x [expr {[x2 [bbox $switch0]] + 1.3}]
        place vco_mu0$s $x $tank(switch_y)
        set x [expr {$x + [active_width vco_mu0$s] + 1.2}]
        place vco_mu1$s $x $tank(switch_y)
        dict set ::device ntap_mu$s [dict get $::device ntap]
        place ntap_mu$s [expr {$x + [active_width vco_mu1$s] + 1.0}] $tank(switch_y)
        set tie [shape ntap_mu$s m1 0]
        set tank(vbs,$side) [list [cx $tie] $tank(line,vbs)]
        set tank(vlo,$side) [list [cx $tie] $tank(line,vlo)]

        # nodes that the bias columns reach
        set tank(gq,$side) [list $quad(gate_x) $tank(gq_y)]
        set tank(gv,$side) [list [cx [dict get [straps $varactor -tie 1] gate]] $tank(gv_y)]
    }
    set side 1
}

proc tank_wire {} {
    global tank quad side core
    set side 1

    # control lines across the core, to pins on the left edge
    foreach net {b0 b1 vtune} {
        hwire m4 $tank(line,$net) [expr {-$core(half) + 0.3}] [expr {$core(half) - 2.6}] 0.6
    }

    foreach side {1 -1} names {{quad_cqp vco_cb0p vco_cb1p vco_cvp} {quad_cqn vco_cb0n vco_cb1n vco_cvn}} {
        lassign $names cq cb0 cb1 cv
        regsub {^vco_cb} $cb0 vco_ms switch0
        regsub {^vco_cb} $cb1 vco_ms switch1
        regsub {^vco_c} $cv vco_m varactor

        # tank bus and the top plates down to it
        set outer [shape $cv tm1]
        rect m6 [x1 $outer] $tank(bus_lo) -0.93 $tank(bus_y)
        foreach name $names {
            set plate [shape $name tm1]
            rect m6 [expr {[cx $plate] - 1.0}] $tank(bus_lo) [expr {[cx $plate] + 1.0}] [expr {[y1 $plate] + 1.0}]
        }
        set x [expr {([x2 [shape $cq tm1]] + [x1 [shape vco_cf tm1]]) / 2.0}]
        rect m6 [expr {$x - 1.0}] $tank(bus_lo) [expr {$x + 1.0}] $core(top)
        set tank(pin,$side) $x

        # Quad coupler down to the gate track between the quad rows. The
        # array sits 0.25 below the gate node to keep its Metal4 clear of b0.
        set x $quad(gate_x)
        set net [expr {$side > 0 ? "gqp" : "gqn"}]
        lassign [cuts $x [expr {$tank(gq_y) - 0.25}] 3 3] left low right high
        rect m5 [expr {$left - 0.1}] [expr {$low - 0.1}] [expr {$right + 0.1}] [y1 [bbox $cq]]
        via $left $low $right $high 3 5 $net.plate
        set track $quad(track,$net)
        vwire m3 $x $track $tank(gq_y) 0.6
        via {*}[cuts $x $track 3 1] 2 3 $net.track

        # bank switches: drain to the capacitor's plate, gate to its line,
        # source and substrate tie to the vss line
        foreach switch [list $switch0 $switch1] cap [list $cb0 $cb1] net {b0 b1} tie {ptap_s0 ptap_s1} {
            set straps [mos $switch -cuts 4]
            set sources($switch) [dict get $straps source]
            set drain [dict get $straps drain]
            set x [cx $drain]
            set y [cy $drain]
            set columns [expr {min(7, int(([x2 $drain] - [x1 $drain] - 0.2) / 0.41))}]
            lassign [cuts $x $y $columns 3] left low right high
            via $left $low $right $high 2 5 [regsub {^vco_ms} $switch d]
            set plate [bbox $cap]
            set half [expr {($right - $left) / 2.0 + 0.1}]
            set tab [expr {min(max($x, [x1 $plate] + $half), [x2 $plate] - $half)}]
            rect m5 [expr {$tab - $half}] [expr {$low - 0.1}] [expr {$tab + $half}] [y1 $plate]
            rect m5 [expr {min($x, $tab) - $half}] [expr {$low - 0.1}] [expr {max($x, $tab) + $half}] [expr {$high + 0.1}]

            set gate [dict get $straps gate]
            set y $tank(line,$net)
            rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [y2 $gate]
            viapoint $x $y 1 4

            set source [dict get $straps source]
            set x [expr {[x1 $source] + 0.3}]
            rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $tank(vss_y)
            viapoint $x $tank(vss_y) 1 2
            set tie [shape ${tie}[expr {$side > 0 ? "p" : "n"}] m1 0]
            viapoint [cx $tie] [cy $tie] 1 2
            vwire m2 [cx $tie] [cy $tie] $tank(vss_y) 0.4
        }

        # pull-ups: drains to the bank drains, gates to the bank lines,
        # sources to vbs and the well to vlo
        set s [expr {$side > 0 ? "p" : "n"}]
        set inner [dict get [straps $switch0 -cuts 4] drain]
        foreach index {0 1} net {b0 b1} {
            set straps [mos vco_mu$index$s]
            set drain [dict get $straps drain]
            if {$index == 0} {
                set x [expr {[x2 $inner] - 0.2}]
                rect m2 $x [expr {[cy $drain] - 0.2}] [x1 $drain] [expr {[cy $drain] + 0.2}]
                vwire m2 $x [expr {[cy $drain] - 0.2}] [cy $inner] 0.4
            } else {
                # under the other pull-up and the inner switch on Metal2,
                # as far below the tank bus as the row allows
                set outer [dict get [straps $switch1 -cuts 4] drain]
                set y $tank(switch_y)
                set x [expr {[x2 $outer] - 0.2}]
                vwire m2 [cx $drain] $y [cy $drain] 0.4
                hwire m2 $y $x [cx $drain] 0.4
                vwire m2 $x [expr {$y - 0.2}] [cy $outer] 0.4
            }
            set gate [dict get $straps gate]
            set x [cx $gate]
            rect m1 [expr {$x - 0.2}] $tank(line,$net) [expr {$x + 0.2}] [y2 $gate]
            viapoint $x $tank(line,$net) 1 4
            set source [dict get $straps source]
            set x [cx $source]
            rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $tank(line,vbs)
            viapoint $x $tank(line,vbs) 1 3
        }
        set tie [shape ntap_mu$s m1 0]
        rect m1 [expr {[cx $tie] - 0.2}] [y1 $tie] [expr {[cx $tie] + 0.2}] $tank(line,vlo)
        viapoint [cx $tie] $tank(line,vlo) 1 3
        set left [bbox vco_mu0$s]
        set right [bbox ntap_mu$s]
        rect nwell [x1 $left] [y1 $left] [x2 $right] [y2 $left]

        # Varactor: gate to its coupler's plate through one array along the
        # whole gate bar, so the bar is fed at both ends and between them.
        # Sources and drains go to vtune.
        set straps [mos $varactor -tie 1]
        set gate [dict get $straps gate]
        set x [cx $gate]
        set y $tank(gv_y)
        lassign [cuts $x $y 1 3] - low - high
        set left [expr {[x1 $gate] + 0.1}]
        set right [expr {[x2 $gate] - 0.1}]
        rect m1 [x1 $gate] [y1 $gate] [x2 $gate] $y
        via $left $low $right $high 1 5
        set net [expr {$side > 0 ? "gvp" : "gvn"}]
        foreach end [list $left [expr {$right - 1.43}]] {
            site $net.end $end $low [expr {$end + 1.43}] $high 1 5
        }
        rect m5 [x1 $gate] [expr {$low - 0.1}] [x2 $gate] [y1 [bbox $cv]]
        set tie [dict get $straps source]
        set y $tank(line,vtune)
        rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [y2 $tie]
        viapoint $x $y 1 4
        set tie [shape ptap_v[expr {$side > 0 ? "p" : "n"}] m1 0]
        viapoint [cx $tie] [cy $tie] 1 2
        vwire m2 [cx $tie] [cy $tie] $tank(vss_y) 0.4

        # vss line out to the ring
        hwire m2 $tank(vss_y) [expr {$core(ring_inner) - 0.8}] [x2 $sources($switch0)] 0.4
        via [expr {$core(ring_inner) - 0.8}] [expr {$tank(vss_y) - 0.1}] [expr {$core(ring_inner) - 0.4}] [expr {$tank(vss_y) + 0.1}] 1 2
    }
    set side 1

    # Cf: top plate to the tp bus, bottom plate up to the tn bus. The
    # TopVia1 array hangs below the bus, because its pad is taller than the
    # bus and must keep 1.64 from the plate above.
    set plate [shape vco_cf tm1]
    rect m6 -3.4 $tank(bus_lo) -1.4 [expr {[y1 $plate] + 1.0}]
    set middle [expr {$tank(bus_y) - 1.5}]
    rect m5 1.6 $middle 3.6 [y1 [bbox vco_cf]]
    via {*}[cuts 2.6 $middle 3 3 5] 5 6 tn.cf
}
