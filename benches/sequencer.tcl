#!/usr/bin/env tclsh

set script sequencer
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "$::script: $message"
    exit 1
}

proc write_file {file_name text} {
    set channel [open $file_name w]
    puts -nonewline $channel $text
    close $channel
}

# PATHS
if {[info exists env(SEQUENCER_RTL)] && $env(SEQUENCER_RTL) ne ""} {
    set rtl [file normalize $env(SEQUENCER_RTL)]
} else {
    set rtl [file join $root rtl sequencer.sv]
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build sequencer_bench]
}
if {![file readable $rtl]} {
    fail "cannot read $rtl"
}
file mkdir $work

# MODEL PARAMETERS
# Trip points crossed over, so that both comparators are high between them.
write_file [file join $work overlap.params] {threshold_hi -0.05
threshold_lo 0.05
}

# Trip points, DAC capacitors, reference, OTA and settling all off their
# ideal values and noise on, so that the digits differ from the ideal ones.
write_file [file join $work nonideal.params] {c2p 0.499e-12
c3p 0.501e-12
c2m 0.501e-12
c3m 0.500e-12
vref 0.398
threshold_hi 0.135
threshold_lo -0.07
settling 0.002
noise_sampling 100e-6
noise_residue 150e-6
ota_error -0.4 -0.0007
ota_error 0.0 0.0005
ota_error 0.4 0.0013
}

# COMPILE
foreach bench {sequencer_tb sequencer_reset_tb} {
    set log [file join $work $bench.compile.log]
    set status [catch {
        exec iverilog -g2012 -s $bench -o [file join $work $bench.vvp] $rtl \
            [file join $root model adc_model.sv] [file join $root model $bench.sv] >& $log
    }]
    if {$status} {
        fail "iverilog could not compile $bench, see $log"
    }
}

# RUN
# Each run prints its own count once and how many checks it made.
proc run {name bench count arguments} {
    set log [file join $::work $name.log]
    if {[catch {exec vvp -n [file join $::work $bench.vvp] {*}$arguments >& $log}]} {
        fail "$name did not run to its end, see $log"
    }
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel

    foreach figure [list $count checks] {
        set found [lsearch -all -inline -regexp $lines "^$figure = "]
        if {[llength $found] == 0} {
            fail "$name printed no $figure, see $log"
        }
        if {[llength $found] > 1} {
            fail "$name printed $figure more than once, see $log"
        }
        if {![regexp "^$figure = (\\d+)\$" [lindex $found 0] -> value]} {
            fail "$name printed a $figure that is not a count: '[lindex $found 0]'"
        }
        set figures($figure) $value
    }
    if {$figures(checks) == 0} {
        fail "$name made no check, see $log"
    }
    return $figures($count)
}

set failures 0
incr failures [run ideal sequencer_tb failures {+group=ideal}]
incr failures [run overlap sequencer_tb failures \
    [list +group=overlap +params=[file join $work overlap.params]]]
incr failures [run nonideal sequencer_tb failures \
    [list +group=nonideal +params=[file join $work nonideal.params] +seed=7]]
set unknown [run reset sequencer_reset_tb unknown_outputs {}]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
