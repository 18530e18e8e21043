#!/usr/bin/env tclsh
# lo: enable at every bank code with vtune at both ends

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference

set core xdut.xcore
set nodes [list v(ifp) v(ifn) v(ibias) v(vtune) v(b0) v(b1) v(vdd) v(xdut.ep) v(xdut.en) \
    v($core.ip) v($core.in) v($core.cp) v($core.cn) v($core.pref) v($core.nref) \
    v($core.xgm.ed) v($core.xquad.gqp) v($core.xquad.gqn) v($core.xvco.gvp) v($core.xvco.gvn) \
    v($core.xvco.d0p) v($core.xvco.d0n) v($core.xvco.d1p) v($core.xvco.d1n) \
    v($core.xifbuf.gbp) v($core.xifbuf.gbn)]
set currents [list @q.$core.xgm.xq1.qnpn13g2\[ic\] @q.$core.xgm.xq2.qnpn13g2\[ic\] \
    @n.$core.xbleed.xm7.nsg13_lv_pmos\[ids\] @n.$core.xbleed.xm8.nsg13_lv_pmos\[ids\]]
set chan [::gablo::bench::open_session lo [::gablo::bench::stack -save [concat $nodes $currents]]]

set edge [expr {$::gablo::bench::enable_ns * 1e-9}]
set stop 30e-9

proc wave {waves name} {
    dict get $waves $name
}
proc minus {a b} {
    lmap x $a y $b {expr {$x - $y}}
}
proc plus {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# Running mean over one window, to see branch currents through the LO ripple
proc smooth {time values width} {
    set out {}
    set count [llength $time]
    set first 0
    set area {}
    set cumulative 0.0
    lappend area 0.0
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {[lindex $time $k] - [lindex $time $k-1]}]
        set cumulative [expr {$cumulative + 0.5 * $step * ([lindex $values $k] + [lindex $values $k-1])}]
        lappend area $cumulative
    }
    for {set k 0} {$k < $count} {incr k} {
        set now [lindex $time $k]
        while {[lindex $time $first] < $now - $width} {
            incr first
        }
        set span [expr {$now - [lindex $time $first]}]
        lappend out [expr {$span > 0 ? ([lindex $area $k] - [lindex $area $first]) / $span : [lindex $values $k]}]
    }
    return $out
}

set frequencies {}
set startups {}
set vce_low {}
set vce_high {}
set settles {}
set shares {}
set gate_max {}
set vds_max {}
set junction_max {}

foreach code {0 1 2 3} {
    foreach vtune {0.1 1.1} {
        ::gablo::bench::set_tuning $chan $code $vtune
        set waves [::gablo::bench::run $chan lo $stop [concat $nodes $currents]]
        set time [wave $waves time]
        set tp [wave $waves v(xdut.tp)]
        set tn [wave $waves v(xdut.tn)]
        set diff [minus $tp $tn]
        set label "code $code vtune $vtune"

        set frequency [frequency $time $diff [expr {$stop - 5e-9}] $stop]
        dict set frequencies $code $vtune $frequency
        if {[catch {startup $time $diff $edge} startup]} {
            puts stderr "lo: $label: $startup"
            set startup Inf
        }
        lappend startups $startup

        # every npn: Q1, Q2, the degenerated diode and the two pref legs
        set vces [list \
            [minus [wave $waves v($core.cp)] [wave $waves v(xdut.ep)]] \
            [minus [wave $waves v($core.cn)] [wave $waves v(xdut.en)]] \
            [minus [wave $waves v(ibias)] [wave $waves v($core.xgm.ed)]] \
            [wave $waves v($core.pref)]]
        foreach vce $vces {
            set range [extremes $time $vce]
            lappend vce_low [dict get $range min]
            lappend vce_high [dict get $range max]
        }

        # bias settling, judged by branch current
        set q12 [plus [wave $waves @q.$core.xgm.xq1.qnpn13g2\[ic\]] [wave $waves @q.$core.xgm.xq2.qnpn13g2\[ic\]]]
        set bleed [plus [wave $waves @n.$core.xbleed.xm7.nsg13_lv_pmos\[ids\]] [wave $waves @n.$core.xbleed.xm8.nsg13_lv_pmos\[ids\]]]
        set q12_smooth [smooth $time $q12 0.5e-9]
        set final [mean $time $q12 [expr {$stop - 5e-9}] $stop]
        set settle Inf
        foreach t $time current $q12_smooth {
            if {$t > $edge && $current >= 0.9 * $final} {
                set settle [expr {$t - $edge}]
                break
            }
        }
        lappend settles $settle
        set bleed_smooth [smooth $time [lmap b $bleed {expr {abs($b)}}] 0.5e-9]
        lappend shares [worst_max [lmap b $bleed_smooth q $q12_smooth {expr {$b / $q}}]]

        # lv device voltages: gate to channel, drain to source, drain junction
        set zero [lrepeat [llength $time] 0.0]
        set ip [wave $waves v($core.ip)]
        set in [wave $waves v($core.in)]
        set cp [wave $waves v($core.cp)]
        set cn [wave $waves v($core.cn)]
        set gates {}
        set channels {}
        set junctions {}
        # split pairs
        foreach d [list $tp $tn $tp $tn] g [list $tn $tp $tn $tp] s [list $ip $ip $in $in] {
            lappend gates [minus $g $s] [minus $g $d]
            lappend channels [minus $d $s]
            lappend junctions $d
        }
        # quad
        set gqp [wave $waves v($core.xquad.gqp)]
        set gqn [wave $waves v($core.xquad.gqn)]
        foreach d [list $ip $in $ip $in] g [list $gqp $gqn $gqn $gqp] s [list $cp $cp $cn $cn] {
            lappend gates [minus $g $s] [minus $g $d]
            lappend channels [minus $d $s]
            lappend junctions $d
        }
        # bank switches
        foreach bit {0 1} {
            set gate [wave $waves v(b$bit)]
            foreach side {p n} {
                set drain [wave $waves v($core.xvco.d$bit$side)]
                lappend gates $gate [minus $gate $drain]
                lappend channels $drain
                lappend junctions $drain
            }
        }
        # varactors
        foreach side {p n} {
            lappend gates [minus [wave $waves v($core.xvco.gv$side)] [wave $waves v(vtune)]]
        }
        # bleed, followers and sinks
        set vdd [wave $waves v(vdd)]
        set pref [wave $waves v($core.pref)]
        foreach drain [list $cp $cn] {
            lappend gates [minus $vdd $pref] [minus $drain $pref]
            lappend channels [minus $vdd $drain]
            lappend junctions [minus $vdd $drain]
        }
        foreach side {p n} {
            set out [wave $waves v(if$side)]
            set gate [wave $waves v($core.xifbuf.gb$side)]
            lappend gates [minus $gate $out] [minus $vdd $gate] [wave $waves v($core.nref)]
            lappend channels [minus $vdd $out] $out
            lappend junctions $vdd $out
        }
        foreach {group list} [list gate_max $gates vds_max $channels junction_max $junctions] {
            foreach voltage $list {
                set range [extremes $time $voltage]
                lappend $group [expr {max(abs([dict get $range min]), abs([dict get $range max]))}]
            }
        }
        puts stderr [format "lo: %s: %.4f GHz, start-up %s ns, bias %.2f ns" $label [expr {$frequency / 1e9}] \
            [expr {$startup eq "Inf" ? "failed" : [format %.2f [expr {$startup * 1e9}]]}] [expr {$settle * 1e9}]]
    }
}
::gablo::spice::close_deck $chan

# coverage of 7.5 to 8.5 GHz by the codes' ranges
set ranges {}
set low Inf
set high -Inf
foreach code {0 1 2 3} {
    set a [dict get $frequencies $code 0.1]
    set b [dict get $frequencies $code 1.1]
    lappend ranges [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    set low [expr {min($low, $a, $b)}]
    set high [expr {max($high, $a, $b)}]
}
set uncovered 0.0
set reach 7.5e9
foreach range [lsort -real -index 0 $ranges] {
    lassign $range a b
    if {$a > $reach} {
        set uncovered [expr {$uncovered + min($a, 8.5e9) - min($reach, 8.5e9)}]
    }
    set reach [expr {max($reach, $b)}]
}
if {$reach < 8.5e9} {
    set uncovered [expr {$uncovered + 8.5e9 - $reach}]
}

say f_low_ghz [expr {$low / 1e9}]
say f_high_ghz [expr {$high / 1e9}]
say uncovered_mhz [expr {$uncovered / 1e6}] %.1f
set worst [worst_max $startups]
if {$worst eq "Inf"} {
    puts stderr "lo: at least one run did not start up"
    exit 1
}
say startup_ns [expr {$worst * 1e9}] %.3f
say vce_min_v [worst_min $vce_low]
say vce_max_v [worst_max $vce_high]

# diagnostics
say bias_settle_ns [expr {[worst_max $settles] * 1e9}] %.3f
say bleed_share_peak [worst_max $shares] %.3f
say lv_gate_max_v [worst_max $gate_max]
say lv_vds_max_v [worst_max $vds_max]
say lv_junction_max_v [worst_max $junction_max]
