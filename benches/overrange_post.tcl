#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runlog.tcl]

set script overrange_post
set lsb_per_volt [expr {1024 / 0.8}]
set values [runlog::figures $script {vin_\d+|code_\d+|stray_valid}]

foreach name [dict keys $values] {
    if {![regexp {^(vin|code)_[0-5]$|^stray_valid$} $name]} {
        runlog::fail $script "$name does not belong to conversions 0 to 5"
    }
}
for {set k 0} {$k < 6} {incr k} {
    set code($k) [runlog::code $script $values code_$k]
    set vin($k) [runlog::value $script $values vin_$k]
}
set stray [runlog::value $script $values stray_valid]
if {$stray ni {0 1}} {
    runlog::fail $script "stray_valid must be 0 or 1, got $stray"
}

# CHECKS
# Conversion 0 is at 0 V, 1 at +110%, 2 at 0 V, 3 at -110%, 4 at 0 V, and 5
# at +50% after a reset in mid-conversion.
set expected_restart [expr {round($code(0) + $lsb_per_volt * ($vin(5) - $vin(0)))}]
set checks [list \
    clamp_high   [expr {$code(1) == 1023}] \
    zero_after_high [expr {abs($code(2) - $code(0)) <= 1}] \
    clamp_low    [expr {$code(3) == 0}] \
    zero_after_low [expr {abs($code(4) - $code(0)) <= 1}] \
    after_reset  [expr {abs($code(5) - $expected_restart) <= 2}] \
    no_stray_valid [expr {$stray == 0}]]

set failures 0
foreach {name passed} $checks {
    if {!$passed} {
        puts "missed: $name"
        incr failures
    }
}
puts "failures = $failures"
