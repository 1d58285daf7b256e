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
# Reads an ASCII raw file of the noise1 plot: the frequency vector and every
# density, as a dict from name to a list of values.
proc read_spectra {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set start [lsearch -exact $lines "Variables:"]
    set values [lsearch -glob $lines "Values:*"]
    set count_line [lsearch -glob $lines "No. Variables:*"]
    if {$start < 0 || $values < 0 || $count_line < 0} {
        fail "$path is not an ASCII raw file"
    }
    set count [lindex [lindex $lines $count_line] end]
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$values - 1}]] {
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count || [lindex $names 0] ne "frequency"} {
        fail "$path lists [llength $names] variables, not $count starting with frequency"
    }
    # Each point starts with its index, then one value a line.
    set numbers {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 2} {
            set fields [lrange $fields 1 end]
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path holds a value that is not a number: $field"
            }
            lappend numbers $field
        }
    }
    if {[llength $numbers] == 0 || [llength $numbers] % $count != 0} {
        fail "$path holds [llength $numbers] values, not a whole number of points of $count"
    }
    set points [expr {[llength $numbers] / $count}]
    set columns [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set offset [expr {$point * $count}]
        for {set k 0} {$k < $count} {incr k} {
            dict lappend columns [lindex $names $k] [lindex $numbers [expr {$offset + $k}]]
        }
    }
    return $columns
}

# Integrates a noise density over frequency, each interval as a power law
# as ngspice does for its own totals, in V^2.
proc integrate {frequencies densities} {
    set sum 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
        d1 [lrange $densities 0 end-1] d2 [lrange $densities 1 end] {
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        if {$p1 <= 0 || $p2 <= 0 || $f1 <= 0} {
            set sum [expr {$sum + 0.5 * ($p1 + $p2) * ($f2 - $f1)}]
            continue
        }
        set exponent [expr {log($p2 / $p1) / log($f2 / $f1)}]
        if {abs($exponent + 1) < 1e-9} {
            set sum [expr {$sum + $p1 * $f1 * log($f2 / $f1)}]
        } else {
            set sum [expr {$sum + $p1 * $f1 / ($exponent + 1) * (pow($f2 / $f1, $exponent + 1) - 1)}]
        }
    }
    return $sum
}

# Output noise power of every device. A device's own entry is the name
# that its generators extend with an underscore; a generator with no such
# entry stands for its device.
proc device_powers {spectra} {
    set names [lsearch -all -inline -glob [dict keys $spectra] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set frequencies [dict get $spectra frequency]
    set powers [dict create]
    foreach name $names {
        set generator 0
        set first [expr {[string last . $name] + 1}]
        foreach position [lsearch -all [split $name ""] _] {
            if {$position > $first && [dict exists $known [string range $name 0 [expr {$position - 1}]]]} {
                set generator 1
                break
            }
        }
        if {$generator} {
            continue
        }
        regsub {^onoise_[a-z]*\.} $name {} device
        regsub {\.[^.]*$} $device {} device
        set power [integrate $frequencies [dict get $spectra $name]]
        if {[dict exists $powers $device]} {
            set power [expr {[dict get $powers $device] + $power}]
        }
        dict set powers $device $power
    }
    return $powers
}

set unit [number $values unit_capacitance]
set output [number $values output_v]
if {$unit <= 0 || $output <= 0} {
    fail "unit capacitance and output noise must be positive"
}

# CONTRIBUTORS
set spectra [read_spectra [file join [file dirname $log] noise_spectra.raw]]
set powers [device_powers $spectra]
set sum 0.0
set resistors 0.0
dict for {device power} $powers {
    set sum [expr {$sum + $power}]
    if {[string match xbias.* $device] && [dict exists $spectra onoise_n.$device.nr1]} {
        set resistors [expr {$resistors + $power}]
    }
}
set output_power [expr {$output * $output}]
if {abs($sum - $output_power) > 0.02 * $output_power} {
    fail [format "the devices add up to %.4g V^2, not the %.4g V^2 of the run" $sum $output_power]
}
if {$resistors <= 0} {
    fail "the poly resistors made no noise in .noise"
}
set ranked [lsort -stride 2 -index 1 -real -decreasing $powers]
puts "largest contributors to the output noise power:"
foreach {device power} [lrange $ranked 0 9] {
    puts [format "  %-32s %5.1f %%" $device [expr {100.0 * $power / $output_power}]]
}
puts [format "  bias resistors %.3g %%" [expr {100.0 * $resistors / $output_power}]]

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
