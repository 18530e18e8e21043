#!/usr/bin/env tclsh
# Model parameters at each corner from the tuning, noise and model bench runs

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::fit
package require gablo::logs

namespace eval ::modelfit {
    namespace import ::gablo::logs::slurp ::gablo::logs::figures
    variable corners {typical slow fast}
    variable noise_name noise_nf_dsb_db
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::modelfit::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) <= 1.7976931348623157e308}
}

# Lines of "name value", as block.params and run.params hold them
proc ::modelfit::params {path {numeric 1}} {
    set found {}
    set line 0
    foreach row [split [slurp $path] \n] {
        incr line
        if {[string trim $row] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s+(\S+)\s*$} $row -> name value]} {
            error "$path line $line: not a line of name and value ($row)"
        }
        if {$numeric && ![finite $value]} {
            error "$path line $line: $name is not a finite number ($value)"
        }
        if {[dict exists $found $name]} {
            error "$path line $line: $name appears twice"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "$path holds no parameters"
    }
    return $found
}

proc ::modelfit::point_name {code vtune} {
    format f_c%d_v%s_ghz $code [string map {. p} [format %.2f $vtune]]
}

# Codes and vtune points that a tuning run lists in its run.params, as
# "codes 0,1,2,3" and "vtunes 0.1,0.2,...". The model's curve has a knot at
# each point, evenly spaced, and the left-out check needs an inner point
# beside each inner point.
proc ::modelfit::tuning_grid {path} {
    set run [params $path 0]
    foreach key {codes vtunes} {
        if {![dict exists $run $key]} {
            error "$path: no $key"
        }
    }
    set codes [split [dict get $run codes] ,]
    set vtunes [split [dict get $run vtunes] ,]
    if {$codes ne {0 1 2 3}} {
        error "$path: codes [join $codes ,] are not the bank's four codes 0,1,2,3"
    }
    foreach vtune $vtunes {
        if {![finite $vtune]} {
            error "$path: vtune $vtune is not a number"
        }
    }
    set names [lmap vtune $vtunes {point_name 0 $vtune}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a vtune point is listed twice ([join $vtunes ,])"
    }
    if {[llength $vtunes] < 4} {
        error "$path: [llength $vtunes] vtune points are too few for a curve with a left-out check, at least 4 are needed"
    }
    set step [expr {([lindex $vtunes end] - [lindex $vtunes 0]) / ([llength $vtunes] - 1)}]
    set index 0
    foreach vtune $vtunes {
        if {$step <= 0 || abs($vtune - [lindex $vtunes 0] - $index * $step) > 1e-6} {
            error "$path: the vtune points [join $vtunes ,] are not evenly spaced and rising"
        }
        incr index
    }
    return [dict create codes $codes vtunes $vtunes]
}

# The tuning bench's points of one corner: code -> list of {vtune hz}. Every
# listed point must be in the log, and the log may hold no other.
proc ::modelfit::tuning_points {log grid} {
    set codes [dict get $grid codes]
    set vtunes [dict get $grid vtunes]
    set names {}
    foreach code $codes {
        foreach vtune $vtunes {
            lappend names [point_name $code $vtune]
        }
    }
    set line 0
    foreach row [split [slurp $log] \n] {
        incr line
        if {[regexp {^\s*(f_c\w+_ghz)\s*=} $row -> name] && $name ni $names} {
            error "$log line $line: $name is not a point that the run lists"
        }
    }
    set figures [figures $log $names]
    set points {}
    foreach code $codes {
        foreach vtune $vtunes {
            dict lappend points $code [list $vtune [expr {[dict get $figures [point_name $code $vtune]] * 1e9}]]
        }
    }
    return $points
}

# Curve of each code: code -> dict of values and slopes at the points,
# least slope {Hz/V vtune}, left-out errors {vtune Hz}, worst of them and
# the points. Each inner point is checked against the curve through the
# others, which is what the curve can say between the points.
proc ::modelfit::tuning_fit {points} {
    set fits {}
    dict for {code list} $points {
        set xs [lmap point $list {lindex $point 0}]
        set ys [lmap point $list {lindex $point 1}]
        if {[catch {gablo::fit::monotone $xs $ys} slopes]} {
            error "code $code: the sweep does not rise, so no rising curve goes through it ($slopes)"
        }
        set least [gablo::fit::least_slope $xs $ys $slopes]
        if {[lindex $least 0] <= 0} {
            error [format "code %d: the curve's slope falls to %.3g Hz/V at vtune %.3f V" $code {*}$least]
        }
        set left_out {}
        set worst {0 0.0}
        for {set k 1} {$k < [llength $xs] - 1} {incr k} {
            set others_x [lreplace $xs $k $k]
            set others_y [lreplace $ys $k $k]
            set curve [gablo::fit::hermite $others_x $others_y [gablo::fit::monotone $others_x $others_y] [lindex $xs $k]]
            set error [expr {$curve - [lindex $ys $k]}]
            lappend left_out [list [lindex $xs $k] $error]
            if {abs($error) > abs([lindex $worst 1])} {
                set worst [list [lindex $xs $k] $error]
            }
        }
        dict set fits $code [dict create values $ys slopes $slopes least $least left_out $left_out \
            worst $worst points $list]
    }
    return $fits
}

proc ::modelfit::tuning_names {fits} {
    set names {vco_vtune_min vco_vtune_max}
    dict for {code fit} $fits {
        foreach kind {f d} {
            for {set k 0} {$k < [llength [dict get $fit values]]} {incr k} {
                lappend names vco_c${code}_$kind$k
            }
        }
    }
    return $names
}

proc ::modelfit::tuning_values {fits} {
    set first [lindex [dict values $fits] 0]
    set values [list [lindex [dict get $first points] 0 0] [lindex [dict get $first points] end 0]]
    dict for {code fit} $fits {
        lappend values {*}[dict get $fit values] {*}[dict get $fit slopes]
    }
    return $values
}

# Parameters that model/gablo.va declares, comments taken out
proc ::modelfit::model_parameters {path} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    set names {}
    foreach {all body} [regexp -all -inline {\mparameter\s+(?:real|integer)\s+([^;]+);} $text] {
        foreach {all name} [regexp -all -inline {(?:^|,)\s*([A-Za-z_]\w*)\s*=} $body] {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path declares no parameters"
    }
    return $names
}

# Everything read from the runs, corner by corner. Missing sources are
# listed in the result, never filled in.
proc ::modelfit::collect {tuning check model} {
    variable corners
    variable noise_name
    set result [dict create corners {} sources {}]
    set missing {}

    set declared {}
    if {[file isfile $model]} {
        set declared [model_parameters $model]
    }

    # the tuning runs must come from one design and netlist, over one grid
    set origin {}
    set first {}
    foreach corner $corners {
        set folder [file join $tuning spec tuning $corner]
        set run [params [file join $folder run.params] 0]
        foreach key {commit netlist} {
            if {![dict exists $run $key]} {
                error "[file join $folder run.params]: no $key"
            }
        }
        set this [dict create commit [dict get $run commit] netlist [dict get $run netlist]]
        set grid [tuning_grid [file join $folder run.params]]
        if {$origin eq {}} {
            set origin $this
            set first $grid
        } elseif {[dict get $this netlist] ne [dict get $origin netlist]
                || [catch {same_design $corner [dict get $origin commit] [dict get $this commit]}]} {
            error "the tuning runs differ: [join [dict values $origin] {, }] at [lindex $corners 0] against [join [dict values $this] {, }] at $corner"
        } elseif {$grid ne $first} {
            error "the tuning runs differ in their points: codes [dict get $first codes], vtunes [dict get $first vtunes] at [lindex $corners 0] against codes [dict get $grid codes], vtunes [dict get $grid vtunes] at $corner"
        }
        if {[catch {tuning_fit [tuning_points [file join $folder command.log] $grid]} fits]} {
            error "[file join $folder command.log]: $fits"
        }
        if {[llength $declared]} {
            set names [tuning_names $fits]
            foreach name $names {
                if {$name ni $declared} {
                    error "$name is not a parameter of $model, whose curves need one knot at each vtune point"
                }
            }
            foreach name $declared {
                if {[regexp {^vco_c\d_[fd]\d+$} $name] && $name ni $names} {
                    error "$model has a knot $name that the tuning run has no point for"
                }
            }
        }
        dict set result corners $corner fits $fits
    }
    dict set result origin $origin

    # Block parameters are what the model bench writes, the same names at
    # every corner. The model's other parameters keep their defaults.
    set needed {}
    foreach corner $corners {
        set values {}
        set log [file join $check spec noise $corner command.log]
        if {[file exists $log]} {
            dict set values $noise_name [dict get [figures $log nf_dsb_db] nf_dsb_db]
            dict set result sources noise 1
        } else {
            dict lappend missing $corner $noise_name
        }

        set path [file join $check spec model $corner block.params]
        if {[file exists $path]} {
            set block [params $path]
            dict for {name value} $block {
                if {[string match vco_* $name] || $name eq $noise_name} {
                    error "$path: $name comes from the tuning or noise runs, not from the block runs"
                }
                if {[llength $declared] && $name ni $declared} {
                    error "$path: $name is not a parameter of $model"
                }
            }
            set values [dict merge $values $block]
            set needed [lsort -unique [concat $needed [dict keys $block]]]
            dict set result sources model 1
        } else {
            dict lappend missing $corner block.params
        }
        dict set result corners $corner block $values
    }

    # a name that the block runs gave at one corner and not at another
    foreach corner $corners {
        if {![file exists [file join $check spec model $corner block.params]]} {
            continue
        }
        foreach name $needed {
            if {![dict exists $result corners $corner block $name]} {
                dict lappend missing $corner $name
            }
        }
    }
    dict set result missing $missing
    return $result
}

proc ::modelfit::number {value} {
    format %.10g $value
}

# Comment lines naming the runs, shared by the library and the record
proc ::modelfit::provenance {result tuning check comment} {
    variable corners
    set lines {}
    set origin [dict get $result origin]
    lappend lines "Tuning: signoff sim benches/records.toml tuning --corner [join $corners ,] --out $tuning"
    set benches [lmap bench {model noise} {expr {[dict exists $result sources $bench] ? $bench : [continue]}}]
    if {[llength $benches] && $comment eq "*"} {
        lappend lines "Blocks: signoff sim signoff/gablo.toml $benches --corner [join $corners ,] --out $check"
    }
    lappend lines "Run: commit [dict get $origin commit], [dict get $origin netlist] netlist"
    lmap line $lines {string cat "$comment " $line}
}

proc ::modelfit::write_lib {result path tuning check command} {
    variable corners
    set lines [list "* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit"]
    lappend lines "* Command: $command"
    lappend lines {*}[provenance $result $tuning $check *]
    set missing [dict get $result missing]
    foreach corner $corners {
        if {[dict exists $missing $corner]} {
            set names [lmap name [dict get $missing $corner] {
                expr {$name eq "block.params" ? "the model bench's block parameters (block.params)" : $name}
            }]
            lappend lines "* Missing at $corner: [join $names {, }]"
        }
    }
    foreach corner $corners {
        lappend lines "" ".lib $corner" ".model gablo_model gablo_va ("
        set fits [dict get $result corners $corner fits]
        set entries [lmap name [tuning_names $fits] value [tuning_values $fits] {string cat $name = [number $value]}]
        dict for {name value} [dict get $result corners $corner block] {
            lappend entries "$name=[number $value]"
        }
        set last [expr {[llength $entries] - 1}]
        set index 0
        foreach entry $entries {
            lappend lines "+ $entry[expr {$index == $last ? ")" : ""}]"
            incr index
        }
        lappend lines ".endl $corner"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::modelfit::write_record {result path tuning command} {
    variable corners
    set lines [list "# LO tuning points, the model's curve there, and at each inner point the curve through the others, written by model/fit.tcl (make model)"]
    lappend lines "# Command: $command"
    lappend lines {*}[provenance $result $tuning {} #]
    lappend lines corner,code,vtune_v,f_ghz,fit_ghz,left_out_ghz
    foreach corner $corners {
        dict for {code fit} [dict get $result corners $corner fits] {
            set xs [lmap point [dict get $fit points] {lindex $point 0}]
            set left_out [dict get $fit left_out]
            foreach point [dict get $fit points] {
                lassign $point vtune hz
                set curve [gablo::fit::hermite $xs [dict get $fit values] [dict get $fit slopes] $vtune]
                set others ""
                set found [lsearch -exact -real -index 0 $left_out $vtune]
                if {$found >= 0} {
                    set others [format %.6f [expr {($hz + [lindex $left_out $found 1]) / 1e9}]]
                }
                lappend lines [format %s,%d,%.2f,%.6f,%.6f,%s $corner $code $vtune [expr {$hz / 1e9}] \
                    [expr {$curve / 1e9}] $others]
            }
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Least slope of each code's curve and its worst error at a left-out point
proc ::modelfit::report {result} {
    variable corners
    set lines {}
    foreach corner $corners {
        dict for {code fit} [dict get $result corners $corner fits] {
            lassign [dict get $fit least] slope at
            lassign [dict get $fit worst] left_at error
            lappend lines [format "%-8s code %d  least slope %8.1f MHz/V at vtune %.3f V  left-out error %+7.2f MHz at vtune %.2f V" \
                $corner $code [expr {$slope / 1e6}] $at [expr {$error / 1e6}] $left_at]
        }
    }
    return $lines
}

# The model bench's agreement with the transistors at each corner, one line
# a corner. Every corner is read before a missing or garbled figure fails.
proc ::modelfit::agreement {check} {
    variable corners
    set names {gain_error_db desense_error_db model_lo_error_mhz}
    set lines {}
    set failures {}
    foreach corner $corners {
        if {[catch {figures [file join $check spec model $corner command.log] $names} found]} {
            lappend failures $found
            continue
        }
        lappend lines [format "%-8s %s" $corner [join [lmap name $names {string cat "model.$name = " [dict get $found $name]}] {, }]]
    }
    if {[llength $failures]} {
        error [join [concat $lines $failures] \n]
    }
    return $lines
}

# Two sweeps compare only on one design: the same commit, or two clean
# commits between which nothing that is drawn or simulated changed
proc ::modelfit::same_design {corner first second} {
    if {$first eq $second} {
        return
    }
    foreach commit [list $first $second] {
        if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
            error "$corner: sweep at '$commit', not at a clean commit"
        }
    }
    variable root
    if {[catch {exec git -C $root diff --quiet $first $second -- cells layout spice} message]} {
        error "$corner: the design changed between the sweeps' commits $first and $second ($message)"
    }
}

# The curves through the fit's points against a second sweep at other
# points of the same commit and netlist, such as the midpoints between the
# knots: {corner -> code -> list of {vtune error_hz}} and the corners whose
# second sweep is incomplete, each with its reason
proc ::modelfit::between {tuning between} {
    variable corners
    set errors {}
    set failures {}
    foreach corner $corners {
        set fitted [file join $tuning spec tuning $corner]
        set checked [file join $between spec tuning_between $corner]
        set fit_run [params [file join $fitted run.params] 0]
        set check_run [params [file join $checked run.params] 0]
        foreach key {commit netlist} {
            foreach run [list $fit_run $check_run] path [list $fitted $checked] {
                if {![dict exists $run $key]} {
                    error "[file join $path run.params]: no $key"
                }
            }
        }
        if {[dict get $fit_run netlist] ne [dict get $check_run netlist]} {
            error "$corner: the sweeps ran on different netlists: [dict get $fit_run netlist] against [dict get $check_run netlist]"
        }
        same_design $corner [dict get $fit_run commit] [dict get $check_run commit]
        set fits [tuning_fit [tuning_points [file join $fitted command.log] [tuning_grid [file join $fitted run.params]]]]
        set grid [params [file join $checked run.params] 0]
        set grid [dict create codes [split [dict get $grid codes] ,] vtunes [split [dict get $grid vtunes] ,]]
        # a point that the bench could not measure is listed, and the rest
        # are still checked
        set measured {}
        foreach code [dict get $grid codes] {
            foreach vtune [dict get $grid vtunes] {
                set one [dict create codes [list $code] vtunes [list $vtune]]
                if {[catch {figures [file join $checked command.log] [list [point_name $code $vtune]]} found]} {
                    lappend failures "$corner: $found"
                    continue
                }
                dict lappend measured $code [list $vtune [expr {[dict values $found] * 1e9}]]
            }
        }
        set here {}
        dict for {code list} $measured {
            set fit [dict get $fits $code]
            set xs [lmap point [dict get $fit points] {lindex $point 0}]
            foreach point $list {
                lassign $point vtune measured
                if {$vtune < [lindex $xs 0] || $vtune > [lindex $xs end]} {
                    error "$corner: vtune $vtune is outside the fitted sweep"
                }
                set curve [gablo::fit::hermite $xs [dict get $fit values] [dict get $fit slopes] $vtune]
                dict lappend here $code [list $vtune [expr {$curve - $measured}]]
            }
        }
        dict set errors $corner $here
    }
    return [list $errors $failures]
}

proc ::modelfit::between_report {errors} {
    set lines {}
    dict for {corner codes} $errors {
        dict for {code list} $codes {
            set worst {0 0.0}
            foreach point $list {
                if {abs([lindex $point 1]) >= abs([lindex $worst 1])} {
                    set worst $point
                }
            }
            lappend lines [format "%-8s code %d  worst error %+7.2f MHz at vtune %.3f V of %d points" \
                $corner $code [expr {[lindex $worst 1] / 1e6}] [lindex $worst 0] [llength $list]]
        }
    }
    return $lines
}

proc ::modelfit::usage {} {
    return "usage: tclsh model/fit.tcl ?-tuning DIR? ?-check DIR? ?-model FILE? ?-lib FILE? ?-records FILE? ?-partial? | -agreement ?-check DIR? | -between DIR ?-tuning DIR?"
}

proc ::modelfit::main {argv} {
    set options [dict create -tuning build/model/tuning -check build/model/check -model model/gablo.va \
        -lib model/gablo_corners.lib -records doc/records/tuning.csv]
    set partial 0
    set agreement 0
    set between {}
    set given {}
    set rest $argv
    while {[llength $rest]} {
        set rest [lassign $rest option]
        if {$option eq "-partial"} {
            set partial 1
        } elseif {$option eq "-agreement"} {
            set agreement 1
        } elseif {$option eq "-between" && [llength $rest]} {
            set rest [lassign $rest between]
        } elseif {[dict exists $options $option] && [llength $rest]} {
            set rest [lassign $rest value]
            dict set options $option $value
            lappend given $option
        } else {
            error [usage]
        }
    }
    dict with options {}
    set command [join [concat tclsh model/fit.tcl $argv] { }]

    # the check between the knots reads the two sweeps and writes nothing
    if {$between ne {}} {
        if {$partial || $agreement || [llength [lsearch -all -inline -not -exact $given -tuning]]} {
            error [usage]
        }
        puts "Tuning curves against the sweep at the points between their knots"
        lassign [between ${-tuning} $between] errors failures
        foreach line [between_report $errors] {
            puts $line
        }
        if {[llength $failures]} {
            error "the second sweep is incomplete:\n[join $failures \n]"
        }
        return
    }

    # the agreement alone reads the model bench's logs and writes nothing
    if {$agreement} {
        if {$partial || [llength [lsearch -all -inline -not -exact $given -check]]} {
            error [usage]
        }
        foreach line [agreement ${-check}] {
            puts $line
        }
        return
    }

    set result [collect ${-tuning} ${-check} ${-model}]
    puts "Tuning curves: least slope over the sweep, and the worst error at an inner point left out of the curve in turn"
    foreach line [report $result] {
        puts $line
    }
    set missing [dict get $result missing]
    if {[dict size $missing]} {
        foreach corner [dict keys $missing] {
            puts stderr "fit: missing at $corner: [join [dict get $missing $corner] {, }]"
        }
        if {!$partial} {
            error "the model parameters are incomplete, so [set -lib] is left as it was (-partial writes what there is)"
        }
    }
    write_lib $result ${-lib} ${-tuning} ${-check} $command
    write_record $result ${-records} ${-tuning} $command
    puts "wrote ${-lib} and ${-records}"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::modelfit::main $argv} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
