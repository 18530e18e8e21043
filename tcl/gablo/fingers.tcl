# Parallel MOS fingers of an extracted netlist merged into one device each

package require Tcl 8.6
package provide gablo::fingers 1.0

namespace eval ::gablo::fingers {
    namespace export merge value

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # summed over the fingers; every other parameter must agree
    variable summed {w ad as pd ps}
}

# A SPICE number with an optional scale suffix
proc ::gablo::fingers::value {text} {
    variable scales
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> number suffix]} {
        error "value: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Magic writes every finger of a kit MOS as its own device. ngspice then
# evaluates each finger's model, which made the extracted stack about four
# times slower than the schematic. Fingers on the same gate, bulk, channel
# nets, model and length are one device in the schematic, and the kit's
# subcircuit takes the summed width, junction areas and perimeters with
# ng fingers, so we write them that way. Drain and source may come either
# way round; a swapped finger's junctions are swapped back before the sum.
proc ::gablo::fingers::merge {text {models {sg13_lv_nmos sg13_lv_pmos}}} {
    variable summed
    set rows {}
    set groups [dict create]
    set continued [lsearch -regexp [split $text \n] {^\s*\+}]
    if {$continued >= 0} {
        error "merge: line [expr {$continued + 1}]: continuation lines are not read here"
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        set model [string tolower [lindex $tokens 5]]
        if {![string match -nocase x* [lindex $tokens 0]] || $model ni $models} {
            lappend rows [list line $line]
            continue
        }

        lassign $tokens name drain gate source bulk
        set parameters [dict create ng 1]
        foreach token [lrange $tokens 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $token -> key text]} {
                error "merge: line $number: '$token' is not key=value"
            }
            dict set parameters [string tolower $key] $text
        }
        foreach key [concat $summed l] {
            if {![dict exists $parameters $key]} {
                error "merge: line $number: $name has no $key"
            }
        }
        foreach key [concat $summed ng] {
            dict set parameters $key [value [dict get $parameters $key]]
        }

        set key [list $model $gate $bulk {*}[lsort [list $drain $source]] [value [dict get $parameters l]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source parameters $parameters]
            lappend rows [list device $key]
            continue
        }
        set group [dict get $groups $key]
        if {$drain ne [dict get $group drain]} {
            set parameters [dict merge $parameters [dict create \
                ad [dict get $parameters as] as [dict get $parameters ad] \
                pd [dict get $parameters ps] ps [dict get $parameters pd]]]
        }
        set sum [dict get $group parameters]
        dict for {parameter text} $parameters {
            if {$parameter in [concat $summed ng]} {
                dict set sum $parameter [expr {[dict get $sum $parameter] + $text}]
            } elseif {![dict exists $sum $parameter] || [dict get $sum $parameter] ne $text} {
                error "merge: line $number: $name differs from [dict get $group name] in $parameter"
            }
        }
        dict set groups $key parameters $sum
    }

    set out {}
    foreach row $rows {
        lassign $row kind content
        if {$kind eq "line"} {
            lappend out $content
            continue
        }
        lassign $content model gate bulk
        set group [dict get $groups $content]
        set parameters [dict get $group parameters]
        set words [list [dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model]
        dict for {parameter number} $parameters {
            if {$parameter in [concat $summed ng]} {
                set number [expr {$parameter eq "ng" ? int($number) : [format %.6g $number]}]
            }
            lappend words $parameter=$number
        }
        lappend out [join $words " "]
    }
    return [join $out \n]
}
