# Block decks of the converter model: run at the corner and sample that signoff
# gives, and read into the model's parameters.

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {csp csm c1p0 c1p1 c1m0 c1m1 cpp0 cpp1 cpm0 cpm1 c2p c2m c3p c3m
        vref threshold_hi threshold_lo settling noise_sampling noise_residue}
}

# DECK ASSEMBLY
# A bench deck less its title line, with its .include files read in from
# beside it, under the corner's header and the cells' netlist.
proc blocks::expand {path} {
    variable root
    if {[catch {open $path r} channel]} {
        error "blocks: cannot read $path"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            append text [expand [file join [file dirname $path] $name]]
        } else {
            append text [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $text
}

proc blocks::deck {bench folder} {
    variable root
    set source [file join $root benches $bench.sp]
    set body [expand $source]
    set body [string range $body [expr {[string first "\n" $body] + 1}] end]

    # ngspice lowers the case of a d_cosim path, so the Icarus image is
    # linked into the run folder and named from there.
    foreach {match image} [regexp -all -inline {sim_args=\["([^"]+)"\]} $body] {
        if {![file exists $image]} {
            error "blocks: $image is missing; run make build"
        }
        set link [file join $folder cosim_[file tail $image]]
        file delete $link
        file link -symbolic $link $image
        set body [string map [list $match "sim_args=\[\"./[file tail $link]\"\]"] $body]
    }
    set body [with_run_parameters $body]
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel "$bench block deck for the model"
    puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
    puts -nonewline $channel $body
    close $channel
    return $deck
}

# RUN PARAMETERS
# signoff passes a row's parameters (at = {fclk = 36e6}) as SIGNOFF_FCLK
# and so on. The header sets them before the deck's own defaults, so each
# one that the deck defines is set again before its .end, where the last
# definition wins.
proc blocks::with_run_parameters {body} {
    set settings {}
    foreach {line name} [regexp -all -inline -line {^\s*\.param\s+(\w+)\s*=} $body] {
        set variable SIGNOFF_[string toupper $name]
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            append settings ".param $name=$::env($variable)\n"
        }
    }
    if {$settings eq ""} {
        return $body
    }
    if {![regexp -indices -line {^\s*\.end\s*$} $body end]} {
        error "blocks: the deck has no .end line"
    }
    set at [lindex $end 0]
    return "[string range $body 0 [expr {$at - 1}]]$settings[string range $body $at end]"
}

# RUN
# ngspice in the deck's folder. A non-zero exit, an error line or a failed
# measure voids the run.
proc blocks::run {bench folder} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "blocks: $name is not set"
        }
    }
    set deck [deck $bench $folder]
    set log [file join $folder $bench.log]
    set here [pwd]
    cd $folder
    # Line-buffered, so that a note on stderr cannot land inside a printed
    # value.
    set status [catch {exec stdbuf -oL ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    set text [read_file $log]
    if {$status} {
        error "blocks: ngspice failed on $bench: [lindex [split $message \n] 0]; see $log"
    }
    check_log $bench $text
    return $text
}

proc blocks::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "blocks: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc blocks::check_log {bench text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            error "blocks: $bench: [string trim $line]"
        }
    }
}

# FIGURES
# The value printed as "name = number", exactly once and finite.
proc blocks::figure {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "blocks: no $name in the log"
    }
    if {[llength $found] > 2} {
        error "blocks: $name is printed more than once"
    }
    return [number $name [lindex $found 1]]
}

proc blocks::number {name text} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "blocks: $name is not a finite number: '$text'"
    }
    return [expr {double($text)}]
}

# EIGHT CODES
# The nine conversions of the eight-code deck as {vin code} pairs, zero
# input first.
proc blocks::eight_codes {text} {
    set conversions {}
    for {set k 0} {$k < 9} {incr k} {
        set code [figure $text code_$k]
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "blocks: code_$k is $code, not a code"
        }
        lappend conversions [list [figure $text vin_$k] [expr {round($code)}]]
    }
    return $conversions
}

# OTA ERROR CURVE
# The sweep's points from "curve OUTPUT ERROR" lines, kept where the output
# rises through the sweep's middle part, thinned to a point every 10 mV.
# Returns the pairs in rising output and the widest output reached.
proc blocks::error_curve {text} {
    set points {}
    foreach {line out err} [regexp -all -inline -line {^curve (\S+) (\S+)\s*$} $text] {
        lappend points [list [number curve_output $out] [number curve_error $err]]
    }
    if {[llength $points] < 10} {
        error "blocks: the error curve has [llength $points] points"
    }
    set points [lsort -real -index 0 $points]
    set kept {}
    set last {}
    foreach point $points {
        lassign $point out err
        if {abs($out) > 0.5} continue
        if {$last ne "" && $out - $last < 0.01} continue
        lappend kept [list $out $err]
        set last $out
    }
    if {[llength $kept] < 2} {
        error "blocks: the error curve has no point within 0.5 V"
    }
    set low [lindex $kept 0 0]
    set high [lindex $kept end 0]
    if {$low > -0.1 || $high < 0.1} {
        error "blocks: the error curve spans only $low to $high V"
    }
    set slope [expr {([lindex $kept end 1] - [lindex $kept 0 1]) / ($high - $low)}]
    if {$slope <= 0} {
        error "blocks: the error curve falls with the output, so its sign is wrong"
    }
    return [list $kept [expr {min(-$low, $high)}]]
}

# CAPACITORS
# "capacitor SWAP NAME VALUE" lines of both configurations: C1 and the whole
# summing node from either, C2 as the DAC capacitor of swap 0 and C3 of
# swap 1, and the rest of the node (Cp) as the whole less C1 and the DAC
# capacitor.
proc blocks::capacitors {text} {
    set states [regexp -all -inline -line {^common_mode_error (\S+) (\S+)\s*$} $text]
    if {[llength $states] != 9} {
        error "blocks: the capacitor runs need three operating points, the log has [expr {[llength $states] / 3}]"
    }
    foreach {line state error} $states {
        if {abs([number common_mode_error $error]) > 0.01} {
            error "blocks: the operating point of $state has its output common mode $error V from vcm"
        }
    }
    set values [dict create]
    foreach {line swap name value} [regexp -all -inline -line {^capacitor ([01]) (\w+) (\S+)\s*$} $text] {
        if {[dict exists $values $swap,$name]} {
            error "blocks: capacitor $name of swap $swap is printed twice"
        }
        dict set values $swap,$name [number $name $value]
    }
    foreach swap {0 1} {
        foreach name {c1p c1m cdp cdm ctp ctm} {
            if {![dict exists $values $swap,$name]} {
                error "blocks: no capacitor $name for swap $swap"
            }
            set value [dict get $values $swap,$name]
            if {$value < 0.1e-12 || $value > 5e-12} {
                error "blocks: capacitor $name of swap $swap is $value F, not a capacitor of the array"
            }
        }
    }
    # C1 is the same capacitor whichever one is on the DAC bus, so a
    # difference between the swaps means an operating point gone wrong.
    foreach side {p m} {
        set first [dict get $values 0,c1$side]
        set second [dict get $values 1,c1$side]
        if {abs($first - $second) > 0.002 * $first} {
            error "blocks: C1 of side $side reads $first F with C2 on the bus and $second F with C3"
        }
    }
    set result [dict create]
    foreach side {p m} {
        dict set result c2$side [dict get $values 0,cd$side]
        dict set result c3$side [dict get $values 1,cd$side]
        foreach swap {0 1} {
            set c1 [dict get $values $swap,c1$side]
            set rest [expr {[dict get $values $swap,ct$side] - $c1 - [dict get $values $swap,cd$side]}]
            if {$rest < 0} {
                error "blocks: the summing node $side of swap $swap holds less than C1 and the DAC capacitor"
            }
            dict set result c1$side$swap $c1
            dict set result cp$side$swap $rest
        }
        if {![dict exists $values 0,cs$side]} {
            error "blocks: no sampling capacitance cs$side"
        }
        if {[dict get $values 0,cs$side] < 0.5e-12 || [dict get $values 0,cs$side] > 5e-12} {
            error "blocks: the sampling capacitance cs$side is [dict get $values 0,cs$side] F"
        }
        dict set result cs$side [dict get $values 0,cs$side]
    }
    return $result
}

# NOISE
# The input-referred terms of the noise estimate: the sampled input keeps
# the sampling term, and each residue gets the load capacitors' and the
# amplifier's terms times sqrt(3), since the residues' noise reaches the
# input through 1/4 + 1/16 + ... = 1/3 of its power.
proc blocks::noise {text} {
    if {![regexp -line {sampling (\S+) uV, load capacitors (\S+) uV, amplifier (\S+) uV} $text -> sampling load amplifier]} {
        error "blocks: no noise estimate in the log"
    }
    foreach name {sampling load amplifier} {
        set value [number $name [set $name]]
        if {$value <= 0} {
            error "blocks: the $name noise is $value uV"
        }
        set $name [expr {$value * 1e-6}]
    }
    return [list $sampling [expr {sqrt(3.0 * ($load * $load + $amplifier * $amplifier))}]]
}

# SETTLING
# The share of a step left at the end of a phase: the residue one period
# after the edge against its final value, over the step from reset.
proc blocks::settling {text} {
    set captured [figure $text residue_capture_v]
    set final [figure $text residue_final_v]
    if {abs($final) < 0.1} {
        error "blocks: the final residue is $final V, so no step was taken"
    }
    return [expr {($captured - $final) / $final}]
}

# PARAMETER FILE
proc blocks::write_parameters {path parameters curve} {
    set channel [open $path w]
    foreach name $blocks::names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "blocks: no parameter $name"
        }
        puts $channel [format "%s %.10g" $name [dict get $parameters $name]]
    }
    foreach point $curve {
        puts $channel [format "ota_error %.10g %.10g" {*}$point]
    }
    close $channel
}

# ALL BLOCKS
# Runs every block deck in folder and returns the parameters as a dict and
# the OTA's error curve.
proc blocks::parameters {folder} {
    set stage [run model_stage $folder]
    set parameters [capacitors $stage]
    dict set parameters vref [figure $stage vref_v]
    lassign [error_curve $stage] curve reach
    dict set parameters reach $reach

    set thresholds [run thresholds $folder]
    dict set parameters threshold_hi [expr {[figure $thresholds hi_mv] / 1000.0}]
    dict set parameters threshold_lo [expr {[figure $thresholds lo_mv] / 1000.0}]

    dict set parameters settling [settling [run model_settling $folder]]

    set log [file join $folder noise.log]
    run noise $folder
    if {[catch {exec tclsh [file join $blocks::root benches noise_post.tcl] $log} estimate]} {
        error "blocks: the noise estimate failed: $estimate"
    }
    file delete [file join $folder noise_spectra.raw]
    lassign [noise $estimate] sampling residue
    dict set parameters noise_sampling $sampling
    dict set parameters noise_residue $residue
    return [list $parameters $curve]
}
