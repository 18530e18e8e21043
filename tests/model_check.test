# Tests of the model bench's record (tools/model_check.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::checktest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]
}
source [file join $::checktest::root tools model_check.tcl]

# A signoff --out folder with the case logs as each corner's command.log
proc ::checktest::runs {} {
    variable cases
    set runs [file join [temporaryDirectory] check-runs-[pid]]
    foreach corner {typical slow fast} {
        file mkdir [file join $runs spec model $corner]
        file copy -force [file join $cases model_check_$corner.txt] [file join $runs spec model $corner command.log]
    }
    return $runs
}

test check-1.1 {a corner's log gives every figure} -body {
    set figures [::gablo::logs::figures [file join $::checktest::cases model_check_typical.txt] \
        [::modelcheck::names]]
    list [dict size $figures] [dict get $figures gain_error_db] [dict get $figures load_r_ohm]
} -result {21 0.326 132.71}

test check-1.2 {a corner whose log lacks a figure fails the record} -setup {
    set runs [checktest::runs]
} -body {
    ::modelcheck::collect $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {*fast/command.log: no quad_iip3_dbm}

test check-1.3 {a figure given twice fails} -setup {
    set path [makeFile "gain_error_db = 0.3\ngain_error_db = 0.4" twice.txt]
} -body {
    ::gablo::logs::figures $path gain_error_db
} -cleanup {
    removeFile twice.txt
} -returnCodes error -match glob -result {*line 2: gain_error_db appears twice}

test check-1.4 {the table has a line a figure and a column a corner} -setup {
    set out [file join [temporaryDirectory] check-[pid]]
} -body {
    set table {}
    foreach corner {typical slow fast} {
        dict set table $corner [::gablo::logs::figures \
            [file join $::checktest::cases model_check_typical.txt] [::modelcheck::names]]
    }
    ::modelcheck::write $table "case run" "a command" $out
    set handle [open [file join $out model_check.rst]]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^   \* - } $text] [regexp -all -line {^     - } $text] \
        [string match "The model bench at each corner (case run, written by ``a command``).*" $text]
} -cleanup {
    file delete -force $out
} -result {22 66 1}

cleanupTests
