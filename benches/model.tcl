#!/usr/bin/env tclsh
# model: block runs set the model at this corner, then the model runs against
# the transistors at the same tuning

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
package require gablo::model
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference ::gablo::bench::node

set rf 8.3e9
set level -40.0
set stop 34e-9
set start [expr {$stop - 20e-9}]
set root [file normalize [file join [file dirname [info script]] ..]]
set corner [::gablo::bench::corner_name]
set tuning [::gablo::model::read_lib [file join $root model gablo_corners.lib] $corner]

# Nets and devices of the blocks
set ip [node xdut/xcore/ip]
set in [node xdut/xcore/in]
set gqp [node xdut/xcore/xquad/gqp]
set gqn [node xdut/xcore/xquad/gqn]
set tp [node xdut/tp]
set tn [node xdut/tn]

# quad channel currents, by source side and by drain side (ids is positive
# whichever way a device is written)
set quad {}
set quad_out {}
foreach side {p n} {
    foreach gate [list $gqp $gqn] {
        foreach drain {ip in} {
            foreach found [::gablo::netlist::find [::gablo::bench::flat] sg13_lv_nmos \
                    [list g $gate s [node xdut/xcore/c$side] d [node xdut/xcore/$drain]]] {
                lappend quad $side [::gablo::bench::probe $found ids]
                lappend quad_out [string index $drain 1] [::gablo::bench::probe $found ids]
            }
        }
    }
}
if {[llength $quad] != 8} {
    error "model: expected four quad devices, found [expr {[llength $quad] / 2}]"
}

# split-pair devices at ip and in, each from the IF node to a tank node
set pairs {}
foreach side [list $ip $in] {
    foreach tank [list $tp $tn] {
        foreach found [::gablo::netlist::find [::gablo::bench::flat] sg13_lv_nmos [list s $side d $tank]] {
            lappend pairs $side $found
        }
    }
}
if {[llength $pairs] != 8} {
    error "model: expected four split-pair devices, found [expr {[llength $pairs] / 2}]"
}
set conductances {gm gmb gds}

# Block run A: the stack at the trimmed point with the LO running and a
# -40 dBm tone. It gives the current into the quad, the drive at its gates
# and the split pairs' conductances over the LO cycle. The transistors'
# conversion gain comes from a run of its own (run T), which sets no
# parameter.
set probes [list v(rfp) v(rfn) v($gqp) v($gqn)]
foreach {side name} $quad {
    lappend probes $name
}
foreach {side device} $pairs {
    foreach quantity $conductances {
        lappend probes [::gablo::bench::probe $device $quantity]
    }
}
set body [::gablo::bench::stack -tones [list [list $rf $level]] -save [concat $probes v(ifp) v(ifn)]]
append body "\n* test currents for the AC runs\nitest $ip $in dc 0 ac 0\niout ifp ifn dc 0 ac 0"
set chan [::gablo::bench::open_session model $body]
set trimmed [::gablo::bench::trimmed $chan]
set code [dict get $trimmed code]
set vtune [dict get $trimmed x]
set waves [::gablo::bench::run $chan model $stop $probes]
set time [dict get $waves time]
set lo [dict get [::gablo::bench::lo_of $waves $start $stop] frequency]
set if_frequency [expr {$rf - $lo}]
set rf_periods [whole_periods $rf [expr {$stop - $start}]]
set lo_periods [whole_periods $lo [expr {$stop - $start}]]
set v_rf [dict get [dft $time [difference $waves v(rfp) v(rfn)] $rf $stop $rf_periods] amp]

# Run T: the transistors' conversion gain, measured as the conv bench does.
# A second run in a session needs the reset of set_tuning, or its operating
# point starts from the last solution (the tank came up at 29 V).
::gablo::bench::set_tuning $chan $code $vtune
set conversion [::gablo::bench::run $chan model_conv $stop {v(rfp) v(rfn) v(ifp) v(ifn)}]
set conversion_time [dict get $conversion time]
set conversion_lo [dict get [::gablo::bench::lo_of $conversion $start $stop] frequency]
set conversion_if [expr {$rf - $conversion_lo}]
set if_periods [whole_periods $conversion_if [expr {$stop - $start}]]
set v_in [dict get [dft $conversion_time [difference $conversion v(rfp) v(rfn)] $rf $stop $rf_periods] amp]
set v_out [dict get [dft $conversion_time [difference $conversion v(ifp) v(ifn)] $conversion_if $stop $if_periods] amp]
set transistors_db [db20 [expr {$v_out / $v_in}]]

# transconductor: the RF current into the quad's sources, cp less cn
proc quad_current {waves quad} {
    set total [lrepeat [llength [dict get $waves time]] 0.0]
    foreach {side name} $quad {
        set sign [expr {$side eq "p" ? 1.0 : -1.0}]
        set total [lmap a $total b [dict get $waves $name] {expr {$a + $sign * $b}}]
    }
    return $total
}
set i_rf [dict get [dft $time [quad_current $waves $quad] $rf $stop $rf_periods] amp]
set gm_eff [expr {$i_rf / $v_rf}]

# split-pair load at each IF node over the cycle, 1 / (gm + gmb + gds)
set load {}
foreach side [list $ip $in] {
    set sum [lrepeat [llength $time] 0.0]
    foreach {where device} $pairs {
        if {$where ne $side} continue
        foreach quantity $conductances {
            set sum [lmap a $sum b [dict get $waves [::gablo::bench::probe $device $quantity]] {expr {$a + $b}}]
        }
    }
    lappend load [lmap g $sum {expr {1.0 / $g}}]
}
set load [lmap a [lindex $load 0] b [lindex $load 1] {expr {0.5 * ($a + $b)}}]
set drive [difference $waves v($gqp) v($gqn)]

# Block run B: the operating point with the bias on, for the quad's
# overdrive, the balanced load, the supplies and the AC runs
set quad_device [::gablo::bench::device sg13_lv_nmos [list g xdut/xcore/xquad/gqp s xdut/xcore/cp]]
::gablo::bench::bias_on $chan
set vgs [::gablo::bench::value $chan "v($gqp)-v([node xdut/xcore/cp])"]
set overdrive [expr {$vgs - [::gablo::bench::value $chan [::gablo::bench::probe $quad_device vth]]}]
set balance 0.0
foreach {side device} $pairs {
    if {$side ne $ip} continue
    foreach quantity $conductances {
        set balance [expr {$balance + [::gablo::bench::value $chan [::gablo::bench::probe $device $quantity]]}]
    }
}
set r_balance [expr {1.0 / $balance}]
set supply [expr {-[::gablo::bench::value $chan i(vdd)]}]
set vlo_current [expr {-[::gablo::bench::value $chan i(vvlo)]}]
set v_ibias [::gablo::bench::value $chan v(ibias)]
set if_common [expr {0.5 * ([::gablo::bench::value $chan v(ifp)] + [::gablo::bench::value $chan v(ifn)])}]

# One AC point with one source on. Returns the real and imaginary parts of
# each expression.
proc ac_point {chan source frequency expressions} {
    set sources {vtp1 vtn1 itest iout}
    set commands {}
    foreach name $sources {
        lappend commands "alter @$name\[acmag\]=[expr {$name in $source ? 1 : 0}]"
    }
    lappend commands "ac lin 1 $frequency $frequency"
    foreach expression $expressions {
        lappend commands "print real($expression) imag($expression)"
    }
    set text [::gablo::spice::send $chan [join $commands \n]]
    set parts {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:real|imag)\(.*\)\s*=\s*(\S+)\s*$} $line -> number] && [string is double -strict $number]} {
            lappend parts $number
        }
    }
    set values {}
    foreach {re im} $parts {
        lappend values [list $re $im]
    }
    if {[llength $values] != [llength $expressions]} {
        error "model: AC at $frequency Hz gave [llength $values] results for [llength $expressions] expressions"
    }
    return $values
}
proc magnitude {pair} {
    lassign $pair re im
    expr {hypot($re, $im)}
}
proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# buffer: IF from ip and in to the loaded output
lassign [ac_point $chan itest $if_frequency [list "v($ip)-v($in)" "v(ifp)-v(ifn)"]] v_load v_out
set loaded_gain [divide $v_out $v_load]

# Output impedance, less the bench load, as a parallel R and C; the open
# buffer gain follows from the loaded one. iout drives 1 A from ifp to ifn.
set w_if [expr {2.0 * acos(-1.0) * $if_frequency}]
lassign [ac_point $chan iout $if_frequency [list "v(ifn)-v(ifp)"]] z_both
set y_both [divide {1 0} $z_both]
set y_load [list [expr {1.0 / 2000.0}] [expr {$w_if * 0.5e-12}]]
set y_out [list [expr {[lindex $y_both 0] - [lindex $y_load 0]}] [expr {[lindex $y_both 1] - [lindex $y_load 1]}]]
set buf_rout [expr {1.0 / [lindex $y_out 0]}]
set buf_cout [expr {max([lindex $y_out 1] / $w_if, 0.0)}]
set open_gain [magnitude [divide $loaded_gain [divide $y_out [list [expr {[lindex $y_out 0] + [lindex $y_load 0]}] [expr {[lindex $y_out 1] + [lindex $y_load 1]}]]]]]

# RF port across the band, from the source's 50 ohm halves, as a series R,
# L and C: R the mean resistance, L and 1/C a least-squares fit of the
# reactance X = w L - 1 / (w C)
set port_points {}
foreach frequency {7.8e9 8.3e9 8.8e9} {
    lassign [ac_point $chan {vtp1 vtn1} $frequency [list "v(rfp)-v(rfn)" "(v(sp)-v(rfp)-v(sn)+v(rfn))/100"]] v_port i_port
    lappend port_points [list [expr {2.0 * acos(-1.0) * $frequency}] {*}[divide $v_port $i_port]]
}
::gablo::spice::close_deck $chan
lassign [::gablo::model::series_port $port_points] rf_rs rf_ls rf_cs

# Switching over whole LO periods: the steering of the quad from its gate
# drive, and the load weighted by it, which is what the commutated current
# sees. The split pairs' load peaks where the tank crosses zero, just as the
# quad changes sides, so the plain mean of the load overstates it.
set steer [::gablo::model::steering $drive $overdrive]
set steer_lo [dict get [dft $time $steer $lo $stop $lo_periods] amp]
set weighted [lmap r $load s $steer {expr {$r * $s}}]
set weighted_lo [dict get [dft $time $weighted $lo $stop $lo_periods] amp]
set quad_switch [expr {0.5 * $steer_lo}]
set load_r [expr {$weighted_lo / $steer_lo}]

# The published gain equation's terms, printed beside them
set window_start [expr {$stop - $lo_periods / $lo}]
set t_both [::gablo::model::both_on $time $drive $overdrive $window_start $stop]
set r_mean [mean $time $load $window_start $stop]
set r_max [dict get [extremes $time $load $window_start $stop] max]
set t_rise [::gablo::model::rise_time $time $load $window_start $stop $lo]
set r_trapezoid [::gablo::model::trapezoid_load $r_max $r_balance $t_rise [expr {1.0 / $lo}]]

# Block run C: two -30 dBm tones at the same tuning. The third-order
# products, referred to the input, at the current into the quad, the current
# out of it, the IF nodes and the output tell which block sets the IIP3. At
# 100 MHz apart each 10 ns half of the window holds one whole period of the
# tones' beat, which moves the LO by about 1 MHz either way.
set tones {8.30e9 8.40e9}
set products {8.20e9 8.50e9}
set two_level -30.0
set currents [lmap {side name} $quad {set name}]
set two_probes [concat v(rfp) v(rfn) v($ip) v($in) v(ifp) v(ifn) $currents]
set chan [::gablo::bench::open_session model_two [::gablo::bench::stack -code $code -vtune $vtune \
    -tones [lmap tone $tones {list $tone $two_level}] -save $two_probes]]
set two [::gablo::bench::run $chan model_two $stop $two_probes]
::gablo::spice::close_deck $chan
set two_time [dict get $two time]
set two_lo [dict get [::gablo::bench::lo_of $two $start $stop] frequency]

# mean amplitude of the two tones and of the two products at a point
proc pair_amplitude {time wave frequencies stop span} {
    set sum 0.0
    foreach frequency $frequencies {
        set periods [whole_periods $frequency $span]
        set sum [expr {$sum + 0.5 * [dict get [dft $time $wave $frequency $stop $periods] amp]}]
    }
    return $sum
}
set span [expr {$stop - $start}]
set amplitude [pair_amplitude $two_time [difference $two v(rfp) v(rfn)] $tones $stop $span]
set if_tones [lmap tone $tones {expr {$tone - $two_lo}}]
set if_products [lmap third $products {expr {$third - $two_lo}}]
set points [list \
    gm [quad_current $two $quad] $tones $products \
    quad [quad_current $two $quad_out] $if_tones $if_products \
    load [difference $two v($ip) v($in)] $if_tones $if_products \
    out [difference $two v(ifp) v(ifn)] $if_tones $if_products]
set cubics {}
set iip3 {}
foreach {name wave at_tones at_products} $points {
    set ratio [expr {[pair_amplitude $two_time $wave $at_products $stop $span] \
        / [pair_amplitude $two_time $wave $at_tones $stop $span]}]
    dict set cubics $name [::gablo::model::cubic $ratio $amplitude]
    dict set iip3 $name [expr {$two_level - 0.5 * [db20 $ratio]}]
}

# The model's compression is the transconductor's, plus what the quad and
# the split-pair load add to it, all referred to the RF port
set gm_a3 [dict get $cubics gm]
set quad_a3 [expr {max([dict get $cubics load] - $gm_a3, 0.0)}]

# The model at this corner: block parameters and the committed tuning curves
set block [dict create \
    gm_eff $gm_eff gm_a3 $gm_a3 quad_a3 $quad_a3 quad_switch $quad_switch load_r $load_r \
    buf_gain $open_gain buf_rout $buf_rout buf_cout $buf_cout buf_vcm $if_common \
    rf_rs $rf_rs rf_ls $rf_ls rf_cs $rf_cs supply_i $supply vlo_i $vlo_current \
    bias_r [expr {$v_ibias / 100e-6}]]
set params [dict merge [dict filter $tuning key vco_*] $block]
set folder [::gablo::bench::workdir model]
set handle [open [file join $folder block.params] w]
dict for {key value} $block {
    puts $handle [format "%s %.8g" $key $value]
}
close $handle

# Model run: the same fixture, tone and tuning
set chan [::gablo::bench::open_session model_run [::gablo::bench::model_stack [::gablo::model::card $params] \
    -code $code -vtune $vtune -tones [list [list $rf $level]] -save {v(rfp) v(rfn) v(ifp) v(ifn) nmix#lox}] model]
set model_waves [::gablo::spice::tran $chan [file join $folder model_run.txt] $stop 2e-12 {v(rfp) v(rfn) v(ifp) v(ifn) nmix#lox}]
::gablo::spice::close_deck $chan
set model_time [dict get $model_waves time]
set model_lo [dict get [steady_frequency $model_time [dict get $model_waves nmix#lox] $start \
    [expr {0.5 * ($start + $stop)}] $stop $::gablo::bench::drift_limit] frequency]
set model_if [expr {$rf - $model_lo}]
set model_periods [whole_periods $model_if [expr {$stop - $start}]]
set model_rf [dict get [dft $model_time [difference $model_waves v(rfp) v(rfn)] $rf $stop $rf_periods] amp]
set model_out [dict get [dft $model_time [difference $model_waves v(ifp) v(ifn)] $model_if $stop $model_periods] amp]
set model_db [db20 [expr {$model_out / $model_rf}]]

say gain_error_db [expr {abs($model_db - $transistors_db)}] %.3f

# the two gains and each factor
say model_gain_db $model_db %.3f
say transistors_gain_db $transistors_db %.3f
say block_gain_db [db20 [expr {$gm_eff * $quad_switch * $load_r * [magnitude $loaded_gain]}]] %.3f
say gm_eff_ms [expr {$gm_eff * 1e3}] %.3f
say quad_switch $quad_switch %.4f
say quad_overdrive_v $overdrive %.4f
say load_r_ohm $load_r %.2f
say buf_gain_loaded [magnitude $loaded_gain] %.4f
say buf_gain_open $open_gain %.4f
say buf_rout_ohm $buf_rout %.1f
say buf_cout_ff [expr {$buf_cout * 1e15}] %.1f
foreach name {gm quad load out} {
    say ${name}_iip3_dbm [dict get $iip3 $name] %.2f
}
say rf_rs_ohm $rf_rs %.2f
say rf_ls_nh [expr {$rf_ls * 1e9}] %.4f
say rf_cs_ff [expr {$rf_cs * 1e15}] %.1f
foreach point $port_points {
    lassign $point w re im
    set name [string map {. p} [format %.1f [expr {$w / (2.0 * acos(-1.0)) / 1e9}]]]
    say zin_${name}_re_ohm $re %.2f
    say zin_${name}_im_ohm $im %.2f
}

# the published equation's load and switching terms, for comparison
say load_mean_ohm $r_mean %.2f
say load_rmax_ohm $r_max %.2f
say load_balance_ohm $r_balance %.2f
say load_rise_ps [expr {$t_rise * 1e12}] %.2f
say load_trapezoid_ohm $r_trapezoid %.2f
say quad_both_on_ps [expr {$t_both * 1e12}] %.2f
say quad_sinc_switch [::gablo::model::sinc_switch $lo $t_both] %.4f

# tuning
say trim_code $code %d
say trim_vtune $vtune %.4f
say lo_ghz [expr {$conversion_lo / 1e9}] %.5f
say model_lo_error_mhz [expr {($model_lo - $conversion_lo) / 1e6}] %.2f
