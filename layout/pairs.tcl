# Split cross-coupled pairs in one row, pair A and pair B interleaved

# Sources drop to the IF tracks below, drains rise to the tank bus, and the
# gates cross over on two tracks above.

# name column drain gate source
set pairs(units) {vco_m9 1 tp tn ip   vco_m11 2 tp tn in}
set pairs(mirror) {vco_m12 1 tn tp in   vco_m10 2 tn tp ip}

proc pairs_place {} {
    global pairs quad side
    set width [finger vco_m9]
    set pairs(row) [expr {$quad(top) + 0.1 + 0.64 + $width}]
    set pairs(track,tn) [expr {$pairs(row) + 1.1}]
    set pairs(track,tp) [expr {$pairs(row) + 1.9}]
    set pairs(top) [expr {$pairs(row) + 2.4}]
    set pairs(column,1) -5.5
    set pairs(column,2) -2.3
    foreach side {1 -1} list [list $pairs(units) $pairs(mirror)] {
        foreach {name column drain gate source} $list {
            place $name [expr {$pairs(column,$column) - [active_width $name] / 2.0}] $pairs(row) v
        }
    }
    set side 1
}

proc pairs_wire {} {
    global pairs quad tank side
    set side 1
    set edge [expr {-$pairs(column,1) + 0.6}]
    foreach net {tn tp} {
        hwire m2 $pairs(track,$net) -$edge $edge 0.4
    }

    foreach side {1 -1} list [list $pairs(units) $pairs(mirror)] {
        foreach {name column drain gate source} $list {
            set straps [mos $name]
            set x $pairs(column,$column)

            # source down to its IF track
            set bar [dict get $straps source]
            set y $quad(track,$source)
            rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [y2 $bar]
            viapoint $x $y 1 2

            # gate up to the track of the other tank node
            set bar [dict get $straps gate]
            set y $pairs(track,$gate)
            rect m1 [expr {$x - 0.15}] [y1 $bar] [expr {$x + 0.15}] $y
            viapoint $x $y 1 2

            # drain up to TopMetal1
            set y [cy [dict get $straps drain]]
            via [expr {$x - 0.8}] [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}] 2 5
            set pairs(drain_y) $y

            # the inner unit's drain feeds the other side's gates
            if {$column == 2} {
                set y $pairs(track,$drain)
                vwire m3 $x [cy [dict get $straps drain]] [expr {$y + 0.2}] 0.6
                viapoint $x $y 2 3
            }
        }

        # both drains of a side meet on Metal5 and rise on one TopMetal1 strip
        set y $pairs(drain_y)
        rect m5 [expr {$pairs(column,1) - 0.9}] [expr {$y - 0.4}] [expr {$pairs(column,2) + 0.9}] [expr {$y + 0.4}]
        set x [expr {($pairs(column,1) + $pairs(column,2)) / 2.0}]
        via [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 5 6
        rect m6 [expr {$x - 1.0}] [expr {$y - 0.82}] [expr {$x + 1.0}] $tank(bus_y)
    }
    set side 1
}
