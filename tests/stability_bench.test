package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests stability_bench]
file mkdir $work

# STUB LOOP
# The OTA is an ideal amplifier with one pole and 1 kohm out, whose gain
# drops from gain to outer beyond knee volts of differential output, the
# array a capacitive divider of 0.5 pF over 0.5 pF per side, and the CMFB
# an ideal common-mode sense behind 1 kohm and 0.3 pF. One CMFB state
# connects 0.5 pF to each output, the other 0.5 pF to vcmc, so the two
# states have their worst margins in different loops. The loads hang on
# 1 S conductances gated by the state, because with ngspice's own switch
# both states gave the same loop. Each booster is a transconductance from
# its cascode gate through one pole into 100 kohm at its output, which
# reaches the gate through 500 ohm loaded by 0.5 pF.
set nominal {
    gain 3000 knee 0.25 outer 1500 pole 1e5 cm_gain 100 cm_pole 1e6 cm_offset 0
    load_on cm1 vcmc_on cm2 ota yes cmfb yes null 0
    boost_gm 1e-3 boost_m_pole 3e8 boost_p_pole 6e8 gate_resistor 500
}

proc stubs {options} {
    dict with options {}
    set knee_input [expr {$knee / double($gain)}]
    set lines {}

    lappend lines ".subckt ota inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss"
    if {$ota} {
        set x "(v(inp) - v(inm) - $null)"
        lappend lines "Bgain vss first I = (abs($x) < $knee_input ? $gain * $x : sgn($x) * ($knee + $outer * (abs($x) - $knee_input))) / 1000"
        lappend lines "Rfirst first vss 1k" "Cfirst first vss [expr {1 / (2 * acos(-1) * 1000 * $pole)}]"
        lappend lines "Vreference reference vss 0.5" "Vlevel level vss [expr {0.55 + $cm_offset}]"
        lappend lines "Gcm common vss vcmc reference [expr {$cm_gain / 100e3}]" "Rcm common level 100k"
        lappend lines "Ccm common vss [expr {1 / (2 * acos(-1) * 100e3 * $cm_pole)}]"
        lappend lines "Bplus drivep vss V = v(common) + v(first) / 2" "Bminus drivem vss V = v(common) - v(first) / 2"
        lappend lines "Rplus drivep outp 1k" "Rminus drivem outm 1k"
    }
    foreach side {m p} booster_pole [list $boost_m_pole $boost_p_pole] {
        lappend lines "Gdrive$side gb$side 0 filter$side 0 $boost_gm" "Rdrive$side gb$side 0 100k"
        lappend lines "Gfilter$side filter$side 0 gc$side 0 -1m" "Rfilter$side filter$side 0 1k"
        lappend lines "Cfilter$side filter$side 0 [expr {1 / (2 * acos(-1) * 1000 * $booster_pole)}]"
        if {$gate_resistor eq "none"} {
            lappend lines "Cgate$side gb$side 0 0.5p"
        } else {
            lappend lines "Rgate$side gb$side gc$side $gate_resistor" "Cgate$side gc$side 0 0.5p"
        }
    }
    lappend lines ".ends ota"

    lappend lines ".subckt cmfb outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b wk wk_b vdd vss"
    if {$cmfb} {
        lappend lines "Bsense sense vss V = v(vbcm) + (v(outp) + v(outm)) / 2 - v(vcm)"
        lappend lines "Rsense sense vcmc 1k" "Csense vcmc vss 0.3p"
    }
    foreach node {outp outm vcmc} control [list $load_on $load_on $vcmc_on] {
        lappend lines "B$node $node load$node I = (v($control) > 0.6) * (v($node) - v(load$node))"
        lappend lines "C$node load$node vss 0.5p" "R$node load$node vss 1g"
    }
    lappend lines ".ends cmfb"

    set ports "vinp vinm outp outm sump summ vcmi refp refn cinp cinm ps ps_b pse pa pa_b pd2 pd2_b pd3 pd3_b"
    append ports " pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e dp dp_b dn dn_b dz dz_b vdd vss"
    lappend lines ".subckt array $ports"
    lappend lines "Cfeedp outp sump 0.5p" "Csump sump vss 0.5p" "Cfeedm outm summ 0.5p" "Csumm summ vss 0.5p"
    lappend lines "Rcinp cinp vss 1meg" "Rcinm cinm vss 1meg" ".ends array"

    lappend lines ".subckt comparator inp inm thp thm clk out vdd vss" "Rout out vss 1meg" ".ends comparator"
    lappend lines ".subckt bias refp refn vcm thp thm vcmi vbp vbpc vbn vbnc vbcm vdd vss"
    lappend lines "Vvcm vcm vss 0.55" "Vthp thp vss 0.6" "Vthm thm vss 0.5" "Vvcmi vcmi vss 0.3" "Vvbcm vbcm vss 0.5"
    foreach node {vbp vbpc vbn vbnc} {lappend lines "V$node $node vss 0.5"}
    lappend lines "Rrefp refp vss 400k" "Rrefn refn vss 400k" ".ends bias"
    join $lines "\n"
}

proc run_bench {args} {
    set options [dict merge $::nominal $args]
    set channel [open [file join $::root benches stability.sp] r]
    set deck [read $channel]
    close $channel
    regsub -all -line {^\.include.*$} $deck "" deck
    set deck [string map [list "\n.end\n" "\n[stubs $options]\n.param vdd=1.2\n.end\n"] $deck]
    set path [file join $::work deck.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $::work deck.log] w]
    puts -nonewline $channel $output
    close $channel
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) =(.*)$} $line -> name value]} {
            dict set figures $name [string trim $value]
        }
    }
    return $figures
}

# EXPECTED MARGINS
# Phase margin of a gain over real poles (Hz), from the unity crossing.
proc margin {gain poles} {
    set low 1.0
    set high 1e11
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {set magnitude [expr {$magnitude / hypot(1, $f / $pole)}]}
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    set phase 0
    foreach pole $poles {set phase [expr {$phase + atan($f / $pole)}]}
    expr {180 - $phase * 180 / acos(-1)}
}

proc pole_of {resistance capacitance} {
    expr {1 / (2 * acos(-1) * $resistance * $capacitance)}
}

# Differential loop: the amplifier pole, then 1 kohm into the output load.
# Common-mode loop: its own pole, the same output pole and the sense pole.
proc expected {options} {
    set options [dict merge $::nominal $options]
    dict with options {}
    set pm {}
    set cm {}
    foreach state {0 1} {
        set on [expr {$state ? "cm2" : "cm1"}]
        set load [expr {0.25e-12 + ($load_on eq $on ? 0.5e-12 : 0)}]
        set sense [expr {0.3e-12 + ($vcmc_on eq $on ? 0.5e-12 : 0)}]
        lappend pm [margin [expr {$gain * 0.5}] [list $pole [pole_of 1e3 $load]]]
        lappend cm [margin $cm_gain [list $cm_pole [pole_of 1e3 $load] [pole_of 1e3 $sense]]]
    }
    list [tcl::mathfunc::min {*}$pm] [tcl::mathfunc::min {*}$cm]
}

proc near {value target tolerance} {
    if {![string is double -strict $value]} {return "not a number: $value"}
    expr {abs($value - $target) <= $tolerance}
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {return missing}
    dict get $figures $name
}

# Booster loop: the gain Gm times 100 kohm, the output pole of 0.5 pF
# through 500 ohm and 100 kohm, and the booster's own pole.
proc expected_booster {options} {
    set options [dict merge $::nominal $options]
    dict with options {}
    set output_pole [pole_of [expr {100e3 + $gate_resistor}] 0.5e-12]
    set margins {}
    foreach booster_pole [list $boost_m_pole $boost_p_pole] {
        lappend margins [margin [expr {$boost_gm * 100e3}] [list $output_pole $booster_pole]]
    }
    tcl::mathfunc::min {*}$margins
}

proc booster {args} {
    set figures [run_bench {*}$args]
    near [figure $figures booster_margin_deg] [expected_booster $args] 0.2
}

# Margins within 0.2 degree, gains within 0.05 dB.
proc check {args} {
    set figures [run_bench {*}$args]
    lassign [expected $args] pm cm
    set options [dict merge $::nominal $args]
    list [near [figure $figures phase_margin_deg] $pm 0.2] \
        [near [figure $figures cm_phase_margin_deg] $cm 0.2] \
        [near [figure $figures dc_gain_db] [expr {20 * log10([dict get $options gain])}] 0.05] \
        [near [figure $figures dc_gain_full_db] [expr {20 * log10([dict get $options outer])}] 0.05]
}

# KNOWN ANSWERS
test two-poles {both margins and both gains of the nominal stub} -body {
    check
} -result {1 1 1 1}

test faster-amplifier {first poles four times higher leave about 33 and 18 degrees} -body {
    check pole 4e5 cm_pole 4e6
} -result {1 1 1 1}

test gains {5000 to 0.25 V, then 2000} -body {
    check gain 5000 outer 2000
} -result {1 1 1 1}

# WORST STATE, BOTH ORDERS
test worst-swapped {the loads on the other CMFB states give the same worst margins} -body {
    check load_on cm2 vcmc_on cm1
} -result {1 1 1 1}

test worst-same-state {both loads in one state} -body {
    list [check load_on cm1 vcmc_on cm1] [check load_on cm2 vcmc_on cm2]
} -result {{1 1 1 1} {1 1 1 1}}

# NO VALID LOOP
test common-mode-offset {0.2 V of offset over a common-mode gain of 10 leaves 18 mV: no figure} -body {
    dict keys [run_bench cm_gain 10 cm_offset 0.2]
} -result {}

test short-swing {an output that flattens at 0.34 V never reaches the range: every figure but the full-swing gain} -body {
    lsort [dict keys [run_bench outer 500]]
} -result {booster_margin_deg cm_phase_margin_deg dc_gain_db offset_mv phase_margin_deg}

test no-amplifier {an OTA with no output gives no margin} -body {
    set figures [run_bench ota no]
    list [figure $figures phase_margin_deg] [figure $figures cm_phase_margin_deg]
} -result {missing missing}

test no-cmfb {a CMFB with no sense path gives no common-mode margin} -body {
    figure [run_bench cmfb no] cm_phase_margin_deg
} -result missing

test no-crossing {a loop that crosses unity below the sweep gives no margin} -body {
    figure [run_bench pole 1e-3] phase_margin_deg
} -result missing

# BOOSTER LOOPS
test booster-known {the worse booster of the nominal stub, about 51 degrees} -body {
    list [booster] [expr {abs([expected_booster {}] - 51.5) < 1}]
} -result {1 1}

test booster-swapped {the slower pole on the other side gives the same worst margin} -body {
    booster boost_m_pole 6e8 boost_p_pole 3e8
} -result 1

test booster-gain {a booster with twice the transconductance has a smaller margin} -body {
    list [booster boost_gm 2e-3] [expr {[expected_booster {boost_gm 2e-3}] < [expected_booster {}] - 5}]
} -result {1 1}

test booster-resistor {a 2 kohm gate resistor is measured from the run} -body {
    booster gate_resistor 2000
} -result 1

test booster-no-crossing {a booster below unity gain gives no booster margin but the other figures} -body {
    set figures [run_bench boost_gm 5e-6]
    list [figure $figures booster_margin_deg] [expr {[figure $figures phase_margin_deg] ne "missing"}]
} -result {missing 1}

test booster-no-resistor {an OTA without the gate node cannot be broken there: no figures} -body {
    set figures [run_bench gate_resistor none]
    lmap name {phase_margin_deg cm_phase_margin_deg dc_gain_db dc_gain_full_db offset_mv booster_margin_deg} {
        dict exists $figures $name
    }
} -result {0 0 0 0 0 0}

# OFFSET
test offset-positive {an OTA nulled by +2 mV at its input} -body {
    near [figure [run_bench null 2e-3] offset_mv] 2.0 0.02
} -result 1

test offset-negative {an OTA nulled by -3 mV at its input} -body {
    near [figure [run_bench null -3e-3] offset_mv] -3.0 0.02
} -result 1

test offset-none {the nominal stub has no offset} -body {
    near [figure [run_bench] offset_mv] 0 0.001
} -result 1

cleanupTests
