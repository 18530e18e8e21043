# Tests of tools/records.tcl on signoff output folders built here

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools records.tcl]

namespace eval ::recordstest {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-records-[pid]]
}

# A folder as signoff sim leaves it, with known figures: at the k-th
# frequency of corner c (0, 1, 2), S11 is -10 - k - 20 c dB, Re Zin 80 + k
# and Im Zin k - 7 ohm. The envelope rises from 0 to 0.7 V over 600 peaks.
proc ::recordstest::fake {name {kind extracted}} {
    variable scratch
    set out [file join $scratch $name]
    file delete -force $out
    set c 0
    foreach corner {typical slow fast} {
        set folder [file join $out spec s11_band $corner]
        file mkdir $folder
        set lines [list "run1_lo_ghz = 8.00077" "lo_raised_ghz = [expr {8.15 + 0.01 * $c}]"]
        set k 0
        foreach frequency $::records::frequencies {
            set label [string map {. p} $frequency]
            lappend lines "s11_${label}_db = [expr {-10 - $k - 20 * $c}]" \
                "zin_${label}_re_ohm = [expr {80 + $k}]" "zin_${label}_im_ohm = [expr {$k - 7}]"
            incr k
        }
        Write [file join $folder command.log] [join $lines \n]
        Cells $folder $kind

        set folder [file join $out spec envelope $corner]
        file mkdir $folder
        Write [file join $folder command.log] "startup_ns = [expr {5.5 + $c}]\namplitude_v = 0.7"
        set rows {"time_ns envelope_v"}
        for {set i 0} {$i < 600} {incr i} {
            lappend rows [format "%.4f %.6g" [expr {-1.0 + 0.06 * $i}] [expr {0.7 * $i / 599.0}]]
        }
        Write [file join $folder tank_envelope.txt] [join $rows \n]
        Cells $folder $kind
        incr c
    }
    Write [file join $out run.txt] "commit abc1234\ncommand signoff sim benches/records.toml s11_band envelope"
    return $out
}

proc ::recordstest::Cells {folder kind} {
    set text [expr {$kind eq "extracted" ? ".subckt gablo_core tp tn\n.ends" : ".subckt gablo_gm gp gn\n.ends"}]
    Write [file join $folder cells.spice] $text
}

proc ::recordstest::Write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc ::recordstest::lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    split [string trimright $text \n] \n
}

# Figures to rows

test s11-1.1 {every corner and frequency, with each figure in its column} -body {
    lassign [::records::s11_rows [recordstest::fake good]] rows raised
    list [llength $rows] [lindex $rows 0] [lindex $rows 13] [lindex $rows 15] $raised
} -result {42 typical,7.0,-10,80,-7 typical,9.6,-23,93,6 slow,7.2,-31,81,-6 {typical 8.15 slow 8.16 fast 8.17}}

test s11-1.2 {a missing figure fails and is named} -body {
    set out [recordstest::fake missing]
    set path [file join $out spec s11_band slow command.log]
    recordstest::Write $path [join [lsearch -all -inline -not [recordstest::lines $path] zin_8p4_im_ohm*] \n]
    ::records::s11_rows $out
} -returnCodes error -match glob -result {*slow*has no zin_8p4_im_ohm}

test s11-1.3 {a figure that is not a number fails} -body {
    set out [recordstest::fake nan]
    set path [file join $out spec s11_band fast command.log]
    recordstest::Write $path [string map {"s11_8p0_db = -55" "s11_8p0_db = nan"} [join [recordstest::lines $path] \n]]
    ::records::s11_rows $out
} -returnCodes error -match glob -result {records: s11_8p0_db in *fast* is not a number (nan)}

test s11-1.4 {a corner that was not run fails} -body {
    set out [recordstest::fake corner]
    file delete -force [file join $out spec s11_band fast]
    ::records::s11_rows $out
} -returnCodes error -match glob -result {records: no run of s11_band at fast*}

# Decimation

test decimate-1.1 {the larger peak of each bin, whichever comes first} -body {
    ::records::decimate {0 1 2 3 4 5 6 7 8 9} {1 2 4 3 5 6 8 7 9 9.5} 5
} -result {{1 2} {2 4} {5 6} {6 8} {9 9.5}}

test decimate-1.2 {empty bins are left out and the last point is kept} -body {
    ::records::decimate {0 0.1 10} {0.3 0.2 0.5} 4
} -result {{0 0.3} {10 0.5}}

test decimate-1.3 {unequal lists fail} -body {
    ::records::decimate {0 1 2} {0 1} 2
} -returnCodes error -match glob -result {*equal lists*}

# Both records

test write-1.1 {both records, with their notes and headers} -body {
    set out [recordstest::fake write]
    set records [file join $recordstest::scratch write_records]
    ::records::write $out $records
    set s11 [recordstest::lines [file join $records s11_band.csv]]
    set startup [recordstest::lines [file join $records startup.csv]]
    list [lrange $s11 0 5] [llength $s11] [lindex $startup 3] [lindex $startup 4] \
        [expr {[llength $startup] - 5 <= 3 * $::records::points}] [lindex $startup end]
} -result {{{# Made by tools/records.tcl from the s11_band bench} {# Command: signoff sim benches/records.toml s11_band envelope} {# Run: commit abc1234, extracted core} {# Differential S11 against 100 ohm, tones at -50 dBm, LO at the trim start point} {# At 8.0 GHz the LO is raised to 8.150 GHz (typical), 8.160 GHz (slow), 8.170 GHz (fast)} corner,f_ghz,s11_db,zin_re_ohm,zin_im_ohm} 48 {# Tank envelope from the enable edge at the trimmed point, start-up typical 5.50 ns, slow 6.50 ns, fast 7.50 ns} corner,time_ns,envelope_v 1 fast,34.9400,0.7}

test write-1.2 {runs on the schematic and on the extracted core do not mix} -body {
    set out [recordstest::fake mixed]
    recordstest::Cells [file join $out spec envelope slow] schematic
    ::records::write $out [file join $recordstest::scratch mixed_records]
} -returnCodes error -match glob -result {*mix netlists (extracted: *; schematic: envelope/slow)}

test write-1.3 {the schematic is named as such} -body {
    set out [recordstest::fake schematic schematic]
    set records [file join $recordstest::scratch schematic_records]
    ::records::write $out $records
    lindex [recordstest::lines [file join $records startup.csv]] 2
} -result {# Run: commit abc1234, schematic core}

test write-2.1 {without the commit of the runs nothing is written} -body {
    set out [recordstest::fake no_run]
    file delete [file join $out run.txt]
    set records [file join $recordstest::scratch no_run_records]
    list [catch {::records::write $out $records} message] $message [file exists $records]
} -match glob -result {1 {*run.txt is missing*} 0}

test write-2.2 {a garbled envelope fails, and neither record is written} -body {
    set out [recordstest::fake garbled]
    recordstest::Write [file join $out spec envelope fast tank_envelope.txt] "time_ns envelope_v\n0 0.1\n1 x\n"
    set records [file join $recordstest::scratch garbled_records]
    list [catch {::records::write $out $records} message] $message [file exists $records]
} -match glob -result {1 {read_waves: *envelope_v is not a number (x)} 0}

test write-2.3 {an envelope file that is missing fails} -body {
    set out [recordstest::fake no_envelope]
    file delete [file join $out spec envelope typical tank_envelope.txt]
    ::records::write $out [file join $recordstest::scratch no_envelope_records]
} -returnCodes error -match glob -result {*tank_envelope.txt: no such file}

file delete -force $::recordstest::scratch
cleanupTests
