#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "netlist_to_spice: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: netlist_to_spice.tcl NETLIST.v CELLS.spice OUTPUT.spice"
}
lassign $argv netlist_file cells_file output_file

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# KIT CELL PORTS
set cell_ports [dict create]
set cells_text [string map [list "\n+" " "] [read_text $cells_file]]
foreach line [split $cells_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        set pins {}
        foreach token $ports {
            if {[string first = $token] >= 0} break
            lappend pins $token
        }
        dict set cell_ports $cell $pins
    }
}
if {[dict size $cell_ports] == 0} {
    fail "no .subckt found in $cells_file"
}

# NET NAMES
# Bit selects become plain suffixes (code[3] is code3), and a clash after
# that is an error rather than a silent short.
set net_names [dict create]
proc spice_name {name} {
    set bare [string trimleft $name "\\"]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $bare]} {
        fail "cannot map name '$name'"
    }
    return [list $bare [string map {[ "" ] ""} $bare]]
}

proc spice_net {name} {
    global net_names
    lassign [spice_name $name] bare spice
    if {[dict exists $net_names $spice] && [dict get $net_names $spice] ne $bare} {
        fail "nets '[dict get $net_names $spice]' and '$bare' both map to '$spice'"
    }
    dict set net_names $spice $bare
    return $spice
}

# VERILOG STATEMENTS
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
regsub -all {\s+} $text " " text

set module ""
set ports {}
set instances {}
set ended 0
foreach statement [split $text ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} continue

    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name port_list]} {
        if {$module ne ""} {fail "more than one module in $netlist_file"}
        set module $name
        foreach port [split $port_list ","] {
            lappend ports [spice_net [string trim $port]]
        }
    } elseif {[regexp {^(input|output|inout) (\[[^\]]*\] )?(\S+)$} $statement -> direction range name]} {
        if {$range ne ""} {fail "bus port '$name' is not split into bits"}
    } elseif {[regexp {^wire (\[[^\]]*\] )?(\S+)$} $statement -> range name]} {
    } elseif {[regexp {^endmodule} $statement]} {
        set ended 1
        set statement [string trim [string range $statement 9 end]]
        if {$statement ne ""} {fail "unparsed statement: $statement"}
    } elseif {[regexp {^(sg13g2_\S+) (\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
        if {![dict exists $cell_ports $cell]} {
            fail "unknown cell $cell (instance $instance)"
        }
        set pins [dict create]
        foreach connection [split $connections ","] {
            if {![regexp {^\s*\.(\w+)\((.*)\)\s*$} $connection -> pin net]} {
                fail "unparsed connection '$connection' of instance $instance"
            }
            if {$pin ni [dict get $cell_ports $cell]} {
                fail "cell $cell has no pin $pin (instance $instance)"
            }
            set net [string trim $net]
            if {$net eq ""} {
                set net "nc_[string trim $instance {\\}]_$pin"
            } elseif {[regexp {^[0-9]*'} $net]} {
                fail "constant $net on $instance.$pin was not mapped to a tie cell"
            }
            dict set pins $pin [spice_net $net]
        }
        lappend instances [list $cell [lindex [spice_name $instance] 1] $pins]
    } else {
        fail "unparsed statement: $statement"
    }
}
if {$module eq "" || !$ended} {
    fail "no complete module in $netlist_file"
}
foreach supply {vdd vss} {
    if {[dict exists $net_names $supply]} {fail "netlist already has a net $supply"}
}

# SPICE SUBCIRCUIT
set lines [list ".subckt $module [join $ports { }] vdd vss"]
foreach instance $instances {
    lassign $instance cell name pins
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        switch -- $pin {
            VDD {lappend nodes vdd}
            VSS {lappend nodes vss}
            default {
                if {![dict exists $pins $pin]} {
                    fail "pin $pin of instance $name ($cell) is not connected"
                }
                lappend nodes [dict get $pins $pin]
            }
        }
    }
    lappend lines "X$name [join $nodes { }] $cell"
}
lappend lines ".ends $module"

set channel [open $output_file w]
puts $channel [join $lines "\n"]
close $channel
