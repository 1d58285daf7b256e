package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches noise_post.tcl]
set cases [file join $root tests cases noise_post]

# Runs the script on a case at a temperature, returning exit status and output.
proc post {case temperature} {
    global script cases env
    set env(SIGNOFF_TEMP) $temperature
    set status 0
    if {[catch {exec tclsh $script [file join $cases $case] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc figure {output} {
    if {![regexp {input_uv = ([0-9.]+)} $output -> value]} {
        return none
    }
    return $value
}

# The contributors listed, each as {device share}.
proc contributors {output} {
    set list {}
    foreach line [split $output "\n"] {
        if {[regexp {^  (x\S+)\s+([0-9.]+) %$} $line -> device share]} {
            lappend list [list $device $share]
        }
    }
    return $list
}

# KNOWN ANSWERS
test hot {sampling, load and amplifier terms at 85 C} -body {
    lassign [post good.log 85] status output
    list $status [expr {abs([figure $output] - 140.77) < 0.05}]
} -result {0 1}

test cold {kT scales with the run temperature} -body {
    lassign [post good.log 27] status output
    list $status [expr {abs([figure $output] - 130.95) < 0.05}]
} -result {0 1}

test louder {twice the output noise raises only the amplifier term} -body {
    lassign [post louder/run.log 85] status output
    list $status [expr {abs([figure $output] - 172.67) < 0.05}]
} -result {0 1}

test estimate {the run says the figure is an estimate} -body {
    lassign [post good.log 85] status output
    string match {*estimate from .noise and kT/C*} $output
} -result 1

# CONTRIBUTORS
# The stub spectra are flat from 100 kHz to 10 MHz except xbinp, whose
# density falls as the square root of frequency. Generator entries beside
# a device's own entry must not count again.
set largest {{xota.xinp 45.8} {xota.xsinkp 25.8} {xota.xbinp 13.3} {xota.xsrcp 11.5} {xota.xcmp 2.9}}

test largest {the five largest devices and their shares of the output noise power} -body {
    lassign [post good.log 85] status output
    list $status [contributors $output]
} -result [list 0 $largest]

test largest_reversed {the same five when the raw file lists the devices the other way round} -body {
    lassign [post reversed/run.log 85] status output
    list $status [contributors $output]
} -result [list 0 $largest]

test largest_repeated {a device whose noise comes in two entries, as from an extracted netlist, counts once with their sum} -body {
    lassign [post repeated/run.log 85] status output
    list $status [contributors $output] [expr {abs([figure $output] - 140.77) < 0.05}]
} -result [list 0 $largest 1]

test largest_louder {shares do not change when every density doubles} -body {
    lassign [post louder/run.log 85] status output
    list $status [contributors $output]
} -result [list 0 $largest]

test short_sum {devices that do not add up to the output noise give no figure} -body {
    lassign [post short_sum/run.log 85] status output
    list [expr {$status != 0}] [string match {*add up*} $output] [figure $output]
} -result {1 1 none}

test no_spectra {a run without its spectra gives no figure} -body {
    lassign [post no_spectra/run.log 85] status output
    list [expr {$status != 0}] [string match {*cannot read*noise_spectra.raw*} $output] [figure $output]
} -result {1 1 none}

test garbled_spectra {a density that is not a number gives no figure} -body {
    lassign [post garbled_spectra/run.log 85] status output
    list [expr {$status != 0}] [string match {*not a number*} $output] [figure $output]
} -result {1 1 none}

# BAD INPUTS
test missing {a missing value fails} -body {
    lassign [post missing.log 85] status output
    list [expr {$status != 0}] [string match {*no unit_capacitance*} $output] [figure $output]
} -result {1 1 none}

test garbled {a value that is not a number fails} -body {
    lassign [post garbled.log 85] status output
    list [expr {$status != 0}] [string match {*not a number*} $output] [figure $output]
} -result {1 1 none}

test absent {a log that does not exist fails} -body {
    lassign [post no_such.log 85] status output
    list [expr {$status != 0}] [string match {*cannot read*} $output]
} -result {1 1}

test bad_point {an operating point away from vcm gives no figure} -body {
    lassign [post bad_point.log 85] status output
    list [expr {$status != 0}] [figure $output]
} -result {1 none}

test silent_resistors {poly resistors without noise give no figure} -body {
    lassign [post silent_resistors/run.log 85] status output
    list [expr {$status != 0}] [string match {*resistors made no noise*} $output]
} -result {1 1}

test temperature {a garbled temperature fails} -body {
    lassign [post good.log hot] status output
    list [expr {$status != 0}] [string match {*SIGNOFF_TEMP*} $output]
} -result {1 1}

cleanupTests
