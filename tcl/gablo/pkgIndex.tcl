package ifneeded gablo::meas 1.0 [list source [file join $dir meas.tcl]]
package ifneeded gablo::trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded gablo::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded gablo::bench 1.0 [list source [file join $dir bench.tcl]]
