# Runs a post script on a recorded run folder and splits what it printed.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The exit status, the figures printed and the other messages.
proc post {case} {
    set ::env(SIGNOFF_DIR) [file join $::cases $case]
    set status [catch {exec tclsh $::script 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set figures [dict create]
    set messages {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne "" && $line ne "child process exited abnormally"} {
            lappend messages $line
        }
    }
    return [list $code $figures [join $messages "\n"]]
}

proc figure {case name} {
    lassign [post $case] code figures
    if {$code != 0} {return "exit $code"}
    return [dict get $figures $name]
}

# A refused case exits non-zero, prints no figure and says why.
proc refused {case} {
    lassign [post $case] code figures message
    list [expr {$code != 0}] [dict size $figures] $message
}
