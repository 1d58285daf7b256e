package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests startup_bench]
file mkdir $work

# The bias draws a known current from its supply: a PWL of {us uA} points
# counted from the end of the supply ramp {tramp}, or a current that
# follows the supply. On a steady supply, in the operating point at time 0,
# it draws its design current, by default the PWL's last level: the deck's
# second bias on a steady supply reads it there. Its outputs are ideal
# levels, and the OTA and CMFB loads draw nothing.
proc stubs {current {design ""}} {
    set lines {}
    lappend lines ".subckt bias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss"
    if {$current eq "supply"} {
        lappend lines "Bdraw vdd vss I = 80u * v(vdd) / 1.2"
    } else {
        set points {0 0}
        foreach {time level} $current {
            lappend points "{tramp+${time}u}" ${level}u
        }
        lappend lines "Idraw vdd vss PWL([join $points])"
        if {$design eq ""} {
            set design [lindex $current end]
        }
        lappend lines "Bdesign vdd vss I = time <= 0 ? v(vdd) / {vdd} * ${design}u : 0"
    }
    foreach {node level} {vcm 0.55 thp 0.6 thm 0.5 vcmi 0.3 vbp 0.5 vbpc 0.4 vbn 0.5 vbnc 0.6 vbcm 0.5} {
        lappend lines "V$node $node vss $level"
    }
    lappend lines "Rrefp refp vss 400k" "Rrefn refn vss 400k" ".ends bias"
    lappend lines ".subckt ota inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss"
    lappend lines "Routp outp vss 1meg" "Routm outm vss 1meg" ".ends ota"
    lappend lines ".subckt cmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b wk wk_b vdd vss"
    lappend lines "Rvcmc vcmc vss 1meg" ".ends cmfb"
    join $lines "\n"
}

proc run_bench {current {vdd 1.2} {tramp ""} {design ""}} {
    set channel [open [file join $::root benches startup.sp] r]
    set deck [read $channel]
    close $channel
    regsub -all -line {^\.include.*$} $deck "" deck
    if {$tramp ne ""} {
        regsub -line {^\.param tramp\s*=.*$} $deck ".param tramp=$tramp" deck
    }
    set deck [string map [list "\n.end\n" "\n[stubs $current $design]\n.param vdd=$vdd\n.end\n"] $deck]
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
        if {[regexp {^(\w+) =(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {[string is double -strict $value]} {set value [format %.3f $value]}
            dict set figures $name $value
        }
    }
    return $figures
}

proc figures {current args} {
    set figures [run_bench $current {*}$args]
    set result {}
    foreach name {settle_us bias_ua} {
        if {[dict exists $figures $name]} {
            lappend result [dict get $figures $name]
        } else {
            lappend result missing
        }
    }
    return $result
}

# KNOWN ANSWERS
test ramp {80 uA reached 2 us after the ramp, within 5% at 1.95 us} -body {
    figures {1 0 2 80 30 80}
} -result {1.950 80.000}

test overshoot {100 uA at 2 us falling to 80 uA at 4 us is within 5% at 3.6 us} -body {
    figures {1 0 2 100 4 80 30 80}
} -result {3.600 80.000}

test undershoot {60 uA at 2 us rising to 80 uA at 4 us is within 5% at 3.6 us} -body {
    figures {1 0 2 60 4 80 30 80}
} -result {3.600 80.000}

test late {a bias that starts 6 us after the ramp reads past the 5 us limit} -body {
    figures {6 0 7 80 30 80}
} -result {6.950 80.000}

test supply {a current that follows the supply is settled when the ramp ends} -body {
    figures supply
} -result {0.000 80.000}

test slow-ramp {the same start-up after a 100 us ramp} -body {
    figures {1 0 2 80 30 80} 1.2 1e-4
} -result {1.950 80.000}

# DESIGN CURRENT FROM THE STEADY BIAS
test low-supply-high-current {106 uA at 1.08 V is in band when the steady bias draws 106 uA} -body {
    figures {1 0 2 106 30 106} 1.08
} -result {1.950 106.000}

test above-band {80 uA is out of band against a steady 49 uA} -body {
    figures {1 0 2 80 30 80} 1.08 "" 49
} -result {missing 80.000}

test below-band {80 uA is out of band against a steady 117 uA} -body {
    figures {1 0 2 80 30 80} 1.32 "" 117
} -result {missing 80.000}

test band-edges {within 0.8 to 1.25 of a steady 80 uA, 65 and 99 uA are in band} -body {
    list [lindex [figures {1 0 2 65 30 65} 1.2 "" 80] 0] [lindex [figures {1 0 2 99 30 99} 1.2 "" 80] 0]
} -result {1.950 1.950}

test dead-steady {a steady bias that draws nothing leaves no design current: no settling time} -body {
    figures {1 0 2 80 30 80} 1.2 "" 0
} -result {missing 80.000}

# DEAD OR WRONG BIAS
test dead {a bias that never starts gives no settling time} -body {
    figures {30 0}
} -result {missing 0.000}

test doubled {twice the design current gives no settling time} -body {
    figures {1 0 2 160 30 160} 1.2 "" 80
} -result {missing 160.000}

test halved {half the design current gives no settling time} -body {
    figures {1 0 2 40 30 40} 1.2 "" 80
} -result {missing 40.000}

cleanupTests
