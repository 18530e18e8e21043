#!/usr/bin/env tclsh
# Datasheet plots from the records, drawn by gnuplot

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::logs

namespace eval ::plots {
    variable size {640 400}
    variable order {typical slow fast}
    variable colors {typical "#1f5fa8" slow "#2e8b3a" fast "#c8321e"}
    variable spare {"#7a3fa0" "#b8860b" "#008b8b" "#555555"}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # plot, record, its columns, those of them that hold names, whether rows
    # of failed runs are left out, and the columns that may be empty
    variable plots {
        plot_gain_band {band_gain {corner rf_ghz lo_ghz gain_db nf_dsb_db source} {corner source}}
        plot_tuning {tuning {corner code vtune_v f_ghz fit_ghz left_out_ghz} corner {} left_out_ghz}
        plot_s11 {s11_band {corner f_ghz s11_db zin_re_ohm zin_im_ohm} corner}
        plot_startup {startup {corner time_ns envelope_v} corner}
        plot_large_signal {large_signal {source level_dbm gain_db lo_ghz lo_shift_mhz} source failed}
    }
}

# Reading

# A record: '#' lines, one header row, then data rows. Returns a dict of
# notes (the '#' lines without their mark) and rows (a dict per row).
proc ::plots::read_record {path columns texts {failed {}} {empty {}}} {
    variable number
    if {![file isfile $path]} {
        error "plots: $path is missing"
    }
    set text [::gablo::logs::slurp $path]

    set notes {}
    set header {}
    set rows {}
    set line 0
    foreach row [split [string trimright $text \n] \n] {
        incr line
        if {$header eq {} && [string match #* $row]} {
            lappend notes [string trim [string range $row 1 end]]
            continue
        }
        if {$header eq {}} {
            if {[llength $notes] == 0} {
                error "plots: $path has no '#' lines before its header"
            }
            set header [split $row ,]
            if {$header ne $columns} {
                error "plots: $path line $line: columns '$row', expected [join $columns ,]"
            }
            continue
        }
        set fields [split $row ,]
        if {[llength $fields] != [llength $header]} {
            error "plots: $path line $line: [llength $fields] fields, the header has [llength $header]"
        }
        if {$failed ne {} && "failed" in $fields} {
            continue
        }
        set values {}
        foreach name $header field $fields {
            if {$name in $texts} {
                if {![regexp {^[A-Za-z0-9_]+$} $field]} {
                    error "plots: $path line $line: $name is not a name ($field)"
                }
            } elseif {$field eq "" && $name in $empty} {
            } elseif {![regexp $number $field]} {
                error "plots: $path line $line: $name is not a number ($field)"
            }
            dict set values $name $field
        }
        lappend rows $values
    }
    if {$header eq {}} {
        error "plots: $path has no header row"
    }
    if {[llength $rows] == 0} {
        error "plots: $path has no data rows"
    }
    return [dict create notes $notes rows $rows]
}

# Netlists named by a record's notes and its source column, in a fixed order
proc ::plots::netlists {record} {
    set text [join [dict get $record notes] " "]
    foreach row [dict get $record rows] {
        if {[dict exists $row source]} {
            append text " " [dict get $row source]
        }
    }
    set found {}
    foreach kind {extracted schematic model} {
        if {[regexp -nocase "\\y$kind\\y" $text]} {
            lappend found $kind
        }
    }
    if {[llength $found] == 0} {
        error "plots: the record names no netlist (extracted, schematic or model)"
    }
    return $found
}

# Corners in the order typical, slow, fast, then any others by name
proc ::plots::corners {record} {
    variable order
    set found [lsort -unique [lmap row [dict get $record rows] {dict get $row corner}]]
    set known [lmap corner $order {expr {$corner in $found ? $corner : [continue]}}]
    concat $known [lmap corner $found {expr {$corner in $order ? [continue] : $corner}}]
}

proc ::plots::color {corner corners} {
    variable colors
    variable spare
    if {[dict exists $colors $corner]} {
        return [dict get $colors $corner]
    }
    set others [lmap name $corners {expr {[dict exists $colors $name] ? [continue] : $name}}]
    lindex $spare [expr {[lsearch -exact $others $corner] % [llength $spare]}]
}

# Rows whose fields match every pair of key and value, in file order
proc ::plots::select {record args} {
    lmap row [dict get $record rows] {
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set keep 0
            }
        }
        expr {$keep ? $row : [continue]}
    }
}

# Writing the gnuplot script

proc ::plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# An inline data block of some columns of some rows, sorted on the first
proc ::plots::block {name rows columns} {
    set lines [lmap row $rows {join [lmap column $columns {dict get $row $column}] " "}]
    set lines [lsort -real -index 0 $lines]
    return "\$$name << EOD\n[join $lines \n]\nEOD\n"
}

# Terminal, title and the record's notes as a footnote
proc ::plots::frame {png title record} {
    variable size
    set notes [dict get $record notes]
    set bottom [expr {0.1 + 0.032 * [llength $notes]}]
    set text "set terminal pngcairo size [join $size ,] font \"DejaVu Sans,9\" noenhanced\n"
    append text "set output [quote $png]\n"
    append text "set title [quote $title] font \",10\"\n"
    append text "set bmargin at screen [format %.3f [expr {$bottom + 0.04}]]\n"
    append text "set tmargin at screen 0.9\nset lmargin at screen 0.1\nset rmargin at screen 0.96\n"
    append text "set grid lc rgb \"#dddddd\"\n"
    set y [expr {0.012 + 0.032 * ([llength $notes] - 1)}]
    foreach note $notes {
        append text "set label [quote $note] at screen 0.01,[format %.3f $y] font \",7\" tc rgb \"#444444\"\n"
        set y [expr {$y - 0.032}]
    }
    return $text
}

proc ::plots::title {what record corners} {
    set names [lmap name [netlists $record] {expr {$name eq "extracted" ? "extracted core" : $name}}]
    format "%s, %s at %s" $what [Series $names] [Series $corners]
}

# a, b and c
proc ::plots::Series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# The extracted checks of the band sweep as rows of source "extracted", where
# both gain and noise figure were measured at a corner and RF, with the
# check record's run among the notes
proc ::plots::with_checks {record path} {
    if {![file isfile $path]} {
        error "plots: $path is missing"
    }
    set lines [split [string trimright [::gablo::logs::slurp $path] \n] \n]
    set notes {}
    set header {}
    set found {}
    foreach line $lines {
        if {$header eq {} && [string match #* $line]} {
            lappend notes [string trim [string range $line 1 end]]
            continue
        }
        if {$header eq {}} {
            set header $line
            if {$header ne "sweep,corner,point,model,extracted,error,unit"} {
                error "plots: $path: columns '$header', expected sweep,corner,point,model,extracted,error,unit"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "plots: $path: not seven fields: '$line'"
        }
        lassign $fields sweep corner point model extracted
        # a failed check has no figure and stays out of the plot
        if {$sweep ni {gain nf} || ![regexp {^rf ([0-9.]+) GHz$} $point -> rf]
                || ![string is double -strict $extracted]} {
            continue
        }
        dict set found [list $corner $rf] $sweep $extracted
    }
    set checks [dict create notes $notes]
    set rows [dict get $record rows]
    dict for {key values} $found {
        lassign $key corner rf
        if {[dict exists $values gain] && [dict exists $values nf]} {
            lappend rows [dict create corner $corner rf_ghz $rf lo_ghz [expr {$rf - 0.3}] \
                gain_db [dict get $values gain] nf_dsb_db [dict get $values nf] source extracted]
        }
    }
    set notes [dict get $record notes]
    foreach note [dict get $checks notes] {
        if {[string match "run: extracted*" $note]} {
            lappend notes "points: $note"
        }
    }
    dict create notes $notes rows $rows
}

# The plots

proc ::plots::plot_gain_band {record png} {
    set corners [corners $record]
    set sources [lsort -unique [lmap row [dict get $record rows] {dict get $row source}]]
    set offsets [lmap row [dict get $record rows] {expr {1000.0 * ([dict get $row rf_ghz] - [dict get $row lo_ghz])}}]
    set if_mhz [expr {round([tcl::mathop::+ {*}$offsets] / [llength $offsets])}]

    set text [frame $png [title "Conversion gain and DSB NF" $record $corners] $record]
    append text "set xlabel [quote "RF (GHz), LO $if_mhz MHz below"]\nset ylabel \"dB\"\n"
    append text "set key outside right center vertical font \",8\"\n"
    append text "set rmargin at screen 0.78\nset yrange \[0:*\]\n"
    append text "set arrow from graph 0, first 8 to graph 1, first 8 nohead dt 2 lc rgb \"#888888\"\n"
    append text "set arrow from graph 0, first 7.5 to graph 1, first 7.5 nohead dt 3 lc rgb \"#888888\"\n"
    append text "set label \"gain limit 8 dB\" at graph 0.02, first 8 offset 0,0.6 font \",7\"\n"
    append text "set label \"NF limit 7.5 dB\" at graph 0.02, first 7.5 offset 0,-0.7 font \",7\"\n"
    append text "set label \"gain above, noise figure below\" at graph 0.02, graph 0.04 font \",7\"\n"
    set frequencies [lmap row [dict get $record rows] {dict get $row rf_ghz}]
    set low [expr {[tcl::mathfunc::min {*}$frequencies] - 0.05}]
    set high [expr {[tcl::mathfunc::max {*}$frequencies] + 0.05}]
    append text "set xrange \[$low:$high\]\n"
    set series {}
    set index 0
    foreach corner $corners {
        set color [color $corner $corners]
        foreach source $sources {
            set rows [select $record corner $corner source $source]
            if {[llength $rows] == 0} {
                continue
            }
            incr index
            append text [block gain$index $rows {rf_ghz gain_db nf_dsb_db}]
            set tag [expr {[llength $sources] > 1 ? " $source" : ""}]
            set style [expr {$source eq "model" ? "lines lw 2" : "points pt 7 ps 0.7"}]
            lappend series "\$gain$index using 1:2 with $style lc rgb \"$color\" title [quote "$corner$tag"]"
            lappend series "\$gain$index using 1:3 with $style dt 2 lc rgb \"$color\" notitle"
        }
    }
    append text "plot [join $series ", \\\n    "]\n"
}

proc ::plots::plot_tuning {record png} {
    set corners [corners $record]
    set codes [lsort -integer -unique [lmap row [dict get $record rows] {dict get $row code}]]
    set text [frame $png [title "LO tuning" $record $corners] $record]
    append text "set xlabel \"vtune (V)\"\nset ylabel \"LO (GHz)\"\n"
    append text "set key bottom right font \",8\"\nset xrange \[0:1.25\]\n"
    append text "set arrow from graph 0, first 7.5 to graph 1, first 7.5 nohead dt 2 lc rgb \"#888888\"\n"
    append text "set arrow from graph 0, first 8.5 to graph 1, first 8.5 nohead dt 2 lc rgb \"#888888\"\n"
    append text "set label \"LO band 7.5 to 8.5 GHz\" at graph 0.01, first 8.5 offset 0,0.6 font \",7\"\n"
    append text "set label \"points measured, lines fitted\" at graph 0.01, graph 0.96 font \",7\"\n"
    set series {}
    set index 0
    foreach corner $corners {
        set color [color $corner $corners]
        set titled 0
        foreach code $codes {
            set rows [select $record corner $corner code $code]
            if {[llength $rows] == 0} {
                continue
            }
            incr index
            append text [block tune$index $rows {vtune_v f_ghz fit_ghz}]
            set name [expr {$titled ? "notitle" : "title [quote $corner]"}]
            set titled 1
            lappend series "\$tune$index using 1:3 with lines lw 1.5 lc rgb \"$color\" $name"
            lappend series "\$tune$index using 1:2 with points pt 7 ps 0.6 lc rgb \"$color\" notitle"
            if {$corner eq [lindex $corners 0]} {
                set last [lindex [lsort -real -index 0 [lmap row $rows {list [dict get $row vtune_v] [dict get $row fit_ghz]}]] end]
                append text "set label [quote "code $code"] at [lindex $last 0], [lindex $last 1] offset 1,0 font \",7\"\n"
            }
        }
    }
    append text "plot [join $series ", \\\n    "]\n"
}

proc ::plots::plot_s11 {record png} {
    set corners [corners $record]
    set text [frame $png [title "Differential S11 with the LO running" $record $corners] $record]
    append text "set xlabel \"RF (GHz)\"\nset ylabel \"S11 (dB)\"\n"
    append text "set key top right horizontal font \",8\"\nset yrange \[*:0\]\nset autoscale xfix\n"
    append text "set object 1 rect from 7.8, graph 0 to 8.8, graph 1 fc rgb \"#eeeeee\" fs solid noborder behind\n"
    append text "set arrow from 7.8, -8 to 8.8, -8 nohead lw 1.5 dt 2 lc rgb \"#444444\"\n"
    append text "set label \"limit -8 dB\" at 8.3, -8 center offset 0,0.7 font \",7\"\n"
    set series {}
    set index 0
    foreach corner $corners {
        incr index
        append text [block s11_$index [select $record corner $corner] {f_ghz s11_db}]
        lappend series "\$s11_$index using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb \"[color $corner $corners]\" title [quote $corner]"
    }
    append text "plot [join $series ", \\\n    "]\n"
}

proc ::plots::plot_startup {record png} {
    set corners [corners $record]
    set text [frame $png [title "Tank envelope after enable" $record $corners] $record]
    append text "set xlabel \"time from the enable edge (ns)\"\nset ylabel \"v(tp) - v(tn) envelope (V)\"\n"
    append text "set key bottom right font \",8\"\nset yrange \[0:*\]\nset autoscale xfix\n"
    append text "set arrow from 15, graph 0 to 15, graph 1 nohead dt 2 lc rgb \"#888888\"\n"
    append text "set label \"start-up limit 15 ns\" at 15, graph 0.95 offset 0.5,0 font \",7\"\n"
    set series {}
    set index 0
    foreach corner $corners {
        incr index
        append text [block envelope$index [select $record corner $corner] {time_ns envelope_v}]
        lappend series "\$envelope$index using 1:2 with lines lw 2 lc rgb \"[color $corner $corners]\" title [quote $corner]"
    }
    append text "plot [join $series ", \\\n    "]\n"
}

proc ::plots::plot_large_signal {record png} {
    set sources [lsort -unique [lmap row [dict get $record rows] {dict get $row source}]]
    set text [frame $png "Gain and LO shift against the 8.3 GHz tone's level, [Series $sources] at typical" $record]
    append text "set xlabel \"available RF power (dBm)\"\nset ylabel \"gain (dB)\"\n"
    append text "set y2label \"LO shift (MHz)\"\nset y2tics\nset ytics nomirror\nset rmargin at screen 0.88\n"
    append text "set key bottom left font \",8\"\nset autoscale xfix\nset offsets 1, 1, 0, 0\n"
    set series {}
    set index 0
    foreach source $sources {
        incr index
        append text [block level$index [select $record source $source] {level_dbm gain_db lo_shift_mhz}]
        set style [expr {$source eq "model" ? "lines lw 2" : "points pt 7 ps 0.9"}]
        lappend series "\$level$index using 1:2 with $style lc rgb \"#1f5fa8\" title [quote "$source gain"]"
        lappend series "\$level$index using 1:3 axes x1y2 with $style dt 2 lc rgb \"#c8321e\" title [quote "$source LO shift"]"
    }
    append text "plot [join $series ", \\\n    "]\n"
}

# Every record is read before any plot is drawn, so a missing or bad record
# fails the run with no picture changed
proc ::plots::draw {records out names} {
    variable plots
    if {[llength $names] == 0} {
        set names [dict keys $plots]
    }
    set scripts {}
    set problems {}
    foreach name $names {
        if {![dict exists $plots $name]} {
            error "plots: no plot $name (known: [join [dict keys $plots] {, }])"
        }
        lassign [dict get $plots $name] record columns texts failed empty
        set path [file join $records $record.csv]
        if {[catch {
            set data [read_record $path $columns $texts $failed $empty]
            if {$name eq "plot_gain_band"} {
                set data [with_checks $data [file join $records band_check.csv]]
            }
            dict set scripts $name [$name $data [file join $out $name.png]]
        } message]} {
            lappend problems $message
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    file mkdir $out
    dict for {name script} $scripts {
        gnuplot $script
        puts "[file join $out $name.png]"
    }
}

# Any word from gnuplot on stderr is taken as a failure: it warns there of
# empty data and skipped points and still exits 0
proc ::plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    if {[catch {exec gnuplot << $script} message]} {
        error "plots: gnuplot: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/plots.tcl RECORDS OUT \[PLOT ...\]"
        exit 2
    }
    if {[catch {::plots::draw [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
