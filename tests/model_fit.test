# Tests of the model parameter fit (model/fit.tcl) on run folders made here

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::modelfittest {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable count 0
    variable commit 0123456789abcdef0123456789abcdef01234567
    variable offsets {typical 0.0 slow -0.2e9 fast 0.2e9}
}
source [file join $::modelfittest::here .. model fit.tcl]

# Tuning cubic of a corner and code, all four coefficients distinct, so that
# a swapped code, corner or power shows
proc ::modelfittest::cubic {corner code} {
    variable offsets
    list [expr {7.9e9 + 0.25e9 * (3 - $code) + [dict get $offsets $corner]}] \
        [expr {1.0e9 + 0.1e9 * $code}] -2.0e8 [expr {-3.0e8 + 1.0e7 * $code}]
}

proc ::modelfittest::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run folders as signoff sim leaves them: tuning logs from the cubics, noise
# logs, and the block.params case at each corner. Options leave parts out.
proc ::modelfittest::tree {args} {
    variable count
    variable cases
    variable commit
    set options [dict merge {-noise 1 -block 1 -edit {}} $args]
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-model-[pid]-[incr count]]
    file delete -force $root
    foreach corner {typical slow fast} {
        set log "tuning: a line of chatter that is not a figure\nlo_ghz = 8.1\n"
        foreach code {0 1 2 3} {
            set coefficients [cubic $corner $code]
            foreach vtune {0.1 0.3 0.5 0.7 0.9 1.1} {
                set f [gablo::fit::evaluate $coefficients [expr {$vtune - 0.6}]]
                append log [format "%s = %.9f\n" [::modelfit::point_name $code $vtune] [expr {$f / 1e9}]]
            }
        }
        set folder [file join $root tuning spec tuning $corner]
        write [file join $folder command.log] $log
        write [file join $folder run.params] "commit $commit\nnetlist extracted\n"
        if {[dict get $options -noise]} {
            set nf [dict get {typical 5.25 slow 5.75 fast 6.5} $corner]
            write [file join $root check spec noise $corner command.log] "nf_dsb_db = $nf\nnf_front_db = 2.1\n"
        }
        if {[dict get $options -block]} {
            file mkdir [file join $root check spec model $corner]
            file copy [file join $cases block.params] [file join $root check spec model $corner block.params]
        }
    }
    foreach {path from to} [dict get $options -edit] {
        set text [::modelfit::slurp [file join $root $path]]
        if {[string first $from $text] < 0} {
            error "tree: no '$from' in $path"
        }
        write [file join $root $path] [string map [list $from $to] $text]
    }
    return $root
}

proc ::modelfittest::collect {root {model {}}} {
    variable cases
    if {$model eq {}} {
        set model [file join $cases model_params.va]
    }
    ::modelfit::collect [file join $root tuning] [file join $root check] $model
}

# Parameters of one section of a written library: name -> value
proc ::modelfittest::section {path corner} {
    set text [::modelfit::slurp $path]
    if {![regexp "\n\\.lib $corner\n(.*?)\n\\.endl $corner\n" $text -> body]} {
        error "section: no $corner in $path"
    }
    set values {}
    foreach {all name value} [regexp -all -inline {(\w+)=([^\s)]+)} $body] {
        dict set values $name $value
    }
    return $values
}

proc ::modelfittest::near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near ::modelfittest::near

# Known answer

test modelfit-1.1 {cubic coefficients come back at every corner and code} -setup {
    set root [modelfittest::tree]
} -body {
    set result [modelfittest::collect $root]
    set worst 0.0
    foreach corner {typical slow fast} {
        foreach code {0 1 2 3} {
            set fit [dict get $result corners $corner fits $code]
            foreach got [dict get $fit coefficients] want [modelfittest::cubic $corner $code] tolerance {0.01 0.1 1 5} {
                if {abs($got - $want) > $tolerance} {
                    error "$corner code $code: $got against $want"
                }
            }
            set worst [expr {max($worst, abs([dict get $fit worst]))}]
        }
    }
    expr {$worst < 0.01}
} -cleanup {
    file delete -force $root
} -result 1

test modelfit-1.2 {library sections hold the tuning, noise and block parameters} -setup {
    set root [modelfittest::tree]
    set lib [file join $root gablo_corners.lib]
} -body {
    set result [modelfittest::collect $root]
    ::modelfit::write_lib $result $lib [file join $root tuning] [file join $root check] "tclsh model/fit.tcl"
    set slow [modelfittest::section $lib slow]
    list [dict size $slow] [dict get $slow vco_c2_k0] [dict get $slow vco_c3_k3] [dict get $slow noise_nf_dsb_db] \
        [dict get $slow gm_s] [dict get $slow a3_per_v2] [dict get [modelfittest::section $lib fast] noise_nf_dsb_db]
} -cleanup {
    file delete -force $root
} -match near -result {22 0 7.95e9 0.01 -2.7e8 5 5.75 1e-12 0.0712 1e-12 -0.315 1e-12 6.5 1e-12}

test modelfit-1.3 {library layout} -setup {
    set root [modelfittest::tree]
    set lib [file join $root gablo_corners.lib]
} -body {
    set result [modelfittest::collect $root]
    ::modelfit::write_lib $result $lib [file join $root tuning] [file join $root check] "tclsh model/fit.tcl"
    set lines [split [::modelfit::slurp $lib] \n]
    set starts [lsearch -all -inline -regexp $lines {^\.(lib|endl) }]
    set model [lsearch -all -inline -exact $lines {.model gablo_model gablo_va (}]
    set closing [lsearch -all -inline -regexp $lines {\)$}]
    list [string match {\* *} [lindex $lines 0]] $starts [llength $model] $closing \
        [string match "* Run: commit $modelfittest::commit, extracted netlist" [lsearch -inline -glob $lines {\* Run:*}]]
} -cleanup {
    file delete -force $root
} -result {1 {{.lib typical} {.endl typical} {.lib slow} {.endl slow} {.lib fast} {.endl fast}} 3 {{+ a3_per_v2=-0.315)} {+ a3_per_v2=-0.315)} {+ a3_per_v2=-0.315)}} 1}

test modelfit-1.4 {record rows} -setup {
    set root [modelfittest::tree]
    set csv [file join $root tuning.csv]
} -body {
    set result [modelfittest::collect $root]
    ::modelfit::write_record $result $csv [file join $root tuning] "tclsh model/fit.tcl"
    set lines [split [string trim [::modelfit::slurp $csv]] \n]
    set comments [lsearch -all -inline -glob $lines #*]
    set rows [lsearch -all -inline -not -glob $lines #*]
    # the first line that is not a comment is the header
    list [expr {[lsearch -not -glob $lines #*] == [llength $comments]}] [lindex $rows 0] [llength $rows] \
        [lindex $rows 1] [lindex $rows end]
} -cleanup {
    file delete -force $root
} -result {1 corner,code,vtune_v,f_ghz,fit_ghz 73 typical,0,0.10,8.137500,8.137500 fast,3,1.10,8.666250,8.666250}

# A 10 MHz step at one point leaves residuals of -0.873, 2.222, -0.159, -4.127,
# +4.206 and -1.270 MHz, so the worst is the stepped point by a small margin
test modelfit-1.5 {worst residual is reported for each corner and code} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/slow/command.log "f_c2_v0p90_ghz = 8.28444" "f_c2_v0p90_ghz = 8.29444"}]
} -body {
    set lines [::modelfit::report [modelfittest::collect $root]]
    list [llength $lines] [lsearch -inline -glob $lines "slow *code 2*"]
} -cleanup {
    file delete -force $root
} -result {12 {slow     code 2  worst residual   +4.206 MHz at vtune 0.90 V}}

# A tuning log from the extracted core at typical. The expected cubic of code 2
# and its residuals came from a separate least-squares fit of the same points.
test modelfit-1.6 {cubic of a real tuning curve} -body {
    set fits [::modelfit::tuning_fit [::modelfit::tuning_points [file join $modelfittest::cases tuning_typical.log]]]
    set fit [dict get $fits 2]
    concat [dict get $fit coefficients] [lmap residual [dict get $fit residuals] {expr {$residual / 1e6}}] \
        [expr {[dict get $fit worst] / 1e6}]
} -match near -result {7.88028194e9 1e3 1.08813774e9 1e3 -5.74336607e8 1e3 -1.83604398e9 1e3 11.804 1e-3 -33.201 1e-3 14.766 1e-3 36.869 1e-3 -44.252 1e-3 14.014 1e-3 -44.252 1e-3}

# Missing and garbled runs

test modelfit-2.1 {a missing point fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/fast/command.log "f_c2_v0p70_ghz" "f_c2_v0p70_mhz"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/command.log: no f_c2_v0p70_ghz}

test modelfit-2.2 {a garbled figure fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/command.log "f_c1_v0p30_ghz = 8" "f_c1_v0p30_ghz = x8"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/command.log line *: f_c1_v0p30_ghz has no plain number*}

test modelfit-2.3 {a point printed twice fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/slow/command.log "lo_ghz = 8.1" "f_c0_v1p10_ghz = 8.1"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*slow/command.log line *: f_c0_v1p10_ghz appears twice}

test modelfit-2.4 {a missing tuning log fails} -setup {
    set root [modelfittest::tree]
    file delete [file join $root tuning spec tuning slow command.log]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*slow/command.log is missing}

test modelfit-2.5 {tuning runs from two commits fail} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/fast/run.params "commit 0123" "commit 4567"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {the tuning runs differ: * at typical against 4567*, extracted at fast}

test modelfit-2.6 {a NaN figure fails} -setup {
    set root [modelfittest::tree -edit {check/spec/noise/fast/command.log "nf_dsb_db = 6.5" "nf_dsb_db = nan"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/command.log line 1: nf_dsb_db has no plain number*}

# Block parameters

test modelfit-3.1 {without block runs the missing block.params are named} -setup {
    set root [modelfittest::tree -block 0]
} -body {
    dict get [modelfittest::collect $root] missing
} -cleanup {
    file delete -force $root
} -result {typical block.params slow block.params fast block.params}

test modelfit-3.2 {without block runs the library says what is missing} -setup {
    set root [modelfittest::tree -block 0]
    set lib [file join $root gablo_corners.lib]
} -body {
    set result [modelfittest::collect $root [file join $root no_model.va]]
    ::modelfit::write_lib $result $lib [file join $root tuning] [file join $root check] "tclsh model/fit.tcl"
    list [lsearch -all -inline -glob [split [::modelfit::slurp $lib] \n] {\* Missing*}] \
        [dict size [modelfittest::section $lib typical]]
} -cleanup {
    file delete -force $root
} -result {{{* Missing at typical: the model bench's block parameters (block.params)} {* Missing at slow: the model bench's block parameters (block.params)} {* Missing at fast: the model bench's block parameters (block.params)}} 17}

test modelfit-3.9 {a block parameter given at other corners but not at one is named} -setup {
    set root [modelfittest::tree -edit {check/spec/model/slow/block.params "buffer_gain 0.803\n" ""}]
} -body {
    dict get [modelfittest::collect $root] missing
} -cleanup {
    file delete -force $root
} -result {slow buffer_gain}

test modelfit-3.10 {the model's own parameters need no block run} -setup {
    set root [modelfittest::tree -edit {check/spec/model/typical/block.params "a3_per_v2 -0.315\n" "" \
        check/spec/model/slow/block.params "a3_per_v2 -0.315\n" "" check/spec/model/fast/block.params "a3_per_v2 -0.315\n" ""}]
} -body {
    set result [modelfittest::collect $root]
    list [dict get $result missing] [dict exists $result corners fast block a3_per_v2]
} -cleanup {
    file delete -force $root
} -result {{} 0}

test modelfit-3.3 {a parameter the model lacks fails} -setup {
    set root [modelfittest::tree -edit {check/spec/model/slow/block.params "overlap " "overlap_factor "}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*slow/block.params: overlap_factor is not a parameter of *model_params.va}

test modelfit-3.4 {a garbled block parameter fails} -setup {
    set root [modelfittest::tree -edit {check/spec/model/typical/block.params "load_ohm 98.4" "load_ohm = 98.4"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/block.params line 3: not a line of name and value (load_ohm = 98.4)}

test modelfit-3.5 {a block parameter that is not a number fails} -setup {
    set root [modelfittest::tree -edit {check/spec/model/fast/block.params "gm_s 0.0712" "gm_s inf"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/block.params line 1: gm_s is not a finite number (inf)}

test modelfit-3.6 {block runs may not set the tuning} -setup {
    set root [modelfittest::tree -edit {check/spec/model/fast/block.params "gm_s 0.0712" "vco_c0_k0 8e9"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/block.params: vco_c0_k0 comes from the tuning or noise runs, not from the block runs}

test modelfit-3.7 {a missing noise log is named} -setup {
    set root [modelfittest::tree -noise 0]
} -body {
    dict get [modelfittest::collect $root] missing
} -cleanup {
    file delete -force $root
} -result {typical noise_nf_dsb_db slow noise_nf_dsb_db fast noise_nf_dsb_db}

test modelfit-3.8 {parameters declared by the model, comments left out} -body {
    ::modelfit::model_parameters [file join $modelfittest::cases model_params.va]
} -result {vco_c0_k0 vco_c0_k1 vco_c0_k2 vco_c0_k3 vco_c1_k0 vco_c1_k1 vco_c1_k2 vco_c1_k3 vco_c2_k0 vco_c2_k1 vco_c2_k2 vco_c2_k3 vco_c3_k0 vco_c3_k1 vco_c3_k2 vco_c3_k3 noise_nf_dsb_db gm_s overlap load_ohm buffer_gain a3_per_v2}

# The command

test modelfit-4.1 {incomplete parameters write nothing without -partial} -setup {
    set root [modelfittest::tree -block 0]
    set lib [file join $root gablo_corners.lib]
    set csv [file join $root tuning.csv]
} -body {
    list [catch {::modelfit::main [list -tuning [file join $root tuning] -check [file join $root check] \
        -model [file join $modelfittest::cases model_params.va] -lib $lib -records $csv]} message] \
        [string match {the model parameters are incomplete*} $message] [file exists $lib] [file exists $csv]
} -cleanup {
    file delete -force $root
} -match glob -output {typical  code 0*} -errorOutput {fit: missing at typical: block.params*} -result {1 1 0 0}

test modelfit-4.2 {complete parameters are written} -setup {
    set root [modelfittest::tree]
    set lib [file join $root gablo_corners.lib]
    set csv [file join $root tuning.csv]
} -body {
    ::modelfit::main [list -tuning [file join $root tuning] -check [file join $root check] \
        -model [file join $modelfittest::cases model_params.va] -lib $lib -records $csv]
    list [file exists $lib] [file exists $csv] [llength [lsearch -all -glob [split [::modelfit::slurp $lib] \n] {\* Missing*}]]
} -cleanup {
    file delete -force $root
} -match glob -output {*wrote *} -result {1 1 0}

test modelfit-4.3 {an unknown option fails} -body {
    ::modelfit::main {-tunings build}
} -returnCodes error -match glob -result {usage: tclsh model/fit.tcl *}

cleanupTests
