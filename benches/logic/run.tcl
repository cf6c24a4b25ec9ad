#!/usr/bin/env tclsh
# ==========================================================================
# run.tcl                  wake gate testbench and reset test in Icarus
# ==========================================================================
# Prints "failures = N" and "reset_x = N" only when both runs compiled,
# finished and reported every check; otherwise it prints no figure and
# exits with status 1.

namespace eval logic_run {

    # ----------------------------------------------------------------------
    # Checks that the testbench must report
    # ----------------------------------------------------------------------
    variable after_disable {ena_falls edges_after quiet no_runt}

    proc expected_checks {} {
        variable after_disable
        set names {idle_start}
        foreach suffix [list released fourth every_edge {*}$after_disable] {
            lappend names first_$suffix
        }
        foreach {name phase} {disable_high in_high_phase disable_low in_low_phase} {
            foreach suffix [list released fourth $phase {*}$after_disable] {
                lappend names ${name}_$suffix
            }
        }
        foreach name {edge_m1000ps edge_m1ps edge_0 edge_p1ps edge_p1000ps} {
            foreach suffix [list released fourth timing {*}$after_disable] {
                lappend names ${name}_$suffix
            }
        }
        foreach name {pulse_1p pulse_2p pulse_3p} {
            foreach suffix [list {*}$after_disable release_rule] {
                lappend names ${name}_$suffix
            }
        }
        foreach name {repulse_1p repulse_2p repulse_3p} {
            foreach suffix [list released fourth running {*}$after_disable release_rule] {
                lappend names ${name}_$suffix
            }
        }
        foreach suffix [list held fourth {*}$after_disable] {
            lappend names rdy_late_$suffix
        }
        foreach name {rdy_drop_high rdy_drop_low} {
            foreach suffix [list released fourth stops rerelease {*}$after_disable] {
                lappend names ${name}_$suffix
            }
        }
        lappend names all_no_runt all_on_fourth all_with_clkr all_known
        return $names
    }

    proc expected_reset_cases {} {
        set names {}
        for {set seed 1} {$seed <= 16} {incr seed} { lappend names seed_$seed }
        lappend names all_x
        return $names
    }

    # ----------------------------------------------------------------------
    # Tallies
    # ----------------------------------------------------------------------
    # Failed checks of the testbench log; an error if a check is missing,
    # repeated or unknown, a check line does not parse, or the closing count
    # disagrees
    proc tally_bench {text} {
        set expected [expected_checks]
        set seen [dict create]
        set failed 0
        set done {}
        foreach line [split $text \n] {
            if {[string match FATAL* $line]} {
                error "testbench stopped: $line"
            }
            if {[string match "check *" $line]} {
                if {![regexp {^check (\S+) (pass|FAIL)( .*)?$} $line -> name result]} {
                    error "unparsed check line: $line"
                }
                if {$name ni $expected} { error "unknown check $name" }
                if {[dict exists $seen $name]} { error "check $name reported twice" }
                dict set seen $name $result
                if {$result eq "FAIL"} { incr failed }
            } elseif {[string match "bench_done*" $line]} {
                if {$done ne {}} { error "two closing lines" }
                if {![regexp {^bench_done checks (\d+) failures (\d+)$} $line -> count failures]} {
                    error "unparsed closing line: $line"
                }
                set done [list $count $failures]
            }
        }
        foreach name $expected {
            if {![dict exists $seen $name]} { error "check $name did not run" }
        }
        if {$done eq {}} { error "testbench did not finish" }
        if {$done ne [list [dict size $seen] $failed]} {
            error "closing line [join $done { }] disagrees with [dict size $seen] checks, $failed failed"
        }
        return $failed
    }

    # Unknown outputs over every reset case; an error if a case is missing,
    # repeated or unknown, took no samples or never released the clock
    proc tally_reset {text} {
        set expected [expected_reset_cases]
        set seen [dict create]
        set unknowns 0
        foreach line [split $text \n] {
            if {[string match FATAL* $line]} {
                error "reset test stopped: $line"
            }
            if {![string match "reset_case *" $line]} { continue }
            if {![regexp {^reset_case (\S+) samples (\d+) unknown (\d+) edges (\d+)$} $line \
                    -> name samples count edges]} {
                error "unparsed reset line: $line"
            }
            if {$name ni $expected} { error "unknown reset case $name" }
            if {[dict exists $seen $name]} { error "reset case $name reported twice" }
            if {$samples == 0} { error "reset case $name took no samples" }
            if {$edges == 0} { error "reset case $name never released the clock" }
            dict set seen $name $count
            incr unknowns $count
        }
        foreach name $expected {
            if {![dict exists $seen $name]} { error "reset case $name did not run" }
        }
        return $unknowns
    }

    # ----------------------------------------------------------------------
    # Compile and simulate
    # ----------------------------------------------------------------------
    proc compile {work name top params rtl} {
        set commands [file join $work timescale.cf]
        set handle [open $commands w]
        puts $handle "+timescale+1ns/1ps"
        close $handle
        set image [file join $work $name.vvp]
        file delete $image
        if {[catch {exec iverilog -g2012 -c $commands "-DMODEL_PARAMS=\"$params\"" -o $image \
                $top model/sevclk_model.sv $rtl 2>@1} message]} {
            error "compile of $top failed: $message"
        }
        return $image
    }

    proc simulate {image log args} {
        set status [catch {exec vvp -n $image {*}$args > $log 2>@1} message]
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {$status} { error "simulation [file tail $image] $args failed: $message\n$text" }
        return $text
    }

    proc main {argv} {
        set params model/params/tt.par
        set rtl    rtl/sevclk_wake.sv
        foreach {option value} $argv {
            switch -- $option {
                -params { set params $value }
                -rtl    { set rtl $value }
                default { error "unknown option $option" }
            }
        }
        foreach file [list $params $rtl] {
            if {![file readable $file]} { error "cannot read $file" }
        }
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set work $::env(SIGNOFF_DIR)
        } else {
            set work build/logic
        }
        file mkdir $work

        set image [compile $work logic_tb benches/logic/logic_tb.sv $params $rtl]
        set failures [tally_bench [simulate $image [file join $work logic_tb.log]]]

        set image [compile $work reset_tb benches/logic/reset_tb.sv $params $rtl]
        set text {}
        foreach name [expected_reset_cases] {
            if {$name eq "all_x"} {
                set plusarg +state=x
            } else {
                set plusarg +seed=[string range $name 5 end]
            }
            append text [simulate $image [file join $work reset_$name.log] $plusarg]
        }
        set unknowns [tally_reset $text]

        puts "failures = $failures"
        puts "reset_x = $unknowns"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic_run::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
