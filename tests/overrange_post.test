source [file join [file dirname [file normalize [info script]]] post_helpers.tcl]

set script [file join $root benches overrange_post.tcl]
set cases [file join $root tests cases overrange_post]

# KNOWN ANSWERS
test good {clamped ends, steady zero and a right restart pass} -body {
    figure good failures
} -result 0

test offset {an offset common to every code is no failure} -body {
    figure offset failures
} -result 0

test restart-edge {a restart code 2 above the expected 256-code step still passes} -body {
    figure restart_edge failures
} -result 0

# EACH MISS
test clamp-high {1022 at +110% is a miss} -body {
    figure no_clamp_high failures
} -result 1

test clamp-low {1 at -110% is a miss} -body {
    figure no_clamp_low failures
} -result 1

test stuck-high {zero code 2 above after +110% is a miss} -body {
    figure stuck_after_high failures
} -result 1

test stuck-low {zero code 2 below after -110% is a miss} -body {
    figure stuck_after_low failures
} -result 1

test restart-high {restart code 3 above is a miss} -body {
    figure restart_high failures
} -result 1

test restart-low {restart code 3 below is a miss} -body {
    figure restart_low failures
} -result 1

test restart-halved {a restart step of half the expected size is a miss} -body {
    figure restart_halved failures
} -result 1

test stray-valid {a code strobed for the aborted conversion is a miss} -body {
    figure stray failures
} -result 1

test two-misses {misses add up} -body {
    figure two_misses failures
} -result 2

# REFUSED INPUTS
test no-log {a run folder with no log fails} -body {
    lrange [refused absent] 0 1
} -result {1 0}

test empty {an empty log fails} -body {
    refused empty
} -result {1 0 {overrange_post: code_0 is missing}}

test missing-code {a missing code fails} -body {
    refused missing_code
} -result {1 0 {overrange_post: code_3 is missing}}

test missing-stray {a missing strobe check fails} -body {
    refused missing_stray
} -result {1 0 {overrange_post: stray_valid is missing}}

test garbled-code {a garbled code fails} -body {
    refused garbled_code
} -result {1 0 {overrange_post: code_2 is not a finite number: '5x2'}}

test garbled-stray {a strobe check other than 0 or 1 fails} -body {
    refused garbled_stray
} -result {1 0 {overrange_post: stray_valid must be 0 or 1, got 0.5}}

test duplicate {a code printed twice fails} -body {
    refused duplicate_code
} -result {1 0 {overrange_post: code_1 is printed more than once}}

test extra {a seventh conversion fails} -body {
    lrange [refused extra_conversion] 0 1
} -result {1 0}

cleanupTests
