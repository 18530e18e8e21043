# Probe names and device look-ups on the schematic and on an extracted-style netlist

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench

namespace eval ::benchtest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable saved [array get ::env SIGNOFF_*]
}

# Point the helpers at a netlist as signoff would hand it over
proc ::benchtest::use {name} {
    variable cases
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases $name]
    ::gablo::bench::forget
}

proc ::benchtest::restore {} {
    variable saved
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    ::gablo::bench::forget
}

proc ::benchtest::both {script} {
    set result {}
    foreach name {stack_cells.spice gablo_core_extracted.spice} {
        use $name
        lappend result [uplevel 1 $script]
    }
    restore
    return $result
}

# Netlist kind and the files of the deck

test kind-1.1 {leaf cells are the schematic, a gablo_core subcircuit is extracted} -body {
    benchtest::both {::gablo::bench::netlist_kind}
} -result {schematic extracted}

test kind-1.2 {the extracted core comes without our own core netlist} -body {
    benchtest::both {lmap path [::gablo::bench::design_files] {file tail $path}}
} -result {{stack_cells.spice gablo_core.spice gablo.spice} {gablo_core_extracted.spice gablo.spice}}

test kind-2.1 {a missing netlist fails} -body {
    benchtest::use absent.spice
    ::gablo::bench::netlist_kind
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*absent.spice is missing*}

# Net names

test node-1.1 {the same paths on both netlists} -body {
    benchtest::both {
        lmap path {xdut/xcore/xquad/gqp xdut/xcore/xvco/d0p xdut/xcore/cp xdut/tp xdut/tpr ifp xdut/xcore/vss} {
            ::gablo::bench::node $path
        }
    }
} -result {{xdut.xcore.xquad.gqp xdut.xcore.xvco.d0p xdut.xcore.cp xdut.tp xdut.tpr ifp 0} {xdut.xcore.xquad_gqp xdut.xcore.xvco_d0p xdut.xcore.cp xdut.tp xdut.tpr ifp 0}}

test node-1.2 {a leaf's port is named by the core's net, which extraction keeps} -body {
    benchtest::both {catch {::gablo::bench::node xdut/xcore/xquad/cp} message; set message}
} -result {xdut.xcore.cp {node: no net xdut/xcore/xquad/cp in the extracted netlist}}

test node-2.1 {a net that is not there fails on both} -body {
    benchtest::both {catch {::gablo::bench::node xdut/xcore/xquad/gqx} message; set message}
} -result {{node: no net xdut/xcore/xquad/gqx in the schematic netlist} {node: no net xdut/xcore/xquad/gqx in the extracted netlist}}

test node-2.2 {the extracted spelling is not taken on the schematic} -body {
    benchtest::use stack_cells.spice
    ::gablo::bench::node xdut/xcore/xquad_gqp
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no net xdut/xcore/xquad_gqp in the schematic netlist}

test inside-1.1 {prefix of the nets inside a block} -body {
    benchtest::both {::gablo::bench::inside xdut/xcore/xvco}
} -result {xdut.xcore.xvco. xdut.xcore.xvco_}

test inside-2.1 {a block that is not there} -body {
    benchtest::use stack_cells.spice
    ::gablo::bench::inside xdut/xcore/xmixer
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no instance xdut/xcore/xmixer*}

# Devices by their nets

test device-1.1 {buffer sink, quad device and Q1 named from each netlist} -body {
    benchtest::both {
        list [::gablo::bench::probe [::gablo::bench::device sg13_lv_nmos {d ifp g xdut/xcore/nref}] vdss] \
            [::gablo::bench::probe [::gablo::bench::device sg13_lv_nmos {d xdut/xcore/ip g xdut/xcore/xquad/gqp s xdut/xcore/cp}] vth] \
            [::gablo::bench::probe [::gablo::bench::device npn13g2 {c xdut/xcore/cp e xdut/ep}] ic]
    }
} -result [list \
    [list {@n.xdut.xcore.xifbuf.xmsp.nsg13_lv_nmos[vdss]} {@n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[vth]} {@q.xdut.xcore.xgm.xq1.qnpn13g2[ic]}] \
    [list {@n.xdut.xcore.x59.nsg13_lv_nmos[vdss]} {@n.xdut.xcore.x58.nsg13_lv_nmos[vth]} {@q.xdut.xcore.xgm_xq1.qnpn13g2[ic]}]]

test device-1.2 {every lv device, parts on the same nets counted once either way round} -body {
    benchtest::both {
        set all [concat [::gablo::bench::devices sg13_lv_nmos] [::gablo::bench::devices sg13_lv_pmos]]
        set distinct [lsort -unique [lmap device $all {
            lassign [dict get $device nodes] d g s b
            list [dict get $device model] $g $b [lsort [list $d $s]]
        }]]
        list [llength $all] [llength $distinct]
    }
} -result {{23 23} {26 23}}

test device-1.3 {the pmos bleed half and the npn by terminal name} -body {
    benchtest::both {
        set bleed [::gablo::bench::device sg13_lv_pmos {d xdut/xcore/cp g xdut/xcore/pref s xdut/vdd b xdut/vdd}]
        set q2 [::gablo::bench::device npn13g2 {c xdut/xcore/cn b xdut/xcore/xgm/bq2 e xdut/en bn 0}]
        list [dict get $bleed terminals] [dict get $q2 terminals b]
    }
} -result {{{d xdut.xcore.cp g xdut.xcore.pref s vdd b vdd} xdut.xcore.xgm.bq2} {{d xdut.xcore.cp g xdut.xcore.pref s vdd b vdd} xdut.xcore.xgm_bq2}}

test device-2.1 {no device on those nets} -body {
    benchtest::both {catch {::gablo::bench::device sg13_lv_nmos {d ifp g xdut/xcore/pref}} message; set message}
} -result {{device: no sg13_lv_nmos with d ifp g xdut/xcore/pref in the schematic netlist} {device: no sg13_lv_nmos with d ifp g xdut/xcore/pref in the extracted netlist}}

test probe-2.1 {a model with no probe name} -body {
    benchtest::use stack_cells.spice
    ::gablo::bench::probe [lindex [::gablo::bench::devices rhigh] 0] i
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no probe name for model rhigh*}

# Blocks for the noise estimate

proc ::benchtest::blocks {} {
    set found {}
    foreach {model connections} {
        sg13_lv_nmos {d xdut/xcore/ip g xdut/xcore/xquad/gqp s xdut/xcore/cp}
        cap_cmim {t1 xdut/tp t2 xdut/xcore/xquad/gqp}
        rhigh {t1 vlo t2 xdut/xcore/xquad/gqn}
        sg13_lv_nmos {d xdut/tp g xdut/tn s xdut/xcore/ip}
        sg13_lv_nmos {d xdut/xcore/xvco/d1n g b1}
        rhigh {t1 vlo t2 xdut/xcore/xvco/vbv}
        cap_cmim {t1 xdut/xcore/ip t2 xdut/xcore/xifbuf/gbp}
        sg13_lv_nmos {d ifn g xdut/xcore/nref}
        sg13_lv_pmos {d xdut/xcore/nref g xdut/xcore/pref}
        sg13_lv_pmos {d xdut/xcore/cn g xdut/xcore/pref}
        npn13g2 {c xdut/xcore/cp e xdut/ep}
        rppd {t1 ibias t2 xdut/xcore/xgm/bq2}
    } {
        lappend found [::gablo::bench::block [::gablo::bench::device $model $connections]]
    }
    foreach path {xdut.rtp xdut.rtn xdut.rgp xdut.rsn} {
        lappend found [::gablo::bench::block [::gablo::netlist::element [::gablo::bench::flat] $path]]
    }
    return $found
}

test block-1.1 {devices fall in the same blocks on both netlists} -body {
    benchtest::both {benchtest::blocks}
} -result [lrepeat 2 {quad quad quad vco vco vco ifbuf ifbuf ifbuf front front front vco vco front front}]

test block-1.2 {blocks of every device, parts of a split device counted apart} -body {
    set counts {}
    foreach name {stack_cells.spice gablo_core_extracted.spice} {
        benchtest::use $name
        set tally {}
        foreach device [dict get [::gablo::bench::flat] devices] {
            set model [dict get $device model]
            if {$model eq "cparasitic" || [dict get $device kind] ne "x"} {
                continue
            }
            dict incr tally "[::gablo::bench::block $device] $model"
        }
        lappend counts [lsort -stride 2 $tally]
    }
    benchtest::restore
    set counts
} -result [list \
    {{front cap_cmim} 4 {front npn13g2} 5 {front rhigh} 1 {front rppd} 4 {front sg13_lv_pmos} 3 {ifbuf cap_cmim} 2 {ifbuf rhigh} 2 {ifbuf sg13_lv_nmos} 5 {ifbuf sg13_lv_pmos} 1 {quad cap_cmim} 2 {quad rhigh} 2 {quad sg13_lv_nmos} 4 {vco cap_cmim} 7 {vco rhigh} 8 {vco sg13_lv_nmos} 10} \
    {{front cap_cmim} 4 {front npn13g2} 5 {front rhigh} 1 {front rppd} 4 {front sg13_lv_pmos} 4 {ifbuf cap_cmim} 2 {ifbuf rhigh} 2 {ifbuf sg13_lv_nmos} 7 {ifbuf sg13_lv_pmos} 1 {quad cap_cmim} 2 {quad rhigh} 2 {quad sg13_lv_nmos} 4 {vco cap_cmim} 7 {vco rhigh} 8 {vco sg13_lv_nmos} 10}]

test owner-1.1 {noise contributions to devices} -body {
    benchtest::both {
        set flat [::gablo::bench::flat]
        lmap name [expr {[::gablo::bench::netlist_kind] eq "schematic"
                ? {n.xdut.xcore.xquad.xm3.nsg13_lv_nmos_idid {n.xdut.xcore.xgm.xrb1.nr1_body thermal noise} r.xdut.rtp_thermal r.xdut.xcore.xvco.xcb1n.r1_thermal}
                : {n.xdut.xcore.x58.nsg13_lv_nmos_idid r.xdut.xcore.x10.r1_thermal r.xdut.rtp_thermal r.xdut.xcore.x1.r1_thermal}}] {
            dict get [::gablo::netlist::owner $flat $name] path
        }
    }
} -result {{xdut.xcore.xquad.xm3 xdut.xcore.xgm.xrb1 xdut.rtp xdut.xcore.xvco.xcb1n} {xdut.xcore.x58 xdut.xcore.x10 xdut.rtp xdut.xcore.x1}}

test owner-2.1 {a contribution that no device owns} -body {
    benchtest::use gablo_core_extracted.spice
    ::gablo::netlist::owner [::gablo::bench::flat] n.xdut.xcore.x999.nsg13_lv_nmos_idid
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no device of the netlist owns xdut.xcore.x999*}

# Split pairs and the copy of the cells that probes their drains

# A case netlist with some of its text changed, handed over as signoff would
proc ::benchtest::variant {from changes} {
    variable cases
    set handle [open [file join $cases $from]]
    set text [read $handle]
    close $handle
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile [string map $changes $text] variant-$from]
    ::gablo::bench::forget
}

proc ::benchtest::pairs {} {
    lmap pair [::gablo::bench::pairs] {
        list [dict get $pair device path] [dict get $pair terminal] [dict get $pair node]
    }
}

# The copy read back: each pair's probed terminal, the nodes of its source
# and the number of devices added
proc ::benchtest::probed {pairs} {
    set copy [file join [temporaryDirectory] probed-[pid].spice]
    set vectors [::gablo::bench::probed_cells $pairs $copy]
    set library {}
    foreach path [::gablo::bench::design_files $copy] {
        set library [::gablo::netlist::parse_file $path $library]
    }
    set flat [::gablo::netlist::flatten [::gablo::netlist::parse $::gablo::bench::dut_line testbench . $library]]
    file delete $copy
    set probes {}
    foreach pair $pairs vector $vectors {
        set path [dict get $pair device path]
        set parts [split $path .]
        set source [::gablo::netlist::element $flat [join [lrange $parts 0 end-1] .].vpair_[lindex $parts end]]
        lappend probes [list $vector [dict get [::gablo::netlist::element $flat $path] terminals [dict get $pair terminal]] \
            [dict get $source nodes] [dict get $source model]]
    }
    list $probes [expr {[llength [dict get $flat devices]] - [llength [dict get [::gablo::bench::flat] devices]]}]
}

test pairs-1.1 {the four pair devices and their tank ends on both netlists} -body {
    benchtest::both {benchtest::pairs}
} -result [list \
    {{xdut.xcore.xvco.xm9 d xdut.tp} {xdut.xcore.xvco.xm10 d xdut.tn} {xdut.xcore.xvco.xm11 d xdut.tp} {xdut.xcore.xvco.xm12 d xdut.tn}} \
    {{xdut.xcore.x51 d xdut.tp} {xdut.xcore.x52 d xdut.tn} {xdut.xcore.x53 d xdut.tp} {xdut.xcore.x54 d xdut.tn}}]

test pairs-1.2 {a pair device written source first is probed at its source} -body {
    benchtest::variant gablo_core_extracted.spice {{X52 tn tp in vss} {X52 in tp tn vss}}
    list [benchtest::pairs] [benchtest::probed [::gablo::bench::pairs]]
} -cleanup {
    benchtest::restore
} -result [list \
    {{xdut.xcore.x51 d xdut.tp} {xdut.xcore.x52 s xdut.tn} {xdut.xcore.x53 d xdut.tp} {xdut.xcore.x54 d xdut.tn}} \
    {{{i(v.xdut.xcore.vpair_x51) xdut.xcore.pair_x51 {xdut.tp xdut.xcore.pair_x51} {dc 0}} {i(v.xdut.xcore.vpair_x52) xdut.xcore.pair_x52 {xdut.tn xdut.xcore.pair_x52} {dc 0}} {i(v.xdut.xcore.vpair_x53) xdut.xcore.pair_x53 {xdut.tp xdut.xcore.pair_x53} {dc 0}} {i(v.xdut.xcore.vpair_x54) xdut.xcore.pair_x54 {xdut.tn xdut.xcore.pair_x54} {dc 0}}} 4}]

test pairs-1.3 {each pair's tank end goes through its own zero-volt source on both netlists} -body {
    benchtest::both {benchtest::probed [::gablo::bench::pairs]}
} -result [list \
    {{{i(v.xdut.xcore.xvco.vpair_xm9) xdut.xcore.xvco.pair_xm9 {xdut.tp xdut.xcore.xvco.pair_xm9} {dc 0}} {i(v.xdut.xcore.xvco.vpair_xm10) xdut.xcore.xvco.pair_xm10 {xdut.tn xdut.xcore.xvco.pair_xm10} {dc 0}} {i(v.xdut.xcore.xvco.vpair_xm11) xdut.xcore.xvco.pair_xm11 {xdut.tp xdut.xcore.xvco.pair_xm11} {dc 0}} {i(v.xdut.xcore.xvco.vpair_xm12) xdut.xcore.xvco.pair_xm12 {xdut.tn xdut.xcore.xvco.pair_xm12} {dc 0}}} 4} \
    {{{i(v.xdut.xcore.vpair_x51) xdut.xcore.pair_x51 {xdut.tp xdut.xcore.pair_x51} {dc 0}} {i(v.xdut.xcore.vpair_x52) xdut.xcore.pair_x52 {xdut.tn xdut.xcore.pair_x52} {dc 0}} {i(v.xdut.xcore.vpair_x53) xdut.xcore.pair_x53 {xdut.tp xdut.xcore.pair_x53} {dc 0}} {i(v.xdut.xcore.vpair_x54) xdut.xcore.pair_x54 {xdut.tn xdut.xcore.pair_x54} {dc 0}}} 4}]

test pairs-1.4 {pair devices on the wiring nodes of Magic's resistance extraction} -body {
    benchtest::variant gablo_core_extracted.spice {
        {X51 tp tn ip vss} {Rw1 tp tp__label0xt6 0.5
X51 tp__label0xt6 tn ip__a_1_2t3 vss}
        {X52 tn tp in vss} {Rw2 tn tn__label1xt2 0.5
Rw3 in in__a_4_5t1 0.3
X52 tn__label1xt2 tp in__a_4_5t1 vss}
        {X53 tp tn in vss} {Rw4 ip ip__a_1_2t3 0.3
X53 tp tn in vss}
    }
    benchtest::pairs
} -cleanup {
    benchtest::restore
} -result {{xdut.xcore.x51 d xdut.tp} {xdut.xcore.x52 d xdut.tn} {xdut.xcore.x53 d xdut.tp} {xdut.xcore.x54 d xdut.tn}}

test pairs-1.5 {a wiring node of another net is no tank end} -body {
    benchtest::variant gablo_core_extracted.spice {
        {X52 tn tp in vss} {Rw2 vss vss__label1xt2 0.5
X52 vss__label1xt2 tp in vss}
        {X54 tn tp ip vss} {Rw3 vss vss__label1xt3 0.5
X54 vss__label1xt3 tp ip vss}
    }
    ::gablo::bench::pairs
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no split-pair device with an end on xdut.tn in the extracted netlist*}

test pairs-2.1 {no pair device on one tank node} -body {
    benchtest::variant gablo_core_extracted.spice {{X52 tn tp in} {X52 vss tp in} {X54 tn tp ip} {X54 vss tp ip}}
    ::gablo::bench::pairs
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*no split-pair device with an end on xdut.tn in the extracted netlist*}

test pairs-2.2 {a pair device that the cells file does not hold} -body {
    benchtest::use gablo_core_extracted.spice
    set pairs [::gablo::bench::pairs]
    lset pairs 0 [dict replace [lindex $pairs 0] device [dict replace [dict get [lindex $pairs 0] device] path xdut.xcore.x999]]
    ::gablo::bench::probed_cells $pairs [file join [temporaryDirectory] probed-[pid].spice]
} -cleanup {
    benchtest::restore
} -returnCodes error -match glob -result {*3 of the 4 pair devices were found*}

# Bank code steps

test hops-1.1 {bank pins step with a 100 ps edge at each time} -body {
    benchtest::use stack_cells.spice
    set deck [::gablo::bench::stack -code 3 -hops {{20e-9 0} {70e-9 2}}]
    lsearch -all -inline -regexp [split $deck \n] {^vb[01] }
} -cleanup {
    benchtest::restore
} -result {{vb0 b0 0 pwl(0 {1 * vlogic} 20n {1 * vlogic} 20.1n {0 * vlogic} 70n {0 * vlogic} 70.1n {0 * vlogic})} {vb1 b1 0 pwl(0 {1 * vlogic} 20n {1 * vlogic} 20.1n {0 * vlogic} 70n {0 * vlogic} 70.1n {1 * vlogic})}}

test hops-1.2 {static pins without steps, probes named on the extracted core} -body {
    benchtest::use gablo_core_extracted.spice
    set deck [::gablo::bench::stack -code 2 -save {v(ifp)}]
    lsearch -all -inline -regexp [split $deck \n] {^(vb[01]|ikick|\.save) }
} -cleanup {
    benchtest::restore
} -result {{vb0 b0 0 dc {bank0 * vlogic}} {vb1 b1 0 dc {bank1 * vlogic}} {ikick xdut.tp xdut.tn pulse(0 24u 4.0n 5p 5p 10p 1)} {.save v(ifp) v(xdut.tn) v(xdut.tp)}}

test hops-2.1 {steps out of order or to a code that does not exist} -body {
    benchtest::use stack_cells.spice
    list [catch {::gablo::bench::stack -hops {{70e-9 0} {20e-9 3}}} one] $one \
        [catch {::gablo::bench::stack -hops {{20e-9 4}}} two] $two
} -cleanup {
    benchtest::restore
} -result {1 {stack: bank steps must be {time code} in rising time with codes 0 to 3 (20e-9 3)} 1 {stack: bank steps must be {time code} in rising time with codes 0 to 3 (20e-9 4)}}

# Trim start

# The trim's runs with a made-up LO that rises 1.6 GHz/V from 7.3 GHz at
# vtune 0.1 in code 0, and a code higher per step down in frequency
proc ::benchtest::trial {calls chan code vtune} {
    lappend $calls [list $code $vtune]
    expr {7.3e9 + 1.6e9 * ($vtune - 0.1) - 0.35e9 * $code}
}

test start-1.1 {a given start replaces the committed one} -setup {
    rename ::gablo::bench::trial ::benchtest::real_trial
    interp alias {} ::gablo::bench::trial {} ::benchtest::trial ::benchtest::calls
    set ::benchtest::calls {}
    set ::env(SIGNOFF_CORNER) typical
} -body {
    set result [::gablo::bench::trim fake {} {0 0.5}]
    list [lindex $::benchtest::calls 0] [dict get $result code] [expr {abs([dict get $result value] - 8e9) <= 3e6}]
} -cleanup {
    interp alias {} ::gablo::bench::trial {}
    rename ::benchtest::real_trial ::gablo::bench::trial
    unset -nocomplain ::env(SIGNOFF_CORNER)
    benchtest::restore
} -result {{0 0.5} 0 1}

test start-1.2 {without one the trim starts from the corner's committed point} -setup {
    rename ::gablo::bench::trial ::benchtest::real_trial
    interp alias {} ::gablo::bench::trial {} ::benchtest::trial ::benchtest::calls
    set ::benchtest::calls {}
    set ::env(SIGNOFF_CORNER) typical
} -body {
    ::gablo::bench::trim fake
    lindex $::benchtest::calls 0
} -cleanup {
    interp alias {} ::gablo::bench::trial {}
    rename ::benchtest::real_trial ::gablo::bench::trial
    unset -nocomplain ::env(SIGNOFF_CORNER)
    benchtest::restore
} -result {1 0.465}

cleanupTests
