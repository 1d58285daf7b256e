# Runs every tests/*.test in its own tclsh and adds up what tcltest reports.
# A file that crashes or prints no totals counts as a failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach test_file [lsort [glob -directory $here *.test]] {
    set name [file tail $test_file]
    catch {exec tclsh $test_file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            lappend broken "$name skipped $skip"
            incr failed $skip
        }
    } else {
        lappend broken "$name printed no totals"
        incr failed
    }
}

foreach line $broken {
    puts "broken: $line"
}
set summary "unit: $passed passed, $failed failed"
file mkdir [file join [file dirname $here] build]
set channel [open [file join [file dirname $here] build unit.summary] w]
puts $channel $summary
close $channel
puts $summary
exit [expr {$failed > 0}]
