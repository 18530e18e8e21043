#!/usr/bin/env tclsh
# band: the model's band sweeps and records, checked against the extracted core

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
package require gablo::model
package require gablo::logs

namespace eval ::band {
    namespace import ::gablo::meas::* ::gablo::bench::difference
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable usage {usage: tclsh tools/band.tcl ?-checks run|reuse? ?-records DIR?}
    variable corners {typical slow fast}
    variable records doc/records
    variable check_folder build/band/check

    # model runs
    variable step 1e-12
    variable stop 34e-9
    variable window 20e-9

    # sweeps
    variable band_rf {7.8e9 7.9e9 8.0e9 8.1e9 8.2e9 8.3e9 8.4e9 8.5e9 8.6e9 8.7e9 8.8e9}
    variable if_offset 300e6
    variable tuning_vtune {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
    variable wanted {8.3e9 -40}
    variable lo_target 8.0e9
    variable two_tones {8.30e9 8.32e9}
    variable two_levels {-45 -40 -35 -30 -25 -20 -15}
    variable two_stop 64e-9
    variable two_window 50e-9
    variable blockers {6.5e9 7.0e9 7.5e9 9.0e9 9.5e9}
    variable blocker_levels {-40 -35 -30 -27 -25 -20}

    # A third-order product below this share of its tones is the solver's
    # floor, not the model's cubic
    variable im3_floor 1e-6

    # Extracted checks: bench, figure and the model's point it stands beside
    variable checks {
        conv_7g8    {sweep gain figure gain_db point 7.8e9 corners {typical slow fast}}
        conv        {sweep gain figure gain_db point 8.3e9 corners {typical}}
        conv_8g8    {sweep gain figure gain_db point 8.8e9 corners {typical slow fast}}
        noise_7g8   {sweep nf figure nf_dsb_db point 7.8e9 corners {typical slow fast}}
        noise       {sweep nf figure nf_dsb_db point 8.3e9 corners {typical}}
        noise_8g8   {sweep nf figure nf_dsb_db point 8.8e9 corners {typical slow fast}}
        iip3_m35    {sweep iip3 figure iip3_dbm point -35 corners {typical}}
        iip3        {sweep iip3 figure iip3_dbm point -30 corners {typical}}
        iip3_m25    {sweep iip3 figure iip3_dbm point -25 corners {typical}}
        blocker_6g5 {sweep blocker figure gain_db point {6.5e9 -27} corners {typical}}
        blocker_7g0 {sweep blocker figure gain_db point {7.0e9 -30} corners {typical}}
        blocker_9g5 {sweep blocker figure gain_db point {9.5e9 -30} corners {typical}}
    }
}

# Model parameters

# Parameter defaults of the Verilog-A model, which stand in for any that
# the corner library leaves out
proc ::band::va_defaults {path} {
    if {![file isfile $path]} {
        error "va_defaults: $path is missing"
    }
    set text [::gablo::logs::slurp $path]
    set defaults [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*parameter\s+(\S+)\s+([^;]*);\s*(//.*)?$} $line -> type rest]} {
            continue
        }
        foreach declaration [split $rest ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+from\s+.*)?\s*$} $declaration -> name value]
                    || ![string is double -strict $value]} {
                error "va_defaults: $path line $number: cannot read '[string trim $line]'"
            }
            dict set defaults $name $value
        }
    }
    if {[dict size $defaults] == 0} {
        error "va_defaults: $path declares no parameter"
    }
    return $defaults
}

# Model parameters at a corner: the library's, over the model's defaults
proc ::band::parameters {corner} {
    variable root
    set defaults [va_defaults [file join $root model gablo.va]]
    set library [::gablo::model::read_lib [file join $root model gablo_corners.lib] $corner]
    return [dict merge $defaults $library]
}

# Measurements

# DSB noise figure from the parts at the port. The source resistors sit at
# the corner temperature in ngspice, so they are scaled to 290 K, and the IF
# load belongs to the next stage.
proc ::band::noise_figure {parts celsius} {
    set scale [expr {290.0 / ($celsius + 273.15)}]
    set source 0.0
    set added 0.0
    dict for {name power} $parts {
        if {[string match rsrc* $name]} {
            set source [expr {$source + $power * $scale}]
        } elseif {![string match rload* $name]} {
            set added [expr {$added + $power}]
        }
    }
    if {$source <= 0} {
        error "noise_figure: no noise from the source resistors"
    }
    return [expr {10.0 * log10(($source + $added) / $source)}]
}

# Figures a bench printed as name = value
proc ::band::read_log {path} {
    if {![file isfile $path]} {
        error "read_log: $path is missing"
    }
    set text [::gablo::logs::slurp $path]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Why a bench stopped: the first line of its log that is neither a figure
# nor a trim trace. A Tcl error's first line is its message.
proc ::band::log_message {path} {
    if {![file isfile $path]} {
        return {}
    }
    set text [::gablo::logs::slurp $path]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [regexp {^[A-Za-z_][A-Za-z0-9_]* = \S+$} $line]
                || [string match "trial code *" $line]} {
            continue
        }
        return [string trim $line]
    }
    return {}
}

# The runs that signoff sim reports as failed, by bench and corner
proc ::band::signoff_failures {lines} {
    set failed {}
    foreach line $lines {
        if {[regexp {^(\S+) (\S+): (the command of bench .*)$} $line -> bench corner message]} {
            regsub {; see \S+$} $message {} message
            dict set failed "$bench $corner" $message
        }
    }
    return $failed
}

# Records

proc ::band::format_csv {comments header rows} {
    set text ""
    foreach comment $comments {
        append text "# $comment\n"
    }
    append text [join $header ,] \n
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "format_csv: row '$row' has [llength $row] fields, the header [llength $header]"
        }
        foreach field $row {
            if {[string first , $field] >= 0 || [string first \n $field] >= 0} {
                error "format_csv: field '$field' holds a comma or a line end"
            }
        }
        append text [join $row ,] \n
    }
    return $text
}

# A record's '#' lines and its rows as dicts, for the expected header
proc ::band::read_csv {path header} {
    if {![file isfile $path]} {
        error "read_csv: $path is missing"
    }
    set text [::gablo::logs::slurp $path]
    set comments {}
    set rows {}
    set seen 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {!$seen && [string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set fields [split $line ,]
        if {!$seen} {
            foreach name $header {
                if {$name ni $fields} {
                    error "read_csv: $path line $number: the header has no column $name"
                }
            }
            set names $fields
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "read_csv: $path line $number: [llength $fields] fields, the header has [llength $names]"
        }
        set row {}
        foreach name $names field $fields {
            dict set row $name $field
        }
        lappend rows $row
    }
    if {!$seen} {
        error "read_csv: $path has no header row"
    }
    if {![llength $rows]} {
        error "read_csv: $path has no rows"
    }
    return [dict create comments $comments rows $rows]
}

# An RST simple table. A blank cell would continue the row above, so it is
# written as two dots.
proc ::band::rst_table {header rows} {
    set widths [lmap label $header {string length $label}]
    set cells {}
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "rst_table: row '$row' has [llength $row] cells, the header [llength $header]"
        }
        set row [lmap cell $row {
            if {[string trim $cell] eq ""} {
                set cell ..
            }
            set cell
        }]
        lappend cells $row
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [Line $header $widths] $rule
    foreach row $cells {
        lappend lines [Line $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc ::band::Line {cells widths} {
    string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]
}

proc ::band::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
}

# One error row of the check record: model less extracted, or the failure
proc ::band::check_row {sweep corner point model extracted unit format} {
    set row [list $sweep $corner $point]
    foreach value [list $model $extracted] {
        if {[string is double -strict $value]} {
            lappend row [format $format $value]
        } else {
            lappend row failed
        }
    }
    if {[string is double -strict $model] && [string is double -strict $extracted]} {
        lappend row [format [string map {% %+} $format] [expr {$model - $extracted}]]
    } else {
        lappend row ""
    }
    lappend row $unit
    return $row
}

# The run

proc ::band::git {args} {
    variable root
    exec git -C $root {*}$args
}

# The commit, and whether the worktree differs from it outside the records
proc ::band::revision {} {
    variable records
    set commit [git rev-parse --short HEAD]
    set changed [git status --porcelain --untracked-files=no -- . ":!$records"]
    if {[string trim $changed] ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

# The corner library as the model runs read it. One that is not committed
# is named by its first line too.
proc ::band::library {} {
    variable root
    set path model/gablo_corners.lib
    if {![file isfile [file join $root $path]]} {
        error "$path is missing"
    }
    set state [git status --porcelain -- $path]
    if {[string trim $state] eq ""} {
        return "$path as committed at [git log -1 --format=%h -- $path]"
    }
    set handle [open [file join $root $path]]
    gets $handle first
    close $handle
    set first [string trim [string trimleft $first *]]
    if {[string range [string trimleft $state] 0 1] eq "??"} {
        return "$path, untracked, whose first line reads '$first'"
    }
    return "$path, modified since commit [git log -1 --format=%h -- $path], whose first line reads '$first'"
}

# The model in the benches' fixture at a corner, with the corner's own
# header and the library's section for it
proc ::band::open_model {name corner options} {
    variable root
    set ::env(CORNER) $corner
    set lib [file join $root model gablo_corners.lib]
    set body [::gablo::bench::model_stack ".lib $lib $corner" {*}$options]
    return [::gablo::bench::open_session $name $body model]
}

proc ::band::transient {chan name stop step probes} {
    set file [file join [::gablo::bench::workdir $name] $name.txt]
    ::gablo::spice::tran $chan $file $stop $step $probes
}

# LO and gain of the tone at rf over the window before stop, as the conv
# bench takes them. With a blocker, its IF and both sum frequencies are
# fitted beside the wanted tone's.
proc ::band::conversion {waves rf stop window {blocker {}}} {
    set time [dict get $waves time]
    set start [expr {$stop - $window}]
    set steady [steady_frequency $time [dict get $waves nmix#lox] $start \
        [expr {0.5 * ($start + $stop)}] $stop $::gablo::bench::drift_limit]
    set lo [dict get $steady frequency]
    set if_frequency [expr {abs($rf - $lo)}]
    set if_periods [whole_periods $if_frequency $window]
    set rf_periods [whole_periods $rf $window]
    set output [difference $waves v(ifp) v(ifn)]
    set port [difference $waves v(rfp) v(rfn)]
    if {$blocker eq {}} {
        set rf_amplitude [dict get [dft $time $port $rf $stop $rf_periods] amp]
        set if_amplitude [dict get [dft $time $output $if_frequency $stop $if_periods] amp]
    } else {
        set if_amplitude [lindex [::gablo::bench::fitted $time $output \
            [list $if_frequency [expr {abs($blocker - $lo)}] [expr {$rf + $lo}] [expr {$blocker + $lo}]] \
            [expr {$stop - $if_periods / $if_frequency}] $stop] 0]
        set rf_amplitude [lindex [::gablo::bench::fitted $time $port [list $rf $blocker] \
            [expr {$stop - $rf_periods / $rf}] $stop] 0]
    }
    return [dict create lo $lo gain [db20 [expr {$if_amplitude / $rf_amplitude}]]]
}

# Gain and noise figure at one RF with the LO below it
proc ::band::band_point {corner rf} {
    variable if_offset
    variable stop
    variable step
    variable window
    set tuning [::gablo::bench::choose_code [parameters $corner] [expr {$rf - $if_offset}]]
    set probes {v(rfp) v(rfn) v(ifp) v(ifn) nmix#lox}
    set chan [open_model band_gain $corner [list -code [dict get $tuning code] \
        -vtune [dict get $tuning vtune] -tones [list [list $rf -40]] -save $probes]]
    set waves [transient $chan band_gain $stop $step $probes]
    set result [conversion $waves $rf $stop $window]

    # The model's noise is a current across its RF port and its mixing is
    # not small-signal, so .noise is taken at the port, against the source
    set text [::gablo::spice::send $chan \
        "reset\ndelete all\ndestroy all\nnoise v(rfp,rfn) vtp1 lin 2 [expr {$rf - 1e6}] [expr {$rf + 1e6}] 1\nprint all"]
    ::gablo::spice::close_deck $chan
    dict set result nf [noise_figure [::gablo::spice::noise_parts $text] [::gablo::bench::temperature]]
    return $result
}

# The LO of one code at every vtune point, in one run: vtune steps along the
# points and each is held long enough for two measured windows. The model's
# LO runs from the first picosecond and follows vtune at once.
proc ::band::tuning_run {corner code points} {
    variable step
    set first 1.5e-9
    set hold 1.5e-9
    set measure 1.3e-9
    set edge 10e-12
    set pwl [list 0 [lindex $points 0]]
    set ends [list $first]
    set time $first
    foreach vtune [lrange $points 1 end] {
        lappend pwl [format %.6g $time] [lindex $pwl end]
        lappend pwl [format %.6g [expr {$time + $edge}]] $vtune
        set time [expr {$time + $hold}]
        lappend ends $time
    }
    set probes {nmix#lox}
    set body [::gablo::bench::model_stack ".lib [file join $::band::root model gablo_corners.lib] $corner" \
        -code $code -vtune [lindex $points 0] -save $probes]
    if {![regsub -line {^vvtune vtune 0 dc \{vtune\}$} $body "vvtune vtune 0 pwl([join $pwl { }])" body]} {
        error "tuning_run: the fixture has no vtune source to step"
    }
    set ::env(CORNER) $corner
    set chan [::gablo::bench::open_session tuning_model $body model]
    set waves [transient $chan tuning_model $time $step $probes]
    ::gablo::spice::close_deck $chan
    set frequencies {}
    foreach end $ends {
        set start [expr {$end - $measure}]
        set steady [steady_frequency [dict get $waves time] [dict get $waves nmix#lox] $start \
            [expr {0.5 * ($start + $end)}] $end $::gablo::bench::drift_limit]
        lappend frequencies [dict get $steady frequency]
    }
    return $frequencies
}

# IF tones and third-order products of two tones at one level, over a window
# that holds a whole number of periods of their spacing
proc ::band::two_tone {corner level} {
    variable two_tones
    variable two_stop
    variable two_window
    variable step
    variable lo_target
    variable im3_floor
    set tuning [::gablo::bench::choose_code [parameters $corner] $lo_target]
    set probes {v(ifp) v(ifn) nmix#lox}
    set chan [open_model iip3_model $corner [list -code [dict get $tuning code] -vtune [dict get $tuning vtune] \
        -tones [lmap tone $two_tones {list $tone $level}] -save $probes]]
    set waves [transient $chan iip3_model $two_stop $step $probes]
    ::gablo::spice::close_deck $chan
    set time [dict get $waves time]
    set start [expr {$two_stop - $two_window}]
    set lo [dict get [steady_frequency $time [dict get $waves nmix#lox] $start \
        [expr {0.5 * ($start + $two_stop)}] $two_stop $::gablo::bench::drift_limit] frequency]
    # the IF tones and products, with their partners at the sum frequency
    lassign $two_tones tone1 tone2
    set inputs [list $tone1 $tone2 [expr {2 * $tone1 - $tone2}] [expr {2 * $tone2 - $tone1}]]
    set frequencies [concat [lmap rf $inputs {expr {$rf - $lo}}] [lmap rf $inputs {expr {$rf + $lo}}]]
    lassign [::gablo::bench::fitted $time [difference $waves v(ifp) v(ifn)] $frequencies $start $two_stop] \
        if1 if2 im3_low im3_high
    set fundamental [expr {0.5 * ($if1 + $if2)}]
    set product [expr {0.5 * ($im3_low + $im3_high)}]
    if {$product < $im3_floor * $fundamental} {
        error [format "the model gives no third-order product above the solver's floor (%.0f dBc) at %g dBm" \
            [db20 $im3_floor] $level]
    }
    set if_dbm [dbm $fundamental 2000.0]
    set im3_dbm [dbm $product 2000.0]
    return [dict create if_dbm $if_dbm im3_dbm $im3_dbm iip3 [expr {$level + 0.5 * ($if_dbm - $im3_dbm)}]]
}

# Gain of the wanted tone, with a blocker {HZ DBM} or none
proc ::band::blocked {corner blocker} {
    variable wanted
    variable lo_target
    variable stop
    variable step
    variable window
    set tuning [::gablo::bench::choose_code [parameters $corner] $lo_target]
    set tones [list $wanted]
    if {[llength $blocker]} {
        lappend tones $blocker
    }
    set probes {v(rfp) v(rfn) v(ifp) v(ifn) nmix#lox}
    set chan [open_model blocker_model $corner [list -code [dict get $tuning code] \
        -vtune [dict get $tuning vtune] -tones $tones -save $probes]]
    set waves [transient $chan blocker_model $stop $step $probes]
    ::gablo::spice::close_deck $chan
    return [dict get [conversion $waves [lindex $wanted 0] $stop $window [lindex $blocker 0]] gain]
}

# Run a piece of a sweep. A failure is kept with its message and the sweep
# goes on.
proc ::band::attempt {label script} {
    variable failures
    if {[catch {uplevel 1 $script} result]} {
        set message [lindex [split $result \n] 0]
        puts "band: $label failed: $message"
        lappend failures "$label: $message"
        return {}
    }
    return $result
}

proc ::band::elapsed {start} {
    format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc ::band::ghz {hertz} {
    format %.1f [expr {$hertz / 1e9}]
}

# Model sweeps: each returns its rows

proc ::band::sweep_band {} {
    variable corners
    variable band_rf
    set rows {}
    foreach corner $corners {
        foreach rf $band_rf {
            set label "band $corner rf [ghz $rf] GHz"
            set point [attempt $label {band_point $corner $rf}]
            if {$point eq {}} {
                lappend rows [list $corner [ghz $rf] failed failed failed model]
                continue
            }
            lappend rows [list $corner [ghz $rf] [format %.4f [expr {[dict get $point lo] / 1e9}]] \
                [format %.3f [dict get $point gain]] [format %.3f [dict get $point nf]] model]
            puts [format "band: %-8s rf %s GHz: lo %.4f GHz, gain %.3f dB, nf %.3f dB" $corner [ghz $rf] \
                [expr {[dict get $point lo] / 1e9}] [dict get $point gain] [dict get $point nf]]
        }
    }
    return $rows
}

proc ::band::sweep_tuning {extra} {
    variable corners
    variable tuning_vtune
    set rows {}
    foreach corner $corners {
        foreach code {0 1 2 3} {
            set points $tuning_vtune
            if {[dict exists $extra $corner $code]} {
                set points [lsort -real -unique [concat $points [dict get $extra $corner $code]]]
            }
            set frequencies [attempt "tuning $corner code $code" {tuning_run $corner $code $points}]
            foreach vtune $points frequency $frequencies {
                set value failed
                if {$frequency ne {}} {
                    set value [format %.5f [expr {$frequency / 1e9}]]
                }
                lappend rows [list $corner $code [format [expr {[on_grid $vtune] ? "%.1f" : "%g"}] $vtune] $value]
            }
            if {[llength $frequencies]} {
                puts [format "band: tuning %-8s code %d: %.4f to %.4f GHz" $corner $code \
                    [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}]]
            }
        }
    }
    return $rows
}

proc ::band::sweep_iip3 {} {
    variable two_levels
    set rows {}
    foreach level $two_levels {
        set point [attempt "iip3 typical at $level dBm" {two_tone typical $level}]
        if {$point eq {}} {
            lappend rows [list typical $level failed failed failed]
            continue
        }
        lappend rows [list typical $level [format %.3f [dict get $point if_dbm]] \
            [format %.3f [dict get $point im3_dbm]] [format %.3f [dict get $point iip3]]]
        puts [format "band: iip3 typical at %d dBm: if %.2f dBm, im3 %.2f dBm, iip3 %.2f dBm" $level \
            [dict get $point if_dbm] [dict get $point im3_dbm] [dict get $point iip3]]
    }
    return $rows
}

proc ::band::sweep_blocker {} {
    variable blockers
    variable blocker_levels
    variable reference
    set reference [attempt "blocker typical reference" {blocked typical {}}]
    if {$reference ne {}} {
        puts [format "band: blocker typical, no blocker: gain %.3f dB" $reference]
    }
    set rows {}
    foreach frequency $blockers {
        foreach level $blocker_levels {
            set gain [attempt "blocker typical [ghz $frequency] GHz at $level dBm" \
                {blocked typical [list $frequency $level]}]
            if {$gain eq {}} {
                lappend rows [list typical [ghz $frequency] $level failed failed]
                continue
            }
            set desense failed
            if {$reference ne {}} {
                set desense [string map {-0.000 0.000} [format %.3f [expr {$reference - $gain}]]]
            }
            lappend rows [list typical [ghz $frequency] $level [format %.3f $gain] $desense]
            puts [format "band: blocker typical %s GHz at %d dBm: gain %.3f dB, desense %s dB" \
                [ghz $frequency] $level $gain $desense]
        }
    }
    return $rows
}

# Extracted checks through signoff, at most two simulations at a time
proc ::band::signoff_sim {benches corners out} {
    set command [list signoff sim benches/records.toml {*}$benches --corner [join $corners ,] -j 2 --out $out]
    puts "band: [join $command]"
    set chan [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $chan line] >= 0} {
        puts "  $line"
        flush stdout
        lappend lines $line
    }
    # signoff sim exits 1 when any bench fails; those are read back per run
    catch {close $chan}
    return $lines
}

proc ::band::run_checks {} {
    variable checks
    variable check_folder
    file delete -force $check_folder
    file mkdir $check_folder
    set typical {}
    set corners {}
    dict for {bench check} $checks {
        lappend typical $bench
        if {"slow" in [dict get $check corners]} {
            lappend corners $bench
        }
    }
    set lines [signoff_sim $typical {typical} [file join $check_folder typical]]
    lappend lines {*}[signoff_sim $corners {slow fast} [file join $check_folder slow_fast]]
    write_file [file join $check_folder signoff.log] [join $lines \n]\n
    write_file [file join $check_folder run.txt] "[revision]\n"
}

# Each check's figure, or its failure, by bench and corner
proc ::band::check_results {} {
    variable checks
    variable check_folder
    set failed [signoff_failures [split [::gablo::logs::slurp [file join $check_folder signoff.log]] \n]]
    set results {}
    dict for {bench check} $checks {
        foreach corner [dict get $check corners] {
            set folder [expr {$corner eq "typical" ? "typical" : "slow_fast"}]
            set log [file join $check_folder $folder spec $bench $corner command.log]
            set figure [dict get $check figure]
            if {[dict exists $failed "$bench $corner"]} {
                set message [log_message $log]
                if {$message eq {}} {
                    set message [dict get $failed "$bench $corner"]
                }
                dict set results $bench $corner [list failed $message]
            } elseif {![file isfile $log]} {
                dict set results $bench $corner [list failed "no log $log"]
            } elseif {![dict exists [read_log $log] $figure]} {
                dict set results $bench $corner [list failed "no $figure in $log"]
            } else {
                dict set results $bench $corner [list ok [dict get [read_log $log] $figure]]
            }
        }
    }
    return $results
}

# The model's figure at a check's point, from the sweeps' rows
proc ::band::model_figure {tables sweep corner point} {
    switch -- $sweep {
        gain - nf {
            set column [expr {$sweep eq "gain" ? 3 : 4}]
            foreach row [dict get $tables band] {
                if {[lindex $row 0] eq $corner && [lindex $row 1] eq [ghz $point]} {
                    return [lindex $row $column]
                }
            }
        }
        iip3 {
            foreach row [dict get $tables iip3] {
                if {[lindex $row 0] eq $corner && [lindex $row 1] == $point} {
                    return [lindex $row 4]
                }
            }
        }
        blocker - desense {
            lassign $point frequency level
            set column [expr {$sweep eq "blocker" ? 3 : 4}]
            foreach row [dict get $tables blocker] {
                if {[lindex $row 0] eq $corner && [lindex $row 1] eq [ghz $frequency] && [lindex $row 2] == $level} {
                    return [lindex $row $column]
                }
            }
        }
    }
    error "model_figure: no model point for $sweep at $corner, $point"
}

proc ::band::point_label {sweep point} {
    switch -- $sweep {
        gain - nf {
            return "rf [ghz $point] GHz"
        }
        iip3 {
            return "pin $point dBm"
        }
        default {
            lassign $point frequency level
            return "blocker [ghz $frequency] GHz at $level dBm"
        }
    }
}

# The check record's rows, printed as they are made
proc ::band::compare {tables results tuning_records} {
    variable checks
    variable failures
    set rows {}
    set units {gain dB nf dB iip3 dBm blocker dB desense dB}
    set reference {}
    if {[dict exists $results conv typical] && [lindex [dict get $results conv typical] 0] eq "ok"} {
        set reference [lindex [dict get $results conv typical] 1]
    }
    dict for {bench check} $checks {
        set sweep [dict get $check sweep]
        set point [dict get $check point]
        foreach corner [dict get $check corners] {
            lassign [dict get $results $bench $corner] status value
            set extracted $value
            if {$status ne "ok"} {
                set extracted failed
                lappend failures "extracted $bench at $corner: $value"
            }
            set model [model_figure $tables $sweep $corner $point]
            lappend rows [Report [check_row $sweep $corner [point_label $sweep $point] $model $extracted \
                [dict get $units $sweep] %.3f]]
            if {$sweep eq "blocker"} {
                # desense against the conv bench's own gain without a blocker
                set loss failed
                if {$status eq "ok" && $reference ne {}} {
                    set loss [expr {$reference - $value}]
                }
                lappend rows [Report [check_row desense $corner [point_label $sweep $point] \
                    [model_figure $tables desense $corner $point] $loss dB %.3f]]
            }
        }
    }

    # the model's tuning curves at the extracted tuning points
    if {$tuning_records ne {}} {
        foreach row [dict get $tuning_records rows] {
            set corner [dict get $row corner]
            set code [dict get $row code]
            set vtune [dict get $row vtune_v]
            set model failed
            foreach entry [dict get $tables tuning] {
                lassign $entry c k v f
                if {$c eq $corner && $k eq $code && abs($v - $vtune) < 1e-6} {
                    set model [expr {[string is double -strict $f] ? $f * 1e3 : "failed"}]
                }
            }
            set extracted [dict get $row f_ghz]
            set extracted [expr {[string is double -strict $extracted] ? $extracted * 1e3 : "failed"}]
            lappend rows [Report [check_row tuning $corner "code $code vtune $vtune V" $model $extracted MHz %.2f]]
        }
    }
    return $rows
}

proc ::band::Report {row} {
    lassign $row sweep corner point model extracted error unit
    if {$error eq ""} {
        puts "band: check $sweep $corner $point: model $model, extracted $extracted $unit, no error figure"
    } else {
        puts "band: check $sweep $corner $point: model $model, extracted $extracted $unit, error $error $unit"
    }
    return $row
}

proc ::band::on_grid {vtune} {
    variable tuning_vtune
    foreach point $tuning_vtune {
        if {abs($point - $vtune) < 1e-6} {
            return 1
        }
    }
    return 0
}

# Extracted tuning points the model should also run at, by corner and code
proc ::band::extra_points {tuning_records} {
    set extra {}
    if {$tuning_records eq {}} {
        return $extra
    }
    foreach row [dict get $tuning_records rows] {
        foreach key {corner code vtune_v} {
            set value($key) [dict get $row $key]
        }
        if {![string is double -strict $value(vtune_v)] || $value(code) ni {0 1 2 3}} {
            error "tuning record: '$value(code)' and '$value(vtune_v)' are no code and vtune"
        }
        set points {}
        if {[dict exists $extra $value(corner) $value(code)]} {
            set points [dict get $extra $value(corner) $value(code)]
        }
        dict set extra $value(corner) $value(code) [concat $points [list $value(vtune_v)]]
    }
    return $extra
}

# RST tables for the datasheet

proc ::band::Pivot {rows key_columns corner_column value_column corners} {
    set table {}
    set order {}
    foreach row $rows {
        set key [lmap column $key_columns {lindex $row $column}]
        if {$key ni $order} {
            lappend order $key
        }
        dict set table $key [lindex $row $corner_column] [lindex $row $value_column]
    }
    lmap key $order {
        concat $key [lmap corner $corners {
            if {[dict exists $table $key $corner]} {
                dict get $table $key $corner
            } else {
                string cat
            }
        }]
    }
}

# One record: its csv with the '#' lines and its RST table, led by a sentence
proc ::band::record {name title header rows sentence table_header table_rows prefix} {
    variable records
    variable failures
    variable stamp
    set comments [concat [list $title] [dict get $stamp lines]]
    foreach failure $failures {
        if {$prefix eq {} || [string match "$prefix *" $failure]} {
            lappend comments "failed: $failure"
        }
    }
    write_file [file join $records $name.csv] [format_csv $comments $header $rows]
    append sentence " The figures come from ``[dict get $stamp command]`` at [dict get $stamp run],\
with [dict get $stamp library]."
    set text "$sentence\n\n[rst_table $table_header $table_rows]\n"
    foreach failure $failures {
        if {$prefix eq {} || [string match "$prefix *" $failure]} {
            append text "\n- Failed: $failure"
        }
    }
    write_file [file join $records $name.rst] [string trimright $text]\n
}

proc ::band::model_records {tables} {
    variable corners
    variable blocker_levels
    variable reference

    set band [dict get $tables band]
    set gains [Pivot $band {1} 0 3 $corners]
    set figures [Pivot $band {1} 0 4 $corners]
    record band_gain "Conversion gain and DSB noise figure of the model across the RF band, LO 300 MHz below the RF" \
        {corner rf_ghz lo_ghz gain_db nf_dsb_db source} $band \
        "Conversion gain and DSB noise figure of the Verilog-A model for a -40 dBm tone, with the LO 300 MHz\
below it at the bank code and vtune where the model's own tuning curve meets it. The model's noise is\
white and referred to its input, so its noise figure is the same at every RF." \
        {{RF (GHz)} {Gain, typical (dB)} {Gain, slow (dB)} {Gain, fast (dB)} {NF, typical (dB)} {NF, slow (dB)} {NF, fast (dB)}} \
        [lmap gain $gains figure $figures {concat $gain [lrange $figure 1 end]}] band

    set grid [lmap row [dict get $tables tuning] {
        expr {[on_grid [lindex $row 2]] ? $row : [continue]}
    }]
    record tuning_model "LO frequency of the model at every bank code and vtune point" \
        {corner code vtune_v f_ghz} $grid \
        "LO frequency (GHz) of the Verilog-A model at each bank code and vtune, measured in a simulation\
of the model." \
        {Code {Vtune (V)} Typical Slow Fast} [Pivot $grid {1 2} 0 3 $corners] tuning

    record iip3_model "Two-tone IIP3 of the model, tones at 8.30 and 8.32 GHz, IF powers into the 2 kohm load" \
        {corner pin_dbm if_dbm im3_dbm iip3_dbm} [dict get $tables iip3] \
        "Two equal tones at 8.30 and 8.32 GHz on the Verilog-A model at typical, with the LO at 8.0 GHz.\
The IF and third-order powers are those into the 2 kohm load, and the tone power is the available power\
of each tone. Where the two tones together pass the peak of the model's cubic, beyond which it is flat,\
the third-order product no longer rises three times as fast as the tones, and the IIP3 there is no\
extrapolation." \
        {{Tone (dBm)} {IF (dBm)} {IM3 (dBm)} {IIP3 (dBm)}} [lmap row [dict get $tables iip3] {lrange $row 1 end}] iip3

    set gain failed
    if {$reference ne {}} {
        set gain [format %.3f $reference]
    }
    record blocker "Gain of the 8.3 GHz -40 dBm wanted tone on the model with the LO at 8.0 GHz and one blocker,\
against $gain dB without a blocker" \
        {corner blocker_ghz blocker_dbm gain_db desense_db} [dict get $tables blocker] \
        "Desensitisation (dB) of the 8.3 GHz, -40 dBm wanted tone by one blocker, on the Verilog-A model at\
typical with the LO at 8.0 GHz. It is the loss of gain against the $gain dB without a blocker. Note that\
the model's LO is not pulled by a blocker, unlike the circuit's, so only the model's compression\
desensitises it. The transconductor's cubic acts behind the input network, and the quad's on the IF\
nodes behind the pole at which its third-order products fall, so a blocker converted far from the IF\
hardly reaches the quad's cubic." \
        [concat {{Blocker (GHz)}} [lmap level $blocker_levels {string cat $level " dBm"}]] \
        [Pivot [dict get $tables blocker] {1} 2 4 $blocker_levels] blocker
}

proc ::band::main {arguments} {
    variable root
    variable records
    variable failures {}
    variable usage
    variable check_folder
    variable stamp

    set options [dict create -checks run -records $records]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    if {[dict get $options -checks] ni {run reuse}} {
        error $usage
    }
    set records [dict get $options -records]
    cd $root
    if {[dict get $options -checks] eq "reuse" && ![file isfile [file join $check_folder run.txt]]} {
        error "no extracted runs to reuse in $check_folder: run make band once with CHECKS=run"
    }

    # corner overrides in the environment would move every model run's corner
    foreach name {TEMP VDD PROCESS RES CAP HBT VLOGIC RELTOL SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }

    set run [revision]
    set library [library]
    set command [string trimright "make band (tclsh tools/band.tcl [join $arguments]"]
    append command ")"
    set stamp [dict create run $run library $library command $command \
        lines [list "generator: tools/band.tcl" "command: $command" "run: model at $run, model/gablo.va with $library"]]
    puts "band: $run, model/gablo.va with $library"

    set tuning_path [file join $records tuning.csv]
    set tuning_records {}
    if {[file exists $tuning_path]} {
        set tuning_records [read_csv $tuning_path {corner code vtune_v f_ghz}]
    } else {
        puts "band: $tuning_path is not there, so the tuning curves have no extracted check"
    }

    # model sweeps
    set times {}
    set tables {}
    foreach {name script} {
        tuning {sweep_tuning [extra_points $tuning_records]}
        band {sweep_band}
        iip3 {sweep_iip3}
        blocker {sweep_blocker}
    } {
        set start [clock milliseconds]
        dict set tables $name [eval $script]
        dict set times "model $name" [elapsed $start]
        puts "band: model $name sweep took [dict get $times "model $name"] s"
    }
    model_records $tables

    # extracted checks
    set start [clock milliseconds]
    if {[dict get $options -checks] eq "run"} {
        run_checks
    }
    set check_run [string trim [::gablo::logs::slurp [file join $check_folder run.txt]]]
    set results [check_results]
    dict set times "extracted checks" [elapsed $start]
    puts "band: extracted checks took [dict get $times "extracted checks"] s"

    # the model beside them
    set rows [compare $tables $results $tuning_records]
    set notes {}
    if {$tuning_records eq {}} {
        lappend notes "tuning: $tuning_path was not there, so the tuning curves were not checked"
    }
    dict lappend stamp lines "run: extracted at $check_run, build/pex/gablo_core.spice through signoff sim\
benches/records.toml in $check_folder" {*}$notes
    set extra ""
    if {$tuning_records eq {}} {
        set extra " The extracted tuning record was not there, so the tuning curves are not checked."
    }
    record band_check "The model beside every extracted check at the same point, error as model less extracted" \
        {sweep corner point model extracted error unit} $rows \
        "The Verilog-A model beside the extracted core at the points of the extracted runs, with the error as\
the model's figure less the extracted one, in the row's unit (MHz for the tuning rows). The extracted runs\
come from ``signoff sim benches/records.toml`` at $check_run on the extracted core. Their blocker runs trim\
the LO with the RF off, so their LO shows the blocker's pull, and their desensitisation is taken against\
the conv bench's gain at typical.$extra" \
        {Sweep Corner Point Model Extracted Error Unit} $rows {}

    puts "band: records written to $records"
    dict for {part seconds} $times {
        puts "band: $part: $seconds s"
    }
    if {[llength $failures]} {
        puts "band: [llength $failures] runs failed, each recorded with its message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::band::main $::argv} status]} {
        puts stderr "band: $status"
        exit 2
    }
    exit $status
}
