# Text files and the "name = value" figures that benches print

package require Tcl 8.6
package provide gablo::logs 1.0

namespace eval ::gablo::logs {
    namespace export slurp figures
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ::gablo::logs::slurp {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures that a bench printed as "name = value", among its other lines.
# Only the names asked for are read, and each must appear exactly once with
# a finite number.
proc ::gablo::logs::figures {path names} {
    variable number
    set found {}
    set line 0
    foreach row [split [slurp $path] \n] {
        incr line
        if {![regexp {^\s*(\w+)\s*=} $row -> name] || $name ni $names} {
            continue
        }
        if {![regexp "^\\s*\\w+\\s*=\\s*($number)\\s*\$" $row -> value]
                || $value != $value || abs($value) > 1.7976931348623157e308} {
            error "$path line $line: $name has no plain number ($row)"
        }
        if {[dict exists $found $name]} {
            error "$path line $line: $name appears twice"
        }
        dict set found $name $value
    }
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$path: no [join $missing {, }]"
    }
    return $found
}
