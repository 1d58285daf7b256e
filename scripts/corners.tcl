proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNERS OF THE CONFIGURATION
# Only the [[corner]] tables are read, key by key, so that the page can say
# what each corner is. A configuration's corners may stand in the files that
# it includes (a path or a list of paths, from the project's root, as signoff
# reads them), so those are read first unless follow is 0; one that is
# missing stops the caller.
proc corners {config {follow 1}} {
    set table {}
    set current ""
    set top 1
    foreach line [split [read_file $config] "\n"] {
        set line [string trim $line]
        if {$top && $follow && [regexp {^include\s*=\s*(.*)$} $line -> paths]} {
            foreach path [regexp -all -inline {"[^"]*"} $paths] {
                set path [string trim $path {"}]
                if {![file exists $path]} {
                    error "included file $path of $config is missing"
                }
                set table [dict merge $table [corners $path]]
            }
            continue
        }
        if {[string match {\[*} $line]} {
            set top 0
            set current [expr {$line eq {[[corner]]} ? "new" : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            continue
        }
        if {$key eq "name"} {
            set current $value
            dict set table $current {}
        } elseif {$current ne "new"} {
            dict set table $current $key $value
        }
    }
    return $table
}
