#!/usr/bin/env tclsh
# model: block runs set the model at this corner, then the model runs against
# the transistors at the same tuning, alone and beside a blocker

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
package require gablo::model
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference ::gablo::bench::node

set rf 8.3e9
set level -40.0
set band {7.8e9 8.8e9}
set blocker {6.5e9 -27.0}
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

# The stack at the trimmed point with the -40 dBm tone. The band edges'
# tones and the blocker have switches of their own, off for the trim.
set probes [list v(rfp) v(rfn) v($gqp) v($gqn)]
foreach {side name} $quad {
    lappend probes $name
}
foreach {side device} $pairs {
    foreach quantity $conductances {
        lappend probes [::gablo::bench::probe $device $quantity]
    }
}
lappend probes v($ip) v($in)
foreach {side name} $quad_out {
    lappend probes $name
}
set probes [lsort -unique $probes]
set tones [list [list $rf $level]]
foreach edge $band {
    lappend tones [list $edge $level]
}
lappend tones $blocker
set body [::gablo::bench::stack -tones $tones -save [concat $probes v(ifp) v(ifn)]]
set switched 0
set lines {}
foreach line [split $body \n] {
    foreach {index switch} {2 band_on 3 band_on 4 blocker_on} {
        if {[regexp "^vt\[pn\]$index " $line] && [string first "* rf_on" $line] > 0} {
            set line [string map [list "* rf_on" "* $switch"] $line]
            incr switched
        }
    }
    lappend lines $line
}
if {$switched != 6} {
    error "model: $switched of the six band and blocker tone sources were found to switch"
}
set body [join $lines \n]
append body "\n.param band_on=0 blocker_on=0"
append body "\n* test currents for the AC runs\nitest $ip $in dc 0 ac 0\niout ifp ifn dc 0 ac 0"
set chan [::gablo::bench::open_session model $body]
set trimmed [::gablo::bench::trimmed $chan]
set code [dict get $trimmed code]
set vtune [dict get $trimmed x]
set rf_periods [whole_periods $rf [expr {$stop - $start}]]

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

# Run D: the same with the blocker on, which pulls the LO
::gablo::spice::send $chan "alterparam blocker_on=1"
::gablo::bench::set_tuning $chan $code $vtune
set blocked [::gablo::bench::run $chan model_blocked $stop [concat $probes v(ifp) v(ifn)]]
set blocked_lo [dict get [::gablo::bench::lo_of $blocked $start $stop] frequency]
set transistors_desense [expr {$transistors_db - [::gablo::bench::blocked_gain $blocked $rf $blocker $blocked_lo $stop [expr {$stop - $start}]]}]
set blocker_points [list [expr {$rf - $blocked_lo}] [expr {abs([lindex $blocker 0] - $blocked_lo)}] [expr {$rf + $blocked_lo}] [expr {[lindex $blocker 0] + $blocked_lo}]]


# Block run A: the wanted tone and the band edges' tones together, with the
# LO running. It gives the current into the quad at each tone, the drive at
# the quad's gates and the split pairs' conductances over the LO cycle.
::gablo::spice::send $chan "alterparam blocker_on=0\nalterparam band_on=1"
::gablo::bench::set_tuning $chan $code $vtune
set waves [::gablo::bench::run $chan model $stop $probes]
set time [dict get $waves time]
set lo [dict get [::gablo::bench::lo_of $waves $start $stop] frequency]
set if_frequency [expr {$rf - $lo}]
set lo_periods [whole_periods $lo [expr {$stop - $start}]]

# transconductor: the RF current into the quad's sources, cp less cn
proc quad_current {waves quad} {
    set total [lrepeat [llength [dict get $waves time]] 0.0]
    foreach {side name} $quad {
        set sign [expr {$side eq "p" ? 1.0 : -1.0}]
        set total [lmap a $total b [dict get $waves $name] {expr {$a + $sign * $b}}]
    }
    return $total
}
set frequencies [concat $rf $band $lo]
set v_tones [::gablo::bench::fitted $time [difference $waves v(rfp) v(rfn)] $frequencies $start $stop]
set i_tones [::gablo::bench::fitted $time [quad_current $waves $quad] $frequencies $start $stop]
foreach frequency [lrange $frequencies 0 end-1] v_tone [lrange $v_tones 0 end-1] i_tone [lrange $i_tones 0 end-1] {
    dict set transconductance $frequency [expr {$i_tone / $v_tone}]
}

# IF nodes: ip less in over the quad's output current into them, at the IF
# of each tone and at its sum frequency, the LO and its second harmonic
# fitted beside them
proc if_impedance {waves quad_out ip in frequencies lo start stop} {
    set time [dict get $waves time]
    set all [concat $frequencies $lo [expr {2.0 * $lo}]]
    set v [::gablo::bench::fitted $time [difference $waves v($ip) v($in)] $all $start $stop]
    set i [::gablo::bench::fitted $time [quad_current $waves $quad_out] $all $start $stop]
    lmap frequency $frequencies a [lrange $v 0 [llength $frequencies]-1] b [lrange $i 0 [llength $frequencies]-1] {expr {$a / $b}}
}
set if_points [concat [lmap tone [concat $rf $band] {expr {abs($tone - $lo)}}] [lmap tone [concat $rf $band] {expr {$tone + $lo}}]]
set if_z [if_impedance $waves $quad_out $ip $in $if_points $lo $start $stop]
set blocker_z [if_impedance $blocked $quad_out $ip $in $blocker_points $blocked_lo $start $stop]

# The blocker's own current into the quad adds a point below the band to
# the input network's fit, where the blocker meets the transconductor
set blocker_frequencies [list $rf [lindex $blocker 0] $blocked_lo]
set v_blocker [lindex [::gablo::bench::fitted [dict get $blocked time] [difference $blocked v(rfp) v(rfn)] \
    $blocker_frequencies $start $stop] 1]
set i_blocker [lindex [::gablo::bench::fitted [dict get $blocked time] [quad_current $blocked $quad] \
    $blocker_frequencies $start $stop] 1]
dict set transconductance [lindex $blocker 0] [expr {$i_blocker / $v_blocker}]
set gm_rf [dict get $transconductance $rf]
lassign [::gablo::model::input_network [lmap frequency [lsort -real [dict keys $transconductance]] {
    list $frequency [dict get $transconductance $frequency]
}]] gm_eff gm_f0 gm_q gm_fit_db
set network_rf [::gablo::model::lowpass $gm_f0 $gm_q $rf]

# split-pair load at each IF node over the cycle, 1 / (gm + gmb + gds)
proc split_load {waves pairs conductances ip in} {
    set load {}
    foreach side [list $ip $in] {
        set sum [lrepeat [llength [dict get $waves time]] 0.0]
        foreach {where device} $pairs {
            if {$where ne $side} continue
            foreach quantity $conductances {
                set sum [lmap a $sum b [dict get $waves [::gablo::bench::probe $device $quantity]] {expr {$a + $b}}]
            }
        }
        lappend load [lmap g $sum {expr {1.0 / $g}}]
    }
    lmap a [lindex $load 0] b [lindex $load 1] {expr {0.5 * ($a + $b)}}
}
set load [split_load $waves $pairs $conductances $ip $in]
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

# RF port across the band and at the blocker, from the source's 50 ohm
# halves, as a series R, L and C: R the mean resistance, L and 1/C a
# least-squares fit of the reactance X = w L - 1 / (w C)
set port_points {}
foreach frequency [concat [lindex $blocker 0] 7.8e9 8.3e9 8.8e9] {
    lassign [ac_point $chan {vtp1 vtn1} $frequency [list "v(rfp)-v(rfn)" "(v(sp)-v(rfp)-v(sn)+v(rfn))/100"]] v_port i_port
    lappend port_points [list [expr {2.0 * acos(-1.0) * $frequency}] {*}[divide $v_port $i_port]]
}
::gablo::spice::close_deck $chan
lassign [::gablo::model::series_port $port_points] rf_rs rf_ls rf_cs

# Switching over whole LO periods: the steering of the quad from its gate
# drive, and the load weighted by it, which is what the commutated current
# sees. The split pairs' load peaks where the tank crosses zero, just as the
# quad changes sides, so the plain mean of the load overstates it.
proc switching {time drive load overdrive lo stop periods} {
    set steer [::gablo::model::steering $drive $overdrive]
    set steer_lo [dict get [dft $time $steer $lo $stop $periods] amp]
    set weighted [lmap r $load s $steer {expr {$r * $s}}]
    set weighted_lo [dict get [dft $time $weighted $lo $stop $periods] amp]
    list [expr {0.5 * $steer_lo}] [expr {$weighted_lo / $steer_lo}]
}
lassign [switching $time $drive $load $overdrive $lo $stop $lo_periods] quad_switch load_r

# IF nodes' pole: the wanted tone's transimpedance at its sum frequency
# against that at its IF, as a single pole, and the capacitance beside the
# load that puts it there
set z_if [lindex $if_z 0]
set z_sum [lindex $if_z [llength [concat $rf $band]]]
set f_if [lindex $if_points 0]
set f_sum [lindex $if_points [llength [concat $rf $band]]]
set z_ratio [expr {$z_sum / $z_if}]
set if_c 0.0
if {$z_ratio < 1 && $z_ratio * $f_sum > $f_if} {
    set if_pole [expr {sqrt(($z_ratio ** 2 * $f_sum ** 2 - $f_if ** 2) / (1.0 - $z_ratio ** 2))}]
    set if_c [expr {1.0 / (2.0 * acos(-1.0) * $if_pole * $load_r)}]
}

# Block runs E: the LO 300 MHz below each band edge, with no tone, for the
# switching and the load there. Each starts where the committed tuning
# curves put that LO, or from a trim where they have none, and is taken at
# the LO that it runs at.
set edge_stop 24e-9
set edge_start [expr {$edge_stop - 10e-9}]
set edge_probes [concat v($gqp) v($gqn) [lmap {side device} $pairs {
    lmap quantity $conductances {::gablo::bench::probe $device $quantity}
}]]
set edge_probes [concat {*}$edge_probes]
set chan [::gablo::bench::open_session model_edges [::gablo::bench::stack -code $code -vtune $vtune -save $edge_probes]]
set edges {}
foreach edge $band {
    set target [expr {$edge - 0.3e9}]
    if {[catch {::gablo::bench::choose_code [dict merge {vco_vtune_min 0.1 vco_vtune_max 1.1} $tuning] $target} point]} {
        set point [::gablo::bench::trimmed $chan $target]
        dict set point vtune [dict get $point x]
    }
    ::gablo::bench::set_tuning $chan [dict get $point code] [format %.4f [dict get $point vtune]]
    set edge_waves [::gablo::bench::run $chan model_edge $edge_stop $edge_probes]
    set edge_time [dict get $edge_waves time]
    set edge_lo [dict get [::gablo::bench::lo_of $edge_waves $edge_start $edge_stop] frequency]
    set edge_load [split_load $edge_waves $pairs $conductances $ip $in]
    set edge_drive [difference $edge_waves v($gqp) v($gqn)]
    dict set edges $edge [concat $edge_lo [switching $edge_time $edge_drive $edge_load $overdrive $edge_lo \
        $edge_stop [whole_periods $edge_lo [expr {$edge_stop - $edge_start}]]]]
}
::gablo::spice::close_deck $chan
lassign [dict get $edges [lindex $band 0]] lo_low quad_switch_low load_r_low
lassign [dict get $edges [lindex $band 1]] lo_high quad_switch_high load_r_high
if {!($lo_low < $lo && $lo < $lo_high)} {
    error [format "model: the band edges' LO (%.4f and %.4f GHz) do not lie either side of %.4f GHz" \
        [expr {$lo_low / 1e9}] [expr {$lo_high / 1e9}] [expr {$lo / 1e9}]]
}

# The published gain equation's terms, printed beside them
set window_start [expr {$stop - $lo_periods / $lo}]
set t_both [::gablo::model::both_on $time $drive $overdrive $window_start $stop]
set r_mean [mean $time $load $window_start $stop]
set r_max [dict get [extremes $time $load $window_start $stop] max]
set t_rise [::gablo::model::rise_time $time $load $window_start $stop $lo]
set r_trapezoid [::gablo::model::trapezoid_load $r_max $r_balance $t_rise [expr {1.0 / $lo}]]

# Block runs C: two -30 dBm tones at the same tuning. The third-order
# products, referred to the input, at the current into the quad, the current
# out of it, the IF nodes and the output tell which block sets the IIP3. At
# 100 MHz apart each 10 ns half of the window holds one whole period of the
# tones' beat, which moves the LO by about 1 MHz either way. A second pair
# 500 MHz apart shows how fast the quad's products fall with their IF.
proc pair_amplitude {time wave frequencies stop span} {
    set sum 0.0
    foreach frequency $frequencies {
        set periods [whole_periods $frequency $span]
        set sum [expr {$sum + 0.5 * [dict get [dft $time $wave $frequency $stop $periods] amp]}]
    }
    return $sum
}
proc two_tone {name tones level} {
    global code vtune ip in quad quad_out stop start
    lassign $tones f1 f2
    set products [list [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]]
    set currents [lmap {side probe} $quad {set probe}]
    set probes [concat v(rfp) v(rfn) v($ip) v($in) v(ifp) v(ifn) $currents]
    set chan [::gablo::bench::open_session $name [::gablo::bench::stack -code $code -vtune $vtune \
        -tones [lmap tone $tones {list $tone $level}] -save $probes]]
    set two [::gablo::bench::run $chan $name $stop $probes]
    ::gablo::spice::close_deck $chan
    set time [dict get $two time]
    set lo [dict get [::gablo::bench::lo_of $two $start $stop] frequency]
    set span [expr {$stop - $start}]
    set amplitude [pair_amplitude $time [difference $two v(rfp) v(rfn)] $tones $stop $span]
    set if_tones [lmap tone $tones {expr {abs($tone - $lo)}}]
    set if_products [lmap third $products {expr {abs($third - $lo)}}]
    set points [list \
        gm [quad_current $two $quad] $tones $products \
        quad [quad_current $two $quad_out] $if_tones $if_products \
        load [difference $two v($ip) v($in)] $if_tones $if_products \
        out [difference $two v(ifp) v(ifn)] $if_tones $if_products]
    set result [dict create if_tones $if_tones]
    foreach {point wave at_tones at_products} $points {
        set ratio [expr {[pair_amplitude $time $wave $at_products $stop $span] \
            / [pair_amplitude $time $wave $at_tones $stop $span]}]
        dict set result cubic $point [::gablo::model::cubic $ratio $amplitude]
        dict set result iip3 $point [expr {$level - 0.5 * [db20 $ratio]}]
    }
    return $result
}
set two_level -30.0
set narrow [two_tone model_two {8.30e9 8.40e9} $two_level]
set wide [two_tone model_wide {8.30e9 8.80e9} $two_level]
set cubics [dict get $narrow cubic]
set iip3 [dict get $narrow iip3]

# The transconductor's cubic acts on its drive, the port voltage through
# the input network, and the quad's on the IF nodes, so each measured one
# is referred there from the port at 8.3 GHz. The current into the quad
# has fewer third-order products for tones 500 MHz apart than for tones
# 100 MHz apart, so part of them follows the tones' beat. The
# transconductor's cubic is the wide pair's, and what the narrow pair adds
# goes with the quad's cubic behind its pole.
set gm_a3 [expr {[dict get $wide cubic gm] / $network_rf ** 2}]
set if_per_port [expr {$gm_rf * $quad_switch * $load_r}]

# The quad's products fall with their IF faster than the IF nodes do, so
# its cubic acts behind a pole of its own, set from the two pairs: each
# pair sees the cubic through the pole at its two IF tones.
proc quad_share {tones pole} {
    lassign [lmap f $tones {expr {1.0 / hypot(1.0, $f / $pole)}}] p1 p2
    expr {$p1 * $p2 * 0.5 * ($p1 + $p2)}
}
set quad_narrow [expr {max([dict get $narrow cubic load] - [dict get $wide cubic gm], 0.0)}]
set quad_wide [expr {max([dict get $wide cubic load] - [dict get $wide cubic gm], 0.0)}]
set quad_fp 1e12
if {$quad_narrow > 0 && $quad_wide < $quad_narrow} {
    set target [expr {$quad_wide / $quad_narrow}]
    set low 1e7
    set high 1e12
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set ratio [expr {[quad_share [dict get $wide if_tones] $middle] / [quad_share [dict get $narrow if_tones] $middle]}]
        if {$ratio > $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set quad_fp [expr {sqrt($low * $high)}]
}
set quad_a3 [expr {$quad_narrow / [quad_share [dict get $narrow if_tones] $quad_fp] / $if_per_port ** 2}]

# The model at this corner: block parameters and the committed tuning curves
set block [dict create \
    gm_eff $gm_eff gm_f0 $gm_f0 gm_q $gm_q gm_a3 $gm_a3 \
    lo_low $lo_low lo_mid $lo lo_high $lo_high \
    quad_switch_low $quad_switch_low quad_switch_mid $quad_switch quad_switch_high $quad_switch_high \
    load_r_low $load_r_low load_r_mid $load_r load_r_high $load_r_high if_c $if_c quad_a3 $quad_a3 quad_fp $quad_fp \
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

# Model run with the blocker beside the wanted tone
set chan [::gablo::bench::open_session model_blocked_run [::gablo::bench::model_stack [::gablo::model::card $params] \
    -code $code -vtune $vtune -tones [list [list $rf $level] $blocker] -save {v(rfp) v(rfn) v(ifp) v(ifn)}] model]
set model_blocked [::gablo::spice::tran $chan [file join $folder model_blocked_run.txt] $stop 2e-12 {v(rfp) v(rfn) v(ifp) v(ifn)}]
::gablo::spice::close_deck $chan
set model_desense [expr {$model_db - [::gablo::bench::blocked_gain $model_blocked $rf $blocker $model_lo $stop [expr {$stop - $start}]]}]
set model_v_blocker [lindex [::gablo::bench::fitted [dict get $model_blocked time] [difference $model_blocked v(rfp) v(rfn)] \
    $blocker_frequencies $start $stop] 1]

say gain_error_db [expr {abs($model_db - $transistors_db)}] %.3f
say desense_error_db [expr {abs($model_desense - $transistors_desense)}] %.3f

# the two gains and each factor
say model_gain_db $model_db %.3f
say transistors_gain_db $transistors_db %.3f
say model_desense_db $model_desense %.3f
say transistors_desense_db $transistors_desense %.3f
say blocked_lo_ghz [expr {$blocked_lo / 1e9}] %.5f
say blocker_port_mv [expr {$v_blocker * 1e3}] %.3f
say model_blocker_port_mv [expr {$model_v_blocker * 1e3}] %.3f
say block_gain_db [db20 [expr {$gm_rf * $quad_switch * $load_r * [magnitude $loaded_gain]}]] %.3f
say gm_eff_ms [expr {$gm_rf * 1e3}] %.3f
foreach frequency [lsort -real [dict keys $transconductance]] {
    say gm_[string map {. g} [format %.1f [expr {$frequency / 1e9}]]]_ms [expr {[dict get $transconductance $frequency] * 1e3}] %.3f
}
say gm_dc_ms [expr {$gm_eff * 1e3}] %.3f
say gm_f0_ghz [expr {$gm_f0 / 1e9}] %.3f
say gm_q $gm_q %.3f
say gm_fit_error_db $gm_fit_db %.3f
say quad_switch $quad_switch %.4f
say quad_switch_low $quad_switch_low %.4f
say quad_switch_high $quad_switch_high %.4f
say load_r_low_ohm $load_r_low %.2f
say load_r_high_ohm $load_r_high %.2f
say lo_low_ghz [expr {$lo_low / 1e9}] %.4f
say lo_high_ghz [expr {$lo_high / 1e9}] %.4f
foreach frequency $if_points z $if_z {
    say z_if_[string map {. g} [format %.1f [expr {$frequency / 1e9}]]]_ohm $z %.2f
}
foreach frequency $blocker_points z $blocker_z {
    say z_blocked_[string map {. g} [format %.1f [expr {$frequency / 1e9}]]]_ohm $z %.2f
}
say if_c_ff [expr {$if_c * 1e15}] %.1f
say quad_fp_ghz [expr {$quad_fp / 1e9}] %.4f
foreach name {gm load} {
    say ${name}_wide_iip3_dbm [dict get $wide iip3 $name] %.2f
}
say if_pole_ghz [expr {$if_c > 0 ? 1.0 / (2.0 * acos(-1.0) * $load_r * $if_c) / 1e9 : 0.0}] %.3f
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
