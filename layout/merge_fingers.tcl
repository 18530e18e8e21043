#!/usr/bin/env tclsh
# usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::fingers

if {$argc != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
    exit 2
}
lassign $argv source target
set handle [open $source]
set text [read $handle]
close $handle

set merged [::gablo::fingers::merge $text]
set before [regexp -all -line -nocase {^x\S*\s+(\S+\s+){4}sg13_lv_} $text]
set after [regexp -all -line -nocase {^x\S*\s+(\S+\s+){4}sg13_lv_} $merged]
if {$before == 0} {
    puts stderr "merge_fingers: no lv devices in $source"
    exit 1
}

set handle [open $target w]
puts -nonewline $handle [regsub {^\* (\S+), extracted by Magic} $merged "* \\1, extracted by Magic, parallel fingers merged by layout/merge_fingers.tcl"]
close $handle
puts "merge_fingers: $before lv fingers into $after devices"
