# Via arrays on the core's RF, LO and tank connections, counted in the built GDS at
# the listed sites and on every cluster of cuts that a trace of each net finds

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::viatest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]

    # Connection sites that the layout script lists in build/layout/vias.txt,
    # as label, number of sites, lowest and highest metal level, and the least
    # cuts on each via level between them. Nine is a 3 x 3 array. A site on a
    # Metal2 gate, source or IF track takes one row of three, and a quad drain
    # bar a column of three, because the track or bar is no wider.
    variable required {
        gvp.gate        1 1 5 9
        gvn.gate        1 1 5 9
        gvp.bias        1 4 5 3
        gvn.bias        1 4 5 3
        bq1.stack       1 1 5 9
        bq2.stack       1 1 5 9
        bq1.cx          1 5 6 9
        bq2.cx          1 5 6 9
        gqp.column      1 4 5 8
        gqn.column      1 4 5 8
        gqp.strap       4 2 4 3
        gqn.strap       4 2 4 3
        gqp.gate        4 1 2 3
        gqn.gate        4 1 2 3
        d0p             1 2 5 9
        d0n             1 2 5 9
        d1p             1 2 5 9
        d1n             1 2 5 9
        b0.gate         2 1 4 3
        b1.gate         2 1 4 3
        b0.pullup       2 1 4 3
        b1.pullup       2 1 4 3
        vss.bank        4 1 2 9
        vss.strap       2 2 4 9
        vss.strap_axis  1 2 3 9
        vtune.strap     1 1 2 9
        vtune.strap_levels 1 2 4 9
        pg.bar          2 1 2 9
        pg.outer        2 2 4 4
        pg.inner        2 2 4 4
        tp.drain        2 2 5 9
        tn.drain        2 2 5 9
        tp.top          1 5 6 9
        tn.top          1 5 6 9
        tp.cross        1 2 3 3
        tn.cross        1 2 3 3
        tp.pair_gate    2 1 2 3
        tn.pair_gate    2 1 2 3
        tn.cf           1 5 6 9
        ip.pair         2 1 2 3
        in.pair         2 1 2 3
        ip.row1         2 2 4 3
        in.row1         2 2 4 3
        ip.row2         2 2 3 3
        in.row2         2 2 3 3
        ip.track2       2 3 4 6
        in.track2       2 3 4 6
        ip.trunk_track  1 2 3 3
        in.trunk_track  1 2 3 3
        ip.trunk_stack  1 3 5 9
        in.trunk_stack  1 3 5 9
        ip.trunk_drain  2 4 5 9
        in.trunk_drain  2 4 5 9
        ip.coupler      1 5 6 9
        in.coupler      1 5 6 9
        cp.quad         4 1 2 3
        cn.quad         4 1 2 3
        cp.trunk        2 2 3 6
        cn.trunk        2 2 3 6
    }

    # Nets traced in the GDS from a pin, or from the centre of their first
    # listed site on its lowest metal. vtune and vss are judged only near the
    # varactors and the bank switches, where they carry the tank's current.
    variable probes {
        tp      {pin tp}
        tn      {pin tn}
        gp      {pin gp}
        gn      {pin gn}
        bq1     {site bq1.stack}
        bq2     {site bq2.stack}
        gvp     {site gvp.gate}
        gvn     {site gvn.gate}
        vtune   {pin vtune near dev_vco_mvp dev_vco_mvn}
        d0p     {site d0p}
        d0n     {site d0n}
        d1p     {site d1p}
        d1n     {site d1n}
        vss     {pin vss near dev_vco_ms0p dev_vco_ms0n dev_vco_ms1p dev_vco_ms1n}
        gqp     {site gqp.column}
        gqn     {site gqn.column}
        b0      {pin b0 near dev_vco_ms0p dev_vco_ms0n}
        b1      {pin b1 near dev_vco_ms1p dev_vco_ms1n}
        ip      {site ip.coupler}
        in      {site in.coupler}
        cp      {site cp.trunk}
        cn      {site cn.trunk}
    }

    # Cuts that a cluster needs by its site, as layout/trace.py finds it: a
    # 3 x 3 array where both landing metals have room for one, a row of three
    # along a narrower track, and one cut on a tie or at a poly resistor's
    # end, where no signal current flows or the resistor's kilohms swamp it
    variable needs {array 9 row 3 end 1}
}

proc ::viatest::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    lmap line [split $text \n] {
        set line [string trim $line]
        expr {$line eq "" || [string match #* $line] ? [continue] : $line}
    }
}

proc ::viatest::number {text path} {
    if {![string is double -strict $text]} {
        error "$path: '$text' is not a number"
    }
    return $text
}

# cuts as {level x1 y1 x2 y2}, from the dump of layout/cuts.py
proc ::viatest::read_cuts {path} {
    set cuts {}
    foreach line [lines $path] {
        if {[llength $line] != 5 || [lindex $line 0] ni {1 2 3 4 5}} {
            error "$path: '$line' is not a cut"
        }
        lappend cuts [lmap word $line {number $word $path}]
    }
    if {[llength $cuts] == 0} {
        error "$path: no cuts"
    }
    return $cuts
}

# sites as {label from to x1 y1 x2 y2}
proc ::viatest::read_sites {path} {
    set sites {}
    foreach line [lines $path] {
        lassign $line label from to
        if {[llength $line] != 7 || ![string is integer -strict $from] || ![string is integer -strict $to]
                || $from < 1 || $to > 6 || $from >= $to} {
            error "$path: '$line' is not a site"
        }
        lappend sites [list $label $from $to {*}[lmap word [lrange $line 3 end] {number $word $path}]]
    }
    if {[llength $sites] == 0} {
        error "$path: no sites"
    }
    return $sites
}

# cuts wholly inside a site's area, for each via level from its lowest metal up
proc ::viatest::count {cuts site} {
    lassign $site label from to x1 y1 x2 y2
    set counts {}
    for {set level $from} {$level < $to} {incr level} {
        set inside 0
        foreach cut $cuts {
            lassign $cut cut_level u1 v1 u2 v2
            if {$cut_level == $level && $u1 >= $x1 - 0.001 && $u2 <= $x2 + 0.001
                    && $v1 >= $y1 - 0.001 && $v2 <= $y2 + 0.001} {
                incr inside
            }
        }
        lappend counts $inside
    }
    return $counts
}

# Every miss against the required table: a label with too few or too many
# sites, other levels, or a level with fewer cuts than its array
proc ::viatest::judge {cuts sites required} {
    set misses {}
    set names {- Via1 Via2 Via3 Via4 TopVia1}
    foreach {label number from to least} $required {
        set found [lsearch -all -inline -index 0 -exact $sites $label]
        if {[llength $found] != $number} {
            lappend misses "$label: [llength $found] sites, $number expected"
        }
        foreach site $found {
            lassign $site - site_from site_to x1 y1
            if {$site_from != $from || $site_to != $to} {
                lappend misses "$label at $x1 $y1: levels $site_from to $site_to, $from to $to expected"
                continue
            }
            foreach inside [count $cuts $site] level [lrange $names $from [expr {$to - 1}]] {
                if {$inside < $least} {
                    lappend misses "$label at $x1 $y1: $inside $level cuts, $least expected"
                }
            }
        }
    }
    set labels [lmap {label - - - -} $required {set label}]
    foreach site $sites {
        if {[lindex $site 0] ni $labels} {
            lappend misses "[lindex $site 0]: site not in the required table"
        }
    }
    return $misses
}

# the cut dump of a GDS, through the kit's Python with KLayout
proc ::viatest::dump {gds folder} {
    variable root
    if {![file exists $gds]} {
        error "$gds is missing"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set out [file join $folder [file rootname [file tail $gds]].cuts]
    exec $::env(PYTHON_EXE) [file join $root layout cuts.py] $gds >$out 2>@1
    return $out
}

# A Metal1 bar reaching a Metal5 plate through one cut of each of Via1 to
# Via4, written by KLayout into the test's folder, since no GDS is committed
proc ::viatest::single_stack {folder} {
    set gds [file join $folder single.gds]
    set script {
import sys
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("single")
def box(layer, half):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(-half, -half, half, half))
for layer in [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]:
    box(layer, 0.5)
for layer in [(19, 0), (29, 0), (49, 0), (66, 0)]:
    box(layer, 0.095)
layout.write(sys.argv[1])
}
    exec $::env(PYTHON_EXE) -c $script $gds 2>@1
    return $gds
}

proc ::viatest::folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base gablo-vias-[pid]]
    file mkdir $folder
    return $folder
}

# probe lines for layout/trace.py, sites as read_sites gives them
proc ::viatest::probe_lines {probes sites} {
    set lines {}
    foreach {net probe} $probes {
        set rest [lassign $probe kind label]
        if {$kind eq "site"} {
            set site [lsearch -inline -index 0 -exact $sites $label]
            if {$site eq {}} {
                error "probe of $net: no site $label"
            }
            lassign $site - from - x1 y1 x2 y2
            set probe [list point $from [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] {*}$rest]
        }
        lappend lines "$net $probe"
    }
    return $lines
}

# clusters as {net level cuts x1 y1 x2 y2 site} from the output of
# layout/trace.py, which must report every net probed
proc ::viatest::read_trace {text nets} {
    variable needs
    set clusters {}
    set reported {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind net level cuts
        if {$kind eq "cluster" && [llength $words] == 9 && $level in {1 2 3 4 5}
                && [string is integer -strict $cuts] && $cuts > 0 && [dict exists $needs [lindex $words end]]} {
            lappend clusters [list $net $level $cuts {*}[lmap word [lrange $words 4 7] {number $word trace}] \
                [lindex $words end]]
        } elseif {$kind eq "net" && [llength $words] == 3 && [string is integer -strict [lindex $words 2]]} {
            dict set reported $net [lindex $words 2]
        } else {
            error "trace: '$line' is not a cluster or a net"
        }
    }
    foreach net $nets {
        if {![dict exists $reported $net]} {
            error "trace: $net was not traced"
        }
        set listed [llength [lsearch -all -index 0 -exact $clusters $net]]
        if {$listed != [dict get $reported $net]} {
            error "trace: $net has [dict get $reported $net] clusters, $listed listed"
        }
    }
    return $clusters
}

# the cut clusters of the probed nets of a GDS, through layout/trace.py
proc ::viatest::trace {gds probes sites folder} {
    variable root
    if {![file exists $gds]} {
        error "$gds is missing"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set path [file join $folder probes.txt]
    set handle [open $path w]
    puts $handle [join [probe_lines $probes $sites] \n]
    close $handle
    set text [exec $::env(PYTHON_EXE) [file join $root layout trace.py] $gds $path 2>@1]
    read_trace $text [dict keys $probes]
}

# Every cluster with fewer cuts than its site needs
proc ::viatest::refused {clusters} {
    variable needs
    set names {- Via1 Via2 Via3 Via4 TopVia1}
    lmap cluster $clusters {
        lassign $cluster net level cuts x1 y1 - - site
        set least [dict get $needs $site]
        expr {$cuts < $least ? "$net at $x1 $y1: $cuts [lindex $names $level] cuts, $least needed ($site)" : [continue]}
    }
}

test vias-1.1 {every RF, LO and tank connection of the built core has its via array} -setup {
    set folder [viatest::folder]
} -body {
    set gds [file join $viatest::root build layout gablo_core.gds]
    set table [file join $viatest::root build layout vias.txt]
    set cuts [viatest::read_cuts [viatest::dump $gds $folder]]
    if {![file exists $table] || [file mtime $table] < [file mtime $gds]} {
        error "$table is missing or older than the GDS"
    }
    viatest::judge $cuts [viatest::read_sites $table] $viatest::required
} -cleanup {
    file delete -force $folder
} -result {}

test vias-1.2 {a single-cut stack from Metal1 to a Metal5 plate is refused} -setup {
    set folder [viatest::folder]
} -body {
    set gds [viatest::single_stack $folder]
    set cuts [viatest::read_cuts [viatest::dump $gds $folder]]
    set sites [viatest::read_sites [file join $viatest::cases vias_single.txt]]
    list [llength $cuts] [viatest::judge $cuts $sites {gvp.end 1 1 5 9}]
} -cleanup {
    file delete -force $folder
} -result {4 {{gvp.end at -0.51 -0.51: 1 Via1 cuts, 9 expected} {gvp.end at -0.51 -0.51: 1 Via2 cuts, 9 expected} {gvp.end at -0.51 -0.51: 1 Via3 cuts, 9 expected} {gvp.end at -0.51 -0.51: 1 Via4 cuts, 9 expected}}}

test vias-1.3 {a connection whose site is missing fails} -body {
    set sites {{gvp.end 1 5 -0.51 -0.51 0.51 0.51}}
    set cuts {}
    foreach level {1 2 3 4} {
        lappend cuts [list $level -0.095 -0.095 0.095 0.095]
    }
    viatest::judge $cuts $sites {gvp.end 2 1 5 1 bq1.stack 1 1 5 9}
} -result {{gvp.end: 1 sites, 2 expected} {bq1.stack: 0 sites, 1 expected}}

test vias-1.4 {a full 3 x 3 array passes and a cut outside the site does not count} -body {
    set cuts {}
    foreach u {-0.41 0 0.41} {
        foreach v {-0.41 0 0.41} {
            lappend cuts [list 1 [expr {$u - 0.095}] [expr {$v - 0.095}] [expr {$u + 0.095}] [expr {$v + 0.095}]]
        }
    }
    set sites {{bq1.stack 1 2 -0.52 -0.52 0.52 0.52}}
    set full [viatest::judge $cuts $sites {bq1.stack 1 1 2 9}]
    lset cuts 0 {1 -1.5 -1.5 -1.31 -1.31}
    list $full [viatest::judge $cuts $sites {bq1.stack 1 1 2 9}]
} -result {{} {{bq1.stack at -0.52 -0.52: 8 Via1 cuts, 9 expected}}}

test vias-1.5 {a garbled site table or cut dump is an error} -body {
    set folder [viatest::folder]
    set path [file join $folder sites.txt]
    set handle [open $path w]
    puts $handle "gvp.end 1 5 -0.51 -0.51 0.51"
    close $handle
    set site [catch {viatest::read_sites $path} message]
    set handle [open $path w]
    puts $handle "7 0 0 0.19 0.19"
    close $handle
    set cut [catch {viatest::read_cuts $path}]
    file delete -force $folder
    list $site $cut [catch {viatest::read_cuts [file join $viatest::cases empty.txt]}] \
        [catch {viatest::dump [file join $folder missing.gds] $folder} missing] $missing
} -match glob -result {1 1 1 1 {*missing.gds is missing}}

test vias-2.1 {every cut cluster of the core's RF, LO and tank nets has what its site needs} -setup {
    set folder [viatest::folder]
} -body {
    set gds [file join $viatest::root build layout gablo_core.gds]
    set table [file join $viatest::root build layout vias.txt]
    if {![file exists $table] || [file mtime $table] < [file mtime $gds]} {
        error "$table is missing or older than the GDS"
    }
    viatest::refused [viatest::trace $gds $viatest::probes [viatest::read_sites $table] $folder]
} -cleanup {
    file delete -force $folder
} -result {}

test vias-2.2 {the trace refuses a single-cut stack from Metal1 to a Metal5 plate} -setup {
    set folder [viatest::folder]
} -body {
    set gds [viatest::single_stack $folder]
    set sites [viatest::read_sites [file join $viatest::cases vias_single.txt]]
    viatest::refused [viatest::trace $gds {gvp {site gvp.end}} $sites $folder]
} -cleanup {
    file delete -force $folder
} -result {{gvp at -0.095 -0.095: 1 Via1 cuts, 3 needed (row)} {gvp at -0.095 -0.095: 1 Via2 cuts, 3 needed (row)} {gvp at -0.095 -0.095: 1 Via3 cuts, 3 needed (row)} {gvp at -0.095 -0.095: 1 Via4 cuts, 3 needed (row)}}

test vias-2.3 {the landed strap and source drops are refused, arrays and rows by the rule} -setup {
    set folder [viatest::folder]
} -body {
    set gds [file join $folder via_drops.gds]
    exec $::env(PYTHON_EXE) [file join $viatest::cases via_drops.py] $gds 2>@1
    set probes {
        strap {point 4 10 0.2}
        source {point 2 -20 10.96}
        full {point 1 0 20}
        short {point 1 10 20}
        row {point 1 0 30}
        pair {point 1 10 30}
        tie {point 2 24 30}
        resistor {point 2 34 30}
    }
    set clusters [viatest::trace $gds $probes {} $folder]
    list [lmap cluster $clusters {list [lindex $cluster 0] [lindex $cluster end]}] [viatest::refused $clusters]
} -cleanup {
    file delete -force $folder
} -result {{{strap row} {strap row} {strap row} {source row} {full array} {short array} {row row} {pair row} {tie end} {resistor end}} {{strap at -0.095 0.105: 1 Via1 cuts, 3 needed (row)} {strap at -0.095 0.105: 1 Via2 cuts, 3 needed (row)} {strap at -0.095 0.105: 1 Via3 cuts, 3 needed (row)} {source at -4.465 10.865: 1 Via1 cuts, 3 needed (row)} {short at 9.495 19.495: 8 Via1 cuts, 9 needed (array)} {pair at 9.495 29.905: 2 Via1 cuts, 3 needed (row)}}}

test vias-2.4 {a probe off the metal, an unknown site and a garbled trace are errors} -setup {
    set folder [viatest::folder]
} -body {
    set gds [viatest::single_stack $folder]
    list [catch {viatest::trace $gds {gvp {point 1 5 5}} {} $folder} message] [string match *no\ metal* $message] \
        [catch {viatest::probe_lines {gvp {site gvp.plate}} {}} message] $message \
        [catch {viatest::read_trace "cluster gvp 1 1 0 0 1 1 wide\nnet gvp 1" gvp} message] $message \
        [catch {viatest::read_trace "net gvp 0" {gvp tp}} message] $message \
        [catch {viatest::read_trace "cluster gvp 1 3 0 0 1 1 row\nnet gvp 2" gvp} message] $message
} -cleanup {
    file delete -force $folder
} -result {1 1 1 {probe of gvp: no site gvp.plate} 1 {trace: 'cluster gvp 1 1 0 0 1 1 wide' is not a cluster or a net} 1 {trace: tp was not traced} 1 {trace: gvp has 2 clusters, 1 listed}}

cleanupTests
