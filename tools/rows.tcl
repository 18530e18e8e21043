#!/usr/bin/env tclsh
# rows: a signoff run's spec/values.csv as the rows record

package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::logs

namespace eval ::rows {
    namespace import ::gablo::logs::slurp
    variable usage {usage: tclsh tools/rows.tcl -values VALUES.csv -run DESCRIPTION [-config signoff/gablo.toml] [-pending FILE] [-out doc/records/rows.csv]}
    variable values_header {row where value unit netlist}
    variable record_header {row corner value unit source}
}

# TOML as signoff's files use it: [table] and [[array]] headers, and
# key = value lines whose value is a string, number, boolean, or a one-line
# array or inline table. Anything else is an error, so a row can never drop
# out of the record unseen. Returns a dict: top (keys before the first
# header) and tables (a list of dicts: name, array, keys).
proc ::rows::read_toml {path} {
    set text [slurp $path]
    set top {}
    set tables {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open name close]} {
            if {[string length $open] != [string length $close]} {
                error "$where: unbalanced table header"
            }
            if {$current ne {}} {
                lappend tables $current
            }
            set current [dict create name $name array [expr {$open eq "\[\["}] keys {}]
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            error "$where: not a key, value or table header"
        }
        lassign [Value $rest $where] value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            error "$where: '$rest' after the value of $key"
        }
        if {$current eq {}} {
            if {[dict exists $top $key]} {
                error "$where: $key given twice"
            }
            dict set top $key $value
        } else {
            if {[dict exists $current keys $key]} {
                error "$where: $key given twice"
            }
            dict set current keys $key $value
        }
    }
    if {$current ne {}} {
        lappend tables $current
    }
    return [dict create top $top tables $tables]
}

# One value from the start of text. Returns the value and the text after it.
proc ::rows::Value {text where} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
                error "$where: unterminated string"
            }
            return [list [subst -nocommands -novariables $body] $rest]
        }
        "\[" {
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\]"} {
                if {$text eq "" || [string index $text 0] eq "#"} {
                    error "$where: array not closed on its line"
                }
                lassign [Value $text $where] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\]"} {
                    error "$where: expected ',' or ']' in an array"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        "\{" {
            set table {}
            set text [string trimleft [string range $text 1 end]]
            while {[string index $text 0] ne "\}"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                    error "$where: expected key = value in an inline table"
                }
                lassign [Value $text $where] item text
                dict set table $key $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {[string index $text 0] ne "\}"} {
                    error "$where: expected ',' or '\}' in an inline table"
                }
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {![regexp {^(true|false|[-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> word rest]} {
                error "$where: '$text' is not a value"
            }
            return [list [string map {_ {}} $word] $rest]
        }
    }
}

proc ::rows::Tables {toml name} {
    lmap table [dict get $toml tables] {
        expr {[dict get $table name] eq $name ? [dict get $table keys] : [continue]}
    }
}

proc ::rows::Get {keys key {default {}}} {
    expr {[dict exists $keys $key] ? [dict get $keys $key] : $default}
}

# The configuration with its included limits: its name, the limits file, the
# rows with the corners each must be measured at, and the benches and cells.
# Included paths are relative to the project's root, as signoff reads them.
proc ::rows::configuration {path {root .}} {
    set config [read_toml $path]
    set includes [Get [dict get $config top] include]
    set limits {}
    set tables [dict get $config tables]
    foreach include $includes {
        set included [read_toml [file join $root $include]]
        if {[dict exists $included top kind]} {
            set limits $include
            set limitsPath [file join $root $include]
        }
        lappend tables {*}[dict get $included tables]
    }
    if {$limits eq {}} {
        error "$path includes no limits file (a file with a kind)"
    }
    set merged [dict create top [dict get $config top] tables $tables]

    set name [Get [dict get $config top] name [file rootname [file tail $path]]]
    set corners [lmap corner [Tables $merged corner] {dict get $corner name}]
    set typical [lmap corner [Tables $merged corner] {
        expr {[Get $corner process] eq "tt" ? [dict get $corner name] : [continue]}
    }]

    set rows {}
    foreach spec [Tables $merged spec] {
        foreach key {name figure unit} {
            if {![dict exists $spec $key]} {
                error "$limits: a row has no $key"
            }
        }
        set row [dict get $spec name]
        if {[dict exists $rows $row]} {
            error "$limits: row $row given twice"
        }
        # a mismatch row is run at the typical corner unless it names its own
        set samples [Get $spec samples 0]
        set places [Get $spec corners [expr {$samples > 0 ? $typical : $corners}]]
        foreach corner $places {
            if {$corner ni $corners} {
                error "$limits: row $row names the corner $corner, which is not defined"
            }
        }
        dict set rows $row [dict create figure [dict get $spec figure] unit [dict get $spec unit] \
            corners $places samples $samples bench [lindex [split [dict get $spec figure] .] 0] \
            about [Get $spec about $row] min [Get $spec min] max [Get $spec max] \
            stretch [Get $spec stretch false]]
    }

    set benches {}
    foreach bench [Tables $merged bench] {
        dict set benches [dict get $bench name] [Get $bench cell]
    }
    set drawn {}
    foreach cell [Tables $merged cell] {
        dict set drawn [dict get $cell name] \
            [expr {[Get $cell extracted] ne "" || [Get $cell layout] ne ""}]
    }
    return [dict create name $name limits $limits limits_path $limitsPath corners $corners \
        rows $rows benches $benches drawn $drawn]
}

# Pending keys NAME:spec:ROW that cover a row of this configuration
proc ::rows::pending {path name} {
    if {![file exists $path]} {
        return {}
    }
    set covered {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^([^:\s]+):spec:(\S+)} $line -> owner item] && [string match $owner $name]} {
            lappend covered $item
        }
    }
    return $covered
}

# values.csv rows as a list of dicts. Every line must be a whole row.
proc ::rows::read_values {path} {
    variable values_header
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[lindex $lines 0] ne [join $values_header ,]} {
        error "$path line 1: expected the header [join $values_header ,]"
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set line [string trimright $line \r]
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "$where: not a row of five fields: '$line'"
        }
        lassign $fields row place value unit netlist
        if {![regexp {^[A-Za-z0-9_]+$} $row]} {
            error "$where: '$row' is not a row name"
        }
        if {![regexp {^[A-Za-z0-9_]+( sample [1-9][0-9]*)?$} $place]} {
            error "$where: '$place' is not a corner"
        }
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf +inf infinity -infinity}} {
            error "$where: '$value' is not a number"
        }
        if {$unit eq ""} {
            error "$where: no unit"
        }
        if {$netlist ni {configured layout schematic}} {
            error "$where: '$netlist' is not a netlist that signoff names"
        }
        if {[dict exists $seen "$row $place"]} {
            error "$where: $row at $place given twice"
        }
        dict set seen "$row $place" 1
        lappend values [dict create row $row where $place value $value unit $unit netlist $netlist]
    }
    return $values
}

# The record's rows, in the order of the limits file: one line a row and
# corner (and mismatch sample). A row with no figure at all is written as not
# built only when its bench is not in the configuration and the pending list
# holds it. Any other gap is an error.
proc ::rows::build {config values pending} {
    set rows [dict get $config rows]
    set found {}
    foreach entry $values {
        set row [dict get $entry row]
        set place [dict get $entry where]
        if {![dict exists $rows $row]} {
            error "$row is not a row of [dict get $config limits]"
        }
        set unit [dict get $rows $row unit]
        if {[dict get $entry unit] ne $unit} {
            error "$row at $place is in [dict get $entry unit], the row is in $unit"
        }
        dict set found $row $place $entry
    }

    set lines {}
    dict for {row spec} $rows {
        set places [places $spec]
        if {![dict exists $found $row]} {
            set bench [dict get $spec bench]
            if {[dict exists $config benches $bench]} {
                error "row $row has no figure, though its bench $bench is configured"
            }
            if {![Covered $row $pending]} {
                error "row $row has no figure and no bench, and is not on the pending list"
            }
            foreach corner [dict get $spec corners] {
                lappend lines [list $row $corner "not built" [dict get $spec unit] none]
            }
            continue
        }

        set missing [lmap place $places {
            expr {[dict exists $found $row $place] ? [continue] : $place}
        }]
        if {[llength $missing]} {
            error "row $row has no figure at [join $missing {, }]"
        }
        set extra [lmap place [dict keys [dict get $found $row]] {
            expr {$place in $places ? [continue] : $place}
        }]
        if {[llength $extra]} {
            error "row $row has a figure at [join $extra {, }], where the limits do not run it"
        }
        foreach place $places {
            set entry [dict get $found $row $place]
            lappend lines [list $row $place [dict get $entry value] [dict get $entry unit] \
                [Source $config [dict get $spec bench] [dict get $entry netlist]]]
        }
    }
    return $lines
}

# Where a row is measured: each corner, or each sample at each corner
proc ::rows::places {spec} {
    set places {}
    foreach corner [dict get $spec corners] {
        if {[dict get $spec samples] > 0} {
            for {set sample 1} {$sample <= [dict get $spec samples]} {incr sample} {
                lappend places "$corner sample $sample"
            }
        } else {
            lappend places $corner
        }
    }
    return $places
}

proc ::rows::Covered {row pending} {
    foreach item $pending {
        if {[string match $item $row]} {
            return 1
        }
    }
    return 0
}

# configured means the netlist that the configuration gives the bench's cell
proc ::rows::Source {config bench netlist} {
    switch -- $netlist {
        layout {
            return extracted
        }
        schematic {
            return schematic
        }
    }
    set cell [dict get $config benches $bench]
    set cells [expr {$cell eq {} ? [dict keys [dict get $config drawn]] : [list $cell]}]
    if {![llength $cells]} {
        return schematic
    }
    foreach cell $cells {
        if {![dict exists $config drawn $cell]} {
            error "bench $bench names the cell $cell, which the configuration does not list"
        }
        if {![dict get $config drawn $cell]} {
            return schematic
        }
    }
    return extracted
}

# The record: '#' lines, the header row, then the rows
proc ::rows::format_record {lines comments} {
    variable record_header
    set text ""
    foreach comment $comments {
        append text "# $comment\n"
    }
    append text [join $record_header ,] \n
    foreach line $lines {
        append text [join $line ,] \n
    }
    return $text
}

# The record as an RST table for the datasheet: a row a line, a column a
# corner, the worst sample where a row has mismatch samples
proc ::rows::format_table {lines config run command} {
    set corners [dict get $config corners]
    set text "Figures from $run, written by ``$command``.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n"
    foreach corner $corners {
        append text "     - [string totitle $corner]\n"
    }
    dict for {row spec} [dict get $config rows] {
        set unit [dict get $spec unit]
        set bounds {}
        if {[dict get $spec min] ne ""} {
            lappend bounds "at least [dict get $spec min]"
        }
        if {[dict get $spec max] ne ""} {
            lappend bounds "at most [dict get $spec max]"
        }
        set limit "[join $bounds {, }] $unit"
        if {[dict get $spec stretch] eq "true"} {
            append limit " (stretch)"
        }
        append text "   * - [dict get $spec about]\n     - $limit\n"
        foreach corner $corners {
            set values {}
            foreach line $lines {
                lassign $line name place value
                if {$name eq $row && [lindex $place 0] eq $corner} {
                    lappend values $value
                }
            }
            if {![llength $values]} {
                set cell ""
            } elseif {"not built" in $values} {
                set cell "not built"
            } elseif {[llength $values] > 1} {
                set worst [expr {[dict get $spec max] ne "" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
                set cell "$worst (worst of [llength $values])"
            } else {
                set cell [lindex $values 0]
            }
            append text "     - $cell\n"
        }
    }
    return $text
}

# The record as a header (its '#' lines without the mark) and a list of
# dicts, one a line, for the tools that read it back
proc ::rows::read_record {path} {
    variable record_header
    set comments {}
    set lines {}
    set number 0
    set header 0
    foreach line [split [string trimright [slurp $path] \n] \n] {
        incr number
        if {!$header && [string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        if {!$header} {
            if {$line ne [join $record_header ,]} {
                error "$path line $number: expected the header [join $record_header ,]"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: not a row of five fields: '$line'"
        }
        lassign $fields row corner value unit source
        if {$value ne "not built" && ![string is double -strict $value]} {
            error "$path line $number: '$value' is not a number"
        }
        lappend lines [dict create row $row corner $corner value $value unit $unit source $source]
    }
    if {!$header} {
        error "$path: no header row"
    }
    if {![llength $lines]} {
        error "$path: no rows"
    }
    return [dict create comments $comments lines $lines]
}

proc ::rows::Quote {word} {
    expr {[regexp {^[A-Za-z0-9_./=:+-]+$} $word] ? $word : "\"$word\""}
}

proc ::rows::main {arguments} {
    variable usage
    set options [dict create -config signoff/gablo.toml -out doc/records/rows.csv -pending {} -values {} -run {}]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-values} eq "" || [string trim ${-run}] eq ""} {
        error $usage
    }
    if {${-pending} eq ""} {
        set -pending [file join [file dirname ${-config}] pending]
    }

    set config [configuration ${-config}]
    set values [read_values ${-values}]
    set lines [build $config $values [pending ${-pending} [dict get $config name]]]

    set command [join [lmap word [list tclsh tools/rows.tcl {*}$arguments] {Quote $word}]]
    set comments [list \
        "Figures of every row of [dict get $config limits], one line a corner or mismatch sample" \
        "generator: tools/rows.tcl" \
        "command: $command" \
        "values: ${-values}" \
        "run: ${-run}"]

    file mkdir [file dirname ${-out}]
    set partial ${-out}.partial
    set handle [open $partial w]
    puts -nonewline $handle [format_record $lines $comments]
    close $handle
    file rename -force $partial ${-out}
    set table [file rootname ${-out}].rst
    set handle [open $table w]
    puts -nonewline $handle [format_table $lines $config ${-run} $command]
    close $handle

    set absent [llength [lsearch -all -index 2 $lines "not built"]]
    puts "rows: [llength $lines] lines in ${-out}, $absent not built"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::rows::main $::argv} message]} {
        puts stderr "rows: $message"
        exit 1
    }
}
