package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
set cases [file join $root tests cases blocks]

proc log {name} {
    blocks::read_file [file join $::cases $name.log]
}

proc rounded {value} {
    format %.4g $value
}

# ERROR CURVE
test curve-known {outputs beyond 0.5 V dropped, points thinned to 10 mV, reach the nearer end} -body {
    lassign [blocks::error_curve [log stage_good]] curve reach
    list [llength $curve] [lindex $curve 0] [lindex $curve end] $reach
} -result {11 {-0.45 -0.0002} {0.46 0.0003} 0.45}

test curve-rising {outputs come out in rising order} -body {
    lassign [blocks::error_curve [log stage_good]] curve
    set outputs [lmap point $curve {lindex $point 0}]
    expr {$outputs eq [lsort -real $outputs]}
} -result 1

test curve-falling {an error that falls with the output has the wrong sign} -body {
    blocks::error_curve [log falling_curve]
} -returnCodes error -match glob -result {*sign is wrong*}

test curve-short {too few points fail} -body {
    blocks::error_curve [log short_curve]
} -returnCodes error -match glob -result {*points*}

test curve-one-sided {a curve on one side of zero fails} -body {
    blocks::error_curve [log one_sided_curve]
} -returnCodes error -match glob -result {*spans only*}

test curve-garbled {a garbled number fails} -body {
    blocks::error_curve [log garbled_curve]
} -returnCodes error -match glob -result {*not a finite number*}

# CAPACITORS
test capacitors-known {C2 from swap 0, C3 from swap 1, the rest of each node by swap} -body {
    set values [blocks::capacitors [log stage_good]]
    lmap name {csp csm c1p0 c1m1 c2p c2m c3p c3m cpp0 cpm0 cpp1 cpm1} {rounded [dict get $values $name]}
} -result {1.002e-12 1.008e-12 5e-13 5.1e-13 5.02e-13 4.98e-13 5.04e-13 4.97e-13 1.28e-13 1.12e-13 1.36e-13 1.43e-13}

test capacitors-missing {a value missing from one swap fails} -body {
    blocks::capacitors [log missing_capacitor]
} -returnCodes error -match glob -result {*no capacitor cdm for swap 1*}

test capacitors-sampling {a missing sampling capacitance fails} -body {
    blocks::capacitors [log missing_sampling]
} -returnCodes error -match glob -result {*csm*}

test capacitors-rest {a node smaller than its capacitors fails} -body {
    blocks::capacitors [log negative_rest]
} -returnCodes error -match glob -result {*holds less than*}

test capacitors-unit {a value a thousand times too large fails} -body {
    blocks::capacitors [log capacitor_unit]
} -returnCodes error -match glob -result {*not a capacitor of the array*}

test capacitors-false-point {an operating point with its outputs off vcm fails} -body {
    blocks::capacitors [log false_operating_point]
} -returnCodes error -match glob -result {*operating point of 0*}

test capacitors-c1-swaps {C1 that differs between the swaps fails} -body {
    blocks::capacitors [log swapped_c1]
} -returnCodes error -match glob -result {*C1 of side p*}

test capacitors-missing-point {a missing operating-point line fails} -body {
    blocks::capacitors [log missing_operating_point]
} -returnCodes error -match glob -result {*three operating points*}

test capacitors-repeated {a value printed twice fails} -body {
    blocks::capacitors [log repeated_capacitor]
} -returnCodes error -match glob -result {*printed twice*}

# NOISE
test noise-known {sampling kept, the residue terms times sqrt(3)} -body {
    lmap value [blocks::noise [log noise_good]] {rounded $value}
} -result {9e-05 0.0001732}

test noise-zero {a zero term fails} -body {
    blocks::noise [log noise_zero]
} -returnCodes error -match glob -result {*amplifier noise*}

test noise-missing {no estimate fails} -body {
    blocks::noise [log noise_missing]
} -returnCodes error -match glob -result {*no noise estimate*}

# SETTLING
test settling-short {a residue 0.4 mV short of 0.4 V leaves -0.1 %} -body {
    rounded [blocks::settling [log settling_good]]
} -result -0.001

test settling-over {a residue above its final value gives a positive share} -body {
    rounded [blocks::settling [log settling_below]]
} -result 0.00025

test settling-twice {a figure printed twice fails} -body {
    blocks::settling [log settling_twice]
} -returnCodes error -match glob -result {*more than once*}

test settling-nan {a figure that is not a number fails} -body {
    blocks::settling [log settling_nan]
} -returnCodes error -match glob -result {*not a finite number*}

test settling-no-step {a final residue near zero fails} -body {
    blocks::settling [log settling_no_step]
} -returnCodes error -match glob -result {*no step*}

test figure-missing {a missing figure fails} -body {
    blocks::figure [log noise_good] residue_final_v
} -returnCodes error -match glob -result {*no residue_final_v*}

# EIGHT CODES
test eight-codes-known {nine pairs, zero input first, a code printed as 5.12e+02 read as 512} -body {
    set conversions [blocks::eight_codes [log eight_codes_good]]
    list [llength $conversions] [lindex $conversions 0] [lindex $conversions 8]
} -result {9 {-1.681987e-6 512} {0.38 998}}

test eight-codes-fraction {a code that is not whole fails} -body {
    blocks::eight_codes [log eight_codes_fraction]
} -returnCodes error -result {blocks: code_5 is 581.5, not a code}

test eight-codes-range {a code above 1023 fails} -body {
    blocks::eight_codes [log eight_codes_above]
} -returnCodes error -result {blocks: code_8 is 1024.0, not a code}

test eight-codes-missing {a conversion without a valid strobe fails} -body {
    blocks::eight_codes [log eight_codes_no_strobe]
} -returnCodes error -result {blocks: no code_7 in the log}

# RUN PARAMETERS
proc with_environment {settings script} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $script} result]
    foreach {name value} $settings {
        unset ::env($name)
    }
    return -code $status $result
}

set clock_deck ".param fclk=24e6\n.param tper={1/fclk}\nVclk clk 0 1\n.end\n"

test parameters-set-again {a parameter that signoff passes is set again before .end} -body {
    with_environment {SIGNOFF_FCLK 36e6} {blocks::with_run_parameters $::clock_deck}
} -result ".param fclk=24e6\n.param tper={1/fclk}\nVclk clk 0 1\n.param fclk=36e6\n.end\n"

test parameters-untouched {without one the deck is unchanged} -body {
    expr {[blocks::with_run_parameters $::clock_deck] eq $::clock_deck}
} -result 1

test parameters-only-deck {a passed parameter that the deck does not define is left to the header} -body {
    with_environment {SIGNOFF_TRAMP 1e-4} {expr {[blocks::with_run_parameters $::clock_deck] eq $::clock_deck}}
} -result 1

test parameters-no-end {a deck without .end fails} -body {
    with_environment {SIGNOFF_FCLK 36e6} {blocks::with_run_parameters ".param fclk=24e6\n"}
} -returnCodes error -result {blocks: the deck has no .end line}

# PARAMETER FILE
test parameters-missing {a parameter file with a value missing is not written} -body {
    set path [file join $root build tests blocks.params]
    file mkdir [file dirname $path]
    blocks::write_parameters $path [dict create csp 1e-12] {}
} -returnCodes error -match glob -result {*no parameter csm*}

cleanupTests
