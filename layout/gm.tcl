# Transconductor with its bias, Q1 and Q2 over their couplers

# half-width of the axis column that D1 and the bias feeds use
set gm(inner) 6.0

# couplers, bias bus and the npn row
proc gm_half_place {q cx cin qp rb} {
    global gm
    lassign [size $cx] width height
    put $cx [expr {-$gm(inner) - $width}] $gm(caps)
    lassign [bbox $cx] left
    lassign [size $cin] width height
    put $cin [expr {$left - 4.5 - $width}] $gm(caps)
    set top [expr {max([y2 [bbox $cx]], [y2 [bbox $cin]])}]
    set gm(ibias_y) [expr {$top + 0.8}]
    set gm(stack_y) [expr {$top + 2.6}]
    set gm(row) [expr {$top + 3.8}]
    lassign [size $q] width
    put $q [expr {-$gm(inner) - $width}] $gm(row)
    lassign [size $qp] width
    put $qp [expr {[x1 [bbox $q]] - 3.0 - $width}] $gm(row)
    set gm(pref_y) [expr {[y2 [bbox $q]] + 1.5}]
    set middle [expr {([x2 [bbox $qp]] + [x1 [bbox $q]]) / 2.0}]
    lassign [size $rb] width height
    set base [shape $q m1 0]
    put $rb [expr {$middle - $width / 2.0}] [expr {[y1 $base] - 0.5 - $height}]
}

proc gm_half {q cx cin qp rb} {
    global gm core

    # base: Q1, its mirror npn and the feed resistor on one Metal1 strip
    set base [shape $q m1 0]
    set mirror_base [shape $qp m1 0]
    rect m1 [expr {[x2 $mirror_base] - 0.1}] [y1 $base] [expr {[x1 $base] + 0.1}] [y2 $base]
    set upper [shape $rb m1 1]
    rect m1 [x1 $upper] [y1 $upper] [x2 $upper] [y2 $base]

    # base to the couplers: Metal5 of Cin, TopMetal1 of Cx
    set net [expr {$::side > 0 ? "bq1" : "bq2"}]
    set gap [expr {([x1 [bbox $cx]] + [x2 [bbox $cin]]) / 2.0}]
    lassign [cuts $gap $gm(stack_y) 3 3] left low right high
    rect m1 [expr {$left - 0.1}] $gm(stack_y) [expr {$right + 0.1}] [y2 $base]
    via $left $low $right $high 1 5 $net.stack
    set plate [bbox $cin]
    set middle [cy [shape $cx tm1]]
    rect m5 [expr {[x2 $plate] - 1.0}] [expr {$middle - 1.0}] [expr {$gap + 0.6}] [expr {$high + 0.1}]
    rect m6 $gap [expr {$middle - 1.0}] [x1 [shape $cx tm1]] [expr {$middle + 1.0}]
    via {*}[cuts $gap $middle 3 3 5] 5 6 $net.cx

    # feed resistor to the ibias bus
    set lower [shape $rb m1 0]
    rect m1 [expr {[cx $lower] - 0.2}] $gm(ibias_y) [expr {[cx $lower] + 0.2}] [y2 $lower]
    viapoint [cx $lower] $gm(ibias_y) 1 4
    hwire m4 $gm(ibias_y) [cx $lower] 0 0.6

    # emitter: Metal5 from the Cx plate up under the emitter bar, then to the pin
    set emitter [shape $q m2 0]
    set plate [bbox $cx]
    set left [expr {[x1 $plate] + 2.0}]
    set right [expr {[x2 $plate] - 2.5}]
    rect m5 $left [y2 $plate] $right [y2 $emitter]
    via [expr {$left + 0.3}] [expr {[y1 $emitter] + 0.25}] [expr {$right - 0.3}] [expr {[y2 $emitter] - 0.25}] 2 5
    set left [expr {[cx $plate] - 2.0}]
    set right [expr {[cx $plate] + 2.0}]
    rect m5 $left $core(edge) $right [expr {[y1 $plate] + 1.0}]

    # RF input: TopMetal1 from the Cin top plate to the pin
    set plate [shape $cin tm1]
    rect m6 [expr {[cx $plate] - 1.5}] $core(edge) [expr {[cx $plate] + 1.5}] [expr {[y1 $plate] + 1.0}]

    # collector: Metal2 over the whole collector bar
    set collector [shape $q m1 1]
    via [expr {[x1 $collector] + 0.3}] [expr {[cy $collector] - 0.1}] [expr {[x2 $collector] - 0.3}] [expr {[cy $collector] + 0.1}] 1 2
    set gm(collector_top) [expr {[y2 [bbox $q]] + 0.5}]
    rect m2 [expr {[x1 $collector] + 0.2}] [expr {[cy $collector] - 0.15}] [expr {[x2 $collector] - 0.2}] $gm(collector_top)

    # mirror npn: emitter down the outside of Cin to the ring, collector to the pref bus
    set emitter [shape $qp m2 0]
    set x [expr {[x1 [bbox $cin]] - 1.2}]
    rect m2 [expr {$x - 0.3}] [y1 $emitter] [x2 $emitter] [y2 $emitter]
    vwire m2 $x $core(ring_y) [y2 $emitter] 0.6
    via [expr {$x - 0.2}] [expr {$core(ring_y) - 0.5}] [expr {$x + 0.2}] [expr {$core(ring_y) + 0.5}] 1 2
    set collector [shape $qp m1 1]
    rect m1 [expr {[cx $collector] - 0.2}] [y1 $collector] [expr {[cx $collector] + 0.2}] $gm(pref_y)
    viapoint [cx $collector] $gm(pref_y) 1 4
    hwire m4 $gm(pref_y) [cx $collector] 0 0.6
}

# D1 and its emitter resistor on the axis, with the diode feed and keep-alive ends
proc gm_centre {} {
    global gm core

    # collector to the ibias bus, down the right side of D1
    set collector [shape gm_d1 m1 1]
    set x [expr {[x2 [bbox gm_d1]] - 0.6}]
    rect m1 [expr {[x2 $collector] - 0.1}] [y1 $collector] $x [y2 $collector]
    rect m1 [expr {$x - 0.2}] $gm(ibias_y) [expr {$x + 0.2}] [y2 $collector]
    viapoint $x $gm(ibias_y) 1 4

    # emitter through Re to the substrate ring
    set emitter [shape gm_d1 m2 0]
    set upper [shape gm_re m1 1]
    rect m2 [expr {[cx $upper] - 0.3}] [cy $upper] [expr {[cx $upper] + 0.3}] [y2 $emitter]
    rect m2 [cx $upper] [y1 $emitter] [x2 $emitter] [y2 $emitter]
    viapoint [cx $upper] [cy $upper] 1 2
    set lower [shape gm_re m1 0]
    viapoint [cx $lower] [cy $lower] 1 3
    vwire m3 [cx $lower] $core(ring_y) [cy $lower] 0.6
    viapoint [cx $lower] $core(ring_y) 1 3

    # base to the left end of Rd
    set base [shape gm_d1 m1 0]
    set x [expr {[x1 $base] + 0.3}]
    set y [expr {[cy $base] - 0.6}]
    rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [cy $base]
    viapoint $x $y 1 3
    vwire m3 $x $gm(bd1_y) $y 0.4
    viapoint $x $gm(bd1_y) 2 3
    set end [shape gm_rd m1 0]
    hwire m2 $gm(bd1_y) [cx $end] $x 0.4
    viapoint [cx $end] $gm(bd1_y) 1 2
    rect m1 [expr {[cx $end] - 0.2}] [cy $end] [expr {[cx $end] + 0.2}] $gm(bd1_y)

    # right ends of Rd and Rk to the ibias bus, up the axis column
    set x [expr {$gm(inner) - 1.2}]
    foreach name {gm_rd gm_rk} {
        set end [shape $name m1 1]
        viapoint [cx $end] [cy $end] 1 3
        hwire m3 [cy $end] [expr {$x - 0.2}] [cx $end] 0.4
    }
    vwire m3 $x [cy [shape gm_rk m1 1]] $gm(ibias_y) 0.4
    viapoint $x $gm(ibias_y) 3 4
    hwire m4 $gm(ibias_y) 0 $x 0.6

    # left end of Rk to the vdd trunk
    set end [shape gm_rk m1 0]
    viapoint [cx $end] [cy $end] 1 3
    hwire m3 [cy $end] $core(vdd_x) [cx $end] 0.4
}

proc gm_place {} {
    global gm core side

    # keep-alive and diode feed, laid across the axis
    set side 1
    set y $core(bottom)
    foreach name {gm_rk gm_rd} {
        lassign [size $name] across along
        put $name [expr {-$along / 2.0}] $y 90
        set y [expr {$y + $across + 0.6}]
    }
    set gm(bd1_y) [expr {$y + 0.4}]
    set gm(caps) [expr {$y + 1.6}]

    gm_half_place gm_q1 gm_cx1 gm_cin1 gm_qp1 gm_rb1
    set side -1
    gm_half_place gm_q2 gm_cx2 gm_cin2 gm_qp2 gm_rb2
    set side 1
    lassign [size gm_d1] width
    put gm_d1 [expr {-$width / 2.0}] $gm(row)
    lassign [size gm_re] width height
    put gm_re 1.0 [expr {$gm(ibias_y) - 1.2 - $height}]
    set gm(top) [expr {$gm(pref_y) + 0.5}]
}

proc gm_wire {} {
    global side
    set side 1
    gm_half gm_q1 gm_cx1 gm_cin1 gm_qp1 gm_rb1
    set side -1
    gm_half gm_q2 gm_cx2 gm_cin2 gm_qp2 gm_rb2
    set side 1
    gm_centre
}
