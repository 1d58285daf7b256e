package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure.tcl]

set cases [file join $root tests cases measure]
set work [file join $root build tests measure]
file delete -force $work
file mkdir $work

set lsb [expr {0.8 / 1024}]
set pi [expr {acos(-1.0)}]

# HELPERS

proc write_conversions {name pairs} {
    set path [file join $::work $name.txt]
    set channel [open $path w]
    puts $channel "# vin code"
    foreach pair $pairs {
        puts $channel [format "%.15g %d" {*}$pair]
    }
    close $channel
    return $path
}

proc through_file {name pairs} {
    measure::read_conversions [write_conversions $name $pairs]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc clamp_code {code} {
    expr {min(max($code, 0), 1023)}
}

proc ideal_code {vin} {
    clamp_code [expr {int(floor(($vin + 0.4) / $::lsb))}]
}

# Transition levels T(1) to T(1023) in volts, each moved by shift(k) LSB.
proc edges {{gain 1.0} {shift {}}} {
    set edges {}
    for {set code 1} {$code < 1024} {incr code} {
        set extra 0.0
        if {$shift ne ""} {
            set extra [{*}$shift $code]
        }
        lappend edges [expr {(-0.4 + ($code + $extra) * $::lsb) / $gain}]
    }
    return $edges
}

# A ramp from 4 LSB below to 4 LSB above full scale, with a step of one LSB
# over hits, started off the transition grid so that no input sits on an edge.
proc ramp {edges {hits 16}} {
    set step [expr {$::lsb / $hits}]
    set start [expr {-0.4 - 4 * $::lsb + 0.37 * $step}]
    set count [expr {(1024 + 8) * $hits}]
    set code 0
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set vin [expr {$start + $index * $step}]
        while {$code < 1023 && $vin >= [lindex $edges $code]} {
            incr code
        }
        lappend pairs [list $vin $code]
    }
    return $pairs
}

proc widened {first first_extra second second_extra code} {
    set extra 0.0
    if {$code > $first} {set extra [expr {$extra + $first_extra}]}
    if {$code > $second} {set extra [expr {$extra + $second_extra}]}
    return $extra
}

proc bow {peak code} {
    set x [expr {$code / 1023.0}]
    expr {4.0 * $peak * $x * (1.0 - $x)}
}

# Triangular bumps of 10 codes base, peaking at the given codes.
proc bumps {first first_peak second second_peak code} {
    set extra 0.0
    foreach {centre peak} [list $first $first_peak $second $second_peak] {
        set distance [expr {abs($code - $centre)}]
        if {$distance < 5} {
            set extra [expr {$extra + $peak * (1.0 - $distance / 5.0)}]
        }
    }
    return $extra
}

proc sine_record {amplitude cycles {count 1024} {third 0.0}} {
    set pairs {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2 * $::pi * $cycles * $index / $count + 0.3}]
        set vin [expr {$amplitude * sin($angle)}]
        lappend pairs [list $vin [ideal_code [expr {$vin + $third * sin(3 * $angle)}]]]
    }
    return $pairs
}

# Signal power over quantisation noise and any third harmonic, in dB.
proc expected_sndr {amplitude {third 0.0}} {
    expr {10 * log10($amplitude ** 2 / 2 / ($::lsb ** 2 / 12 + $third ** 2 / 2))}
}

proc eight_code_run {offset {changes {}}} {
    set pairs {}
    set position 0
    foreach vin {0.0 -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35} {
        set code [expr {[ideal_code $vin] + $offset}]
        if {[dict exists $changes $position]} {
            incr code [dict get $changes $position]
        }
        lappend pairs [list $vin $code]
        incr position
    }
    return $pairs
}

set ideal_ramp [ramp [edges]]

# READING
test read-order {comments and blank lines are skipped and the order is kept} -body {
    measure::read_conversions [file join $cases comments.txt]
} -result {{-0.25 192} {0.125 672} {0.001 513}}

test read-leading-zeros {a code of 0010 is ten, not octal eight} -body {
    measure::read_conversions [file join $cases leading_zeros.txt]
} -result {{-0.3918 10} {0.0 512}}

test read-missing-file {a missing file fails} -body {
    measure::read_conversions [file join $work no_such_run.txt]
} -returnCodes error -match glob -result {measure: cannot read */no_such_run.txt: *}

test read-empty {an empty file fails} -body {
    measure::read_conversions [file join $cases empty.txt]
} -returnCodes error -match glob -result {measure: */empty.txt holds no conversion}

test read-comments-only {a file of comments fails} -body {
    measure::read_conversions [file join $cases comments_only.txt]
} -returnCodes error -match glob -result {measure: */comments_only.txt holds no conversion}

test read-garbled-vin {an input of 0.1.2 fails} -body {
    measure::read_conversions [file join $cases garbled_vin.txt]
} -returnCodes error -match glob -result {measure: */garbled_vin.txt line 2: vin is not a finite number: '0.1.2'}

test read-nan-vin {an input of nan fails} -body {
    measure::read_conversions [file join $cases vin_nan.txt]
} -returnCodes error -match glob -result {measure: */vin_nan.txt line 2: vin is not a finite number: 'nan'}

test read-code-1024 {code 1024 fails} -body {
    measure::read_conversions [file join $cases code_1024.txt]
} -returnCodes error -match glob -result {measure: */code_1024.txt line 2: code must be an integer from 0 to 1023, got '1024'}

test read-code-negative {code -1 fails} -body {
    measure::read_conversions [file join $cases code_negative.txt]
} -returnCodes error -match glob -result {measure: */code_negative.txt line 2: code must be an integer from 0 to 1023, got '-1'}

test read-code-fraction {code 12.5 fails} -body {
    measure::read_conversions [file join $cases code_fraction.txt]
} -returnCodes error -match glob -result {measure: */code_fraction.txt line 2: code must be an integer from 0 to 1023, got '12.5'}

test read-three-fields {a line of three fields fails} -body {
    measure::read_conversions [file join $cases three_fields.txt]
} -returnCodes error -match glob -result {measure: */three_fields.txt line 2: expected vin and code, got '0.01 524 1'}

test read-one-field {a line of one field fails} -body {
    measure::read_conversions [file join $cases one_field.txt]
} -returnCodes error -match glob -result {measure: */one_field.txt line 2: expected vin and code, got '0.01'}

# LINEARITY KNOWN ANSWERS
test linearity-ideal {ideal quantiser at 16 hits per code} -body {
    set result [measure::linearity [through_file ideal_ramp $ideal_ramp]]
    list [within [dict get $result inl_lsb] 0 [expr {1.0 / 16}]] \
        [within [dict get $result dnl_lsb] 0 [expr {1.0 / 16}]] \
        [dict get $result missing_codes] \
        [within [dict get $result lsb_v] 0.78125e-3 0.78125e-6] \
        [within [dict get $result hits_per_code] 16 0.01] \
        [llength [dict get $result inl]] [llength [dict get $result dnl]]
} -result {ok ok 0 ok ok 1023 1022}

test linearity-gain {a gain of 1.01 leaves INL at zero and the LSB 1% smaller} -body {
    set result [measure::linearity [through_file gain_ramp [ramp [edges 1.01]]]]
    list [within [dict get $result inl_lsb] 0 [expr {1.0 / 16}]] \
        [within [dict get $result dnl_lsb] 0 [expr {1.0 / 16}]] \
        [dict get $result missing_codes] \
        [within [dict get $result lsb_v] [expr {0.78125e-3 / 1.01}] 0.78125e-6]
} -result {ok ok 0 ok}

proc missing_600 {code} {
    expr {$code == 601 ? -1.0 : 0.0}
}

test linearity-missing-code {code 600 never given, its inputs give 601} -body {
    set result [measure::linearity [through_file missing_ramp [ramp [edges 1.0 missing_600]]]]
    set dnl [dict get $result dnl]
    list [dict get $result missing_codes] \
        [within [lindex $dnl 599] -1 0.01] [within [lindex $dnl 600] 1 0.07] \
        [within [lindex $dnl 598] 0 0.07] [within [lindex $dnl 601] 0 0.07] \
        [within [dict get $result dnl_lsb] 1 0.07] [dict get $result worst_dnl_code]
} -result {1 ok ok ok ok ok 600}

test linearity-wide-late {codes 0.5 LSB wider at 300 and 0.8 LSB wider at 700} -body {
    set result [measure::linearity [ramp [edges 1.0 {widened 300 0.5 700 0.8}]]]
    set dnl [dict get $result dnl]
    list [within [lindex $dnl 299] 0.5 0.07] [within [lindex $dnl 699] 0.8 0.07] \
        [within [dict get $result dnl_lsb] 0.8 0.07] [dict get $result worst_dnl_code] \
        [dict get $result missing_codes]
} -result {ok ok ok 700 0}

test linearity-wide-early {codes 0.8 LSB wider at 300 and 0.5 LSB wider at 700} -body {
    set result [measure::linearity [ramp [edges 1.0 {widened 300 0.8 700 0.5}]]]
    set dnl [dict get $result dnl]
    list [within [lindex $dnl 299] 0.8 0.07] [within [lindex $dnl 699] 0.5 0.07] \
        [within [dict get $result dnl_lsb] 0.8 0.07] [dict get $result worst_dnl_code]
} -result {ok ok ok 300}

test linearity-bow-up {a bow of +2 LSB at mid-scale} -body {
    set result [measure::linearity [through_file bow_ramp [ramp [edges 1.0 {bow 2.0}]]]]
    set inl [dict get $result inl]
    list [within [dict get $result inl_lsb] 2 0.1] [within [lindex $inl 511] 2 0.1] \
        [within [lindex $inl 255] 1.5 0.1] [within [lindex $inl 0] 0 0.01] \
        [within [lindex $inl end] 0 0.01] \
        [within [lindex $inl [dict get $result worst_inl_code]-1] 2 0.1] \
        [expr {abs([dict get $result worst_inl_code] - 512) < 128}]
} -result {ok ok ok ok ok ok 1}

test linearity-bow-down {a bow of -2 LSB at mid-scale} -body {
    set result [measure::linearity [ramp [edges 1.0 {bow -2.0}]]]
    set inl [dict get $result inl]
    list [within [dict get $result inl_lsb] 2 0.1] [within [lindex $inl 511] -2 0.1] \
        [within [lindex $inl 767] -1.5 0.1]
} -result {ok ok ok}

test linearity-worst-inl-late {INL of +1 at code 250 and -1.6 at code 750} -body {
    set result [measure::linearity [ramp [edges 1.0 {bumps 250 1.0 750 -1.6}]]]
    set inl [dict get $result inl]
    list [within [lindex $inl 249] 1.0 0.07] [within [lindex $inl 749] -1.6 0.07] \
        [within [dict get $result inl_lsb] 1.6 0.07] [dict get $result worst_inl_code]
} -result {ok ok ok 750}

test linearity-worst-inl-early {INL of -1.6 at code 250 and +1 at code 750} -body {
    set result [measure::linearity [ramp [edges 1.0 {bumps 250 -1.6 750 1.0}]]]
    set inl [dict get $result inl]
    list [within [lindex $inl 249] -1.6 0.07] [within [lindex $inl 749] 1.0 0.07] \
        [within [dict get $result inl_lsb] 1.6 0.07] [dict get $result worst_inl_code]
} -result {ok ok ok 250}

test linearity-non-monotonic {a code given again after the next one is accepted} -body {
    set pairs $ideal_ramp
    lset pairs 8000 1 [expr {[lindex $pairs 8000 1] - 1}]
    dict get [measure::linearity $pairs] missing_codes
} -result 0

# LINEARITY REFUSALS
test linearity-uneven {a ramp with one input left out fails} -body {
    measure::linearity [lreplace $ideal_ramp 5000 5000]
} -returnCodes error -match glob -result {measure: ramp is not evenly spaced at conversion 5001 *}

test linearity-descending {a descending ramp fails} -body {
    measure::linearity [lreverse $ideal_ramp]
} -returnCodes error -match glob -result {measure: ramp is not ascending at conversion 2 *}

test linearity-no-bottom {a ramp that starts above the first transition fails} -body {
    measure::linearity [lrange $ideal_ramp 80 end]
} -returnCodes error -result {measure: ramp never gives code 0, so it starts above the first transition}

test linearity-no-top {a ramp that ends below the last transition fails} -body {
    measure::linearity [lrange $ideal_ramp 0 end-80]
} -returnCodes error -result {measure: ramp never gives code 1023, so it ends below the last transition}

test linearity-few-hits {a ramp of 2 hits per code fails} -body {
    measure::linearity [ramp [edges] 2]
} -returnCodes error -result {measure: ramp gives 2.00 hits per code, at least 4 are needed}

test linearity-garbled-pair {a conversion without a code fails} -body {
    measure::linearity [lreplace $ideal_ramp 3 3 {-0.4}]
} -returnCodes error -result {measure: conversion 4 is not a vin and code pair: '-0.4'}

# SNDR KNOWN ANSWERS
test sndr-full-scale {a 0.39 V sine at bin 509 of 1024} -body {
    set result [measure::sndr [through_file sine_full [sine_record 0.39 509]] 509]
    list [within [dict get $result sndr_db] [expected_sndr 0.39] 1.0] \
        [within [dict get $result sndr_db] 61.7 1.0] \
        [within [dict get $result enob] [expr {([dict get $result sndr_db] - 1.76) / 6.02}] 1e-9] \
        [dict get $result signal_bin] [llength [dict get $result spectrum_db]] \
        [lindex [dict get $result spectrum_db] 509]
} -result {ok ok ok 509 513 0.0}

test sndr-half-amplitude {half the amplitude gives 6 dB less} -body {
    set full [dict get [measure::sndr [sine_record 0.39 509] 509] sndr_db]
    set half [dict get [measure::sndr [sine_record 0.195 509] 509] sndr_db]
    list [within $half [expected_sndr 0.195] 1.0] [within [expr {$full - $half}] 6.02 1.0]
} -result {ok ok}

test sndr-third-harmonic {a third harmonic at -40 dBc, aliased to bin 503} -body {
    set third [expr {0.39 * 0.01}]
    set result [measure::sndr [sine_record 0.39 509 1024 $third] 509]
    list [within [dict get $result sndr_db] [expected_sndr 0.39 $third] 0.5] \
        [within [lindex [dict get $result spectrum_db] 503] -40 0.5] \
        [dict get $result signal_bin]
} -result {ok ok 509}

test sndr-nyquist-tone {an alternating code of one LSB falls in bin N/2 and counts once} -body {
    set pairs {}
    foreach pair [sine_record 0.39 509] sign [lrepeat 512 1 -1] {
        lappend pairs [list [lindex $pair 0] [expr {[lindex $pair 1] + $sign}]]
    }
    set result [measure::sndr $pairs 509]
    set expected [expr {10 * log10((0.39 / $lsb) ** 2 / 2 / (1.0 / 12 + 1.0))}]
    list [within [dict get $result sndr_db] $expected 0.5] \
        [within [lindex [dict get $result spectrum_db] 512] [expr {-10 * log10((0.39 / $lsb) ** 2 / 2)}] 0.5]
} -result {ok ok}

test sndr-short-record {a record of 64 conversions at bin 5} -body {
    set result [measure::sndr [sine_record 0.39 5 64] 5]
    list [dict get $result signal_bin] [llength [dict get $result spectrum_db]] \
        [expr {[dict get $result sndr_db] > 50}]
} -result {5 33 1}

# SNDR REFUSALS
test sndr-1000 {a record of 1000 conversions fails} -body {
    measure::sndr [sine_record 0.39 509 1000] 509
} -returnCodes error -result {measure: a coherent record needs a power of two of at least 64 conversions, got 1000}

test sndr-32 {a record of 32 conversions fails} -body {
    measure::sndr [sine_record 0.39 5 32] 5
} -returnCodes error -result {measure: a coherent record needs a power of two of at least 64 conversions, got 32}

test sndr-even-cycles {an even count of cycles fails} -body {
    measure::sndr [sine_record 0.39 509] 508
} -returnCodes error -result {measure: cycles must be an odd integer from 1 to 511, got '508'}

test sndr-nyquist-cycles {cycles at N/2 or above fails} -body {
    measure::sndr [sine_record 0.39 509] 513
} -returnCodes error -result {measure: cycles must be an odd integer from 1 to 511, got '513'}

test sndr-fraction-cycles {a fractional count of cycles fails} -body {
    measure::sndr [sine_record 0.39 509] 509.5
} -returnCodes error -result {measure: cycles must be an odd integer from 1 to 511, got '509.5'}

test sndr-wrong-bin {a sine at bin 509 measured as bin 511 fails} -body {
    measure::sndr [sine_record 0.39 509] 511
} -returnCodes error -match glob -result {measure: the largest bin is 509, not signal bin 511, so the sine is not where the record says}

test sndr-no-signal {a constant code fails} -body {
    measure::sndr [lrepeat 64 {0.0 512}] 5
} -returnCodes error -result {measure: signal bin 5 is empty}

# CODE DIFFERENCES
test differences-equal {equal runs give no difference} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0]
} -result {difference_lsb 0 differences {0 0 0 0 0 0 0 0} worst_index 1}

test differences-early {+2 at position 3 and -1 at 6} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0 {3 2 6 -1}]
} -result {difference_lsb 2 differences {0 0 2 0 0 -1 0 0} worst_index 3}

test differences-early-negative {-2 at position 3 and +1 at 6} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0 {3 -2 6 1}]
} -result {difference_lsb 2 differences {0 0 -2 0 0 1 0 0} worst_index 3}

test differences-late {+1 at position 3 and -2 at 6} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0 {3 1 6 -2}]
} -result {difference_lsb 2 differences {0 0 1 0 0 -2 0 0} worst_index 6}

test differences-offset {an offset of 5 codes in the model is removed} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 5 {3 2}]
} -result {difference_lsb 2 differences {0 0 2 0 0 0 0 0} worst_index 3}

test differences-zero-input {a model zero-input code one high moves every difference by -1} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0 {0 1}]
} -result {difference_lsb 1 differences {-1 -1 -1 -1 -1 -1 -1 -1} worst_index 1}

test differences-vin-close {inputs 0.5 uV apart are the same} -body {
    set model [eight_code_run 0]
    lset model 4 0 [expr {[lindex $model 4 0] + 0.5e-6}]
    dict get [measure::code_differences [eight_code_run 0] $model] difference_lsb
} -result 0

test differences-from-files {runs read from files} -body {
    set reference [through_file reference_run [eight_code_run 0]]
    set model [through_file model_run [eight_code_run 3 {8 -1}]]
    measure::code_differences $reference $model
} -result {difference_lsb 1 differences {0 0 0 0 0 0 0 -1} worst_index 8}

test differences-unequal-length {a model run one conversion short fails} -body {
    measure::code_differences [eight_code_run 0] [lrange [eight_code_run 0] 0 end-1]
} -returnCodes error -result {measure: reference has 9 conversions and model 8}

test differences-unequal-vin {inputs 2 uV apart fail} -body {
    set model [eight_code_run 0]
    lset model 4 0 [expr {[lindex $model 4 0] + 2e-6}]
    measure::code_differences [eight_code_run 0] $model
} -returnCodes error -match glob -result {measure: input at position 4 differs, reference -0.05 V and model -0.04999* V}

test differences-single {a zero-input conversion alone fails} -body {
    measure::code_differences {{0.0 512}} {{0.0 512}}
} -returnCodes error -result {measure: a zero-input conversion and at least one test input are needed, got 1}

test differences-garbled {a model code of 1024 fails} -body {
    measure::code_differences [eight_code_run 0] [eight_code_run 0 {8 64}]
} -returnCodes error -result {measure: conversion 9: code must be an integer from 0 to 1023, got '1024' in the model}

cleanupTests
