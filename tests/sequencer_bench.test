package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches sequencer.tcl]
set rtl [file join $root rtl sequencer.sv]
set work [file join $root build tests sequencer_bench]
file delete -force $work
file mkdir $work

proc read_text {file_name} {
    set channel [open $file_name r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file_name text} {
    set channel [open $file_name w]
    puts -nonewline $channel $text
    close $channel
}

# The exit status, the figures printed and the other messages of one run
# on the given RTL, in its own folder.
proc bench {name rtl_file} {
    set ::env(SIGNOFF_DIR) [file join $::work $name]
    set ::env(SEQUENCER_RTL) $rtl_file
    set status [catch {exec tclsh $::script 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set figures {}
    set messages {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            lappend figures $figure $value
        } elseif {$line ne "" && $line ne "child process exited abnormally"} {
            lappend messages $line
        }
    }
    return [list $code $figures [join $messages "\n"]]
}

proc figures {name rtl_file} {
    lassign [bench $name $rtl_file] code figures message
    if {$code != 0} {return "exit $code: $message"}
    return $figures
}

# A copy of the RTL with one edit. The edit must match, or the mutant
# would be the clean sequencer.
proc mutant {name pattern replacement} {
    set text [read_text $::rtl]
    if {[regsub -all -- $pattern $text $replacement text] == 0} {
        error "mutant $name: nothing matches '$pattern'"
    }
    set file_name [file join $::work $name.sv]
    write_text $file_name $text
    return $file_name
}

proc caught {name rtl_file figure} {
    set result [figures $name $rtl_file]
    if {![dict exists $result $figure]} {return $result}
    expr {[dict get $result $figure] > 0}
}

# CLEAN SEQUENCER
test clean {the sequencer as it is passes every check and leaves no output unknown} -body {
    figures clean $rtl
} -result {failures 0 unknown_outputs 0}

# MUTANTS
test digit-swap {hi and lo exchanged in the digit decode} -body {
    set swapped [mutant digit_swap {2'b10:(\s+)digit = 2'sd1;(\s+)2'b01:(\s+)digit = -2'sd1;} \
        {2'b01:\1digit = 2'sd1;\22'b10:\3digit = -2'sd1;}]
    caught digit_swap $swapped failures
} -result 1

test digit-weights {every digit one place too high} -body {
    caught digit_weights [mutant digit_weights {12'\(digit\)} {(12'(digit) <<< 1)}] failures
} -result 1

test valid-two-clocks {valid held into phase 1} -body {
    caught valid_two_clocks [mutant valid_two_clocks {4'd1: ;} {4'd1: valid <= valid;}] failures
} -result 1

test code-not-reset {reset that leaves the code unknown shows its ten bits} -body {
    set result [figures code_not_reset [mutant code_not_reset {\n\s*code\s*<= '0;} {}]]
    dict get $result unknown_outputs
} -result 10

test planted-fault {the planted digit swap applies cleanly and fails the bench} -body {
    set copy [file join $work planted_fault]
    file mkdir [file join $copy rtl]
    file copy -force $rtl [file join $copy rtl sequencer.sv]
    set patch [file join $root tests faults sequencer_digit_swap.patch]
    exec patch -p1 --dry-run -d $copy -i $patch
    exec patch -p1 -s -d $copy -i $patch
    caught planted_fault [file join $copy rtl sequencer.sv] failures
} -result 1

# REFUSED RUNS
test missing-rtl {an RTL file that is not there fails the script} -body {
    lassign [bench missing_rtl [file join $work no_such_sequencer.sv]] code figures message
    list $code $figures [string match "sequencer: cannot read *no_such_sequencer.sv" $message]
} -result {1 {} 1}

test broken-rtl {an RTL file that does not compile fails the script} -body {
    set broken [file join $work broken.sv]
    write_text $broken "module sequencer (\n"
    lassign [bench broken_rtl $broken] code figures message
    list $code $figures [string match "sequencer: iverilog could not compile sequencer_tb, see *" $message]
} -result {1 {} 1}

cleanupTests
