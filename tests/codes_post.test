source [file join [file dirname [file normalize [info script]]] post_helpers.tcl]

set script [file join $root benches codes_post.tcl]

# Each case is staged as a run folder with its own run.log, the name that
# signoff gives the log, because the repository ignores *.log files.
set cases [file join $root build tests codes_post]
file delete -force $cases
foreach case_file [glob [file join $root tests cases codes_post *.txt]] {
    set folder [file join $cases [file rootname [file tail $case_file]]]
    file mkdir $folder
    file copy $case_file [file join $folder run.log]
}

# KNOWN ANSWERS
test ideal-codes {ideal codes give no error} -body {
    figure ideal error_lsb
} -result 0.0000

test offset-removed {a common offset of 7 codes is removed} -body {
    figure offset error_lsb
} -result 0.0000

test high-code {code 5 three above ideal} -body {
    list [figure plus3_at_5 error_lsb] [figure plus3_at_5 codeerr_5] [figure plus3_at_5 codeerr_4]
} -result {3.0000 3.0000 0.0000}

test low-code {code 5 three below ideal gives the same worst error} -body {
    list [figure minus3_at_5 error_lsb] [figure minus3_at_5 codeerr_5]
} -result {3.0000 -3.0000}

test gain-error {ideal codes against a reference 1% higher: 486 x (1 - 1/1.01) at the ends} -body {
    list [figure gain_one_percent error_lsb] [figure gain_one_percent codeerr_1] \
        [figure gain_one_percent codeerr_8]
} -result {4.8119 -4.8119 4.8119}

test differential-scale {full scale is twice vref: a doubled reference halves every step} -body {
    list [figure half_reference error_lsb] [figure half_reference codeerr_8]
} -result {243.0000 243.0000}

test first-input-subtracted {the zero-input conversion at +3 LSB shifts both code and input} -body {
    figure nonzero_first_input error_lsb
} -result 0.0000

test ngspice-number-format {a code printed by meas as 3.04e+02 is read} -body {
    figure meas_format error_lsb
} -result 0.0000

# WORST OF UNEQUAL ERRORS
test worst-late {+2 at code 2 and -4 at code 7} -body {
    list [figure worst_late error_lsb] [figure worst_late codeerr_2] [figure worst_late codeerr_7]
} -result {4.0000 2.0000 -4.0000}

test worst-early {-4 at code 2 and +2 at code 7} -body {
    list [figure worst_early error_lsb] [figure worst_early codeerr_2] [figure worst_early codeerr_7]
} -result {4.0000 -4.0000 2.0000}

# MISSING AND GARBLED INPUT
test missing-code {a missing code fails} -body {
    refused missing_code
} -result {1 0 {codes_post: code_4 is missing}}

test missing-conversion {a missing conversion fails} -body {
    refused missing_conversion
} -result {1 0 {codes_post: vin_8 is missing}}

test missing-vref {a missing reference fails} -body {
    refused missing_vref
} -result {1 0 {codes_post: vref_v is missing}}

test duplicate-line {a figure printed twice fails} -body {
    refused duplicate_vin
} -result {1 0 {codes_post: vin_3 is printed more than once}}

test garbled-code {a code that is not a number fails} -body {
    refused garbled_code
} -result {1 0 {codes_post: code_6 is not a finite number: 'abc'}}

test garbled-input {an input that is not a number fails} -body {
    refused garbled_vin
} -result {1 0 {codes_post: vin_2 is not a finite number: '0.1.2'}}

test nan-code {nan fails} -body {
    refused code_nan
} -result {1 0 {codes_post: code_5 is not a finite number: 'nan'}}

test code-above-range {code 1024 fails} -body {
    refused code_above_range
} -result {1 0 {codes_post: code_8 must be an integer from 0 to 1023, got 1024}}

test code-below-range {code -1 fails} -body {
    refused code_below_range
} -result {1 0 {codes_post: code_1 must be an integer from 0 to 1023, got -1}}

test code-fraction {a fractional code fails} -body {
    refused code_fraction
} -result {1 0 {codes_post: code_5 must be an integer from 0 to 1023, got 720.5}}

test extra-conversion {a tenth conversion fails} -body {
    refused extra_conversion
} -result {1 0 {codes_post: vin_9 does not belong to conversions 0 to 8}}

test empty-log {an empty log fails} -body {
    refused empty
} -result {1 0 {codes_post: vref_v is missing}}

test log-argument {a log given as the argument is read in place of the run's own} -body {
    set ::env(SIGNOFF_DIR) [file join $::cases no_such_run]
    catch {exec tclsh $::script [file join $::cases plus3_at_5 run.log]} output
    lsearch -inline [split $output "\n"] "error_lsb = *"
} -result {error_lsb = 3.0000}

test log-argument-missing {a log argument that cannot be read fails} -body {
    set ::env(SIGNOFF_DIR) [file join $::cases ideal]
    list [catch {exec tclsh $::script [file join $::cases no_such_run codes.log]} output] \
        [string match "codes_post: cannot read *codes.log*" $output]
} -result {1 1}

test no-log {a run folder without a log fails} -body {
    lassign [refused no_such_run] failed figures message
    list $failed $figures [string match "codes_post: cannot read *run.log" $message]
} -result {1 0 1}

cleanupTests
