# SPICE netlists as ngspice reads them: subcircuits, devices and their nets

package require Tcl 8.6
package provide gablo::netlist 1.0

namespace eval ::gablo::netlist {
    namespace export parse parse_file flatten find owner classify element

    # Terminal order of the kit devices that the benches look up by their nets
    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
        npn13g2 {c b e bn}
    }

    # Element letters with a fixed number of nodes
    variable fixed {r 2 c 2 l 2 d 2 v 2 i 2 b 2 f 2 h 2 e 4 g 4 m 4 j 3 z 3 s 4 w 2 t 4 o 4}
}

# Parse netlist text into a library: a dict of subcircuit name to its ports
# and elements, with the elements outside any subcircuit under the name {}.
# Names are folded to lower case, as ngspice does. An .include is followed
# relative to the folder given. Anything that can not be read is an error,
# because a device left out would go unchecked.
proc ::gablo::netlist::parse {text {source netlist} {folder .} {library {}}} {
    if {![dict exists $library {}]} {
        dict set library {} [dict create ports {} elements {} globals {}]
    }

    # join continuation lines, keep the first line number of each
    set lines {}
    set number 0
    foreach row [split [string tolower $text] \n] {
        incr number
        set row [string trimright $row "\r"]
        if {[regexp {^\s*\*} $row] || [string trim $row] eq ""} {
            continue
        }
        regsub {\s;.*$|\s\$\s.*$} $row {} row
        if {[regexp {^\s*\+(.*)$} $row -> rest]} {
            if {[llength $lines] == 0} {
                error "parse: $source line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $number $row]
    }

    set current {}
    foreach entry $lines {
        lassign $entry number row
        regsub -all {\s*=\s*} [string trim $row] {=} row
        set tokens [regexp -all -inline {\S+} $row]
        set first [lindex $tokens 0]
        set where "$source line $number"

        switch -glob -- $first {
            .subckt {
                if {$current ne {}} {
                    error "parse: $where: .subckt inside $current"
                }
                set current [lindex $tokens 1]
                if {$current eq {}} {
                    error "parse: $where: .subckt with no name"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0 || $token eq "params:"} {
                        break
                    }
                    lappend ports $token
                }
                dict set library $current [dict create ports $ports elements {}]
            }
            .ends {
                if {$current eq {}} {
                    error "parse: $where: .ends outside a subcircuit"
                }
                set current {}
            }
            .include - .inc {
                set path [string trim [lindex $tokens 1] {"'}]
                if {[file pathtype $path] eq "relative"} {
                    set path [file join $folder $path]
                }
                set library [parse_file $path $library]
            }
            .global {
                dict with library {} {
                    lappend globals {*}[lrange $tokens 1 end]
                }
            }
            .end - .param - .option - .options - .temp - .model - .save {}
            .* {
                error "parse: $where: the directive $first is not read"
            }
            default {
                set element [Element $tokens $where]
                dict with library $current {
                    lappend elements $element
                }
            }
        }
    }
    if {$current ne {}} {
        error "parse: $source: subcircuit $current has no .ends"
    }
    return $library
}

proc ::gablo::netlist::parse_file {path {library {}}} {
    if {![file isfile $path]} {
        error "parse: $path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text $path [file dirname $path] $library]
}

# One element line: name, kind (its letter), nodes, model (or value words), parameters
proc ::gablo::netlist::Element {tokens where} {
    variable fixed
    set name [lindex $tokens 0]
    set letter [string index $name 0]
    set words {}
    set params {}
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set params $key $value
        } elseif {$token ne "params:"} {
            if {[dict size $params]} {
                error "parse: $where: $token after the parameters of $name"
            }
            lappend words $token
        }
    }

    if {$letter eq "x"} {
        if {[llength $words] < 2} {
            error "parse: $where: subcircuit call $name needs nodes and a subcircuit"
        }
        set nodes [lrange $words 0 end-1]
        set model [lindex $words end]
    } elseif {$letter eq "k"} {
        set nodes {}
        set model [lrange $words 0 end-1]
    } elseif {$letter eq "q"} {
        # collector, base, emitter and an optional substrate, then the model
        if {[llength $words] < 4 || [llength $words] > 5} {
            error "parse: $where: bipolar $name needs 3 or 4 nodes and a model"
        }
        set nodes [lrange $words 0 end-1]
        set model [lindex $words end]
    } elseif {[dict exists $fixed $letter]} {
        set count [dict get $fixed $letter]
        if {[llength $words] < $count} {
            error "parse: $where: $name needs $count nodes"
        }
        set nodes [lrange $words 0 $count-1]
        set model [lrange $words $count end]
    } else {
        error "parse: $where: element $name is of an unknown kind"
    }
    return [dict create name $name kind $letter nodes $nodes model $model params $params]
}

# Flatten the elements outside any subcircuit, with the node names and
# instance paths that ngspice gives them (xdut.xcore.xquad.xm3, node
# xdut.xcore.xquad.gqp). Calls of subcircuits that the library does not hold
# are devices (the kit's). Returns a dict:
#   devices  list of {path model kind nodes params terminals}
#   nets     dict of instance path and local net name to node
#   subckts  dict of instance path to its subcircuit
proc ::gablo::netlist::flatten {library} {
    set devices {}
    set nets {}
    set subckts {}
    set globals [dict get $library {} globals]
    Expand $library {} {} {} $globals devices nets subckts
    return [dict create devices $devices nets $nets subckts $subckts]
}

proc ::gablo::netlist::Expand {library name path binding globals devicesVar netsVar subcktsVar} {
    upvar 1 $devicesVar devices $netsVar nets $subcktsVar subckts
    variable terminals
    set definition [dict get $library $name]
    set prefix [expr {$path eq {} ? {} : "$path."}]
    dict set subckts $path $name
    dict for {port global} $binding {
        dict set nets [list $path $port] $global
    }

    foreach element [dict get $definition elements] {
        set mapped {}
        foreach node [dict get $element nodes] {
            if {$node in {0 gnd} || $node in $globals} {
                set global [expr {$node eq "gnd" ? 0 : $node}]
            } elseif {[dict exists $binding $node]} {
                set global [dict get $binding $node]
            } else {
                set global $prefix$node
            }
            lappend mapped $global
            dict set nets [list $path $node] $global
        }
        set model [dict get $element model]
        set elementPath $prefix[dict get $element name]

        if {[dict get $element kind] eq "x" && [dict exists $library $model]} {
            set ports [dict get $library $model ports]
            if {[llength $ports] != [llength $mapped]} {
                error "flatten: $elementPath has [llength $mapped] nodes, $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            Expand $library $model $elementPath $inner $globals devices nets subckts
            continue
        }

        set names {}
        if {[dict exists $terminals $model]} {
            set names [dict get $terminals $model]
        }
        if {[llength $names] != [llength $mapped]} {
            set names {}
            for {set k 1} {$k <= [llength $mapped]} {incr k} {
                lappend names t$k
            }
        }
        set terminalMap {}
        foreach terminal $names node $mapped {
            dict set terminalMap $terminal $node
        }
        lappend devices [dict create path $elementPath model $model kind [dict get $element kind] \
            nodes $mapped params [dict get $element params] terminals $terminalMap]
    }
}

# Devices of a model whose terminals sit on the given nodes. A MOS device is
# symmetric and extraction writes its fingers either way round, so a device
# whose drain and source are the other way round matches too, after those
# that match as given.
proc ::gablo::netlist::find {flat model {connections {}}} {
    set swapped {}
    foreach {terminal node} $connections {
        lappend swapped [string map {d s s d} $terminal] $node
    }
    set found {}
    set reversed {}
    foreach device [dict get $flat devices] {
        if {[dict get $device model] ne [string tolower $model]} {
            continue
        }
        set terminals [dict map {terminal node} [dict get $device terminals] {net_of $flat $node}]
        if {[Matches $terminals $connections]} {
            lappend found $device
        } elseif {[dict exists $terminals d] && [dict exists $terminals s] && [Matches $terminals $swapped]} {
            lappend reversed $device
        }
    }
    return [concat $found $reversed]
}

# The net node of a node. Magic's resistance extraction puts each device
# terminal on a wiring node of its net, NET__suffix, joined to NET by wiring
# resistors, so such a node counts as NET's where NET is a net of the same
# instance.
proc ::gablo::netlist::net_of {flat node} {
    if {[dict exists $flat nets] && [regexp {^(.*)\.([^.]+?)__[^.]+$} $node -> path local]
            && [dict exists $flat nets [list $path $local]]} {
        return [dict get $flat nets [list $path $local]]
    }
    return $node
}

proc ::gablo::netlist::Matches {terminals connections} {
    foreach {terminal node} $connections {
        if {![dict exists $terminals $terminal] || [dict get $terminals $terminal] ne $node} {
            return 0
        }
    }
    return 1
}

# The device that a .noise contribution belongs to (n.xdut.xcore.xquad.xm3.
# nsg13_lv_nmos_idid belongs to xdut.xcore.xquad.xm3): the longest device
# path that starts the name and ends at a dot or an underscore
proc ::gablo::netlist::owner {flat name} {
    set name [string tolower $name]
    regsub {^[a-z]\.} $name {} name
    set best {}
    foreach device [dict get $flat devices] {
        set path [dict get $device path]
        set length [string length $path]
        if {[string equal -length $length $path $name]
                && ($length == [string length $name] || [string index $name $length] in {. _})
                && ($best eq {} || $length > [string length [dict get $best path]])} {
            set best $device
        }
    }
    if {$best eq {}} {
        error "owner: no device of the netlist owns $name"
    }
    return $best
}

# The first group whose nets the device touches. Each rule is a group name, a
# list of node prefixes (every node inside a block) and a list of nodes.
proc ::gablo::netlist::classify {device rules {otherwise {}}} {
    foreach {group prefixes nodes} $rules {
        foreach node [dict get $device nodes] {
            if {$node in $nodes} {
                return $group
            }
            foreach prefix $prefixes {
                if {[string first $prefix $node] == 0} {
                    return $group
                }
            }
        }
    }
    if {$otherwise eq {}} {
        error "classify: [dict get $device path] touches no net of any group"
    }
    return $otherwise
}

# The device at an exact instance path
proc ::gablo::netlist::element {flat path} {
    set path [string tolower $path]
    foreach device [dict get $flat devices] {
        if {[dict get $device path] eq $path} {
            return $device
        }
    }
    error "element: no device $path in the netlist"
}
