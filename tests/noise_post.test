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
    lassign [post louder.log 85] status output
    list $status [expr {abs([figure $output] - 172.67) < 0.05}]
} -result {0 1}

test estimate {the run says the figure is an estimate} -body {
    lassign [post good.log 85] status output
    string match {*estimate from .noise and kT/C*} $output
} -result 1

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
    lassign [post silent_resistors.log 85] status output
    list [expr {$status != 0}] [string match {*resistors made no noise*} $output]
} -result {1 1}

test temperature {a garbled temperature fails} -body {
    lassign [post good.log hot] status output
    list [expr {$status != 0}] [string match {*SIGNOFF_TEMP*} $output]
} -result {1 1}

cleanupTests
