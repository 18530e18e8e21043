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

# Band edges

# conv_7g8 and conv_8g8 runs at every corner: the gain is 10 + c + e dB at
# the c-th corner and e-th edge, and ss_bcs stops its 8.8 GHz trim
proc ::recordstest::edges {name} {
    variable scratch
    set out [file join $scratch $name]
    file delete -force $out
    set c 0
    foreach corner $::records::edge_corners {
        set e 0
        foreach bench [dict keys $::records::edges] {
            set folder [file join $out spec $bench $corner]
            file mkdir $folder
            Cells $folder extracted
            if {$corner eq "ss_bcs" && $bench eq "conv_8g8"} {
                Write [file join $folder command.log] "conv: trim run at code 1, vtune 0.6000: the LO moves"
            } else {
                Write [file join $folder command.log] [join [list "gain_db = [expr {10 + $c + $e}].123" \
                    "lo_ghz = 7.5012" "lo_drift_mhz = -0.25" "trim_code = 2" "trim_vtune = 0.5"] \n]
            }
            incr e
        }
        incr c
    }
    Write [file join $out run.txt] "commit abc1234\ncommand signoff sim benches/records.toml conv_7g8 conv_8g8"
    return $out
}

test edges-1.1 {every corner and edge, a stopped trim kept as failed with its reason} -body {
    lassign [::records::edge_rows [recordstest::edges rows]] rows failures
    list [llength $rows] [lindex $rows 0] [lindex $rows 11] $failures
} -result {14 {typical 7.8 7.5 10.12 7.5012 -0.250 2 0.5000} {ss_bcs 8.8 8.5 failed failed failed failed failed} {{conv_8g8 at ss_bcs: conv: trim run at code 1, vtune 0.6000: the LO moves}}}

test edges-1.2 {both records name their run and the failure} -body {
    set records [file join $recordstest::scratch edge_records]
    ::records::write_edges [recordstest::edges write] $records
    set csv [recordstest::lines [file join $records band_edges.csv]]
    set rst [recordstest::lines [file join $records band_edges.rst]]
    list [lindex $csv 0] [lindex $csv 2] [llength $csv] [string match "*at commit abc1234.*" [join $rst]] [lindex $rst end]
} -result {{# Made by tools/records.tcl from the conv_7g8 and conv_8g8 benches} {# Run: commit abc1234, extracted core} 21 1 {- Failed: conv_8g8 at ss_bcs: conv: trim run at code 1, vtune 0.6000: the LO moves}}

test edges-2.1 {a garbled figure fails} -body {
    set out [recordstest::edges garbled]
    recordstest::Write [file join $out spec conv_7g8 fast command.log] "gain_db = 9.1\nlo_ghz = 7.5\nlo_drift_mhz = x\ntrim_code = 1\ntrim_vtune = 0.4"
    ::records::edge_rows $out
} -returnCodes error -match glob -result {records: lo_drift_mhz in *fast* is not a number (x)}

test edges-2.2 {a log with neither figures nor a reason fails} -body {
    set out [recordstest::edges empty]
    recordstest::Write [file join $out spec conv_8g8 slow command.log] ""
    ::records::edge_rows $out
} -returnCodes error -match glob -result {*slow*has no gain_db and no reason}

test edges-2.3 {a crossing that was not run fails} -body {
    set out [recordstest::edges missing]
    file delete -force [file join $out spec conv_7g8 ff_wcs]
    ::records::edge_rows $out
} -returnCodes error -match glob -result {records: no run of conv_7g8 at ff_wcs*}

# Large-signal sweep

test compression-1.1 {interpolated where the gain is 1 dB below the first} -body {
    ::records::compression {-40 -35 -30 -25 -20} {10 10 9.8 9.5 8.5}
} -result -22.5

test compression-1.2 {not reached} -body {
    ::records::compression {-40 -35 -30} {10 9.9 9.2}
} -result {}

test compression-1.3 {levels that do not rise fail} -body {
    ::records::compression {-40 -40 -30} {10 8 7}
} -returnCodes error -match glob -result {*must rise*}

test compression-1.4 {unequal lists fail} -body {
    ::records::compression {-40 -35} {10}
} -returnCodes error -match glob -result {*equal lists*}

# Level runs at typical: gain 11 - 0.1 k dB at the k-th level, the LO pulled
# up by k MHz from the trim at 8.0004 GHz
proc ::recordstest::levels {name} {
    variable scratch
    set out [file join $scratch $name]
    file delete -force $out
    set k 0
    foreach level $::records::levels {
        set folder [file join $out spec [::records::level_bench $level] typical]
        file mkdir $folder
        Cells $folder extracted
        Write [file join $folder command.log] [join [list "gain_db = [expr {11 - 0.1 * $k}]" \
            "trim_lo_ghz = 8.000400" "lo_shift_mhz = $k.000" "trim_code = 1" "trim_vtune = 0.4450"] \n]
        incr k
    }
    Write [file join $out run.txt] "commit abc1234\ncommand signoff sim benches/records.toml level_m40"
    return $out
}

test levels-1.1 {gain and LO at every level, with the trimmed point} -body {
    lassign [::records::level_rows [recordstest::levels rows]] rows point failures
    list {*}[lmap row [list [lindex $rows 0] [lindex $rows end]] {format "%g %.2f %.3f" {*}$row}] $point $failures
} -result {{-40 11.00 8000.400} {-10 10.40 8006.400} {1 0.4450} {}}

test levels-1.2 {both records, the shift taken from the lowest level} -body {
    set records [file join $recordstest::scratch level_records]
    set model [lmap level $::records::levels {list $level 10.5 8001.0}]
    ::records::write_levels [recordstest::levels write] $records $model
    set csv [recordstest::lines [file join $records large_signal.csv]]
    list [lindex $csv 5] [lindex $csv 7] [lindex $csv 13] [lindex $csv 14] [llength $csv]
} -result {{# Input 1 dB compression: not reached by -10 dBm (extracted), not reached by -10 dBm (model)} extracted,-40,11.00,8.0004,0.00 extracted,-10,10.40,8.0064,6.00 model,-40,10.50,8.0010,0.00 21}

test levels-1.3 {a level whose LO does not settle is kept as failed, and the compression point is not taken across it} -body {
    set out [recordstest::levels unsettled]
    recordstest::Write [file join $out spec level_m20 typical command.log] "conv: steady_frequency: the LO moves by +1.008 MHz"
    recordstest::Write [file join $out spec level_m15 typical command.log] "conv: steady_frequency: the LO moves by +2.764 MHz"
    recordstest::Write [file join $out spec level_m10 typical command.log] \
        "gain_db = 2.5\ntrim_lo_ghz = 8.000400\nlo_shift_mhz = -6.4\ntrim_code = 1\ntrim_vtune = 0.4450"
    set records [file join $recordstest::scratch unsettled_records]
    set model [lmap level $::records::levels {list $level 10.5 8001.0}]
    ::records::write_levels $out $records $model
    set csv [recordstest::lines [file join $records large_signal.csv]]
    list [lindex $csv 5] [lindex $csv 6] [lindex $csv 13]
} -result {{# Input 1 dB compression: between -25 and -10 dBm, not interpolated across the failed levels (extracted), not reached by -10 dBm (model)} {# failed: extracted at -20 dBm: conv: steady_frequency: the LO moves by +1.008 MHz} extracted,-20,failed,failed,failed}

test levels-2.1 {a level trimmed to another point fails} -body {
    set out [recordstest::levels moved]
    recordstest::Write [file join $out spec level_m25 typical command.log] \
        "gain_db = 10.5\ntrim_lo_ghz = 8.0004\nlo_shift_mhz = 1\ntrim_code = 2\ntrim_vtune = 0.4450"
    ::records::level_rows $out
} -returnCodes error -match glob -result {*trimmed to code 2, vtune 0.4450, not 1, vtune 0.4450}

test levels-2.2 {a level without its shift fails} -body {
    set out [recordstest::levels short]
    recordstest::Write [file join $out spec level_m10 typical command.log] "gain_db = 10.5\ntrim_lo_ghz = 8.0004"
    ::records::level_rows $out
} -returnCodes error -match glob -result {*level_m10*has no lo_shift_mhz}

# Wiring resistance

set ::recordstest::cases [file join [file dirname [file normalize [info script]]] cases]

test zero-1.1 {every wiring resistor at 1 mohm, every other line as it was} -body {
    lassign [::records::zero_wiring [::gablo::logs::slurp [file join $::recordstest::cases wired_rc.spice]]] text count
    set lines [split $text \n]
    list $count [lrange $lines 3 8] [lindex $lines 0]
} -result {3 {{Rw0 tp tp__label0xt0 1e-3} {Rw1 tp__label0xt0 tp__label0xt1 1e-3} {rw2 tn tn__label1xt0 1e-3} {rtail vss tail 120} {C0 tp 0 2.5f} {Rfloat0 net_1_2 0 1e15}} {* gablo_core, extracted by Magic}}

test zero-2.1 {a wiring resistor with more than a value fails} -body {
    ::records::zero_wiring "Rw0 a b 0.5\nRw1 a c 2 tc1=0.001"
} -returnCodes error -result {records: line 2 is not a plain wiring resistor: Rw1 a c 2 tc1=0.001}

test zero-2.2 {a netlist without wiring resistors fails} -body {
    ::records::zero_wiring "* C-only\nC0 a 0 1f\nrtail a b 120"
} -returnCodes error -result {records: the netlist has no wiring resistors (Rw*)}

# make wired's runs with known figures. The LO of the b-th lo bench at the
# c-th corner is 7 + b + 0.1 c GHz at zero wiring, 0.25 GHz lower as
# extracted and 0.31 GHz higher merged; its start-up 6 + c ns, 3.5 ns later
# as extracted. conv gains 11 dB at zero wiring and 9 dB as extracted.
proc ::recordstest::wired {name} {
    variable scratch
    set out [file join $scratch $name]
    file delete -force $out
    foreach netlist {as_extracted zero_wiring merged} shift {-0.25 0 0.31} delay {3.5 0 0} {
        set b 0
        foreach bench {lo_low lo_high} {
            lassign [dict get $::records::wired_points $bench] code vtune
            set c 0
            foreach corner {typical ff_wcs} {
                set folder [file join $out $netlist lo spec $bench $corner]
                file mkdir $folder
                Write [file join $folder command.log] [join [list \
                    "lo: code $code vtune $vtune: a run" \
                    "[::records::point_figure $code $vtune] = [expr {7 + $b + 0.1 * $c + $shift}]" \
                    "startup_ns = [expr {6 + $c + $delay}]" "vce_min_v = 0.5"] \n]
                incr c
            }
            incr b
        }
    }
    foreach netlist {as_extracted zero_wiring} figures {
        {gain_db 9.0 lo_offset_mhz 4.0 lo_ghz 8.004 startup_ns 8.1 trim_code 1 trim_vtune 0.6}
        {gain_db 11.0 lo_offset_mhz 1.5 lo_ghz 7.9985 startup_ns 6.2 trim_code 0 trim_vtune 0.45}
    } {
        set folder [file join $out $netlist conv spec conv typical]
        file mkdir $folder
        Write [file join $folder command.log] [join [lmap {name value} $figures {string cat "$name = $value"}] \n]
    }
    Write [file join $out as_extracted.spice] "* gablo_core\nRw0 a b 1\nRw1 b c 2\nC0 a 0 1f"
    Write [file join $out run.txt] "commit abc1234\ncommand make wired"
    return $out
}

test wired-1.1 {each netlist, the wiring's difference and the offset from the merged netlist} -body {
    lassign [::records::wired_rows [recordstest::wired rows]] rows failures
    list [llength $rows] {*}[lmap k {0 1 2 3 4 16 20 22} {lindex $rows $k}] $failures
} -result {23 {lo_low typical as_extracted 3 0.1 6.7500 9.50 {} {}} {lo_low typical zero_wiring 3 0.1 7.0000 6.00 {} {}} {lo_low typical as_extracted-zero_wiring 3 0.1 -0.2500 3.50 {} {}} {lo_low typical merged 3 0.1 7.3100 6.00 {} {}} {lo_low typical zero_wiring-merged 3 0.1 -0.3100 0.00 {} {}} {lo_high ff_wcs zero_wiring 0 1.1 8.1000 7.00 {} {}} {conv typical as_extracted 1 0.6000 8.0040 8.10 9.00 4.00} {conv typical as_extracted-zero_wiring {} {} 0.0055 1.90 -2.00 2.50} {}}

test wired-1.2 {a dead LO, an unsettled LO and a stopped trim are kept as failed with their reasons} -body {
    set out [recordstest::wired failed]
    recordstest::Write [file join $out as_extracted lo spec lo_low typical command.log] \
        "frequency: 1 rising crossings in 2e-08 .. 2.5e-08 s, at least 3 are needed\n    while executing"
    set path [file join $out zero_wiring lo spec lo_high ff_wcs command.log]
    recordstest::Write $path "[join [recordstest::lines $path] \n]\nlo: the LO has not settled in 1 of 1 runs:\ncode 0 vtune 1.1: the LO moves by +1.2 MHz"
    recordstest::Write [file join $out as_extracted conv spec conv typical command.log] \
        "conv: trim run at code 1, vtune 0.4560: the LO moves by -1.1 MHz"
    lassign [::records::wired_rows $out] rows failures
    list {*}[lmap k {0 2 16 17 19 20 22} {lindex $rows $k}] $failures
} -result {{lo_low typical as_extracted 3 0.1 failed failed {} {}} {lo_low typical as_extracted-zero_wiring 3 0.1 failed failed {} {}} {lo_high ff_wcs zero_wiring 0 1.1 failed failed {} {}} {lo_high ff_wcs as_extracted-zero_wiring 0 1.1 failed failed {} {}} {lo_high ff_wcs zero_wiring-merged 0 1.1 failed failed {} {}} {conv typical as_extracted {} {} failed failed failed failed} {conv typical as_extracted-zero_wiring {} {} failed failed failed failed} {{lo_low at typical, as extracted: frequency: 1 rising crossings in 2e-08 .. 2.5e-08 s, at least 3 are needed} {lo_high at ff_wcs, zero wiring: lo: the LO has not settled in 1 of 1 runs: code 0 vtune 1.1: the LO moves by +1.2 MHz} {conv at typical, as extracted: conv: trim run at code 1, vtune 0.4560: the LO moves by -1.1 MHz}}}

test wired-1.3 {both records, with the run, the offset and the failures} -body {
    set out [recordstest::wired write]
    recordstest::Write [file join $out as_extracted conv spec conv typical command.log] "conv: trim stopped"
    recordstest::Write [file join $out run.txt] "commit abc1234+\ncommand make wired\nminutes 41"
    set records [file join $recordstest::scratch wired_records]
    ::records::write_wired $out $records
    set csv [recordstest::lines [file join $records wired.csv]]
    set rst [join [recordstest::lines [file join $records wired.rst]] " "]
    list [lindex $csv 0] [lindex $csv 2] [lindex $csv 6] [lindex $csv 7] [llength $csv] \
        [regexp {offset is measured at the same points: -310 MHz \(lo_low at typical\), -310 MHz \(lo_low at ff_wcs\), -310 MHz \(lo_high at typical\), -310 MHz \(lo_high at ff_wcs\)\.} $rst] \
        [regexp {at commit abc1234, with files changed from it, in 41 minutes\.} $rst] \
        [string match "*- Failed: conv at typical, as extracted: conv: trim stopped" $rst]
} -result {{# Made by tools/records.tcl from the lo_low, lo_high, conv benches of benches/wired.toml} {# Run: commit abc1234+, Magic's resistance extraction of the core (2 wiring resistors)} {# failed: conv at typical, as extracted: conv: trim stopped} bench,corner,netlist,code,vtune_v,lo_ghz,startup_ns,gain_db,lo_offset_mhz 31 1 1 1}

test wired-2.1 {a figure that is not a number fails} -body {
    set out [recordstest::wired garbled]
    recordstest::Write [file join $out merged lo spec lo_high typical command.log] "f_code0_vtune1p1_ghz = 8.4\nstartup_ns = x"
    ::records::wired_rows $out
} -returnCodes error -match glob -result {records: startup_ns in *merged*lo_high*typical* is not a number (x)}

test wired-2.2 {a log with neither figures nor a reason fails} -body {
    set out [recordstest::wired empty]
    recordstest::Write [file join $out zero_wiring conv spec conv typical command.log] ""
    ::records::wired_rows $out
} -returnCodes error -match glob -result {records: *zero_wiring*conv*has no gain_db, lo_offset_mhz, lo_ghz, startup_ns, trim_code, trim_vtune and no reason}

test wired-2.3 {a run that is missing fails} -body {
    set out [recordstest::wired missing]
    file delete -force [file join $out merged lo spec lo_low ff_wcs]
    ::records::wired_rows $out
} -returnCodes error -match glob -result {records: no run of lo_low at ff_wcs*merged*}

test wired-2.4 {without the commit of the runs nothing is written} -body {
    set out [recordstest::wired no_run]
    file delete [file join $out run.txt]
    set records [file join $recordstest::scratch wired_no_run]
    list [catch {::records::write_wired $out $records} message] $message [file exists $records]
} -match glob -result {1 {*run.txt is missing*} 0}

file delete -force $::recordstest::scratch
cleanupTests
