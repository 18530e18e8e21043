#!/usr/bin/env tclsh
# Writes cases/gablo_core_extracted.spice from cases/stack_cells.spice

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::netlist

set here [file dirname [file normalize [info script]]]
set library [::gablo::netlist::parse_file [file join $here cases stack_cells.spice]]
set library [::gablo::netlist::parse_file [file join $here .. spice gablo_core.spice] $library]
set ports [dict get $library gablo_core ports]
set library [::gablo::netlist::parse "xcore $ports gablo_core" case . $library]
set flat [::gablo::netlist::flatten $library]

# Nets below the core take the schematic's path joined by underscores, as
# extraction writes them, and devices are renumbered in another order.
proc rename {node} {
    regsub {^xcore\.} $node {} node
    string map {. _} $node
}
set devices [lsort -command {apply {{a b} {
    set order [string compare [dict get $a model] [dict get $b model]]
    expr {$order != 0 ? $order : -[string compare [dict get $a path] [dict get $b path]]}
}}} [dict get $flat devices]]

# Two devices are split into parallel parts, as extraction splits fingers
set split {xcore.xbleed.xm7 2 xcore.xifbuf.xmsp 3}

# As in Magic's netlists, the npn keeps its schematic path for probes, and a
# floating node (a resistor body's substrate side) is tied off by 1e15 ohm
set lines [list "* gablo_core in the style of an extracted netlist: flat, nets joined by" \
    "* underscores, MOS devices renumbered, wire loads as plain capacitors, two" \
    "* devices split into parallel parts" \
    ".subckt gablo_core [join $ports { }]"]
set count 0
foreach device $devices {
    set nodes [lmap node [dict get $device nodes] {rename $node}]
    if {[dict get $device model] eq "npn13g2"} {
        set params [join [lmap {key value} [dict get $device params] {string cat $key = $value}] { }]
        lappend lines "[rename [dict get $device path]] [join $nodes { }] npn13g2 $params"
        continue
    }
    if {[dict get $device model] eq "cparasitic"} {
        lappend lines "C$count [join $nodes { }] [dict get $device params c]"
        incr count
        continue
    }
    set parts 1
    set params [dict get $device params]
    if {[dict exists $split [dict get $device path]]} {
        set parts [dict get $split [dict get $device path]]
        dict set params w [format %gu [expr {[string trimright [dict get $params w] u] / $parts}]]
        dict set params ng [expr {[dict get $params ng] / $parts}]
    }
    for {set part 0} {$part < $parts} {incr part} {
        set text [join [lmap {key value} $params {string cat $key = $value}] { }]
        set written $nodes
        if {$part % 2} {
            # every other part source first, as extraction writes them
            set written [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
        }
        lappend lines "X$count [join $written { }] [dict get $device model] $text"
        incr count
    }
}
lappend lines "Cw0 net_12_5_30_1 xvco_vbv 0.2f" "Rfloat0 net_12_5_30_1 0 1e15"
lappend lines ".ends gablo_core"

set handle [open [file join $here cases gablo_core_extracted.spice] w]
puts $handle [join $lines \n]
close $handle
