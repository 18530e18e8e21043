# IF buffers on the sides, with the nref diode on the left

proc ifbuf_place {} {
    global ifbuf bleed quad side
    foreach side {1 -1} half {{ifbuf_cbp ifbuf_msp ifbuf_mfp ifbuf_mnd} {ifbuf_cbn ifbuf_msn ifbuf_mfn {}}} {
        lassign $half cap sink follower diode
        lassign [size $cap] width
        put $cap [expr {$quad(if_x) - 1.4 - $width}] [expr {$bleed(top) + 0.6}]
        set x [expr {[x1 [bbox $cap]] - 1.5}]
        set ifbuf(sink_y) [expr {$bleed(nref_y) + 1.3}]
        # the right side keeps the diode's slot empty, so both buffers mirror
        set x [expr {$x - [active_width ifbuf_mnd]}]
        if {$diode ne ""} {
            place $diode $x $ifbuf(sink_y)
        }
        set x [expr {$x - 1.5}]
        set x [expr {$x - [active_width ifbuf_msp]}]
        place $sink $x $ifbuf(sink_y)
        set ifbuf(vss_y) [expr {$ifbuf(sink_y) + [finger $sink] + 1.1}]
        set y [expr {$ifbuf(vss_y) + 0.8 + 0.64 + [finger $follower]}]
        place $follower [expr {$x + [active_width $sink] - [active_width $follower]}] $y v
        set ifbuf(gbp_y) [expr {$y + 1.3}]
        set ifbuf(gb,$side) [list [cx [dict get [straps $follower] gate]] $ifbuf(gbp_y)]
        set tie ptap_if[expr {$side > 0 ? "p" : "n"}]
        dict set ::device $tie [dict get $::device ptap]
        put $tie [expr {$x - 2.3}] [expr {$ifbuf(sink_y) + 1.0}]
    }
    set side 1
}

proc ifbuf_wire {} {
    global tank
    if {[y2 [bbox ifbuf_cbp]] > $tank(y0) - 0.5} {
        error "the IF coupler reaches the control lines of the tank"
    }
    global ifbuf bleed quad core side
    set side 1
    set reach [expr {-[x1 [bbox ifbuf_msp]] + 1.0}]
    hwire m4 $bleed(nref_y) -$reach $reach 0.6

    foreach side {1 -1} half {{ifbuf_cbp ifbuf_msp ifbuf_mfp ifbuf_mnd} {ifbuf_cbn ifbuf_msn ifbuf_mfn {}}} {
        lassign $half cap sink follower diode
        set sink_straps [mos $sink]
        set follower_straps [mos $follower]

        # sink gate (and the diode) on the nref line
        set gate [dict get $sink_straps gate]
        set x [expr {[x2 $gate] - 0.3}]
        rect m1 [expr {$x - 0.2}] $bleed(nref_y) [expr {$x + 0.2}] [y2 $gate]
        viapoint $x $bleed(nref_y) 1 4
        set source [dict get $sink_straps source]
        set vss_end [x2 $source]
        if {$diode ne ""} {
            set straps [mos $diode]
            set gate [dict get $straps gate]
            set x [cx $gate]
            rect m1 [expr {$x - 0.2}] $bleed(nref_y) [expr {$x + 0.2}] [y2 $gate]
            viapoint $x $bleed(nref_y) 1 4
            set drain [dict get $straps drain]
            rect m2 [expr {min($x, [cx $drain]) - 0.2}] [expr {$bleed(nref_y) - 0.2}] [expr {max($x, [cx $drain]) + 0.2}] [y2 $drain]
            set bar [dict get $straps source]
            rect m1 [expr {[cx $bar] - 0.2}] [y1 $bar] [expr {[cx $bar] + 0.2}] $ifbuf(vss_y)
            viapoint [cx $bar] $ifbuf(vss_y) 1 2
            set vss_end [cx $bar]
        }

        # sources and the substrate tie on a vss line out to the ring
        foreach x [list [expr {[x1 $source] + 0.3}] [expr {[x2 $source] - 0.3}]] {
            rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $ifbuf(vss_y)
            viapoint $x $ifbuf(vss_y) 1 2
        }
        set tie [shape ptap_if[expr {$side > 0 ? "p" : "n"}] m1 0]
        viapoint [cx $tie] [cy $tie] 1 2
        vwire m2 [cx $tie] [cy $tie] $ifbuf(vss_y) 0.4
        set x [expr {[x1 [bbox ptap_if[expr {$side > 0 ? "p" : "n"}]]] - 1.0}]
        hwire m2 $ifbuf(vss_y) [expr {$x - 0.3}] [expr {$vss_end + 0.2}] 0.4
        vwire m2 $x $core(ring_y) $ifbuf(vss_y) 0.6
        via [expr {$x - 0.2}] [expr {$core(ring_y) - 0.5}] [expr {$x + 0.2}] [expr {$core(ring_y) + 0.5}] 1 2

        # output: sink drain up to the follower source on Metal3, then to the pin
        set drain [dict get $sink_straps drain]
        set bar [dict get $follower_straps source]
        set x [expr {[x2 $drain] - 0.6}]
        via [expr {$x - 0.3}] [expr {[cy $drain] - 0.3}] [expr {$x + 0.3}] [expr {[cy $drain] + 0.3}] 2 3
        via [expr {$x - 0.3}] [expr {[cy $bar] - 0.1}] [expr {$x + 0.3}] [expr {[cy $bar] + 0.1}] 1 4
        vwire m3 $x [cy $drain] [cy $bar] 0.8
        hwire m4 [cy $bar] [expr {-$core(half) + 0.3}] $x 0.8
        set ifbuf(out,$side) [list [expr {-$core(half) + 0.3}] [cy $bar]]

        # follower drain to the vdd trunk
        set drain [dict get $follower_straps drain]
        via [expr {[x1 $drain] + 0.2}] [expr {[cy $drain] - 0.3}] [expr {[x1 $drain] + 0.8}] [expr {[cy $drain] + 0.3}] 2 3
        hwire m3 [cy $drain] $core(vdd_x) [expr {[x1 $drain] + 0.8}] 0.8

        # follower gate and coupler bottom plate (gbp), on to the bias resistor
        set gate [dict get $follower_straps gate]
        set x [cx $gate]
        set y $ifbuf(gbp_y)
        rect m1 [expr {$x - 0.2}] [y1 $gate] [expr {$x + 0.2}] $y
        viapoint $x $y 1 5
        rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {[x1 [bbox $cap]] + 1.0}] [expr {$y + 0.4}]

        # coupler top plate to the IF trunk
        set plate [shape $cap tm1]
        set net [expr {$side > 0 ? "ip" : "in"}]
        set low [expr {$quad(drain,2,$net) + 0.6}]
        set high [expr {$quad(track,$net) - 0.6}]
        set y [expr {min(max([cy $plate], $low), $high)}]
        # The TopVia1 array sits off the trunk's centre, away from the
        # coupler, to keep its pads clear of the coupler's plates.
        set x [expr {$quad(if_x) + 0.35}]
        rect m6 [x2 $plate] [expr {$y - 1.48}] $x [expr {$y + 1.48}]
        via {*}[cuts $x $y 3 3 5] 5 6 $net.coupler
    }
    set side 1
}
