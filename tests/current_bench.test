package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck_helpers.tcl]
set work [file join $root build tests current_bench]
file mkdir $work

# The core draws a known current from vdd: a PWL of {time uA} points, each
# time counted in conversions from the deck's {tstart}. It holds the
# latch nodes that the deck sets in its operating point, and its CMFB
# phase state either rests on vss or, through two equal resistors, at
# half the supply once the operating point lets it go.
proc stub {current {share low}} {
    set lines {}
    lappend lines ".subckt current_stub_phases vdd vss"
    foreach node {wake sample_x amplify_x f2_x g2_x g3_x lp_x ln_x lz_x} {
        lappend lines "R$node $node vss 1meg"
    }
    lappend lines "Rshare share vss 1meg"
    if {$share eq "middle"} {
        lappend lines "Rshare_up share vdd 1meg"
    }
    lappend lines ".ends current_stub_phases"
    lappend lines ".subckt current_stub_comparator vss"
    foreach node {xp xm hold held} {
        lappend lines "R$node $node vss 1meg"
    }
    lappend lines ".ends current_stub_comparator"
    lappend lines ".subckt adc_core vinp vinm refp refn vcm clk rst_n sample_next amplify_next swap_next hi lo vdd vss"
    lappend lines "Vvcm vcm vss 0.55"
    foreach node {vinp vinm refp refn clk rst_n sample_next amplify_next swap_next hi lo} {
        lappend lines "R$node $node vss 1meg"
    }
    set points {}
    foreach {time level} $current {
        lappend points "{tstart+$time*tframe}" ${level}u
    }
    lappend lines "Idraw vdd vss PWL(0 [lindex $current 1]u [join $points])"
    lappend lines "Xphases vdd vss current_stub_phases"
    lappend lines "Xhi vss current_stub_comparator"
    lappend lines "Xlo vss current_stub_comparator"
    lappend lines ".ends adc_core"
    lappend lines ".subckt sequencer clk rst_n hi lo sample_next amplify_next swap_next"
    lappend lines "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid vdd vss"
    foreach node {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid} {
        lappend lines "R$node $node vss 1meg"
    }
    lappend lines ".ends sequencer"
    join $lines "\n"
}

proc printed {args} {
    set deck [bench_deck $::root current.sp]
    set deck [string map [list "\n.end\n" "\n[stub {*}$args]\n.param vdd=1.2\n.end\n"] $deck]
    set path [file join $::work deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $::work deck.log] w]
    puts -nonewline $channel $output
    close $channel
    regexp -all -line -inline {^\w+ =.*$} $output
}

# The supply figure in mA, to 4 decimals, or the lines printed instead.
proc figure {args} {
    set lines [printed {*}$args]
    if {[regexp {^supply_ma = (\S+)$} [lindex $lines 0] -> value] && [string is double -strict $value]} {
        return [format %.4f $value]
    }
    return $lines
}

# KNOWN ANSWERS
test steady {a steady 500 uA reads 0.5 mA} -body {
    figure {0 500 3 500}
} -result 0.5000

test window {900 uA up to the middle of the first conversion and 100 uA from the middle of the second leave the 500 uA between} -body {
    figure {0 900 0.499 900 0.5 500 1.5 500 1.501 100 3 100}
} -result 0.5000

test ramp {a current that rises from 400 to 600 uA over the window reads its mean} -body {
    figure {0 400 0.5 400 1.5 600 3 600}
} -result 0.5000

# CMFB PHASE STATE
test share-undefined {a CMFB phase state at half the supply at release gives no figure} -body {
    figure {0 500 3 500} middle
} -result {}

cleanupTests
