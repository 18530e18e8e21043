# Testbench plumbing shared by the stack benches

package require Tcl 8.6
package require gablo::meas
package require gablo::spice
package require gablo::trim
package provide gablo::bench 1.0

namespace eval ::gablo::bench {
    namespace export say difference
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
proc ::gablo::bench::preamble {} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)] != [info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_HEADER and SIGNOFF_NETLIST must come together"
    }
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set lines [list ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    } else {
        set lines [own_header]
    }
    lappend lines ".include \"[file join $root spice gablo_core.spice]\""
    lappend lines ".include \"[file join $root spice gablo.spice]\""
    return [join $lines \n]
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
    # xschem comments out the .subckt and .ends of the cell it netlists
    set cells [file join $root build sim cells.spice]
    set out [open $cells w]
    foreach cell {gablo_gm gablo_bleed gablo_quad gablo_vco gablo_ifbuf} {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} {
            close $out
            error "$path is missing: run make netlist first"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        regsub -all -line {^\*\*(\.subckt|\.ends)} $text {\1} text
        regsub -all -line {^\.end$} $text {} text
        puts $out $text
    }
    close $out
    lappend lines ".include \"$cells\""
    return $lines
}

# The standard testbench around the top cell. Options:
#   -code      bank code 0..3 (b0 is the LSB)
#   -vtune     varactor control in V
#   -tones     list of {frequency dBm} pairs, available power from the 100 ohm source
#   -save      extra vectors to keep
proc ::gablo::bench::stack {args} {
    variable enable_ns
    variable kick_ns
    variable vlo
    set options [dict merge {-code 0 -vtune 0.6 -tones {} -save {}} $args]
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
    lappend lines "vb0 b0 0 dc {bank0 * vlogic}"
    lappend lines "vb1 b1 0 dc {bank1 * vlogic}"
    lappend lines "vvlo vlo 0 dc $vlo"

    # Each tone's EMF is split antiphase over the two 50 ohm halves. Available
    # power into 100 ohm differential is EMF^2 / (8 * 100).
    lappend lines "* RF source, 100 ohm differential"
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
        lappend lines "vtp$index $chainp sp$index dc 0 $ac sin(0 $half $frequency)"
        lappend lines "vtn$index $chainn sn$index dc 0 $acn sin(0 [expr {-$half}] $frequency)"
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

    # About 1 mV across the tank's 0.36 pF
    lappend lines "* tank kick"
    lappend lines "ikick xdut.tp xdut.tn pulse(0 24u ${kick_ns}n 5p 5p 10p 1)"

    lappend lines "xdut rfp rfn ifp ifn ibias vtune b0 b1 vlo vdd 0 gablo"
    set saves [concat {v(xdut.tp) v(xdut.tn)} [dict get $options -save]]
    lappend lines ".save [join $saves { }]"
    return [join $lines \n]
}

# Write a deck and open a session on it
proc ::gablo::bench::open_session {bench body} {
    variable session_folder
    set folder [workdir $bench]
    set session_folder $folder
    set deck [file join $folder $bench.sp]
    set handle [open $deck w]
    puts $handle "* gablo $bench bench"
    puts $handle [preamble]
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

# LO frequency of a trim run. The LO still drifts down by about 0.3 MHz/ns
# after enable (self-heating and the slow bias nodes), so the trim measures
# from 14 ns as the conversion window does, over 8 ns.
proc ::gablo::bench::lo_frequency {chan file} {
    variable trim_stop
    set waves [::gablo::spice::tran $chan $file $trim_stop 2e-12 {v(xdut.tp) v(xdut.tn)}]
    set time [dict get $waves time]
    set diff [lmap p [dict get $waves v(xdut.tp)] n [dict get $waves v(xdut.tn)] {expr {$p - $n}}]
    return [::gablo::meas::frequency $time $diff [expr {$trim_stop - 8e-9}] $trim_stop]
}

# Committed start points of the trim, one per corner
proc ::gablo::bench::trim_start {} {
    variable root
    set path [file join $root benches trim_start.tcl]
    set table [source $path]
    set name [corner_name]
    if {![dict exists $table $name]} {
        error "$path has no start point for corner $name"
    }
    return [dict get $table $name]
}

# Trim the LO to 8.0 GHz by bank code and vtune, within one session so that a
# mismatch sample stays the same. The trim closes to 3 MHz, under a third of
# the specification's limit, because the longer measurement run that follows
# lands a few MHz lower than the trim run. Returns {code x value runs}.
proc ::gablo::bench::trim {chan} {
    variable lo_target
    set start [trim_start]
    set codes {}
    foreach code {0 1 2 3} {
        dict set codes $code {0.1 1.1}
    }
    set result [::gablo::trim::search [list ::gablo::bench::trial $chan] $lo_target $codes $start 3e6 8]
    return $result
}

proc ::gablo::bench::trial {chan code vtune} {
    set_tuning $chan $code $vtune
    variable session_folder
    set file [file join $session_folder trial.txt]
    set frequency [lo_frequency $chan $file]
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

# Trim, then leave the session at the trimmed code and vtune
proc ::gablo::bench::trimmed {chan} {
    set result [trim $chan]
    set_tuning $chan [dict get $result code] [dict get $result x]
    return $result
}

# One measurement run of a bench, with the tank nodes always saved
proc ::gablo::bench::run {chan bench stop probes} {
    set file [file join [workdir $bench] $bench.txt]
    return [::gablo::spice::tran $chan $file $stop 2e-12 [concat {v(xdut.tp) v(xdut.tn)} $probes]]
}

proc ::gablo::bench::difference {waves a b} {
    lmap x [dict get $waves $a] y [dict get $waves $b] {expr {$x - $y}}
}

# LO frequency of a run over a window
proc ::gablo::bench::lo_of {waves start stop} {
    ::gablo::meas::frequency [dict get $waves time] [difference $waves v(xdut.tp) v(xdut.tn)] $start $stop
}
