# Codes of the eight-code run and the model against the ideal converter's, from the bench's log.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches runlog.tcl]

set script demo
set folder [lindex $argv 0]
set logs [glob -nocomplain -directory $folder -join spec codes * command.log]
if {[llength $logs] != 1} {
    puts stderr "demo: expected one log of the codes bench under $folder, found [llength $logs]"
    exit 1
}
set log [lindex $logs 0]
set values [runlog::figures $script {vref_v|vin_\d+|code_\d+|model_code_\d+} $log]
set vref [runlog::value $script $values vref_v]

# IDEAL CODE
# Offset binary, 1 LSB = 2 Vref / 1024, rounded to the nearest code. The
# model's code comes from the same run, with its parameters from the block
# decks at the same corner.
puts [format "%-12s %6s %6s %6s %6s" "input (V)" code model ideal error]
for {set k 0} {$k < 9} {incr k} {
    set vin [runlog::value $script $values vin_$k]
    set code [runlog::code $script $values code_$k]
    set model [runlog::code $script $values model_code_$k]
    set ideal [expr {min(max(round(512 + $vin * 512 / $vref), 0), 1023)}]
    puts [format "%+11.4f  %6d %6d %6d %+6d" $vin $code $model $ideal [expr {$code - $ideal}]]
}
puts [format "worst code difference, model against transistors: %s LSB" \
    [runlog::value $script [runlog::figures $script difference_lsb $log] difference_lsb]]
