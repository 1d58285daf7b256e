# Reads a bench deck for a test with its wake-up written in and every other
# include dropped, so that a stub core can stand in.

proc bench_deck {root name} {
    set channel [open [file join $root benches $name] r]
    set deck [read $channel]
    close $channel
    set channel [open [file join $root benches wakeup.inc] r]
    set wakeup [read $channel]
    close $channel
    set deck [string map [list ".include wakeup.inc\n" $wakeup] $deck]
    regsub -all -line {^\.include.*$} $deck "" deck
    return $deck
}
