#!/usr/bin/env tclsh
# lo: enable at every bank code with vtune at both ends

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::node

# code and vtune pairs, every code at both vtune ends unless -points names others
set options [::gablo::bench::arguments $argv {-points pairs} \
    {-points {0 0.1 0 1.1 1 0.1 1 1.1 2 0.1 2 1.1 3 0.1 3 1.1}}]
set points {}
foreach {code vtune} [dict get $options -points] {
    if {$code ni {0 1 2 3}} {
        error "lo: bank code '$code' is not 0, 1, 2 or 3"
    }
    dict lappend points $code $vtune
}

proc wave {waves name} {
    if {$name eq "0"} {
        return [lrepeat [llength [dict get $waves time]] 0.0]
    }
    dict get $waves v($name)
}
proc minus {a b} {
    lmap x $a y $b {expr {$x - $y}}
}
proc plus {a b} {
    lmap x $a y $b {expr {$x + $y}}
}
proc saved {nodes} {
    lmap node [lsort -unique $nodes] {expr {$node eq "0" ? [continue] : "v($node)"}}
}

# every npn, bias npns included, from the netlist
set npns [::gablo::bench::devices npn13g2]
if {[llength $npns] == 0} {
    error "lo: no npn13G2 in the netlist"
}
set nodes {}
foreach npn $npns {
    lappend nodes [dict get $npn terminals c] [dict get $npn terminals e]
}

# Q1 + Q2 from the npn probes. The bleed is taken as Q1 + Q2 less the tank's
# centre-tap current, read as the drop across the tank halves' series
# resistors, because extraction renumbers the bleed's MOS devices.
set currents {}
foreach side {p n} {
    set found [::gablo::netlist::find [::gablo::bench::flat] npn13g2 \
        [list c [node xdut/xcore/c$side] e [node xdut/e$side]]]
    if {[llength $found] == 0} {
        error "lo: no npn from c$side to e$side in the netlist"
    }
    foreach npn $found {
        lappend currents [::gablo::bench::probe $npn ic]
    }
}
set rail [node xdut/vdd]
set halves {}
foreach name {rtp rtn} {
    set resistor [::gablo::netlist::element [::gablo::bench::flat] xdut.$name]
    set ohms [lindex [dict get $resistor model] 0]
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "lo: tank resistor $name has no plain value ([dict get $resistor model])"
    }
    set ends [dict get $resistor nodes]
    set tap [lsearch -exact $ends $rail]
    if {[llength $ends] != 2 || $tap < 0} {
        error "lo: tank resistor $name does not end at the rail ($ends)"
    }
    lappend halves [list [lindex $ends 1-$tap] $ohms]
    lappend nodes {*}$ends
}

# every lv device with its d, g, s and b nets and its own threshold. Devices
# on the same nets, either way round (the fingers of one device after
# extraction), are taken once.
set lv {}
set thresholds {}
foreach model {sg13_lv_nmos sg13_lv_pmos} polarity {n p} {
    foreach device [::gablo::bench::devices $model] {
        set terminals [dict get $device terminals]
        set key [list $model [dict get $terminals g] [dict get $terminals b] \
            [lsort [list [dict get $terminals d] [dict get $terminals s]]]]
        if {[dict exists $lv $key]} {
            continue
        }
        set vth [::gablo::bench::probe $device vth]
        dict set lv $key [dict create name [dict get $device path] polarity $polarity \
            d [dict get $terminals d] g [dict get $terminals g] s [dict get $terminals s] \
            b [dict get $terminals b] vth $vth]
        lappend nodes {*}[lmap terminal {d g s b} {dict get $terminals $terminal}]
        lappend thresholds $vth
    }
}
if {[dict size $lv] == 0} {
    error "lo: no sg13_lv device in the netlist"
}

set saves [concat [saved $nodes] $currents $thresholds i(vdd) i(vvlo)]
set chan [::gablo::bench::open_session lo [::gablo::bench::stack -save $saves]]

set edge [expr {$::gablo::bench::enable_ns * 1e-9}]
set stop 30e-9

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
set standby {}
set standby_vlo {}
set stress {}
set drifting {}
set bias {}

foreach code [dict keys $points] {
    foreach vtune [dict get $points $code] {
        ::gablo::bench::set_tuning $chan $code $vtune
        set waves [::gablo::bench::run $chan lo $stop $saves]
        set time [dict get $waves time]
        set diff [::gablo::bench::tank $waves]
        set label "code $code vtune $vtune"

        # the last window gives the frequency, once the one before agrees
        set windows [list [expr {$stop - 10e-9}] [expr {$stop - 5e-9}] $stop]
        if {[catch {steady_frequency $time $diff {*}$windows $::gablo::bench::drift_limit} steady]} {
            lappend drifting "$label: $steady"
            set first [frequency $time $diff {*}[lrange $windows 0 1]]
            set last [frequency $time $diff {*}[lrange $windows 1 2]]
            set steady [dict create last $last drift [expr {$last - $first}]]
        }
        set frequency [dict get $steady last]
        dict set frequencies $code $vtune $frequency
        if {[catch {startup $time $diff $edge} startup]} {
            puts stderr "lo: $label: $startup"
            set startup Inf
        }
        lappend startups $startup

        foreach npn $npns {
            set range [extremes $time [minus [wave $waves [dict get $npn terminals c]] [wave $waves [dict get $npn terminals e]]]]
            lappend vce_low [dict get $range min]
            lappend vce_high [dict get $range max]
        }

        # bias settling, judged by branch current
        set q12 [lrepeat [llength $time] 0.0]
        foreach probe $currents {
            set q12 [plus $q12 [dict get $waves $probe]]
        }
        set tank [lrepeat [llength $time] 0.0]
        foreach half $halves {
            lassign $half end ohms
            set tank [plus $tank [lmap x [wave $waves $rail] y [wave $waves $end] {expr {($x - $y) / $ohms}}]]
        }
        set q12_smooth [smooth $time $q12 0.5e-9]
        set final [mean $time $q12 [expr {$stop - 5e-9}] $stop]
        dict set bias $code $vtune $final
        set settle Inf
        foreach t $time current $q12_smooth {
            if {$t > $edge && $current >= 0.9 * $final} {
                set settle [expr {$t - $edge}]
                break
            }
        }
        lappend settles $settle
        set bleed_smooth [smooth $time [minus $q12 $tank] 0.5e-9]
        lappend shares [worst_max [lmap b $bleed_smooth q $q12_smooth {expr {$b / $q}}]]

        # current from the rail and from vlo while disabled, ibias still at
        # zero; vlo feeds the gate bias followers, so it counts as a supply
        set before [expr {$edge - 0.1e-9}]
        set from_rail [expr {-[mean $time [dict get $waves i(vdd)] 0 $before]}]
        set from_vlo [expr {-[mean $time [dict get $waves i(vvlo)] 0 $before]}]
        lappend standby [expr {$from_rail + $from_vlo}]
        lappend standby_vlo $from_vlo

        # lv device voltages
        set named [dict create time $time]
        dict for {key device} $lv {
            foreach terminal {d g s b} {
                set node [dict get $device $terminal]
                if {$node ne "0"} {
                    dict set named $node [dict get $waves v($node)]
                }
            }
            dict set named [dict get $device vth] [dict get $waves [dict get $device vth]]
        }
        dict for {quantity record} [lv_stress $named [dict values $lv]] {
            dict lappend stress $quantity [dict merge $record [dict create run $label]]
        }

        puts stderr [format "lo: %s: %.4f GHz (drift %+.3f MHz), start-up %s ns, bias %.2f ns, standby %.1f uA" \
            $label [expr {$frequency / 1e9}] [expr {[dict get $steady drift] / 1e6}] \
            [expr {$startup eq "Inf" ? "failed" : [format %.2f [expr {$startup * 1e9}]]}] [expr {$settle * 1e9}] \
            [expr {[lindex $standby end] * 1e6}]]
    }
}
::gablo::spice::close_deck $chan

# coverage of 7.5 to 8.5 GHz by the codes' ranges, once every code ran at
# both vtune ends; a run of chosen points gives each point's frequency
set band 1
foreach code {0 1 2 3} {
    foreach vtune {0.1 1.1} {
        set band [expr {$band && [dict exists $frequencies $code $vtune]}]
    }
}
if {$band} {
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
} else {
    dict for {code tunes} $frequencies {
        dict for {vtune frequency} $tunes {
            say f_code${code}_vtune[string map {. p} $vtune]_ghz [expr {$frequency / 1e9}]
        }
    }
}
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
say standby_ua [expr {[worst_max $standby] * 1e6}] %.2f
say standby_vlo_ua [expr {[worst_max $standby_vlo] * 1e6}] %.2f

# The kit's lv model parameters set 1.6 V as the limit between any two
# terminals (VGS_MAX to VSB_MAX), with their warnings off.
set lv_limit 1.6
foreach quantity {vgs vgd vgb vds vdb vsb oxide_on} {
    set record [worst_record [dict get $stress $quantity]]
    if {[dict get $record device] eq {}} {
        error "lo: no lv device conducts in any run"
    }
    set name [expr {$quantity eq "oxide_on" ? "lv_oxide_on_max_v" : "lv_${quantity}_max_v"}]
    say $name [dict get $record value] %.3f
    puts stderr [format "lo: %s %.3f V at %s (%s, %.2f ns)%s" $name [dict get $record value] \
        [dict get $record device] [dict get $record run] [expr {[dict get $record time] * 1e9}] \
        [expr {[dict get $record value] > $lv_limit ? ", above the kit's $lv_limit V" : ""}]]
}

# Start-up margin at each point, from an AC sweep at the operating point with
# the bias on. The pairs' drain currents are read through zero-volt sources
# in a copy of the cells, in a session of its own, so the transient runs see
# the netlist under test unchanged. It comes after the transient figures,
# which a record of a netlist whose operating point does not converge still
# wants.
set folder [::gablo::bench::workdir lo]
set pairs [::gablo::bench::pairs]
set probed [file join $folder lo_pairs.spice]
set pair_currents [::gablo::bench::probed_cells $pairs $probed]
set tp [node xdut/tp]
set tn [node xdut/tn]
set into {}
foreach pair $pairs vector $pair_currents {
    dict lappend into [dict get $pair node] $vector
}
set expressions [dict create vd "v($tp)-v($tn)" \
    pairs "[join [dict get $into $tp] +]-([join [dict get $into $tn] +])"]
set chan [::gablo::bench::open_session lo_margin [::gablo::bench::stack -kick_ac 1 -save $pair_currents] stack $probed]

set margins {}
foreach code [dict keys $points] {
    foreach vtune [dict get $points $code] {
        set label "code $code vtune $vtune"
        set frequency [dict get $frequencies $code $vtune]
        if {[catch {
            ::gablo::bench::set_tuning $chan $code $vtune
            ::gablo::bench::bias_on $chan
            set sweep [::gablo::spice::ac $chan [file join $folder lo_margin.txt] 161 \
                [expr {0.8 * $frequency}] [expr {1.2 * $frequency}] $expressions]

            # Q1 + Q2 read after the sweep belongs to its operating point,
            # which must hold the transient's settled bias, or the sweep has
            # measured a false point
            set q12_op 0.0
            foreach probe $currents {
                set q12_op [expr {$q12_op + [::gablo::bench::value $chan $probe]}]
            }
            set running [dict get $bias $code $vtune]
            if {abs($q12_op - $running) > 0.1 * abs($running)} {
                error [format "Q1 + Q2 is %.3f mA at the operating point against %.3f mA in the transient" \
                    [expr {$q12_op * 1e3}] [expr {$running * 1e3}]]
            }

            startup_margin [dict get $sweep frequency] {*}[tank_admittance \
                [dict get $sweep vd_re] [dict get $sweep vd_im] [dict get $sweep pairs_re] [dict get $sweep pairs_im]]
        } result]} {
            puts stderr "lo: $label: small-signal run failed: $result"
            exit 1
        }
        lappend margins [dict get $result margin]
        puts stderr [format "lo: %s: resonance %.4f GHz, G_N %.3f mS, G_L %.3f mS, margin %.3f, Q1 + Q2 %.3f mA (transient %.3f mA)" \
            $label [expr {[dict get $result frequency] / 1e9}] [expr {[dict get $result g_n] * 1e3}] \
            [expr {[dict get $result g_l] * 1e3}] [dict get $result margin] [expr {$q12_op * 1e3}] \
            [expr {[dict get $bias $code $vtune] * 1e3}]]
    }
}
::gablo::spice::close_deck $chan
say startup_margin_min [worst_min $margins] %.3f

if {[llength $drifting]} {
    puts stderr "lo: the LO has not settled in [llength $drifting] of [llength $startups] runs:\n[join $drifting \n]"
    exit 1
}
