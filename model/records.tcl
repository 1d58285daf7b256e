# Conversion records of the real-number model in Icarus.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/sequencer.sv model/adc_model.sv model/model_tb.sv}
}

proc records::compile {folder} {
    variable root
    variable sources
    set image [file join $folder model_tb.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "records: the model does not compile: $message"
    }
    return $image
}

# One record into folder/NAME.txt, with the plusargs given. A record counts
# only when its file holds the conversions asked for.
proc records::run {image folder name count args} {
    set path [file join $folder $name.txt]
    file delete $path
    set log [file join $folder $name.log]
    set status [catch {exec vvp -n $image +out=$path {*}$args > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR).*$} $text line]} {
        error "records: the $name record stopped: $line"
    }
    if {$status} {
        error "records: the $name record failed: [lindex [split $message \n] 0]; see $log"
    }
    if {![file exists $path]} {
        error "records: the $name record wrote no file"
    }
    set channel [open $path r]
    set lines [llength [regexp -all -inline -line {^\S+ \S+$} [read $channel]]]
    close $channel
    if {$lines != $count} {
        error "records: the $name record holds $lines conversions, not $count"
    }
    return $path
}

# NOISELESS RAMP
# A coarse ramp over +/-0.6 V finds the inputs of the first and last code
# transitions, which must both lie inside it, and the fine ramp spans them
# with 3 LSB to spare at the hits per code asked for.
proc records::ramp {image folder parameter_file hits} {
    set coarse [run $image $folder coarse 4097 +params=$parameter_file +noiseless \
        +mode=ramp +vstart=-0.6 +vstop=0.6 +conversions=4097]
    lassign [ends [measure::read_conversions $coarse]] first last
    set lsb [expr {($last - $first) / 1022.0}]
    set vstart [expr {$first - 3 * $lsb}]
    set vstop [expr {$last + 3 * $lsb}]
    set count [expr {int(ceil($hits * ($vstop - $vstart) / $lsb)) + 1}]
    return [run $image $folder ramp $count +params=$parameter_file +noiseless \
        +mode=ramp +vstart=$vstart +vstop=$vstop +conversions=$count]
}

proc records::ends {conversions} {
    set codes [lmap conversion $conversions {lindex $conversion 1}]
    if {[lsearch -exact $codes 0] < 0 || [lsearch -exact $codes 1023] < 0} {
        error "records: the converter reaches codes [tcl::mathfunc::min {*}$codes] to [tcl::mathfunc::max {*}$codes] over the coarse ramp, not 0 to 1023"
    }
    set first {}
    foreach conversion $conversions {
        lassign $conversion vin code
        if {$first eq "" && $code > 0} {set first $vin}
        if {$code < 1023} {set last $vin}
    }
    return [list $first $last]
}
