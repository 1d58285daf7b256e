package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model records.tcl]
source [file join $root model measure.tcl]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set image [records::compile $work]

proc write_file {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Codes of the model for a list of inputs, noiseless.
proc model_codes {inputs {parameters ""}} {
    set list [write_file inputs.txt [join $inputs "\n"]\n]
    set arguments [list +mode=list +inputs=$list +noiseless]
    if {$parameters ne ""} {
        lappend arguments +params=[write_file model.params $parameters]
    }
    set record [records::run $::image $::work list [llength $inputs] {*}$arguments]
    lmap conversion [measure::read_conversions $record] {lindex $conversion 1}
}

# REFERENCE
# The residue equation written out again for equal sides, an OTA whose
# input error is error + r/gain, and no summing-node parasitic:
#   vx = -(error + r/gain)/2, C1 (vx - r/2) + Cd (vx - d Vref/2) = q
# with q = -Cs vin/2 after sampling and q = C1 (vx - r/2) - Cd' r/2 when
# the load Cd' joins the summing node.
proc reference_code {vin cs c1 c2 c3 {error 0.0} {gain 1e30} {vref 0.4}} {
    set q [expr {-$cs * $vin / 2.0}]
    set digit [expr {$vin > 0.1 ? 1 : ($vin < -0.1 ? -1 : 0)}]
    set raw $digit
    set dac $c2
    for {set phase 2} {$phase <= 11} {incr phase} {
        set r [expr {(-($c1 + $dac) * $error - $dac * $digit * $vref - 2.0 * $q)
            / ($c1 + ($c1 + $dac) / $gain)}]
        set vx [expr {-($error + $r / $gain) / 2.0}]
        set digit [expr {$r > 0.1 ? 1 : ($r < -0.1 ? -1 : 0)}]
        set raw [expr {2 * $raw + $digit}]
        set next [expr {$phase % 2 ? $c2 : $c3}]
        set q [expr {$c1 * ($vx - $r / 2.0) - $next * $r / 2.0}]
        set dac $next
    }
    return [expr {min(max(($raw + 2050) >> 2, 0), 1023)}]
}

set inputs {-0.39 -0.3 -0.2501 -0.1003 -0.0004 0.0 0.0998 0.1002 0.2 0.3123 0.39}

# IDEAL CONVERTER
test ideal-codes {the ideal model gives the offset-binary code of each input} -body {
    model_codes {0.0 0.2 -0.2 0.39 -0.39 0.5 -0.5}
} -result {512 768 256 1011 13 1023 0}

test ideal-reference {the ideal model agrees with the written-out equation} -body {
    set want [lmap vin $inputs {reference_code $vin 1e-12 0.5e-12 0.5e-12 0.5e-12}]
    expr {[model_codes $inputs] eq $want}
} -result 1

# CAPACITORS
test dac-capacitors-high {C2 and C3 1 % high on both sides, against the equation} -body {
    set parameters "c2p 0.505e-12\nc2m 0.505e-12\nc3p 0.505e-12\nc3m 0.505e-12\ncsp 1.005e-12\ncsm 1.005e-12\n"
    set want [lmap vin $inputs {reference_code $vin 1.005e-12 0.5e-12 0.505e-12 0.505e-12}]
    set got [model_codes $inputs $parameters]
    list [expr {$got eq $want}] [expr {$got ne [model_codes $inputs]}]
} -result {1 1}

test dac-step {C2 1 % high drops the code across the first decision, 1 % low skips codes} -body {
    set high "c2p 0.505e-12\nc2m 0.505e-12\ncsp 1.005e-12\ncsm 1.005e-12\n"
    set low "c2p 0.495e-12\nc2m 0.495e-12\ncsp 0.995e-12\ncsm 0.995e-12\n"
    lassign [model_codes {0.0999 0.1001}] ideal_below ideal_above
    lassign [model_codes {0.0999 0.1001} $high] high_below high_above
    lassign [model_codes {0.0999 0.1001} $low] low_below low_above
    list [expr {$ideal_above - $ideal_below}] [expr {$high_above - $high_below}] [expr {$low_above - $low_below}]
} -result {0 -3 3}

test sides-averaged {C3 2 % high on one side acts as 1 % on both} -body {
    set one_side [model_codes $inputs "c3p 0.51e-12\n"]
    set both [model_codes $inputs "c3p 0.505e-12\nc3m 0.505e-12\n"]
    expr {$one_side eq $both}
} -result 1

# OTA
test ota-offset {a constant input error of 2 mV, against the equation} -body {
    set want [lmap vin $inputs {reference_code $vin 1e-12 0.5e-12 0.5e-12 0.5e-12 0.002}]
    set got [model_codes $inputs "ota_error -0.5 0.002\nota_error 0.5 0.002\n"]
    list [expr {$got eq $want}] [lindex $got 5]
} -result {1 508}

test ota-gain {a gain of 100, against the equation} -body {
    set want [lmap vin $inputs {reference_code $vin 1e-12 0.5e-12 0.5e-12 0.5e-12 0.0 100}]
    set got [model_codes $inputs "ota_error -0.5 -0.005\nota_error 0.5 0.005\n"]
    list [expr {$got eq $want}] [expr {[lindex $got end] < 1011 - 5}]
} -result {1 1}

# THRESHOLDS AND REFERENCE
test threshold-redundancy {trip points 40 mV off change no code} -body {
    expr {[model_codes $inputs "threshold_hi 0.14\nthreshold_lo -0.06\n"] eq [model_codes $inputs]}
} -result 1

test reference-scale {a reference 1 % low raises the code at +0.39 V by about 5 LSB} -body {
    set code [lindex [model_codes {0.39} "vref 0.396\n"] 0]
    expr {$code - 1011}
} -result 5

# PARAMETER FILE
test unknown-parameter {a parameter the model does not know stops the record} -body {
    model_codes {0.0} "c1p 0.5e-12\n"
} -returnCodes error -match glob -result {*stopped*unknown parameter c1p*}

test falling-curve {error curve outputs must rise} -body {
    model_codes {0.0} "ota_error 0.1 0.0\nota_error 0.0 0.0\n"
} -returnCodes error -match glob -result {*must rise*}

test missing-value {a name without a value stops the record} -body {
    model_codes {0.0} "vref\n"
} -returnCodes error -match glob -result {*no value*}

# LINEARITY OF THE IDEAL MODEL
test ideal-ramp {a noiseless ramp through the ideal model is linear to the ramp's resolution} -body {
    set record [records::run $image $work ramp 5000 +mode=ramp +vstart=-0.405 +vstop=0.405 +conversions=5000 +noiseless]
    set result [measure::linearity [measure::read_conversions $record]]
    list [expr {[dict get $result inl_lsb] < 0.25}] [expr {[dict get $result dnl_lsb] < 0.5}] [dict get $result missing_codes]
} -result {1 1 0}

# TWO-STEP RAMP
test ramp-offset {the fine ramp follows a 20 mV offset and keeps its hits per code} -body {
    set parameters [write_file offset.params "ota_error -0.5 0.02\nota_error 0.5 0.02\n"]
    set record [records::ramp $image $work $parameters 8]
    set result [measure::linearity [measure::read_conversions $record]]
    list [expr {abs([dict get $result hits_per_code] - 8) < 0.5}] [dict get $result missing_codes]
} -result {1 0}

test ramp-short {a converter that cannot reach code 0 within +/-0.6 V fails} -body {
    records::ramp $image $work [write_file wide.params "vref 1.0\n"] 8
} -returnCodes error -match glob -result {*not 0 to 1023*}

cleanupTests
