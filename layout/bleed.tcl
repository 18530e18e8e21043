# Bleed pair over the collector trunks, pref diode and nref leg on the axis

proc bleed_place {} {
    global gm bleed side
    set side 1
    set bleed(y) [expr {$gm(top) + 3.0}]

    # gate feed across the axis under the row, pref on the left end
    lassign [size bleed_rg] across along
    put bleed_rg [expr {-$along / 2.0}] [expr {$gm(top) + 0.6}] 90

    # the bleed sits on the collector trunk, which rises from the inner end
    # of the collector bar
    set bleed(cp_x) [expr {[x2 [shape gm_q1 m1 1]] - 1.5}]
    foreach {name x} [list bleed_m7 [expr {$bleed(cp_x) - [active_width bleed_m7] / 2.0}] \
            bleed_md [expr {-0.6 - [active_width bleed_md]}] bleed_mn 0.6] {
        place $name $x $bleed(y)
    }
    set side -1
    place bleed_m8 [expr {$bleed(cp_x) - [active_width bleed_m8] / 2.0}] $bleed(y)
    set side 1

    set tallest 0
    foreach name {bleed_m7 bleed_md bleed_mn} {
        set tallest [expr {max($tallest, [finger $name])}]
    }
    set bleed(vdd_y) [expr {$bleed(y) + $tallest + 1.4}]
    set bleed(nref_y) [expr {$bleed(vdd_y) + 1.0}]
    set bleed(top) [expr {$bleed(vdd_y) + 1.8}]

    # well ties outside the pair
    foreach {name partner} {ntap_left bleed_m7 ntap_right bleed_m8} {
        dict set ::device $name [dict get $::device ntap]
    }
    set x [expr {[x1 [bbox bleed_m7]] - 1.5}]
    put ntap_left [expr {$x - 1.48}] [expr {$bleed(y) + 0.5}]
    set side -1
    put ntap_right [expr {$x - 1.48}] [expr {$bleed(y) + 0.5}]
    set side 1
}

proc bleed_wire {} {
    global bleed gm side core
    set side 1
    foreach name {bleed_m7 bleed_md bleed_mn} {
        set straps($name) [mos $name -bar 0.8]
    }
    set side -1
    set straps(bleed_m8) [mos bleed_m8 -bar 0.8]
    set side 1

    # one well over the row
    set left [x1 [bbox ntap_left]]
    rect nwell [expr {$left - 0.3}] [expr {$bleed(y) - 0.7}] [expr {-$left + 0.3}] [expr {$bleed(vdd_y) - 0.7}]

    # pref diode and the nref leg's gate on one Metal1 line, down to the pref bus
    set gate [dict get $straps(bleed_md) gate]
    set right [x2 [dict get $straps(bleed_mn) gate]]
    rect m1 [x1 $gate] [y1 $gate] $right [y2 $gate]
    set drain [dict get $straps(bleed_md) drain]
    set x [cx $drain]
    set y [expr {[y1 $gate] - 0.6}]
    rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [y2 $gate]
    viapoint $x $y 1 2
    rect m2 [expr {$x - 0.4}] $gm(pref_y) [expr {$x + 0.4}] [y2 $drain]
    viapoint $x $gm(pref_y) 2 4

    # Bleed gates on pg. Each gate bar gets a Metal2 strap with arrays up to
    # Metal4 at both of its ends, clear of the collector trunk's Metal3, and
    # a Metal4 strap joins the two across the axis, over the vss riser, so
    # that the two gates are one node at RF.
    set pg_y [expr {[y1 $gate] - 0.15}]
    foreach side {1 -1} name {bleed_m7 bleed_m8} {
        set bar [dict get $straps($name) gate]
        set low [expr {[y1 $bar] - 0.8}]
        set high [y2 $bar]
        rect m1 [x1 $bar] $low [x2 $bar] $high
        via [expr {[x1 $bar] + 0.1}] [expr {$low + 0.1}] [expr {[x2 $bar] - 0.1}] [expr {$high - 0.1}] 1 2 pg.bar
        set trunk [expr {$bleed(cp_x) - 1.5}]
        via [expr {[x1 $bar] + 0.1}] [expr {$low + 0.1}] [expr {$trunk - 0.4}] [expr {$high - 0.1}] 2 4 pg.outer
        set trunk [expr {$bleed(cp_x) + 1.5}]
        via [expr {$trunk + 0.4}] [expr {$low + 0.1}] [expr {[x2 $bar] - 0.1}] [expr {$high - 0.1}] 2 4 pg.inner
        set outer [x1 $bar]
    }
    set side 1
    rect m4 $outer $low [expr {-$outer}] $high

    # Rg takes pref at the diode itself. On the pref bus it sat behind about
    # 60 ohm that carry the diode's 1 mA, so the bleed's gate sat some 60 mV
    # off its mirror's and the bleed took current from the LO.
    set contact [shape bleed_rg m1 0]
    rect m1 [expr {[cx $contact] - 0.2}] [cy $contact] [expr {[cx $contact] + 0.2}] [y2 $gate]
    viapoint [cx $contact] [cy $contact] 1 2
    hwire m2 [cy $contact] [cx $contact] [cx $drain] 0.4
    set contact [shape bleed_rg m1 1]
    viapoint [cx $contact] [cy $contact] 1 4
    vwire m4 [cx $contact] $pg_y [cy $contact] 0.6

    # sources and well ties up to the vdd rail
    foreach side {1 -1} name {bleed_m7 bleed_m8} tie {ntap_left ntap_right} {
        set source [dict get $straps($name) source]
        foreach x [list [expr {[x1 $source] + 0.3}] [expr {[x2 $source] - 0.3}]] {
            rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $bleed(vdd_y)
            viapoint $x $bleed(vdd_y) 1 4
        }
        set tie [shape $tie m1 0]
        rect m1 [x1 $tie] [y1 $tie] [x2 $tie] $bleed(vdd_y)
        viapoint [cx $tie] $bleed(vdd_y) 1 4
    }
    set side 1
    foreach name {bleed_md bleed_mn} {
        set source [dict get $straps($name) source]
        set x [cx $source]
        rect m1 [expr {$x - 0.2}] [y1 $source] [expr {$x + 0.2}] $bleed(vdd_y)
        viapoint $x $bleed(vdd_y) 1 4
    }
    hwire m4 $bleed(vdd_y) $core(vdd_x) [expr {-$core(vdd_x)}] 0.8

    # collector trunks from the collector bars through the bleed drains
    foreach side {1 -1} name {bleed_m7 bleed_m8} {
        set drain [dict get $straps($name) drain]
        set collector [shape [expr {$side > 0 ? "gm_q1" : "gm_q2"}] m1 1]
        set x $bleed(cp_x)
        via [expr {$x - 1.3}] [expr {[y2 $collector] + 0.3}] [expr {$x + 1.3}] [expr {$gm(collector_top) - 0.2}] 2 3
        via [expr {$x - 1.3}] [expr {[y1 $drain] + 0.1}] [expr {$x + 1.3}] [expr {[y2 $drain] - 0.1}] 2 3
        vwire m3 $x [y2 $collector] $bleed(cp_top) 3.0
    }
    set side 1

    # nref rises from the Mn drain to its line, which runs out to both buffers
    set drain [dict get $straps(bleed_mn) drain]
    set x [cx $drain]
    via [expr {$x - 0.2}] [expr {[cy $drain] - 0.2}] [expr {$x + 0.2}] [expr {[cy $drain] + 0.2}] 2 3
    vwire m3 $x [cy $drain] $bleed(nref_y) 0.4
    viapoint $x $bleed(nref_y) 3 4
}
