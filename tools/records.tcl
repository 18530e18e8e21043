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

    # band-edge conversion: bench, RF and LO (GHz)
    variable edge_corners {typical slow fast ss_hot ff_hot_low ss_bcs ff_wcs}
    variable edges {conv_7g8 {7.8 7.5} conv_8g8 {8.8 8.5}}

    # large-signal sweep of the 8.3 GHz tone at typical, LO at 8.0 GHz
    variable levels {-40 -35 -30 -25 -20 -15 -10}
    variable level_rf 8.3e9
    variable level_lo 8.0e9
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
    set noun [expr {[string match "* and *" $bench] ? "benches" : "bench"}]
    list "# Made by tools/records.tcl from the $bench $noun" \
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

# Band-edge conversion

# Why a run stopped: the first line of its log that is not a figure
proc ::records::reason {path} {
    foreach line [split [::gablo::logs::slurp $path] \n] {
        if {[string trim $line] ne "" && ![regexp {^\s*\w+\s*=\s*\S+\s*$} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# One row of band_edges.csv, or a failed row with the reason of the run
proc ::records::edge_row {out bench corner} {
    variable edges
    lassign [dict get $edges $bench] rf lo
    set path [file join [folder $out $bench $corner] command.log]
    set figures [figures $path]
    if {![dict exists $figures gain_db]} {
        set why [reason $path]
        if {$why eq ""} {
            error "records: $path has no gain_db and no reason"
        }
        return [list [list $corner $rf $lo failed failed failed failed failed] $why]
    }
    set row [list $corner $rf $lo]
    foreach {name format} {gain_db %.2f lo_ghz %.4f lo_drift_mhz %.3f trim_code %d trim_vtune %.4f} {
        lappend row [format $format [figure $figures $name $path]]
    }
    return [list $row {}]
}

proc ::records::edge_rows {out} {
    variable edges
    variable edge_corners
    set rows {}
    set failures {}
    foreach corner $edge_corners {
        foreach bench [dict keys $edges] {
            lassign [edge_row $out $bench $corner] row why
            lappend rows $row
            if {$why ne ""} {
                lappend failures "$bench at $corner: $why"
            }
        }
    }
    return [list $rows $failures]
}

# The band records' tools: their RST table and their model runs
proc ::records::band {} {
    variable root
    if {![namespace exists ::band]} {
        uplevel #0 [list source [file join $root tools band.tcl]]
    }
}

proc ::records::write_edges {out records} {
    variable edges
    variable edge_corners
    set run [read_run $out]
    set kinds [lsort -unique [concat {*}[lmap corner $edge_corners {
        lmap bench [dict keys $edges] {netlist_kind [folder $out $bench $corner]}
    }]]]
    if {[llength $kinds] != 1} {
        error "records: the band-edge runs in $out mix netlists ([join $kinds {, }])"
    }
    lassign [edge_rows $out] rows failures

    set notes [concat [header $run $kinds "conv_7g8 and conv_8g8"] \
        [list "# Conversion of a -40 dBm tone at the band edges, LO trimmed 300 MHz below it" \
            "# lo_drift_mhz is the LO's move between the halves of the 14 to 34 ns window"] \
        [lmap failure $failures {string cat "# failed: " $failure}]]
    write_csv [file join $records band_edges.csv] [concat $notes \
        [list corner,rf_ghz,lo_ghz,gain_db,lo_measured_ghz,lo_drift_mhz,trim_code,trim_vtune] \
        [lmap row $rows {join $row ,}]]

    set table [lmap row $rows {
        lassign $row corner rf lo gain measured drift code vtune
        list $corner $rf $gain $drift $code $vtune
    }]
    set text "Conversion gain of a -40 dBm tone at the band edges on the $kinds core, with the LO trimmed\
300 MHz below it (7.5 and 8.5 GHz). The drift is the LO's move between the halves of the 14 to 34 ns\
window, which the bench holds within 1 MHz. The figures come from ``[dict get $run command]`` at commit\
[dict get $run commit].\n\n"
    band
    append text [::band::rst_table {Corner {RF (GHz)} {Gain (dB)} {LO drift (MHz)} Code {Vtune (V)}} $table] \n
    foreach failure $failures {
        append text "\n- Failed: $failure"
    }
    write_csv [file join $records band_edges.rst] [list [string trimright $text]]
}

# Runs whose benches may stop, each stop kept in the record with its
# reason, so signoff's exit status is not a verdict here; a missing log
# still fails when the record is written
proc ::records::run_kept {out command} {
    variable root
    set commit [commit]
    cd $root
    catch {exec {*}$command >@ stdout 2>@ stderr}
    set handle [open [file join $out run.txt] w]
    puts $handle "commit $commit\ncommand [join $command]"
    close $handle
}

proc ::records::run_edges {out records} {
    variable edges
    variable edge_corners
    run_kept $out [list signoff sim $::records::config {*}[dict keys $edges] \
        --corner [join $edge_corners ,] -j 2 --out $out]
    write_edges $out $records
}

# Large-signal sweep

# Input level where the gain has fallen 1 dB below its value at the lowest
# level, interpolated between the levels around it, or {} if it never does
proc ::records::compression {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "records: compression needs equal lists of at least two levels"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    foreach x0 [lrange $levels 0 end-1] x1 [lrange $levels 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] {
        if {$x1 <= $x0} {
            error "records: compression levels must rise ($x0, $x1)"
        }
        if {$g1 <= $target} {
            return [expr {$x0 + ($x1 - $x0) * ($g0 - $target) / ($g0 - $g1)}]
        }
    }
    return {}
}

proc ::records::level_bench {level} {
    return level_m[expr {-int($level)}]
}

# Extracted rows at typical: level, gain and LO (MHz), or failed with the
# reason of the run. The trimmed point must be the same for every level.
proc ::records::level_rows {out} {
    variable levels
    set rows {}
    set point {}
    set failures {}
    foreach level $levels {
        set path [file join [folder $out [level_bench $level] typical] command.log]
        set figures [figures $path]
        if {![dict exists $figures gain_db]} {
            set why [reason $path]
            if {$why eq ""} {
                error "records: $path has no gain_db and no reason"
            }
            lappend rows [list $level failed failed]
            lappend failures "$level dBm: $why"
            continue
        }
        set values [lmap name {gain_db trim_lo_ghz lo_shift_mhz trim_code trim_vtune} {figure $figures $name $path}]
        lassign $values gain trimmed shift code vtune
        if {$point eq {}} {
            set point [list $code $vtune]
        } elseif {$point ne [list $code $vtune]} {
            error "records: $path was trimmed to code $code, vtune $vtune, not [join $point {, vtune }]"
        }
        lappend rows [list $level $gain [expr {$trimmed * 1e3 + $shift}]]
    }
    if {$point eq {}} {
        error "records: no level in $out has a figure"
    }
    return [list $rows $point $failures]
}

# The model at one level, as the band records run it
proc ::records::model_level {level} {
    variable level_rf
    variable level_lo
    band
    set tuning [::gablo::bench::choose_code [::band::parameters typical] $level_lo]
    set probes {v(rfp) v(rfn) v(ifp) v(ifn) nmix#lox}
    set chan [::band::open_model level_model typical [list -code [dict get $tuning code] \
        -vtune [dict get $tuning vtune] -tones [list [list $level_rf $level]] -save $probes]]
    set waves [::band::transient $chan level_model $::band::stop $::band::step $probes]
    ::gablo::spice::close_deck $chan
    set result [::band::conversion $waves $level_rf $::band::stop $::band::window]
    list $level [dict get $result gain] [expr {[dict get $result lo] / 1e6}]
}

# Record rows: source, level, gain, LO and its shift from the lowest level
# that has a figure
proc ::records::shifted {source rows} {
    set first {}
    foreach row $rows {
        if {[lindex $row 2] ne "failed"} {
            set first [lindex $row 2]
            break
        }
    }
    lmap row $rows {
        lassign $row level gain lo
        if {$gain eq "failed"} {
            list $source $level failed failed failed
        } else {
            list $source $level [format %.2f $gain] [format %.4f [expr {$lo / 1e3}]] [format %.2f [expr {$lo - $first}]]
        }
    }
}

# The input 1 dB compression point of the rows that have a figure. It is
# not interpolated across a level that failed.
proc ::records::p1db_text {rows} {
    set measured [lmap row $rows {expr {[lindex $row 2] eq "failed" ? [continue] : $row}}]
    set levels [lmap row $measured {lindex $row 1}]
    set gains [lmap row $measured {lindex $row 2}]
    if {[llength $measured] < 2} {
        return "not measured"
    }
    set value [compression $levels $gains]
    if {$value eq {}} {
        return "not reached by [lindex $levels end] dBm"
    }
    set all [lmap row $rows {lindex $row 1}]
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$value >= $low && $value <= $high} {
            if {[lsearch -exact $all $high] - [lsearch -exact $all $low] > 1} {
                return "between $low and $high dBm, not interpolated across the failed levels"
            }
        }
    }
    format "%.1f dBm" $value
}

proc ::records::write_levels {out records model {model_failures {}}} {
    variable levels
    set run [read_run $out]
    set kind [netlist_kind [folder $out [level_bench [lindex $levels 0]] typical]]
    lassign [level_rows $out] extracted point failures
    set circuit [shifted $kind $extracted]
    set behaviour [shifted model $model]
    set p1db [list [p1db_text $circuit] [p1db_text $behaviour]]
    set failed [concat [lmap failure $failures {string cat "$kind at " $failure}] \
        [lmap failure $model_failures {string cat "model at " $failure}]]

    set notes [concat [header $run $kind conv] \
        [list "# Gain and LO of an 8.3 GHz tone against its level at typical, LO 8.0 GHz trimmed with the RF off\
to code [lindex $point 0], vtune [lindex $point 1] V for every level" \
            "# lo_shift_mhz is the LO less the LO at the lowest level; the model does not pull its LO" \
            "# Input 1 dB compression: [lindex $p1db 0] ($kind), [lindex $p1db 1] (model)"] \
        [lmap failure $failed {string cat "# failed: " $failure}]]
    write_csv [file join $records large_signal.csv] [concat $notes \
        [list source,level_dbm,gain_db,lo_ghz,lo_shift_mhz] [lmap row [concat $circuit $behaviour] {join $row ,}]]

    set table [lmap a $circuit b $behaviour {
        list [lindex $a 1] [lindex $a 2] [lindex $a 4] [lindex $b 2] [lindex $b 4]
    }]
    set text "Gain and LO of an 8.3 GHz tone against its available power at typical, on the $kind core and on\
the behavioural model. The LO is trimmed to 8.0 GHz with the RF off (code [lindex $point 0], vtune\
[lindex $point 1] V) and the same point is kept at every level, so the LO shift is the tone's pull\
against the lowest level. A level fails where the pulled LO still moves by more than 1 MHz between the\
halves of the 14 to 34 ns window. The model's LO follows its tuning curve and is not pulled. The input\
1 dB compression point is [lindex $p1db 0] on the $kind core and [lindex $p1db 1] on the model. The\
figures come from ``[dict get $run command]`` at commit [dict get $run commit], and the model runs\
from model/gablo.va with model/gablo_corners.lib in ngspice.\n\n"
    band
    append text [::band::rst_table {{Level (dBm)} {Gain (dB)} {LO shift (MHz)} {Model gain (dB)} {Model LO shift (MHz)}} $table] \n
    foreach failure $failed {
        append text "\n- Failed: $failure"
    }
    write_csv [file join $records large_signal.rst] [list [string trimright $text]]
}

# The model at every level, a failed run kept with its message
proc ::records::model_levels {} {
    variable levels
    set rows {}
    set failures {}
    foreach level $levels {
        if {[catch {model_level $level} row]} {
            lappend rows [list $level failed failed]
            lappend failures "$level dBm: [lindex [split $row \n] 0]"
        } else {
            lappend rows $row
        }
    }
    list $rows $failures
}

proc ::records::run_levels {out records} {
    variable levels
    run_kept $out [list signoff sim $::records::config {*}[lmap level $levels {level_bench $level}] \
        --corner typical -j 2 --out $out]
    write_levels $out $records {*}[model_levels]
}

# The records again from a finished level run, with new model runs
proc ::records::write_levels_again {out records} {
    write_levels $out $records {*}[model_levels]
}

# Wiring resistance

namespace eval ::records {
    variable wired_config benches/wired.toml
    # lo at the band's two ends, bench and {code vtune}
    variable wired_points {lo_low {3 0.1} lo_high {0 1.1}}
    # benches and corners of each signoff run on each netlist
    variable wired_groups {
        lo {benches {lo_low lo_high} corners {typical ff_wcs}}
        conv {benches conv corners typical}
    }
    # lo runs again on the merged C-only netlist of make pex
    variable wired_merged lo
    variable wired_pex build/pex/gablo_core.spice
    # simulations at a time
    variable wired_cores 8
}

# Magic's resistance extraction with every wiring resistor (Rw*) at 1 mohm,
# and their count
proc ::records::zero_wiring {text} {
    set count 0
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match -nocase rw* $line]} {
            if {![regexp -nocase {^(rw\S*\s+\S+\s+\S+\s+)\S+\s*$} $line -> head]} {
                error "records: line $number is not a plain wiring resistor: $line"
            }
            set line ${head}1e-3
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "records: the netlist has no wiring resistors (Rw*)"
    }
    list [join $lines \n] $count
}

# The core's resistance extraction as extracted and at zero wiring, in out
proc ::records::wired_netlists {out} {
    variable root
    variable wired_config
    cd $root
    if {[catch {exec signoff extract -D netlist= $wired_config gablo_core >@ stdout 2>@ stderr} message]} {
        error "records: signoff extract of $wired_config failed: $message"
    }
    set text [::gablo::logs::slurp [file join build extracted gablo_core.spice]]
    lassign [zero_wiring $text] zero count
    file mkdir $out
    write_csv [file join $out as_extracted.spice] [list [string trimright $text]]
    write_csv [file join $out zero_wiring.spice] [list [string trimright $zero]]
    return $count
}

# The signoff command of one group of benches on one netlist
proc ::records::wired_command {out netlist path group cores} {
    variable wired_config
    variable wired_groups
    set spec [dict get $wired_groups $group]
    list signoff sim -D netlist=$path $wired_config {*}[dict get $spec benches] \
        --corner [join [dict get $spec corners] ,] -j $cores --out [file join $out $netlist $group]
}

# Commands started together, each logged beside its folder. A bench that
# stops is kept in the record, so their exit status is not a verdict. Each
# gets /dev/null as its input, because a tool that reads its input would
# wait on an open pipe.
proc ::records::side_by_side {commands logs} {
    set pipes {}
    foreach command $commands log $logs {
        puts [join $command]
        file mkdir [file dirname $log]
        lappend pipes [open |[list sh -c {log=$1; shift; exec "$@" </dev/null >"$log" 2>&1} sh $log {*}$command] r]
    }
    foreach pipe $pipes {
        catch {close $pipe}
    }
}

# The runs, then the records. The merged C-only runs go first, as they take
# seconds; then every group on both netlists, side by side.
proc ::records::run_wired {out records} {
    variable root
    variable wired_groups
    variable wired_merged
    variable wired_pex
    variable wired_cores
    set commit [commit]
    cd $root
    set count [wired_netlists $out]
    puts "records: $count wiring resistors set to 1 mohm in [file join $out zero_wiring.spice]"

    set started [clock seconds]
    set command [wired_command $out merged $wired_pex $wired_merged $wired_cores]
    side_by_side [list $command] [list [file join $out merged $wired_merged.log]]
    set commands {}
    set logs {}
    foreach netlist {as_extracted zero_wiring} {
        foreach group [dict keys $wired_groups] {
            lappend commands [list $netlist [file join $out $netlist.spice] $group]
            lappend logs [file join $out $netlist $group.log]
        }
    }
    set cores [expr {max(1, $wired_cores / [llength $commands])}]
    side_by_side [lmap spec $commands {wired_command $out {*}$spec $cores}] $logs

    set handle [open [file join $out run.txt] w]
    puts $handle "commit $commit\ncommand make wired\nminutes [expr {([clock seconds] - $started) / 60}]"
    close $handle
    write_wired $out $records
}

# Figures of one run, or {failed reason}. A run that printed all of them
# can still have stopped on an LO that had not settled.
proc ::records::wired_run {folder names} {
    set path [file join $folder command.log]
    set figures [figures $path]
    set lines [split [::gablo::logs::slurp $path] \n]
    set stop [lsearch -regexp $lines {has not settled}]
    set missing [lmap name $names {expr {[dict exists $figures $name] ? [continue] : $name}}]
    if {$stop < 0 && [llength $missing] == 0} {
        set values {}
        foreach name $names {
            dict set values $name [figure $figures $name $path]
        }
        return [dict create status ok figures $values]
    }
    if {$stop >= 0} {
        set why [string trim [join [lrange $lines $stop $stop+1] " "]]
    } else {
        set why [reason $path]
    }
    if {$why eq ""} {
        error "records: $path has no [join $missing {, }] and no reason"
    }
    dict create status failed reason $why
}

# Name of the lo bench's figure of one point
proc ::records::point_figure {code vtune} {
    return f_code${code}_vtune[string map {. p} $vtune]_ghz
}

# One record row: bench, corner, netlist, code, vtune and the figures
proc ::records::wired_row {out netlist group bench corner} {
    variable wired_points
    set folder [folder [file join $out $netlist $group] $bench $corner]
    if {$bench eq "conv"} {
        set run [wired_run $folder {gain_db lo_offset_mhz lo_ghz startup_ns trim_code trim_vtune}]
    } else {
        lassign [dict get $wired_points $bench] code vtune
        set run [wired_run $folder [list [point_figure $code $vtune] startup_ns]]
    }
    if {[dict get $run status] eq "failed"} {
        set point [expr {$bench eq "conv" ? {{} {}} : [list $code $vtune]}]
        return [dict create row [list $bench $corner $netlist {*}$point failed failed \
            {*}[expr {$bench eq "conv" ? {failed failed} : {{} {}}}]] reason [dict get $run reason]]
    }
    set figures [dict get $run figures]
    if {$bench eq "conv"} {
        set row [list $bench $corner $netlist [format %d [dict get $figures trim_code]] \
            [format %.4f [dict get $figures trim_vtune]] [format %.4f [dict get $figures lo_ghz]] \
            [format %.2f [dict get $figures startup_ns]] [format %.2f [dict get $figures gain_db]] \
            [format %.2f [dict get $figures lo_offset_mhz]]]
    } else {
        set row [list $bench $corner $netlist $code $vtune \
            [format %.4f [dict get $figures [point_figure $code $vtune]]] \
            [format %.2f [dict get $figures startup_ns]] {} {}]
    }
    dict create row $row reason {}
}

# The first row less the second, figure by figure, under the given name
proc ::records::less {name a b} {
    lassign $a bench corner
    set point [expr {$bench eq "conv" ? {{} {}} : [lrange $a 3 4]}]
    set values [lmap x [lrange $a 5 end] y [lrange $b 5 end] format {%.4f %.2f %.2f %.2f} {
        if {$x eq "" && $y eq ""} {
            string cat
        } elseif {"failed" in [list $x $y]} {
            string cat failed
        } else {
            format $format [expr {$x - $y}]
        }
    }]
    list $bench $corner $name {*}$point {*}$values
}

proc ::records::wired_rows {out} {
    variable wired_groups
    variable wired_merged
    set rows {}
    set failures {}
    dict for {group spec} $wired_groups {
        foreach bench [dict get $spec benches] {
            foreach corner [dict get $spec corners] {
                set found {}
                foreach netlist [concat as_extracted zero_wiring [expr {$group eq $wired_merged ? "merged" : ""}]] {
                    set result [wired_row $out $netlist $group $bench $corner]
                    dict set found $netlist [dict get $result row]
                    if {[dict get $result reason] ne ""} {
                        lappend failures "$bench at $corner, [string map {_ " "} $netlist]: [dict get $result reason]"
                    }
                }
                lappend rows [dict get $found as_extracted] [dict get $found zero_wiring] \
                    [less as_extracted-zero_wiring [dict get $found as_extracted] [dict get $found zero_wiring]]
                if {[dict exists $found merged]} {
                    lappend rows [dict get $found merged] \
                        [less zero_wiring-merged [dict get $found zero_wiring] [dict get $found merged]]
                }
            }
        }
    }
    list $rows $failures
}

proc ::records::write_wired {out records} {
    variable wired_groups
    set run [read_run $out]
    lassign [wired_rows $out] rows failures
    set commit [dict get $run commit]
    set resistors [regexp -all -line -nocase {^rw} [::gablo::logs::slurp [file join $out as_extracted.spice]]]
    set benches [concat {*}[lmap {group spec} $wired_groups {dict get $spec benches}]]
    set when [expr {[string match *+ $commit] ? "at commit [string trimright $commit +], with files changed from it" : "at commit $commit"}]
    if {[dict exists $run minutes]} {
        append when ", in [dict get $run minutes] minutes"
    }

    set notes [concat [list "# Made by tools/records.tcl from the [join $benches {, }] benches of benches/wired.toml" \
            "# Command: [dict get $run command]" \
            "# Run: commit $commit, Magic's resistance extraction of the core ($resistors wiring resistors)"] \
        [list "# as_extracted: the resistance extraction; zero_wiring: the same with every wiring resistor at 1 mohm" \
            "# merged: the C-only netlist of make pex with the fingers of each device merged" \
            "# A-B rows are the first netlist less the second; conv's code and vtune are its trimmed point"] \
        [lmap failure $failures {string cat "# failed: " $failure}]]
    write_csv [file join $records wired.csv] [concat $notes \
        [list bench,corner,netlist,code,vtune_v,lo_ghz,startup_ns,gain_db,lo_offset_mhz] \
        [lmap row $rows {join $row ,}]]

    set names {as_extracted {As extracted} zero_wiring {Zero wiring} merged {Merged C-only}
        as_extracted-zero_wiring {Difference} zero_wiring-merged {Zero wiring less merged}}
    set table [lmap row $rows {
        lassign $row bench corner netlist code vtune lo startup gain offset
        list $bench $corner [dict get $names $netlist] $code $vtune $lo $startup $gain $offset
    }]
    set offsets [lmap row $rows {
        lassign $row bench corner netlist code vtune lo
        expr {$netlist eq "zero_wiring-merged" && $lo ne "failed" ? [format "%.0f MHz (%s at %s)" [expr {$lo * 1e3}] $bench $corner] : [continue]}
    }]
    set text "Magic's resistance extraction of the core carries $resistors wiring resistors, which the C-only\
netlist of the sign-off runs leaves out. We run the lo bench at the band's two ends (code 3, vtune 0.1 V\
and code 0, vtune 1.1 V) at typical and at the ff_wcs crossing, and the conv bench at typical, on the\
extraction as it is and on the same netlist with every wiring resistor at 1 mohm. The difference is\
the first less the second, which is what the wiring costs.

The resistance extraction leaves every finger a device of its own, and the kit's model gives a lone\
finger more gate capacitance than a merged device, so the LO on the zero-wiring netlist runs lower than\
on the merged C-only netlist of make pex. That offset is measured at the same points: [expr {[llength $offsets] ? [join $offsets {, }] : "not measured, as no point ran on both"}].\
The wiring is therefore measured against the zero-wiring netlist, not against the merged one.

The figures come from ``make wired`` (``tclsh tools/records.tcl run_wired``) $when. For conv,\
the code and vtune are the point that its trim reached on each netlist, and the LO offset is its\
distance from 8.0 GHz.\n\n"
    band
    append text [::band::rst_table {Bench Corner Netlist Code {Vtune (V)} {LO (GHz)} {Start-up (ns)} {Gain (dB)} {LO offset (MHz)}} $table] \n
    foreach failure $failures {
        append text "\n- Failed: $failure"
    }
    write_csv [file join $records wired.rst] [list [string trimright $text]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/records.tcl run|write|run_edges|write_edges|run_levels|write_levels_again|run_wired|write_wired \[OUT\] \[RECORDS\]"
    lassign $argv action out records
    if {$out eq ""} {
        set out build/records
    }
    if {$records eq ""} {
        set records doc/records
    }
    if {$action ni {run write run_edges write_edges run_levels write_levels_again run_wired write_wired} || [llength $argv] > 3} {
        puts stderr $usage
        exit 2
    }
    if {[catch {::records::$action $out $records} message]} {
        puts stderr $message
        exit 1
    }
}
