# Prints each corner of a sweep configuration as NAME:temp=T:vdd=V, one a
# line, for make to read. Corners of included files are not crossings and
# are left out. A corner without its temperature or supply stops the list.

source [file join [file dirname [info script]] corners.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/crossing_points.tcl CONFIG"
    exit 2
}
set config [lindex $argv 0]
if {[catch {corners $config 0} table]} {
    puts stderr $table
    exit 1
}
if {[dict size $table] == 0} {
    puts stderr "$config has no corner"
    exit 1
}

set points {}
dict for {name entry} $table {
    foreach key {temp vdd} {
        if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
            puts stderr "corner $name of $config has no $key"
            exit 1
        }
    }
    lappend points "$name:temp=[dict get $entry temp]:vdd=[dict get $entry vdd]"
}
puts [join $points "\n"]
