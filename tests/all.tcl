# Runs every *.test file here and ends with one line of totals

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
# Every file that a test makes goes into a scratch folder of this run, never
# into the working directory, which is tcltest's default
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
set log [file join $scratch tests.log]
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $log {*}$argv

# With -singleproc the counts add up over the files and are cleared by the
# last cleanupTests, so we take a copy each time it is entered.
set totals {}
proc keepTotals {args} {
    set ::totals [array get ::tcltest::numTests]
}
trace add execution ::tcltest::cleanupTests enter keepTotals

set troubled [runAllTests]

set report [read [set handle [open $log]]]
close $handle
file delete -force $scratch
puts -nonewline $report

# Listed misses stay in the count but do not fail the suite
set listed {}
set handle [open [file join $here misses.txt]]
foreach row [split [read $handle] \n] {
    if {[string trim $row] ne "" && ![string match "#*" [string trim $row]]} {
        lappend listed [lindex $row 0]
    }
}
close $handle
set missed [lmap {all name} [regexp -all -inline -line {^==== (\S+) FAILED} $report] {set name}]
set unlisted [lmap name $missed {expr {$name in $listed ? [continue] : $name}}]
set stale [lmap name $listed {expr {$name in $missed ? [continue] : $name}}]
foreach name $missed {
    puts "[expr {$name in $listed ? {listed miss} : {unlisted failure}}]: $name"
}

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
set skipped [dict get $totals Skipped]

# A test file that stops with an error while it loads runs none of its
# tests, so each such file counts as a failure and fails the suite
set broken [regexp -all -line -inline {^Test file error: .*$} $report]
foreach error $broken {
    puts "broken test file: $error"
}
incr failed [llength $broken]
if {$troubled && $failed == 0} {
    set failed 1
}

set line "$passed passed, $failed failed"
if {$skipped > 0} {
    append line ", $skipped skipped"
}
if {[llength $stale]} {
    puts "passing now, take off the misses list: [join $stale {, }]"
}
puts $line
exit [expr {[llength $unlisted] > 0 || [llength $stale] > 0 || [llength $broken] > 0 || ($troubled && [llength $missed] == 0) || $passed == 0}]
