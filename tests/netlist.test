# Tests of gablo::netlist on small netlists and on the committed cases

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::netlist

namespace eval ::nettest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pair {
* a pair in a cell
.SUBCKT Pair a b tail VSS w=1u
XM1 a b tail VSS sg13_lv_nmos w=2u
+ l=0.13u ng=1
XM2 b a tail vss sg13_lv_nmos W = 2u l=0.13u  ; inline note
Rt tail mid 50
Ct mid 0 1p
.ENDS Pair
    }
}

proc ::nettest::devices {flat} {
    lmap device [dict get $flat devices] {
        list [dict get $device path] [dict get $device model] [dict get $device nodes]
    }
}

test parse-1.1 {names folded, continuation joined, parameters read} -body {
    set library [gablo::netlist::parse $nettest::pair]
    set pair [dict get $library pair]
    list [dict get $pair ports] [lmap element [dict get $pair elements] {
        list [dict get $element name] [dict get $element nodes] [dict get $element model] [dict get $element params]
    }]
} -result {{a b tail vss} {{xm1 {a b tail vss} sg13_lv_nmos {w 2u l 0.13u ng 1}} {xm2 {b a tail vss} sg13_lv_nmos {w 2u l 0.13u}} {rt {tail mid} 50 {}} {ct {mid 0} 1p {}}}}

test flatten-1.1 {two levels named as ngspice names them} -body {
    set library [gablo::netlist::parse "$nettest::pair\nxtop p n t 0 pair\n"]
    nettest::devices [gablo::netlist::flatten $library]
} -result {{xtop.xm1 sg13_lv_nmos {p n t 0}} {xtop.xm2 sg13_lv_nmos {n p t 0}} {xtop.rt 50 {t xtop.mid}} {xtop.ct 1p {xtop.mid 0}}}

test flatten-1.2 {nets of every instance, ports wired through} -body {
    set library [gablo::netlist::parse "$nettest::pair\n.subckt top x y\nxa x y s 0 pair\nxb y x s 0 pair\n.ends\nxdut in out top\n"]
    set nets [dict get [gablo::netlist::flatten $library] nets]
    lmap key {{xdut.xa tail} {xdut.xb tail} {xdut.xa mid} {xdut.xb a} {xdut x}} {dict get $nets $key}
} -result {xdut.s xdut.s xdut.xa.mid out in}

test find-1.1 {devices by their terminals' nets} -body {
    set flat [gablo::netlist::flatten [gablo::netlist::parse "$nettest::pair\nxtop p n t 0 pair\n"]]
    list [lmap device [gablo::netlist::find $flat SG13_LV_NMOS {d n g p}] {dict get $device path}] \
        [lmap device [gablo::netlist::find $flat sg13_lv_nmos {s t}] {dict get $device path}] \
        [gablo::netlist::find $flat sg13_lv_pmos]
} -result {xtop.xm2 {xtop.xm1 xtop.xm2} {}}

test find-1.3 {a finger written source first is found after those written drain first} -body {
    set flat [gablo::netlist::flatten [gablo::netlist::parse "x1 0 g out 0 sg13_lv_nmos\nx2 out g 0 0 sg13_lv_nmos\nx3 out h 0 0 sg13_lv_nmos\n"]]
    list [lmap device [gablo::netlist::find $flat sg13_lv_nmos {d out g g}] {dict get $device path}] \
        [lmap device [gablo::netlist::find $flat sg13_lv_nmos {s out}] {dict get $device path}]
} -result {{x2 x1} {x1 x2 x3}}

test find-1.4 {a terminal on a wiring node of its net is found by the net} -body {
    set text ".subckt core ifp nref vss\nRw1 ifp ifp__label6xt1 0.5\nRw2 nref nref__a_1_2t3 30\n"
    append text "x1 vss__label14xt2 nref__a_1_2t3 ifp__label6xt1 vss sg13_lv_nmos\n"
    append text "x2 ifp__label6xt1 nref__a_1_2t3 vss__label14xt2 vss sg13_lv_nmos\n"
    append text "x3 ifpx__a_1t1 nref vss vss sg13_lv_nmos\n.ends\nxdut out bias 0 core\n"
    set flat [gablo::netlist::flatten [gablo::netlist::parse $text]]
    list [lmap device [gablo::netlist::find $flat sg13_lv_nmos {d out g bias}] {dict get $device path}] \
        [gablo::netlist::net_of $flat xdut.ifp__label6xt1] [gablo::netlist::net_of $flat xdut.ifpx__a_1t1] \
        [gablo::netlist::net_of $flat xdut.vss__label14xt2]
} -result {{xdut.x2 xdut.x1} out xdut.ifpx__a_1t1 0}

test find-1.2 {the npn by the kit's terminal names} -body {
    set flat [gablo::netlist::flatten [gablo::netlist::parse "xq1 c b e 0 npn13G2 nx=10\n"]]
    dict get [lindex [gablo::netlist::find $flat npn13g2 {c c e e}] 0] terminals
} -result {c c b b e e bn 0}

test include-1.1 {an include is read relative to the including file} -setup {
    set folder [file join [temporaryDirectory] gablo-netlist-[pid]]
    file mkdir $folder
    set handle [open [file join $folder pair.spice] w]
    puts $handle $nettest::pair
    close $handle
    set handle [open [file join $folder top.spice] w]
    puts $handle ".include \"pair.spice\"\nxtop p n t 0 pair"
    close $handle
} -body {
    llength [dict get [gablo::netlist::flatten [gablo::netlist::parse_file [file join $folder top.spice]]] devices]
} -cleanup {
    file delete -force $folder
} -result 4

test parse-2.1 {missing file} -body {
    gablo::netlist::parse_file [file join $nettest::cases absent.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

test parse-2.2 {subcircuit with no end} -body {
    gablo::netlist::parse ".subckt a x y\nr1 x y 1k\n"
} -returnCodes error -match glob -result {*subcircuit a has no .ends}

test parse-2.3 {end with no subcircuit} -body {
    gablo::netlist::parse "r1 x y 1k\n.ends\n"
} -returnCodes error -match glob -result {*line 2: .ends outside a subcircuit}

test parse-2.4 {continuation before any line} -body {
    gablo::netlist::parse "+ w=1u\nr1 x y 1k\n"
} -returnCodes error -match glob -result {*line 1: continuation with no line before it}

test parse-2.5 {a directive we do not read} -body {
    gablo::netlist::parse "r1 x y 1k\n.lib models.lib tt\n"
} -returnCodes error -match glob -result {*line 2: the directive .lib is not read}

test parse-2.6 {an element of unknown kind} -body {
    gablo::netlist::parse "y1 x y something\n"
} -returnCodes error -match glob -result {*line 1: element y1 is of an unknown kind}

test parse-2.7 {a resistor cut short} -body {
    gablo::netlist::parse "r1 x\n"
} -returnCodes error -match glob -result {*line 1: r1 needs 2 nodes}

test parse-2.8 {a subcircuit call with no subcircuit} -body {
    gablo::netlist::parse "x1 a\n"
} -returnCodes error -match glob -result {*x1 needs nodes and a subcircuit}

test parse-2.9 {a node after the parameters} -body {
    gablo::netlist::parse "xm1 d g s b sg13_lv_nmos w=1u extra\n"
} -returnCodes error -match glob -result {*extra after the parameters of xm1}

test flatten-2.1 {a call with the wrong number of nodes} -body {
    gablo::netlist::flatten [gablo::netlist::parse "$nettest::pair\nxtop p n 0 pair\n"]
} -returnCodes error -match glob -result {*xtop has 3 nodes, pair has 4 ports}

test element-2.1 {a device that is not there} -body {
    gablo::netlist::element [gablo::netlist::flatten [gablo::netlist::parse "r1 x y 1k\n"]] r2
} -returnCodes error -match glob -result {*no device r2*}

test classify-1.1 {first matching rule wins, by node or by prefix} -body {
    set flat [gablo::netlist::flatten [gablo::netlist::parse "$nettest::pair\nxtop p n t 0 pair\nr9 q 0 1k\n"]]
    set rules {inner {xtop.} {} outer {} {p n}}
    lmap device [dict get $flat devices] {gablo::netlist::classify $device $rules rest}
} -result {outer outer inner inner rest}

test classify-2.1 {a device that fits no rule and no default} -body {
    set flat [gablo::netlist::flatten [gablo::netlist::parse "r9 q 0 1k\n"]]
    gablo::netlist::classify [lindex [dict get $flat devices] 0] {inner {xtop.} {}}
} -returnCodes error -match glob -result {*r9 touches no net of any group}

cleanupTests
