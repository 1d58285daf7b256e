# Magic script for the residue stage layout, run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/residue_stage.tcl
# It writes CELL.mag and CELL.gds into $LAYOUT_OUT (default build/layout).

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
cd $out

crashbackups stop
drc off
snap internal
units microns

# DRAWING PRIMITIVES

# Every coordinate is rounded to the 5 nm grid before it reaches Magic.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pin {name layer x y} {
    set xa [grid [expr {$x - 0.05}]]
    set xb [grid [expr {$x + 0.05}]]
    set ya [grid [expr {$y - 0.05}]]
    set yb [grid [expr {$y + 0.05}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c $layer
    port make
}

# Via pads. Magic's contact types carry both metals; the cut itself is
# made by the GDS output rules, so each pad is the cut plus its enclosure.
proc via1_at {x y} {
    square via1 $x $y 0.1
    rect m1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc via2_at {x y} {
    square via2 $x $y 0.1
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc via3_at {x y} {
    square via3 $x $y 0.1
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc via4_at {x y} {
    square via4 $x $y 0.1
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# TopMetal2 down to Metal4 in one place.
proc top_stack {x y} {
    square via6 $x $y 0.95
    square m7 $x $y 1.0
    square via5 $x $y 0.31
    square m5 $x $y 0.5
    via4_at $x $y
}

# CELL GEOMETRY
# A device cell is read back from its own .mag: the Metal1-Metal2 vias
# give the source and drain columns (tall) and the gate pads (short).

proc mag_rects {cell layers} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {
        set scale [expr {0.01 * $num / $den}]
    }
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[lsearch -exact $layers $layer] < 0} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * $scale}] [expr {$b * $scale}] \
                               [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return $rects
}

proc merge_touching {rects} {
    set changed 1
    while {$changed} {
        set changed 0
        set result {}
        foreach r $rects {
            set merged 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a b c d
                lassign $r e f g h
                if {$e <= $c + 1e-6 && $g >= $a - 1e-6 && $f <= $d + 1e-6 && $h >= $b - 1e-6} {
                    lset result $i [list [expr {min($a,$e)}] [expr {min($b,$f)}] \
                                        [expr {max($c,$g)}] [expr {max($d,$h)}]]
                    set merged 1
                    set changed 1
                    break
                }
            }
            if {!$merged} {lappend result $r}
        }
        set rects $result
    }
    return $rects
}

proc device_geometry {cell} {
    set columns {}
    set gates {}
    set top -1e9
    set bottom 1e9
    set left 1e9
    set right -1e9
    set diff_bottom 1e9
    foreach r [mag_rects $cell {ndiff pdiff}] {
        set left [expr {min($left, [lindex $r 0])}]
        set right [expr {max($right, [lindex $r 2])}]
        set diff_bottom [expr {min($diff_bottom, [lindex $r 1])}]
    }
    # gate pads lie below the diffusion (botc), columns on it
    foreach r [merge_touching [mag_rects $cell {via1}]] {
        lassign $r a b c d
        set x [expr {($a + $c) / 2.0}]
        if {($b + $d) / 2.0 > $diff_bottom} {
            lappend columns [list $x $b $d]
        } else {
            lappend gates [list $x [expr {($b + $d) / 2.0}]]
        }
    }
    foreach r [mag_rects $cell {ndiff pdiff nmos pmos poly}] {
        set top [expr {max($top, [lindex $r 3])}]
        set bottom [expr {min($bottom, [lindex $r 1])}]
    }
    return [dict create columns [lsort -real -index 0 $columns] \
                gates [lsort -real -index 0 $gates] top $top bottom $bottom \
                left $left right $right]
}

# DEVICE CELLS

proc mos_cell {name type w l nf} {
    global geometry
    cellname create $name
    load $name
    box values 0 0 0 0
    set p [sg13g2::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p botc 1
    dict set p doports 0
    # Below 0.5 um the generator's gate pad comes within 0.16 um of the
    # column Metal1 (M1.b), and a column alone is under the M1.d area.
    if {$w < 0.5} {dict set p gate_to_polycont 0.27}
    sg13g2::${type}_draw $p
    save $name
    set geo [device_geometry $name]
    if {$w < 0.5} {
        foreach column [dict get $geo columns] {
            lassign $column cx cb ct
            rect m1 [expr {$cx - 0.15}] [expr {$cb - 0.005}] [expr {$cx + 0.15}] [expr {$cb + 0.31}]
        }
        save $name
        set geo [device_geometry $name]
    }
    dict set geometry $name $geo
    dict set geometry $name type $type
}

proc cap_unit_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 9.08
    dict set p l 9.08
    dict set p doports 0
    sg13g2::cap_cmim_draw $p
    save $name
}

proc place {cell x y {orientation 0}} {
    set xa [grid $x]
    set ya [grid $y]
    box values ${xa}um ${ya}um ${xa}um ${ya}um
    getcell $cell $orientation child 0 0 parent ${xa}um ${ya}um
}

# CHANNELS
# A channel is a stack of Metal3 tracks, one net each, top to bottom.
# Stubs reach a track on Metal2 (devices) or Metal4 (array, side
# connectors) and end on it with a via; each track is then drawn from its
# first to its last via.

set pitch_track 0.6

proc channel {name top nets} {
    global channels pitch_track
    set y $top
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y - $pitch_track}]
    }
    dict set channels $name tracks $tracks
    dict set channels $name bottom [expr {$y + $pitch_track}]
    return [expr {$y + $pitch_track}]
}

proc track_y {chan net} {
    global channels
    return [dict get $channels $chan tracks $net]
}

# Metal2 stub from (x, y) to the track, via2 on the track.
proc m2_to {chan net x y} {
    global vias
    set ty [track_y $chan $net]
    set end [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
    vwire m2 $x $y $end 0.2
    via2_at $x $ty
    dict lappend vias $chan [list $net $x]
}

# Metal4 drop from (x, y) to the track, via3 on the track.
proc m4_to {chan net x y} {
    global vias
    set ty [track_y $chan $net]
    set end [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
    vwire m4 $x $y $end 0.3
    via3_at $x $ty
    dict lappend vias $chan [list $net $x]
}

proc draw_tracks {} {
    global channels vias
    dict for {chan info} $channels {
        set span {}
        if {![dict exists $vias $chan]} {continue}
        foreach v [dict get $vias $chan] {
            lassign $v net x
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        dict for {net ends} $span {
            lassign $ends a b
            hwire m3 [expr {$a - 0.3}] [expr {$b + 0.3}] [dict get $info tracks $net] 0.3
        }
    }
}

# DEVICE ROWS
# Every device in a row has its sources and drains going up to the channel
# above and its gates going down to the channel below. Columns alternate
# drain and source from the left, so a device on the M half is entered with
# d and s exchanged and the row reads the same from both ends. The OTA takes
# its columns to tracks over their own row instead (column_to).

proc column_up {chan net x top} {
    m2_to $chan $net $x [expr {$top - 0.1}]
}

proc device {cell x yrow d g s upper lower {connect column_up}} {
    global geometry
    set geo [dict get $geometry $cell]
    place $cell $x $yrow
    set index 0
    foreach column [dict get $geo columns] {
        lassign $column cx cb ct
        set net [expr {$index % 2 == 0 ? $d : $s}]
        $connect $upper $net [expr {$x + $cx}] [expr {$yrow + $ct}]
        incr index
    }
    # a dummy's gates are strapped to its own columns on Metal2
    if {$g eq "dummy"} {
        strap_dummy $geo $x $yrow
        return
    }
    foreach gate [dict get $geo gates] {
        lassign $gate gx gy
        m2_to $lower $g [expr {$x + $gx}] [expr {$yrow + $gy}]
    }
}

# Substrate or well tie strip on Metal1 with ties reaching the channel
# above at the given x positions.
proc tap_strip {kind x1 x2 y chan net ties} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    foreach x $ties {
        via1_at $x $y
        m2_to $chan $net $x $y
    }
}

# ARRAY
# Sites of an 8 by 6 grid at an 11 um pitch; the inner 6 by 4 sites hold
# the 24 units and the ring around them the dummies. Column c of the core
# holds capacitor k of one side in rows 0 and 1 and of the other side in
# rows 2 and 3, column 5 - c the reverse, so every capacitor's four units
# are point-symmetric about the centre and the P half mirrors the M half.

set unit_pitch 11.0
set plate_half 5.14                      ;# Metal5 bottom plate
set top_half 4.34                        ;# TopMetal1 over Vmim
set frame_gap 1.0
set frame_width 2.0
set track_offset 2.5                     ;# TopMetal2 tracks from the column centre
set bottom_offset 4.0                    ;# Metal4 bottom-plate lines, 3 um from the next column's

proc site_x {i} {global unit_pitch; return [expr {$i * $unit_pitch}]}
proc site_y {j} {global unit_pitch; return [expr {$j * $unit_pitch}]}

proc core_unit {c r} {
    set k [lindex {3 2 1 1 2 3} $c]
    set left [expr {$c < 3}]
    set low [expr {$r < 2}]
    set side [expr {$left == $low ? "p" : "m"}]
    set top [expr {$k == 1 ? "sum$side" : "t$k$side"}]
    return [list $k $side $top b$k$side]
}

# Offsets of the outer (rows 0 and 1) and inner (rows 2 and 3) lines.
proc column_offsets {c offset} {
    if {$c < 3} {return [list [expr {-$offset}] $offset]}
    return [list $offset [expr {-$offset}]]
}

proc draw_array_caps {ys} {
    global plate_half top_half frame_gap frame_width track_offset bottom_offset
    set x0 [expr {[site_x 0] - $plate_half - $frame_gap - $frame_width}]
    set x1 [expr {[site_x 7] + $plate_half + $frame_gap + $frame_width}]
    set y0 [expr {[site_y 0] - $plate_half - $frame_gap - $frame_width}]
    set y1 [expr {[site_y 5] + $plate_half + $frame_gap + $frame_width}]

    # units and dummies
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            place array_unit [site_x $i] [site_y $j]
        }
    }

    # dummy frame at vss on Metal5 and TopMetal1
    foreach layer {m5 m6} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $frame_width}]
        rect $layer $x0 [expr {$y1 - $frame_width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $frame_width}] $y1
        rect $layer [expr {$x1 - $frame_width}] $y0 $x1 $y1
    }
    set mid [expr {$frame_width / 2.0}]
    for {set i 0} {$i < 8} {incr i} {
        foreach y [list [expr {$y0 + $mid}] [expr {$y1 - $mid}]] {
            square via5 [expr {[site_x $i] + 5.5}] $y 0.31
        }
    }
    for {set j 0} {$j < 6} {incr j} {
        foreach x [list [expr {$x0 + $mid}] [expr {$x1 - $mid}]] {
            square via5 $x [expr {[site_y $j] + 5.5}] 0.31
        }
    }

    # dummy plates tied to the frame, outwards
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            if {$i > 0 && $i < 7 && $j > 0 && $j < 5} {continue}
            set x [site_x $i]
            set y [site_y $j]
            if {$i == 0} {
                rect m5 $x0 [expr {$y - 1}] [expr {$x - $plate_half}] [expr {$y + 1}]
                rect m6 $x0 [expr {$y - 1}] [expr {$x - $top_half}] [expr {$y + 1}]
            } elseif {$i == 7} {
                rect m5 [expr {$x + $plate_half}] [expr {$y - 1}] $x1 [expr {$y + 1}]
                rect m6 [expr {$x + $top_half}] [expr {$y - 1}] $x1 [expr {$y + 1}]
            } elseif {$j == 0} {
                rect m5 [expr {$x - 1}] $y0 [expr {$x + 1}] [expr {$y - $plate_half}]
                rect m6 [expr {$x - 1}] $y0 [expr {$x + 1}] [expr {$y - $top_half}]
            } else {
                rect m5 [expr {$x - 1}] [expr {$y + $plate_half}] [expr {$x + 1}] $y1
                rect m6 [expr {$x - 1}] [expr {$y + $top_half}] [expr {$x + 1}] $y1
            }
        }
    }

    # top plates up to TopMetal2, down to Metal4 below the frame
    set drops {}
    for {set c 0} {$c < 6} {incr c} {
        set x [site_x [expr {$c + 1}]]
        lassign [column_offsets $c $track_offset] outer inner
        foreach offset [list $outer $inner] rows {{0 1} {2 3}} {
            set net [lindex [core_unit $c [lindex $rows 0]] 2]
            set tx [expr {$x + $offset}]
            foreach r $rows {
                square via6 $tx [site_y [expr {$r + 1}]] 0.95
            }
            vwire m7 $tx $ys [expr {[site_y [expr {[lindex $rows 1] + 1}]] + 1.0}] 2.0
            top_stack $tx $ys
            lappend drops [list $net $tx]
        }
    }

    # bottom plates down to Metal4
    set lines {}
    for {set c 0} {$c < 6} {incr c} {
        set x [site_x [expr {$c + 1}]]
        lassign [column_offsets $c $bottom_offset] outer inner
        foreach offset [list $outer $inner] rows {{0 1} {2 3}} {
            set net [lindex [core_unit $c [lindex $rows 0]] 3]
            set bx [expr {$x + $offset}]
            foreach r $rows {
                via4_at $bx [site_y [expr {$r + 1}]]
            }
            lappend lines [list $net $bx [expr {[site_y [expr {[lindex $rows 1] + 1}]] + 0.15}]]
        }
    }
    return [dict create drops $drops lines $lines x0 $x0 x1 $x1 y0 $y0 y1 $y1]
}

# Centres for a row of cells, each gap between device edges given.
proc strap_dummy {geo x y} {
    set gy [lindex [dict get $geo gates] 0 1]
    foreach column [dict get $geo columns] {
        vwire m2 [expr {$x + [lindex $column 0]}] [expr {$y + [lindex $column 1] + 0.1}] \
            [expr {$y + $gy}] 0.2
    }
    set first [lindex [dict get $geo columns] 0 0]
    set last [lindex [dict get $geo columns] end 0]
    hwire m2 [expr {$x + $first - 0.1}] [expr {$x + $last + 0.1}] [expr {$y + $gy}] 0.29
}

proc row_positions {cells gaps start} {
    global geometry
    set x $start
    set result {}
    set previous ""
    foreach cell $cells gap $gaps {
        set geo [dict get $geometry $cell]
        if {$previous ne ""} {
            set x [expr {$x + [dict get $geometry $previous right] + $gap - [dict get $geo left]}]
        }
        lappend result $x
        set previous $cell
    }
    return $result
}

proc row_top {cells} {
    global geometry
    set top -1e9
    foreach cell $cells {set top [expr {max($top, [dict get $geometry $cell top])}]}
    return $top
}

proc row_gate_bottom {cells} {
    global geometry
    set bottom 1e9
    foreach cell $cells {
        foreach gate [dict get $geometry $cell gates] {
            set bottom [expr {min($bottom, [lindex $gate 1] - 0.15)}]
        }
    }
    return $bottom
}

# Draws a row: entries are {cell d g s}, placed at xs with the diffusion
# centre on yrow.
proc draw_row {entries xs yrow upper lower} {
    foreach entry $entries x $xs {
        lassign $entry cell d g s
        device $cell $x $yrow $d $g $s $upper $lower
    }
}

# Middle of each gap between neighbouring devices, and one beyond each end.
proc tie_positions {cells xs} {
    global geometry
    set first [dict get $geometry [lindex $cells 0]]
    set last [dict get $geometry [lindex $cells end]]
    set result [list [expr {[lindex $xs 0] + [dict get $first left] - 0.6}]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [dict get $geometry [lindex $cells [expr {$i - 1}]]]
        set b [dict get $geometry [lindex $cells $i]]
        lappend result [expr {([lindex $xs [expr {$i - 1}]] + [dict get $a right] \
                                   + [lindex $xs $i] + [dict get $b left]) / 2.0}]
    }
    lappend result [expr {[lindex $xs end] + [dict get $last right] + 0.6}]
    return $result
}

# Tie strip over a group of devices: substrate ties reach past both ends,
# well ties stay inside the well and keep to the gaps.
proc group_ties {kind cells xs y chan net} {
    global geometry
    set left [expr {[lindex $xs 0] + [dict get $geometry [lindex $cells 0] left]}]
    set right [expr {[lindex $xs end] + [dict get $geometry [lindex $cells end] right]}]
    set ties [tie_positions $cells $xs]
    if {$kind eq "p"} {
        set margin 1.0
    } else {
        set margin 0.4
        set ties [lrange $ties 1 end-1]
    }
    tap_strip $kind [expr {$left - $margin}] [expr {$right + $margin}] $y $chan $net $ties
}

proc spine {x ytop stops} {
    global vias spines
    set ybottom $ytop
    foreach stop $stops {
        lassign $stop chan net
        set ty [track_y $chan $net]
        set ybottom [expr {min($ybottom, $ty - 0.15)}]
        via3_at $x $ty
        dict lappend vias $chan [list $net $x]
    }
    vwire m4 $x $ytop $ybottom 0.3
    dict set spines [lindex $stops 0 1] [list $x $ytop $ybottom]
}

# Transmission gates as two entries, NMOS and PMOS.
proc tg {size a b on off flip} {
    if {$flip} {lassign [list $b $a] a b}
    return [list [list sw_n$size $a $on $b] [list sw_p$size $a $off $b]]
}

proc array_cell {} {
    global channels vias geometry spines ports
    set channels {}
    set vias {}
    set spines {}
    set ports {}

    cap_unit_cell array_unit
    mos_cell sw_ns sg13_lv_nmos 4 0.13 1
    mos_cell sw_n20 sg13_lv_nmos 10 0.5 2
    mos_cell sw_p20 sg13_lv_pmos 10 0.3 2
    mos_cell sw_n10 sg13_lv_nmos 10 0.5 1
    mos_cell sw_p10 sg13_lv_pmos 10 0.3 1
    mos_cell sw_nsel sg13_lv_nmos 10 0.3 1
    mos_cell sw_psel sg13_lv_pmos 10 0.3 4

    cellname create array
    load array
    set centre [site_x 3.5]

    # CAPACITORS
    set ys -11.0
    set caps [draw_array_caps $ys]
    set x0 [dict get $caps x0]
    set x1 [dict get $caps x1]
    set y0 [dict get $caps y0]

    # SUMMING-SIDE SWITCHES
    # Centre gap of 3 um keeps the C1 bottom-plate lines off the devices.
    set a_bottom [channel A [expr {$ys - 1.2}] {t3p t3m t2m sump vss summ t2p vcmi}]
    set row1 {}
    set xs1 {}
    set p_side {
        {XSEP sump pse vcmi} {XD2EP t2p pd2e sump} {XD3EP t3p pd3e sump}
        {XL2EP t2p pl2e vcmi} {XL3EP t3p pl3e vcmi}
    }
    for {set k 4} {$k >= 0} {incr k -1} {
        lassign [lindex $p_side $k] name d g s
        lappend row1 [list sw_ns $d $g $s]
        lappend xs1 [expr {$centre - 1.5 - 2.0 * $k}]
    }
    for {set k 0} {$k < 5} {incr k} {
        lassign [lindex $p_side $k] name d g s
        set d [string map {sump summ t2p t2m t3p t3m} $d]
        set s [string map {sump summ t2p t2m t3p t3m} $s]
        lappend row1 [list sw_ns $s $g $d]
        lappend xs1 [expr {$centre + 1.5 + 2.0 * $k}]
    }
    set cells1 [lmap e $row1 {lindex $e 0}]
    set tap1 [expr {$a_bottom - 0.6}]
    set y1 [expr {$tap1 - [row_top $cells1] - 0.45}]

    # BOTTOM-PLATE SWITCHES
    set b_top [expr {$y1 + [row_gate_bottom $cells1] - 0.6}]
    set b_bottom [channel B $b_top {pse pd2e pd3e pl2e pl3e b1p b1m b2p b2m b3p b3m vinp vinm outp outm dacp dacm vss vdd}]
    set gates_p {
        {vinp b1p ps ps_b} {vinp b2p ps ps_b} {b1p outp pa pa_b} {b2p outp pl2 pl2_b}
        {b3p outp pl3 pl3_b} {b2p dacp pd2 pd2_b} {b3p dacp pd3 pd3_b}
    }
    set n_left {}
    set p_left {}
    foreach g $gates_p {
        lassign [tg 20 {*}$g 0] n p
        lappend n_left $n
        set p_left [linsert $p_left 0 $p]
    }
    set n_right {}
    set p_right {}
    foreach g $gates_p {
        set g [string map {vinp vinm b1p b1m b2p b2m b3p b3m outp outm dacp dacm} $g]
        lassign [tg 20 {*}$g 1] n p
        set n_right [linsert $n_right 0 $n]
        lappend p_right $p
    }
    set row2 [concat $n_left $p_left $p_right $n_right]
    set cells2 [lmap e $row2 {lindex $e 0}]
    set gaps2 {}
    foreach cell $cells2 previous [concat {{}} [lrange $cells2 0 end-1]] {
        lappend gaps2 [expr {[string index $cell 3] ne [string index $previous 3] ? 2.8 : 1.0}]
    }
    set xs2 [row_positions $cells2 $gaps2 0]
    set shift [expr {$centre - ([lindex $xs2 0] + [lindex $xs2 end]) / 2.0}]
    set xs2 [lmap x $xs2 {expr {$x + $shift}}]
    set tap2 [expr {$b_bottom - 0.6}]
    set y2 [expr {$tap2 - [row_top $cells2] - 0.45}]

    # DAC BUS, RESET AND COMPARATOR SELECTOR
    set c_top [expr {$y2 + [row_gate_bottom $cells2] - 0.6}]
    set c_bottom [channel C $c_top {ps ps_b pa pa_b pl2 pl2_b pl3 pl3_b pd2 pd2_b pd3 pd3_b
        vinp vinm outp outm cinp cinm dacp dacm refp refn vss vdd}]
    set row3n [list \
        [list sw_n10 vinp ps cinp] [list sw_n10 outp pa cinp] [list sw_nsel dacp dn refn] \
        [list sw_n20 dacp dz dacm] [list sw_n10 outp ps outm] [list sw_nsel dacm dp refn] \
        [list sw_n10 outm pa cinm] [list sw_n10 vinm ps cinm]]
    set row3p [list \
        [list sw_p10 vinm ps_b cinm] [list sw_p10 outm pa_b cinm] [list sw_psel dacm dn_b refp] \
        [list sw_p10 outp ps_b outm] [list sw_p20 dacp dz_b dacm] [list sw_psel dacp dp_b refp] \
        [list sw_p10 outp pa_b cinp] [list sw_p10 vinp ps_b cinp]]
    set row3 [concat $row3n $row3p]
    set cells3 [lmap e $row3 {lindex $e 0}]
    set gaps3 {}
    foreach cell $cells3 previous [concat {{}} [lrange $cells3 0 end-1]] {
        lappend gaps3 [expr {[string index $cell 3] ne [string index $previous 3] ? 2.8 : 1.0}]
    }
    set xs3 [row_positions $cells3 $gaps3 0]
    set shift [expr {$centre - ([lindex $xs3 0] + [lindex $xs3 end]) / 2.0}]
    set xs3 [lmap x $xs3 {expr {$x + $shift}}]
    set tap3 [expr {$c_bottom - 0.6}]
    set y3 [expr {$tap3 - [row_top $cells3] - 0.45}]
    set d_top [expr {$y3 + [row_gate_bottom $cells3] - 0.6}]
    channel D $d_top {ps ps_b pa pa_b dp dp_b dn dn_b dz dz_b}

    # ROWS
    draw_row $row1 $xs1 $y1 A B
    group_ties p $cells1 $xs1 $tap1 A vss

    draw_row $row2 $xs2 $y2 B C
    set xn1 [lrange $xs2 0 6]
    set xp [lrange $xs2 7 20]
    set xn2 [lrange $xs2 21 27]
    set cn1 [lrange $cells2 0 6]
    set cp [lrange $cells2 7 20]
    set cn2 [lrange $cells2 21 27]
    group_ties p $cn1 $xn1 $tap2 B vss
    group_ties p $cn2 $xn2 $tap2 B vss
    group_ties n $cp $xp $tap2 B vdd
    rect nwell [expr {[lindex $xp 0] - 1.6}] [expr {$y2 + [row_gate_bottom $cells2] - 0.2}] \
        [expr {[lindex $xp end] + 1.6}] [expr {$tap2 + 0.6}]

    draw_row $row3 $xs3 $y3 C D
    set xn [lrange $xs3 0 7]
    set xq [lrange $xs3 8 15]
    set cn [lrange $cells3 0 7]
    set cq [lrange $cells3 8 15]
    group_ties p $cn $xn $tap3 C vss
    group_ties n $cq $xq $tap3 C vdd
    rect nwell [expr {[lindex $xq 0] - 1.6}] [expr {$y3 + [row_gate_bottom $cells3] - 0.2}] \
        [expr {[lindex $xq end] + 1.6}] [expr {$tap3 + 0.6}]

    # ARRAY TO CHANNELS
    foreach drop [dict get $caps drops] {
        lassign $drop net x
        m4_to A $net $x $ys
    }
    foreach line [dict get $caps lines] {
        lassign $line net x y
        m4_to B $net $x $y
    }

    # SIDE CONNECTORS
    set left [expr {$x0 + 1.0}]
    set right [expr {$x1 - 1.0}]
    via4_at $left [expr {$y0 + 1.0}]
    spine $left [expr {$y0 + 1.0}] {{A vss} {B vss} {C vss}}
    spine $right [track_y B vdd] {{B vdd} {C vdd}}
    foreach net {vinp outp dacp} x {-6.2 -5.5 -4.8} {
        spine $x [track_y B $net] [list [list B $net] [list C $net]]
    }
    foreach net {vinm outm dacm} x {83.2 82.5 81.8} {
        spine $x [track_y B $net] [list [list B $net] [list C $net]]
    }
    foreach net {ps ps_b} x {-4.1 -3.4} {
        spine $x [track_y C $net] [list [list C $net] [list D $net]]
    }
    foreach net {pa pa_b} x {81.1 80.4} {
        spine $x [track_y C $net] [list [list C $net] [list D $net]]
    }
    draw_tracks

    # PORTS
    foreach net {vinp vinm outp outm sump summ vcmi refp refn cinp cinm ps ps_b pse pa pa_b
                 pd2 pd2_b pd3 pd3_b pd2e pd3e pl2 pl2_b pl3 pl3_b pl2e pl3e
                 dp dp_b dn dn_b dz dz_b vdd vss} {
        port_label $net
    }
    select top cell
    save array
    gds write array
    remember array
}

# Label on the first via of the net's first track found.
proc port_label {net} {
    global vias ports
    foreach chan [lsort [dict keys $vias]] {
        foreach v [dict get $vias $chan] {
            if {[lindex $v 0] eq $net} {
                pin $net m3 [lindex $v 1] [track_y $chan $net]
                dict set ports $net [list [lindex $v 1] [track_y $chan $net]]
                return
            }
        }
    }
    error "no track for port $net"
}

# OTA
# The tail fills the short rows at the top, beside the place that the
# stage keeps for the CMFB. Below them every row runs the OTA's full width:
# the input pair in its own well at tail, the PMOS sources, cascodes and
# boosters in wells at vdd, then the NMOS rows. Matched devices are split
# into units of a few fingers and interleaved A B B A, and a pair split
# over two rows takes half its units in each. Every segment of a row sits
# in its own tie ring, and one that holds a pair ends in dummy units.
# Sources and drains reach Metal3 tracks laid over their own row; the
# gates go down to a channel under it.

proc ota_sizes {} {
    # name  type  w per finger  l  fingers  fingers per unit  d g s  interleaved with  rows
    return {
        tail  p 10 2    80 10 tail vbp  vdd  -     {0< 0> 1< 1> 2< 2> 3< 3>}
        srcm  p 8  2    20 5  sm   vbp  vdd  srcp  {4< 4> 6< 6>}
        srcp  p 8  2    20 5  sp   vbp  vdd  srcm  {}
        pcasm p 10 1    24 4  outm vbpc sm   pcasp {4 6}
        pcasp p 10 1    24 4  outp vbpc sp   pcasm {}
        brefm p 4  0.5  8  4  bdm  vbnc bsm  binm  {5<}
        binm  p 4  0.5  8  4  gbm  fm   bsm  brefm {}
        inp   p 7  0.25 16 2  fm   inp  tail inm   {5}
        inm   p 7  0.25 16 2  fp   inm  tail inp   {}
        brefp p 4  0.5  8  4  bdp  vbnc bsp  binp  {5>}
        binp  p 4  0.5  8  4  gbp  fp   bsp  brefp {}
        btm   p 10 2    16 4  bsm  vbp  vdd  btp   {7< 7>}
        btp   p 10 2    16 4  bsp  vbp  vdd  btm   {}
        cmm   p 10 0.5  4  2  sm   vcmc vdd  cmp   {7}
        cmp   p 10 0.5  4  2  sp   vcmc vdd  cmm   {}
        bldm  n 8  4    2  1  bdm  bdm  vss  blom  {8<}
        blom  n 8  4    2  1  gbm  bdm  vss  bldm  {}
        ncasm n 8  0.8  12 4  outm gcm  fm   ncasp {8}
        ncasp n 8  0.8  12 4  outp gcp  fp   ncasm {}
        bldp  n 8  4    2  1  bdp  bdp  vss  blop  {8>}
        blop  n 8  4    2  1  gbp  bdp  vss  bldp  {}
        sinkm n 7  1.5  20 4  fm   vbn  vss  sinkp {9}
        sinkp n 7  1.5  20 4  fp   vbn  vss  sinkm {}
    }
}

proc ota_cell_name {type w l unit} {
    return ota_${type}_[string map {. p} $w]_[string map {. p} $l]_$unit
}

# Units of one device, or of a pair interleaved A B B A; part k of n
# takes that share of each device's units.
proc ota_units {sizes names {part 0} {parts 1}} {
    set lists {}
    foreach name $names {
        lassign [dict get $sizes $name] type w l fingers unit d g s
        set units {}
        for {set k 0} {$k < $fingers / $unit / $parts} {incr k} {
            lappend units [list [ota_cell_name $type $w $l $unit] $d $g $s]
        }
        lappend lists $units
    }
    if {[llength $lists] == 1} {return [lindex $lists 0]}
    lassign $lists a b
    set result {}
    set ia 0
    set ib 0
    for {set k 0} {$k < [llength $a] + [llength $b]} {incr k} {
        if {(($k + 1) / 2) % 2 == 0 && $ia < [llength $a] || $ib >= [llength $b]} {
            lappend result [lindex $a $ia]
            incr ia
        } else {
            lappend result [lindex $b $ib]
            incr ib
        }
    }
    return $result
}

# Device cells and the dummies that end each segment: one finger of the
# same width and length as the unit beside it, two below 1 um.
proc ota_cells {sizes} {
    global geometry
    foreach {name entry} $sizes {
        lassign $entry type w l fingers unit
        set kind [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set dummy_fingers [expr {$l < 1 ? 2 : 1}]
        foreach cell [list [ota_cell_name $type $w $l $unit] [ota_cell_name $type $w $l d]] \
            nf [list $unit $dummy_fingers] {
            if {![dict exists $geometry $cell]} {mos_cell $cell $kind $w $l $nf}
        }
    }
}

# Rows from the size table. A device or pair takes an equal share of its
# units in each row that its first entry lists: N in the middle of row N,
# N< at its left end, N> at its right end with the units in mirror order.
# Neighbouring entries of one well or substrate form a segment.
proc ota_rows {sizes} {
    set groups {}
    set grouped {}
    dict for {name entry} $sizes {
        if {$name in $grouped} {continue}
        set with [lindex $entry 8]
        set group [expr {$with eq "-" ? [list $name] : [list $name $with]}]
        lappend groups $group
        lappend grouped {*}$group
    }
    set rows {}
    foreach group $groups {
        set lead [dict get $sizes [lindex $group 0]]
        set list [lindex $lead 9]
        set parts [llength $list]
        for {set k 0} {$k < $parts} {incr k} {
            set row [string trimright [lindex $list $k] "<>"]
            set end [string index [lindex $list $k] end]
            set place [expr {$end eq "<" ? "left" : ($end eq ">" ? "right" : "middle")}]
            set entries [ota_units $sizes $group $k $parts]
            if {$place eq "right"} {set entries [lreverse $entries]}
            set kind [lindex $lead 0]
            set bulk [expr {$kind eq "n" ? "vss" : ([lindex $lead 7] eq "tail" ? "tail" : "vdd")}]
            set dummy [ota_cell_name $kind [lindex $lead 1] [lindex $lead 2] d]
            if {[llength $group] == 1} {set dummy ""}
            dict lappend rows $row [list $place $kind $bulk $dummy $entries]
        }
    }
    set result {}
    foreach row [lsort -integer [dict keys $rows]] {
        set pieces [dict get $rows $row]
        set ordered {}
        foreach place {left middle right} {
            foreach piece [expr {$place eq "right" ? [lreverse $pieces] : $pieces}] {
                if {[lindex $piece 0] eq $place} {lappend ordered $piece}
            }
        }
        set segments {}
        foreach piece $ordered {
            lassign $piece place kind bulk dummy entries
            if {[llength $segments] > 0 && [lindex $segments end 0] eq $kind \
                    && [lindex $segments end 1] eq $bulk} {
                lset segments end 3 [concat [lindex $segments end 3] $entries]
                if {$dummy ne ""} {lset segments end 4 $dummy}
                if {[lindex $segments end 2] eq ""} {lset segments end 2 $dummy}
            } else {
                lappend segments [list $kind $bulk $dummy $entries $dummy]
            }
        }
        set row_segments {}
        foreach segment $segments {
            lassign $segment kind bulk left entries right
            if {$left ne ""} {
                set entries [concat [list [list $left $bulk dummy $bulk]] $entries [list [list $right $bulk dummy $bulk]]]
            }
            lappend row_segments [list $kind $bulk $entries]
        }
        lappend result $row_segments
    }
    return $result
}

# Poly resistor without guard ring; returns the heights of its two
# Metal2 terminals.
proc rppd_cell {name w l} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p bar 0
    dict set p doports 0
    sg13g2::rppd_draw $p
    save $name
    set ends {}
    foreach r [merge_touching [mag_rects $name {via1}]] {
        lappend ends [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }
    return [lsort -real $ends]
}

# Tie ring around a segment: top strip with its ties, bottom strip below
# the gate pads, and the two sides.
proc tie_ring {kind cells xs ytop ybottom chan net} {
    global geometry
    set left [expr {[lindex $xs 0] + [dict get $geometry [lindex $cells 0] left] - 1.0}]
    set right [expr {[lindex $xs end] + [dict get $geometry [lindex $cells end] right] + 1.0}]
    set ties [lrange [tie_positions $cells $xs] 1 end-1]
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    tap_strip $kind $left $right $ytop $chan $net $ties
    tap_strip $kind $left $right $ybottom $chan $net {}
    foreach x [list $left [expr {$right - 0.3}]] {
        rect $diff [expr {$x}] [expr {$ybottom - 0.15}] [expr {$x + 0.3}] [expr {$ytop + 0.15}]
        rect $cont [expr {$x + 0.07}] [expr {$ybottom - 0.08}] [expr {$x + 0.23}] [expr {$ytop + 0.08}]
        rect m1 [expr {$x + 0.02}] [expr {$ybottom - 0.13}] [expr {$x + 0.28}] [expr {$ytop + 0.13}]
    }
    return [list $left $right]
}

# A source or drain column onto a track over its row, with a Metal2 stub
# where the column ends below the track.
proc column_to {chan net x top} {
    global vias
    set ty [track_y $chan $net]
    if {$ty > $top - 0.15} {vwire m2 $x [expr {$top - 0.1}] [expr {$ty + 0.15}] 0.2}
    via2_at $x $ty
    dict lappend vias $chan [list $net $x]
}

proc gate_bottom {cell} {
    global geometry
    set bottom 1e9
    foreach gate [dict get $geometry $cell gates] {
        set bottom [expr {min($bottom, [lindex $gate 1] - 0.15)}]
    }
    return $bottom
}

# Gate nets of a channel in mirror order. Under the input pair the other
# gate nets go on top and a vss track lies between inm and inp, level with
# the vss track between the summing nodes in the array: a bias line there
# took the summing nodes' step.
proc gate_order {nets} {
    set nets [mirror_order $nets]
    if {"inm" ni $nets || "inp" ni $nets} {return $nets}
    set paired {}
    set others {}
    foreach net $nets {
        set stem [string range $net 0 end-1]
        if {[string index $net end] in {m p} && "${stem}m" in $nets && "${stem}p" in $nets} {
            lappend paired $net
        } else {
            lappend others $net
        }
    }
    set half [expr {[llength $paired] / 2}]
    return [concat $others [lrange $paired 0 $half-1] vss [lrange $paired $half end]]
}

# Side of the OTA on which a net's spine stands. Both outputs leave on the
# right, towards the array, so that neither output track runs the row's
# length twice.
proc ota_side {net} {
    if {[regexp {^(fp|sp|outp|outm|bsp|bdp|gbp|gcp|tail|vbp|vdd|vss)$} $net]} {return r}
    return l
}

# Spines from the cell outwards. On the right the outputs stand apart,
# each between nets of its own side or supplies, since a neighbour of the
# other side adds to the differential load.
proc spine_order {nets} {
    set right {bdp bsp fp gbp sp outp tail vbp vdd outm vss}
    set first [lmap net [lsort $nets] {expr {$net in $right ? [continue] : $net}}]
    return [concat $first [lmap net $right {expr {$net in $nets ? $net : [continue]}}]]
}

# Nets of a channel: the M half of each pair on top and the P half
# mirrored below, so that both halves have like neighbours. Under the
# input pair this leaves one net between inm and inp, which then lie at
# the summing nodes' pitch in the array.
proc mirror_order {nets} {
    set nets [lsort -unique $nets]
    set upper {}
    set middle {}
    set lower {}
    foreach net $nets {
        set stem [string range $net 0 end-1]
        if {[string index $net end] eq "m" && "${stem}p" in $nets} {
            lappend upper $net
        } elseif {[string index $net end] eq "p" && "${stem}m" in $nets} {
            set lower [linsert $lower 0 $net]
        } else {
            lappend middle $net
        }
    }
    return [concat $upper $middle $lower]
}

# Wells of two rows on different nets, one above the other, need 1.8 um
# of substrate between them (NW.b1).
proc wells_clash {upper lower} {
    foreach a $upper {
        lassign $a kind bulk entries cells xs left right
        if {$kind ne "p"} {continue}
        foreach b $lower {
            lassign $b kind2 bulk2 entries2 cells2 xs2 left2 right2
            if {$kind2 ne "p" || $bulk2 eq $bulk} {continue}
            if {$left2 < $right + 2.4 && $left < $right2 + 2.4} {return 1}
        }
    }
    return 0
}

proc ota_cell {} {
    global channels vias geometry spines ports ota_outline
    set channels {}
    set vias {}
    set spines {}
    set ports {}
    set sizes {}
    foreach {name type w l fingers unit d g s with rows} [ota_sizes] {
        dict set sizes $name [list $type $w $l $fingers $unit $d $g $s $with $rows]
    }
    ota_cells $sizes
    set gate_ends [rppd_cell ota_rgate 1 2]
    set rows [ota_rows $sizes]

    # nets of each row: over it, its gates below it, its bulk above it
    set over {}
    set gates {}
    set bulks {}
    foreach row $rows {
        set o {}
        set g {}
        set b {}
        foreach segment $row {
            lassign $segment kind bulk entries
            lappend b $bulk
            foreach entry $entries {
                lassign $entry cell d gate s
                lappend o $d $s
                if {$gate ne "dummy"} {lappend g $gate}
            }
        }
        lappend over [mirror_order $o]
        lappend gates [gate_order $g]
        lappend bulks [lsort -unique $b]
    }

    # SEGMENTS ALONG EACH ROW
    # Each segment has its own ring, and a well keeps 0.6 um outside its
    # ring and 2 um from the next segment's. Rows end level on the right.
    set across {}
    foreach row $rows {
        set x 0.0
        set placed {}
        foreach segment $row {
            lassign $segment kind bulk entries
            set cells [lmap e $entries {lindex $e 0}]
            set xs [row_positions $cells [lmap c $cells {expr {1.0}}] 0]
            set margin [expr {$kind eq "p" ? 0.6 : 0.0}]
            set shift [expr {$x + $margin + 1.0 - [lindex $xs 0] - [dict get $geometry [lindex $cells 0] left]}]
            set xs [lmap v $xs {expr {$v + $shift}}]
            set right [expr {[lindex $xs end] + [dict get $geometry [lindex $cells end] right] + 1.0}]
            lappend placed [list $kind $bulk $entries $cells $xs [expr {$x + $margin}] $right]
            set x [expr {$right + $margin + 2.0}]
        }
        lappend across $placed
    }
    set width [tcl::mathfunc::max {*}[lmap row $across {lindex $row end 6}]]
    set across [lmap row $across {
        set shift [expr {$width - [lindex $row end 6]}]
        lmap segment $row {
            lassign $segment kind bulk entries cells xs left right
            list $kind $bulk $entries $cells [lmap v $xs {expr {$v + $shift}}] \
                [expr {$left + $shift}] [expr {$right + $shift}]
        }
    }]

    cellname create ota
    load ota

    # GEOMETRY, TOP DOWN
    # Channel C$k holds the gates of row k - 1 on top and the bulk nets of
    # row k, whose ties come up from below, underneath. Cells of a row
    # stand on one gate line, and its tracks lie over the tallest of them;
    # a row with more nets than its cells' height holds grows upwards.
    set y 0.0
    set layout {}
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set nets [expr {$k == 0 ? {} : [lindex $gates [expr {$k - 1}]]}]
        foreach net [lindex $bulks $k] {
            if {$net ni $nets} {lappend nets $net}
        }
        if {$k > 0 && [wells_clash [lindex $across [expr {$k - 1}]] [lindex $across $k]]} {
            set y [expr {$y - max(0.0, 1.8 - 0.15 - 0.6 * ([llength $nets] - 1))}]
        }
        set bottom [channel C$k $y $nets]
        set tap [expr {$bottom - 0.6}]
        set height 0.0
        set column_top -1e9
        set column_bottom -1e9
        foreach segment [lindex $across $k] {
            foreach cell [lindex $segment 3] {
                set geo [dict get $geometry $cell]
                set lift [expr {-[gate_bottom $cell]}]
                set height [expr {max($height, [dict get $geo top] + $lift)}]
                set column_top [expr {max($column_top, [lindex [dict get $geo columns] 0 2] + $lift)}]
                set column_bottom [expr {max($column_bottom, [lindex [dict get $geo columns] 0 1] + $lift)}]
            }
        }
        # tracks over a row spread over its height, up to 2 um apart
        set count [llength [lindex $over $k]]
        set pitch 0.6
        if {$count > 1} {
            set pitch [expr {min(2.0, max(0.6, ($column_top - $column_bottom - 0.5) / ($count - 1)))}]
        }
        set track_top [expr {max($column_top - 0.25, $column_bottom + 0.25 + $pitch * ($count - 1))}]
        set height [expr {max($height, $track_top + 0.45)}]
        set base [expr {$tap - 0.45 - $height}]
        channel S$k [expr {$base + $track_top}] [lindex $over $k]
        set index 0
        foreach net [lindex $over $k] {
            dict set channels S$k tracks $net [expr {$base + $track_top - $index * $pitch}]
            incr index
        }
        set ring_bottom [expr {$base - 0.45}]
        lappend layout [list [lindex $across $k] $base $tap $ring_bottom]
        set y [expr {$ring_bottom - 0.75}]
    }
    channel C[llength $rows] $y [lindex $gates end]

    # ROWS, RINGS AND WELLS
    set left 1e9
    set right -1e9
    set wells {}
    set ota_outline {}
    for {set k 0} {$k < [llength $layout]} {incr k} {
        lassign [lindex $layout $k] placed base tap ring_bottom
        set top [expr {[lindex [dict values [dict get $channels C$k tracks]] 0] + 0.15}]
        lappend ota_outline [list [expr {[lindex $placed 0 5] - 0.6}] $top]
        foreach segment $placed {
            lassign $segment kind bulk entries cells xs
            foreach entry $entries x $xs {
                lassign $entry cell d g s
                device $cell $x [expr {$base - [gate_bottom $cell]}] $d $g $s S$k C[expr {$k + 1}] column_to
            }
            set ring_kind [expr {$kind eq "p" ? "n" : "p"}]
            lassign [tie_ring $ring_kind $cells $xs $tap $ring_bottom C$k $bulk] a b
            set left [expr {min($left, $a)}]
            set right [expr {max($right, $b)}]
            if {$kind eq "p"} {
                set well [list [expr {$a - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$b + 0.6}] [expr {$tap + 0.6}]]
                rect nwell {*}$well
                lappend wells [list $bulk {*}$well]
            }
        }
    }
    # wells of one net closer than 0.62 um (NW.b) are joined
    foreach a $wells {
        lassign $a net ax1 ay1 ax2 ay2
        foreach b $wells {
            lassign $b net2 bx1 by1 bx2 by2
            if {$net2 ne $net || $by2 >= $ay1 || $ay1 - $by2 >= 0.62} {continue}
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {$x2 > $x1} {rect nwell $x1 $by2 $x2 $ay1}
        }
    }

    # The vss shield under the input pair runs the length of its gate tracks.
    dict for {chan data} $channels {
        if {[dict exists $data tracks inm] && [dict exists $data tracks vss] && [regexp {^C} $chan]} {
            foreach v [dict get $vias $chan] {
                if {[lindex $v 0] eq "inm"} {dict lappend vias $chan [list vss [lindex $v 1]]}
            }
        }
    }

    # SIDE CONNECTORS
    # A net on more than one channel gets a spine: M nets and the shared
    # nets on the left, P nets on the right.
    set reach {}
    dict for {chan info} $channels {
        dict for {net ty} [dict get $info tracks] {
            dict lappend reach $net [list $ty $chan]
        }
    }
    set xl [expr {$left - 1.0}]
    set xr [expr {$right + 1.0}]
    foreach net [spine_order [dict keys $reach]] {
        set stops [lsort -real -decreasing -index 0 [dict get $reach $net]]
        if {[llength $stops] < 2} {continue}
        set stops [lmap stop $stops {list [lindex $stop 1] $net}]
        set ytop [track_y [lindex $stops 0 0] $net]
        if {[ota_side $net] eq "l"} {
            spine $xl $ytop $stops
            set xl [expr {$xl - 0.7}]
        } else {
            spine $xr $ytop $stops
            set xr [expr {$xr + 0.7}]
        }
    }

    # cascode gate resistors outside the spines, level with their cascodes
    set gate_row ""
    for {set k 0} {$k < [llength $rows]} {incr k} {
        if {"gcm" in [lindex $gates $k]} {set gate_row $k}
    }
    set row_of_gb ""
    for {set k 0} {$k < [llength $rows]} {incr k} {
        if {"gbm" in [lindex $over $k]} {set row_of_gb $k}
    }
    lassign $gate_ends low high
    set yc [track_y C[expr {$gate_row + 1}] gcm]
    set yres [expr {$yc - $low + 1.0}]
    foreach x [list [expr {$xl - 0.5}] [expr {$xr + 0.5}]] side {m p} {
        place ota_rgate $x $yres
        m2_to S$row_of_gb gb$side $x [expr {$yres + $high}]
        m2_to C[expr {$gate_row + 1}] gc$side $x [expr {$yres + $low}]
    }
    draw_tracks

    foreach net {inp inm outp outm vcmc vbp vbpc vbn vbnc vdd vss} {
        port_label $net
    }
    select top cell
    save ota
    gds write ota
    remember ota
}

# CMFB
# The four capacitors in a row on top (refresh outside, sense inside), the
# NMOS row and the PMOS row below, each on its own channel. The P half is
# on the left and the M half mirrors it; the wake-up gates sit between.

proc cmfb_cell {} {
    global channels vias geometry spines ports
    set channels {}
    set vias {}
    set spines {}
    set ports {}

    mos_cell cm_n1 sg13_lv_nmos 1 0.3 1
    mos_cell cm_p2 sg13_lv_pmos 2 0.3 1
    mos_cell cm_n2 sg13_lv_nmos 2 0.3 1
    mos_cell cm_p4 sg13_lv_pmos 4 0.3 1
    mos_cell cm_nslow sg13_lv_nmos 0.3 0.5 1
    mos_cell cm_pslow sg13_lv_pmos 0.6 0.5 1
    mos_cell cm_nlogic sg13_lv_nmos 1 0.13 1
    mos_cell cm_plogic1 sg13_lv_pmos 1 0.13 1
    mos_cell cm_plogic2 sg13_lv_pmos 2 0.13 1
    cellname create cmfb_cap
    load cmfb_cap
    box values 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 8.2
    dict set p l 8.2
    dict set p doports 0
    sg13g2::cap_cmim_draw $p
    save cmfb_cap

    # switches of the P half, outermost first; the M half is the mirror
    set p_n {
        {cm_n1 rtp cm1 vcm} {cm_n1 rbp cm1 vbcm} {cm_n1 rtp cm2 outp} {cm_n1 rbp cm2 vcmc}
        {cm_n1 sp run outp} {cm_n1 sp wake vcm} {cm_n2 outp wake vcmc}
    }
    set p_p {
        {cm_p2 rtp cm1_b vcm} {cm_p2 rbp cm1_b vbcm} {cm_p2 rtp cm2_b outp} {cm_p2 rbp cm2_b vcmc}
        {cm_p2 sp run_b outp} {cm_p2 sp wake_n vcm} {cm_p4 outp wake_n vcmc}
    }
    set centre_n {
        {cm_n1 sb run vcmc} {cm_nslow wk_late wk_b vss} {cm_nlogic wake_n wk wake_mid}
        {cm_nlogic wake_mid wk_late vss} {cm_nlogic wake wake_n vss} {cm_nlogic run wk vss}
        {cm_nlogic run wk_late vss} {cm_nlogic run_b run vss} {cm_n1 sb wake vbcm}
    }
    set centre_p {
        {cm_p2 sb run_b vcmc} {cm_pslow wk_late wk_b vdd} {cm_plogic1 wake_n wk vdd}
        {cm_plogic1 wake_n wk_late vdd} {cm_plogic2 wake wake_n vdd} {cm_plogic2 run_mid wk vdd}
        {cm_plogic2 run wk_late run_mid} {cm_plogic2 run_b run vdd} {cm_p2 sb wake_n vbcm}
    }
    set mirror {rtp rtm rbp rbm sp sm outp outm}
    set rows {}
    foreach half [list $p_n $p_p] centre [list $centre_n $centre_p] {
        set right {}
        foreach entry $half {set right [linsert $right 0 [string map $mirror $entry]]}
        lappend rows [concat $half $centre $right]
    }

    # channels of the nets each row reaches
    set caps {
        {-15.75 rtp rbp 1} {-5.25 sp sb 1} {5.25 sm sb -1} {15.75 rtm rbm -1}
    }
    set reach [dict create]
    set roles [dict create]
    foreach cap $caps {
        lassign $cap x top bottom
        foreach net [list $top $bottom] {
            dict lappend reach $net K0
            dict set roles K0 $net below 1
        }
    }
    foreach row $rows upper {K0 K1} lower {K1 K2} {
        foreach entry $row {
            lassign $entry cell d g s
            foreach net [list $d $s] {
                dict lappend reach $net $upper
                dict set roles $upper $net below 1
            }
            dict lappend reach $g $lower
            dict set roles $lower $g above 1
        }
    }
    # Gate stubs come down from the row above and drain stubs up from the
    # row below, so in each channel the gate nets lie above the others. Of
    # the wake-up nets that are both, each must lie above those that the
    # PMOS under its gates drives.
    set both {wk_late wake_n run wake}
    set nets {}
    foreach chan {K0 K1 K2} {
        set order {}
        dict for {net role} [dict get $roles $chan] {
            set rank [expr {[dict exists $role below] + 2 * ![dict exists $role above]}]
            lappend order [list $rank [lsearch $both $net] $net]
        }
        set order [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 $order]]]
        dict set nets $chan [lmap e $order {lindex $e 2}]
    }

    cellname create cmfb
    load cmfb

    # capacitors: top plate up to TopMetal2 and down beside the plate,
    # bottom plate straight down on Metal4
    # The stack keeps 1.64 um of TopMetal1 space to the top plate (TM1.b).
    channel K0 -9.0 [dict get $nets K0]
    foreach cap $caps {
        lassign $cap x top bottom side
        place cmfb_cap $x 0
        set tx [expr {$x - 2.0 * $side}]
        set bx [expr {$x + 2.0 * $side}]
        square via6 $tx 0 0.95
        vwire m7 $tx 1.0 -7.2 2.0
        top_stack $tx -7.2
        m4_to K0 $top $tx -7.2
        via4_at $bx -4.4
        m4_to K0 $bottom $bx -4.4
    }

    set y [dict get $channels K0 bottom]
    set placed {}
    foreach row $rows upper {K0 K1} lower {K1 K2} kind {p n} {
        set cells [lmap e $row {lindex $e 0}]
        set gaps [lmap c $cells {expr {1.0}}]
        set xs [row_positions $cells $gaps 0]
        set shift [expr {-([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set xs [lmap x $xs {expr {$x + $shift}}]
        set tap [expr {$y - 0.6}]
        set yrow [expr {$tap - [row_top $cells] - 0.45}]
        lappend placed [list $row $cells $xs $yrow $tap $upper $lower $kind]
        set y [channel $lower [expr {$yrow + [row_gate_bottom $cells] - 0.6}] [dict get $nets $lower]]
        set y [expr {$y - 0.6}]
    }
    foreach entry $placed {
        lassign $entry row cells xs yrow tap upper lower kind
        draw_row $row $xs $yrow $upper $lower
        if {$kind eq "p"} {
            group_ties p $cells $xs $tap $upper vss
        } else {
            group_ties n $cells $xs $tap $upper vdd
            rect nwell [expr {[lindex $xs 0] - 1.6}] [expr {$yrow + [row_gate_bottom $cells] - 0.2}] \
                [expr {[lindex $xs end] + 1.6}] [expr {$tap + 0.6}]
        }
    }

    # spines for nets on more than one channel, P half and wake-up nets left
    set left 1e9
    set right -1e9
    foreach entry $placed {
        lassign $entry row cells xs
        set left [expr {min($left, [lindex $xs 0] + [dict get $geometry [lindex $cells 0] left] - 1.0)}]
        set right [expr {max($right, [lindex $xs end] + [dict get $geometry [lindex $cells end] right] + 1.0)}]
    }
    set xl [expr {$left - 1.0}]
    set xr [expr {$right + 1.0}]
    foreach net [lsort [dict keys $reach]] {
        set chans [lsort -unique [dict get $reach $net]]
        if {[llength $chans] < 2} {continue}
        set stops [lmap c $chans {list $c $net}]
        set ytop [track_y [lindex $chans 0] $net]
        if {[regexp {m$} $net] && $net ne "wake_n" || $net in {vcmc vbcm run run_b run_mid}} {
            spine $xr $ytop $stops
            set xr [expr {$xr + 0.7}]
        } else {
            spine $xl $ytop $stops
            set xl [expr {$xl - 0.7}]
        }
    }
    draw_tracks

    foreach net {outp outm vcmc vcm vbcm cm1 cm1_b cm2 cm2_b wk wk_b vdd vss} {
        port_label $net
    }
    select top cell
    save cmfb
    gds write cmfb
    remember cmfb
}

# RESIDUE STAGE
# The OTA stands left of the array, the CMFB in the corner that the OTA's
# short tail rows leave free. The OTA is placed so that its input pair's
# gate tracks lie level with the summing-node tracks of the array's
# channel A, and each summing node runs straight on along its own track
# into the OTA. The outputs, supplies and the CMFB's lines join the OTA's
# tracks and spines.

proc remember {cell} {
    global info channels vias spines ports
    select top cell
    dict set info $cell [dict create channels $channels vias $vias spines $spines ports $ports \
                             bbox [box values]]
}

proc xf {cell x y} {
    global origin
    lassign [dict get $origin $cell] ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# Track of a net in a leaf, in stage coordinates: x from, x to, y.
proc leaf_track {cell chan net} {
    global info
    set xs {}
    foreach v [dict get $info $cell vias $chan] {
        if {[lindex $v 0] eq $net} {lappend xs [lindex [xf $cell [lindex $v 1] 0] 0]}
    }
    set y [lindex [xf $cell 0 [dict get $info $cell channels $chan tracks $net]] 1]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
}

proc leaf_spine {cell net} {
    global info
    lassign [dict get $info $cell spines $net] x ytop ybottom
    lassign [xf $cell $x $ytop] sx stop
    lassign [xf $cell $x $ybottom] sx sbottom
    return [list $sx $stop $sbottom]
}

# Outline of a leaf in stage coordinates: left, bottom, right, top.
proc leaf_box {cell} {
    global info
    lassign [dict get $info $cell bbox] a b c d
    lassign [xf $cell $a $b] x1 y1
    lassign [xf $cell $c $d] x2 y2
    return [list [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2]
}

# Channels of a leaf that hold a net, top first.
proc leaf_channels {cell net} {
    global info
    set found {}
    dict for {chan data} [dict get $info $cell channels] {
        if {[dict exists $data tracks $net]} {
            lappend found [list [dict get $data tracks $net] $chan]
        }
    }
    return [lmap f [lsort -real -decreasing -index 0 $found] {lindex $f 1}]
}

# The channel of a leaf whose track of the net lies nearest to y.
proc nearest_channel {cell net y} {
    set best ""
    foreach chan [leaf_channels $cell $net] {
        set d [expr {abs([lindex [leaf_track $cell $chan $net] 2] - $y)}]
        if {$best eq "" || $d < $distance} {
            set best $chan
            set distance $d
        }
    }
    return $best
}

proc via35_at {x y} {
    via3_at $x $y
    via4_at $x $y
    square m4 $x $y 0.2
}

proc via5_at {x y} {
    square via5 $x $y 0.31
    square m5 $x $y 0.5
    square m6 $x $y 1.0
}

# A leaf's track carried on Metal3 to a vertical edge of the stage.
proc edge_pin {cell chan net edge} {
    lassign [leaf_track $cell $chan $net] a b y
    if {$edge < $a} {
        hwire m3 $edge $a $y 0.3
        pin $net m3 [expr {$edge + 0.15}] $y
    } else {
        hwire m3 $b $edge $y 0.3
        pin $net m3 [expr {$edge - 0.15}] $y
    }
}

# Metal3 from a leaf's track on to x, then a Metal3 to Metal5 stack there.
proc track_stack {cell chan net x} {
    lassign [leaf_track $cell $chan $net] a b y
    if {$x < $a} {hwire m3 [expr {$x - 0.3}] $a $y 0.3}
    if {$x > $b} {hwire m3 $b [expr {$x + 0.3}] $y 0.3}
    via35_at $x $y
    return $y
}

# A Metal5 drop from a CMFB spine's foot onto the OTA's track of the net,
# at x or, by default, under the spine, and moved right where it would
# land on one of the OTA's spines.
proc cmfb_drop {net {x ""}} {
    global info
    lassign [leaf_spine cmfb $net] sx top bottom
    if {$x eq ""} {set x $sx}
    set spines [lmap n [dict keys [dict get $info ota spines]] {lindex [leaf_spine ota $n] 0}]
    while {1 in [lmap s $spines {expr {abs($s - $x) < 0.65}}]} {
        set x [expr {$x + 0.7}]
    }
    set y [expr {$bottom + 0.15}]
    via4_at $sx $y
    if {abs($sx - $x) > 0.01} {hwire m5 $sx $x $y 0.3}
    set chan [lindex [leaf_channels ota $net] 0]
    set yo [track_stack ota $chan $net $x]
    vwire m5 $x $y $yo 0.3
}

# Metal5 from (x, y) across to a spine of the OTA, and along it if the
# spine does not reach y.
proc to_ota_spine {net x y} {
    lassign [leaf_spine ota $net] sx top bottom
    hwire m5 $sx $x $y 0.3
    set ys [expr {min(max($y, $bottom + 0.3), $top - 0.3)}]
    if {abs($ys - $y) > 0.01} {vwire m5 $sx $y $ys 0.3}
    via4_at $sx $ys
}

proc stage_cell {} {
    global origin info ota_outline

    # PLACEMENT
    # The array's channel A tracks of sump and summ and the OTA's tracks of
    # inm and inp are 1.2 um apart in both, so one shift lines up both.
    set origin [dict create ota {0 0} array {0 0} cmfb {0 0}]
    set input [lindex [leaf_channels ota inm] 0]
    set shift_y [expr {[lindex [leaf_track array A sump] 2] - [lindex [leaf_track ota $input inm] 2]}]
    set gap 3.0
    set shift_x [expr {[lindex [leaf_box ota] 2] + $gap - [lindex [leaf_box array] 0]}]
    dict set origin ota [list 0 $shift_y]
    dict set origin array [list $shift_x 0]
    if {abs([lindex [leaf_track array A summ] 2] - [lindex [leaf_track ota $input inp] 2]) > 0.001} {
        error "the summing-node tracks and the input tracks are not level"
    }

    # The CMFB stands in the OTA's free corner, 0.8 um over the first row
    # that reaches under it.
    lassign [leaf_box ota] ota_left ota_bottom ota_right ota_top
    lassign [dict get $info cmfb bbox] a b c d
    set cmfb_x [expr {$ota_left + 0.3 - $a}]
    set floor -1e9
    foreach row $ota_outline {
        lassign $row left top
        if {$left < $cmfb_x + $c + 1.0} {set floor [expr {max($floor, $top + $shift_y)}]}
    }
    dict set origin cmfb [list $cmfb_x [expr {$floor + 0.8 - $b}]]

    cellname create residue_stage
    load residue_stage
    place array $shift_x 0
    place ota 0 $shift_y
    place cmfb {*}[dict get $origin cmfb]

    # SUMMING NODES
    # The vss tracks between them join across the gap.
    foreach net {sump summ vss} pin {inm inp vss} {
        lassign [leaf_track array A $net] a b y
        lassign [leaf_track ota $input $pin] oa ob oy
        hwire m3 [expr {$ob - 0.3}] [expr {$a + 0.3}] $y 0.3
    }
    set sum_bottom [expr {[lindex [leaf_track array A summ] 2] - 0.6}]

    # OUTPUTS
    # Each output leaves the OTA's cascode row nearest the array's channel C
    # on its own track, turns down or up in the gap on Metal4 and runs into
    # the array on that channel's track. The two turns stand 1.4 um apart,
    # with the pins on them.
    lassign [leaf_box array] array_left array_bottom array_right array_top
    set y_array [lindex [leaf_track array C outp] 2]
    set chan [nearest_channel ota outp $y_array]
    foreach net {outp outm} x [list [expr {$ota_right + 0.8}] [expr {$ota_right + 2.2}]] {
        lassign [leaf_track ota $chan $net] a b yo
        lassign [leaf_track array C $net] aa ab ya
        hwire m3 [expr {$b - 0.3}] [expr {$x + 0.3}] $yo 0.3
        via3_at $x $yo
        hwire m3 [expr {$x - 0.3}] [expr {$aa + 0.3}] $ya 0.3
        via3_at $x $ya
        if {max($yo, $ya) > $sum_bottom} {error "$net crosses the summing nodes in the gap"}
        vwire m4 $x [expr {max($yo, $ya) + 0.15}] [expr {min($yo, $ya) - 0.15}] 0.3
        pin $net m4 $x $ya
    }

    # SUPPLIES
    # The array's vdd leaves its channel C track, and its vss its left
    # spine, on Metal5 to the OTA's vdd and vss spines. The CMFB takes vdd
    # from the OTA's top full row and vss from the array's frame.
    lassign [leaf_track array C vdd] a b y
    via35_at $a $y
    to_ota_spine vdd $a $y
    lassign [leaf_spine array vss] x top bottom
    set y [expr {$bottom + 0.15}]
    via4_at $x $y
    to_ota_spine vss $x $y

    set cmfb_bottom [lindex [leaf_box cmfb] 1]
    foreach chan [leaf_channels ota vdd] {
        if {[lindex [leaf_track ota $chan vdd] 2] < $cmfb_bottom - 0.5} break
    }
    lassign [leaf_track cmfb K1 vdd] a b y
    via35_at $b $y
    set yo [track_stack ota $chan vdd $b]
    vwire m5 $b $y $yo 0.3
    lassign [leaf_track cmfb K0 vss] a b y
    via35_at $b $y
    hwire m5 $b [expr {$array_left + 1.5}] $y 0.4

    # CMFB TO OTA
    # The outputs land 3 um either side of the middle of the OTA's cascode
    # units, so that both drops and track ends are alike.
    set chan [lindex [leaf_channels ota outp] 0]
    lassign [leaf_track ota $chan outp] a1 b1
    lassign [leaf_track ota $chan outm] a2 b2
    set middle [expr {(min($a1, $a2) + max($b1, $b2)) / 2.0}]
    cmfb_drop outp [expr {$middle - 3.0}]
    cmfb_drop outm [expr {$middle + 3.0}]
    cmfb_drop vcmc

    # PINS
    # Array nets leave on the right, OTA and CMFB nets on the left.
    set left [expr {min([lindex [leaf_box cmfb] 0], $ota_left)}]
    foreach {chan nets} {
        A {vcmi}
        B {pse pd2e pd3e pl2e pl3e vss}
        C {vdd vinp vinm cinp cinm refp refn ps ps_b pa pa_b pl2 pl2_b pl3 pl3_b pd2 pd2_b pd3 pd3_b}
        D {dp dp_b dn dn_b dz dz_b}
    } {
        foreach net $nets {edge_pin array $chan $net $array_right}
    }
    foreach net {vbp vbpc vbnc vbn} {
        edge_pin ota [lindex [leaf_channels ota $net] end] $net $left
    }
    foreach {chan net} {K0 vcm K0 vbcm K1 cm1 K1 cm2 K1 wk K1 wk_b K2 cm1_b K2 cm2_b} {
        edge_pin cmfb $chan $net $left
    }

    select top cell
    save residue_stage
    gds write residue_stage
}

# TOP LEVEL

if {[catch {array_cell; ota_cell; cmfb_cell; stage_cell} problem]} {
    puts stderr "layout failed: $::errorInfo"
    exit 1
}
quit -noprompt
