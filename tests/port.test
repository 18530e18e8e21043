# Tests of the rows record (tools/rows.tcl) and the port report's readers (tools/port.tcl)

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::porttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable kit {rsh_rppd 260.0 rsh_rhigh 1360.0 cap_carea 1.5e-15}
}
source [file join $::porttest::root tools port.tcl]

proc ::porttest::config {} {
    variable root
    ::rows::configuration [file join $root tests cases rows_config.toml] $root
}

proc ::porttest::pending {} {
    variable cases
    ::rows::pending [file join $cases rows_pending] cases
}

proc ::porttest::build {name} {
    variable cases
    ::rows::build [config] [::rows::read_values [file join $cases $name]] [pending]
}

proc ::porttest::entry {row where value unit {netlist configured}} {
    dict create row $row where $where value $value unit $unit netlist $netlist
}

# The good case's entries, with changes
proc ::porttest::entries {args} {
    set list [list \
        [entry gain typical 11.063 dB] [entry gain slow 10.472 dB] [entry power typical 12.929 mW] \
        [entry leak {typical sample 1} -74.44 dBm] [entry leak {typical sample 2} -68.41 dBm]]
    return [concat $list $args]
}

proc ::porttest::run {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] [file join $root tools rows.tcl] {*}$args 2>@1} output]
    cd $here
    list $status [regsub {\nchild process exited abnormally$} $output {}]
}

test toml-1.1 {tables, arrays, inline tables, and a '#' inside a string} -body {
    set toml [::rows::read_toml [file join $porttest::cases rows_limits.toml]]
    set tables [dict get $toml tables]
    list [dict get $toml top] [llength $tables] [dict get [lindex $tables 0] keys params] \
        [dict get [lindex $tables 2] keys about] [dict get [lindex $tables 3] keys corners]
} -result {{kind models kit ihp-sg13g2} 6 {vlogic 1.2} {Gain, # not a comment} typical}

test toml-1.2 {a line that is no key, value or header fails with its number} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"gain\"\nmin 8\n" garbled.toml]
} -body {
    ::rows::read_toml $path
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {*garbled.toml line 3: not a key, value or table header}

test toml-1.3 {an array that runs past its line fails} -setup {
    set path [makeFile "corners = \[\"typical\",\n\"slow\"\]\n" open.toml]
} -body {
    ::rows::read_toml $path
} -cleanup {
    removeFile open.toml
} -returnCodes error -match glob -result {*open.toml line 1: array not closed on its line}

test rows-1.1 {every row at its corners in the limits' order, a not-built row marked} -body {
    porttest::build rows_good.csv
} -result {{gain typical 11.063 dB extracted} {gain slow 10.472 dB extracted} {power typical 12.929 mW schematic} {leak {typical sample 1} -74.44 dBm extracted} {leak {typical sample 2} -68.41 dBm extracted} {model_gain typical {not built} dB none} {model_gain slow {not built} dB none}}

test rows-1.2 {the rows of a configuration: corners, samples at typical, benches} -body {
    set config [porttest::config]
    list [dict get $config name] [dict get $config limits] [dict get $config corners] \
        [dict get $config rows power corners] [dict get $config rows leak corners] \
        [dict get $config rows leak samples] [dict keys [dict get $config benches]]
} -result {cases tests/cases/rows_limits.toml {typical slow} typical typical 2 {conv leak}}

test rows-1.3 {the project's own configuration reads, with the model bench configured} -body {
    set config [::rows::configuration [file join $porttest::root signoff gablo.toml] $porttest::root]
    list [dict size [dict get $config rows]] [dict get $config rows lo_leakage samples] \
        [dict get $config rows lo_leakage corners] [dict get $config rows startup corners] \
        [dict exists $config benches model] [dict get $config drawn gablo_core] [dict exists $config rows model_desense] \
        [dict get $config rows startup_margin unit]
} -result {19 10 typical {typical slow fast} 1 1 1 ratio}

test rows-1.7 {the table beside the record has a line a row and a column a corner} -setup {
    set out [file join [temporaryDirectory] rows-[pid].csv]
} -body {
    porttest::run -config tests/cases/rows_config.toml -pending tests/cases/rows_pending \
        -values tests/cases/rows_good.csv -run "cases, extracted core" -out $out
    set handle [open [file rootname $out].rst]
    set text [read $handle]
    close $handle
    list [string match "Figures from cases, extracted core, written by ``tclsh tools/rows.tcl *``.*" $text] \
        [regexp -all -line {^   \* - } $text] [regexp -all -line {^     - } $text]
} -cleanup {
    file delete $out [file rootname $out].rst
} -result {1 5 15}

test rows-1.4 {the script writes '#' lines, the header and the rows} -setup {
    set out [file join [temporaryDirectory] rows-[pid].csv]
} -body {
    lassign [porttest::run -config tests/cases/rows_config.toml -pending tests/cases/rows_pending \
        -values tests/cases/rows_good.csv -run "cases, extracted core" -out $out] status output
    set record [::rows::read_record $out]
    set handle [open $out]
    set lines [split [read $handle] \n]
    close $handle
    list $status $output [lrange [dict get $record comments] 1 end] [lindex $lines 5] [lindex $lines 6] \
        [llength [dict get $record lines]]
} -cleanup {
    file delete $out [file rootname $out].rst
} -match glob -result [list 0 "rows: 7 lines in *, 2 not built" \
    {{generator: tools/rows.tcl} {command: tclsh tools/rows.tcl -config tests/cases/rows_config.toml -pending tests/cases/rows_pending -values tests/cases/rows_good.csv -run "cases, extracted core" -out *} {values: tests/cases/rows_good.csv} {run: cases, extracted core}} \
    row,corner,value,unit,source gain,typical,11.063,dB,extracted 7]

test rows-2.1 {a row missing at one corner fails} -body {
    porttest::build rows_missing.csv
} -returnCodes error -result {row gain has no figure at slow}

test rows-2.2 {a garbled line fails with its number} -body {
    porttest::build rows_garbled.csv
} -returnCodes error -match glob -result {*rows_garbled.csv line 3: not a row of five fields: 'gain,typical,11.063,dB'}

test rows-2.3 {the script stops on a missing row and writes no record} -setup {
    set out [file join [temporaryDirectory] rows-[pid].csv]
    file delete $out
} -body {
    lassign [porttest::run -config tests/cases/rows_config.toml -pending tests/cases/rows_pending \
        -values tests/cases/rows_missing.csv -run "cases" -out $out] status output
    list $status $output [file exists $out] [file exists $out.partial]
} -result {1 {rows: row gain has no figure at slow} 0 0}

test rows-2.4 {a row with no figure and no bench fails unless it is pending} -body {
    ::rows::build [porttest::config] [porttest::entries] {}
} -returnCodes error -result {row model_gain has no figure and no bench, and is not on the pending list}

test rows-2.5 {a configured bench with no figure is never written as not built} -body {
    ::rows::build [porttest::config] [lrange [porttest::entries] 0 2] [porttest::pending]
} -returnCodes error -result {row leak has no figure, though its bench leak is configured}

test rows-2.6 {a mismatch row missing one sample fails} -body {
    ::rows::build [porttest::config] [lrange [porttest::entries] 0 3] [porttest::pending]
} -returnCodes error -result {row leak has no figure at typical sample 2}

test rows-2.7 {a row that the limits do not hold fails} -body {
    ::rows::build [porttest::config] [porttest::entries [porttest::entry gian slow 1.0 dB]] [porttest::pending]
} -returnCodes error -result {gian is not a row of tests/cases/rows_limits.toml}

test rows-2.8 {a figure in another unit than its row fails} -body {
    ::rows::build [porttest::config] [lreplace [porttest::entries] 1 1 [porttest::entry gain slow 10.472 dBm]] [porttest::pending]
} -returnCodes error -result {gain at slow is in dBm, the row is in dB}

test rows-2.9 {a figure at a corner where the limits do not run the row fails} -body {
    ::rows::build [porttest::config] [porttest::entries [porttest::entry power slow 12.7 mW]] [porttest::pending]
} -returnCodes error -result {row power has a figure at slow, where the limits do not run it}

test rows-2.10 {not-a-number values, a wrong header, a doubled row and an absent file fail} -setup {
    set header "row,where,value,unit,netlist"
    set nan [makeFile "$header\ngain,typical,nan,dB,configured\n" nan.csv]
    set word [makeFile "$header\ngain,typical,11 dB,dB,configured\n" word.csv]
    set swapped [makeFile "row,value,where,unit,netlist\ngain,11.0,typical,dB,configured\n" swapped.csv]
    set twice [makeFile "$header\ngain,typical,11.0,dB,configured\ngain,typical,11.1,dB,configured\n" twice.csv]
    set netlist [makeFile "$header\ngain,typical,11.0,dB,model\n" netlist.csv]
} -body {
    lmap path [list $nan $word $swapped $twice $netlist [file join $porttest::cases absent.csv]] {
        catch {::rows::read_values $path} message
        regsub {^.*/} $message {}
    }
} -cleanup {
    foreach file {nan.csv word.csv swapped.csv twice.csv netlist.csv} {
        removeFile $file
    }
} -result {{nan.csv line 2: 'nan' is not a number} {word.csv line 2: '11 dB' is not a number} {swapped.csv line 1: expected the header row,where,value,unit,netlist} {twice.csv line 3: gain at typical given twice} {netlist.csv line 2: 'model' is not a netlist that signoff names} {absent.csv is missing}}

test rows-2.11 {the script needs its values and a run description} -body {
    lindex [porttest::run -values tests/cases/rows_good.csv] 0
} -result 1

test record-1.1 {a record with a garbled row or no header fails to read back} -setup {
    set garbled [makeFile "# run: x\nrow,corner,value,unit,source\ngain,typical,eleven,dB,extracted\n" garbled.csv]
    set headless [makeFile "# run: x\ngain,typical,11.0,dB,extracted\n" headless.csv]
} -body {
    lmap path [list $garbled $headless] {
        catch {::rows::read_record $path} message
        regsub {^.*/} $message {}
    }
} -cleanup {
    removeFile garbled.csv
    removeFile headless.csv
} -result {{garbled.csv line 3: 'eleven' is not a number} {headless.csv line 2: expected the header row,corner,value,unit,source}}

test port-1.1 {a device's model and sizes from an xschem netlist} -body {
    set device [::port::device [file join $porttest::cases port_quad.spice] XM3]
    list [dict get $device model] {*}[lmap key {w l ng m} {format %.4g [dict get $device sizes $key]}]
} -result {sg13_lv_nmos 2e-05 1.3e-07 4 1}

test port-1.2 {sizes as the report writes them, passives from the kit's sheet figures} -body {
    lmap name {XM3 XQ1 XCqp XRqp XRk} {
        ::port::size [::port::device [file join $porttest::cases port_quad.spice] $name] $porttest::kit
    }
} -result {{sg13_lv_nmos 20/0.13 um in 4 fingers} {npn13G2 Nx=10} {cap_cmim 12 x 12 um (0.22 pF)} {rppd 0.5 x 19.2 um (10 kohm)} {rhigh 0.5 x 170 um (462 kohm)}}

test port-1.3 {a device or a netlist that is not there fails} -body {
    list [catch {::port::device [file join $porttest::cases port_quad.spice] XM9} one] $one \
        [catch {::port::device [file join $porttest::cases absent.spice] XM3} two] [regsub {^.*/} $two {}]
} -result {1 {no device xm9 in /*/port_quad.spice} 1 {absent.spice (make netlist writes it)}} -match glob

test port-1.4 {the coupled tank as one differential inductor, Q at 8 GHz} -body {
    set coils [::port::inductors [file join $porttest::cases port_top.spice] 8e9]
    lmap name {tank lg ls} {
        list [format %.3g [expr {[dict get $coils $name henries] * 1e9}]] [format %.2f [dict get $coils $name q]]
    }
} -result {{1.6 20.11} {1 10.05} {0.2 10.05}}

test port-1.5 {the worst corner by the row's sense, with values in both orders} -body {
    set limits {gain {text {at least 8} sense min} leak {text {at most -50} sense max}}
    set lines {}
    foreach {row corner value} {gain typical 11.0 gain slow 10.4 gain fast 10.9 leak {typical sample 1} -70.5 leak {typical sample 2} -68.4} {
        lappend lines [dict create row $row corner $corner value $value unit dB source extracted]
    }
    set forward [::port::figures [dict create lines $lines] $limits]
    set backward [::port::figures [dict create lines [lreverse $lines]] $limits]
    lmap figures [list $forward $backward] {
        list [dict get $figures gain worst] [dict get $figures gain typical] [dict get $figures leak worst]
    }
} -result {{{10.4 slow} {11.0 typical} {-68.4 typical}} {{10.4 slow} {11.0 typical} {-68.4 typical}}}

proc ::porttest::record {lines} {
    dict create comments {} lines [lmap line $lines {
        lassign $line row corner value
        dict create row $row corner $corner value $value unit dB source extracted
    }]
}

test port-1.6 {a record that misses a row's corner or sample, or mixes built and not built, fails} -body {
    set whole {{gain typical 11.0} {gain slow 10.4} {power typical 12.9} {leak {typical sample 1} -70.5}
        {leak {typical sample 2} -68.4} {model_gain typical {not built}} {model_gain slow {not built}}}
    set config [porttest::config]
    lmap lines [list $whole [lreplace $whole 1 1] [lreplace $whole 4 4] [lreplace $whole 6 6 {model_gain slow 0.4}] \
            [concat $whole {{gian slow 1.0}}]] {
        catch {::port::check [porttest::record $lines] $config rows.csv} message
        set message
    }
} -result {{} {rows.csv holds gain at typical, where the limits ask for typical, slow} {rows.csv holds leak at typical sample 1, where the limits ask for typical sample 1, typical sample 2} {rows.csv holds model_gain as built at some corners and not built at others} {rows.csv holds gian, which is not a row of tests/cases/rows_limits.toml}}

test port-2.1 {the report fails loudly on a project with its inputs missing} -setup {
    set empty [file join [temporaryDirectory] port-empty-[pid]]
    file mkdir $empty
} -body {
    catch {::port::report $empty} message
    regsub {^.*/} $message {}
} -cleanup {
    file delete -force $empty
} -result {gablo.toml is missing}

cleanupTests
