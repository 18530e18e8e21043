# ngspice sessions for the testbenches

package require Tcl 8.6
package provide gablo::spice 1.0

namespace eval ::gablo::spice {
    namespace export errors real_errors
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\y|^\s*error:|simulation\(s\) aborted|interrupted due to error|[Tt]imestep too small|no such (command|vector)|^Undefined parameter|Unable to open|^Too (few|many) parameters|could not find a valid modelname|doAnalyses:}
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
    set output [exchange $chan $commands]
    set found [errors $output]
    if {[llength $found]} {
        catch {close $chan}
        error "ngspice: [join $found {; }]"
    }
    return $output
}

proc ::gablo::spice::exchange {chan commands} {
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
    }
    return [join $output \n]
}

proc ::gablo::spice::errors {output} {
    variable errors
    set found {}
    foreach line [split $output \n] {
        set line [string trim [regsub {^ngspice \d+ -> } $line {}]]
        if {[regexp $errors $line]} {
            lappend found $line
        }
    }
    return $found
}

proc ::gablo::spice::close_deck {chan} {
    puts $chan quit
    catch {close $chan}
}

# One transient run written afresh to a waveform file and read back. Times
# are in seconds. The run goes 20 ps past the stop. ngspice 45 sometimes gives
# up with 'timestep too small' on the very last step of a run (seen at 30 ns
# and at 30.02 ns, with a step of 2.5e-24 s), so that failure alone is let
# through when it comes after the stop, where every window we measure is
# complete. Any other error, or this one earlier, ends the bench.
proc ::gablo::spice::tran {chan file stop step vectors {start 0}} {
    file delete -force $file
    set end [expr {$stop + 20e-12}]
    set output [exchange $chan "destroy all\ntran $step $end $start $step"]
    set found [real_errors $output $stop]
    if {[llength $found]} {
        catch {close $chan}
        error "ngspice: [join $found {; }]"
    }
    send $chan "wrdata $file [join $vectors { }]"
    return [::gablo::meas::read_waves $file]
}

# One linear AC sweep written afresh to a file and read back, with the real
# and imaginary parts of each named expression (NAME_re, NAME_im) against
# frequency. Destroy all leaves no vector of an earlier run to be read. An
# operating point that ngspice could only reach by its transient fallback is
# refused, because it leaves an oscillator in an odd state.
proc ::gablo::spice::ac {chan file points start stop expressions} {
    file delete -force $file
    set output [send $chan "destroy all\nac lin $points $start $stop"]
    if {[regexp -line {^.*Transient op.*$} $output line]} {
        error "ngspice: the operating point of the AC run fell back to a transient ([string trim $line])"
    }
    set commands [list "set wr_singlescale" "set wr_vecnames"]
    set names {}
    dict for {name expression} $expressions {
        lappend commands "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)"
        lappend names ${name}_re ${name}_im
    }
    lappend commands "wrdata $file [join $names { }]"
    send $chan [join $commands \n]
    return [::gablo::meas::read_waves $file]
}

# The errors of a transient's output, less a last-step failure after the stop
proc ::gablo::spice::real_errors {output stop} {
    set found [errors $output]
    set late 0
    foreach line $found {
        if {[regexp {Timestep too small; time = ([^,\s]+)} $line -> when]
                && [string is double -strict $when] && $when >= $stop} {
            set late 1
        }
    }
    if {!$late} {
        return $found
    }
    lmap line $found {
        expr {[regexp {Timestep too small|simulation\(s\) aborted} $line] ? [continue] : $line}
    }
}

# .noise parts by name, from print all. ngspice 45 prints wrong device totals
# for OSDI devices, so a total that has parts is replaced by them, and the
# parts must add up to the circuit's total.
proc ::gablo::spice::noise_parts {text} {
    set found {}
    set total {}
    foreach line [split $text \n] {
        if {[regexp {^\s*onoise_total\s*=\s*(\S+)\s*$} $line -> number]} {
            set total [expr {$number * $number}]
        } elseif {[regexp {^\s*onoise_total_(.+?)\s*=\s*(\S+)\s*$} $line -> name number]} {
            dict set found $name [expr {$number * $number}]
        }
    }
    if {$total eq {} || [dict size $found] == 0} {
        error "noise_parts: no onoise_total lines"
    }
    set parts {}
    dict for {name power} $found {
        set whole 0
        foreach other [dict keys $found] {
            if {$other ne $name && [string first "${name}_" $other] == 0} {
                set whole 1
                break
            }
        }
        if {!$whole} {
            dict set parts $name $power
        }
    }
    set sum [tcl::mathop::+ {*}[dict values $parts]]
    if {abs($sum - $total) > 0.01 * $total} {
        error "noise_parts: the parts add up to $sum V^2, not to the total $total V^2"
    }
    return $parts
}
