#!/usr/bin/env tclsh

set script flow_report
set corners {slow fast}
set design ihp-sg13g2/sequencer/base

proc fail {message} {
    puts stderr "$::script: $message"
    exit 1
}

proc read_text {file_name} {
    if {[catch {open $file_name r} channel]} {
        fail "cannot read $file_name"
    }
    set text [read $channel]
    close $channel
    return $text
}

# OpenSTA gives 1e30 for a check that no path reaches.
proc slack {text where} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text] || abs($text) >= 1e29} {
        fail "$where is not a finite slack: '$text'"
    }
    return $text
}

if {$argc > 1} {
    fail "usage: tclsh benches/flow_report.tcl ?flow_folder?"
}
if {$argc == 1} {
    set flow [lindex $argv 0]
} else {
    set flow [file join [file dirname [file dirname [file normalize [info script]]]] build flow]
}

# ROUTING VIOLATIONS
# The metrics file is flat, one key to a line. The router writes its count
# after every run (again after an antenna repair), so the last one is taken.
set route_file [file join $flow logs $design 5_2_route.json]
set key detailedroute__route__drc_errors
set violations ""
foreach line [split [read_text $route_file] "\n"] {
    if {![regexp {^\s*"([^"]+)"\s*:(.*)$} $line -> name value] || $name ne $key} continue
    set violations [string trim [string trimright [string trim $value] ","]]
    if {![string is digit -strict $violations]} {
        fail "$key is not a count: '$violations'"
    }
}
if {$violations eq ""} {
    fail "$key is missing from $route_file"
}

# WORST SLACK OVER THE CORNERS
# The flow's own hook writes one section for each corner, each with the
# worst setup (max) and hold (min) slack on the routed, extracted design.
set slack_file [file join $flow reports $design 6_corner_slack.rpt]
set corner ""
set found [dict create]
foreach line [split [read_text $slack_file] "\n"] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[regexp {^Corner: (\S+)$} $line -> corner]} {
        if {[dict exists $found $corner]} {
            fail "corner $corner is reported more than once"
        }
        dict set found $corner {}
    } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> side value]} {
        if {$corner eq ""} {
            fail "worst slack $side comes before any corner"
        }
        if {[dict exists $found $corner $side]} {
            fail "worst slack $side is printed twice for corner $corner"
        }
        dict set found $corner $side [slack $value "worst slack $side at corner $corner"]
    } else {
        fail "cannot parse line in $slack_file: '$line'"
    }
}

foreach side {max min} {
    set worst($side) {}
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            fail "corner $corner is missing from $slack_file"
        }
        if {![dict exists $found $corner $side]} {
            fail "worst slack $side is missing for corner $corner"
        }
        lappend worst($side) [dict get $found $corner $side]
    }
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst(max)]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$worst(min)]]
