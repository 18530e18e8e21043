# Tank loops' wiring resistance in Magic's resistance extraction of the built core

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::wiring

namespace eval ::looptest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]

    # Interconnect figures of the kit: IHP SG13G2 typical interconnect
    # technology file (ITF), and the extract section of "IHP SG13G2: Open
    # Source rules and DRC" (Magic's technology file), which agree
    variable cut 9.0
    variable metal1 0.110
    variable metal2 0.088
}

proc ::looptest::folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base gablo-loops-[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Magic's resistance extraction of one cell through signoff, run inside the
# folder, where signoff writes its build tree
proc ::looptest::extract {folder cell layout schematic} {
    variable root
    foreach path [list $layout $schematic] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set config [file join $folder $cell.toml]
    set handle [open $config w]
    puts $handle "include = \"[file join $root signoff gablo_core.limits.toml]\""
    puts $handle "name = \"${cell}_rc\""
    puts $handle "\[\[cell\]\]"
    puts $handle "name = \"$cell\""
    puts $handle "layout = \"[file normalize $layout]\""
    puts $handle "schematic = \"[file normalize $schematic]\""
    puts $handle "parasitics = \"rc\""
    close $handle

    if {[catch {exec sh -c {cd "$1" && exec timeout 300 signoff extract "$2" "$3"} sh \
            $folder $config $cell 2>@1} output]} {
        error "signoff extract $cell failed: $output"
    }
    set netlist [file join $folder build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "signoff extract wrote no $netlist: $output"
    }
    return $netlist
}

proc ::looptest::describe {result} {
    lassign $result name bound ohms parts
    set segments [lmap {net part} $parts {format "%s %.2f" $net $part}]
    format "%-12s %7.2f ohm (bound %g): %s" $name $ohms $bound [join $segments {, }]
}

test loops-1.1 {Magic's resistance extraction of the built core} -setup {
    set folder [looptest::folder]
} -body {
    set netlist [looptest::extract $folder gablo_core \
        [file join $looptest::root build layout gablo_core.gds] \
        [file join $looptest::root build lvs gablo_core.spice]]
    set looptest::network [gablo::wiring::read_extracted $netlist]
    expr {[llength [dict get $looptest::network resistors]] > 100}
} -cleanup {
    file delete -force $folder
} -result 1

# One loop or segment of the table, printed with its segments
proc ::looptest::judge {name} {
    variable network
    if {![info exists network]} {
        error "no resistance extraction of the core to measure"
    }
    set row [lmap {loop bound segments} $::gablo::wiring::loops {
        expr {$loop eq $name ? [list $loop $bound $segments] : [continue]}
    }]
    set results [gablo::wiring::measure $network [concat {*}$row]]
    puts [outputChannel] [describe [lindex $results 0]]
    gablo::wiring::over $results
}

set number 0
foreach {name bound segments} $::gablo::wiring::loops {
    test loops-2.[incr number] "$name within $bound ohm" -body [list looptest::judge $name] -result {}
}

# Two plates joined by four stacked single cuts, 50 um of 0.2 um Metal1, one
# Via1 cut, 50 um of 0.2 um Metal2 and three stacked cuts, as the case draws
test loops-3.1 {single cuts and a thin line between two plates, against the kit's figures} -setup {
    set folder [looptest::folder]
} -body {
    set gds [file join $folder wire_case.gds]
    exec $::env(PYTHON_EXE) [file join $looptest::cases wire_case.py] $gds 2>@1
    set netlist [looptest::extract $folder wire_case $gds [file join $looptest::cases wire_case.spice]]
    set ohms [gablo::wiring::segment [gablo::wiring::read_extracted $netlist] bot \
        {cap_cmim {top top1 bottom bot}} {cap_cmim {top top2 bottom bot}}]
    set expected [expr {8 * $looptest::cut + 250 * $looptest::metal1 + 250 * $looptest::metal2}]
    puts [outputChannel] [format "wire case: %.2f ohm, kit figures %.2f ohm" $ohms $expected]
    expr {abs($ohms - $expected) <= 0.1 * $expected}
} -cleanup {
    file delete -force $folder
} -result 1

cleanupTests
