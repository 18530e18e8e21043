# Gablo core in Magic, placed and wired over the PCells of layout/devices.py

set build build/layout
source $build/devices.tcl

gds readonly true
foreach name [dict keys $device] {
    gds read $build/devices/[dict get $device $name cell].gds
}
load gablo_core
box values 0 0 0 0

# The core is symmetric about x = 0. Each block draws its left half with
# side 1 and runs the same code with side -1 for the right half, so every
# x is mirrored there.
set side 1
set placed {}

# geometry helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {$::side * $x1}]
    set xb [expr {$::side * $x2}]
    box values [snap [expr {min($xa, $xb)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($xa, $xb)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
        [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc metal {level} {
    return [lindex {- m1 m2 m3 m4 m5 m6 m7} $level]
}

# Via stack from metal level 'from' up to 'to' on the cut area x1 y1 x2 y2,
# which Magic fills with as many cuts as fit. Pads reach 0.1 past the area
# (TopMetal1 0.42 past the cut and at least 1.64 wide). A named stack is
# listed among the connection sites.
proc via {x1 y1 x2 y2 from to {name ""}} {
    lassign [grow [list $x1 $y1 $x2 $y2] 0] x1 y1 x2 y2
    if {$name ne ""} {
        site $name $x1 $y1 $x2 $y2 $from $to
    }
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            set cut [grow [list $x1 $y1 $x2 $y2] 0]
            if {[lindex $cut 2] - [lindex $cut 0] < 0.2} {
                set middle [expr {([lindex $cut 0] + [lindex $cut 2]) / 2.0}]
                lset cut 0 [expr {$middle - 0.1}]
                lset cut 2 [expr {$middle + 0.1}]
            }
            if {[lindex $cut 3] - [lindex $cut 1] < 0.2} {
                set middle [expr {([lindex $cut 1] + [lindex $cut 3]) / 2.0}]
                lset cut 1 [expr {$middle - 0.1}]
                lset cut 3 [expr {$middle + 0.1}]
            }
            rect [metal $level] {*}[grow $cut 0.1]
            rect [metal [expr {$level + 1}]] {*}[grow $cut 0.1]
            rect via$level {*}$cut
        } else {
            set cut [grow [list $x1 $y1 $x2 $y2] 0]
            foreach {low high} {0 2 1 3} {
                if {[lindex $cut $high] - [lindex $cut $low] < 0.62} {
                    set middle [expr {([lindex $cut $low] + [lindex $cut $high]) / 2.0}]
                    lset cut $low [expr {$middle - 0.31}]
                    lset cut $high [expr {$middle + 0.31}]
                }
            }
            rect m5 {*}[grow $cut 0.1]
            set pad [grow $cut 0.32]
            foreach {low high} {0 2 1 3} {
                if {[lindex $pad $high] - [lindex $pad $low] < 1.64} {
                    set middle [expr {([lindex $pad $low] + [lindex $pad $high]) / 2.0}]
                    lset pad $low [expr {$middle - 0.82}]
                    lset pad $high [expr {$middle + 0.82}]
                }
            }
            rect m6 {*}$pad
            rect via5 {*}$cut
        }
    }
}

# Connection sites: each named via stack with its levels and cut area in
# GDS coordinates, written to build/layout/vias.txt for the via count test
set sites {}

proc site {name x1 y1 x2 y2 from to} {
    set xa [expr {$::side * $x1}]
    set xb [expr {$::side * $x2}]
    lappend ::sites [list $name $from $to [snap [expr {min($xa, $xb)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($xa, $xb)}]] [snap [expr {max($y1, $y2)}]]]
}

# A cut area for columns x rows cuts of a level (Via1 to Via4 on a 0.41
# pitch, TopVia1 on 0.84), centred on a point. It is 0.02 larger than the
# array, so that snapping never drops a row.
proc cuts {x y columns rows {level 1}} {
    if {$level < 5} {
        set width [expr {0.41 * $columns - 0.19}]
        set height [expr {0.41 * $rows - 0.19}]
    } else {
        set width [expr {0.84 * $columns - 0.20}]
        set height [expr {0.84 * $rows - 0.20}]
    }
    return [list [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# single stack centred on a point
proc viapoint {x y from to} {
    via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $from $to
}

# placement

# Orientations as Magic names them, with the local-to-frame mapping and the
# name that the mirrored half uses.
set orientations {
    0   {{u v} {list $u $v}         h}
    h   {{u v} {list [expr {-$u}] $v} 0}
    v   {{u v} {list $u [expr {-$v}]} 180}
    180 {{u v} {list [expr {-$u}] [expr {-$v}]} v}
    90  {{u v} {list $v [expr {-$u}]} 90h}
    270 {{u v} {list [expr {-$v}] $u} 90v}
    90h {{u v} {list [expr {-$v}] [expr {-$u}]} 90}
    90v {{u v} {list $v $u}         270}
}

# Put a device's origin at x y of the current frame.
proc place {name x y {orient 0}} {
    global device placed side orientations
    set cell [dict get $device $name cell]
    set actual $orient
    if {$side < 0} {
        set actual [lindex [dict get $orientations $orient] 2]
    }
    box values 0 0 0 0
    getcell $cell $actual child 0 0 parent [snap [expr {$side * $x}]] [snap $y]
    dict set placed $name [list $x $y $orient $side]
}

# Put a device with the lower left corner of its box at x y.
proc put {name x y {orient 0}} {
    global device orientations
    lassign [dict get $device $name bbox] u1 v1 u2 v2
    set xs {}
    set ys {}
    foreach {u v} [list $u1 $v1 $u2 $v2 $u1 $v2 $u2 $v1] {
        lassign [apply [lrange [dict get $orientations $orient] 0 1] $u $v] du dv
        lappend xs $du
        lappend ys $dv
    }
    place $name [expr {$x - [tcl::mathfunc::min {*}$xs]}] [expr {$y - [tcl::mathfunc::min {*}$ys]}] $orient
}

# A device's local point in the current frame
proc at {name u v} {
    global placed orientations side
    lassign [dict get $placed $name] x y orient placed_side
    lassign [apply [lrange [dict get $orientations $orient] 0 1] $u $v] du dv
    return [list [expr {$side * $placed_side * ($x + $du)}] [expr {$y + $dv}]]
}

proc local {name box} {
    lassign $box u1 v1 u2 v2
    lassign [at $name $u1 $v1] x1 y1
    lassign [at $name $u2 $v2] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

set dry 0
proc lrect {name layer box} {
    if {!$::dry} {
        rect $layer {*}[local $name $box]
    }
}

# a shape of the device table, in the current frame
proc shape {name layer {index 0}} {
    global device
    return [local $name [lindex [dict get $device $name $layer] $index]]
}

proc largest {name layer} {
    global device
    set best {}
    set area -1
    foreach box [dict get $device $name $layer] {
        lassign $box u1 v1 u2 v2
        if {($u2 - $u1) * ($v2 - $v1) > $area} {
            set area [expr {($u2 - $u1) * ($v2 - $v1)}]
            set best $box
        }
    }
    return $best
}

# MOS channel: width of the active area and of one finger
proc active_width {name} {
    return [lindex [largest $name active] 2]
}

proc finger {name} {
    return [lindex [largest $name active] 3]
}

proc bbox {name} {
    global device
    return [local $name [dict get $device $name bbox]]
}

proc size {name} {
    global device
    lassign [dict get $device $name bbox] u1 v1 u2 v2
    return [list [expr {$u2 - $u1}] [expr {$v2 - $v1}]]
}

# centre, edges and middle of a box
proc cx {box} { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }
proc cy {box} { expr {([lindex $box 1] + [lindex $box 3]) / 2.0} }
proc x1 {box} { expr {min([lindex $box 0], [lindex $box 2])} }
proc x2 {box} { expr {max([lindex $box 0], [lindex $box 2])} }
proc y1 {box} { lindex $box 1 }
proc y2 {box} { lindex $box 3 }

# MOS straps

# Gate bar below the fingers, source bar above them (even strips), drain on
# Metal2 across the odd strips. The PCell draws no gate contact. With -tie
# every strip goes to the upper bar (varactors), and -bar sets the source
# bar's height for large currents. Returns the three straps in the current
# frame.
proc mos {name args} {
    global device
    set options [dict merge {-tie 0 -cuts 3 -bar 0.4} $args]
    set strips [dict get $device $name m1]
    set fingers [dict get $device $name poly]
    set width [lindex [largest $name active] 3]

    # gate
    set left [expr {[lindex $fingers 0 0] - 0.1}]
    set right [expr {[lindex $fingers end 2] + 0.1}]
    lrect $name poly [list $left -0.55 $right -0.15]
    set contact [list [expr {$left + 0.07}] -0.43 [expr {$right - 0.07}] -0.27]
    lrect $name m1 [list [expr {$left + 0.02}] -0.48 [expr {$right - 0.02}] -0.22]
    lrect $name pc $contact
    set gate [local $name [list [expr {$left + 0.02}] -0.48 [expr {$right - 0.02}] -0.22]]

    # source bar
    set top [expr {$width + 0.24}]
    set count [llength $strips]
    set last [expr {[dict get $options -tie] ? $count - 1 : 2 * (($count - 1) / 2)}]
    set source [list [lindex $strips 0 0] $top [lindex $strips $last 2] [expr {$top + [dict get $options -bar]}]]
    lrect $name m1 $source
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0 || [dict get $options -tie]} {
            lrect $name m1 [list [lindex $strips $i 0] [expr {$width - 0.1}] [lindex $strips $i 2] [expr {$top + 0.1}]]
        }
    }
    set source [local $name $source]

    # drain on Metal2
    set drain {}
    if {![dict get $options -tie]} {
        set cuts [dict get $options -cuts]
        set height [expr {min(0.41 * $cuts - 0.20, $width - 0.6)}]
        set bottom [expr {($width - $height) / 2.0}]
        set first [lindex $strips 1]
        set final [lindex $strips [expr {2 * ($count / 2) - 1}]]
        for {set i 1} {$i < $count} {incr i 2} {
            set middle [expr {([lindex $strips $i 0] + [lindex $strips $i 2]) / 2.0}]
            lrect $name m1 [list [expr {$middle - 0.125}] [expr {$bottom - 0.06}] [expr {$middle + 0.125}] [expr {$bottom + $height + 0.06}]]
            lrect $name via1 [list [expr {$middle - 0.1}] $bottom [expr {$middle + 0.1}] [expr {$bottom + $height}]]
        }
        set drain [list [expr {[lindex $first 0] - 0.12}] [expr {$bottom - 0.06}] \
            [expr {[lindex $final 2] + 0.12}] [expr {$bottom + $height + 0.06}]]
        lrect $name m2 $drain
        set drain [local $name $drain]
    }
    return [dict create gate $gate source $source drain $drain]
}

# the straps that mos would draw, without drawing them
proc straps {name args} {
    set ::dry 1
    set result [mos $name {*}$args]
    set ::dry 0
    return $result
}

# ports: a labelled rectangle of metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# substrate ring with ptaps under it, all round the core
proc ring {} {
    global core side
    set side 1
    set half $core(half)
    set low 0.6
    set high 2.4
    rect m1 -$half $low $half $high
    rect m1 -$half [expr {$core(top) - $high}] $half [expr {$core(top) - $low}]
    rect m1 -$half $low [expr {-$half + $high - $low}] [expr {$core(top) - $low}]
    rect m1 [expr {$half - $high + $low}] $low $half [expr {$core(top) - $low}]
    lassign [size ptap_long] across along
    set count 0
    foreach {x y orient} [ring_taps $half $across $along] {
        dict set ::device ptap_ring$count [dict get $::device ptap_long]
        put ptap_ring$count $x $y $orient
        incr count
    }
}

proc ring_taps {half across along} {
    global core
    set taps {}
    set middle 1.5
    set start [expr {-$half + 3.5}]
    for {set x $start} {$x + $along < $half - 3.5} {set x [expr {$x + $along + 2.0}]} {
        lappend taps $x [expr {$middle - $across / 2.0}] 90
        lappend taps $x [expr {$core(top) - $middle - $across / 2.0}] 90
    }
    for {set y 3.5} {$y + $along < $core(top) - 3.5} {set y [expr {$y + $along + 2.0}]} {
        lappend taps [expr {-$half + $middle - $across / 2.0}] $y 0
        lappend taps [expr {$half - $middle - $across / 2.0}] $y 0
    }
    return $taps
}

# Extent of everything placed so far, as the half-width and the top
proc extent {} {
    global placed
    set half 0
    set top 0
    set saved $::side
    set ::side 1
    foreach name [dict keys $placed] {
        lassign [bbox $name] x1 y1 x2 y2
        set half [expr {max($half, abs($x1), abs($x2))}]
        set top [expr {max($top, $y2)}]
    }
    set ::side $saved
    return [list $half $top]
}

# blocks, placed from the bottom up, then wired
set blocks {gm bleed quad pairs tank ifbuf bias pins}
foreach block $blocks {
    source layout/$block.tcl
}

proc draw_core {} {
    global core blocks
    set core(edge) 0.0
    set core(bottom) 6.0
    set core(ring_y) 1.5
    foreach block $blocks {
        ${block}_place
    }
    lassign [extent] half top
    set core(half) [snap [expr {$half + 4.5}]]
    set core(top) [snap [expr {$top + 4.5}]]
    set core(ring_inner) [expr {-$core(half) + 2.4}]
    ring
    foreach block $blocks {
        ${block}_wire
    }
}

# Magic reports a script error without its trace, so print the trace here
if {[catch draw_core message]} {
    puts "layout failed: $::errorInfo"
    quit -noprompt
}

set side 1
select top cell
puts "core box [box values]"
gds write $build/gablo_core.gds
set handle [open $build/vias.txt w]
foreach row $sites {
    puts $handle [join $row " "]
}
close $handle
puts "layout done"
quit -noprompt
