#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "codes_post: $message"
    exit 1
}

set conversions 9
set lsb_per_fullscale 1024

# READ THE RUN LOG
if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set log_file [file join $::env(SIGNOFF_DIR) run.log]
if {[catch {open $log_file r} channel]} {
    fail "cannot read $log_file"
}
set lines [split [read $channel] "\n"]
close $channel

# COLLECT FIGURES
# Only lines that start with one of our names count, so the echoed deck and
# the measure listing cannot be taken for a result.
set values [dict create]
foreach line $lines {
    if {![regexp {^\s*(vref_v|vin_\d+|code_\d+)\s*=\s*(.*?)\s*$} $line -> name text]} continue
    if {[dict exists $values $name]} {
        fail "$name is printed more than once"
    }
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        fail "$name is not a finite number: '$text'"
    }
    dict set values $name $text
}

if {![dict exists $values vref_v]} {
    fail "vref_v is missing"
}
set vref [dict get $values vref_v]
if {$vref <= 0} {
    fail "vref_v must be positive, got $vref"
}

set expected [list vref_v]
for {set k 0} {$k < $conversions} {incr k} {
    lappend expected vin_$k code_$k
}
foreach name [dict keys $values] {
    if {$name ni $expected} {
        fail "$name does not belong to conversions 0 to [expr {$conversions - 1}]"
    }
}

# ngspice may print a code as 5.12e+02, so any integral value is taken.
for {set k 0} {$k < $conversions} {incr k} {
    foreach name [list vin_$k code_$k] {
        if {![dict exists $values $name]} {
            fail "$name is missing"
        }
    }
    set code [dict get $values code_$k]
    if {$code != round($code) || $code < 0 || $code > 1023} {
        fail "code_$k must be an integer from 0 to 1023, got $code"
    }
    set vin($k) [dict get $values vin_$k]
    set codes($k) [expr {round($code)}]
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
