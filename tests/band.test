# Tests of tools/band.tcl without a simulator, and of the benches' options

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools band.tcl]

namespace eval ::bandtest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]

    variable knots {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
}

# Tuning curves as the corner library gives them: at each knot the value
# of f(vtune) and its slope, for each code
proc ::bandtest::curve_params {curves} {
    variable knots
    set params {vco_vtune_min 0.1 vco_vtune_max 1.1}
    dict for {code body} $curves {
        set k 0
        foreach vtune $knots {
            set step 1e-6
            set value [apply [list v $body] $vtune]
            set slope [expr {([apply [list v $body] [expr {$vtune + $step}]] - [apply [list v $body] [expr {$vtune - $step}]]) / (2 * $step)}]
            dict set params vco_c${code}_f$k $value
            dict set params vco_c${code}_d$k $slope
            incr k
        }
    }
    return $params
}

namespace eval ::bandtest {
    # Four bank codes, falling by code, each rising 400 MHz over 1 V
    variable params [curve_params {
        0 {expr {8.6e9 + 4e8 * ($v - 0.6)}}
        1 {expr {8.3e9 + 4e8 * ($v - 0.6)}}
        2 {expr {8.0e9 + 4e8 * ($v - 0.6)}}
        3 {expr {7.7e9 + 4e8 * ($v - 0.6)}}
    }]
}

proc ::bandtest::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# A cosine sampled over exactly the window, the last point left out
proc ::bandtest::tones {pairs window count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$window * $k / double($count)}]
        set value 0.0
        foreach {frequency amplitude phase} $pairs {
            set value [expr {$value + $amplitude * cos(2.0 * acos(-1.0) * $frequency * $t + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

test roots-1.1 {a rising curve meets its target at the vtune it came from} -body {
    set curve [dict get [::gablo::bench::curves $::bandtest::params] 2]
    set target [expr {8.0e9 + 4e8 * (0.737 - 0.6)}]
    set found [::gablo::bench::roots $curve $target 0.1 1.1]
    list [llength $found] [::bandtest::near [lindex $found 0] 0.737 1e-9]
} -result {1 1}

test roots-1.2 {a target beyond the curve's range has no root} -body {
    ::gablo::bench::roots [dict get [::gablo::bench::curves $::bandtest::params] 0] 8.9e9 0.1 1.1
} -result {}

test roots-1.3 {a root at the end of the range is found once} -body {
    ::gablo::bench::roots [dict get [::gablo::bench::curves $::bandtest::params] 0] 8.8e9 0.1 1.1
} -result 1.1

test roots-1.4 {an empty range fails} -body {
    ::gablo::bench::roots [dict get [::gablo::bench::curves $::bandtest::params] 0] 8.0e9 0.5 0.5
} -returnCodes error -match glob -result {*empty range*}

test roots-1.5 {a saturating curve is inverted between its knots} -body {
    set params [::bandtest::curve_params {
        0 {expr {8.3e9 + 3e8 * tanh(($v - 0.5) / 0.15)}}
        1 {expr {7.0e9 + 1e8 * $v}}
        2 {expr {6.8e9 + 1e8 * $v}}
        3 {expr {6.6e9 + 1e8 * $v}}
    }]
    set target [expr {8.3e9 + 3e8 * tanh((0.43 - 0.5) / 0.15)}]
    set found [::gablo::bench::roots [dict get [::gablo::bench::curves $params] 0] $target 0.1 1.1]
    list [llength $found] [::bandtest::near [lindex $found 0] 0.43 1e-2]
} -result {1 1}

test code-1.1 {a target that one code covers gives that code and its vtune} -body {
    set choice [::gablo::bench::choose_code $::bandtest::params 8.76e9]
    list [dict get $choice code] [::bandtest::near [dict get $choice vtune] 1.0 1e-9]
} -result {0 1}

test code-1.2 {in an overlap the code with vtune farther from the ends wins} -body {
    # 8.1 GHz: code 1 at vtune 0.1 V, code 2 at 0.85 V
    set choice [::gablo::bench::choose_code $::bandtest::params 8.1e9]
    list [dict get $choice code] [::bandtest::near [dict get $choice vtune] 0.85 1e-9] \
        [::bandtest::near [dict get $choice margin] 0.25 1e-9]
} -result {2 1 1}

test code-1.3 {the same overlap with the codes' curves exchanged picks the other code} -body {
    set params $::bandtest::params
    foreach k {0 1 2 3 4 5 6 7 8 9 10} {
        foreach kind {f d} {
            set one [dict get $params vco_c1_$kind$k]
            dict set params vco_c1_$kind$k [dict get $params vco_c2_$kind$k]
            dict set params vco_c2_$kind$k $one
        }
    }
    dict get [::gablo::bench::choose_code $params 8.1e9] code
} -result 1

test code-1.5 {a target that no code reaches fails} -body {
    ::gablo::bench::choose_code $::bandtest::params 9.0e9
} -returnCodes error -match glob -result {*no bank code reaches 9.0000 GHz*}

test code-1.6 {a knot missing below the last one fails} -body {
    ::gablo::bench::choose_code [dict remove $::bandtest::params vco_c2_d4] 8.0e9
} -returnCodes error -match glob -result {*no parameter vco_c2_d4*}

test code-1.8 {a code without its curve fails} -body {
    ::gablo::bench::choose_code [dict filter $::bandtest::params script {name value} {
        expr {![string match vco_c3_* $name]}
    }] 8.0e9
} -returnCodes error -match glob -result {*code 3 has no tuning curve*}

test code-1.7 {the knots span the vtune range of the parameters} -body {
    set params [dict merge $::bandtest::params {vco_vtune_min 0.3 vco_vtune_max 0.9}]
    # the same knot values over 0.3 to 0.9 V: 8.76 GHz is code 0's tenth knot, now at 0.84 V
    set choice [::gablo::bench::choose_code $params 8.76e9]
    list [dict get $choice code] [::bandtest::near [dict get $choice vtune] 0.84 1e-9]
} -result {0 1}

test code-1.9 {a range without its vtune limits fails} -body {
    ::gablo::bench::choose_code [dict remove $::bandtest::params vco_vtune_max] 8.0e9
} -returnCodes error -match glob -result {*no parameter vco_vtune_max*}

test va-1.1 {the model's defaults are read from its parameter lines} -body {
    ::band::va_defaults [file join $::bandtest::cases band_model.va]
} -result {vco_c0_f0 8.6e9 vco_c0_f1 8.64e9 vco_c0_d0 4.0e8 vco_vtune_min 0.1 vco_growth 2e9 quad_switch 0.6 buf_vcm -0.5}

test va-1.2 {a parameter line that does not read fails with its line} -body {
    ::band::va_defaults [file join $::bandtest::cases band_garbled.va]
} -returnCodes error -match glob -result {*line 3: cannot read*four*}

test va-1.3 {a missing model fails} -body {
    ::band::va_defaults [file join $::bandtest::cases no_such.va]
} -returnCodes error -match glob -result {*is missing}

test fit-1.1 {two tones of unequal amplitude read back in either order} -body {
    set first [::bandtest::tones {300e6 0.3 0.0 320e6 0.1 1.0} 50e-9 4000]
    set second [::bandtest::tones {300e6 0.1 0.0 320e6 0.3 1.0} 50e-9 4000]
    set a [::gablo::bench::tone_fit $first [expr {50e-9 / 4000}] {300e6 320e6}]
    set b [::gablo::bench::tone_fit $second [expr {50e-9 / 4000}] {300e6 320e6}]
    lmap value [concat $a $b] expected {0.3 0.1 0.1 0.3} {::bandtest::near $value $expected 1e-9}
} -result {1 1 1 1}

test fit-1.2 {a product 80 dB down beside tones off the window's grid reads at its own level} -body {
    # IF 1.7 MHz off the 20 MHz grid, where a plain DFT reads the product tens of dB high
    set samples [::bandtest::tones {301.7e6 1.0 0.3 321.7e6 1.0 1.1 281.7e6 1e-4 2.0 341.7e6 2e-4 0.5} 50e-9 4000]
    set found [::gablo::bench::tone_fit $samples [expr {50e-9 / 4000}] {301.7e6 321.7e6 281.7e6 341.7e6}]
    list [::bandtest::near [lindex $found 2] 1e-4 1e-6] [::bandtest::near [lindex $found 3] 2e-4 1e-6]
} -result {1 1}

test fit-1.3 {a constant offset is fitted apart from the tones} -body {
    set samples [lmap value [::bandtest::tones {300e6 0.25 0.7} 50e-9 2000] {expr {$value + 0.5}}]
    ::bandtest::near [lindex [::gablo::bench::tone_fit $samples [expr {50e-9 / 2000}] {300e6}] 0] 0.25 1e-9
} -result 1

test fit-1.4 {the same frequency twice cannot be fitted} -body {
    set samples [::bandtest::tones {300e6 0.25 0.7} 50e-9 2000]
    ::gablo::bench::tone_fit $samples [expr {50e-9 / 2000}] {300e6 300e6}
} -returnCodes error -match glob -result {*cannot be told apart*}

test fit-1.5 {too few samples fail} -body {
    ::gablo::bench::tone_fit {0.5 0.4} 1e-12 {300e6}
} -returnCodes error -match glob -result {*2 samples for 1 frequencies}

set noise_text {ngspice 12 -> print all
onoise_total = 1.6000955911035338e-06
onoise_total_nmix = 2.9423652000669181e-06
onoise_total_nmix_input = 1.3158657203958796e-06
onoise_total_rload = 0.0000000000000000e+00
onoise_total_rload_thermal = 0.0000000000000000e+00
onoise_total_rsrcn = 6.4374036169716747e-07
onoise_total_rsrcn_thermal = 6.4374036169716747e-07
onoise_total_rsrcp = 6.4374036169716747e-07
onoise_total_rsrcp_thermal = 6.4374036169716747e-07}

test noise-1.1 {the parts replace the totals that have them, the wrong OSDI total too} -body {
    lsort [dict keys [::gablo::spice::noise_parts $noise_text]]
} -result {nmix_input rload_thermal rsrcn_thermal rsrcp_thermal}

test noise-1.2 {parts that miss the circuit's total fail} -body {
    ::gablo::spice::noise_parts [string map {1.3158657203958796e-06 2.3158657203958796e-06} $noise_text]
} -returnCodes error -match glob -result {*add up to*}

test noise-1.3 {text with no noise lines fails} -body {
    ::gablo::spice::noise_parts "Error: no such vector onoise_total"
} -returnCodes error -match glob -result {*no onoise_total*}

test nf-1.1 {added noise equal to the source's at 290 K is 3 dB} -body {
    set nf [::band::noise_figure {rsrcp_thermal 0.5e-12 rsrcn_thermal 0.5e-12 nmix_input 1e-12 rload_thermal 5e-12} 16.85]
    ::bandtest::near $nf [expr {10.0 * log10(2.0)}] 1e-12
} -result 1

test nf-1.2 {the source is scaled from the corner temperature to 290 K} -body {
    # at 70 C the source reads 343.15 / 290 times its 290 K noise
    set nf [::band::noise_figure [list rsrcp_thermal [expr {343.15 / 290.0}] nmix_input 1.0] 70]
    ::bandtest::near $nf [expr {10.0 * log10(2.0)}] 1e-12
} -result 1

test nf-1.3 {the ngspice print of the model gives its NF, not the source's temperature} -body {
    format %.3f [::band::noise_figure [::gablo::spice::noise_parts $noise_text] 27]
} -result 5.000

test nf-1.4 {no noise from the source fails} -body {
    ::band::noise_figure {nmix_input 1e-12} 27
} -returnCodes error -match glob -result {*no noise from the source*}

test log-1.1 {a bench log gives its figures and skips its other lines} -body {
    ::band::read_log [file join $::bandtest::cases band_command.txt]
} -result {gain_db 11.063 lo_offset_mhz 0.329 trim_code 1 lo_ghz 7.9997}

test log-1.2 {a missing log fails} -body {
    ::band::read_log [file join $::bandtest::cases no_such.log]
} -returnCodes error -match glob -result {*is missing}

test message-1.1 {a failed bench's message is the first line of its error} -body {
    ::band::log_message [file join $::bandtest::cases band_failed.txt]
} -result {no convergence after 8 runs: the best point (code 2, x = 0.2716) gives 7495080798.5 against the target 7.5e9 (tolerance 3e6)}

test message-1.2 {a note a bench printed on stderr is taken as its message} -body {
    ::band::log_message [file join $::bandtest::cases band_command.txt]
} -result {conv: start-up not measured: envelope never reaches 90 % of 0.1 V}

test fail-1.1 {signoff's failure lines give the bench, corner and message} -body {
    ::band::signoff_failures {
        {conv_7g8 typical: gain_db=10.2, lo_offset_mhz=1.1}
        {noise_8g8 slow: the command of bench noise_8g8 exited with 1: noise: trim run at code 0: moved; see build/x/command.log}
        {Not a sign-off. Configured netlists; runs in build/x/spec}
    }
} -result {{noise_8g8 slow} {the command of bench noise_8g8 exited with 1: noise: trim run at code 0: moved}}

test csv-1.1 {a record is its '#' lines, the header and the rows} -body {
    ::band::format_csv {{generator: tools/band.tcl} {run: commit 0000000, model}} {corner rf_ghz gain_db} \
        {{typical 7.8 10.5} {slow 7.8 10.4}}
} -result "# generator: tools/band.tcl\n# run: commit 0000000, model\ncorner,rf_ghz,gain_db\ntypical,7.8,10.5\nslow,7.8,10.4\n"

test csv-1.2 {a field with a comma fails} -body {
    ::band::format_csv {} {point value} {{{rf 7.8, 8.8} 1}}
} -returnCodes error -match glob -result {*holds a comma*}

test csv-1.3 {a row that does not fit the header fails} -body {
    ::band::format_csv {} {point value} {{a 1 2}}
} -returnCodes error -match glob -result {*3 fields, the header 2*}

test csv-1.4 {the tuning record reads back by column name} -body {
    set record [::band::read_csv [file join $::bandtest::cases band_tuning.csv] {corner code vtune_v f_ghz}]
    list [llength [dict get $record comments]] [lmap row [dict get $record rows] {dict get $row f_ghz}]
} -result {1 {8.1663 8.8246 6.9738}}

test csv-1.5 {a row cut short fails with its line} -body {
    ::band::read_csv [file join $::bandtest::cases band_tuning_garbled.csv] {corner code vtune_v f_ghz}
} -returnCodes error -match glob -result {*line 4: 3 fields, the header has 5}

test csv-1.6 {a header without a needed column fails} -body {
    ::band::read_csv [file join $::bandtest::cases band_tuning.csv] {corner code vtune_v f_mhz}
} -returnCodes error -match glob -result {*no column f_mhz}

test csv-1.7 {an empty record fails} -body {
    ::band::read_csv [file join $::bandtest::cases empty.txt] {corner}
} -returnCodes error -match glob -result {*no header row}

test rst-1.1 {a simple table pads each column and marks a blank cell} -body {
    ::band::rst_table {Point {Gain (dB)}} {{{rf 7.8 GHz} 10.5} {{rf 8.8 GHz} {}}}
} -result "==========  =========\nPoint       Gain (dB)\n==========  =========\nrf 7.8 GHz  10.5\nrf 8.8 GHz  ..\n==========  ========="

test rst-1.2 {a row that does not fit the header fails} -body {
    ::band::rst_table {a b} {{1 2 3}}
} -returnCodes error -match glob -result {*3 cells, the header 2*}

test check-1.1 {the error is the model less the extracted figure, in both orders} -body {
    list [::band::check_row gain typical {rf 7.8 GHz} 10.75 10.25 dB %.3f] \
        [::band::check_row gain typical {rf 7.8 GHz} 10.25 10.75 dB %.3f]
} -result {{gain typical {rf 7.8 GHz} 10.750 10.250 +0.500 dB} {gain typical {rf 7.8 GHz} 10.250 10.750 -0.500 dB}}

test check-1.3 {the error keeps the precision of its row} -body {
    ::band::check_row tuning typical {code 0 vtune 0.1 V} 8399.521 8166.3 MHz %.2f
} -result {tuning typical {code 0 vtune 0.1 V} 8399.52 8166.30 +233.22 MHz}

test check-1.2 {a failed run keeps its row, with no error figure} -body {
    list [::band::check_row nf slow {rf 8.8 GHz} 5.0 failed dB %.3f] \
        [::band::check_row nf slow {rf 8.8 GHz} failed 4.5 dB %.3f]
} -result {{nf slow {rf 8.8 GHz} 5.000 failed {} dB} {nf slow {rf 8.8 GHz} failed 4.500 {} dB}}

test pivot-1.1 {rows by corner become columns, a missing corner a blank} -body {
    ::band::Pivot {{typical 7.8 10.5} {slow 7.8 10.4} {typical 7.9 10.6}} {1} 0 2 {typical slow fast}
} -result {{7.8 10.5 10.4 {}} {7.9 10.6 {} {}}}

test grid-1.1 {a vtune on the 0.1 V grid is found whatever its spelling} -body {
    list [::band::on_grid 1.0] [::band::on_grid 1] [::band::on_grid 0.30000000001] [::band::on_grid 0.35]
} -result {1 1 1 0}

test extra-1.1 {extracted tuning points are listed by corner and code} -body {
    ::band::extra_points [::band::read_csv [file join $::bandtest::cases band_tuning.csv] {corner code vtune_v f_ghz}]
} -result {typical {0 {0.1 1.1}} slow {3 0.1}}

# The benches' command-line options

test options-1.1 {the defaults stand when no option is given} -body {
    ::gablo::bench::arguments {} {-rf 1 -lo 1 -blocker 2} {-rf 8.3e9 -lo 8.0e9 -blocker {}}
} -result {-rf 8.3e9 -lo 8.0e9 -blocker {}}

test options-1.2 {given options replace their defaults only} -body {
    ::gablo::bench::arguments {-blocker {6.5e9 -27} -rf 7.8e9} {-rf 1 -lo 1 -blocker 2} {-rf 8.3e9 -lo 8.0e9 -blocker {}}
} -result {-rf 7.8e9 -lo 8.0e9 -blocker {6.5e9 -27}}

test options-1.3 {an unknown option fails} -body {
    ::gablo::bench::arguments {-level -30} {-rf 1} {-rf 8.3e9}
} -returnCodes error -match glob -result {unknown option -level*}

test options-1.4 {a blocker needs a frequency and a level} -body {
    ::gablo::bench::arguments {-blocker 6.5e9} {-blocker 2} {-blocker {}}
} -returnCodes error -match glob -result {-blocker takes 2 number(s)*}

test options-1.5 {a value that is not a number fails} -body {
    ::gablo::bench::arguments {-rf 7.8GHz} {-rf 1} {-rf 8.3e9}
} -returnCodes error -match glob -result {-rf: '7.8GHz' is not a finite number}

test options-1.6 {an option without its value fails} -body {
    ::gablo::bench::arguments {-rf} {-rf 1} {-rf 8.3e9}
} -returnCodes error -match glob -result {options must come in pairs*}

test options-2.1 {an option of pairs takes any number of them} -body {
    list [::gablo::bench::arguments {-points {3 0.1}} {-points pairs} {-points {0 0.1 0 1.1}}] \
        [::gablo::bench::arguments {-points {3 0.1 0 1.1 1 0.5}} {-points pairs} {-points {0 0.1}}]
} -result {{-points {3 0.1}} {-points {3 0.1 0 1.1 1 0.5}}}

test options-2.2 {an odd count or none fails where pairs are taken} -body {
    list [catch {::gablo::bench::arguments {-points {3 0.1 0}} {-points pairs} {-points {0 0.1}}} odd] $odd \
        [catch {::gablo::bench::arguments {-points {}} {-points pairs} {-points {0 0.1}}} none] $none
} -result {1 {-points takes pairs of numbers, not '3 0.1 0'} 1 {-points takes pairs of numbers, not ''}}

test options-2.3 {a pair that is not two numbers fails} -body {
    ::gablo::bench::arguments {-points {3 low}} {-points pairs} {-points {0 0.1}}
} -returnCodes error -result {-points: 'low' is not a finite number}

cleanupTests
