#!/usr/bin/env tclsh
# ============================================================================
# spice_by_pin.tcl    mapped Verilog netlist to SPICE, by pin name
# ============================================================================

package require Tcl 8.6

namespace eval spice_by_pin {
    variable power_pins  {VPWR power VPB power VGND ground VNB ground}
    variable script_name [info script]
}

proc spice_by_pin::fail {message} {
    return -code error -errorcode {SPICE_BY_PIN} $message
}

proc spice_by_pin::read_text {path what} {
    if {![file exists $path]} {
        fail "$what not found: $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $what $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Cell library
# ----------------------------------------------------------------------------

# Returns a dict of cell name to pin list, from the .subckt lines and their
# continuation lines.
proc spice_by_pin::read_cells {path} {
    set lines [split [read_text $path "cell SPICE"] "\n"]
    set cells [dict create]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {![string match -nocase ".subckt*" $line]} {
            continue
        }
        while {$index + 1 < $count
               && [string match "+*" [string trim [lindex $lines $index+1]]]} {
            incr index
            append line " " [string range [string trim [lindex $lines $index]] 1 end]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            fail "$path: .subckt without a name near line [expr {$index + 1}]"
        }
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins [string toupper $word]
        }
        dict set cells [lindex $words 1] $pins
    }
    if {[dict size $cells] == 0} {
        fail "$path: no .subckt lines"
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

# Returns a list of {kind text line}. Kinds: id (plain or escaped identifier,
# escapes removed), num, const (sized constant) and punct.
proc spice_by_pin::tokenize {text path} {
    set tokens {}
    set line 1
    set length [string length $text]
    set position 0
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $char]} {
            incr position
            continue
        }
        set rest [string range $text $position end]

        # comments
        if {[string match "//*" $rest]} {
            set end [string first "\n" $text $position]
            if {$end < 0} {
                set end $length
            }
            set position $end
            continue
        }
        if {[string match "/\\**" $rest]} {
            set end [string first "*/" $text [expr {$position + 2}]]
            if {$end < 0} {
                fail "$path:$line: unterminated comment"
            }
            incr line [regexp -all "\n" [string range $text $position $end]]
            set position [expr {$end + 2}]
            continue
        }

        # escaped identifier, ended by white space
        if {$char eq "\\"} {
            if {![regexp {^\\(\S+)} $rest -> name]} {
                fail "$path:$line: empty escaped identifier"
            }
            lappend tokens [list id $name $line]
            incr position [expr {[string length $name] + 1}]
            continue
        }

        if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest word]} {
            lappend tokens [list id $word $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} $rest word]} {
            lappend tokens [list const $word $line]
        } elseif {[regexp {^[0-9]+} $rest word]} {
            lappend tokens [list num $word $line]
        } elseif {[string first $char "()\[\]:;,.=\{\}"] >= 0} {
            set word $char
            lappend tokens [list punct $word $line]
        } else {
            fail "$path:$line: unparsable text near '[string range $rest 0 15]'"
        }
        incr position [string length $word]
    }
    return $tokens
}

# ----------------------------------------------------------------------------
# Verilog netlist
# ----------------------------------------------------------------------------

# Token stream with one token of look-ahead.
proc spice_by_pin::peek {} {
    upvar 1 tokens tokens cursor cursor
    return [lindex $tokens $cursor]
}

proc spice_by_pin::take {{expected ""}} {
    upvar 1 tokens tokens cursor cursor path path
    set token [lindex $tokens $cursor]
    if {$token eq ""} {
        fail "$path: unexpected end of file"
    }
    incr cursor
    if {$expected ne "" && [lindex $token 1] ne $expected} {
        fail "$path:[lindex $token 2]: expected '$expected', found '[lindex $token 1]'"
    }
    return $token
}

proc spice_by_pin::take_id {} {
    upvar 1 tokens tokens cursor cursor path path
    set token [take]
    if {[lindex $token 0] ne "id"} {
        fail "$path:[lindex $token 2]: expected a name, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

# Optional [msb:lsb]; returns the list of bit indices, or {} for a scalar.
proc spice_by_pin::take_range {} {
    upvar 1 tokens tokens cursor cursor path path
    if {[lindex [peek] 1] ne "\["} {
        return {}
    }
    take "\["
    set msb [lindex [take] 1]
    take ":"
    set lsb [lindex [take] 1]
    take "\]"
    if {![string is integer -strict $msb] || ![string is integer -strict $lsb]} {
        fail "$path: range \[$msb:$lsb\] is not numeric"
    }
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend bits $bit
    }
    return $bits
}

# A net reference: NAME or NAME[bit]. Returns the bit's key, "NAME" or "NAME[bit]".
proc spice_by_pin::take_net {nets} {
    upvar 1 tokens tokens cursor cursor path path
    set token [peek]
    if {[lindex $token 0] eq "const"} {
        fail "$path:[lindex $token 2]: constant [lindex $token 1] is not supported, map constants to tie cells"
    }
    set name [take_id]
    if {![dict exists $nets $name]} {
        fail "$path:[lindex $token 2]: net '$name' is not declared"
    }
    set bits [dict get $nets $name]
    if {[lindex [peek] 1] eq "\["} {
        take "\["
        set bit [lindex [take] 1]
        take "\]"
        if {[lsearch -exact $bits $bit] < 0} {
            fail "$path:[lindex $token 2]: bit $name\[$bit\] is outside the declared range"
        }
        return "$name\[$bit\]"
    }
    if {[llength $bits] > 0} {
        fail "$path:[lindex $token 2]: bus '$name' is used as a single net"
    }
    return $name
}

# Returns a dict with: name, ports (bit keys in header order), nets (name to bit
# list), assigns (pairs of bit keys) and instances (list of {cell name pins line},
# pins a dict of pin name to bit key).
proc spice_by_pin::read_netlist {path top} {
    set tokens [tokenize [read_text $path "netlist"] $path]
    set cursor 0
    set modules {}
    while {[peek] ne ""} {
        set keyword [take_id]
        if {$keyword ne "module"} {
            fail "$path: expected 'module', found '$keyword'"
        }
        set module [dict create name [take_id] header {} nets {} assigns {} instances {} directions {}]

        # header
        if {[lindex [peek] 1] eq "("} {
            take "("
            while {[lindex [peek] 1] ne ")"} {
                dict lappend module header [take_id]
                if {[lindex [peek] 1] eq ","} {
                    take ","
                }
            }
            take ")"
        }
        take ";"

        # body
        while 1 {
            set token [take]
            set word [lindex $token 1]
            set line [lindex $token 2]
            if {[lindex $token 0] ne "id"} {
                fail "$path:$line: unparsable statement starting with '$word'"
            }
            switch -- $word {
                endmodule {
                    break
                }
                input - output - inout - wire {
                    if {[lindex [peek] 1] eq "wire"} {
                        take
                    }
                    set bits [take_range]
                    while 1 {
                        set name [take_id]
                        set nets [dict get $module nets]
                        if {[dict exists $nets $name] && [dict get $nets $name] ne $bits} {
                            fail "$path:$line: '$name' is declared twice with different widths"
                        }
                        dict set module nets $name $bits
                        if {$word ne "wire"} {
                            dict set module directions $name $word
                        }
                        if {[lindex [peek] 1] ne ","} {
                            break
                        }
                        take ","
                    }
                    take ";"
                }
                assign {
                    set left [take_net [dict get $module nets]]
                    take "="
                    set right [take_net [dict get $module nets]]
                    take ";"
                    dict lappend module assigns [list $left $right]
                }
                default {
                    set cell $word
                    set instance [take_id]
                    take "("
                    set pins [dict create]
                    while {[lindex [peek] 1] ne ")"} {
                        take "."
                        set pin [take_id]
                        if {[dict exists $pins $pin]} {
                            fail "$path:$line: pin $pin of $instance is connected twice"
                        }
                        take "("
                        if {[lindex [peek] 1] eq ")"} {
                            fail "$path:$line: pin $pin of $instance is left open"
                        }
                        dict set pins $pin [take_net [dict get $module nets]]
                        take ")"
                        if {[lindex [peek] 1] eq ","} {
                            take ","
                        }
                    }
                    take ")"
                    take ";"
                    dict lappend module instances [list $cell $instance $pins $line]
                }
            }
        }

        # ports as bit keys, in header order
        set ports {}
        foreach name [dict get $module header] {
            if {![dict exists $module directions $name]} {
                fail "$path: port '$name' of [dict get $module name] has no direction"
            }
            set bits [dict get $module nets $name]
            if {$bits eq ""} {
                lappend ports $name
            } else {
                foreach bit $bits {
                    lappend ports "$name\[$bit\]"
                }
            }
        }
        dict set module ports $ports
        lappend modules $module
    }

    if {[llength $modules] == 0} {
        fail "$path: no module"
    }
    if {$top eq ""} {
        if {[llength $modules] > 1} {
            fail "$path: several modules, name one with -top"
        }
        return [lindex $modules 0]
    }
    foreach module $modules {
        if {[dict get $module name] eq $top} {
            return $module
        }
    }
    fail "$path: no module '$top'"
}

# ----------------------------------------------------------------------------
# Node names
# ----------------------------------------------------------------------------

# NAME[3] becomes NAME_3, and every character outside [A-Za-z0-9_] becomes _.
proc spice_by_pin::node_name {key} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $key -> base bit]} {
        set key ${base}_$bit
    }
    regsub -all {[^A-Za-z0-9_]} $key _ key
    if {![regexp {^[A-Za-z_]} $key]} {
        set key n$key
    }
    return $key
}

# Union-find over bit keys, for assign statements.
proc spice_by_pin::root {parents key} {
    while {[dict exists $parents $key] && [dict get $parents $key] ne $key} {
        set key [dict get $parents $key]
    }
    return $key
}

# Node of a bit key, after merging. SPICE names ignore case, so two nets that
# differ only in case are an error rather than one node.
proc spice_by_pin::node_of {key} {
    upvar 1 nodes nodes owners owners parents parents netlist_path netlist_path
    set key [root $parents $key]
    if {[dict exists $nodes $key]} {
        return [dict get $nodes $key]
    }
    set node [node_name $key]
    set folded [string tolower $node]
    if {[dict exists $owners $folded]} {
        fail "$netlist_path: nets '$key' and '[dict get $owners $folded]' both become SPICE node $node"
    }
    dict set owners $folded $key
    dict set nodes $key $node
    return $node
}

# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

proc spice_by_pin::convert {netlist_path cells_path top port_order power ground} {
    variable power_pins
    variable script_name

    set cells  [read_cells $cells_path]
    set module [read_netlist $netlist_path $top]
    set name   [dict get $module name]
    set ports  [dict get $module ports]

    # port order
    # The order is always given, because Yosys writes the ports in an order of its own
    # and the parent instantiates the subcircuit by position.
    if {[lsort $port_order] ne [lsort $ports] || [llength [lsort -unique $port_order]] != [llength $port_order]} {
        fail "-ports {$port_order} does not match the ports of $name: {$ports}"
    }

    # merge nets joined by assign, keeping a port as the name of each group
    set parents [dict create]
    foreach pair [dict get $module assigns] {
        lassign $pair left right
        set left  [root $parents $left]
        set right [root $parents $right]
        if {$left eq $right} {
            continue
        }
        set left_port  [expr {[lsearch -exact $ports $left] >= 0}]
        set right_port [expr {[lsearch -exact $ports $right] >= 0}]
        if {$left_port && $right_port} {
            fail "$netlist_path: ports $left and $right are joined by assign"
        }
        if {$right_port} {
            dict set parents $left $right
        } else {
            dict set parents $right $left
        }
    }

    # node names, unique without regard to case
    set nodes [dict create]
    set owners [dict create [string tolower $power] "supply $power" [string tolower $ground] "supply $ground"]
    if {[string tolower $power] eq [string tolower $ground]} {
        fail "power and ground are both named $power"
    }
    set header [list .subckt $name $power $ground]
    foreach key $port_order {
        lappend header [node_of $key]
    }

    # instances
    set instance_names [dict create]
    set body {}
    foreach instance [dict get $module instances] {
        lassign $instance cell label pins line
        set where "$netlist_path:$line: $label ($cell)"
        if {![dict exists $cells $cell]} {
            fail "$where: no .subckt $cell in $cells_path"
        }
        set order [dict get $cells $cell]
        set upper [dict create]
        dict for {pin key} $pins {
            if {[lsearch -exact $order [string toupper $pin]] < 0} {
                fail "$where: $cell has no pin $pin"
            }
            if {[dict exists $power_pins [string toupper $pin]]} {
                fail "$where: supply pin $pin is connected in the netlist, supplies are tied here"
            }
            dict set upper [string toupper $pin] $key
        }
        set words [list]
        foreach pin $order {
            if {[dict exists $power_pins $pin]} {
                lappend words [expr {[dict get $power_pins $pin] eq "power" ? $power : $ground}]
            } elseif {[dict exists $upper $pin]} {
                lappend words [node_of [dict get $upper $pin]]
            } else {
                fail "$where: pin $pin is not connected"
            }
        }
        set instance_name X[node_name $label]
        if {[dict exists $instance_names [string tolower $instance_name]]} {
            fail "$where: instance name $instance_name is used twice"
        }
        dict set instance_names [string tolower $instance_name] 1
        lappend body "$instance_name [join $words] $cell"
    }

    set text "* Generated by $script_name from $netlist_path, do not edit\n"
    append text "\n[join $header]\n"
    append text [join $body "\n"]
    append text "\n.ends $name\n"
    return $text
}

# Writes through a temporary file in the same directory, so the output appears whole or not at all.
proc spice_by_pin::write_atomic {path text} {
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {file delete $temporary}
        fail "cannot write $path: $message"
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc spice_by_pin::main {arguments} {
    set usage "usage: spice_by_pin.tcl -ports LIST ?-top NAME? ?-power NET? ?-ground NET? NETLIST.v CELLS.spice OUTPUT.spice"
    set options [dict create -top "" -ports "" -power VDDD -ground VSS]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option] || $value eq ""} {
            fail $usage
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 3 || [dict get $options -ports] eq ""} {
        fail $usage
    }
    lassign $arguments netlist cells output

    # a failed run leaves no output, stale or partial
    if {[catch {
        convert $netlist $cells [dict get $options -top] [dict get $options -ports] \
            [dict get $options -power] [dict get $options -ground]
    } text]} {
        catch {file delete $output}
        fail $text
    }
    write_atomic $output $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spice_by_pin::main $::argv} message]} {
        puts stderr "spice_by_pin: $message"
        exit 1
    }
}
