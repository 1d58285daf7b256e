# Reads a bench deck for a test with the bench includes (*.inc) written in
# and every other include dropped, so that a stub core can stand in.

proc bench_deck {root name} {
    set channel [open [file join $root benches $name] r]
    set deck [read $channel]
    close $channel
    return [inline_includes $root $deck]
}

proc inline_includes {root deck} {
    set lines {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\.include\s+(\S+\.inc)\s*$} $line -> include]} {
            set channel [open [file join $root benches $include] r]
            set text [read $channel]
            close $channel
            lappend lines [string trimright [inline_includes $root $text] "\n"]
        } elseif {![regexp {^\.include} $line]} {
            lappend lines $line
        }
    }
    join $lines "\n"
}

# Runs a deck with the clock and reset written out, and returns the times
# of the rising clock edges, the release of rst_n and the deck's tedge, all
# in clock periods of 41.6667 ns. A deck that runs more than one transient
# is read in the plot named, or else in its last.
proc clock_edges {deck work {plot ""}} {
    set data [file join $work clock.txt]
    set select [expr {$plot eq "" ? "" : "setplot $plot\n"}]
    set probe ".save v(clk) v(rst_n)\n.control\n${select}wrdata $data v(clk) v(rst_n)\necho \"tedge = \$&tedge\"\n.endc\n.end\n"
    set deck [string map [list "\n.end\n" "\n$probe"] $deck]
    set path [file join $work clock.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    regexp -line {^tedge = (\S+)$} $output -> tedge
    set channel [open $data r]
    set rows [split [string trim [read $channel]] "\n"]
    close $channel
    set period 41.6667e-9
    set edges {}
    set release {}
    set clock_before 1.2
    set reset_before 0
    foreach row $rows {
        lassign $row time clock - reset
        if {$clock_before < 0.6 && $clock >= 0.6} {lappend edges [expr {$time / $period}]}
        if {$release eq "" && $reset_before < 0.6 && $reset >= 0.6} {set release [expr {$time / $period}]}
        set clock_before $clock
        set reset_before $reset
    }
    dict create edges $edges release $release tedge [expr {$tedge / $period}]
}
