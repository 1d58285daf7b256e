#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root model records.tcl]
source [file join $root model measure.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# RECORDS
# The noiseless ramp gives 17 hits per code. The sine of 1,024 conversions
# carries 509 cycles, 994 kHz at 2 MS/s.
set hits_per_code 17
set sine_conversions 1024
set sine_cycles 509
set sine_amplitude 0.39

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set seed 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}

# BLOCK DECKS
if {[catch {blocks::parameters $folder} result]} {
    fail $result
}
lassign $result parameters curve
set parameter_file [file join $folder model.params]
blocks::write_parameters $parameter_file $parameters $curve
foreach name $blocks::names {
    puts [format "parameter %-15s %.6g" $name [dict get $parameters $name]]
}
puts [format "OTA error curve: %d points, output reached +/-%.3f V" [llength $curve] [dict get $parameters reach]]

# MODEL
if {[catch {
    set image [records::compile $folder]
    set ramp [records::ramp $image $folder $parameter_file $hits_per_code]
    set sine [records::run $image $folder sine $sine_conversions +params=$parameter_file +seed=$seed \
        +mode=sine +amplitude=$sine_amplitude +cycles=$sine_cycles +conversions=$sine_conversions]
    set linearity [measure::linearity [measure::read_conversions $ramp]]
    set spectrum [measure::sndr [measure::read_conversions $sine] $sine_cycles]
} message]} {
    fail $message
}

# FIGURES
# INL is taken against the end-point line through the first and last code
# transitions of the noiseless ramp.
puts [format "worst INL at code %d, worst DNL at code %d, %.1f hits per code" \
    [dict get $linearity worst_inl_code] [dict get $linearity worst_dnl_code] [dict get $linearity hits_per_code]]
puts [format "inl_lsb = %.4f" [dict get $linearity inl_lsb]]
puts [format "dnl_lsb = %.4f" [dict get $linearity dnl_lsb]]
puts [format "missing_codes = %d" [dict get $linearity missing_codes]]
puts [format "sndr_db = %.3f" [dict get $spectrum sndr_db]]
