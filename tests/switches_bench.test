package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests switches_bench]
file mkdir $work

# The array with every switch replaced by an ideal one of known resistance.
# Each transistor or transmission gate of circuits/array.spice becomes a
# voltage-controlled switch on the same nodes, closed by the same control,
# so the bench's probing and classes are tested on the real wiring.
proc stub_array {resistances {drop ""}} {
    set channel [open [file join $::root circuits array.spice] r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set stub {}
    set models {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "array"} {
            set inside 1
            lappend stub $line
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} {
            lappend stub ".ends array"
            break
        }
        set name [lindex $words 0]
        if {$name eq $drop} continue
        set ohms [expr {[dict exists $resistances $name] ? [dict get $resistances $name] : 1000}]
        set kind ""
        foreach word $words {
            if {$word in {array_tg array_ns sg13_lv_nmos sg13_lv_pmos}} {set kind $word}
        }
        lassign $words - n1 n2 n3
        switch -- $kind {
            array_tg - array_ns {lappend stub "S$name $n1 $n2 $n3 0 sw$name"}
            sg13_lv_nmos {lappend stub "S$name $n1 [lindex $words 3] $n2 0 sw$name"}
            sg13_lv_pmos {lappend stub "S$name $n1 [lindex $words 3] vdd $n2 sw$name"}
            default continue
        }
        lappend models ".model sw$name sw vt=0.6 vh=0 ron=$ohms roff=1e12"
    }
    return [join [concat $stub $models] "\n"]
}

# The bench's figures with the stub array, as a dict, or the ngspice error.
proc run_bench {resistances {drop ""}} {
    set channel [open [file join $::root benches switches.sp] r]
    set deck [read $channel]
    close $channel
    set deck [string map [list ".end\n" "[stub_array $resistances $drop]\n.param vdd=1.2\n.end\n"] $deck]
    set path [file join $::work deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(ron_\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.3f $value]
        }
    }
    return $figures
}

proc figure {resistances name} {
    set figures [run_bench $resistances]
    if {![dict exists $figures $name]} {return "missing"}
    return [dict get $figures $name]
}

# KNOWN ANSWERS
test uniform {every switch at 1 kohm reads 1 kohm in every class} -body {
    set figures [run_bench {}]
    lsort -unique [dict values $figures]
} -result 1.000

test feedback {a 3 kohm feedback gate is the loop's and the worst} -body {
    set figures [run_bench {XSAP 3000}]
    list [dict get $figures ron_loop_kohm] [dict get $figures ron_max_kohm] [dict get $figures ron_dac_kohm]
} -result {3.000 3.000 1.000}

test halved {a 500 ohm input gate is not taken for the worst} -body {
    figure {XSIP1 500} ron_max_kohm
} -result 1.000

test reference {the refp PMOS is read on its own line} -body {
    figure {XDPPP 4000} ron_reference_kohm
} -result 4.000

test summing {a summing-side switch lands in its own class} -body {
    figure {XD3EP 1500} ron_summing_kohm
} -result 1.500

# WORST OF TWO, BOTH ORDERS
test worst-loop {3 kohm in the loop and 2 kohm on the DAC give 3} -body {
    figure {XSL3P 3000 XDZ 2000} ron_max_kohm
} -result 3.000

test worst-dac {2 kohm in the loop and 3 kohm on the DAC give 3} -body {
    figure {XSL3P 2000 XDZ 3000} ron_max_kohm
} -result 3.000

# BROKEN INPUT
test missing-switch {a missing feedback switch reads as open, far above the limit} -body {
    set figures [run_bench {} XSAP]
    list [expr {[dict get $figures ron_loop_kohm] > 1e6}] [expr {[dict get $figures ron_max_kohm] > 1e6}]
} -result {1 1}

test no-array {a deck with no array gives no figure} -body {
    set channel [open [file join $root benches switches.sp] r]
    set deck [read $channel]
    close $channel
    set path [file join $work bare.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map [list ".end\n" ".param vdd=1.2\n.end\n"] $deck]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    regexp {ron_max_kohm = } $output
} -result 0

cleanupTests
