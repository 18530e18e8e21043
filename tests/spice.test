# ngspice output: which lines void a run

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::spice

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

cleanupTests
