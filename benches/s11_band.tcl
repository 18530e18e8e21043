#!/usr/bin/env tclsh
# s11_band: input match from 7.0 to 9.6 GHz in transient, LO running

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference

# Tones on a 200 MHz grid hold a whole number of periods in the 20 ns window
# and fall in each other's DFT nulls. The quad returns each tone's image about
# the LO (2 LO - f) to the port, so no two tones of a run sum to 16 GHz: run
# together, 7.8 and 8.2 GHz read 1.7 and 1.9 dB high. At 8.0 GHz the LO and
# the tone's own image share its bin, so that tone runs alone with vtune
# raised by the second field, which moved the LO 160 to 330 MHz up.
set runs {
    {{7.0e9 7.8e9 8.4e9 8.6e9 9.4e9} 0}
    {{7.2e9 7.4e9 8.2e9 9.0e9} 0}
    {{7.6e9 8.8e9 9.2e9 9.6e9} 0}
    {{8.0e9} 0.25}
}
# a tone's bin must be this far from the LO and from every image
set clear 100e6
set level -50
set probes {v(rfp) v(rfn) v(sp) v(sn)}
set start [::gablo::bench::trim_start]
set stop 34e-9
set window 20e-9

# LO frequency over the window, or the reason it has not settled
proc steady {waves} {
    global stop window
    steady_frequency [dict get $waves time] [::gablo::bench::tank $waves] [expr {$stop - $window}] \
        [expr {$stop - $window / 2}] $stop $::gablo::bench::drift_limit
}

# The LO's own output at the port is read in every run at the trim start, and
# the largest is printed (lo_at_port_dbm)
set results {}
set failed {}
set leaks {}
set index 0
foreach run $runs {
    lassign $run tones raise
    incr index
    set name s11_band_$index
    set label "run $index ([join [lmap tone $tones {format %.1f [expr {$tone / 1e9}]}] {, }] GHz)"
    set chan [::gablo::bench::open_session $name [::gablo::bench::stack \
        -code [dict get $start code] -vtune [expr {[dict get $start x] + $raise}] \
        -tones [lmap tone $tones {list $tone $level}] -save $probes]]
    set waves [::gablo::bench::run $chan $name $stop $probes]
    ::gablo::spice::close_deck $chan

    # a pulled LO voids the run's tones, but the other runs still report
    if {[catch {steady $waves} settled]} {
        puts stderr "s11_band: $label: $settled"
        lappend failed $index
        continue
    }
    set lo [dict get $settled frequency]
    say run${index}_lo_ghz [expr {$lo / 1e9}] %.5f
    say run${index}_lo_drift_mhz [expr {[dict get $settled drift] / 1e6}] %.3f

    set crowded {}
    foreach tone $tones {
        foreach other [concat [list $lo] [lmap image $tones {expr {2 * $lo - $image}}]] {
            if {abs($tone - $other) < $clear} {
                lappend crowded [format "%.1f GHz with %.4f GHz" [expr {$tone / 1e9}] [expr {$other / 1e9}]]
            }
        }
    }
    if {[llength $crowded]} {
        puts stderr "s11_band: $label, LO at [format %.4f [expr {$lo / 1e9}]] GHz: shared bins, [join $crowded {, }]"
        lappend failed $index
        continue
    }

    set time [dict get $waves time]
    set voltage [difference $waves v(rfp) v(rfn)]
    # differential current into the port, from the drop across each 50 ohm half
    set current [lmap p [dict get $waves v(rfp)] n [dict get $waves v(rfn)] \
        sp [dict get $waves v(sp)] sn [dict get $waves v(sn)] {expr {0.5 * (($sp - $p) - ($sn - $n)) / 50.0}}]
    foreach tone $tones {
        set periods [expr {int(round($window * $tone))}]
        dict set results $tone [s11 $time $voltage $current $tone $stop $periods]
    }
    if {$raise == 0} {
        set leak [dft $time $voltage $lo $stop [whole_periods $lo $window]]
        lappend leaks [dbm [dict get $leak amp] 100]
    } else {
        say lo_raised_ghz [expr {$lo / 1e9}] %.5f
    }
}

foreach tone [lsort -real [dict keys $results]] {
    set label [string map {. p} [format %.1f [expr {$tone / 1e9}]]]
    set result [dict get $results $tone]
    say s11_${label}_db [dict get $result db] %.3f
    say zin_${label}_re_ohm [dict get $result zre] %.2f
    say zin_${label}_im_ohm [dict get $result zim] %.2f
}
if {[llength $leaks]} {
    say lo_at_port_dbm [worst_max $leaks] %.2f
}

if {[llength $failed]} {
    ::gablo::bench::unsettled "run [join $failed {, }] failed, its tones are not reported"
}
