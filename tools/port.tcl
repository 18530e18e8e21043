#!/usr/bin/env tclsh
# port: what Gablo changed from the published VCO-loaded mixer, and why

package require Tcl 8.6

namespace eval ::port {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable paper {Ho and Saavedra, "A Low-Noise Self-Oscillating Mixer Using a Balanced VCO Load", IEEE Transactions on Circuits and Systems I, vol. 58, no. 8, 2011}
    variable width 78
    variable netlists {}

    # Published figures, measured on the chip (Section IV and Table I), by
    # our row and then those we have no row for
    variable published {
        conversion_gain {11.6 {}}
        noise_figure    {4.39 least}
        lo_low_end      {8.1 {Vtune 0.5 V}}
        lo_high_end     {9.7 {Vtune 2 V}}
        s11_7g8         {{} {plot only}}
        s11_8g3         {{} {plot only}}
        s11_8g8         {{} {plot only}}
        lo_leakage      {-59.1 {}}
        power           {12 core}
        iip3            {-8.3 {}}
    }
    variable published_only {
        {{Input P1dB (dBm)} -13.6 {}}
        {{OIP3 (dBm)} 3.3 {}}
        {{LO pulling, -27 dBm at 8 GHz (MHz)} 1 {Section III}}
        {{Area (mm2)} 0.47 {no pads}}
    }

    # Our rows as the figure table names them, in its order
    variable labels {
        conversion_gain {Conversion gain (dB)}
        noise_figure    {DSB noise figure (dB)}
        lo_low_end      {Lowest LO (GHz)}
        lo_high_end     {Highest LO (GHz)}
        lo_coverage     {Band not covered (MHz)}
        lo_trim         {LO distance from 8.0 GHz (MHz)}
        startup         {Start-up (ns)}
        npn_vce_min     {Least npn Vce (V)}
        npn_vce_max     {Greatest npn Vce (V)}
        s11_7g8         {S11 at 7.8 GHz (dB)}
        s11_8g3         {S11 at 8.3 GHz (dB)}
        s11_8g8         {S11 at 8.8 GHz (dB)}
        lo_leakage      {LO power at the RF port (dBm)}
        power           {Power (mW)}
        iip3            {IIP3 (dBm)}
        model_gain      {Model gain error (dB)}
        model_desense   {Model desensitisation error (dB)}
    }
}

source [file join $::port::here rows.tcl]
lappend auto_path [file join $::port::root tcl]
package require gablo::netlist
package require gablo::fingers

# One device of a netlist, with its model and sizes as numbers
proc ::port::device {path name} {
    variable netlists
    if {![dict exists $netlists $path]} {
        if {![file isfile $path]} {
            error "no netlist $path (make netlist writes it)"
        }
        dict set netlists $path [gablo::netlist::parse_file $path]
    }
    set name [string tolower $name]
    dict for {subckt definition} [dict get $netlists $path] {
        foreach element [dict get $definition elements] {
            if {[dict get $element name] ne $name} {
                continue
            }
            set sizes {}
            dict for {key text} [dict get $element params] {
                dict set sizes $key [gablo::fingers::value $text]
            }
            return [dict create model [dict get $element model] sizes $sizes]
        }
    }
    error "no device $name in $path"
}

# The kit's typical sheet resistance and MIM capacitance per area
proc ::port::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set kit {}
    foreach {file section names} {
        cornerRES.lib res_typ {rsh_rppd rsh_rhigh}
        cornerCAP.lib cap_typ {cap_carea}
    } {
        set text [::rows::slurp [file join $models $file]]
        if {![regexp -nocase "\\.lib\\s+$section\\s*\n(.*?)\\.endl" $text -> body]} {
            error "$file has no section $section"
        }
        foreach name $names {
            if {![regexp -nocase "\\.param\\s+$name\\s*=\\s*(\\S+)" $body -> number]} {
                error "$file section $section has no $name"
            }
            dict set kit $name [gablo::fingers::value $number]
        }
    }
    return $kit
}

# A device as the tables name it: kit device, drawn size, and for a passive
# its nominal value from the kit's typical sheet figures
proc ::port::size {device kit} {
    set model [dict get $device model]
    set sizes [dict get $device sizes]
    foreach key {w l ng nx} {
        set $key [expr {[dict exists $sizes $key] ? [dict get $sizes $key] : {}}]
    }
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            set text "$model [Micron $w]/[Micron $l] um"
            if {$ng ne {} && $ng > 1} {
                append text " in [format %g $ng] fingers"
            }
            return $text
        }
        npn13g2 {
            return "npn13G2 Nx=[format %g [expr {$nx eq {} ? 1 : $nx}]]"
        }
        cap_cmim {
            set farads [expr {[dict get $kit cap_carea] * ($w * 1e6) * ($l * 1e6)}]
            return "cap_cmim [Micron $w] x [Micron $l] um ([Engineering $farads F])"
        }
        rppd - rhigh {
            set ohms [expr {[dict get $kit rsh_$model] * $l / $w}]
            return "$model [Micron $w] x [Micron $l] um ([Engineering $ohms ohm])"
        }
    }
    error "no size format for the model $model"
}

proc ::port::Micron {metres} {
    format %g [expr {round($metres * 1e8) / 100.0}]
}

# A nominal value in the unit the team writes it in: 0.22 pF, 10 kohm, 1.1 nH
proc ::port::Engineering {number unit} {
    switch -- $unit {
        F {
            return "[Significant [expr {$number * 1e12}] 2] pF"
        }
        H {
            return "[Significant [expr {$number * 1e9}] 3] nH"
        }
    }
    foreach {scale prefix} {1e6 M 1e3 k 1 {}} {
        if {abs($number) >= $scale} {
            break
        }
    }
    return "[Significant [expr {$number / $scale}] 2] $prefix$unit"
}

proc ::port::Significant {number digits} {
    if {$number == 0} {
        return 0
    }
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($number)))))}]
    set text [format %.${decimals}f $number]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# The lumped inductors of the top cell: inductance and Q at a frequency,
# with a coupled pair read as one differential inductor
proc ::port::inductors {path frequency} {
    set text [::rows::slurp $path]
    set inside 0
    set inductors {}
    set resistors {}
    set couplings {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {[regexp {^\.subckt\s+gablo\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            break
        }
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [string index $line 0] {
            l {
                dict set inductors [lindex $tokens 0] [list [lrange $tokens 1 2] [gablo::fingers::value [lindex $tokens 3]]]
            }
            r {
                dict set resistors [lindex $tokens 0] [list [lrange $tokens 1 2] [gablo::fingers::value [lindex $tokens 3]]]
            }
            k {
                lappend couplings [lrange $tokens 1 2] [gablo::fingers::value [lindex $tokens 3]]
            }
        }
    }
    if {!$inside} {
        error "$path has no subcircuit gablo"
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set result {}
    foreach {name pin} {tank tp lg rfp ls ep} {
        set found [Inductor $inductors $resistors $pin]
        if {$found eq {}} {
            error "$path: no inductor at $pin"
        }
        lassign $found inductor henries ohms
        set coupling 0.0
        foreach {pair k} $couplings {
            if {$inductor in $pair} {
                set coupling $k
            }
        }
        # a coupled half carries the differential current with its partner,
        # so each half looks like L (1 + k), and the pair like twice that
        set effective [expr {$henries * (1 + $coupling)}]
        set total [expr {$coupling > 0 ? 2 * $effective : $henries}]
        dict set result $name [dict create henries $total q [expr {$omega * $effective / $ohms}] coupling $coupling]
    }
    return $result
}

# The inductor on a pin and the series resistance at its other end
proc ::port::Inductor {inductors resistors pin} {
    dict for {name entry} $inductors {
        lassign $entry nodes henries
        set index [lsearch -exact $nodes $pin]
        if {$index < 0} {
            continue
        }
        set inner [lindex $nodes [expr {1 - $index}]]
        dict for {resistor item} $resistors {
            lassign $item ends ohms
            if {$inner in $ends} {
                return [list $name $henries $ohms]
            }
        }
        error "inductor $name has no series resistor at $inner"
    }
    return {}
}

# Corners of the limits file: the rail, the temperature and each corner
proc ::port::corners {config} {
    set toml [::rows::read_toml [dict get $config limits_path]]
    set list {}
    foreach corner [::rows::Tables $toml corner] {
        set passives [expr {[dict exists $corner res] ? ", [dict get $corner res] passives and npn" : ""}]
        lappend list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives
    }
    return $list
}

# Limits of the rows, as "at least 8" or "at most -8"
proc ::port::limits {config} {
    set limits {}
    dict for {row spec} [dict get $config rows] {
        set text {}
        if {[dict get $spec min] ne ""} {
            lappend text "at least [dict get $spec min]"
        }
        if {[dict get $spec max] ne ""} {
            lappend text "at most [dict get $spec max]"
        }
        if {[dict get $spec stretch]} {
            lappend text "(stretch)"
        }
        dict set limits $row [dict create text [join $text] \
            sense [expr {[dict get $spec min] ne "" ? "min" : "max"}]]
    }
    return $limits
}

# The record must hold every row of the limits where the row is measured,
# or the row at each of its corners as not built, and nothing else
proc ::port::check {record config path} {
    set held {}
    foreach line [dict get $record lines] {
        dict lappend held [dict get $line row] $line
    }
    dict for {row lines} $held {
        if {![dict exists $config rows $row]} {
            error "$path holds $row, which is not a row of [dict get $config limits]"
        }
    }
    dict for {row spec} [dict get $config rows] {
        if {![dict exists $held $row]} {
            error "$path has no row $row"
        }
        set lines [dict get $held $row]
        set corners [lmap line $lines {dict get $line corner}]
        set absent [llength [lsearch -all [lmap line $lines {dict get $line value}] "not built"]]
        if {$absent && $absent != [llength $lines]} {
            error "$path holds $row as built at some corners and not built at others"
        }
        set expected [expr {$absent ? [dict get $spec corners] : [::rows::places $spec]}]
        if {[lsort $corners] ne [lsort $expected]} {
            error "$path holds $row at [join $corners {, }], where the limits ask for [join $expected {, }]"
        }
    }
}

# Each row's figure at typical and at its worst corner. A mismatch row's
# figure at a corner is its worst sample.
proc ::port::figures {record limits} {
    set figures {}
    foreach line [dict get $record lines] {
        set row [dict get $line row]
        set value [dict get $line value]
        regsub { sample [0-9]+$} [dict get $line corner] {} corner
        if {$value eq "not built"} {
            dict set figures $row built 0
            continue
        }
        dict set figures $row built 1
        set sense [dict get $limits $row sense]
        foreach key [list $corner worst] {
            if {![dict exists $figures $row $key] || [Worse $sense $value [lindex [dict get $figures $row $key] 0]]} {
                dict set figures $row $key [list $value $corner]
            }
        }
        dict set figures $row unit [dict get $line unit]
    }
    return $figures
}

proc ::port::Worse {sense value than} {
    expr {$sense eq "min" ? $value < $than : $value > $than}
}

# Text wrapped to the page after an indent
proc ::port::wrap {text indent} {
    variable width
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > $width - $indent} {
            lappend lines $line
            set line $word
        } else {
            set line [expr {$line eq {} ? $word : "$line $word"}]
        }
    }
    lappend lines $line
    return [join $lines "\n[string repeat { } $indent]"]
}

proc ::port::table {rows} {
    set widths {}
    foreach row $rows {
        set index -1
        foreach cell $row {
            incr index
            set length [string length $cell]
            if {[llength $widths] <= $index} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
        }
    }
    set text {}
    foreach row $rows {
        set cells {}
        foreach cell $row size $widths {
            lappend cells [format %-${size}s $cell]
        }
        lappend text [string trimright [join $cells {  }]]
    }
    return [join $text \n]
}

# The changes, each with the published design, ours and the reason. Ours
# is filled in from the netlists, the top cell and the limits.
proc ::port::changes {sizes coils corners kit} {
    set tank [dict get $coils tank]
    set lg [dict get $coils lg]
    set ls [dict get $coils ls]
    foreach name {tank lg ls} {
        set coil [set $name]
        set $name "[Engineering [dict get $coil henries] H], Q [format %.0f [dict get $coil q]] at 8 GHz"
    }
    set vdds [lmap {name process vdd temp passives} $corners {set vdd}]
    set temps [lmap {name process vdd temp passives} $corners {set temp}]
    set rail "[tcl::mathfunc::min {*}$vdds] to [tcl::mathfunc::max {*}$vdds] V"
    set range "[tcl::mathfunc::min {*}$temps] to [tcl::mathfunc::max {*}$temps] C"
    set list [join [lmap {name process vdd temp passives} $corners {
        set text "$name ($process, $vdd V, $temp C$passives)"
    }] {, }]
    dict with sizes {}

    return [list \
        Process \
        "Standard 0.13 um CMOS, with MOS transconductors (Sections I and II)." \
        "IHP SG13G2 ($kit). The transconductor is npn13G2, every other active device sg13_lv MOS, the capacitors cap_cmim and the resistors rppd and rhigh." \
        "The specification sets the kit and asks for an npn13G2 transconductor. The lv MOS devices take the published MOS roles." \
        \
        "Supply and corners" \
        "One 1.5 V supply. The core draws 8 mA (Section IV). No corners are reported." \
        "A regulated $rail rail at $range. The corners are $list." \
        "These are the specification's rail and temperature range. Every row holds at every corner, so sizes were set at slow (least headroom, most capacitance) and at fast (most Vce, least capacitance)." \
        \
        Transconductor \
        "NMOS M1 and M2 with Lg and Ls, sized for simultaneous noise and impedance match (Section II, Fig. 3)." \
        "Q1 and Q2 are $Q1. The input couplers after Lg are $Cin1, the base-emitter capacitors Cx are $Cx1 and the base feeds are $Rb1." \
        "The specification asks for an inductively degenerated npn13G2 pair. Each npn runs at 0.25 mA per emitter near peak fT, and Cx lowers the effective fT so that Ls sets a 50 ohm real part per side. The couplers keep base current out of the 100 ohm source." \
        \
        "Bias and enable" \
        "The transconductors' gate bias is set for least noise (Section II). No enable sequence is described." \
        "The bench's ibias feeds the bias npn D1, $D1, which is mirrored into Q1 and Q2 through the base feeds. A keep-alive from vdd into D1 is $Rk. The pref legs Qp1 and Qp2, $Qp1, drive the PMOS diode Md, $Md." \
        "Enable is ibias stepping on, and every npn must keep Vce between 0.3 and 1.4 V from before enable. The keep-alive holds every npn lightly on while ibias is off. The pref legs sit behind the base RC of Q1 and Q2 so that the bleed never leads the transconductor, and their two emitters halve the self-heating that drifted the LO." \
        \
        "Current bleeding" \
        "PMOS M7 and M8 at the source-gate voltage for least noise. They carry most of the transconductor current, so the switching pairs and the oscillator carry only what sets the LO swing (Section II)." \
        "M7 and M8 are $M7. Their gates follow Md through Rg, $Rg." \
        "The role is kept, at about 65% of the Q1 + Q2 current and never above 75% at any instant of enable. Rg lets the bleed lag at enable, so the oscillator takes most of the early current and starts sooner at the hot crossings." \
        \
        "Switching quad" \
        "M3 to M6, gates fed from the tank through two series capacitors (Section II, Fig. 5). L_shunt resonates the capacitance at the switch sources." \
        "M3 to M6 are $M3. The LO couplers are $Cqp, and the gates are biased from the static pin vlo through $Rqp. There is no L_shunt." \
        "vlo sets the quad's gate bias and with it cp and cn, where the npn Vce window is held. Every AC-coupled gate is fed through a few kohm so that its bias settles within a few ns of start-up, because slow feeds let the LO drift by up to 22 MHz after the trim. The specification names no L_shunt, so the loss to the capacitance at cp and cn (1.5 to 3 dB) is carried in the gain budget." \
        \
        "Oscillator and IF load" \
        "Split cross-coupled NMOS pairs M9 to M12, each half the size of a plain pair, as the IF load of equation (2), 101 ohm at an 8.3 GHz LO (Section II, Figs. 4 to 6)." \
        "M9 to M12 are $M9. Pair A's sources are ip and pair B's are in." \
        "This is the technique that Gablo carries over, unchanged. The width trades the IF load (gain) against start-up at the lowest bank code at the hot crossings." \
        \
        Inductors \
        "A symmetrical tank inductor, which is a short to VDD at the IF, and Lg and Ls at the transconductor (Section II, Figs. 3 and 5)." \
        "Lumped models in the top cell, outside the drawn core. The centre-tapped tank is $tank, two halves coupled by k = [dict get $coils tank coupling]. Lg is $lg and Ls is $ls, one of each a side." \
        "The specification makes the inductors lumped models. Magic extracts no inductance and the kit has no inductor model, so the drawn core stops at the inductor ends (tp, tn, gp, gn, ep, en)." \
        \
        "LO plan" \
        "LO above the RF, tuned from 8.1 to 9.7 GHz by Vtune 0.5 to 2 V (Section IV, Fig. 15)." \
        "LO below the RF by the 300 MHz IF, 7.5 to 8.5 GHz at every corner with vtune 0.1 to 1.1 V. The benches trim it to 8.0 GHz by bank code and vtune for gain, noise and leakage." \
        "The specification sets the LO band and the vtune range." \
        \
        "Varactors and bank" \
        "Varactors on the tank, tuned by Vtune. No bank is described (Section II, Fig. 2)." \
        "The varactors are $Mvp, with source and drain at vtune. Their gates are coupled through $Cvp and fed from the follower vbv through $Rvp. The 2-bit bank puts $Cb0p a side on bit 0, switched by $Ms0p, and $Cb1p on bit 1, switched by $Ms1p. An off drain is pulled to the follower vbs by $Mu0p. A fixed $Cf sits across the tank." \
        "The corners move the tank capacitance by about 10%, so the typical corner must tune over a capacitance ratio of about 1.6, which the specification's 2-bit bank splits into four overlapping sub-bands. The tank sits at vdd, which moves with the corner, so the varactors are AC coupled and biased from their own follower. Magic cannot extract the kit's svaricap, so the varactors are lv MOS devices. The bank pins take the 1.2 V logic level, and the pull-ups keep an off switch inside the lv rating and recharge it within a few ns of a code step. Cf centres the band on the extracted core." \
        \
        "IF buffer" \
        "Output buffers for the measurement equipment, outside the 12 mW core power (Sections II and IV)." \
        "The source followers are $Mfp, and their sinks, mirrored from nref, are $Msp. They read ip and in through $Cbp, biased from vlo through $Rbp. They drive the specification's IF load, 2 kohm in parallel with 0.5 pF." \
        "The buffer is part of Gablo, so its current counts in the power row. The couplers free the followers' bias from ip, which sits only a Vgs below vdd at slow, so the split pairs could be sized for the load alone." \
    ]
}

# Every device that the changes name, by cell
proc ::port::sizes {folder kit} {
    set sizes {}
    foreach {cell devices} {
        gablo_gm {Q1 Cin1 Cx1 Rb1 D1 Rk Qp1}
        gablo_bleed {M7 Md Rg}
        gablo_quad {M3 Cqp Rqp}
        gablo_vco {M9 Mvp Cvp Rvp Cb0p Ms0p Cb1p Ms1p Mu0p Cf}
        gablo_ifbuf {Mfp Msp Cbp Rbp}
    } {
        set path [file join $folder $cell.spice]
        foreach name $devices {
            dict set sizes $name [size [device $path X$name] $kit]
        }
    }
    return $sizes
}

proc ::port::Published {number note} {
    if {$number eq {}} {
        return $note
    }
    expr {$note eq {} ? $number : "$number ($note)"}
}

proc ::port::report {root} {
    variable paper
    variable published
    variable published_only
    variable labels

    set configuration [file join $root signoff gablo.toml]
    set record [file join $root doc records rows.csv]
    set kit [kit]
    set config [::rows::configuration $configuration $root]
    set kitName [::rows::Get [dict get [::rows::read_toml [dict get $config limits_path]] top] kit]
    set sizes [sizes [file join $root build netlist] $kit]
    set coils [inductors [file join $root spice gablo.spice] 8e9]
    set corners [corners $config]
    set limits [limits $config]
    set rows [::rows::read_record $record]
    check $rows $config $record
    set figures [figures $rows $limits]

    set run {}
    foreach comment [dict get $rows comments] {
        regexp {^run:\s*(.*)$} $comment -> run
    }
    if {$run eq {}} {
        error "$record names no run"
    }

    set out {}
    lappend out "Gablo against the published design" \
        [wrap "The VCO-loaded stack of $paper, Section II, ported to SG13G2. Passive values in parentheses are nominal, from the kit's typical sheet resistance and MIM capacitance." 0] ""
    foreach {title theirs ours why} [changes $sizes $coils $corners $kitName] {
        lappend out $title \
            "  Published  [wrap $theirs 13]" \
            "  Gablo      [wrap $ours 13]" \
            "  Why        [wrap $why 13]" ""
    }

    lappend out "Figures" ""
    set table [list {Figure Published Typical Worst Limit} {------ --------- ------- ----- -----}]
    dict for {row label} $labels {
        if {![dict exists $figures $row]} {
            error "$record has no row $row"
        }
        set theirs {not given}
        if {[dict exists $published $row]} {
            lassign [dict get $published $row] number note
            set theirs [Published $number $note]
        }
        set figure [dict get $figures $row]
        if {![dict get $figure built]} {
            lappend table [list $label $theirs {not built} {} [dict get $limits $row text]]
            continue
        }
        set typical [expr {[dict exists $figure typical] ? [lindex [dict get $figure typical] 0] : {}}]
        lassign [dict get $figure worst] worst corner
        lappend table [list $label $theirs $typical "$worst ($corner)" [dict get $limits $row text]]
    }
    foreach entry $published_only {
        lassign $entry label number note
        set theirs [Published $number $note]
        lappend table [list $label $theirs {no row} {} {}]
    }
    lappend out [table $table] ""
    lappend out [wrap "Published figures were measured on the chip (Section IV and Table I) and are context only, never a limit. The published LO runs above the RF, and its power leaves out the output buffers. Its area is the chip without pads, which does not compare with our drawn core because ours leaves the inductors out. Its S11 is given only as a plot (Fig. 16). Ours come from the rows record (doc/records/rows.csv, run: $run), with the specification's limits. Worst is over the corners, and over the samples for a mismatch row. Our noise figure is an estimate from .noise and the switching gain." 0]
    return [join $out \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [::port::report $::port::root]} message]} {
        puts stderr "port: $message"
        exit 1
    }
}
