# Figures that a deck printed into its run log, read strictly.

namespace eval runlog {}

proc runlog::fail {script message} {
    puts stderr "$script: $message"
    exit 1
}

# Lines of the form "name = value" whose name matches pattern, as a dict,
# from the run's own log or from log_file. A repeated name, a value that is
# not a finite number, or an unreadable log ends the script with an error.
proc runlog::figures {script pattern {log_file ""}} {
    if {$log_file eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail $script "SIGNOFF_DIR is not set"
        }
        set log_file [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {[catch {open $log_file r} channel]} {
        fail $script "cannot read $log_file"
    }
    set lines [split [read $channel] "\n"]
    close $channel

    set values [dict create]
    foreach line $lines {
        if {![regexp "^\\s*($pattern)\\s*=\\s*(.*?)\\s*\$" $line -> name text]} continue
        if {[dict exists $values $name]} {
            fail $script "$name is printed more than once"
        }
        if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
            fail $script "$name is not a finite number: '$text'"
        }
        dict set values $name $text
    }
    return $values
}

# The value of name, which must be there.
proc runlog::value {script values name} {
    if {![dict exists $values $name]} {
        fail $script "$name is missing"
    }
    return [dict get $values $name]
}

# An output code: ngspice may print 512 as 5.12e+02, so any integral value
# from 0 to 1023 is taken.
proc runlog::code {script values name} {
    set code [value $script $values $name]
    if {$code != round($code) || $code < 0 || $code > 1023} {
        fail $script "$name must be an integer from 0 to 1023, got $code"
    }
    return [expr {round($code)}]
}
