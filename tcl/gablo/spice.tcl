# ngspice sessions for the testbenches

package require Tcl 8.6
package provide gablo::spice 1.0

namespace eval ::gablo::spice {
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such (command|vector)|^Undefined parameter|Unable to open|^Too (few|many) parameters|could not find a valid modelname|doAnalyses:}
    variable marker 0
}

# Open ngspice in pipe mode on a deck, wait until it has read it
proc ::gablo::spice::open_deck {deck} {
    set chan [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $chan -buffering line -translation lf
    send $chan ""
    return $chan
}

# Send commands and collect what ngspice prints until our marker comes back.
# Any error line from ngspice ends the bench, because its results are worthless.
proc ::gablo::spice::send {chan commands} {
    variable errors
    variable marker
    set tag "@@done[incr marker]"
    foreach command [split $commands \n] {
        if {[string trim $command] ne ""} {
            puts $chan $command
        }
    }
    puts $chan "echo $tag"
    set output {}
    while {1} {
        if {[gets $chan line] < 0} {
            catch {close $chan}
            error "ngspice stopped before it answered: [join [lrange $output end-5 end] \n]"
        }
        # the prompt echoes the command itself, so match the bare marker only
        if {[string trim $line] eq $tag} {
            break
        }
        lappend output $line
        if {[regexp $errors [regsub {^ngspice \d+ -> } $line {}]]} {
            catch {close $chan}
            error "ngspice: [string trim $line]"
        }
    }
    return [join $output \n]
}

proc ::gablo::spice::close_deck {chan} {
    puts $chan quit
    catch {close $chan}
}

# One transient run written afresh to a waveform file and read back. Times
# are in seconds. The run goes 20 ps past the stop, because ngspice 45 stopped
# with 'timestep too small' exactly at a 30 ns end point.
proc ::gablo::spice::tran {chan file stop step vectors {start 0}} {
    file delete -force $file
    set end [expr {$stop + 20e-12}]
    send $chan [join [list \
        "destroy all" \
        "tran $step $end $start $step" \
        "wrdata $file [join $vectors { }]"] \n]
    return [::gablo::meas::read_waves $file]
}
