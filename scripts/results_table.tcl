# ==========================================================================
# results_table.tcl        per-corner results table from a sign-off run
# ==========================================================================
# usage: tclsh scripts/results_table.tcl VALUES.csv LIMITS.toml... [-rst]
# Prints one line a row of the limits files, in their order, with the least
# and greatest figure at tt, slow and fast. The README and the datasheet
# tables are written by this script from the CI run's values.csv.
package require csv

set format markdown
set files {}
foreach argument $argv {
    if {$argument eq "-rst"} {
        set format rst
    } else {
        lappend files $argument
    }
}
if {[llength $files] < 2} {
    puts stderr "usage: tclsh results_table.tcl VALUES.csv LIMITS.toml... \[-rst\]"
    exit 2
}
set values_path [lindex $files 0]

# Rows and limits, in file order
set rows {}
foreach path [lrange $files 1 end] {
    set channel [open $path]
    set name ""
    set section ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\[+([a-z_]+)\]+} $line -> section]} {
            set name ""
        } elseif {$section eq "spec" && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
            lappend rows $name
            dict set limit $name ""
            dict set unit $name ""
            dict set stretch $name 0
        } elseif {$name ne "" && [regexp {^(min|max)\s*=\s*([-0-9.eE+]+)} $line -> bound value]} {
            if {$bound eq "min"} {
                dict set limit $name "≥ $value"
            } elseif {[string match "≥ *" [dict get $limit $name]]} {
                dict set limit $name "[string range [dict get $limit $name] 2 end] to $value"
            } else {
                dict set limit $name "≤ $value"
            }
        } elseif {$name ne "" && [regexp {^unit\s*=\s*"([^"]*)"} $line -> value]} {
            dict set unit $name $value
        } elseif {$name ne "" && [regexp {^stretch\s*=\s*true} $line]} {
            dict set stretch $name 1
        }
    }
    close $channel
}

# Figures by row and corner
set channel [open $values_path]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    error "results_table: $values_path has an unknown header"
}
set figures [dict create]
set sources [dict create]
while {[gets $channel line] >= 0} {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        error "results_table: unparsed line in $values_path: $line"
    }
    lassign $fields row where value - netlist
    if {![string is double -strict $value]} {
        error "results_table: $row at $where has no number"
    }
    set corner [lindex [split $where " ,"] 0]
    dict lappend figures $row,$corner $value
    if {$netlist ne ""} {
        dict set sources $row $netlist
    }
}
close $channel

proc number {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc cell {figures key} {
    if {![dict exists $figures $key]} {
        return "–"
    }
    set values [lsort -real [dict get $figures $key]]
    set low [number [lindex $values 0]]
    set high [number [lindex $values end]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

foreach row $rows {
    set line [list $row "[dict get $limit $row] [dict get $unit $row]"]
    foreach corner {tt slow fast} {
        lappend line [cell $figures $row,$corner]
    }
    if {[dict get $stretch $row]} {
        set kind "stretch"
    } elseif {[dict exists $sources $row]} {
        set kind [dict get $sources $row]
    } else {
        set kind "–"
    }
    lappend line $kind
    if {$format eq "markdown"} {
        puts "| [join $line { | }] |"
    } else {
        puts "   * - [join $line "\n     - "]"
    }
}
