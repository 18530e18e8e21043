# ngspice output: which lines void a run, and an AC sweep through ngspice

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::spice
package require gablo::meas

test errors-1.1 {an error line is found, notes and warnings are not} -body {
    gablo::spice::errors [join {
        "Note: Starting dynamic gmin stepping"
        "Warning: singular matrix:  check node xdut.x1"
        "ngspice 12 -> tran 2e-12 3.002e-08 0 2e-12"
        "Error: unknown subckt: xdut.xcore gablo_core"
    } \n]
} -result {{Error: unknown subckt: xdut.xcore gablo_core}}

test errors-1.2 {the prompt is taken off before matching} -body {
    gablo::spice::errors "ngspice 7 -> Error: no such vector v(x)"
} -result {{Error: no such vector v(x)}}

test errors-1.3 {a clean run has none} -body {
    gablo::spice::errors "No. of Data Rows : 15027\nngspice 9 -> echo @@done3"
} -result {}

test late-1.1 {timestep failure after the stop is let through} -body {
    gablo::spice::real_errors [join {
        "doAnalyses: TRAN:  Timestep too small; time = 3.002e-08, timestep = 2.5e-24: trouble with node \"vvtune#branch\""
        "tran simulation(s) aborted"
    } \n] 30e-9
} -result {}

test late-1.2 {the same failure before the stop voids the run} -body {
    llength [gablo::spice::real_errors [join {
        "doAnalyses: TRAN:  Timestep too small; time = 2.9e-08, timestep = 2.5e-24: trouble with node \"vvtune#branch\""
        "tran simulation(s) aborted"
    } \n] 30e-9]
} -result 2

test late-1.3 {another error beside a late timestep failure still counts} -body {
    gablo::spice::real_errors [join {
        "Error: measure m1 failed"
        "doAnalyses: TRAN:  Timestep too small; time = 3.002e-08, timestep = 2.5e-24: trouble with node \"x\""
    } \n] 30e-9
} -result {{Error: measure m1 failed}}

test late-1.4 {an unreadable time is not taken as late} -body {
    llength [gablo::spice::real_errors "doAnalyses: TRAN:  Timestep too small; time = nan, timestep = 1e-24" 30e-9]
} -result 1

# AC sweep

# 0.4 nH with 0.8 pF and 500 ohm, and pairs of -5 mS with 0.2 pF of their
# own whose ends are probed as the lo bench probes the split pairs
set tank {* tank with pairs across it
.subckt tank p n
l1 p n 0.4n
c1 p n 0.8p
r1 p n 500
.ends
.subckt pairs p n
vpair_p p pa dc 0
vpair_n n na dc 0
gneg pa na pa na -5m
c1 pa na 0.2p
.ends
x1 p n tank
x2 p n pairs
ikick p n dc 0 ac 1
rground n 0 1g
.end
}

proc sweep {deck expressions {low 7e9} {high 9e9}} {
    set chan [gablo::spice::open_deck $deck]
    try {
        gablo::spice::ac $chan [file join [temporaryDirectory] sweep-[pid].txt] 41 $low $high $expressions
    } finally {
        catch {gablo::spice::close_deck $chan}
    }
}

proc margin {sweep} {
    set result [gablo::meas::startup_margin [dict get $sweep frequency] {*}[gablo::meas::tank_admittance \
        [dict get $sweep vd_re] [dict get $sweep vd_im] [dict get $sweep pairs_re] [dict get $sweep pairs_im]]]
    # C comes from B's slope over one 50 MHz step, within a few tenths of a percent
    list {*}[lmap name {frequency g_n g_l margin} {format %.4g [dict get $result $name]}] \
        [format %.2g [dict get $result c]]
}

test ac-1.1 {margin of a tank with pairs across it} -body {
    margin [sweep [makeFile $tank tank.sp] {vd v(p)-v(n) pairs i(v.x2.vpair_p)-i(v.x2.vpair_n)}]
} -result {7.958e+09 0.005 0.002 2.5 1e-12}

test ac-2.1 {a vector that is not there} -body {
    sweep [makeFile $tank tank.sp] {vd v(p)-v(n) pairs i(v.x2.vpair_q)}
} -returnCodes error -match glob -result {ngspice:*}

test ac-2.2 {nothing is read from an earlier sweep's file} -body {
    set file [file join [temporaryDirectory] sweep-[pid].txt]
    set handle [open $file w]
    puts $handle "frequency vd_re vd_im\n1e9 1 0\n2e9 1 0"
    close $handle
    catch {sweep [makeFile $tank tank.sp] {vd v(p)-v(q)}}
    file exists $file
} -result 0

cleanupTests
