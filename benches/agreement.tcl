#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root model records.tcl]
source [file join $root model measure.tcl]

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    # TRANSISTORS
    # The eight-code deck of the codes bench, zero input first.
    set text [blocks::run codes $folder]
    set transistors {}
    for {set k 0} {$k < 9} {incr k} {
        set code [blocks::figure $text code_$k]
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "code_$k is $code, not a code"
        }
        lappend transistors [list [blocks::figure $text vin_$k] [expr {round($code)}]]
    }

    # MODEL
    # The same inputs, noiseless as the transient run is, with the block
    # decks' parameters at this corner.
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

# FIGURES
# Offset removed from both, as in the eight-code rows.
foreach conversion $transistors twin $model {
    puts [format "vin %+.6f V: transistors %4d, model %4d" [lindex $conversion 0] [lindex $conversion 1] [lindex $twin 1]]
}
puts [format "difference_lsb = %d" [dict get $result difference_lsb]]
