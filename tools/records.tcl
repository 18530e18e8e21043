#!/usr/bin/env tclsh
# Records of the input match and the start-up for the datasheet's plots

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::meas
package require gablo::logs

namespace eval ::records {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {typical slow fast}
    variable config benches/records.toml
    variable benches {s11_band envelope}
    # the s11_band bench's grid, 7.0 to 9.6 GHz
    variable frequencies {7.0 7.2 7.4 7.6 7.8 8.0 8.2 8.4 8.6 8.8 9.0 9.2 9.4 9.6}
    # start-up points kept per corner
    variable points 300
}

# The signoff command that makes the runs
proc ::records::command {out} {
    variable config
    variable benches
    variable corners
    list signoff sim $config {*}$benches --corner [join $corners ,] -j 2 --out $out
}

# Commit of the tree, with a + when files other than the docs differ from it
proc ::records::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain --untracked-files=no -- . :!doc]
    return $hash[expr {$changed eq "" ? "" : "+"}]
}

# "name = value" lines of a command bench's log
proc ::records::figures {path} {
    if {![file isfile $path]} {
        error "records: $path: no such file"
    }
    set text [::gablo::logs::slurp $path]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::records::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "records: $path has no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "records: $name in $path is not a number ($value)"
    }
    return $value
}

# Folder of one bench at one corner in a signoff output folder
proc ::records::folder {out bench corner} {
    set path [file join $out spec $bench $corner]
    if {![file isdirectory $path]} {
        error "records: no run of $bench at $corner in $out ($path is missing)"
    }
    return $path
}

# Kind of the netlist that a run simulated, by the rule the benches use
proc ::records::netlist_kind {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        error "records: $path: no such file"
    }
    set text [::gablo::logs::slurp $path]
    expr {[regexp -nocase -line {^\s*\.subckt\s+gablo_core\s} $text] ? "extracted" : "schematic"}
}

# One netlist kind over every run, or an error
proc ::records::same_kind {out} {
    variable benches
    variable corners
    set kinds {}
    foreach bench $benches {
        foreach corner $corners {
            dict lappend kinds [netlist_kind [folder $out $bench $corner]] $bench/$corner
        }
    }
    if {[dict size $kinds] != 1} {
        error "records: the runs in $out mix netlists ([join [lmap {kind runs} $kinds {format "%s: %s" $kind [join $runs {, }]}] {; }])"
    }
    return [lindex [dict keys $kinds] 0]
}

# What the tool wrote beside the runs: commit and command
proc ::records::read_run {out} {
    set path [file join $out run.txt]
    if {![file isfile $path]} {
        error "records: $path is missing, so the commit of the runs is unknown"
    }
    set text [::gablo::logs::slurp $path]
    set run {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) (.+)$} $line -> key value]} {
            dict set run $key $value
        }
    }
    foreach key {commit command} {
        if {![dict exists $run $key]} {
            error "records: $path has no $key line"
        }
    }
    return $run
}

proc ::records::header {run kind bench} {
    list "# Made by tools/records.tcl from the $bench bench" \
        "# Command: [dict get $run command]" \
        "# Run: commit [dict get $run commit], $kind core"
}

# Rows of s11_band.csv, and the LO of the 8.0 GHz run at each corner
proc ::records::s11_rows {out} {
    variable corners
    variable frequencies
    set rows {}
    set raised {}
    foreach corner $corners {
        set path [file join [folder $out s11_band $corner] command.log]
        set figures [figures $path]
        dict set raised $corner [figure $figures lo_raised_ghz $path]
        foreach frequency $frequencies {
            set label [string map {. p} $frequency]
            set values [lmap name [list s11_${label}_db zin_${label}_re_ohm zin_${label}_im_ohm] {
                figure $figures $name $path
            }]
            lappend rows [join [list $corner $frequency {*}$values] ,]
        }
    }
    return [list $rows $raised]
}

# The largest peak in each of count equal bins of time, empty bins left out
proc ::records::decimate {times values count} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "records: decimate needs equal lists of at least two points"
    }
    set first [lindex $times 0]
    set width [expr {([lindex $times end] - $first) / double($count)}]
    set kept {}
    foreach time $times value $values {
        set bin [expr {min(int(($time - $first) / $width), $count - 1)}]
        if {![dict exists $kept $bin] || $value > [lindex [dict get $kept $bin] 1]} {
            dict set kept $bin [list $time $value]
        }
    }
    return [dict values $kept]
}

# Rows of startup.csv, and the start-up time of each corner
proc ::records::startup_rows {out} {
    variable corners
    variable points
    set rows {}
    set times {}
    foreach corner $corners {
        set folder [folder $out envelope $corner]
        set path [file join $folder command.log]
        dict set times $corner [figure [figures $path] startup_ns $path]
        set waves [::gablo::meas::read_waves [file join $folder tank_envelope.txt]]
        foreach column {time_ns envelope_v} {
            if {![dict exists $waves $column]} {
                error "records: [file join $folder tank_envelope.txt] has no column $column"
            }
        }
        foreach point [decimate [dict get $waves time_ns] [dict get $waves envelope_v] $points] {
            lassign $point time value
            lappend rows [format "%s,%.4f,%.5g" $corner $time $value]
        }
    }
    return [list $rows $times]
}

proc ::records::write_csv {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.new $path
}

# Both records from the runs in out, into the folder records
proc ::records::write {out records} {
    set run [read_run $out]
    set kind [same_kind $out]

    # both are read before either is written, so a bad run leaves no record
    lassign [s11_rows $out] s11 raised
    lassign [startup_rows $out] startup times

    write_csv [file join $records s11_band.csv] [concat \
        [header $run $kind s11_band] \
        [list "# Differential S11 against 100 ohm, tones at -50 dBm, LO at the trim start point" \
            "# At 8.0 GHz the LO is raised to [join [lmap {corner lo} $raised {format "%.3f GHz (%s)" $lo $corner}] {, }]"] \
        [list corner,f_ghz,s11_db,zin_re_ohm,zin_im_ohm] $s11]
    write_csv [file join $records startup.csv] [concat \
        [header $run $kind envelope] \
        [list "# Tank envelope from the enable edge at the trimmed point, start-up [join [lmap {corner time} $times {format "%s %.2f ns" $corner $time}] {, }]"] \
        [list corner,time_ns,envelope_v] $startup]
}

# The runs, then the records. The commit is taken before the runs start,
# because signoff empties the output folder first.
proc ::records::run {out records} {
    variable root
    set commit [commit]
    set command [command $out]
    cd $root
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "records: [join $command] failed: $message"
    }
    set handle [open [file join $out run.txt] w]
    puts $handle "commit $commit"
    puts $handle "command [join $command]"
    close $handle
    write $out $records
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/records.tcl run|write \[OUT\] \[RECORDS\]"
    lassign $argv action out records
    if {$out eq ""} {
        set out build/records
    }
    if {$records eq ""} {
        set records doc/records
    }
    if {$action ni {run write} || [llength $argv] > 3} {
        puts stderr $usage
        exit 2
    }
    if {[catch {::records::$action $out $records} message]} {
        puts stderr $message
        exit 1
    }
}
