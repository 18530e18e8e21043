# Tests of the model parameter fit (model/fit.tcl) on run folders made here

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::modelfittest {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases]
    variable count 0
    variable commit 0123456789abcdef0123456789abcdef01234567
    variable offsets {typical 0.0 slow -0.2e9 fast 0.2e9}
    variable vtunes {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
}
source [file join $::modelfittest::here .. model fit.tcl]

# Tuning sweep of a corner and code, a tanh S-curve with a slope whose
# terms differ by code and corner, so that a swapped code or corner shows
proc ::modelfittest::sweep {corner code vtune} {
    variable offsets
    expr {7.9e9 + 0.25e9 * (3 - $code) + [dict get $offsets $corner]
        + (2.0e8 + 1.0e7 * $code) * tanh(($vtune - 0.5 - 0.02 * $code) / 0.18) + 3.0e7 * $vtune}
}

proc ::modelfittest::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run folders as signoff sim leaves them: tuning logs from the polynomials
# with their run.params, noise logs, and the block.params case at each
# corner. Options leave parts out.
proc ::modelfittest::tree {args} {
    variable count
    variable cases
    variable commit
    variable vtunes
    set options [dict merge {-noise 1 -block 1 -edit {}} $args]
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-model-[pid]-[incr count]]
    file delete -force $root
    foreach corner {typical slow fast} {
        set log "tuning: a line of chatter that is not a figure\nlo_ghz = 8.1\n"
        foreach code {0 1 2 3} {
            foreach vtune $vtunes {
                set f [sweep $corner $code $vtune]
                append log [format "%s = %.9f\n" [::modelfit::point_name $code $vtune] [expr {$f / 1e9}]]
            }
        }
        set folder [file join $root tuning spec tuning $corner]
        write [file join $folder command.log] $log
        write [file join $folder run.params] "commit $commit\nnetlist extracted\ncodes 0,1,2,3\nvtunes [join $vtunes ,]\n"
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

test modelfit-1.1 {the curves go through every point and rise at every corner and code} -setup {
    set root [modelfittest::tree]
} -body {
    set result [modelfittest::collect $root]
    set worst 0.0
    set least {}
    foreach corner {typical slow fast} {
        foreach code {0 1 2 3} {
            set fit [dict get $result corners $corner fits $code]
            foreach value [dict get $fit values] vtune $modelfittest::vtunes {
                set worst [expr {max($worst, abs($value - [modelfittest::sweep $corner $code $vtune]))}]
            }
            lappend least [expr {[lindex [dict get $fit least] 0] > 0}]
        }
    }
    list [expr {$worst < 1.0}] [lsort -unique $least]
} -cleanup {
    file delete -force $root
} -result {1 1}

test modelfit-1.2 {library sections hold the tuning, noise and block parameters} -setup {
    set root [modelfittest::tree]
    set lib [file join $root gablo_corners.lib]
} -body {
    set result [modelfittest::collect $root]
    ::modelfit::write_lib $result $lib [file join $root tuning] [file join $root check] "tclsh model/fit.tcl"
    set slow [modelfittest::section $lib slow]
    set fit [dict get $result corners slow fits 3]
    list [dict size $slow] [dict get $slow vco_vtune_min] [dict get $slow vco_vtune_max] \
        [dict get $slow vco_c2_f0] [dict get $slow vco_c3_f4] [dict get $slow vco_c1_f10] \
        [expr {[dict get $slow vco_c3_d7] / [lindex [dict get $fit slopes] 7]}] \
        [dict get $slow noise_nf_dsb_db] [dict get $slow gm_s] [dict get $slow a3_per_v2] \
        [dict get [modelfittest::section $lib fast] noise_nf_dsb_db]
} -cleanup {
    file delete -force $root
} -match near -result [list 96 0 0.1 1e-12 1.1 1e-12 [modelfittest::sweep slow 2 0.1] 1 [modelfittest::sweep slow 3 0.5] 1 \
    [modelfittest::sweep slow 1 1.1] 1 1.0 1e-9 5.75 1e-12 0.0712 1e-12 -0.315 1e-12 6.5 1e-12]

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
        [lindex $rows 1] [lindex $rows end-1]
} -cleanup {
    file delete -force $root
} -result {1 corner,code,vtune_v,f_ghz,fit_ghz,left_out_ghz 133 typical,0,0.10,8.457643,8.457643, fast,3,1.00,8.356562,8.356562,8.356817}

# A 10 MHz step at 0.5 V in a sweep that still rises shows as the worst
# left-out error beside it, at 0.4 V, whose curve runs through the step
test modelfit-1.5 {least slope and worst left-out error are reported for each corner and code} -setup {
    set root [modelfittest::tree -edit [list tuning/spec/tuning/slow/command.log \
        [format "f_c2_v0p50_ghz = %.9f" [expr {[modelfittest::sweep slow 2 0.5] / 1e9}]] \
        [format "f_c2_v0p50_ghz = %.9f" [expr {[modelfittest::sweep slow 2 0.5] / 1e9 + 0.01}]]]]
} -body {
    set lines [::modelfit::report [modelfittest::collect $root]]
    list [llength $lines] [lsearch -inline -glob $lines "slow *code 2*"] [lsearch -inline -glob $lines "typical *code 2*"]
} -cleanup {
    file delete -force $root
} -result {12 {slow     code 2  least slope * MHz/V at vtune * V  left-out error  +12.89 MHz at vtune 0.40 V} {typical  code 2  least slope * MHz/V at vtune * V  left-out error   +7.71 MHz at vtune 0.40 V}} -match glob

test modelfit-1.7 {a sweep that falls at one point is refused} -setup {
    set root [modelfittest::tree -edit [list tuning/spec/tuning/fast/command.log \
        [format "f_c1_v1p00_ghz = %.9f" [expr {[modelfittest::sweep fast 1 1.0] / 1e9}]] \
        [format "f_c1_v1p00_ghz = %.9f" [expr {[modelfittest::sweep fast 1 1.1] / 1e9 + 0.001}]]]]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/command.log: code 1: the sweep does not rise, so no rising curve goes through it (monotone: y does not rise from x = 1.0 to 1.1*}

# A tuning log from the extracted core at typical: every code's curve goes
# through its points and rises, though its top end is nearly flat
test modelfit-1.6 {curves of a real tuning sweep} -body {
    set grid [dict create codes {0 1 2 3} vtunes $modelfittest::vtunes]
    set points [::modelfit::tuning_points [file join $modelfittest::cases tuning_typical.txt] $grid]
    set fits [::modelfit::tuning_fit $points]
    set result {}
    dict for {code fit} $fits {
        set xs [lmap point [dict get $points $code] {lindex $point 0}]
        set worst 0.0
        foreach point [dict get $points $code] {
            lassign $point vtune hz
            set worst [expr {max($worst, abs([gablo::fit::hermite $xs [dict get $fit values] [dict get $fit slopes] $vtune] - $hz))}]
        }
        lappend result [expr {$worst < 1e-3}] [expr {[lindex [dict get $fit least] 0] > 1e6}]
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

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

test modelfit-2.7 {a run without its vtune list fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/slow/run.params "vtunes " "tunings "}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*slow/run.params: no vtunes}

# Two commits of this repository between which only documents changed, and
# two between which the layout did
test modelfit-2.17 {tuning runs from two commits of one design fit together} -setup {
    set commit $modelfittest::commit
    set root [modelfittest::tree -edit [list \
        tuning/spec/tuning/typical/run.params $commit 9e858e336c7e8388f682d81480208e39f6f6d513 \
        tuning/spec/tuning/slow/run.params $commit 9e858e336c7e8388f682d81480208e39f6f6d513 \
        tuning/spec/tuning/fast/run.params $commit 76ab422e6654b7398e65561ca90e01634ff6badd]]
} -body {
    lsort [dict keys [dict get [modelfittest::collect $root] corners]]
} -cleanup {
    file delete -force $root
} -result {fast slow typical}

test modelfit-2.18 {tuning runs from two commits of different layouts fail} -setup {
    set commit $modelfittest::commit
    set root [modelfittest::tree -edit [list \
        tuning/spec/tuning/typical/run.params $commit 9e858e336c7e8388f682d81480208e39f6f6d513 \
        tuning/spec/tuning/slow/run.params $commit 9e858e336c7e8388f682d81480208e39f6f6d513 \
        tuning/spec/tuning/fast/run.params $commit bd540f1]]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {the tuning runs differ: 9e858e3* at typical against bd540f1, extracted at fast}

test modelfit-2.8 {tuning runs over different points fail} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/fast/run.params "vtunes 0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1" "vtunes 0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {the tuning runs differ in their points: *1.0 1.1 at typical against *1.1 1.2 at fast}

test modelfit-2.9 {a point that the run does not list fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/command.log "lo_ghz = 8.1" "f_c0_v1p20_ghz = 9.2"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/command.log line 2: f_c0_v1p20_ghz is not a point that the run lists}

test modelfit-2.10 {a point missing from every code fails} -setup {
    set edits {}
    foreach code {0 1 2 3} {
        lappend edits tuning/spec/tuning/slow/command.log "f_c${code}_v0p40_ghz" "f_c${code}_v0p40_mhz"
    }
    set root [modelfittest::tree -edit $edits]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*slow/command.log: no f_c0_v0p40_ghz, f_c1_v0p40_ghz, f_c2_v0p40_ghz, f_c3_v0p40_ghz}

test modelfit-2.11 {too few vtune points fail} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/run.params ",0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1" ""}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/run.params: 3 vtune points are too few *, at least 4 are needed}

test modelfit-2.15 {unevenly spaced vtune points fail} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/run.params ",0.5," ",0.55,"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/run.params: the vtune points 0.1,*,0.55,* are not evenly spaced and rising}

test modelfit-2.16 {an empty tuning log fails} -setup {
    set root [modelfittest::tree]
    modelfittest::write [file join $root tuning spec tuning fast command.log] ""
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/command.log*}

test modelfit-2.17 {a vtune listed twice fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/run.params "vtunes 0.1," "vtunes 0.1,0.10,"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/run.params: a vtune point is listed twice (0.1,0.10,0.2,*}

test modelfit-2.18 {a garbled vtune fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/run.params ",0.5," ",0.5V,"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/run.params: vtune 0.5V is not a number}

test modelfit-2.14 {a run over fewer codes than the bank's fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/fast/run.params "codes 0,1,2,3" "codes 0,1,2"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/run.params: codes 0,1,2 are not the bank's four codes 0,1,2,3}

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
} -result {{{* Missing at typical: the model bench's block parameters (block.params)} {* Missing at slow: the model bench's block parameters (block.params)} {* Missing at fast: the model bench's block parameters (block.params)}} 91}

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
    set root [modelfittest::tree -edit {check/spec/model/fast/block.params "gm_s 0.0712" "vco_c0_f0 8e9"}]
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/block.params: vco_c0_f0 comes from the tuning or noise runs, not from the block runs}

test modelfit-3.7 {a missing noise log is named} -setup {
    set root [modelfittest::tree -noise 0]
} -body {
    dict get [modelfittest::collect $root] missing
} -cleanup {
    file delete -force $root
} -result {typical noise_nf_dsb_db slow noise_nf_dsb_db fast noise_nf_dsb_db}

test modelfit-3.11 {a knot that the model lacks fails} -setup {
    set root [modelfittest::tree]
    set model [file join $root short.va]
    modelfittest::write $model [string map {", vco_c2_d10 = 0" ""} [::modelfit::slurp [file join $modelfittest::cases model_params.va]]]
} -body {
    modelfittest::collect $root $model
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {vco_c2_d10 is not a parameter of *short.va, *}

test modelfit-3.12 {a knot that the sweep has no point for fails} -setup {
    set root [modelfittest::tree -edit {tuning/spec/tuning/typical/run.params ",1.0,1.1" ",1.0" \
        tuning/spec/tuning/slow/run.params ",1.0,1.1" ",1.0" tuning/spec/tuning/fast/run.params ",1.0,1.1" ",1.0"}]
    foreach corner {typical slow fast} {
        set sweep [file join $root tuning spec tuning $corner command.log]
        modelfittest::write $sweep [join [lsearch -all -inline -not -glob [split [::modelfit::slurp $sweep] \n] f_c?_v1p10_ghz*] \n]
    }
} -body {
    modelfittest::collect $root
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*model_params.va has a knot vco_c0_f10 that the tuning run has no point for}

test modelfit-3.8 {parameters declared by the model, comments left out} -body {
    ::modelfit::model_parameters [file join $modelfittest::cases model_params.va]
} -result [list vco_vtune_min vco_vtune_max {*}[concat {*}[lmap code {0 1 2 3} {
    concat [lmap k {0 1 2 3 4 5 6 7 8 9 10} {string cat vco_c${code}_f$k}] [lmap k {0 1 2 3 4 5 6 7 8 9 10} {string cat vco_c${code}_d$k}]
}]] noise_nf_dsb_db gm_s overlap load_ohm buffer_gain a3_per_v2]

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
} -match glob -output {Tuning curves: *
typical  code 0*} -errorOutput {fit: missing at typical: block.params*} -result {1 1 0 0}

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

# The model's agreement

proc ::modelfittest::agreement_tree {args} {
    variable count
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-model-[pid]-[incr count]]
    file delete -force $root
    foreach corner {typical slow fast} error {0.21 0.87 0.43} offset {1.25 -2.5 0.75} {
        write [file join $root check spec model $corner command.log] \
            "gain_error_db = $error\ndesense_error_db = 0.12\nmodel_gain_db = 10.1\nmodel_lo_error_mhz = $offset\nlo_ghz = 8.0\n"
    }
    foreach {path from to} $args {
        set text [::modelfit::slurp [file join $root $path]]
        write [file join $root $path] [string map [list $from $to] $text]
    }
    return $root
}

test modelfit-5.1 {each corner's agreement is printed} -setup {
    set root [modelfittest::agreement_tree]
} -body {
    ::modelfit::main [list -agreement -check [file join $root check]]
} -cleanup {
    file delete -force $root
} -output {typical  model.gain_error_db = 0.21, model.desense_error_db = 0.12, model.model_lo_error_mhz = 1.25
slow     model.gain_error_db = 0.87, model.desense_error_db = 0.12, model.model_lo_error_mhz = -2.5
fast     model.gain_error_db = 0.43, model.desense_error_db = 0.12, model.model_lo_error_mhz = 0.75
}

test modelfit-5.2 {a missing figure fails after the other corners are read} -setup {
    set root [modelfittest::agreement_tree check/spec/model/slow/command.log "model_lo_error_mhz" "lo_error_mhz"]
} -body {
    ::modelfit::agreement [file join $root check]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {typical  model.gain_error_db = 0.21, *
fast     model.gain_error_db = 0.43, *
*slow/command.log: no model_lo_error_mhz}

test modelfit-5.3 {a missing model log fails} -setup {
    set root [modelfittest::agreement_tree]
    file delete [file join $root check spec model fast command.log]
} -body {
    ::modelfit::agreement [file join $root check]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*fast/command.log is missing}

test modelfit-5.4 {a garbled figure fails} -setup {
    set root [modelfittest::agreement_tree check/spec/model/typical/command.log "gain_error_db = 0.21" "gain_error_db = 0.21 dB"]
} -body {
    ::modelfit::agreement [file join $root check]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*typical/command.log line 1: gain_error_db has no plain number*}

test modelfit-5.5 {the agreement writes nothing, so it takes no fit options} -body {
    ::modelfit::main {-agreement -lib model/gablo_corners.lib}
} -returnCodes error -match glob -result {usage: tclsh model/fit.tcl *}


# A tuning sweep that rises in a straight line, through which the curve is
# exact, and a second sweep halfway between its points with one point
# moved, so that the check must find that point alone
proc ::modelfittest::between_tree {args} {
    variable count
    variable commit
    variable vtunes
    set options [dict merge [list -commit $commit -moved 2e6 -midpoints {0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05} -drop {}] $args]
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-between-[pid]-[incr count]]
    file delete -force $root
    foreach corner {typical slow fast} {
        foreach {kind points run_commit} [list tuning $vtunes $commit tuning_between [dict get $options -midpoints] [dict get $options -commit]] {
            set log ""
            foreach code {0 1 2 3} {
                foreach vtune $points {
                    set f [expr {7.5e9 + 0.2e9 * $code + 0.6e9 * $vtune}]
                    if {$kind eq "tuning_between" && $corner eq "slow" && $code == 2 && $vtune == 0.55} {
                        set f [expr {$f + [dict get $options -moved]}]
                    }
                    set name [::modelfit::point_name $code $vtune]
                    if {$kind eq "tuning_between" && $name eq [dict get $options -drop]} {
                        continue
                    }
                    append log [format "%s = %.9f\n" $name [expr {$f / 1e9}]]
                }
            }
            set folder [file join $root [expr {$kind eq "tuning" ? "tuning" : "between"}] spec $kind $corner]
            write [file join $folder command.log] $log
            write [file join $folder run.params] "commit $run_commit\nnetlist extracted\ncodes 0,1,2,3\nvtunes [join $points ,]\n"
        }
    }
    return $root
}

test between-1.1 {a point of the second sweep 2 MHz above a straight curve reads -2 MHz, and no other point moves} -setup {
    set root [modelfittest::between_tree]
} -body {
    lassign [::modelfit::between [file join $root tuning] [file join $root between]] errors failures
    set others 0.0
    dict for {corner codes} $errors {
        dict for {code list} $codes {
            foreach point $list {
                if {!($corner eq "slow" && $code == 2 && [lindex $point 0] == 0.55)} {
                    set others [expr {max($others, abs([lindex $point 1]))}]
                }
            }
        }
    }
    list [expr {$others < 1e3}] [lsearch -inline [::modelfit::between_report $errors] "slow *code 2*"] $failures
} -cleanup {
    file delete -force $root
} -result {1 {slow     code 2  worst error   -2.00 MHz at vtune 0.550 V of 10 points} {}}

test between-1.2 {the same point 2 MHz below reads +2 MHz} -setup {
    set root [modelfittest::between_tree -moved -2e6]
} -body {
    lsearch -inline [::modelfit::between_report [lindex [::modelfit::between [file join $root tuning] [file join $root between]] 0]] "slow *code 2*"
} -cleanup {
    file delete -force $root
} -result {slow     code 2  worst error   +2.00 MHz at vtune 0.550 V of 10 points}

test between-2.1 {a second sweep with a point missing is listed, and the other corners are still checked} -setup {
    set root [modelfittest::between_tree -drop f_c1_v0p45_ghz]
} -body {
    lassign [::modelfit::between [file join $root tuning] [file join $root between]] errors failures
    list [dict keys $errors] [llength [dict get $errors slow 1]] [llength [dict get $errors slow 2]] \
        [llength $failures] [string match *f_c1_v0p45_ghz* $failures]
} -cleanup {
    file delete -force $root
} -result {{typical slow fast} 9 10 3 1}

test between-2.5 {the command fails on an incomplete second sweep} -setup {
    set root [modelfittest::between_tree -drop f_c1_v0p45_ghz]
} -body {
    exec tclsh [file join $::modelfittest::here .. model fit.tcl] -between [file join $root between] -tuning [file join $root tuning]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*the second sweep is incomplete*f_c1_v0p45_ghz*}

test between-2.2 {a second sweep from a modified tree fails} -setup {
    set root [modelfittest::between_tree -commit ${::modelfittest::commit}-modified]
} -body {
    ::modelfit::between [file join $root tuning] [file join $root between]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*not at a clean commit*}

test between-2.3 {a point outside the fitted sweep fails} -setup {
    set root [modelfittest::between_tree -midpoints {0.05 0.15 0.25 0.35}]
} -body {
    ::modelfit::between [file join $root tuning] [file join $root between]
} -cleanup {
    file delete -force $root
} -returnCodes error -match glob -result {*vtune 0.05 is outside the fitted sweep*}

test between-2.4 {an absent second sweep fails} -body {
    ::modelfit::between /nonexistent/tuning /nonexistent/between
} -returnCodes error -match glob -result {*}

cleanupTests
