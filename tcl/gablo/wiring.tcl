# Wiring resistance of tank loops in Magic's resistance extraction

package require Tcl 8.6
package require gablo::netlist
package require gablo::fingers
package provide gablo::wiring 1.0

namespace eval ::gablo::wiring {
    namespace export read_extracted net_of resistance terminals segment measure over

    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        cap_cmim {top bottom}
    }

    # Loops of the tank, each a name, its bound in ohm and its segments. A
    # segment is a net and its two terminal sets, each found from devices:
    # {port NODE} is a pin of the core, and {MODEL {TERMINAL NET ...}} takes
    # the named terminals on the segment's net of every device of that model
    # whose terminals sit on those nets, drain and source either way round.
    #
    # Bounds: a resistance r in series with a branch of capacitance C adds
    # (wC)^2 r to the tank's loss, against wC/Q of its own, so r must stay
    # under 1 / (5 Q w C) for a fifth of that (Q 12 at 7.5 GHz gives
    # 0.354 ohm pF). C is differential for a loop and one side's for a
    # segment, from the kit's models at 7.5 GHz, and the table rounds down:
    #   varactor coupler  0.545 pF cmim with 0.283 pF of varactor (vtune 0.1 V), 0.186 pF: 1.9 ohm
    #   quad coupler      0.218 pF cmim with eight 8.6 fF quad gates, 52 fF: 6.8 ohm
    #   pin to pair       drains of M9 and M11 with their gates in antiphase, 53 fF: 6.7 ohm
    variable loops {
        varactor 6 {
            xvco_gvp {cap_cmim {top tp bottom xvco_gvp}} {sg13_lv_nmos {g xvco_gvp d vtune s vtune}}
            vtune {sg13_lv_nmos {g xvco_gvp d vtune s vtune}} {sg13_lv_nmos {g xvco_gvn d vtune s vtune}}
            xvco_gvn {sg13_lv_nmos {g xvco_gvn d vtune s vtune}} {cap_cmim {top tn bottom xvco_gvn}}
        }
        bank0 6 {
            xvco_d0p {cap_cmim {top tp bottom xvco_d0p}} {sg13_lv_nmos {g b0 d xvco_d0p s vss}}
            vss {sg13_lv_nmos {g b0 d xvco_d0p s vss}} {sg13_lv_nmos {g b0 d xvco_d0n s vss}}
            xvco_d0n {sg13_lv_nmos {g b0 d xvco_d0n s vss}} {cap_cmim {top tn bottom xvco_d0n}}
        }
        bank1 3 {
            xvco_d1p {cap_cmim {top tp bottom xvco_d1p}} {sg13_lv_nmos {g b1 d xvco_d1p s vss}}
            vss {sg13_lv_nmos {g b1 d xvco_d1p s vss}} {sg13_lv_nmos {g b1 d xvco_d1n s vss}}
            xvco_d1n {sg13_lv_nmos {g b1 d xvco_d1n s vss}} {cap_cmim {top tn bottom xvco_d1n}}
        }
        gvp_coupler 1.9 {
            xvco_gvp {cap_cmim {top tp bottom xvco_gvp}} {sg13_lv_nmos {g xvco_gvp d vtune s vtune}}
        }
        gvn_coupler 1.9 {
            xvco_gvn {cap_cmim {top tn bottom xvco_gvn}} {sg13_lv_nmos {g xvco_gvn d vtune s vtune}}
        }
        gqp_coupler 6 {
            xquad_gqp {cap_cmim {top tp bottom xquad_gqp}} {sg13_lv_nmos {g xquad_gqp}}
        }
        gqn_coupler 6 {
            xquad_gqn {cap_cmim {top tn bottom xquad_gqn}} {sg13_lv_nmos {g xquad_gqn}}
        }
        tp_pair 6 {
            tp {port tp} {sg13_lv_nmos {d tp g tn}}
        }
        tn_pair 6 {
            tn {port tn} {sg13_lv_nmos {d tn g tp}}
        }
    }
}

# The net of a wiring node: NET or NET__suffix
proc ::gablo::wiring::net_of {node} {
    set end [string first __ $node]
    expr {$end < 0 ? $node : [string range $node 0 $end-1]}
}

# Wiring resistors and devices of a flat extracted netlist. Returns a dict
# of ports, resistors {name node node ohms} and devices {name model nodes
# nets}, where nodes and nets map each terminal name.
proc ::gablo::wiring::read_extracted {path} {
    variable terminals
    set library [::gablo::netlist::parse_file $path]
    set cells [lsearch -all -inline -not -exact [dict keys $library] {}]
    if {[llength $cells] != 1 || [llength [dict get $library {} elements]]} {
        error "read_extracted: $path is not one flat subcircuit"
    }
    set cell [dict get $library [lindex $cells 0]]

    set resistors {}
    set devices {}
    foreach element [dict get $cell elements] {
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        switch -- [dict get $element kind] {
            r {
                if {![string match rw* $name]} {
                    continue
                }
                set words [dict get $element model]
                if {[llength $words] != 1 || [catch {::gablo::fingers::value [lindex $words 0]} ohms]
                        || $ohms <= 0} {
                    error "read_extracted: $path: $name has no resistance ($words)"
                }
                lassign $nodes first second
                if {[net_of $first] ne [net_of $second]} {
                    error "read_extracted: $path: $name joins nets [net_of $first] and [net_of $second]"
                }
                lappend resistors [list $name $first $second $ohms]
            }
            c {}
            x {
                set model [string tolower [dict get $element model]]
                set names {}
                for {set k 1} {$k <= [llength $nodes]} {incr k} {
                    lappend names t$k
                }
                if {[dict exists $terminals $model]} {
                    set names [dict get $terminals $model]
                }
                if {[llength $names] != [llength $nodes]} {
                    error "read_extracted: $path: $name has [llength $nodes] nodes, $model takes [llength $names]"
                }
                set map {}
                set nets {}
                foreach terminal $names node $nodes {
                    dict set map $terminal $node
                    dict set nets $terminal [net_of $node]
                }
                lappend devices [dict create name $name model $model nodes $map nets $nets]
            }
            default {
                error "read_extracted: $path: $name is not a resistor, capacitor or device"
            }
        }
    }
    return [dict create ports [dict get $cell ports] resistors $resistors devices $devices]
}

# Nodes of a terminal set on a net, from {port NODE} or {MODEL {TERMINAL NET ...}}
proc ::gablo::wiring::terminals {network net selector} {
    lassign $selector model connections
    if {$model eq "port"} {
        if {$connections ni [dict get $network ports]} {
            error "terminals: $connections is not a port"
        }
        return [list $connections]
    }

    set devices [lmap device [dict get $network devices] {
        dict create model [dict get $device model] terminals [dict get $device nets] device $device
    }]
    set nodes {}
    foreach found [::gablo::netlist::find [dict create devices $devices] $model $connections] {
        set device [dict get $found device]
        foreach {terminal wanted} $connections {
            if {$wanted ne $net} {
                continue
            }
            if {[dict get $device nets $terminal] ne $net} {
                set terminal [string map {d s s d} $terminal]
            }
            lappend nodes [dict get $device nodes $terminal]
        }
    }
    if {[llength $nodes] == 0} {
        error "terminals: no $model terminal on $net with $connections"
    }
    return [lsort -unique $nodes]
}

# Resistance between two node sets of one net, each set shorted, by
# eliminating every other node of the net's resistor network
proc ::gablo::wiring::resistance {network net from to} {
    set wired {}
    set known {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor name first second ohms
        if {[net_of $first] eq $net} {
            lappend wired $first $second [expr {1.0 / $ohms}]
            dict set known $first 1
            dict set known $second 1
        }
    }
    if {[llength $wired] == 0} {
        error "resistance: $net has no resistor network"
    }
    set group {}
    foreach set [list $from $to] end {" from" " to"} {
        if {[llength $set] == 0} {
            error "resistance: an empty terminal set on $net"
        }
        foreach node $set {
            if {![dict exists $known $node]} {
                error "resistance: $node is not on the resistor network of $net"
            }
            if {[dict exists $group $node]} {
                return 0.0
            }
            dict set group $node $end
        }
    }

    # conductance graph, each set merged into one node
    set adjacent {}
    foreach {first second conductance} $wired {
        foreach end {first second} {
            if {[dict exists $group [set $end]]} {
                set $end [dict get $group [set $end]]
            }
        }
        if {$first ne $second} {
            Join adjacent $first $second $conductance
        }
    }
    foreach end {" from" " to"} {
        if {![dict exists $adjacent $end]} {
            error "resistance: on $net, [lsort $from] is not connected to [lsort $to]"
        }
    }

    # the part of the network that the first set reaches
    set reached [dict create " from" 1]
    set queue [list " from"]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next [dict keys [dict get $adjacent $node]] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    if {![dict exists $reached " to"]} {
        error "resistance: on $net, [lsort $from] is not connected to [lsort $to]"
    }

    # star-mesh elimination, fewest neighbours first
    dict unset reached " from"
    dict unset reached " to"
    while {[dict size $reached]} {
        set best {}
        set least Inf
        foreach node [dict keys $reached] {
            set degree [dict size [dict get $adjacent $node]]
            if {$degree < $least} {
                set best $node
                set least $degree
                if {$degree <= 2} {
                    break
                }
            }
        }
        set neighbours [dict get $adjacent $best]
        dict unset adjacent $best
        dict unset reached $best
        set total 0.0
        dict for {neighbour conductance} $neighbours {
            dict unset adjacent $neighbour $best
            set total [expr {$total + $conductance}]
        }
        set others [dict keys $neighbours]
        foreach first $others {
            foreach second $others {
                if {[string compare $first $second] < 0} {
                    Join adjacent $first $second [expr {
                        [dict get $neighbours $first] * [dict get $neighbours $second] / $total}]
                }
            }
        }
    }
    return [expr {1.0 / [dict get $adjacent " from" " to"]}]
}

proc ::gablo::wiring::Join {adjacentVar first second conductance} {
    upvar 1 $adjacentVar adjacent
    foreach {a b} [list $first $second $second $first] {
        if {[dict exists $adjacent $a $b]} {
            dict set adjacent $a $b [expr {[dict get $adjacent $a $b] + $conductance}]
        } else {
            dict set adjacent $a $b $conductance
        }
    }
}

proc ::gablo::wiring::segment {network net from to} {
    resistance $network $net [terminals $network $net $from] [terminals $network $net $to]
}

# Every loop of a table as {name bound ohms {segment ohms ...}}
proc ::gablo::wiring::measure {network {table {}}} {
    variable loops
    if {$table eq {}} {
        set table $loops
    }
    set results {}
    foreach {name bound segments} $table {
        set parts {}
        set total 0.0
        foreach {net from to} $segments {
            set ohms [segment $network $net $from $to]
            lappend parts $net $ohms
            set total [expr {$total + $ohms}]
        }
        lappend results [list $name $bound $total $parts]
    }
    return $results
}

# The loops of a measure above their bounds, one line each
proc ::gablo::wiring::over {results} {
    lmap result $results {
        lassign $result name bound ohms
        expr {$ohms > $bound ? [format "%s: %.2f ohm, bound %g ohm" $name $ohms $bound] : [continue]}
    }
}
