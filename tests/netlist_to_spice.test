package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts netlist_to_spice.tcl]
set cases [file join $root tests cases netlist_to_spice]
set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set work [file join $root build tests netlist_to_spice]
file mkdir $work

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

# Returns the exit status and the converter's message.
proc convert {case} {
    set output [file join $::work $case.spice]
    file delete $output
    set status [catch {exec tclsh $::script [file join $::cases $case.v] $::kit_cells $output 2>@1} message]
    regsub {\nchild process exited abnormally$} $message "" message
    return [list $status $message [file exists $output]]
}

test kit-port-order {pins follow the kit's own port order, with supplies last} -body {
    lassign [convert good] status message
    list $status [string equal [read_file [file join $work good.spice]] \
        [read_file [file join $cases good.spice]]]
} -result {0 1}

test unknown-cell {an unknown cell fails} -body {
    convert unknown_cell
} -result {1 {netlist_to_spice: unknown cell sg13g2_inv_9 (instance _4_)} 0}

test assign-statement {an assign statement is not parsed} -body {
    convert assign
} -result {1 {netlist_to_spice: unparsed statement: assign done = _1_} 0}

test constant-pin {a constant on a pin fails} -body {
    convert constant
} -result {1 {netlist_to_spice: constant 1'h1 on _6_.B was not mapped to a tie cell} 0}

test missing-pin {an input left out of an instance fails} -body {
    convert missing_pin
} -result {1 {netlist_to_spice: pin A of instance _4_ (sg13g2_inv_1) is not connected} 0}

test wrong-pin {a pin the cell does not have fails} -body {
    convert wrong_pin
} -result {1 {netlist_to_spice: cell sg13g2_dfrbpq_1 has no pin CK (instance _2_)} 0}

test bus-port {a port left as a bus fails} -body {
    convert bus_port
} -result {1 {netlist_to_spice: bus port 'count' is not split into bits} 0}

cleanupTests
