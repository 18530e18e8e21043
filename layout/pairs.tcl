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

            # Source down to its IF track. The strip keeps to the outer half
            # of the column, clear of the quad's source strip beside it.
            set bar [dict get $straps source]
            set y $quad(track,$source)
            lassign [cuts [expr {$x - 0.36}] $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] $y [expr {$right + 0.1}] [y2 $bar]
            via $left $low $right $high 1 2 $source.pair

            # gate up to the track of the other tank node
            set bar [dict get $straps gate]
            set y $pairs(track,$gate)
            lassign [cuts $x $y 3 1] left low right high
            rect m1 [expr {$left - 0.1}] [y1 $bar] [expr {$right + 0.1}] $y
            via $left $low $right $high 1 2 $gate.pair_gate

            # drain up to TopMetal1
            set y [cy [dict get $straps drain]]
            via {*}[cuts $x $y 3 3] 2 5 $drain.drain
            set pairs(drain_y) $y

            # the inner unit's drain feeds the other side's gates
            if {$column == 2} {
                set y $pairs(track,$drain)
                vwire m3 $x [cy [dict get $straps drain]] [expr {$y + 0.2}] 0.6
                via {*}[cuts $x $y 3 1] 2 3 $drain.cross
            }
        }

        # both drains of a side meet on Metal5 and rise on one TopMetal1 strip
        set y $pairs(drain_y)
        rect m5 [expr {$pairs(column,1) - 0.9}] [expr {$y - 0.62}] [expr {$pairs(column,2) + 0.9}] [expr {$y + 0.62}]
        set x [expr {($pairs(column,1) + $pairs(column,2)) / 2.0}]
        via {*}[cuts $x $y 3 3 5] 5 6 $drain.top
        rect m6 [expr {$x - 1.0}] [expr {$y - 0.82}] [expr {$x + 1.0}] $tank(bus_y)
    }
    set side 1
}
