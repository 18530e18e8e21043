# Testbench plumbing shared by the stack benches

package require Tcl 8.6
package require gablo::meas
package require gablo::spice
package require gablo::trim
package require gablo::netlist
package require gablo::model
package require gablo::fit
package provide gablo::bench 1.0

namespace eval ::gablo::bench {
    namespace export say difference node
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Outside signoff (make sim) the corners are ours to state. They are the
    # specification's corners, and signoff's own header replaces them in CI.
    variable corners {
        typical {process tt vdd 1.6  temp 27  res typ cap typ hbt typ vlogic 1.2}
        slow    {process ss vdd 1.52 temp -10 res wcs cap wcs hbt wcs vlogic 1.08}
        fast    {process ff vdd 1.68 temp 70  res bcs cap bcs hbt bcs vlogic 1.32}
    }

    # Stack timing: enable edge, kick 3 ns later in every bench
    variable enable_ns 1.0
    variable kick_ns 4.0
    variable vlo 1.2
    variable lo_target 8.0e9
    variable trim_stop 22e-9

    # A run whose LO moves by more than this between its last two windows
    # has not settled
    variable drift_limit 1e6

    variable dut_line "xdut rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd 0 gablo"

    # Element letter and inner instance of the kit devices we probe, as
    # ngspice names them inside the kit's subcircuits (@q.PATH.qnpn13g2[ic]).
    # PATH comes from the netlist being simulated, so a renumbered device
    # is probed by its new name.
    variable probes {
        sg13_lv_nmos {n nsg13_lv_nmos}
        sg13_lv_pmos {n nsg13_lv_pmos}
        npn13g2 {q qnpn13g2}
    }
}

# Command-line options of a bench over their defaults. counts gives the
# number of numbers that each option takes, or "pairs" for one or more
# pairs of them.
proc ::gablo::bench::arguments {arguments counts defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![dict exists $counts $key]} {
            error "unknown option $key, expected one of [join [dict keys $counts] {, }]"
        }
        set count [dict get $counts $key]
        if {[catch {llength $value} length]} {
            error "$key: '$value' is not a list"
        }
        if {$count eq "pairs" && ($length == 0 || $length % 2)} {
            error "$key takes pairs of numbers, not '$value'"
        }
        if {$count ne "pairs" && $length != $count} {
            error "$key takes $count number(s), not '$value'"
        }
        foreach number $value {
            if {![string is double -strict $number] || $number != $number || abs($number) > 1e300} {
                error "$key: '$number' is not a finite number"
            }
        }
        dict set options $key $value
    }
    return $options
}

proc ::gablo::bench::say {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
    flush stdout
}

proc ::gablo::bench::corner_name {} {
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        return $::env(SIGNOFF_CORNER)
    }
    if {[info exists ::env(CORNER)] && $::env(CORNER) ne ""} {
        return $::env(CORNER)
    }
    return typical
}

# Folder for this run's decks and waveforms
proc ::gablo::bench::workdir {bench} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    set folder [file join $root build sim $bench [corner_name]]
    file mkdir $folder
    return $folder
}

# Models, corner and cells: signoff's files in CI, our own for make sim
proc ::gablo::bench::preamble {{cells {}}} {
    if {[info exists ::env(SIGNOFF_HEADER)] != [info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_HEADER and SIGNOFF_NETLIST must come together"
    }
    set lines [header]
    foreach path [design_files $cells] {
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}

# Models and corner alone
proc ::gablo::bench::header {} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return [list ".include \"$::env(SIGNOFF_HEADER)\""]
    }
    own_header
}

# The cells as simulated: signoff's netlist, or our own copy of xschem's
proc ::gablo::bench::cells_file {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return $::env(SIGNOFF_NETLIST)
    }
    return [own_cells]
}

# schematic: the five leaf cells, which spice/gablo_core.spice connects.
# extracted: a flat netlist that defines gablo_core itself.
proc ::gablo::bench::netlist_kind {} {
    variable kind
    if {![info exists kind]} {
        set path [cells_file]
        if {![file isfile $path]} {
            error "netlist $path is missing"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set kind [expr {[regexp -nocase -line {^\s*\.subckt\s+gablo_core\s} $text] ? "extracted" : "schematic"}]
    }
    return $kind
}

# A bench can put a copy of the cells in place of the netlist under test
proc ::gablo::bench::design_files {{cells {}}} {
    variable root
    set files [list [expr {$cells eq {} ? [cells_file] : $cells}]]
    if {[netlist_kind] eq "schematic"} {
        lappend files [file join $root spice gablo_core.spice]
    }
    lappend files [file join $root spice gablo.spice]
    return $files
}

# The stack flattened as ngspice sees it, with the testbench's instance
proc ::gablo::bench::flat {} {
    variable flat
    variable dut_line
    if {![info exists flat]} {
        set library {}
        foreach path [design_files] {
            set library [::gablo::netlist::parse_file $path $library]
        }
        set library [::gablo::netlist::parse $dut_line testbench . $library]
        set flat [::gablo::netlist::flatten $library]
    }
    return $flat
}

# ngspice's name for a net, given by its path from the testbench down
# (xdut/xcore/xquad/gqp). The extracted core is flat, and its nets below the
# core keep the schematic's path joined by underscores (xdut.xcore.xquad_gqp).
# Every bench names its probes through here.
proc ::gablo::bench::node {path} {
    set parts [split [string tolower $path] /]
    if {[netlist_kind] eq "extracted" && [lrange $parts 0 1] eq {xdut xcore} && [llength $parts] > 3} {
        set parts [list xdut xcore [join [lrange $parts 2 end] _]]
    }
    set instance [join [lrange $parts 0 end-1] .]
    set local [lindex $parts end]
    set nets [dict get [flat] nets]
    if {![dict exists $nets [list $instance $local]]} {
        error "node: no net $path in the [netlist_kind] netlist"
    }
    return [dict get $nets [list $instance $local]]
}

# Prefix of every net inside an instance below the core (xdut/xcore/xquad)
proc ::gablo::bench::inside {path} {
    set parts [split [string tolower $path] /]
    if {[lrange $parts 0 1] ne {xdut xcore} || [llength $parts] < 3} {
        error "inside: $path is not below the core"
    }
    set subckts [dict get [flat] subckts]
    if {[netlist_kind] eq "extracted"} {
        return "[join [lrange $parts 0 1] .].[join [lrange $parts 2 end] _]_"
    }
    set instance [join $parts .]
    if {![dict exists $subckts $instance]} {
        error "inside: no instance $path in the schematic netlist"
    }
    return $instance.
}

# The block a device belongs to, by the nets it touches, so that the same
# rules hold on the schematic and on the flat extracted core. The first rule
# that matches wins: the quad's couplers touch the tank too, and the buffer's
# couplers touch ip and in. The tank's series resistors count with the VCO.
proc ::gablo::bench::block {device} {
    set rules [list \
        quad [list [inside xdut/xcore/xquad]] {} \
        vco [list [inside xdut/xcore/xvco]] \
            [list [node xdut/tp] [node xdut/tn] [node xdut/tpr] [node xdut/tnr]] \
        ifbuf [list [inside xdut/xcore/xifbuf]] [list [node ifp] [node ifn] [node xdut/xcore/nref]]]
    ::gablo::netlist::classify $device $rules front
}

# Forget the netlist read so far (for tests that switch netlists)
proc ::gablo::bench::forget {} {
    variable kind
    variable flat
    unset -nocomplain kind flat
}

# Devices of a kit model by the nets of their terminals (d g s b for MOS,
# c b e bn for the npn), named from the netlist being simulated. Extraction
# renumbers devices and splits fingers, so any one of equal devices will do.
proc ::gablo::bench::device {model connections} {
    set nodes {}
    foreach {terminal path} $connections {
        lappend nodes $terminal [node $path]
    }
    set found [::gablo::netlist::find [flat] $model $nodes]
    if {[llength $found] == 0} {
        error "device: no $model with $connections in the [netlist_kind] netlist"
    }
    return [lindex $found 0]
}

proc ::gablo::bench::devices {model} {
    ::gablo::netlist::find [flat] $model
}

# The split cross-coupled pairs: lv NMOS devices with one end on a tank node,
# the gate on the other tank node and the other end on ip or in. Each comes
# with the terminal (d or s) that sits on the tank and that tank node.
proc ::gablo::bench::pairs {} {
    set tp [node xdut/tp]
    set tn [node xdut/tn]
    set ends [list [node xdut/xcore/ip] [node xdut/xcore/in]]
    set found {}
    foreach device [devices sg13_lv_nmos] {
        set net [dict map {terminal node} [dict get $device terminals] {::gablo::netlist::net_of [flat] $node}]
        foreach {tank other} {d s s d} {
            set side [dict get $net $tank]
            set opposite [expr {$side eq $tp ? $tn : $tp}]
            if {$side in [list $tp $tn] && [dict get $net g] eq $opposite && [dict get $net $other] in $ends} {
                lappend found [dict create device $device terminal $tank node $side]
            }
        }
    }
    foreach side [list $tp $tn] {
        if {$side ni [lmap pair $found {dict get $pair node}]} {
            error "pairs: no split-pair device with an end on $side in the [netlist_kind] netlist"
        }
    }
    return $found
}

# A copy of the cells at path in which each pair device's tank terminal goes
# through a zero-volt source. Returns the AC current vector of each source
# (into the device), in the order of the pairs.
proc ::gablo::bench::probed_cells {pairs path} {
    set source [cells_file]
    set subckts [dict get [flat] subckts]
    set nets [dict get [flat] nets]

    # edits by subcircuit and element, each made once
    set edits {}
    set vectors {}
    foreach pair $pairs {
        set device [dict get $pair device]
        set parts [split [dict get $device path] .]
        set instance [join [lrange $parts 0 end-1] .]
        set element [lindex $parts end]
        set position [lsearch -exact [dict keys [dict get $device terminals]] [dict get $pair terminal]]
        if {$position < 0 || ![dict exists $subckts $instance]} {
            error "probed_cells: [dict get $device path] can not be probed"
        }
        if {[dict exists $nets [list $instance pair_$element]]} {
            error "probed_cells: the net pair_$element is already taken in $instance"
        }
        dict set edits [list [dict get $subckts $instance] $element] [expr {$position + 1}]
        lappend vectors "i(v.$instance.vpair_$element)"
    }

    set handle [open $source]
    set text [read $handle]
    close $handle
    set lines {}
    set current {}
    set made 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$first in {.include .inc}} {
            # includes stay relative to the netlist under test
            set included [string trim [lindex $words 1] {"'}]
            if {[file pathtype $included] eq "relative"} {
                set line "$first \"[file join [file dirname [file normalize $source]] $included]\""
            }
        } elseif {[dict exists $edits [list $current $first]]} {
            set index [dict get $edits [list $current $first]]
            if {[llength $words] <= $index} {
                error "probed_cells: $source: the nodes of $first in $current do not fit on its first line"
            }
            # the source goes above the element, which may go on over + lines
            lappend lines "vpair_$first [lindex $words $index] pair_$first dc 0"
            set line [join [lreplace $words $index $index pair_$first] " "]
            incr made
        }
        lappend lines $line
    }
    if {$made != [dict size $edits]} {
        error "probed_cells: $made of the [dict size $edits] pair devices were found in $source"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $vectors
}

# A device quantity as ngspice names it (@n.xdut.xcore.x12.nsg13_lv_nmos[vth])
proc ::gablo::bench::probe {device quantity} {
    variable probes
    set model [dict get $device model]
    if {![dict exists $probes $model]} {
        error "probe: no probe name for model $model"
    }
    lassign [dict get $probes $model] letter inner
    return "@$letter.[dict get $device path].$inner\[$quantity\]"
}

# ngspice start-up file for runs outside signoff: the kit's compiled models
proc ::gablo::bench::own_spiceinit {} {
    variable root
    set folder [file join $root build sim spiceinit]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=16"
    foreach path [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $path"
    }
    if {[file exists [model_osdi]]} {
        puts $handle "osdi [model_osdi]"
    }
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
}

proc ::gablo::bench::own_header {} {
    variable root
    variable corners
    set name [corner_name]
    if {![dict exists $corners $name]} {
        error "unknown corner '$name': use typical, slow or fast"
    }
    set corner [dict get $corners $name]
    # crossings of the corners: any part can be overridden from the environment
    foreach {key variable} {temp TEMP vdd VDD process PROCESS res RES cap CAP hbt HBT vlogic VLOGIC} {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set corner $key $::env($variable)
        }
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_[dict get $corner res] \
            CAP cap_[dict get $corner cap] HBT hbt_[dict get $corner hbt]] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    # RELTOL lets a run check that a figure follows the circuit, not the solver
    set reltol 1e-4
    if {[info exists ::env(RELTOL)] && $::env(RELTOL) ne ""} {
        set reltol $::env(RELTOL)
    }
    lappend lines ".option seed=1 method=gear reltol=$reltol"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".param vlogic=[dict get $corner vlogic]"
    return $lines
}

# xschem comments out the .subckt and .ends of the cell it netlists
proc ::gablo::bench::own_cells {} {
    variable root
    variable own_cells
    if {[info exists own_cells]} {
        return $own_cells
    }
    set cells [file join $root build sim cells.spice]
    file mkdir [file dirname $cells]
    set text {}
    foreach cell {gablo_gm gablo_bleed gablo_quad gablo_vco gablo_ifbuf} {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} {
            error "$path is missing: run make netlist first"
        }
        set handle [open $path]
        set netlist [read $handle]
        close $handle
        regsub -all -line {^\*\*(\.subckt|\.ends)} $netlist {\1} netlist
        regsub -all -line {^\.end$} $netlist {} netlist
        append text $netlist \n
    }
    set out [open $cells w]
    puts -nonewline $out $text
    close $out
    set own_cells $cells
    return $cells
}

# The standard testbench around the top cell. Options:
#   -code      bank code 0..3 (b0 is the LSB)
#   -vtune     varactor control in V
#   -hops      list of {time code} pairs: the bank code steps there with a 100 ps edge
#   -tones     list of {frequency dBm} pairs, available power from the 100 ohm source
#   -save      extra vectors to keep
#   -kick_ac   AC magnitude of the kick, drawn from tp into tn
proc ::gablo::bench::stack {args} {
    variable kick_ns
    variable dut_line
    set options [dict merge {-code 0 -vtune 0.6 -hops {} -tones {} -save {} -kick_ac {}} $args]
    set lines [list [fixture $options]]

    # About 1 mV across the tank's 0.36 pF
    lappend lines "* tank kick"
    set ac [expr {[dict get $options -kick_ac] eq {} ? "" : " dc 0 ac [dict get $options -kick_ac]"}]
    lappend lines "ikick [node xdut/tp] [node xdut/tn]$ac pulse(0 24u ${kick_ns}n 5p 5p 10p 1)"

    lappend lines $dut_line
    set saves [concat [tank_probes] [dict get $options -save]]
    lappend lines ".save [join [lsort -unique $saves] { }]"
    return [join $lines \n]
}

# The model in the same fixture, with the corner's parameters in card
proc ::gablo::bench::model_stack {card args} {
    set options [dict merge {-code 0 -vtune 0.6 -hops {} -tones {} -save {}} $args]
    set lines [list [fixture $options] $card]
    lappend lines "nmix rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd 0 gablo_model"
    lappend lines ".save [join [lsort -unique [dict get $options -save]] { }]"
    return [join $lines \n]
}

# Sources and load around the top cell: supply, enable, tuning pins, the RF
# source and the IF load
proc ::gablo::bench::fixture {options} {
    variable enable_ns
    variable vlo
    set code [dict get $options -code]
    set lines {}

    lappend lines "* supply, enable and static pins"
    lappend lines "vdd vdd 0 dc {vdd}"
    # ibias_dc holds the bias on for operating points and .noise; transient
    # runs keep it at 0 and enable by the pulse
    lappend lines ".param ibias_dc=0"
    lappend lines "ibias vdd ibias dc {ibias_dc} pulse(0 100u ${enable_ns}n 100p 100p 1 2)"
    lappend lines ".param vtune=[dict get $options -vtune] bank0=[expr {$code & 1}] bank1=[expr {($code >> 1) & 1}]"
    lappend lines "vvtune vtune 0 dc {vtune}"
    if {[llength [dict get $options -hops]] == 0} {
        lappend lines "vb0 b0 0 dc {bank0 * vlogic}"
        lappend lines "vb1 b1 0 dc {bank1 * vlogic}"
    } else {
        foreach bit {0 1} {
            set level [expr {($code >> $bit) & 1}]
            set points [list 0 "{$level * vlogic}"]
            set previous 0
            foreach hop [dict get $options -hops] {
                lassign $hop time next
                if {![string is double -strict $time] || $time <= $previous || $next ni {0 1 2 3}} {
                    error "stack: bank steps must be {time code} in rising time with codes 0 to 3 ($hop)"
                }
                set previous $time
                set after [expr {($next >> $bit) & 1}]
                lappend points "[format %.6g [expr {$time * 1e9}]]n" "{$level * vlogic}"
                lappend points "[format %.6g [expr {$time * 1e9 + 0.1}]]n" "{$after * vlogic}"
                set level $after
            }
            lappend lines "vb$bit b$bit 0 pwl([join $points { }])"
        }
    }
    lappend lines "vvlo vlo 0 dc $vlo"

    # Each tone's EMF is split antiphase over the two 50 ohm halves. Available
    # power into 100 ohm differential is EMF^2 / (8 * 100).
    lappend lines "* RF source, 100 ohm differential"
    lappend lines ".param rf_on=1"
    set chainp sp
    set chainn sn
    set index 0
    foreach tone [dict get $options -tones] {
        lassign $tone frequency dbm
        set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
        incr index
        set half [expr {$emf / 2.0}]
        # the first tone also carries the differential AC drive of .ac and .noise
        set ac [expr {$index == 1 ? "ac 0.5" : ""}]
        set acn [expr {$index == 1 ? "ac 0.5 180" : ""}]
        lappend lines "vtp$index $chainp sp$index dc 0 $ac sin(0 {$half * rf_on} $frequency)"
        lappend lines "vtn$index $chainn sn$index dc 0 $acn sin(0 {-$half * rf_on} $frequency)"
        set chainp sp$index
        set chainn sn$index
    }
    lappend lines "rsrcp rfp sp 50"
    lappend lines "rsrcn rfn sn 50"
    lappend lines "vgndp $chainp 0 dc 0"
    lappend lines "vgndn $chainn 0 dc 0"

    lappend lines "* IF load"
    lappend lines "rload ifp ifn 2k"
    lappend lines "cload ifp ifn 0.5p"
    return [join $lines \n]
}

proc ::gablo::bench::tank_probes {} {
    list v([node xdut/tp]) v([node xdut/tn])
}

# The compiled model, which signoff loads through [spice] osdi
proc ::gablo::bench::model_osdi {} {
    variable root
    file join $root build model gablo.osdi
}

# Write a deck and open a session on it. A model deck takes the corner's
# header alone, with no transistor netlist, and a stack deck can take a copy
# of the cells in place of the netlist under test.
proc ::gablo::bench::open_session {bench body {kind stack} {cells {}}} {
    variable session_folder
    set folder [workdir $bench]
    set session_folder $folder
    set deck [file join $folder $bench.sp]
    set handle [open $deck w]
    puts $handle "* gablo $bench bench"
    if {$kind eq "model"} {
        if {![file exists [model_osdi]]} {
            error "[model_osdi] is missing: run make osdi first"
        }
        puts $handle [join [header] \n]
    } else {
        puts $handle [preamble $cells]
    }
    puts $handle $body
    puts $handle ".end"
    close $handle
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        own_spiceinit
    }
    set chan [::gablo::spice::open_deck $deck]
    ::gablo::spice::send $chan "set wr_singlescale\nset wr_vecnames\nset num_threads=1\nset numdgt=16"
    return $chan
}

# A new tuning point takes alterparam and reset. After a plain alter, ngspice
# starts the next operating point from the last solution and found a false one
# (the varactor bias at -8.6 V). Reset keeps the mismatch sample.
proc ::gablo::bench::set_tuning {chan code vtune} {
    set bank0 [expr {$code & 1}]
    set bank1 [expr {($code >> 1) & 1}]
    ::gablo::spice::send $chan "alterparam vtune=$vtune\nalterparam bank0=$bank0\nalterparam bank1=$bank1\nreset"
}

proc ::gablo::bench::vlogic {} {
    corner_value vlogic VLOGIC
}

# LO frequency of a trim run, over the conversion window's first 8 ns (14 to
# 22 ns), whose halves must agree within the drift limit
proc ::gablo::bench::lo_frequency {chan file} {
    variable trim_stop
    variable drift_limit
    set waves [::gablo::spice::tran $chan $file $trim_stop 2e-12 [tank_probes]]
    set start [expr {$trim_stop - 8e-9}]
    set steady [::gablo::meas::steady_frequency [dict get $waves time] [tank $waves] \
        $start [expr {$trim_stop - 4e-9}] $trim_stop $drift_limit]
    return [dict get $steady frequency]
}

# Amplitudes of known frequencies in uniform samples, fitted together with
# a constant by least squares. A DFT over a window that is whole periods of
# one tone lets every other tone, and its negative-frequency image, leak
# into that bin: a blocker's IF beside the wanted one, or two-tone IF tones
# off the window's 20 MHz grid, which put a floor near -45 dBc under the
# third-order products for an LO 1.7 MHz off. The joint fit has no floor.
proc ::gablo::bench::tone_fit {samples interval frequencies} {
    set size [expr {2 * [llength $frequencies] + 1}]
    if {[llength $samples] < $size} {
        error "tone_fit: [llength $samples] samples for [llength $frequencies] frequencies"
    }
    set pi2 [expr {2.0 * acos(-1.0)}]
    set rows {}
    set k 0
    foreach value $samples {
        set t [expr {$k * $interval}]
        set row [list 1.0]
        foreach frequency $frequencies {
            set phase [expr {$pi2 * $frequency * $t}]
            lappend row [expr {cos($phase)}] [expr {sin($phase)}]
        }
        lappend rows $row
        incr k
    }
    if {[catch {::gablo::fit::least_squares $rows $samples} solution]} {
        error "tone_fit: the frequencies cannot be told apart in $k samples"
    }
    lmap {cosine sine} [lrange $solution 1 end] {expr {hypot($cosine, $sine)}}
}

# Amplitudes of known frequencies in a wave over t0 .. t1, fitted together
# on a grid of at most 2.5 ps
proc ::gablo::bench::fitted {time values frequencies t0 t1} {
    set count [expr {max(2000, int(ceil(($t1 - $t0) / 2.5e-12)))}]
    set samples [lrange [::gablo::meas::resample $time $values $t0 $t1 [expr {$count + 1}]] 0 end-1]
    tone_fit $samples [expr {($t1 - $t0) / $count}] $frequencies
}

# Gain of the wanted tone beside a blocker {frequency level}, over whole IF
# and RF periods back from stop. The blocker and its own IF would leak into
# a DFT, so they are fitted with the wanted ones.
proc ::gablo::bench::blocked_gain {waves rf blocker lo stop span} {
    set time [dict get $waves time]
    set other [lindex $blocker 0]
    set if_frequency [expr {abs($rf - $lo)}]
    set if_periods [::gablo::meas::whole_periods $if_frequency $span]
    set rf_periods [::gablo::meas::whole_periods $rf $span]
    set if_amplitude [lindex [fitted $time [difference $waves v(ifp) v(ifn)] \
        [list $if_frequency [expr {abs($other - $lo)}]] [expr {$stop - $if_periods / $if_frequency}] $stop] 0]
    set rf_amplitude [lindex [fitted $time [difference $waves v(rfp) v(rfn)] \
        [list $rf $other] [expr {$stop - $rf_periods / $rf}] $stop] 0]
    ::gablo::meas::db20 [expr {$if_amplitude / $rf_amplitude}]
}

# Tuning curves of the model

# Every vtune in low .. high where a curve {xs ys ds} meets the target, from
# a scan closed by bisection
proc ::gablo::bench::roots {curve target low high {intervals 400}} {
    if {$high <= $low} {
        error "roots: empty range $low .. $high"
    }
    lassign $curve xs ys ds
    set found {}
    set step [expr {($high - $low) / double($intervals)}]
    set x0 $low
    set r0 [expr {[::gablo::fit::hermite $xs $ys $ds $x0] - $target}]
    if {$r0 == 0} {
        lappend found $x0
    }
    for {set i 1} {$i <= $intervals} {incr i} {
        set x1 [expr {$i == $intervals ? $high : $low + $i * $step}]
        set r1 [expr {[::gablo::fit::hermite $xs $ys $ds $x1] - $target}]
        if {$r1 == 0} {
            lappend found $x1
        } elseif {$r0 != 0 && ($r0 < 0) != ($r1 < 0)} {
            set a $x0
            set b $x1
            set ra $r0
            for {set k 0} {$k < 60} {incr k} {
                set middle [expr {0.5 * ($a + $b)}]
                set rm [expr {[::gablo::fit::hermite $xs $ys $ds $middle] - $target}]
                if {$rm == 0} {
                    break
                }
                if {($rm < 0) == ($ra < 0)} {
                    set a $middle
                    set ra $rm
                } else {
                    set b $middle
                }
            }
            lappend found [expr {0.5 * ($a + $b)}]
        }
        set x0 $x1
        set r0 $r1
    }
    return $found
}

# The tuning curve of each bank code from the model's parameters, as its
# knots' vtunes, frequencies and slopes. The knots are evenly spaced from
# vco_vtune_min to vco_vtune_max, and every knot up to the last one given
# must be there.
proc ::gablo::bench::curves {params} {
    foreach name {vco_vtune_min vco_vtune_max} {
        if {![dict exists $params $name]} {
            error "curves: no parameter $name"
        }
    }
    set curves {}
    foreach code {0 1 2 3} {
        set last -1
        foreach name [dict keys $params vco_c${code}_f*] {
            if {[regexp "^vco_c${code}_f(\\d+)\$" $name -> k]} {
                set last [expr {max($last, $k)}]
            }
        }
        if {$last < 1} {
            error "curves: code $code has no tuning curve (vco_c${code}_f0, _f1, ... and _d0, _d1, ...)"
        }
        set low [dict get $params vco_vtune_min]
        set step [expr {([dict get $params vco_vtune_max] - $low) / $last}]
        set xs {}
        set ys {}
        set ds {}
        for {set k 0} {$k <= $last} {incr k} {
            foreach kind {f d} {
                if {![dict exists $params vco_c${code}_$kind$k]} {
                    error "curves: no parameter vco_c${code}_$kind$k"
                }
            }
            lappend xs [expr {$low + $k * $step}]
            lappend ys [dict get $params vco_c${code}_f$k]
            lappend ds [dict get $params vco_c${code}_d$k]
        }
        dict set curves $code [list $xs $ys $ds]
    }
    return $curves
}

# Bank code and vtune for an LO frequency. Of every code whose curve meets
# the target inside the vtune range, we take the one whose vtune sits
# farthest from both ends.
proc ::gablo::bench::choose_code {params target} {
    set curves [curves $params]
    set low [dict get $params vco_vtune_min]
    set high [dict get $params vco_vtune_max]
    set best {}
    dict for {code curve} $curves {
        foreach vtune [roots $curve $target $low $high] {
            set margin [expr {min($vtune - $low, $high - $vtune)}]
            if {$best eq {} || $margin > [dict get $best margin]} {
                set best [dict create code $code vtune $vtune margin $margin]
            }
        }
    }
    if {$best eq {}} {
        error [format "choose_code: no bank code reaches %.4f GHz with vtune %g to %g V" \
            [expr {$target / 1e9}] $low $high]
    }
    return $best
}

# Start of a trim to an LO other than 8.0 GHz: where the tuning curve of
# model/gablo_corners.lib meets the target at this corner. Without a section
# for the corner, or a curve that reaches the target, the trim starts from
# the committed 8.0 GHz point.
proc ::gablo::bench::curve_start {target} {
    variable root
    set lib [file join $root model gablo_corners.lib]
    if {[catch {::gablo::model::read_lib $lib [corner_name]} params]} {
        return [trim_start $target]
    }
    set params [dict merge {vco_vtune_min 0.1 vco_vtune_max 1.1} $params]
    if {[catch {choose_code $params $target} point]} {
        return [trim_start $target]
    }
    return [dict create code [dict get $point code] x [format %.4f [dict get $point vtune]]]
}

# Committed start points of the trim, one per corner, and where a corner has
# one, its own for another LO target (key NAME@GHZ)
proc ::gablo::bench::trim_start {{target {}}} {
    variable root
    set path [file join $root benches trim_start.tcl]
    set table [source $path]
    set name [corner_name]
    if {$target ne {}} {
        set key $name@[format %g [expr {$target / 1e9}]]
        if {[dict exists $table $key]} {
            return [dict get $table $key]
        }
    }
    if {![dict exists $table $name]} {
        error "$path has no start point for corner $name"
    }
    return [dict get $table $name]
}

# Trim the LO to 8.0 GHz, or to a bench's own target, by bank code and vtune,
# within one session so that a mismatch sample stays the same. The trim
# closes to 3 MHz, under a third of the specification's limit, because the
# longer measurement run that follows lands a few MHz lower than the trim
# run. from, a {code vtune} pair, replaces the committed start. Returns
# {code x value runs}.
proc ::gablo::bench::trim {chan {target {}} {from {}}} {
    variable lo_target
    set start [trim_start]
    if {$target eq {}} {
        set target $lo_target
    } elseif {$target != $lo_target} {
        set start [curve_start $target]
    }
    if {[llength $from]} {
        set start [dict create code [lindex $from 0] x [lindex $from 1]]
    }
    set codes {}
    foreach code {0 1 2 3} {
        dict set codes $code {0.1 1.1}
    }
    set result [::gablo::trim::search [list ::gablo::bench::trial $chan] $target $codes $start 3e6 8]
    return $result
}

proc ::gablo::bench::trial {chan code vtune} {
    set_tuning $chan $code $vtune
    variable session_folder
    set file [file join $session_folder trial.txt]
    if {[catch {lo_frequency $chan $file} frequency]} {
        unsettled "trim run at code $code, vtune [format %.4f $vtune]: $frequency"
    }
    if {[info exists ::env(GABLO_TRACE)]} {
        puts stderr [format "trial code %d vtune %.4f: %.5f GHz" $code $vtune [expr {$frequency / 1e9}]]
    }
    return $frequency
}

# A corner value: signoff's, then make sim's override, then our own table
proc ::gablo::bench::corner_value {key variable} {
    variable corners
    if {[info exists ::env(SIGNOFF_$variable)]} {
        return $::env(SIGNOFF_$variable)
    }
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return $::env($variable)
    }
    return [dict get [dict get $corners [corner_name]] $key]
}

proc ::gablo::bench::supply_volts {} {
    corner_value vdd VDD
}

proc ::gablo::bench::temperature {} {
    corner_value temp TEMP
}

# Operating point with the bias on, as for .noise. Reset reads the deck's
# .save again, and .noise saves nothing under it.
proc ::gablo::bench::bias_on {chan} {
    ::gablo::spice::send $chan "alterparam ibias_dc=100u\nreset\ndelete all\nop"
}

# One value that ngspice prints
proc ::gablo::bench::value {chan expression} {
    set text [::gablo::spice::send $chan "print $expression"]
    if {![regexp -line {^\s*\S+\s*=\s*(\S+)\s*$} $text -> number] || ![string is double -strict $number]} {
        error "no value for $expression in '$text'"
    }
    return $number
}

# The RF tones on or off, for the next run after a reset
proc ::gablo::bench::tones {chan on} {
    ::gablo::spice::send $chan "alterparam rf_on=[expr {$on ? 1 : 0}]\nreset"
}

# Trim, then leave the session at the trimmed code and vtune
proc ::gablo::bench::trimmed {chan {target {}} {from {}}} {
    set result [trim $chan $target $from]
    set_tuning $chan [dict get $result code] [dict get $result x]
    return $result
}

# One measurement run of a bench, with the tank nodes always saved
proc ::gablo::bench::run {chan bench stop probes} {
    set file [file join [workdir $bench] $bench.txt]
    return [::gablo::spice::tran $chan $file $stop 2e-12 [lsort -unique [concat [tank_probes] $probes]]]
}

proc ::gablo::bench::difference {waves a b} {
    lmap x [dict get $waves $a] y [dict get $waves $b] {expr {$x - $y}}
}

proc ::gablo::bench::tank {waves} {
    difference $waves v([node xdut/tp]) v([node xdut/tn])
}

# LO frequency of a run over a window, checked for drift between its halves.
# Returns the dict of steady_frequency (frequency, first, last, drift).
proc ::gablo::bench::lo_of {waves start stop} {
    variable drift_limit
    set middle [expr {0.5 * ($start + $stop)}]
    if {[catch {::gablo::meas::steady_frequency [dict get $waves time] [tank $waves] $start $middle $stop $drift_limit} steady]} {
        unsettled $steady
    }
    return $steady
}

# A run whose LO has not settled, or that could not be measured, ends the
# bench with the reason alone on stderr
proc ::gablo::bench::unsettled {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}
