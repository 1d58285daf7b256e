#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root model records.tcl]
source [file join $root model measure.tcl]

proc fail {message} {
    puts stderr "codes: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# The model's settling block deck runs at 24 MHz, so the model is set
# beside the transistors at that clock only.
set model_clock 24e6
set clock $model_clock
if {[info exists env(SIGNOFF_FCLK)] && $env(SIGNOFF_FCLK) ne ""} {
    set clock $env(SIGNOFF_FCLK)
}

# TRANSISTORS
# The eight-code deck, zero input first, and its code errors.
if {[catch {
    set text [blocks::run codes $folder]
    set transistors [blocks::eight_codes $text]
    set vref [blocks::figure $text vref_v]
} message]} {
    fail $message
}
if {[catch {exec tclsh [file join $root benches codes_post.tcl] [file join $folder codes.log]} errors]} {
    fail "the code errors failed: $errors"
}
puts [format "vref_v = %.6g" $vref]
set k 0
foreach conversion $transistors {
    puts [format "vin_%d = %.9g" $k [lindex $conversion 0]]
    puts [format "code_%d = %d" $k [lindex $conversion 1]]
    incr k
}
puts $errors

if {abs($clock - $model_clock) > 1} {
    puts [format "model not run: the clock is %.4g Hz and the model's settling deck runs at %.4g Hz" \
        $clock $model_clock]
    exit 0
}

# MODEL
# The same inputs, noiseless as the transient run is, with the block
# decks' parameters at this corner and sample.
if {[catch {
    lassign [blocks::parameters $folder] parameters curve
    set parameter_file [file join $folder model.params]
    blocks::write_parameters $parameter_file $parameters $curve
    set inputs [file join $folder inputs.txt]
    set channel [open $inputs w]
    foreach conversion $transistors {
        puts $channel [format "%.12g" [lindex $conversion 0]]
    }
    close $channel
    set image [records::compile $folder]
    set record [records::run $image $folder eight_codes 9 +params=$parameter_file +noiseless \
        +mode=list +inputs=$inputs]
    set model [measure::read_conversions $record]
    set result [measure::code_differences $transistors $model]
} message]} {
    fail $message
}

# AGREEMENT
# Offset removed from both, as in the code errors.
set k 0
foreach conversion $transistors twin $model {
    puts [format "vin %+.6f V: transistors %4d, model %4d" [lindex $conversion 0] [lindex $conversion 1] [lindex $twin 1]]
    puts [format "model_code_%d = %d" $k [lindex $twin 1]]
    incr k
}
puts [format "difference_lsb = %d" [dict get $result difference_lsb]]
