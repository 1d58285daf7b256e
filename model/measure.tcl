namespace eval measure {
    variable codes 1024
    variable decimal {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# FIELD CHECKS

# Numbers are parsed with scan, never expr, because Tcl 8.6 reads a leading
# zero as octal (010 would become 8).
proc measure::vin_value {where text} {
    variable decimal
    if {![regexp $decimal $text] || [scan $text %g value] != 1 || !(abs($value) < Inf)} {
        error "measure: $where: vin is not a finite number: '$text'"
    }
    return [expr {double($value)}]
}

proc measure::code_value {where text} {
    variable codes
    set digits [string trimleft $text +]
    if {[regexp {^[0-9]+$} $digits]} {
        set digits [string trimleft $digits 0]
        if {$digits eq ""} {
            return 0
        }
        if {[string length $digits] <= 4 && [scan $digits %d code] == 1 && $code < $codes} {
            return $code
        }
    }
    error "measure: $where: code must be an integer from 0 to [expr {$codes - 1}], got '$text'"
}

proc measure::check_pairs {conversions} {
    set pairs {}
    set position 0
    foreach pair $conversions {
        incr position
        if {[llength $pair] != 2} {
            error "measure: conversion $position is not a vin and code pair: '$pair'"
        }
        lassign $pair vin code
        lappend pairs [list [vin_value "conversion $position" $vin] \
            [code_value "conversion $position" $code]]
    }
    return $pairs
}

proc measure::worst {values first_index} {
    set worst_value -1.0
    set worst_index $first_index
    set index $first_index
    foreach value $values {
        if {abs($value) > $worst_value} {
            set worst_value [expr {abs($value)}]
            set worst_index $index
        }
        incr index
    }
    return [list $worst_value $worst_index]
}

# READ A CONVERSION FILE

proc measure::read_conversions {path} {
    if {[catch {open $path r} channel]} {
        error "measure: cannot read $path: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "measure: cannot read $path: $text"
    }
    close $channel

    set conversions {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "measure: $path line $number: expected vin and code, got '$line'"
        }
        lassign $fields vin code
        lappend conversions [list [vin_value "$path line $number" $vin] \
            [code_value "$path line $number" $code]]
    }

    if {[llength $conversions] == 0} {
        error "measure: $path holds no conversion"
    }
    return $conversions
}

# INL AND DNL FROM A RAMP HISTOGRAM

proc measure::linearity {conversions} {
    variable codes
    set top [expr {$codes - 1}]
    set pairs [check_pairs $conversions]
    set count [llength $pairs]
    if {$count < 2} {
        error "measure: a ramp needs at least two conversions, got $count"
    }

    # Even spacing
    set first [lindex $pairs 0 0]
    set first_step [expr {[lindex $pairs 1 0] - $first}]
    set previous $first
    for {set index 1} {$index < $count} {incr index} {
        set vin [lindex $pairs $index 0]
        if {$vin <= $previous} {
            error "measure: ramp is not ascending at conversion [expr {$index + 1}] ($previous then $vin V)"
        }
        if {abs(($vin - $previous) - $first_step) > 1e-9 * $first_step} {
            error "measure: ramp is not evenly spaced at conversion [expr {$index + 1}]\
                (step [expr {$vin - $previous}] V after a first step of $first_step V)"
        }
        set previous $vin
    }
    set step [expr {([lindex $pairs end 0] - $first) / ($count - 1)}]

    # Histogram
    set hits [lrepeat $codes 0]
    foreach pair $pairs {
        lset hits [lindex $pair 1] [expr {[lindex $hits [lindex $pair 1]] + 1}]
    }
    if {[lindex $hits 0] == 0} {
        error "measure: ramp never gives code 0, so it starts above the first transition"
    }
    if {[lindex $hits $top] == 0} {
        error "measure: ramp never gives code $top, so it ends below the last transition"
    }
    set inner [expr {$count - [lindex $hits 0] - [lindex $hits $top]}]
    set hits_per_code [expr {double($inner) / ($top - 1)}]
    if {$hits_per_code < 4} {
        error "measure: ramp gives [format %.2f $hits_per_code] hits per code, at least 4 are needed"
    }

    # Transition levels, counted in hits from T(1)
    set dnl {}
    set inl {}
    set missing 0
    set below 0
    for {set code 1} {$code <= $top} {incr code} {
        lappend inl [expr {$below / $hits_per_code - ($code - 1)}]
        if {$code < $top} {
            set width [lindex $hits $code]
            lappend dnl [expr {$width / $hits_per_code - 1.0}]
            if {$width == 0} {
                incr missing
            }
            incr below $width
        }
    }

    lassign [worst $inl 1] inl_lsb worst_inl_code
    lassign [worst $dnl 1] dnl_lsb worst_dnl_code
    return [dict create \
        inl_lsb $inl_lsb \
        dnl_lsb $dnl_lsb \
        missing_codes $missing \
        lsb_v [expr {$step * $hits_per_code}] \
        hits_per_code $hits_per_code \
        inl $inl \
        dnl $dnl \
        worst_inl_code $worst_inl_code \
        worst_dnl_code $worst_dnl_code]
}

# SNDR OF A COHERENT SINE

proc measure::fft {real imaginary} {
    set size [llength $real]
    set pi [expr {acos(-1.0)}]

    # Bit reversal
    set reversed 0
    for {set index 0} {$index < $size - 1} {incr index} {
        if {$index < $reversed} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
        set bit [expr {$size >> 1}]
        while {$reversed & $bit} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # Butterflies
    for {set length 2} {$length <= $size} {set length [expr {$length * 2}]} {
        set half [expr {$length / 2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2.0 * $pi * $offset / $length}]
            set cosine [expr {cos($angle)}]
            set sine [expr {sin($angle)}]
            for {set start $offset} {$start < $size} {incr start $length} {
                set partner [expr {$start + $half}]
                set xr [lindex $real $partner]
                set xi [lindex $imaginary $partner]
                set tr [expr {$xr * $cosine - $xi * $sine}]
                set ti [expr {$xr * $sine + $xi * $cosine}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $partner [expr {$ur - $tr}]
                lset imaginary $partner [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

proc measure::sndr {conversions cycles} {
    set pairs [check_pairs $conversions]
    set count [llength $pairs]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "measure: a coherent record needs a power of two of at least 64 conversions, got $count"
    }
    set nyquist [expr {$count / 2}]

    # An odd count of cycles is coprime with a power of two.
    if {![regexp {^[0-9]+$} $cycles] || [scan $cycles %d bin] != 1
            || $bin % 2 == 0 || $bin >= $nyquist} {
        error "measure: cycles must be an odd integer from 1 to [expr {$nyquist - 1}], got '$cycles'"
    }

    # One-sided power per bin
    set real {}
    foreach pair $pairs {
        lappend real [expr {double([lindex $pair 1])}]
    }
    lassign [fft $real [lrepeat $count 0.0]] real imaginary
    set power {}
    for {set index 0} {$index <= $nyquist} {incr index} {
        set magnitude [expr {[lindex $real $index] ** 2 + [lindex $imaginary $index] ** 2}]
        set weight [expr {($index == 0 || $index == $nyquist) ? 1.0 : 2.0}]
        lappend power [expr {$weight * $magnitude / double($count) ** 2}]
    }

    set signal [lindex $power $bin]
    if {$signal <= 0} {
        error "measure: signal bin $bin is empty"
    }
    set noise 0.0
    set largest $bin
    for {set index 1} {$index <= $nyquist} {incr index} {
        if {$index == $bin} {
            continue
        }
        set value [lindex $power $index]
        if {$value >= [lindex $power $largest]} {
            set largest $index
        }
        set noise [expr {$noise + $value}]
    }
    if {$largest != $bin} {
        error "measure: the largest bin is $largest, not signal bin $bin, so the sine is not where the record says"
    }
    if {$noise <= 0} {
        error "measure: record has no noise or distortion at all"
    }

    # Bins with no power at all are shown 300 dB down.
    set spectrum_db {}
    foreach value $power {
        lappend spectrum_db [expr {10 * log10(max($value, $signal * 1e-30) / $signal)}]
    }
    set sndr_db [expr {10 * log10($signal / $noise)}]
    return [dict create \
        sndr_db $sndr_db \
        signal_bin $bin \
        enob [expr {($sndr_db - 1.76) / 6.02}] \
        spectrum_db $spectrum_db]
}

# CODE DIFFERENCES AGAINST THE TRANSISTOR RUN

proc measure::code_differences {reference model} {
    if {[catch {check_pairs $reference} reference_pairs]} {
        error "$reference_pairs in the reference"
    }
    if {[catch {check_pairs $model} model_pairs]} {
        error "$model_pairs in the model"
    }
    set count [llength $reference_pairs]
    if {[llength $model_pairs] != $count} {
        error "measure: reference has $count conversions and model [llength $model_pairs]"
    }
    if {$count < 2} {
        error "measure: a zero-input conversion and at least one test input are needed, got $count"
    }

    for {set index 0} {$index < $count} {incr index} {
        set reference_vin [lindex $reference_pairs $index 0]
        set model_vin [lindex $model_pairs $index 0]
        if {abs($model_vin - $reference_vin) > 1e-6} {
            error "measure: input at position $index differs, reference $reference_vin V and model $model_vin V"
        }
    }

    set reference_zero [lindex $reference_pairs 0 1]
    set model_zero [lindex $model_pairs 0 1]
    set differences {}
    for {set index 1} {$index < $count} {incr index} {
        set reference_step [expr {[lindex $reference_pairs $index 1] - $reference_zero}]
        set model_step [expr {[lindex $model_pairs $index 1] - $model_zero}]
        lappend differences [expr {$model_step - $reference_step}]
    }

    lassign [worst $differences 1] difference_lsb worst_index
    return [dict create \
        difference_lsb $difference_lsb \
        differences $differences \
        worst_index $worst_index]
}
