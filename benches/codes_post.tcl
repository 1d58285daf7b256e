#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runlog.tcl]

set script codes_post
set conversions 9
set lsb_per_fullscale 1024

# READ THE RUN LOG
# The eight-code deck's log, given as the argument, or the run's own.
set values [runlog::figures $script {vref_v|vin_\d+|code_\d+} [lindex $argv 0]]

set expected [list vref_v]
for {set k 0} {$k < $conversions} {incr k} {
    lappend expected vin_$k code_$k
}
foreach name [dict keys $values] {
    if {$name ni $expected} {
        runlog::fail $script "$name does not belong to conversions 0 to [expr {$conversions - 1}]"
    }
}

set vref [runlog::value $script $values vref_v]
if {$vref <= 0} {
    runlog::fail $script "vref_v must be positive, got $vref"
}
for {set k 0} {$k < $conversions} {incr k} {
    set vin($k) [runlog::value $script $values vin_$k]
    set codes($k) [runlog::code $script $values code_$k]
}

# CODE ERRORS
# The zero-input conversion removes the offset, and the gain error is kept.
set worst 0.0
set report {}
for {set k 1} {$k < $conversions} {incr k} {
    set ideal [expr {$lsb_per_fullscale * ($vin($k) - $vin(0)) / (2.0 * $vref)}]
    set error [expr {($codes($k) - $codes(0)) - $ideal}]
    lappend report [format "codeerr_%d = %.4f" $k $error]
    set worst [expr {max($worst, abs($error))}]
}

foreach line $report {
    puts $line
}
puts [format "error_lsb = %.4f" $worst]
