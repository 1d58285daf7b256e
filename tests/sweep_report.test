package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sweep_report]
set work [file join $root build tests sweep_report]
file mkdir $work

# The exit status and the page written, from the project's root, where
# included configurations are found.
proc report {runs args} {
    report_with sweep.toml $runs {*}$args
}

proc report_with {config runs args} {
    set page [file join $::work page.md]
    file delete $page
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh [file join $::root scripts sweep_report.tcl] Sweep \
        [file join tests cases sweep_report $config] [file join $::cases $runs] $page {*}$args 2>@1} output]
    cd $here
    set text ""
    if {[file exists $page]} {
        set channel [open $page r]
        set text [read $channel]
        close $channel
    }
    list $status $text
}

proc has {text pattern} {
    regexp -line -- $pattern $text
}

# KNOWN ANSWERS
test all-met {met rows only: exit 0 and the row under its corner} -body {
    lassign [report runs fast/settling] status text
    list $status [has $text {^## fast: ff, 1.08 V, 85 C, bcs passives$}] \
        [has $text {^\| settling \| Residue settling \|.*\| 0.12 \|.*\| met on the schematic \| extracted array, ota \|$}] \
        [has $text {^Rows not met or not measured: 0\.$}]
} -result {0 1 1 1}

test missed-row {a missed row is counted and the page still written} -body {
    lassign [report runs fast/settling fast/noise] status text
    list $status [has $text {\| noise \| Noise margin \|.*missed on the schematic}] \
        [has $text {^Rows not met or not measured: 1\.$}]
} -result {1 1 1}

test corner-order {corners keep the order given, each with its own description} -body {
    lassign [report runs slow/settling fast/settling] status text
    list [string first "## slow: ss, 1.32 V, -40 C, wcs passives" $text] [expr {[string first "## slow" $text] < [string first "## fast" $text]}]
} -match regexp -result {^[0-9]+ 1$}

# WHAT WAS SIMULATED
test schematic-run {a run whose cells are all schematics says so} -body {
    lassign [report runs fast/noise] status text
    has $text {^\| noise \| Noise margin \|.*\| schematic \|$}
} -result 1

test extracted-run {a run with extracted cells names them, sorted} -body {
    lassign [report runs fast/settling] status text
    list [has $text {\| extracted array, ota \|$}] [has $text {bias}]
} -result {1 0}

# FAILED RUNS
test no-table {a run with no table is failed with its log's last line} -body {
    lassign [report runs slow/settling] status text
    list $status [has $text {^\| settling \| no figures \|.*failed: settling slow: ngspice: Error: timestep too small \| not recorded \|$}]
} -result {1 1}

test no-log {a run that never started is failed} -body {
    lassign [report runs slow/noise] status text
    list $status [has $text {failed: no run log}]
} -result {1 1}

test garbled-table {a table row with missing cells stops the page} -body {
    lassign [report garbled fast/settling] status text
    list $status $text
} -result {1 {}}

test unknown-corner {a corner that the configuration lacks stops the page} -body {
    lassign [report runs nocorner/settling] status text
    list $status $text
} -result {1 {}}

test included-corners {corners that stand in an included configuration are described} -body {
    lassign [report_with included.toml runs fast/settling] status text
    list $status [has $text {^## fast: ff, 1.08 V, 85 C, bcs passives$}]
} -result {0 1}

test missing-include {an included configuration that is missing stops the page} -body {
    lassign [report_with broken_include.toml runs fast/settling] status text
    list $status $text
} -result {1 {}}

test note {a note is its own paragraph after the first} -body {
    set page [file join $::work page.md]
    exec tclsh [file join $::root scripts sweep_report.tcl] -note "Runs at the crossing's own supply." Sweep \
        [file join $::cases sweep.toml] [file join $::cases runs] $page fast/settling
    set channel [open $page r]
    set text [read $channel]
    close $channel
    lrange [split $text "\n"] 3 5
} -result {{} {Runs at the crossing's own supply.} {}}

test bad-pair {an item that is not CORNER/BENCH is refused} -body {
    lindex [report runs fast] 0
} -result 1

cleanupTests
