# Results table of the datasheet from the values that signoff run leaves in
# each configuration's spec/values.csv, with the limits of its rows.

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}
    variable columns {tt ss_cold ff_hot drawn}
}

proc datasheet::read_file {path} {
    if {[catch {open $path r} channel]} {
        error "datasheet: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ROWS
# Name, figure, min, max, unit and stretch of every [[spec]] table in the
# configuration files, in their order.
proc datasheet::rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [split [read_file $path] "\n"] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {[dict exists $row name]} {lappend rows $row}
                set row [expr {$line eq {[[spec]]} ? [dict create stretch false] : {}}]
                continue
            }
            if {$row eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
            if {$key in {name figure min max unit stretch}} {
                dict set row $key [string trim $value {"}]
            }
        }
        if {[dict exists $row name]} {lappend rows $row}
    }
    return $rows
}

# VALUES
# {row,corner {value ...}} from values.csv lines "row,where,value,unit,netlist";
# where starts with the corner's name, or names no corner for a figure of
# the drawing, which goes under drawn.
proc datasheet::values {path} {
    variable corners
    set lines [split [string trim [read_file $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with signoff's header line"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "datasheet: cannot read '$line' in $path"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "datasheet: $row at $where is not a number: '$value'"
        }
        set corner [lindex [split $where] 0]
        if {$corner ni $corners} {
            set corner drawn
        }
        dict lappend values $row,$corner $value
    }
    return $values
}

# The worst of a row's values: the one nearest its limit, or furthest past.
proc datasheet::worst {row numbers} {
    set worst [lindex $numbers 0]
    foreach value $numbers {
        if {[margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    return $worst
}

proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row max]} {lappend margins [expr {[dict get $row max] - $value}]}
    if {[dict exists $row min]} {lappend margins [expr {$value - [dict get $row min]}]}
    return [tcl::mathfunc::min {*}$margins]
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} {lappend parts "at least [dict get $row min]"}
    if {[dict exists $row max]} {lappend parts "at most [dict get $row max]"}
    return [join $parts ", "]
}

# What a row's figure comes from.
proc datasheet::source {row configuration} {
    set figure [dict get $row figure]
    if {$configuration eq "residue_stage"} {return "extracted stage"}
    switch -glob -- $figure {
        model.*     {return "model"}
        codes.difference_lsb {return "model and extracted"}
        noise.*     {return "estimate, extracted"}
        sequencer.* -
        flow.*      {return "logic"}
        default     {return "extracted"}
    }
}

proc datasheet::number {value} {
    if {abs($value) >= 1000} {return [format %.0f $value]}
    return [format %.4g $value]
}

# TABLE
# One line a row: the worst value at each corner, the worst of all and its
# margin. A row that the run did not measure says so.
proc datasheet::table {configurations} {
    variable columns
    set corners $columns
    set lines [list "| row | limit | unit | [join $corners { | }] | margin | from |" \
        "|---|---|---|[string repeat ---| [llength $corners]]---|---|"]
    foreach {configuration files values_path} $configurations {
        set values [values $values_path]
        foreach row [rows $files] {
            set name [dict get $row name]
            set cells {}
            set all {}
            foreach corner $corners {
                if {[dict exists $values $name,$corner]} {
                    set numbers [dict get $values $name,$corner]
                    set value [worst $row $numbers]
                    lappend cells [number $value]
                    lappend all $value
                } else {
                    lappend cells ""
                }
            }
            set label $name
            if {[dict get $row stretch] eq "true"} {append label " (stretch)"}
            if {[llength $all]} {
                set margin [number [margin $row [worst $row $all]]]
            } else {
                set margin "not measured"
            }
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            lappend lines "| $label | [limit $row] | $unit | [join $cells { | }] | $margin | [source $row $configuration] |"
        }
    }
    return [join $lines "\n"]
}

# SPLICE
# Replaces the lines between the two marker comments of the page.
proc datasheet::splice {page table note} {
    set text [read_file $page]
    set begin "<!-- results: generated by make datasheet -->"
    set end "<!-- end of results -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "datasheet: $page has no results markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$note\n\n$table\n\n[string range $text $last end]"
    set channel [open $page w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl SIGNOFF_FOLDER PAGE NOTE"
        exit 1
    }
    lassign $argv folder page note
    if {[catch {
        set table [datasheet::table [list \
            adc {signoff/adc.limits.toml signoff/adc.toml} [file join $folder adc spec values.csv] \
            residue_stage signoff/residue_stage.toml [file join $folder residue_stage spec values.csv]]]
        datasheet::splice $page $table $note
    } message]} {
        puts stderr $message
        exit 1
    }
}
