# Input-referred noise of the converter from the residue stage's .noise run and kT/C.

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

proc read_inputs {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^noise input: (\w+) (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc number {values name} {
    if {![dict exists $values $name]} {
        fail "no $name in the run log"
    }
    set value [dict get $values $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$name is not a number: $value"
    }
    return $value
}

# INPUTS
if {[llength $argv] > 0} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no run log given and SIGNOFF_DIR is not set"
}
if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
    fail "SIGNOFF_TEMP is missing or not a number"
}
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

set values [read_inputs $log]
if {![dict exists $values operating_point] || [dict get $values operating_point] ne "good"} {
    fail "the operating point missed vcm, so the .noise result is void"
}
proc raw_resistors {path} {
    if {![file readable $path]} {
        fail "no resistor_v in the run log and cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set start [lsearch -exact $lines "Variables:"]
    set values [lsearch -glob $lines "Values:*"]
    if {$start < 0 || $values < 0} {
        fail "$path is not an ASCII raw file"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$values - 1}]] {
        lappend names [lindex $line 1]
    }
    set numbers [lrange [join [lrange $lines [expr {$values + 1}] end] " "] 1 end]
    set sum 0.0
    foreach name $names value $numbers {
        if {[string match {*onoise_total_n.xbias.*.nr1)} $name] && [string is double -strict $value]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    return [expr {sqrt($sum)}]
}

set unit [number $values unit_capacitance]
set output [number $values output_v]
if {[dict exists $values resistor_v]} {
    set resistors [number $values resistor_v]
} else {
    set resistors [raw_resistors [file join [file dirname $log] noise_parts.raw]]
}
if {$unit <= 0 || $output <= 0} {
    fail "unit capacitance and output noise must be positive"
}
if {$resistors <= 0} {
    fail "the poly resistors made no noise in .noise"
}

# NOISE SUM
# Each capacitor is four units. Sampling puts kT/(C1 + C2) on each side.
# A residue is stored on its load capacitor, and the stage gain of 2
# divides what each later phase adds, so the load terms and the amplifier
# noise of all phases sum to a third of the first phase's output noise.
set boltzmann 1.380649e-23
set capacitor [expr {4.0 * $unit}]
set sampling [expr {2.0 * $boltzmann * $kelvin / (2.0 * $capacitor)}]
set load [expr {2.0 * $boltzmann * $kelvin / $capacitor / 3.0}]
set amplifier [expr {$output * $output / 3.0}]
set total [expr {1e6 * sqrt($sampling + $load + $amplifier)}]

puts [format "noise estimate from .noise and kT/C: sampling %.1f uV, load capacitors %.1f uV, amplifier %.1f uV" \
    [expr {1e6 * sqrt($sampling)}] [expr {1e6 * sqrt($load)}] [expr {1e6 * sqrt($amplifier)}]]
puts [format "input_uv = %.2f" $total]
