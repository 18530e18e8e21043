#!/usr/bin/env tclsh
# noise: DSB noise figure estimate from block .noise and the switching gain
#
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so this is an estimate. We take the conversion gain from the quad
# input (cp - cn at RF) to the IF output from a trimmed transient, then run .noise
# at the stack's balanced operating point: at RF and at the image on cp - cn
# for the source and the front end, and at the IF on ifp - ifn for the quad,
# the split-pair load and the buffer. The quad's own noise reaches the IF only
# while both of its sides conduct, so it is weighted by that share of the LO
# period. Noise near the LO harmonics is left out, which flatters the estimate
# by a few tenths of a dB, and so is the IF load resistor, which belongs to the
# next stage.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference ::gablo::bench::node

set options [::gablo::bench::arguments $argv {-rf 1 -lo 1} [list -rf 8.3e9 -lo $::gablo::bench::lo_target]]
set rf [dict get $options -rf]
set cp [node xdut/xcore/cp]
set cn [node xdut/xcore/cn]
set gqp [node xdut/xcore/xquad/gqp]
set gqn [node xdut/xcore/xquad/gqn]
set probes [list v($cp) v($cn) v(ifp) v(ifn) v($gqp) v($gqn)]
set chan [::gablo::bench::open_session noise [::gablo::bench::stack -tones [list [list $rf -40]] -save $probes]]

# trim and the conversion gain from the quad input to the IF
set trimmed [::gablo::bench::trimmed $chan [dict get $options -lo]]
set stop 34e-9
set start [expr {$stop - 20e-9}]
set waves [::gablo::bench::run $chan noise $stop $probes]
set time [dict get $waves time]
set steady [::gablo::bench::lo_of $waves $start $stop]
set lo [dict get $steady frequency]
set if_frequency [expr {$rf - $lo}]
set image [expr {$lo - $if_frequency}]
set if_periods [whole_periods $if_frequency [expr {$stop - $start}]]
set quad_in [dict get [dft $time [difference $waves v($cp) v($cn)] $rf $stop [whole_periods $rf [expr {$stop - $start}]]] amp]
set if_out [dict get [dft $time [difference $waves v(ifp) v(ifn)] $if_frequency $stop $if_periods] amp]
set conversion [expr {$if_out / $quad_in}]

# operating point with the bias on, for the quad overdrive and for .noise
::gablo::bench::bias_on $chan
set quad [::gablo::bench::device sg13_lv_nmos {d xdut/xcore/ip g xdut/xcore/xquad/gqp s xdut/xcore/cp}]
set vgs [::gablo::bench::value $chan "v($gqp)-v($cp)"]
set vth [::gablo::bench::value $chan [::gablo::bench::probe $quad vth]]
# A quad near threshold would give a window near zero and hide its noise, so
# the overdrive is taken as at least 50 mV
set overdrive [expr {max($vgs - $vth, 0.05)}]

# share of the LO period in which both sides of a quad pair conduct, taken
# as a differential gate drive under sqrt(2) times the overdrive
set drive [difference $waves v($gqp) v($gqn)]
set window [expr {sqrt(2.0) * $overdrive}]
set inside 0.0
set previous {}
foreach t $time d $drive {
    if {$t < $start} continue
    if {$previous ne {}} {
        lassign $previous t0 d0
        if {abs($d0) < $window && abs($d) < $window} {
            set inside [expr {$inside + $t - $t0}]
        }
    }
    set previous [list $t $d]
}
set both [expr {$inside / ($stop - $start)}]

# .noise over 2 MHz around a frequency, as V^2 by contributor. Each analysis
# starts from a reset, so that its operating point never begins from the last
# solution (which gave a false point in the trim). After destroy all the
# integrated results are the current plot.
proc contributions {chan output frequency} {
    set low [expr {$frequency - 1e6}]
    set high [expr {$frequency + 1e6}]
    set text [::gablo::spice::send $chan "reset\ndelete all\ndestroy all\nnoise $output vtp1 lin 2 $low $high 1\nprint all"]
    if {[catch {::gablo::spice::noise_parts $text} parts]} {
        error "noise: .noise at $frequency Hz: $parts"
    }
    return $parts
}

# Contributions by block. The block of a device comes from its nets, as
# device names are not kept by extraction.
proc group {name} {
    global groups
    if {![info exists groups($name)]} {
        switch -glob -- $name {
            rsrc* {set groups($name) source}
            rload* {set groups($name) bench}
            default {
                set block [::gablo::bench::block [::gablo::netlist::owner [::gablo::bench::flat] $name]]
                set groups($name) [dict get {quad quad vco load ifbuf buffer front front} $block]
            }
        }
    }
    return $groups($name)
}
proc sums {totals} {
    set sum [dict create source 0.0 front 0.0 quad 0.0 load 0.0 buffer 0.0 bench 0.0]
    dict for {name power} $totals {
        dict set sum [group $name] [expr {[dict get $sum [group $name]] + $power}]
    }
    return $sum
}

# the source resistors sit at the corner temperature in ngspice, so their
# noise is scaled to the 290 K that defines the noise figure
set kelvin [expr {[::gablo::bench::temperature] + 273.15}]
set scale [expr {290.0 / $kelvin}]
set source 0.0
set added 0.0
foreach frequency [list $rf $image] {
    set sum [sums [contributions $chan "v($cp,$cn)" $frequency]]
    set source [expr {$source + [dict get $sum source] * $scale}]
    set added [expr {$added + [dict get $sum front]}]
}
set at_if_totals [contributions $chan "v(ifp,ifn)" $if_frequency]
if {[info exists ::env(GABLO_TRACE)]} {
    dict for {name power} $at_if_totals {
        puts stderr [format "if noise %-50s %-7s %.3e" $name [group $name] $power]
    }
}
set sum [sums $at_if_totals]
::gablo::spice::close_deck $chan
set at_if [expr {[dict get $sum load] + [dict get $sum buffer] + $both * [dict get $sum quad]}]

set gain2 [expr {$conversion * $conversion}]
set factor [expr {($gain2 * ($source + $added) + $at_if) / ($gain2 * $source)}]
say nf_dsb_db [expr {10.0 * log10($factor)}] %.3f

# diagnostics
say nf_front_db [expr {10.0 * log10(($source + $added) / $source)}] %.3f
say quad_to_if_db [db20 $conversion] %.3f
say both_conduct_share $both %.3f
say quad_overdrive_v [expr {$vgs - $vth}] %.4f
say if_load_share [expr {[dict get $sum load] / ($gain2 * $source * $factor)}] %.3f
say if_buffer_share [expr {[dict get $sum buffer] / ($gain2 * $source * $factor)}] %.3f
say if_quad_share [expr {$both * [dict get $sum quad] / ($gain2 * $source * $factor)}] %.3f
say lo_ghz [expr {$lo / 1e9}]
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
say window_start_ns [expr {($stop - $if_periods / $if_frequency) * 1e9}] %.3f
say window_stop_ns [expr {$stop * 1e9}] %.3f
