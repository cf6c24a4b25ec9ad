# ==========================================================================
# flow_report.tcl          figures from the stock flow's reports
# ==========================================================================
package require Tcl 8.6
package require json

namespace eval flow_report {
    variable results  results/sky130hd/sevclk_wake/base
    variable logs     logs/sky130hd/sevclk_wake/base
    variable corners  {slow fast}
}

proc flow_report::read_text {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a finite decimal, as OpenSTA prints it
proc flow_report::is_number {text} {
    expr {[string is double -strict $text] && [regexp {^-?[0-9.]+$} $text]}
}

# --------------------------------------------------------------------------
# Routing violations
# --------------------------------------------------------------------------
# Detailed-route DRC errors plus nets that break the antenna rule, from the
# metrics that the flow's routing step writes.
proc flow_report::route_violations {path} {
    set text [read_text $path "route metrics"]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path: not a JSON object"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "$path: no $key"
        }
        set value [dict get $metrics $key]
        if {![string is entier -strict $value] || $value < 0} {
            error "$path: $key is '$value', not a count"
        }
        incr total $value
    }
    return $total
}

# --------------------------------------------------------------------------
# Worst slack
# --------------------------------------------------------------------------
# Returns {setup S hold H}. The worst of the listed paths of each type must
# agree with OpenSTA's own worst slack line to its two printed decimals, so a
# report cut short or mixed up fails here.
proc flow_report::worst_slacks {path} {
    set type {}
    set paths [dict create max {} min {}]
    set worst [dict create]
    foreach line [split [read_text $path "timing report"] \n] {
        if {[regexp {^Path Type: (\S+)$} $line -> type]} {
            if {$type ni {max min}} {
                error "$path: unknown path type '$type'"
            }
            continue
        }
        if {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            if {$type eq {} || ![is_number $value]
                || ($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
                error "$path: unparsed slack line '[string trim $line]'"
            }
            dict lappend paths $type $value
            continue
        }
        if {[string match "worst slack*" $line]} {
            if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]
                || ![is_number $value] || [dict exists $worst $kind]} {
                error "$path: unparsed line '$line'"
            }
            dict set worst $kind $value
        }
    }

    set result [dict create]
    foreach {kind name} {max setup min hold} {
        if {![dict exists $worst $kind] || [llength [dict get $paths $kind]] == 0} {
            error "$path: no $kind paths or no worst $kind slack"
        }
        set listed [lindex [lsort -real [dict get $paths $kind]] 0]
        if {abs($listed - [dict get $worst $kind]) > 0.0051} {
            error "$path: worst $kind path $listed against worst slack [dict get $worst $kind]"
        }
        dict set result $name [dict get $worst $kind]
    }
    return $result
}

# --------------------------------------------------------------------------
# The flow's figures
# --------------------------------------------------------------------------
# WORK is the flow's folder. Every report must be newer than the database it
# describes, so a report left from an earlier run is never read.
proc flow_report::figures {work} {
    variable results
    variable logs
    variable corners
    set database [file join $work $results 6_final.odb]
    set stamp    [file join $work finished]
    foreach {file what} [list $stamp "finished flow" $database "routed database"] {
        if {![file isfile $file]} {
            error "$what not found: $file"
        }
    }
    set built [file mtime $database]

    set route [file join $work $logs 5_2_route.json]
    set figures [dict create violations [route_violations $route]]
    foreach corner $corners {
        set report [file join $work timing_$corner.rpt]
        set slacks [worst_slacks $report]
        if {[file mtime $report] < $built} {
            error "$report is older than $database"
        }
        dict set figures setup_slack_${corner}_ns [dict get $slacks setup]
        dict set figures hold_slack_${corner}_ns  [dict get $slacks hold]
    }
    return $figures
}
