package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests settling_bench]
file mkdir $work

# The core's outputs follow an ideal exponential from start to final (the
# differential residue in V) with time constant tau, beginning delay ns
# after the deck's own phase-2 edge {tedge}.
proc stub {start final tau {delay 0} {outputs {outp outm}}} {
    set lines {}
    lappend lines ".subckt adc_core vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd vss"
    lappend lines "Vvcm vcm vss 0.55"
    foreach node {vinp vinm refp refn clk rst_n sample_next amplify_next swap_next hi lo} {
        lappend lines "R$node $node vss 1meg"
    }
    foreach node $outputs sign {1 -1} {
        set from [expr {0.55 + $sign * $start / 2.0}]
        set to [expr {0.55 + $sign * $final / 2.0}]
        lappend lines "V$node $node vss EXP($from $to {tedge+${delay}n} ${tau}n {tedge+10u} ${tau}n)"
    }
    lappend lines ".ends adc_core"
    join $lines "\n"
}

proc run_bench {args} {
    set channel [open [file join $::root benches settling.sp] r]
    set deck [read $channel]
    close $channel
    set channel [open [file join $::root benches wakeup.inc] r]
    set wakeup [read $channel]
    close $channel
    set deck [string map [list ".include wakeup.inc\n" $wakeup] $deck]
    regsub -all -line {^\.include.*$} $deck "" deck
    set deck [string map [list "\n.end\n" "\n[stub {*}$args]\n.param vdd=1.2\n.end\n"] $deck]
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

# BROKEN CORE
test no-outputs {a core without outp and outm prints no figure} -body {
    printed 0 0.4 5 0 {outa outb}
} -result {}

test one-output {a core without outm prints no figure} -body {
    printed 0 0.4 5 0 {outp outb}
} -result {}

cleanupTests
