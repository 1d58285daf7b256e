package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests thresholds_bench]
file mkdir $work

# Each comparator becomes an ideal edge-triggered one: it decides
# (inp - inm) - (thp - thm) > offset at the rising clock, holds the decision
# like the SR latch, and puts it out through a 1 ns delay line. The bench's
# Xhi and Xlo get cells of their own so that their offsets can differ.
# Options per side: offset in mV, swap (signal or threshold pair swapped
# inside the cell) and load in ohm from vdd.
proc comparator {name offset swap load} {
    set pair "v(inp) - v(inm)"
    set threshold "v(thp) - v(thm)"
    if {$swap eq "signal"} {set pair "v(inm) - v(inp)"}
    if {$swap eq "threshold"} {set threshold "v(thm) - v(thp)"}
    set lines {}
    lappend lines ".subckt $name inp inm thp thm clk out vdd vss"
    lappend lines "Bdecide decide vss V = (($pair) - ($threshold) > [expr {$offset / 1000.0}]) ? 2*v(vdd) : 0"
    lappend lines "Smaster decide master vss clk ${name}_track" "Cmaster master vss 1p"
    # The slave copies a buffered master, so no charge is shared between them.
    lappend lines "Ebuffer buffer vss master vss 1"
    lappend lines "Sslave buffer slave clk vss ${name}_hold" "Cslave slave vss 1p"
    lappend lines "Edrive drive vss slave vss 1" "Rsource drive line 50"
    lappend lines "Tline line vss out vss z0=50 td=1n" "Rend out vss 50"
    lappend lines "Rsupply vdd vss $load"
    lappend lines ".model ${name}_track sw vt=-0.5 vh=0 ron=1 roff=1e12"
    lappend lines ".model ${name}_hold sw vt=0.7 vh=0 ron=1 roff=1e12"
    lappend lines ".ends $name"
    join $lines "\n"
}

proc stubs {options} {
    set lines {}
    foreach side {hi lo} {
        lappend lines [comparator comparator_$side [dict get $options ${side}_offset] \
            [dict get $options ${side}_swap] [dict get $options ${side}_load]]
    }
    lappend lines ".subckt bias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss"
    lappend lines "Vvcm vcm vss 0.55" "Vthp thp vss 0.6" "Vthm thm vss 0.5" "Vvcmi vcmi vss 0.3"
    foreach node {vbp vbpc vbn vbnc vbcm} {lappend lines "V$node $node vss 0.5"}
    lappend lines "Rrefp refp vss 400k" "Rrefn refn vss 400k" ".ends bias"
    lappend lines ".subckt sg13g2_inv_1 Y A VDD VSS" "Cinput A VSS 3f" "Routput Y VSS 1meg" ".ends sg13g2_inv_1"
    lappend lines ".subckt cparasitic PLUS MINUS c=1f" "Cwire PLUS MINUS {c}" ".ends cparasitic"
    join $lines "\n"
}

# The bench's printed figures and messages with the stub cells.
proc run_bench {args} {
    set options [dict merge {hi_offset 0 lo_offset 0 hi_swap "" lo_swap "" hi_load 24k lo_load 24k} $args]
    set channel [open [file join $::root benches thresholds.sp] r]
    set deck [read $channel]
    close $channel
    regsub -all -line {^\.include.*$} $deck "" deck
    regsub -all -line {^(X(hi|lo)\s.*\s)comparator\s*$} $deck {\1comparator_\2} deck
    set deck [string map [list "\n.end\n" "\n[stubs $options]\n.param vdd=1.2\n.end\n"] $deck]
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

proc figure {figures name} {
    if {![dict exists $figures $name]} {return missing}
    return [dict get $figures $name]
}

# The search ends on a 0.39 mV bracket and reports its middle.
proc trips {value trip} {
    if {![string is double -strict $value]} {return $value}
    expr {abs($value - $trip) <= 0.2}
}

# KNOWN ANSWERS
test ideal {comparators at the ladder taps trip at +/-100 mV without errors} -body {
    set figures [run_bench]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 100] [trips [figure $figures lo_mv] -100]
} -result {0 1 1}

test unequal {offsets of -12 and +17 mV give hi at 88 mV and lo at -117 mV} -body {
    set figures [run_bench hi_offset -12 lo_offset 17]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 88] [trips [figure $figures lo_mv] -117]
} -result {0 1 1}

test unequal-swapped {the same offsets on the other sides give hi at 117 mV and lo at -88 mV} -body {
    set figures [run_bench hi_offset 17 lo_offset -12]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 117] [trips [figure $figures lo_mv] -88]
} -result {0 1 1}

test offsets {offsets from the ladder's 100 mV keep their signs: hi -12 mV, lo -17 mV} -body {
    set figures [run_bench hi_offset -12 lo_offset 17]
    list [trips [figure $figures hi_offset_mv] -12] [trips [figure $figures lo_offset_mv] -17]
} -result {1 1}

test offsets-swapped {hi +17 mV, lo +12 mV} -body {
    set figures [run_bench hi_offset 17 lo_offset -12]
    list [trips [figure $figures hi_offset_mv] 17] [trips [figure $figures lo_offset_mv] 12]
} -result {1 1}

test range-edge {a hi at 195 mV is still found} -body {
    set figures [run_bench hi_offset 95]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 195]
} -result {1 1}

test decision-delay {the 1 ns delay line is read as the decision time} -body {
    set delay [figure [run_bench] decide_ns]
    expr {$delay > 1.0 && $delay < 1.1}
} -result 1

test current {two comparators of 50 uA each} -body {
    format %.1f [figure [run_bench] comparators_ua]
} -result 100.0

test current-unequal {50 uA and 25 uA} -body {
    format %.1f [figure [run_bench lo_load 48k] comparators_ua]
} -result 75.0

# WRONG DECISIONS
test late-hi {hi at 130 mV still decides +150 mV right} -body {
    set figures [run_bench hi_offset 30]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 130]
} -result {0 1}

test early-lo {lo at +10 mV fails at zero and is never seen low in its range} -body {
    set figures [run_bench lo_offset -110]
    list [figure $figures decision_errors] [figure $figures lo_mv]
} -result {1 missing}

test signal-swapped {a hi with its signal pair swapped decides at -100 mV} -body {
    set figures [run_bench hi_swap signal]
    list [figure $figures decision_errors] [figure $figures hi_mv] [trips [figure $figures lo_mv] -100]
} -result {2 missing 1}

test threshold-swapped {a lo with its threshold pair swapped trips below +100 mV} -body {
    set figures [run_bench lo_swap threshold]
    list [figure $figures decision_errors] [figure $figures lo_mv]
} -result {1 missing}

# NO TRIP
test dead-hi {a hi that never trips gives no hi_mv} -body {
    set figures [run_bench hi_offset 1000]
    list [figure $figures decision_errors] [figure $figures hi_mv] [figure $figures hi_offset_mv] [trips [figure $figures lo_mv] -100]
} -result {1 missing missing 1}

test beyond-range {a hi at 205 mV is outside the search and gives no hi_mv} -body {
    set figures [run_bench hi_offset 105]
    list [figure $figures decision_errors] [figure $figures hi_mv]
} -result {1 missing}

test dead-lo {a lo that never trips gives no lo_mv} -body {
    set figures [run_bench lo_offset 1000]
    list [figure $figures decision_errors] [trips [figure $figures hi_mv] 100] [figure $figures lo_mv]
} -result {1 1 missing}

test no-comparators {a deck with no comparator cells gives no trip point} -body {
    set channel [open [file join $root benches thresholds.sp] r]
    set deck [read $channel]
    close $channel
    regsub -all -line {^X(hi|lo)\s.*$} $deck "" deck
    set deck [string map [list "\n.end\n" "\n[stubs {hi_offset 0 lo_offset 0 hi_swap {} lo_swap {} hi_load 1 lo_load 1}]\n.param vdd=1.2\n.end\n"] $deck]
    set path [file join $work bare.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    list [regexp -line {^hi_mv = } $output] [regexp -line {^lo_mv = } $output]
} -result {0 0}

cleanupTests
