#!/usr/bin/env tclsh
# hop: bank code steps 3 to 0 and back on a running LO, vtune at 0.1 V

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say

# Each step gets 50 ns. The last 10 ns before the next step (or the stop)
# give the settled frequency, as two 5 ns windows that must agree within the
# drift limit, and the LO must have come within 1 MHz of it before them.
set first_code 3
set steps {{3to0 20e-9 0} {0to3 70e-9 3}}
set stop 120e-9
set reference 10e-9
set tolerance 1e6
# A 1 ns window is 8 LO periods, fine enough for the settling time and still
# well under 1 MHz of scatter without an RF tone.
set span 1e-9

# stretches of one code: name, code, start, end
set stretches {}
set previous [list start $first_code 0]
foreach step $steps {
    lassign $step name time code
    lappend stretches [list {*}$previous $time]
    set previous [list $name $code $time]
}
lappend stretches [list {*}$previous $stop]

set probes {v(b0) v(b1)}
set hops [lmap step $steps {lrange $step 1 2}]
set chan [::gablo::bench::open_session hop [::gablo::bench::stack -code $first_code -vtune 0.1 -hops $hops -save $probes]]
set waves [::gablo::bench::run $chan hop $stop $probes]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set diff [::gablo::bench::tank $waves]
set track [track $time $diff $span]

# the bank pins really step: each code's levels in the middle of its stretch
set vlogic [::gablo::bench::vlogic]
foreach stretch $stretches {
    lassign $stretch name code start end
    set middle [expr {0.5 * ($start + $end)}]
    foreach bit {0 1} {
        set level [mean $time [dict get $waves v(b$bit)] [expr {$middle - 1e-9}] [expr {$middle + 1e-9}]]
        if {abs($level - (($code >> $bit) & 1) * $vlogic) > 0.1 * $vlogic} {
            error "hop: b$bit is at [format %.3f $level] V around [format %.1f [expr {$middle * 1e9}]] ns, not at code $code"
        }
    }
}

set failures {}
foreach stretch [lrange $stretches 1 end] {
    lassign $stretch name code edge end
    set settled_from [expr {$end - $reference}]

    # settled value, checked for drift
    if {[catch {steady_frequency $time $diff $settled_from [expr {$end - $reference / 2}] $end \
            $::gablo::bench::drift_limit} steady]} {
        lappend failures "step $name: $steady"
        continue
    }
    set settled [dict get $steady last]

    # track from the step to the end of its stretch
    set times {}
    set values {}
    foreach t [dict get $track t] f [dict get $track f] {
        if {$t > $edge && $t <= $end} {
            lappend times $t
            lappend values $f
        }
    }
    if {[catch {settle_time $times $values $edge $settled $tolerance} settle]} {
        lappend failures "step $name: $settle"
        continue
    }
    if {$edge + $settle > $settled_from} {
        lappend failures [format "step %s: within 1 MHz only %.2f ns after the step, inside the last %.0f ns that set the settled value" \
            $name [expr {$settle * 1e9}] [expr {$reference * 1e9}]]
        continue
    }

    # where the LO lands: the first window wholly after the edge
    set landing {}
    foreach t $times f $values {
        if {$t >= $edge + 0.1e-9 + $span} {
            set landing $f
            break
        }
    }
    say hop_${name}_ns [expr {$settle * 1e9}] %.2f
    say hop_code${code}_ghz [expr {$settled / 1e9}] %.5f
    if {$landing ne {}} {
        say hop_${name}_landing_mhz [expr {($landing - $settled) / 1e6}] %.2f
    }
    say hop_${name}_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
}

if {[llength $failures]} {
    puts stderr "hop: [join $failures "\nhop: "]"
    exit 1
}
