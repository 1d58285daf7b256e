package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests phases_bench]
file mkdir $work

# The core is replaced by ideal sources that play a known phase pattern: a
# twelve-phase frame with a digit per phase, every control moved at a set
# time after its clock edge. Times are in ns after the edge and mark the
# middle of a 100 ps ramp.
set period 41.6667
set controls {pse pd2e pd3e pl2e pl3e ps ps_b pa pa_b pd2 pd2_b pd3 pd3_b pl2 pl2_b pl3 pl3_b dp dp_b dn dn_b dz dz_b wk}
set early {pse pd2e pd3e pl2e pl3e}
set nominal {early 0.25 bottom 0.7 close 1.5 reset 0.55 toggle 0.4 rise 0.8}

# PHASE PATTERN
# Edge 2, the first one checked, already ends an amplification phase.
proc phase {edge} {
    expr {($edge + 8) % 12}
}

proc digit {edge} {
    lindex {1 -1 0 1 0 -1 -1 1 0 0 1 -1} [expr {$edge % 12}]
}

proc state {edge} {
    set p [phase $edge]
    set s [expr {$p < 2}]
    set a [expr {!$s}]
    set w [expr {$a && $p % 2}]
    list $s $a $w
}

# Control levels in a phase, from the phase state and the registered digit.
# wk follows the deck's reset, released between edges 2 and 3.
proc levels {edge} {
    lassign [state $edge] s a w
    set d [digit $edge]
    set h [expr {$d > 0}]
    set l [expr {$d < 0}]
    set g2 [expr {$a && !$w}]
    set g3 [expr {$a && $w}]
    set f2 [expr {$s || $g2}]
    set up [dict create pse $s pd2e $f2 pd3e $g3 pl2e $g3 pl3e $f2 ps $s pa $a \
        pd2 $g2 pd3 $g3 pl2 $g3 pl3 $f2 dp [expr {$a && $h}] dn [expr {$a && $l}] \
        dz [expr {$s || ($a && $h == $l)}]]
    set result {}
    foreach control $::controls {
        if {$control eq "wk"} {
            dict set result wk [expr {$edge < 3}]
        } elseif {[string match *_b $control]} {
            dict set result $control [expr {![dict get $up [string range $control 0 end-2]]}]
        } else {
            dict set result $control [dict get $up $control]
        }
    }
    return $result
}

# The CMFB phase in use from an edge: cm2 in sampling phases after the
# wake-up, cm1 otherwise. At every edge the phase in use opens and the
# next one, the same or the other, closes again.
proc cmfb_phase {edge} {
    lassign [state $edge] s
    expr {$s && $edge >= 3 ? "cm2" : "cm1"}
}

# A PWL source from a start level and {time level} steps, times in ns.
proc pwl {name node start steps} {
    set points [list 0 [expr {1.2 * $start}]]
    foreach {time level} [lsort -real -stride 2 -index 0 $steps] {
        lappend points [format %.5fn [expr {$time - 0.05}]] [lindex $points end]
        lappend points [format %.5fn [expr {$time + 0.05}]] [expr {1.2 * $level}]
    }
    return "V$name $node vss PWL([join $points])"
}

# The stub core and a passive sequencer. Options: times overrides the
# nominal delays as {edge control ns} triples, with cmp_clk and cmfb
# as controls; drop leaves a node out; same drives a _b control in phase
# with its partner; glitch is {edge control start width}.
proc stub {args} {
    set options [dict merge {times {} drop {} same {} glitch {}} $args]
    set times {}
    foreach {edge name delay} [dict get $options times] {
        dict set times "$edge $name" $delay
    }
    set lines {}
    lappend lines ".subckt adc_core vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd vss"
    lappend lines "Vcm vcm vss 0.55" "Rclk clk vss 1meg" "Rrst_n rst_n vss 1meg" "Rvinp vinp vss 1meg" "Rvinm vinm vss 1meg"
    foreach node {refp refn} {lappend lines "R$node $node vss 1meg"}

    # sequencer state, one phase ahead
    foreach name {sample amplify swap} index {0 1 2} {
        set steps {}
        for {set edge 1} {$edge <= 22} {incr edge} {
            lappend steps [expr {$edge * $::period + 0.3}] [lindex [state [expr {$edge + 1}]] $index]
        }
        lappend lines [pwl $name ${name}_next [lindex [state 1] $index] $steps]
    }

    # comparator clock, decisions and CMFB phases
    set clock {}
    set hi {}
    set lo {}
    set cm1 {}
    set cm2 {}
    for {set edge 1} {$edge <= 22} {incr edge} {
        set t [expr {$edge * $::period}]
        set reset [dict get $::nominal reset]
        if {[dict exists $times "$edge cmp_clk"]} {set reset [dict get $times "$edge cmp_clk"]}
        lappend clock [expr {$t - $::period / 2 + 0.2}] 1 [expr {$t + $reset}] 0
        set d [digit [expr {$edge + 1}]]
        lappend hi [expr {$t + $::period / 2 + 1}] [expr {$d > 0}]
        lappend lo [expr {$t + $::period / 2 + 1}] [expr {$d < 0}]
        set toggle [dict get $::nominal toggle]
        if {[dict exists $times "$edge cmfb"]} {set toggle [dict get $times "$edge cmfb"]}
        set fall [expr {$t + $toggle}]
        set rise [expr {$t + $toggle + [dict get $::nominal rise] - [dict get $::nominal toggle]}]
        lappend [cmfb_phase [expr {$edge - 1}]] $fall 0
        lappend [cmfb_phase $edge] $rise 1
    }
    lappend lines [pwl cmp_clk cmp_clk 0 $clock]
    lappend lines [pwl hi hi [expr {[digit 1] > 0}] $hi] [pwl lo lo [expr {[digit 1] < 0}] $lo]
    lappend lines [pwl cm1 cm1 1 $cm1] [pwl cm2 cm2 0 $cm2]

    # array controls
    foreach control $::controls {
        if {$control in [dict get $options drop]} continue
        set source $control
        if {$control in [dict get $options same]} {set source [string range $control 0 end-2]}
        set steps {}
        set before [dict get [levels 0] $source]
        for {set edge 1} {$edge <= 22} {incr edge} {
            set after [dict get [levels $edge] $source]
            if {$after != $before} {
                set opening [expr {$after < $before}]
                if {[string match *_b $source] || $source eq "wk"} {set opening [expr {!$opening}]}
                if {!$opening} {
                    set delay [dict get $::nominal close]
                } elseif {$source in $::early} {
                    set delay [dict get $::nominal early]
                } else {
                    set delay [dict get $::nominal bottom]
                }
                if {[dict exists $times "$edge $source"]} {set delay [dict get $times "$edge $source"]}
                lappend steps [expr {$edge * $::period + $delay}] $after
            }
            set before $after
        }
        lassign [dict get $options glitch] edge name start width
        if {$name eq $control} {
            set level [dict get [levels $edge] $source]
            set t [expr {$edge * $::period + $start}]
            lappend steps $t [expr {!$level}] [expr {$t + $width}] $level
        }
        lappend lines [pwl $control $control [dict get [levels 0] $source] $steps]
    }
    lappend lines ".ends adc_core"

    lappend lines ".subckt sequencer_cosim clk rst_n cmp_hi cmp_lo sample_next amplify_next swap_next"
    lappend lines "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd vss"
    lappend lines "Rrst_n rst_n vss 1meg" "Rvalid valid vss 1meg"
    for {set bit 0} {$bit < 10} {incr bit} {lappend lines "Rcode$bit code$bit vss 1meg"}
    lappend lines ".ends sequencer_cosim"
    join $lines "\n"
}

# The bench's printed figures with the stub core, as a dict.
proc run_bench {args} {
    set channel [open [file join $::root benches phases.sp] r]
    set deck [read $channel]
    close $channel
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
            if {[string is double -strict $value]} {set value [format %.3f $value]}
            dict set figures $name $value
        }
    }
    return $figures
}

proc figures {names args} {
    set figures [run_bench {*}$args]
    set result {}
    foreach name $names {
        if {[dict exists $figures $name]} {
            lappend result [dict get $figures $name]
        } else {
            lappend result missing
        }
    }
    return $result
}

set all {timing_errors nonoverlap_ns early_lead_ns close_after_edge_ns reset_lag_ns cmfb_lag_ns}

# KNOWN ANSWERS
test nominal {the nominal pattern reads back its own delays} -body {
    figures $all
} -result {0.000 0.800 0.450 1.500 0.300 0.150}

test late-closing {a closing 0.5 ns late at one edge changes no least figure} -body {
    figures $all times {9 pd3 2.0}
} -result {0.000 0.800 0.450 1.500 0.300 0.150}

test early-closing {a closing at 1.1 ns sets both the gap and the close delay} -body {
    figures {nonoverlap_ns close_after_edge_ns} times {9 pd3 1.1}
} -result {0.400 1.100}

test late-bottom {one late bottom-plate opening narrows the gap but not the lead} -body {
    figures {nonoverlap_ns early_lead_ns} times {6 ps 1.2}
} -result {0.300 0.450}

test early-bottom {a bottom-plate opening ahead of the summing side gives a negative lead} -body {
    figures {timing_errors early_lead_ns} times {14 pd3 0.1}
} -result {0.000 -0.150}

test late-summing {a late summing-side opening shortens the lead and both lags} -body {
    figures {early_lead_ns reset_lag_ns cmfb_lag_ns} times {10 pl2e 0.35}
} -result {0.350 0.200 0.050}

test early-reset {a comparator reset ahead of the summing side gives a negative lag} -body {
    figures {timing_errors reset_lag_ns cmfb_lag_ns} times {12 cmp_clk 0.1}
} -result {0.000 -0.150 0.150}

test overlap {a closing ahead of the last opening gives a negative gap} -body {
    figures {timing_errors nonoverlap_ns close_after_edge_ns} times {9 pd3 0.5}
} -result {0.000 -0.200 0.500}

test early-wake {wk falling 0.5 ns after the release edge sets the close delay} -body {
    figures {timing_errors close_after_edge_ns} times {3 wk 0.5}
} -result {0.000 0.500}

test late-wake {wk still high after the release edge is an error} -body {
    figures {timing_errors nonoverlap_ns} times {3 wk 42.0}
} -result {1.000 missing}

# WORST OF TWO, BOTH ORDERS
test worst-early-edge {gaps of 0.3 ns at edge 2 and 0.5 ns at edge 21 give 0.3} -body {
    figures nonoverlap_ns times {2 pd3 1.2 21 pd2 1.0}
} -result 0.300

test worst-late-edge {gaps of 0.5 ns at edge 2 and 0.3 ns at edge 21 give 0.3} -body {
    figures nonoverlap_ns times {2 pd3 1.0 21 pd2 1.2}
} -result 0.300

test worst-lead {leads of 0.2 ns at edge 3 and 0.1 ns at edge 20, then swapped} -body {
    list [figures early_lead_ns times {3 pd2e 0.5 20 pl2e 0.6}] \
        [figures early_lead_ns times {3 pd2e 0.6 20 pl2e 0.5}]
} -result {0.100 0.100}

test worst-toggle {a CMFB opening ahead of the summing side on cm1 (edge 7) or on cm2 (edge 6)} -body {
    list [figures cmfb_lag_ns times {7 cmfb 0.1}] [figures cmfb_lag_ns times {6 cmfb 0.1}]
} -result {-0.150 -0.150}

# BROKEN PATTERNS
test swapped-polarity {pa_b in phase with pa is an error and gives no figure} -body {
    figures {timing_errors nonoverlap_ns} same pa_b
} -result {20.000 missing}

test glitch {a 0.3 ns dip on a closed pa is an error} -body {
    figures {timing_errors nonoverlap_ns} glitch {10 pa 2.0 0.3}
} -result {1.000 missing}

test mid-phase-glitch {a 0.3 ns dip on pa 20 ns into the phase is an error} -body {
    figures {timing_errors nonoverlap_ns} glitch {10 pa 20 0.3}
} -result {1.000 missing}

test before-edge {pd3 opening 0.2 ns ahead of its edge is an error} -body {
    figures {timing_errors nonoverlap_ns} times {14 pd3 -0.2}
} -result {1.000 missing}

test missing-control {a core without pl3e gives no figure} -body {
    lrange [figures $all drop pl3e] 1 end
} -result {missing missing missing missing missing}

test missing-twin {a core without pl3, whose levels equal pl2_b's, gives no figure} -body {
    lrange [figures $all drop pl3] 1 end
} -result {missing missing missing missing missing}

test missing-wake {a core without wk gives no figure} -body {
    lrange [figures $all drop wk] 1 end
} -result {missing missing missing missing missing}

test missing-reset {a comparator clock that never falls is an error} -body {
    figures {timing_errors nonoverlap_ns} times {9 cmp_clk 8.5}
} -result {1.000 missing}

cleanupTests
