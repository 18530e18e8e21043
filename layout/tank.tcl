# Tank capacitors along the top edge, bank switches under them, and the
# varactor pair back to back over Cf

# Each tank node has a TopMetal1 bus over the switch row, which the top plates
# of its capacitors and the split pairs' drains reach. Both differential
# loops that hang on the tank close inside the core: the bank switches'
# sources meet on a wide strap straight across the core, and the two
# varactors share one source-drain strap, so only DC flows in vtune.

# Capacitors from the axis outwards, one list a side. Bit 1 carries the
# larger current, so it goes inside, where the strap between its sides is
# shorter.
set tank(row,1) {vco_cvp vco_cb1p vco_cb0p quad_cqp}
set tank(row,-1) {vco_cvn vco_cb1n vco_cb0n quad_cqn}

# the bank row of a side: inner and outer capacitor, switch, pull-up and bit
proc bank {side} {
    global tank
    lassign $tank(row,$side) cv inner outer cq
    set s [expr {$side > 0 ? "p" : "n"}]
    set result {}
    foreach place {inner outer} cap [list $inner $outer] {
        regexp {^vco_cb(\d)} $cap -> bit
        dict set result $place [dict create cap $cap switch vco_ms$bit$s pullup vco_mu$bit$s \
            tie ptap_s$bit$s bit $bit]
    }
    return $result
}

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

    # source strap over the switches' source bars, the varactor gate bias
    # line above it, then the capacitor row
    set tallest 0
    foreach name {vco_ms0p vco_ms1p} {
        set tallest [expr {max($tallest, [finger $name])}]
    }
        set tank(strap_lo) [expr {$tank(line,vlo) + 0.5}]
    set tank(strap_hi) [expr {$tank(strap_lo) + 5.0}]
    set tank(line,vbv) [expr {$tank(strap_hi) + 0.7}]
    set tank(caps) [expr {$tank(strap_hi) + 1.4}]

    lassign [size vco_cf] width
    put vco_cf [expr {-$width / 2.0}] $tank(caps)
    foreach side {1 -1} {
        set x [expr {-$width / 2.0 - 5.0}]
        foreach name $tank(row,$side) {
            lassign [size $name] across
            put $name [expr {$x - $across}] $tank(caps)
            set x [expr {$x - $across - 3.0}]
        }

        # bank switches under their capacitors
        lassign $tank(row,$side) cv
        set bank [bank $side]
        dict with bank {}
        set switch [dict get $inner switch]
        set x [expr {[cx [bbox [dict get $inner cap]]] - [active_width $switch] / 2.0}]
        place $switch $x $tank(switch_y)
        set switch [dict get $outer switch]
        set x [expr {min([cx [bbox [dict get $outer cap]]] + [active_width $switch] / 2.0, \
            [x1 [bbox [dict get $inner switch]]] - 3.0)}]
        place $switch [expr {$x - [active_width $switch]}] $tank(switch_y)
        foreach row [list $inner $outer] {
            set tie [dict get $row tie]
            dict set ::device $tie [dict get $::device ptap]
            put $tie [expr {[x1 [bbox [dict get $row switch]]] - 2.2}] [expr {$tank(switch_y) + 1.2}]
        }
        # The inner switch is more than 20 wide, so a second tie, above its
        # source bar at the inner end and under the vss strap, keeps every
        # part of its N+ active within the 20 um latch-up distance of a tie.
        set s [expr {$side > 0 ? "p" : "n"}]
        set switch [dict get $inner switch]
        dict set ::device ptap_e$s [dict get $::device ptap]
        put ptap_e$s [expr {[x2 [bbox $switch]] - 2.0}] [expr {$tank(switch_y) + [finger $switch] + 1.6}]

        # bank pull-ups inside the inner switch, in one well with its vlo tie
        set x [expr {[x2 [bbox [dict get $inner switch]]] + 1.3}]
        set first [dict get $inner pullup]
        set second [dict get $outer pullup]
        place $first $x $tank(switch_y)
        set x [expr {$x + [active_width $first] + 1.2}]
        place $second $x $tank(switch_y)
        dict set ::device ntap_mu$s [dict get $::device ntap]
        place ntap_mu$s [expr {$x + [active_width $second] + 1.0}] $tank(switch_y)
        set tie [shape ntap_mu$s m1 0]
        set tank(vbs,$side) [list [cx $tie] $tank(line,vbs)]
        set tank(vlo,$side) [list [cx $tie] $tank(line,vlo)]

        # Varactor pair over Cf, gate bar on top. The source-drain bar sits
        # 1.5 above Cf so that the strap under it stays off Cf's plate, and
        # the gate bar stays below the top of the couplers' plates.
        regsub {^vco_c} $cv vco_m varactor
        set bar [expr {[y2 [bbox vco_cf]] + 1.5}]
        place $varactor [expr {-0.5 - [active_width $varactor]}] \
            [expr {$bar + [finger $varactor] + 0.24 + 0.8}] v
        set tie ptap_v$s
        dict set ::device $tie [dict get $::device ptap]
        put $tie [expr {[x1 [bbox $varactor]] - 1.8}] [expr {$bar + 2.5}]

        # nodes that the bias columns reach
        set tank(gq,$side) [list $quad(gate_x) $tank(gq_y)]
        set tank(gv,$side) [list [expr {[x1 [bbox $cv]] + 1.0}] $tank(line,vbv)]
    }
    set side 1
}

proc tank_wire {} {
    global tank quad side core
    set side 1

    # control lines from the pins on the left edge; vtune ends at the riser
    foreach net {b0 b1} {
        hwire m4 $tank(line,$net) [expr {-$core(half) + 0.3}] [expr {$core(half) - 2.6}] 0.6
    }
    hwire m4 $tank(line,vtune) [expr {-$core(half) + 0.3}] 0.3 0.6

    foreach side {1 -1} {
        lassign $tank(row,$side) cv - - cq
        set bank [bank $side]
        regsub {^vco_c} $cv vco_m varactor
        set s [expr {$side > 0 ? "p" : "n"}]

        # tank bus and the top plates down to it
        set outer [shape $cq tm1]
        rect m6 [x1 $outer] $tank(bus_lo) -0.93 $tank(bus_y)
        foreach name $tank(row,$side) {
            set plate [shape $name tm1]
            rect m6 [expr {[cx $plate] - 1.0}] $tank(bus_lo) [expr {[cx $plate] + 1.0}] [expr {[y1 $plate] + 1.0}]
        }
        set x [expr {([x2 [shape $cv tm1]] + [x1 [shape vco_cf tm1]]) / 2.0}]
        rect m6 [expr {$x - 1.0}] $tank(bus_lo) [expr {$x + 1.0}] $core(top)
        set tank(pin,$side) $x

        # Quad coupler, the outermost plate: down beside the outer switch,
        # along a wide Metal5 run and down a column over the collector trunk,
        # clear of the IF coupler's TopVia1, to the Metal4 strap over the gate
        # track between the quad rows. Metal5 is used all the way, because
        # every level change on this net costs more than the run.
        set net [expr {$side > 0 ? "gqp" : "gqn"}]
        set plate [bbox $cq]
        set drop [expr {[x1 $plate] + 2.5}]
        set y [expr {$tank(gq_y) - 0.25}]
        rect m5 [expr {$drop - 1.5}] [expr {$y - 0.35}] [expr {$drop + 1.5}] [expr {[y1 $plate] + 1.0}]
        set x $quad(column_x)
        rect m5 $drop [expr {$y - 0.35}] [expr {$x + 0.9}] [expr {$y + 3.0}]
        set track $quad(strap,$net)
        rect m5 [expr {$x - 0.9}] [expr {$track - 0.5}] [expr {$x + 0.9}] $y
        via {*}[cuts $x $track 4 2] 4 5 $net.column

        # Bank switches: drain to the capacitor's plate through one array
        # along the whole drain bar, gate to its line through a row of three,
        # source bar onto the strap through a row of cuts along it
        foreach row [dict values $bank] {
            dict with row {}
            set net b$bit
            set straps [mos $switch -cuts 8 -bar 0.8]
            set drain [dict get $straps drain]
            set y [cy $drain]
            set left [expr {[x1 $drain] + 0.2}]
            set right [expr {[x2 $drain] - 0.2}]
            lassign [cuts [cx $drain] $y 1 3] - low - high
            via $left $low $right $high 2 5 [regsub {^vco_ms} $switch d]
            set plate [bbox $cap]
            set half [expr {min([x2 $plate] - [x1 $plate], $right - $left) / 2.0}]
            set tab [expr {min(max([cx $drain], [x1 $plate] + $half), [x2 $plate] - $half)}]
            rect m5 [expr {$tab - $half}] [expr {$low - 0.1}] [expr {$tab + $half}] [expr {[y1 $plate] + 1.0}]

            set gate [dict get $straps gate]
            set x [cx $gate]
            set y $tank(line,$net)
            lassign [cuts $x $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] $y [expr {$right + 0.1}] [y2 $gate]
            via $left $low $right $high 1 4 $net.gate

            set source [dict get $straps source]
            rect m2 [x1 $source] [y1 $source] [x2 $source] [expr {$tank(strap_lo) + 0.5}]
            via [expr {[x1 $source] + 0.1}] [expr {[y1 $source] + 0.1}] \
                [expr {[x2 $source] - 0.1}] [expr {[y2 $source] - 0.1}] 1 2 vss.bank
            set tie [shape $tie m1 0]
            viapoint [cx $tie] [cy $tie] 1 2
            vwire m2 [cx $tie] [cy $tie] [expr {$tank(strap_lo) + 0.5}] 0.4
        }
        set tie [shape ptap_e$s m1 0]
        viapoint [cx $tie] [cy $tie] 1 2

        # pull-ups: drains to the bank drains, gates to the bank lines,
        # sources to vbs and the well to vlo
        set inner [dict get [straps [dict get $bank inner switch] -cuts 8 -bar 0.8] drain]
        foreach place {inner outer} {
            set net b[dict get $bank $place bit]
            set straps [mos [dict get $bank $place pullup]]
            set drain [dict get $straps drain]
            if {$place eq "inner"} {
                set x [expr {[x2 $inner] - 0.2}]
                rect m2 $x [expr {[cy $drain] - 0.2}] [x1 $drain] [expr {[cy $drain] + 0.2}]
                vwire m2 $x [expr {[cy $drain] - 0.2}] [cy $inner] 0.4
            } else {
                # under the other pull-up and the inner switch on Metal2,
                # as far below the tank bus as the row allows
                set outer [dict get [straps [dict get $bank outer switch] -cuts 8 -bar 0.8] drain]
                set y $tank(switch_y)
                set x [expr {[x2 $outer] - 0.2}]
                vwire m2 [cx $drain] $y [cy $drain] 0.4
                hwire m2 $y $x [cx $drain] 0.4
                vwire m2 $x [expr {$y - 0.2}] [cy $outer] 0.4
            }
            set gate [dict get $straps gate]
            set x [cx $gate]
            set y $tank(line,$net)
            lassign [cuts $x $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] $y [expr {$right + 0.1}] [y2 $gate]
            via $left $low $right $high 1 4 $net.pullup
            set source [dict get $straps source]
            set x [cx $source]
            rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $tank(line,vbs)
            viapoint $x $tank(line,vbs) 1 3
        }
        set tie [shape ntap_mu$s m1 0]
        rect m1 [expr {[cx $tie] - 0.2}] [y1 $tie] [expr {[cx $tie] + 0.2}] $tank(line,vlo)
        viapoint [cx $tie] $tank(line,vlo) 1 3
        set left [bbox [dict get $bank inner pullup]]
        set right [bbox ntap_mu$s]
        rect nwell [x1 $left] [y1 $left] [x2 $right] [y2 $left]

        # Varactor: gate to its coupler's plate through one array along the
        # whole gate bar and a short Metal5 bridge
        set straps [mos $varactor -tie 1 -bar 0.8]
        set gate [dict get $straps gate]
        set net [expr {$side > 0 ? "gvp" : "gvn"}]
        set y [expr {[y2 $gate] + 0.7}]
        lassign [cuts [cx $gate] $y 1 3] - low - high
        set left [expr {[x1 $gate] + 0.1}]
        set right [expr {[x2 $gate] - 0.1}]
        rect m1 [x1 $gate] [y1 $gate] [x2 $gate] [expr {$high + 0.1}]
        via $left $low $right $high 1 5 $net.gate
        rect m5 [expr {[x2 [bbox $cv]] - 1.0}] [expr {[y1 [bbox $varactor]] + 1.0}] [expr {$right + 0.1}] [expr {$high + 0.1}]

        # varactor gate bias line over the strap, onto the coupler's plate
        lassign $tank(gv,$side) x y
        via {*}[cuts $x $y 3 1] 4 5 $net.bias
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$tank(caps) + 1.0}]

        # substrate tie beside the varactor, up to the ring
        set tie [shape ptap_v$s m1 0]
        rect m1 [expr {[cx $tie] - 0.3}] [y1 $tie] [expr {[cx $tie] + 0.3}] [expr {$core(top) - 1.0}]

        # vss out to the ring
        set x [x1 [bbox [dict get $bank outer switch]]]
        set y [expr {$tank(strap_hi) - 0.4}]
        hwire m2 $y [expr {$core(ring_inner) - 0.8}] $x 0.4
        via [expr {$core(ring_inner) - 0.8}] [expr {$y - 0.1}] [expr {$core(ring_inner) - 0.4}] [expr {$y + 0.1}] 1 2
    }
    set side 1

    # Source strap across the core on Metal2 to Metal4, with arrays between
    # the levels. Metal4 leaves a gap on the axis for the vtune riser.
    set outer [expr {[x1 [bbox [dict get [bank 1] outer switch]]] - 0.2}]
    set low $tank(strap_lo)
    set high $tank(strap_hi)
    rect m2 $outer $low [expr {-$outer}] $high
    rect m3 $outer $low [expr {-$outer}] $high
    foreach side {1 -1} {
        rect m4 $outer $low -1.2 $high
        via [expr {$outer + 0.2}] [expr {$low + 0.2}] -1.5 [expr {$high - 0.2}] 2 4 vss.strap
    }
    set side 1
    via -0.9 [expr {$low + 0.2}] 0.9 [expr {$high - 0.2}] 2 3 vss.strap_axis

    # Varactor strap: both source-drain bars joined into one, with Metal2 to
    # Metal4 under it and arrays along it, fed from vtune at its middle
    set bar [dict get [straps vco_mvp -tie 1 -bar 0.8] source]
    set left [x1 $bar]
    set y1 [expr {[y1 $bar] - 1.4}]
    rect m1 $left [y1 $bar] [expr {-$left}] [y2 $bar]
    via [expr {$left + 0.1}] [expr {[y1 $bar] + 0.1}] [expr {-$left - 0.1}] [expr {[y2 $bar] - 0.1}] 1 2 vtune.strap
    rect m2 $left $y1 [expr {-$left}] [y2 $bar]
    via [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {-$left - 0.1}] [expr {[y2 $bar] - 0.1}] 2 4 vtune.strap_levels
    vwire m4 0 $tank(line,vtune) [expr {$y1 + 0.5}] 0.6

    # Cf: top plate to the tp bus, bottom plate up to the tn bus. The
    # TopVia1 array hangs below the bus, because its pad is taller than the
    # bus and must keep 1.64 from the plate above.
    set plate [shape vco_cf tm1]
    rect m6 -3.4 $tank(bus_lo) -1.4 [expr {[y1 $plate] + 1.0}]
    set middle [expr {$tank(bus_y) - 1.5}]
    rect m5 1.6 $middle 3.6 [y1 [bbox vco_cf]]
    via {*}[cuts 2.6 $middle 3 3 5] 5 6 tn.cf
}
