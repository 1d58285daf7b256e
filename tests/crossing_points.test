package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases crossing_points]

# The exit status and what the script printed, from the project's root.
proc points {config} {
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh [file join $::root scripts crossing_points.tcl] $config 2>@1} output]
    cd $here
    list $status [string map {"\nchild process exited abnormally" ""} $output]
}

# KNOWN ANSWERS
test two-crossings {each crossing in file order, keys in either order, included corners left out} -body {
    points tests/cases/crossing_points/crossings.toml
} -result [list 0 "hot_low:temp=85:vdd=1.08\ncold_high:temp=-40:vdd=1.32"]

test project-crossings {the project's crossings file gives five crossings} -body {
    lassign [points sweeps/crossings.toml] status output
    list $status [llength [split $output "\n"]] [lindex [split $output "\n"] 0]
} -result {0 5 ff_hot_low:temp=85:vdd=1.08}

# BROKEN INPUT
test no-supply {a crossing without its supply fails} -body {
    points tests/cases/crossing_points/no_supply.toml
} -result {1 {corner hot of tests/cases/crossing_points/no_supply.toml has no vdd}}

test garbled-supply {a supply that is not a number fails} -body {
    lindex [points tests/cases/crossing_points/garbled_supply.toml] 0
} -result 1

test no-corner {a configuration with no corner of its own fails} -body {
    lindex [points tests/cases/sweep_report/included.toml] 0
} -result 1

test missing-file {a missing configuration fails} -body {
    lindex [points tests/cases/crossing_points/absent.toml] 0
} -result 1

test no-argument {no configuration given is refused} -body {
    set status [catch {exec tclsh [file join $::root scripts crossing_points.tcl] 2>@1}]
} -result 1

cleanupTests
