#!/usr/bin/env tclsh
# The model bench's figures at each corner as a record and a datasheet table
#
#   tclsh tools/model_check.tcl RUNS RUN_DESCRIPTION ?OUT_FOLDER?
#
# RUNS is a signoff --out folder holding spec/model/CORNER/command.log.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::logs

namespace eval ::modelcheck {
    variable corners {typical slow fast}
    # figure, format, words for the table
    variable figures {
        transistors_gain_db %.2f {Conversion gain, transistors (dB)}
        model_gain_db %.2f {Conversion gain, model (dB)}
        gain_error_db %.2f {Difference (dB, at most 1)}
        model_lo_error_mhz %.1f {Model LO less the transistors' at the trimmed point (MHz)}
        transistors_desense_db %.2f {Desensitisation by -27 dBm at 6.5 GHz, transistors (dB)}
        model_desense_db %.2f {Desensitisation by -27 dBm at 6.5 GHz, model (dB)}
        desense_error_db %.2f {Difference (dB, at most 1)}
        gm_eff_ms %.1f {Transconductor, current into the quad (mS)}
        gm_7g8_ms %.1f {Transconductor at 7.8 GHz (mS)}
        gm_8g8_ms %.1f {Transconductor at 8.8 GHz (mS)}
        if_pole_ghz %.2f {IF nodes' pole (GHz)}
        quad_switch %.3f {Quad switching factor}
        quad_sinc_switch %.3f {Published switching factor from the overlap time}
        load_r_ohm %.1f {Split-pair load, weighted by the steering (ohm)}
        load_trapezoid_ohm %.1f {Split-pair load, published trapezoid (ohm)}
        load_mean_ohm %.1f {Split-pair load, mean over the cycle (ohm)}
        buf_gain_loaded %.3f {Buffer gain into the IF load}
        gm_iip3_dbm %.1f {IIP3 at the quad's input current (dBm)}
        quad_iip3_dbm %.1f {IIP3 at the quad's output current (dBm)}
        load_iip3_dbm %.1f {IIP3 at the IF nodes (dBm)}
        out_iip3_dbm %.1f {IIP3 at the output (dBm)}
    }
}

proc ::modelcheck::names {} {
    variable figures
    lmap {name format words} $figures {set name}
}

proc ::modelcheck::collect {runs} {
    variable corners
    set names [names]
    set table {}
    foreach corner $corners {
        dict set table $corner [::gablo::logs::figures [file join $runs spec model $corner command.log] $names]
    }
    return $table
}

proc ::modelcheck::write {table run command out} {
    variable corners
    variable figures
    file mkdir $out
    set csv [list "# The model bench's figures at each corner" "# generator: tools/model_check.tcl" \
        "# command: $command" "# run: $run" "corner,[join [names] ,]"]
    foreach corner $corners {
        lappend csv [join [concat $corner [lmap name [names] {dict get $table $corner $name}]] ,]
    }
    set handle [open [file join $out model_check.csv] w]
    puts $handle [join $csv \n]
    close $handle

    set rst [list "The model bench at each corner ($run, written by ``$command``)." "" \
        ".. list-table::" "   :header-rows: 1" "" "   * - Figure"]
    foreach corner $corners {
        lappend rst "     - [string totitle $corner]"
    }
    foreach {name format words} $figures {
        lappend rst "   * - $words"
        foreach corner $corners {
            lappend rst "     - [format $format [dict get $table $corner $name]]"
        }
    }
    set handle [open [file join $out model_check.rst] w]
    puts $handle [join $rst \n]
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 2 || [llength $::argv] > 3} {
        puts stderr "usage: tclsh tools/model_check.tcl RUNS RUN_DESCRIPTION ?OUT_FOLDER?"
        exit 2
    }
    lassign $::argv runs run out
    if {$out eq ""} {
        set out doc/records
    }
    if {[catch {
        set table [::modelcheck::collect $runs]
        ::modelcheck::write $table $run "tclsh tools/model_check.tcl $runs \"$run\" $out" $out
    } message]} {
        puts stderr "model_check: $message"
        exit 1
    }
    foreach corner $::modelcheck::corners {
        puts [format "%s: model.gain_error_db = %.3f, model.desense_error_db = %.3f" $corner \
            [dict get $table $corner gain_error_db] [dict get $table $corner desense_error_db]]
    }
}
