# vdd trunks and the ports

proc pins_place {} {}

proc pins_wire {} {
    global core gm bleed tank ifbuf bias side

    # vdd trunks: keep-alive end, bleed rail and follower drains
    foreach side {1 -1} {
        set follower [expr {$side > 0 ? "ifbuf_mfp" : "ifbuf_mfn"}]
        set top [cy [dict get [straps $follower] drain]]
        set bottom [expr {$side > 0 ? $core(edge) : [cy [shape gm_rk m1 0]]}]
        vwire m3 $core(vdd_x) $bottom [expr {$top + 0.4}] 0.8
        viapoint $core(vdd_x) $bleed(vdd_y) 3 4
    }
    set side 1
    set low $core(edge)
    set edge [expr {-$core(half)}]

    # tank ends on TopMetal1 at the top edge
    foreach side {1 -1} net {tp tn} {
        set x $tank(pin,$side)
        pin $net m6 [expr {$x - 1.0}] [expr {$core(top) - 2.0}] [expr {$x + 1.0}] $core(top)
    }

    # RF side at the bottom edge
    foreach side {1 -1} base {gp gn} emitter {ep en} cin {gm_cin1 gm_cin2} cx {gm_cx1 gm_cx2} {
        set x [cx [shape $cin tm1]]
        pin $base m6 [expr {$x - 1.5}] $low [expr {$x + 1.5}] [expr {$low + 2.0}]
        set x [cx [bbox $cx]]
        pin $emitter m5 [expr {$x - 2.0}] $low [expr {$x + 2.0}] [expr {$low + 2.0}]
    }

    # IF outputs at the sides
    foreach side {1 -1} net {ifp ifn} {
        lassign $ifbuf(out,$side) x y
        pin $net m4 $x [expr {$y - 0.4}] [expr {$x + 2.0}] [expr {$y + 0.4}]
    }
    set side 1

    # bias and control pins
    set x [expr {$gm(inner) - 1.2}]
    vwire m3 $x $low [cy [shape gm_rk m1 1]] 0.4
    pin ibias m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$low + 2.0}]
    pin vdd m3 [expr {$core(vdd_x) - 0.4}] $low [expr {$core(vdd_x) + 0.4}] [expr {$low + 2.0}]
    pin vss m1 [expr {$edge + 4.0}] 0.6 [expr {$edge + 6.0}] 2.4
    pin vlo m4 [expr {$edge + 0.3}] [expr {$bias(line,vlo) - 0.3}] [expr {$edge + 2.3}] [expr {$bias(line,vlo) + 0.3}]
    foreach net {b0 b1 vtune} {
        set y $tank(line,$net)
        pin $net m4 [expr {$edge + 0.3}] [expr {$y - 0.3}] [expr {$edge + 2.3}] [expr {$y + 0.3}]
    }
}
