# Tests of tools/plots.tcl on record files, without gnuplot

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools plots.tcl]

namespace eval ::plotstest {
    variable cases [file join [file dirname [file normalize [info script]]] cases records]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gablo-plots-[pid]]
    file mkdir $scratch
}

# A record in the scratch folder from lines of text
proc ::plotstest::record {name lines} {
    variable scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc ::plotstest::s11 {path} {
    ::plots::read_record $path {corner f_ghz s11_db zin_re_ohm zin_im_ohm} corner
}

set ::plotstest::notes {"# Made by a test" "# Run: commit abc1234, extracted core"}
set ::plotstest::header corner,f_ghz,s11_db,zin_re_ohm,zin_im_ohm

# Reading

test read-1.1 {the case records read with their notes and every row} -body {
    set gain [::plots::read_record [file join $plotstest::cases band_gain.csv] \
        {corner rf_ghz lo_ghz gain_db nf_dsb_db source} {corner source}]
    set tuning [::plots::read_record [file join $plotstest::cases tuning.csv] \
        {corner code vtune_v f_ghz fit_ghz left_out_ghz} corner {} left_out_ghz]
    list [llength [dict get $gain notes]] [llength [dict get $gain rows]] [lindex [dict get $gain rows] 0] \
        [llength [dict get $tuning rows]]
} -result {3 33 {corner typical rf_ghz 7.8 lo_ghz 7.5 gain_db 10.70 nf_dsb_db 5.03 source model} 72}

test read-2.1 {a missing record fails} -body {
    plotstest::s11 [file join $plotstest::scratch absent.csv]
} -returnCodes error -match glob -result {plots: *absent.csv is missing}

test read-2.2 {columns out of order fail} -body {
    plotstest::s11 [plotstest::record order.csv [list {*}$plotstest::notes \
        corner,s11_db,f_ghz,zin_re_ohm,zin_im_ohm typical,-17,7.8,78,-8]]
} -returnCodes error -match glob -result {*columns 'corner,s11_db,f_ghz,zin_re_ohm,zin_im_ohm', expected corner,f_ghz,*}

test read-2.3 {a value that is not a number fails} -body {
    plotstest::s11 [plotstest::record garbled.csv [list {*}$plotstest::notes $plotstest::header \
        typical,7.8,-17,78,-8 typical,8.0,-17x,78,-3]]
} -returnCodes error -match glob -result {*line 5: s11_db is not a number (-17x)}

test read-2.4 {a short row fails} -body {
    plotstest::s11 [plotstest::record short.csv [list {*}$plotstest::notes $plotstest::header typical,7.8,-17,78]]
} -returnCodes error -match glob -result {*line 4: 4 fields, the header has 5}

test read-2.5 {a record without its '#' lines fails} -body {
    plotstest::s11 [plotstest::record bare.csv [list $plotstest::header typical,7.8,-17,78,-8]]
} -returnCodes error -match glob -result {*has no '#' lines before its header}

test read-2.6 {a record without data rows fails} -body {
    plotstest::s11 [plotstest::record empty.csv [list {*}$plotstest::notes $plotstest::header]]
} -returnCodes error -match glob -result {*has no data rows}

test read-2.7 {an empty file fails} -body {
    plotstest::s11 [plotstest::record nothing.csv {}]
} -returnCodes error -match glob -result {*has no header row}

# Netlists and corners

test netlist-1.1 {the netlist comes from the notes or the source column} -body {
    set extracted [plotstest::s11 [plotstest::record kind.csv [list {*}$plotstest::notes $plotstest::header typical,7.8,-17,78,-8]]]
    set gain [::plots::read_record [plotstest::record gain.csv [list "# Made by a test" \
        corner,rf_ghz,lo_ghz,gain_db,nf_dsb_db,source typical,8.3,8.0,11,4.8,model typical,8.3,8.0,11.1,4.8,extracted]] \
        {corner rf_ghz lo_ghz gain_db nf_dsb_db source} {corner source}]
    list [::plots::netlists $extracted] [::plots::netlists $gain]
} -result {extracted {extracted model}}

test netlist-1.2 {a record that names no netlist fails} -body {
    ::plots::netlists [plotstest::s11 [plotstest::record unnamed.csv [list "# Made by a test" $plotstest::header typical,7.8,-17,78,-8]]]
} -returnCodes error -match glob -result {*names no netlist*}

test corners-1.1 {corners in the order typical, slow, fast, then others} -body {
    ::plots::corners [plotstest::s11 [plotstest::record corners.csv [list {*}$plotstest::notes $plotstest::header \
        fast,7.8,-15,78,-8 ss_hot,7.8,-15,78,-8 slow,7.8,-16,78,-8 typical,7.8,-17,78,-8]]]
} -result {typical slow fast ss_hot}

# Scripts

test script-1.1 {each corner's points sorted on frequency, with the limit over the band} -body {
    set data [plotstest::s11 [plotstest::record script.csv [list {*}$plotstest::notes $plotstest::header \
        slow,8.0,-16,78,-3 typical,8.2,-18,78,5 typical,7.8,-17,78,-8 slow,7.8,-15,78,-8]]]
    set script [::plots::plot_s11 $data out.png]
    list [regexp -inline {\$s11_1 << EOD\n[^E]*EOD} $script] [regexp -inline {\$s11_2 << EOD\n[^E]*EOD} $script] \
        [regexp -inline -line {^set arrow from 7.8, -8 to 8.8, -8 .*} $script] \
        [regexp -inline -line {^set title .*} $script]
} -result {{{$s11_1 << EOD
7.8 -17
8.2 -18
EOD}} {{$s11_2 << EOD
7.8 -15
8.0 -16
EOD}} {{set arrow from 7.8, -8 to 8.8, -8 nohead lw 1.5 dt 2 lc rgb "#444444"}} {{set title "Differential S11 with the LO running, extracted core at typical and slow" font ",10"}}}

test script-1.2 {the notes become the footnote, quotes escaped} -body {
    set data [plotstest::s11 [plotstest::record notes.csv [list "# Made by \"a\" test" \
        "# Run: commit abc1234, extracted core" $plotstest::header typical,7.8,-17,78,-8]]]
    regexp -all -inline -line {^set label "(?:Made|Run)[^\n]*} [::plots::plot_s11 $data out.png]
} -result {{set label "Made by \"a\" test" at screen 0.01,0.044 font ",7" tc rgb "#444444"} {set label "Run: commit abc1234, extracted core" at screen 0.01,0.012 font ",7" tc rgb "#444444"}}

test draw-1.1 {a missing record fails the run before any picture is drawn} -body {
    set records [file join $plotstest::scratch draw]
    file mkdir $records
    file copy -force [file join $plotstest::cases band_gain.csv] [file join $plotstest::cases tuning.csv] $records
    set out [file join $plotstest::scratch pictures]
    list [catch {::plots::draw $records $out {}} message] $message [file exists $out]
} -match glob -result {1 {plots: *s11_band.csv is missing
plots: *startup.csv is missing
plots: *large_signal.csv is missing} 0}

test checks-1.1 {extracted gain and noise points join the band record, failed and partial points left out} -body {
    set record [::plots::read_record [file join $plotstest::cases band_gain.csv] \
        {corner rf_ghz lo_ghz gain_db nf_dsb_db source} {corner source}]
    set merged [::plots::with_checks $record [file join $plotstest::cases band_check.csv]]
    list [lmap row [::plots::select $merged source extracted] {dict values $row}] [lindex [dict get $merged notes] end]
} -result {{{typical 7.8 7.5 11.2 4.7 extracted}} {points: run: extracted at commit 0000000, a test}}

test draw-1.2 {an unknown plot fails} -body {
    ::plots::draw $plotstest::cases [file join $plotstest::scratch pictures] plot_gain
} -returnCodes error -match glob -result {plots: no plot plot_gain *}

# Large-signal plot

proc ::plotstest::levels {path} {
    ::plots::read_record $path {source level_dbm gain_db lo_ghz lo_shift_mhz} source
}

test levels-1.1 {gain on the left axis and LO shift on the right, a pair of lines for each source} -body {
    set path [plotstest::record levels.csv [concat $plotstest::notes \
        {source,level_dbm,gain_db,lo_ghz,lo_shift_mhz extracted,-30,10.9,8.001,0.4 extracted,-40,11.0,8.000,0.00 model,-40,10.5,8.001,0}]]
    set script [::plots::plot_large_signal [plotstest::levels $path] out.png]
    list [regexp -all {using 1:3 axes x1y2} $script] [regexp {\$level1 << EOD\n-40 11.0 0.00\n-30 10.9 0.4\nEOD} $script] \
        [regexp {title "extracted gain"} $script] [regexp {title "model LO shift"} $script]
} -result {2 1 1 1}

test levels-1.2 {the rows of failed runs are left out} -body {
    set path [plotstest::record levels_failed.csv [concat $plotstest::notes \
        {source,level_dbm,gain_db,lo_ghz,lo_shift_mhz extracted,-40,11.0,8.000,0.00 extracted,-20,failed,failed,failed}]]
    llength [dict get [::plots::read_record $path {source level_dbm gain_db lo_ghz lo_shift_mhz} source failed] rows]
} -result 1

test levels-1.3 {a level that is not a number fails} -body {
    plotstest::levels [plotstest::record levels_bad.csv [concat $plotstest::notes \
        {source,level_dbm,gain_db,lo_ghz,lo_shift_mhz extracted,high,10.9,8.001,0.4}]]
} -returnCodes error -match glob -result {*level_dbm is not a number (high)}

file delete -force $::plotstest::scratch
cleanupTests
