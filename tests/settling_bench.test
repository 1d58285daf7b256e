package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck_helpers.tcl]
set work [file join $root build tests settling_bench]
file mkdir $work

# The core's outputs follow an ideal exponential from start to final (the
# differential residue in V) with time constant tau, beginning delay ns
# after the deck's own phase-2 edge {tedge}. Their common mode sits at
# 0.55 V plus a piecewise-linear departure through the given points
# (ns after the edge, V). The deck's run with three edges before the pause
# takes tau3 in place of tau and the departure times scale3.
proc stub {start final tau {delay 0} {outputs {outp outm}} {common {}} {tau3 ""} {scale3 1}} {
    if {$tau3 eq ""} {set tau3 $tau}
    set tau_of_run "{(nfirst > 2.5 ? $tau3 : $tau) * 1n}"
    set lines {}
    lappend lines ".subckt adc_core vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd vss"
    lappend lines "Vvcm vcm vss 0.55"
    foreach node {vinp vinm refp refn clk rst_n sample_next amplify_next swap_next hi lo} {
        lappend lines "R$node $node vss 1meg"
    }
    set level "0 0.55"
    foreach {time shift} $common {
        append level " {tedge+${time}n} {0.55 + $shift * (nfirst > 2.5 ? $scale3 : 1)}"
    }
    lappend lines "Vcommon common vss PWL($level)"
    foreach node $outputs sign {1 -1} {
        set from [expr {$sign * $start / 2.0}]
        set to [expr {$sign * $final / 2.0}]
        lappend lines "V$node $node common EXP($from $to {tedge+${delay}n} $tau_of_run {tedge+10u} $tau_of_run)"
    }
    lappend lines ".ends adc_core"
    join $lines "\n"
}

proc stub_deck {args} {
    set deck [bench_deck $::root settling.sp]
    string map [list "\n.end\n" "\n[stub {*}$args]\n.param vdd=1.2\n.end\n"] $deck
}

proc run_bench {args} {
    set deck [stub_deck {*}$args]
    set path [file join $::work deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $::work deck.log] w]
    puts -nonewline $channel $output
    close $channel
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {name args} {
    set figures [run_bench {*}$args]
    if {![dict exists $figures $name]} {return missing}
    return [dict get $figures $name]
}

# The error between 30 ns and 295 ns after the edge, in mV.
proc expected {start final tau {delay 0}} {
    set step [expr {$final - $start}]
    set early [expr {$step * exp(-(30.0 - $delay) / $tau)}]
    set late [expr {$step * exp(-(295.0 - $delay) / $tau)}]
    expr {1000 * abs($early - $late)}
}

# Within 0.5%, which covers the bench's 0.5 ns interpolation of the curve.
proc near {value target} {
    if {![string is double -strict $value]} {return "not a number: $value"}
    expr {abs($value - $target) <= 0.005 * abs($target)}
}

# The figure lines printed, number or not, for a case.
proc printed {args} {
    run_bench {*}$args
    set channel [open [file join $::work deck.log] r]
    set output [read $channel]
    close $channel
    regexp -all -line -inline {^\w+ =.*$} $output
}

# KNOWN ANSWERS
test six-tau {tau of 5 ns leaves 0.4 V x exp(-6)} -body {
    list [near [figure error_mv 0 0.4 5] [expected 0 0.4 5]] [near [figure final_mv 0 0.4 5] 400]
} -result {1 1}

test faster {tau of 4 ns leaves 0.4 V x exp(-7.5)} -body {
    near [figure error_mv 0 0.4 4] [expected 0 0.4 4]
} -result 1

test slower {tau of 8 ns, twice as long, leaves 0.4 V x exp(-3.75)} -body {
    near [figure error_mv 0 0.4 8] [expected 0 0.4 8]
} -result 1

test late-start {a step that starts 3 ns after the edge is timed from the edge} -body {
    near [figure error_mv 0 0.4 5 3] [expected 0 0.4 5 3]
} -result 1

# EITHER SIGN
test overshoot {falling onto 0.4 V from 0.8 V gives the same error} -body {
    list [near [figure error_mv 0.8 0.4 5] [expected 0 0.4 5]] [near [figure final_mv 0.8 0.4 5] 400]
} -result {1 1}

test negative {a negative residue reads a negative final and a positive error} -body {
    list [near [figure error_mv 0 -0.4 5] [expected 0 0.4 5]] [near [figure final_mv 0 -0.4 5] -400]
} -result {1 1}

test small-step {a 0.1 V step from 0.3 V leaves a quarter of the error} -body {
    near [figure error_mv 0.3 0.4 5] [expected 0.3 0.4 5]
} -result 1

# OUTPUT COMMON MODE
test common-still {a still common mode departs by nothing and reads 550 mV} -body {
    set figures [run_bench 0 0.4 5]
    list [expr {[dict get $figures cm_departure_mv] < 0.01}] [near [dict get $figures common_final_mv] 550]
} -result {1 1}

test common-bump {a 40 mV bump at 10 ns reads 40 mV} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 10 0.04 16 0}] 40
} -result 1

test common-dip {a 25 mV dip reads 25 mV, not minus 25} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 10 -0.025 16 0}] 25
} -result 1

test common-larger-first {of two bumps, 40 mV then 20 mV, the larger counts} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 8 0.04 12 0 18 0.02 22 0}] 40
} -result 1

test common-larger-last {of two bumps, 20 mV then 40 mV, the larger counts} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 8 0.02 12 0 18 0.04 22 0}] 40
} -result 1

test common-after-window {a 40 mV bump 40 ns after the edge is outside the window} -body {
    expr {[figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 34 0 40 0.04 46 0}] < 0.01}
} -result 1

test common-new-level {a common mode that rises 30 mV at 5 ns and stays departs 30 mV before it} -body {
    set figures [run_bench 0 0.4 5 0 {outp outm} {0 0 4 0 5 0.03}]
    list [near [dict get $figures cm_departure_mv] 30] [near [dict get $figures common_final_mv] 580]
} -result {1 1}

# CMFB STATES
# The deck runs twice, with two and three edges before the pause, and
# prints the worst of the two runs.
test worst-second-run {tau of 5 ns, then 6 ns in the second run, reads the 6 ns error} -body {
    near [figure error_mv 0 0.4 5 0 {outp outm} {} 6] [expected 0 0.4 6]
} -result 1

test worst-first-run {tau of 6 ns, then 5 ns in the second run, reads the 6 ns error} -body {
    near [figure error_mv 0 0.4 6 0 {outp outm} {} 5] [expected 0 0.4 6]
} -result 1

test common-worst-second-run {a 20 mV bump, doubled in the second run, reads 40 mV} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 10 0.02 16 0} 5 2] 40
} -result 1

test common-worst-first-run {a 40 mV bump, halved in the second run, reads 40 mV} -body {
    near [figure cm_departure_mv 0 0.4 5 0 {outp outm} {0 0 4 0 10 0.04 16 0} 5 0.5] 40
} -result 1

# CLOCK
# A phase state that alternated with the clock from power-up would meet
# phase 2 in one state after an odd number of edges and in the other after
# an even number, as the 27 edges of 24 MHz and one more give.
test clock-parity {the two runs rise an odd and an even number of times up to the phase-2 edge} -body {
    set result {}
    foreach plot {tran1 tran2} {
        set clock [clock_edges [stub_deck 0 0.4 5] $::work $plot]
        set tedge [dict get $clock tedge]
        set count 0
        foreach edge [dict get $clock edges] {
            if {$edge < $tedge + 0.1} {incr count}
        }
        lappend result [expr {abs($tedge - 27) < 0.001}] [expr {$count % 2}]
    }
    set result
} -result {1 1 1 0}

test clock-release {the release is registered at 24 MHz, four edges before phase 2} -body {
    set clock [clock_edges [stub_deck 0 0.4 5] $::work]
    set tedge [dict get $clock tedge]
    set release [dict get $clock release]
    set before 0
    set after {}
    foreach edge [dict get $clock edges] {
        if {$edge < $release} {incr before} elseif {$edge < $tedge + 0.1} {lappend after [expr {round($edge * 100) / 100.0}]}
    }
    list [expr {$before >= 2}] $after
} -result {1 {23.0 24.0 25.0 26.0 27.0}}

# BROKEN CORE
test no-outputs {a core without outp and outm prints no figure} -body {
    printed 0 0.4 5 0 {outa outb}
} -result {}

test one-output {a core without outm prints no figure} -body {
    printed 0 0.4 5 0 {outp outb}
} -result {}

cleanupTests
