package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck_helpers.tcl]
set work [file join $root build tests stage_settling_bench]
file mkdir $work

# STUB CELLS
# The stage's outputs follow an exponential from start to final (the
# differential residue in V) with a 5 ns time constant from the deck's
# phase-2 edge {tedge}. The comparator inputs carry a fixed difference
# compare, so the stub comparators give d = +1, -1 or 0. The deck's run
# with three edges before the pause takes final3 and tau3 (ns) instead.
proc stub {final compare {outputs {outp outm}} {final3 ""} {tau3 5}} {
    if {$final3 eq ""} {set final3 $final}
    set lines {}
    lappend lines ".subckt residue_stage vinp vinm outp outm cinp cinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm"
    lappend lines "+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e"
    lappend lines "+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b vdd vss"
    foreach node {vinp vinm refp refn vcm vcmi vbp vbpc vbn vbnc vbcm ps pa wk} {
        lappend lines "R$node $node vss 1e12"
    }
    foreach node $outputs sign {1 -1} {
        set to "{0.55 + $sign * (nfirst > 2.5 ? $final3 : $final) / 2.0}"
        set tau "{(nfirst > 2.5 ? $tau3 : 5) * 1n}"
        lappend lines "V$node $node vss EXP(0.55 $to {tedge} $tau {tedge+10u} $tau)"
    }
    lappend lines "Vcinm cinm vss 0.55"
    lappend lines "Vcinp cinp vss [expr {0.55 + $compare}]"
    lappend lines ".ends residue_stage"
    lappend lines ".subckt bias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss"
    lappend lines "Vvcm vcm vss 0.55"
    lappend lines "Vthp thp vss 0.6"
    lappend lines "Vthm thm vss 0.5"
    foreach node {vcmi vbp vbpc vbn vbnc vbcm} {lappend lines "R$node $node vss 1meg"}
    lappend lines ".ends bias"
    lappend lines ".subckt comparator inp inm thp thm clk out vdd vss"
    lappend lines "Bout out vss V = (v(inp) - v(inm) > v(thp) - v(thm)) ? v(vdd) : 0"
    lappend lines "Rclk clk vss 1meg"
    lappend lines ".ends comparator"
    lappend lines ".subckt phase_generator clk sample_next amplify_next swap_next hi lo rst_n"
    lappend lines "+ ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e"
    lappend lines "+ dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b wk wk_b cmp_clk vdd vss"
    foreach node {clk sample_next amplify_next swap_next rst_n ps_b pse pa_b pd2 pd2_b pd3 pd3_b
                  pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e dp dp_b dn dn_b dz dz_b cm1 cm1_b cm2 cm2_b
                  wk_b cmp_clk} {
        lappend lines "R$node $node vss 1meg"
    }
    lappend lines ".ends phase_generator"
    join $lines "\n"
}

# The deck's own default is one run; tests of the pair set runs to 2.
set runs 1

proc stub_deck {args} {
    set deck [bench_deck $::root stage_settling.sp]
    string map [list "\n.end\n" "\n[stub {*}$args]\n.param vdd=1.2\n.param runs=$::runs\n.end\n"] $deck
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

# Within 1 uV, or 0.5% of a larger figure.
proc near {value target} {
    if {![string is double -strict $value]} {return "not a number: $value"}
    expr {abs($value - $target) <= max(0.001, 0.005 * abs($target))}
}

# The settling error of a 0.4 V step with a 5 ns time constant, in mV.
proc settle_mv {final} {
    expr {1000 * abs($final) * (exp(-30.0 / 5) - exp(-295.0 / 5))}
}

# KNOWN ANSWERS
# The deck's input is 0.4 V and Vref 0.4 V, so d = +1 wants 0.4 V and
# d = -1 wants 1.2 V.
test exact-plus {a residue of 2 vin - Vref reads no static error} -body {
    near [figure static_error_mv 0.4 0.4] 0
} -result 1

test off-plus {0.5 mV above 2 vin - Vref reads 0.5 mV} -body {
    near [figure static_error_mv 0.4005 0.4] 0.5
} -result 1

test off-minus {0.3 mV below 2 vin + Vref, d = -1, reads 0.3 mV} -body {
    near [figure static_error_mv 1.1997 -0.4] 0.3
} -result 1

test settle {the settling error of the same run} -body {
    near [figure settle_error_mv 0.4005 0.4] [settle_mv 0.4005]
} -result 1

# FACTOR AND SIGN
test gain-one {a residue of vin - Vref is 400 mV off} -body {
    near [figure static_error_mv 0.0 0.4] 400
} -result 1

test digit-sign {the d = +1 residue under d = -1 is 800 mV off} -body {
    near [figure static_error_mv 0.4 -0.4] 800
} -result 1

test residue-sign {a residue of the wrong sign is 800 mV off} -body {
    near [figure static_error_mv -0.4 0.4] 800
} -result 1

# CMFB STATES
# With runs=2 the deck runs a second time with three edges before the pause
# instead of two, and prints the worst of the two runs.
test one-run {by default only the run with two edges counts} -body {
    near [figure static_error_mv 0.4002 0.4 {outp outm} 0.4005] 0.2
} -result 1

test static-worst-second-run {0.2 mV off, then 0.5 mV off in the second run, reads 0.5 mV} -setup {
    set ::runs 2
} -body {
    near [figure static_error_mv 0.4002 0.4 {outp outm} 0.4005] 0.5
} -cleanup {set ::runs 1} -result 1

test static-worst-first-run {0.5 mV off, then 0.2 mV off in the second run, reads 0.5 mV} -setup {
    set ::runs 2
} -body {
    near [figure static_error_mv 0.4005 0.4 {outp outm} 0.4002] 0.5
} -cleanup {set ::runs 1} -result 1

test settle-worst-second-run {5 ns, then 6 ns in the second run: the 6 ns error} -setup {
    set ::runs 2
} -body {
    near [figure settle_error_mv 0.4 0.4 {outp outm} 0.4 6] \
        [expr {400 * (exp(-30.0 / 6) - exp(-295.0 / 6))}]
} -cleanup {set ::runs 1} -result 1

test settle-worst-first-run {5 ns, then 4 ns in the second run: the 5 ns error} -setup {
    set ::runs 2
} -body {
    set figures [run_bench 0.4 0.4 {outp outm} 0.4 4]
    near [dict get $figures settle_error_mv] [settle_mv 0.4]
} -cleanup {set ::runs 1} -result 1

# CLOCK
# As in the converter's deck: an odd and an even number of edges up to
# phase 2 in the two runs, and the release registered four edges before it.
test clock-parity {the two runs rise an odd and an even number of times up to the phase-2 edge} -setup {
    set ::runs 2
} -body {
    set result {}
    foreach plot {tran1 tran2} {
        set clock [clock_edges [stub_deck 0.4 0.4] $::work $plot]
        set tedge [dict get $clock tedge]
        set count 0
        foreach edge [dict get $clock edges] {
            if {$edge < $tedge + 0.1} {incr count}
        }
        lappend result [expr {abs($tedge - 27) < 0.001}] [expr {$count % 2}]
    }
    set result
} -cleanup {set ::runs 1} -result {1 1 1 0}

test clock-release {the release is registered at 24 MHz, four edges before phase 2} -body {
    set clock [clock_edges [stub_deck 0.4 0.4] $::work]
    set tedge [dict get $clock tedge]
    set release [dict get $clock release]
    set before 0
    set after {}
    foreach edge [dict get $clock edges] {
        if {$edge < $release} {incr before} elseif {$edge < $tedge + 0.1} {lappend after [expr {round($edge * 100) / 100.0}]}
    }
    list [expr {$before >= 2}] $after
} -result {1 {23.0 24.0 25.0 26.0 27.0}}

# MISSING INPUTS
test zero-digit {with d = 0 no static figure is printed} -body {
    list [figure static_error_mv 0.8 0.0] [expr {[figure settle_error_mv 0.8 0.0] ne "missing"}]
} -result {missing 1}

test one-output {a stage without outm prints no figure} -body {
    set figures [run_bench 0.4 0.4 {outp outb}]
    list [dict exists $figures static_error_mv] [dict exists $figures settle_error_mv]
} -result {0 0}

cleanupTests
