package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests sequencer]
file mkdir $work
set bench [file join $work sequencer_tb.vvp]
exec iverilog -g2012 -o $bench [file join $root rtl sequencer.sv] \
    [file join $root tests cases sequencer sequencer_tb.sv]

# REFERENCE
proc reference_code {digits} {
    set raw 0
    foreach symbol [split $digits ""] {
        set raw [expr {2 * $raw + [dict get {p 1 z 0 m -1 b 0} $symbol]}]
    }
    set code [expr {($raw + 2050) >> 2}]
    return [expr {min(max($code, 0), 1023)}]
}

proc phase_state {phase} {
    if {$phase <= 1} {return 100}
    if {$phase % 2} {return 011}
    return 010
}

proc run_bench {args} {
    set lines [split [exec vvp -n $::bench {*}$args] "\n"]
    set log {}
    foreach line $lines {
        if {[regexp {^edge (\d+) rst (\S) state (\S+) valid (\S) code (\S+)} $line -> edge reset state valid code]} {
            lappend log [list $edge $reset $state $valid $code]
        } elseif {[regexp {^reset state (\S+) valid (\S)} $line -> state valid]} {
            lappend log [list reset - $state $valid -]
        }
    }
    return $log
}

# Every edge from the start of phase 0 after release must show the next
# phase's state, and valid must rise only at the start of phase 0.
proc check_frame {log release expected} {
    set problems {}
    set valids 0
    foreach entry $log {
        lassign $entry edge reset state valid code
        if {$edge eq "reset"} continue
        if {$edge < $release + 3} {
            set want_state 100
            set want_valid 0
        } else {
            set phase [expr {($edge - $release - 3) % 12}]
            set want_state [phase_state [expr {($phase + 1) % 12}]]
            set want_valid [expr {$phase == 0 && $edge >= $release + 15}]
        }
        if {$state ne $want_state} {lappend problems "edge $edge state $state, want $want_state"}
        if {$valid ne $want_valid} {lappend problems "edge $edge valid $valid, want $want_valid"}
        if {$valid eq "1"} {
            incr valids
            if {$code ne $expected} {lappend problems "edge $edge code $code, want $expected"}
        }
    }
    if {$valids == 0} {lappend problems "no valid code"}
    return $problems
}

proc conversion {digits} {
    set problems [check_frame [run_bench +digits=$digits] 4 [reference_code $digits]]
    if {[llength $problems]} {return $problems}
    return [reference_code $digits]
}

# KNOWN ANSWERS
test zero-digits {all zero digits give mid-scale} -body {
    conversion zzzzzzzzzzz
} -result 512

test both-decisions {hi and lo together count as zero} -body {
    conversion bbbbbbbbbbb
} -result 512

test mixed-digits {+1 at d1, -1 at d3, +1 at d11} -body {
    conversion pzmzzzzzzzp
} -result 704

test alternating-digits {alternating signs} -body {
    conversion pmpmpmpmpmp
} -result 683

test first-digit-sign {d1 = +1 and d1 = -1 land a quarter scale apart} -body {
    list [conversion pzzzzzzzzzz] [conversion mzzzzzzzzzz]
} -result {768 256}

test digit-weight-order {d10 moves the code by one step and d11 only rounds} -body {
    list [conversion zzzzzzzzzpz] [conversion zzzzzzzzzzp] [conversion zzzzzzzzmzz]
} -result {513 512 511}

test clamp-top {all +1 digits clamp at 1023} -body {
    conversion ppppppppppp
} -result 1023

test clamp-bottom {all -1 digits give 0} -body {
    conversion mmmmmmmmmmm
} -result 0

test below-clamp {raw 2044 is the last code below the clamp} -body {
    conversion pppppppppzm
} -result 1023

# VALID AND RESET
test valid-one-clock {valid is high for exactly one clock per conversion} -body {
    set log [run_bench +digits=pzmzzzzzzzp +conversions=3]
    set edges {}
    foreach entry $log {
        if {[lindex $entry 3] eq "1"} {lappend edges [lindex $entry 0]}
    }
    set edges
} -result {19 31 43}

test reset-mid-frame {reset in mid-frame shows phase 0 at once and restarts the frame} -body {
    set log [run_bench +digits=pzmzzzzzzzp +reset_at=12]
    set asynchronous [lsearch -inline -index 0 $log reset]
    set after [lsearch -all -inline -regexp -index 0 $log {^(1[3-9]|[2-9]\d)$}]
    list [lrange $asynchronous 2 3] [check_frame $after 14 704]
} -result {{100 0} {}}

test no-unknown-outputs {no output is unknown once reset has been asserted} -body {
    set unknown {}
    foreach entry [run_bench +digits=pmzbpmzbpmz] {
        if {[regexp {[xz]} [lrange $entry 2 4]]} {lappend unknown $entry}
    }
    set unknown
} -result {}

cleanupTests
