package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set include [file join $root benches read_code.inc]
set work [file join $root build tests read_code]
file mkdir $work

# Runs the code reader on DC levels: levels is a list of ten bit voltages,
# code0 first, and "" leaves that bit's node out. Returns "strobe code".
proc read_code {levels {valid 1.2}} {
    set channel [open $::include r]
    set reader [read $channel]
    close $channel
    set deck "code reader test\nVvalid valid 0 $valid\nRvalid valid 0 1k\n"
    set bit 0
    foreach level $levels {
        if {$level ne ""} {
            append deck "Vcode$bit code$bit 0 $level\nRcode$bit code$bit 0 1k\n"
        }
        incr bit
    }
    append deck ".control\ntran 1n 20n\nlet half = 0.6\nlet tread = 10n\n$reader"
    append deck "echo \"result \$&strobe \$&code\"\n.endc\n.end\n"
    set path [file join $::work deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    if {![regexp -line {^result (\S+) (\S+)$} $output -> strobe code]} {
        return "no result"
    }
    return [list [expr {$strobe > 0.6}] [expr {int($code)}]]
}

proc levels {code} {
    set result {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend result [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
    }
    return $result
}

# KNOWN ANSWERS
test six {code 6 reads 6, not its bit reverse 384} -body {
    read_code [levels 6]
} -result {1 6}

test reverse {code 384 reads 384} -body {
    read_code [levels 384]
} -result {1 384}

test mixed {code 700 reads 700} -body {
    read_code [levels 700]
} -result {1 700}

test ends {codes 0 and 1023} -body {
    list [read_code [levels 0]] [read_code [levels 1023]]
} -result {{1 0} {1 1023}}

test threshold {a bit just above half the supply is a one, just below a zero} -body {
    list [read_code [lreplace [levels 0] 3 3 0.65]] [read_code [lreplace [levels 0] 3 3 0.55]]
} -result {{1 8} {1 0}}

test strobe-low {a low valid reads as no strobe} -body {
    read_code [levels 700] 0.0
} -result {0 700}

# UNREADABLE INPUT
test missing-bit {a bit whose node is missing gives code -1} -body {
    read_code [lreplace [levels 700] 4 4 ""]
} -result {1 -1}

test missing-last-bit {the last bit missing also gives -1} -body {
    read_code [lreplace [levels 1023] 9 9 ""]
} -result {1 -1}

cleanupTests
