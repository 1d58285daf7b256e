source [file join [file dirname [file normalize [info script]]] post_helpers.tcl]

set script [file join $root benches flow_report.tcl]

# Each case is staged as a flow folder, with its files where the flow
# writes them.
set cases [file join $root build tests flow_report]
set design ihp-sg13g2/sequencer/base
file delete -force $cases
foreach case_folder [glob -type d [file join $root tests cases flow_report *]] {
    set folder [file join $cases [file tail $case_folder]]
    file mkdir [file join $folder logs $design] [file join $folder reports $design]
    foreach {name place} {5_2_route.json logs 6_corner_slack.rpt reports} {
        set source [file join $case_folder $name]
        if {[file exists $source]} {
            file copy $source [file join $folder $place $design $name]
        }
    }
}

# The exit status, the figures printed and the other messages.
proc report {case} {
    set status [catch {exec tclsh $::script [file join $::cases $case] 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set figures {}
    set messages {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {$line ne "" && $line ne "child process exited abnormally"} {
            lappend messages $line
        }
    }
    return [list $code $figures [join $messages "\n"]]
}

proc figures {case} {
    lassign [report $case] code figures message
    if {$code != 0} {return "exit $code: $message"}
    return $figures
}

proc refused_flow {case} {
    lassign [report $case] code figures message
    list [expr {$code != 0}] [llength $figures] $message
}

# KNOWN ANSWER
test known {the three figures in order, setup worst at slow and hold at fast} -body {
    figures known
} -result {route_violations 0 setup_slack_ns 8.6305 hold_slack_ns 0.1141}

# WORST OF UNEQUAL CORNERS
test slow-worse {setup and hold both worst at the slow corner} -body {
    figures slow_worse
} -result {route_violations 0 setup_slack_ns 7.2500 hold_slack_ns 0.0820}

test fast-worse {setup and hold both worst at the fast corner} -body {
    figures fast_worse
} -result {route_violations 0 setup_slack_ns 7.2500 hold_slack_ns 0.0820}

test negative-slack {negative setup at slow and hold at fast stay negative} -body {
    figures negative
} -result {route_violations 0 setup_slack_ns -0.3120 hold_slack_ns -0.0450}

# ROUTING VIOLATIONS
test violations {twelve violations left after the last iteration} -body {
    dict get [figures violations] route_violations
} -result 12

test rerouted {after an antenna repair the second routing run counts} -body {
    dict get [figures rerouted] route_violations
} -result 0

# MISSING AND GARBLED INPUT
test missing-route-report {a flow without the router's metrics fails} -body {
    lassign [refused_flow missing_route_report] failed count message
    list $failed $count [string match "flow_report: cannot read *5_2_route.json" $message]
} -result {1 0 1}

test missing-slack-report {a flow without the corner slack report fails} -body {
    lassign [refused_flow missing_slack_report] failed count message
    list $failed $count [string match "flow_report: cannot read *6_corner_slack.rpt" $message]
} -result {1 0 1}

test missing-count {metrics without the final violation count fail} -body {
    lassign [refused_flow missing_count] failed count message
    list $failed $count [string match "flow_report: detailedroute__route__drc_errors is missing from *" $message]
} -result {1 0 1}

test missing-corner {a report without the fast corner fails} -body {
    lassign [refused_flow missing_corner] failed count message
    list $failed $count [string match "flow_report: corner fast is missing from *" $message]
} -result {1 0 1}

test missing-hold {a corner without its hold line fails} -body {
    refused_flow missing_hold
} -result {1 0 {flow_report: worst slack min is missing for corner fast}}

test garbled-slack {a slack that is not a number fails} -body {
    refused_flow garbled_slack
} -result {1 0 {flow_report: worst slack min at corner slow is not a finite slack: '0.27.04'}}

test unreached-slack {the timer's 1e30 for an unreached check fails} -body {
    refused_flow unreached_slack
} -result {1 0 {flow_report: worst slack max at corner fast is not a finite slack: '1000000000000000019884624838656.0000'}}

test garbled-count {a count with a letter in it fails} -body {
    refused_flow garbled_count
} -result {1 0 {flow_report: detailedroute__route__drc_errors is not a count: '1O'}}

test text-count {a count given as text fails} -body {
    refused_flow text_count
} -result {1 0 {flow_report: detailedroute__route__drc_errors is not a count: '"none"'}}

cleanupTests
