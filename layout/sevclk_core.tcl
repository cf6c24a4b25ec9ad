# ==========================================================================
# sevclk_core.tcl          relaxation core drawn from the kit generators
# ==========================================================================

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------
# One line per schematic device, with the kit device it is drawn as. w is
# the width of one finger, and the schematic width is w x fingers x units.
# Units are separate generator cells, so they can be interleaved; parallel
# units merge again in LVS.
#
# name    device          w     l     fingers units  drain  gate   source
set devices {
    xin1    nfet_01v8_lvt   4     1     1       4      d1     ct     tail
    xin2    nfet_01v8_lvt   4     1     1       4      d2     VREF   tail
    xnd1    nfet_01v8_lvt   4     1     1       2      d1     VREF   d1
    xnd2    nfet_01v8_lvt   4     1     1       2      d2     ct     d2
    xbd     nfet_01v8       2     4     1       1      ITAIL  ITAIL  VSS
    xbt     nfet_01v8       2     4     1       9      tail   ITAIL  VSS
    xboff   nfet_01v8       0.42  0.5   1       1      ITAIL  ENAB   VSS
    xvn     nfet_01v8       1     4     1       1      vrm    ITAIL  VSS
    xclamp  nfet_01v8       0.42  0.5   1       1      ct     ENAB   VSS
    xsd     nfet_01v8       0.42  0.3   1       1      ct     VO     IDIS
    xsdd    nfet_01v8       0.42  0.3   1       1      dumpn  vob    IDIS
    xdpp    nfet_01v8       0.42  8     1       1      dumpp  dumpp  VSS
    xvbn    nfet_01v8       0.42  0.5   1       1      vob    VO     VSS
    xo3     nfet_01v8       1     2     1       1      om     om     VSS
    xo4     nfet_01v8       1     2     1       1      VO     om     VSS
    xpd3    nfet_01v8       0.42  0.5   1       1      VO     ENAB   VSS
    xn1a    nfet_01v8       0.42  0.5   1       1      done   ENAB   VSS
    xn1b    nfet_01v8       0.42  0.5   1       1      done   START  VSS
    xn2a    nfet_01v8       0.42  0.15  1       1      START  VO     VSS
    xn2b    nfet_01v8       0.42  0.5   1       1      START  done   VSS
    xl1     pfet_01v8       1     4     1       1      d1     d1     VDDA
    xl4     pfet_01v8       1     4     1       1      d2     d2     VDDA
    xx2     pfet_01v8       1     4     1       2      d1     d2     VDDA
    xx3     pfet_01v8       1     4     1       2      d2     d1     VDDA
    xo1     pfet_01v8       0.5   3     1       1      VO     d1     VDDA
    xo2     pfet_01v8       0.5   3     1       1      om     d2     VDDA
    xsc     pfet_01v8       0.42  0.3   1       1      ct     VO     ICHG
    xscd    pfet_01v8       0.42  0.3   1       1      dumpp  vob    ICHG
    xdpn    pfet_01v8       4     1     1       1      dumpn  dumpn  VDDA
    xvp1    pfet_01v8       1     8     1       1      vrm    vrm    VDDA
    xvp2    pfet_01v8       1     8     1       3      VREF   vrm    VDDA
    xvbp    pfet_01v8       0.42  0.5   1       1      vob    VO     VDDA
    xpd1    pfet_01v8       0.42  0.5   1       1      d1     ENA    VDDA
    xpd2    pfet_01v8       0.42  0.5   1       1      d2     ENA    VDDA
    xn1p    pfet_01v8       0.42  0.5   1       1      n1x    ENAB   VDDA
    xn1q    pfet_01v8       0.42  0.5   1       1      done   START  n1x
    xn2p    pfet_01v8       0.42  0.15  1       1      n2x    VO     VDDA
    xn2q    pfet_01v8       0.42  0.5   1       1      START  done   n2x
}

# Timing capacitor: top plate, bottom plate, unit size in um, array size
set capacitor {
    top ct  bottom VSS  w 22.4  l 22.4  columns 3  rows 3
}

# --------------------------------------------------------------------------
# Rows, bottom to top
# --------------------------------------------------------------------------
# Gates go down to the channel below the row, or up to the drain and source
# channel above it where the gate is long enough to pass between the stubs.
# A turned row stands its units on end, drain up and source down, with the
# gate pad at the side and its stub up, which keeps long gates short along
# the channel.
#
# pair A B          common-centroid pair with dummies at both ends
# ratio A B C D     loads A B, cross-coupled C D, interdigitated, dummies
# mirror REF OUT    reference in the middle of the output units, dummies
# fingers A B ...   every unit in the order given
set rows {
    n down   {{fingers xo3 xo4 xpd3 xvbn xsd xn2a xsdd xclamp xdpp xboff xn1a xn1b xn2b}}
    n up     {{fingers xnd1} {pair xin1 xin2} {fingers xnd2} {mirror xbd xbt} {fingers xvn}}
    p turned {{fingers xpd1 xpd2 xo1 xo2} {ratio xl1 xl4 xx2 xx3}}
    p down   {{fingers xvbp xsc xn2p xscd xdpn xn1p xn1q xn2q xvp1 xvp2}}
}

# Comparator nodes and VO with its inverse: nearest tracks to the row, a
# free track beside each
set guarded {d1 d2 VO vob}

# Switching nodes: spines next to the rows, for the shortest tracks
set fast {VO om vob d2 d1}

set ports {VDDA VSS ENA ENAB VREF ICHG IDIS ITAIL VO START}
set rails {n VSS p VDDA}
set output build/gds/sevclk_core.gds

# --------------------------------------------------------------------------
# Spacing in um
# --------------------------------------------------------------------------
set gap          0.6
set ring_space   1.0
set track_pitch  1.0
set track_width  0.4
set spine_pitch  1.2
set spine_width  0.4
set stub_width   0.28

# gate edge to gate contact centre, as the kit's generators draw it
set pad_space    {n 0.275 p 0.32}

# ==========================================================================
# Drawing primitives
# ==========================================================================
snap internal

proc u {x} {
    return [expr {round($x * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y half_width half_height} {
    box values [u [expr {$x - $half_width}]] [u [expr {$y - $half_height}]] \
        [u [expr {$x + $half_width}]] [u [expr {$y + $half_height}]]
}

# Via1 with both metals stretched along the stub, so that the drain and
# source pads of a 0.15 um device stay 0.14 um apart.
proc via1_vertical {x y} {
    centred $x $y 0.13 0.13
    paint via1
    centred $x $y 0.13 0.18
    paint m1
    paint m2
}

# A gate via sits 0.1 um outside its pad, with its first metal stretched
# sideways, to keep both metals clear of the drain and source pads.
proc via1_gate {x y} {
    centred $x $y 0.13 0.13
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.14 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.16 0.16
    sky130::via3_draw
}

# ==========================================================================
# Device cells from the kit generators
# ==========================================================================
# Each unit has one gate pad, on the side its gate is routed to. The
# generator then centres the lopsided device in its cell, so the positions
# of the diffusion and the gate pads are read back from the drawn cell.
proc unit_cell {model w l fingers side} {
    global unit_offset pad_space
    set name [string map {. p} "sevclk_core_${model}_w${w}_l${l}_f${fingers}_$side"]
    if {[dict exists $unit_offset $name]} {
        return $name
    }
    if {$fingers > 1 && $l < 0.26} {
        error "$name: the generator alternates gate pads on short fingers"
    }
    load $name -silent
    set narrow [expr {$l > 1.0}]
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf $fingers m 1 guard 0 \
            topc [expr {!$narrow && $side eq "up"}] botc [expr {!$narrow && $side eq "down"}]]]
    sky130::sky130_fd_pr__${model}_draw $parameters

    # A long gate gets a narrow neck and one contact at its middle instead
    # of a pad along its whole length, which adds about 2 fF over the well
    # to a 12 um gate.
    if {$narrow} {
        set pitch [expr {$l + 0.29}]
        set sign [expr {$side eq "up" ? 1 : -1}]
        set pad_y [expr {$sign * ($w / 2.0 + [dict get $pad_space [string index $model 0]])}]
        for {set k 0} {$k < $fingers} {incr k} {
            set pad_x [expr {(($k + 0.5) - $fingers / 2.0) * $pitch}]
            rect poly [expr {$pad_x - 0.18}] [expr {$sign * $w / 2.0}] \
                [expr {$pad_x + 0.18}] $pad_y
            centred $pad_x $pad_y 0 0
            sky130::draw_contact 0.2 0 0.08 0.08 0.17 poly pc li horz
            centred $pad_x $pad_y 0.085 0.085
            sky130::mcon_draw horz
        }
    }
    box values -1000000 -1000000 1000000 1000000
    select area [string index $model 0]diff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area polycont
    lassign [select bbox] pad_x1 pad_y1 pad_x2 pad_y2
    select clear
    select top cell
    lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
    dict set unit_offset $name [dict create \
        x [expr {($x1 + $x2) / 400.0}] y [expr {($y1 + $y2) / 400.0}] \
        pad [expr {($pad_y1 + $pad_y2 - $y1 - $y2) / 400.0}] \
        bottom [expr {$cell_y1 / 200.0}] top [expr {$cell_y2 / 200.0}]]
    return $name
}

# Drain and source strips alternate from the left, drain first, about the
# centre of the diffusion.
proc unit_geometry {model w l fingers} {
    set pitch [expr {$l + 0.29}]
    set left [expr {-$fingers * $pitch / 2.0}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$left + $k * $pitch}] [expr {$k % 2 ? "source" : "drain"}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$left + ($k + 0.5) * $pitch}]
    }
    return [dict create strips $strips gates $gates \
        half_width [expr {$fingers * $pitch / 2.0 + 0.145}]]
}

# ==========================================================================
# Placement patterns
# ==========================================================================
proc device {name} {
    global device_table
    return [dict get $device_table $name]
}

proc gate_side {gates entry} {
    if {$gates eq "turned" || ($gates eq "up" && [dict get $entry l] >= 0.55)} {
        return up
    }
    return down
}

proc size {entry} {
    return [list [dict get $entry model] [dict get $entry w] [dict get $entry l] \
        [dict get $entry fingers]]
}

proc repeat_units {name} {
    return [lrepeat [dict get [device $name] units] $name]
}

proc pattern_pair {a b} {
    set count [dict get [device $a] units]
    set pattern {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend pattern $a $b $b $a
    }
    if {$count % 2} {
        lappend pattern $a $b
    }
    return [concat - $pattern -]
}

proc pattern_ratio {load_a load_b cross_a cross_b} {
    set pattern {}
    for {set k 0} {$k < [dict get [device $load_a] units]} {incr k} {
        lappend pattern $cross_a $cross_b $load_a $load_b $cross_b $cross_a
    }
    return [concat - $pattern -]
}

proc pattern_mirror {reference output} {
    set count [dict get [device $output] units]
    set left [expr {$count / 2}]
    return [concat - [lrepeat $left $output] [repeat_units $reference] \
        [lrepeat [expr {$count - $left}] $output] -]
}

proc pattern_fingers {args} {
    set pattern {}
    foreach name $args {
        lappend pattern {*}[repeat_units $name]
    }
    return $pattern
}

# A dummy takes the size of its nearest real unit and every terminal on the
# row's rail, so LVS drops it.
proc expand_row {type segments rail} {
    set units {}
    foreach segment $segments {
        set names [pattern_[lindex $segment 0] {*}[lrange $segment 1 end]]
        set real [lsearch -all -inline -not -exact $names -]
        foreach name $names index [lsearch -all $names *] {
            if {$name ne "-"} {
                set entry [device $name]
                if {[string index [dict get $entry model] 0] ne $type} {
                    error "$name is not of type $type"
                }
                lappend units [dict merge $entry [dict create name $name]]
            } else {
                set neighbour [device [expr {$index == 0 ? [lindex $real 0] : [lindex $real end]}]]
                lappend units [dict merge $neighbour [dict create name dummy \
                    drain $rail gate $rail source $rail]]
            }
        }
    }
    return $units
}

# ==========================================================================
# Guard ring and wells
# ==========================================================================
proc guard_ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set parameters [dict merge $sky130::ruleset $kind \
        {full_metal 1 viagb 100 viagt 100}]
    centred [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# ==========================================================================
# Tracks and spines
# ==========================================================================
# Every terminal drops a second-metal stub to its net's third-metal track in
# the channel next to its row; tracks of one net meet on a vertical spine at
# the left. Nothing is routed across a row.
proc stub {net x y channel} {
    global stubs
    lappend stubs [list $net $x $y $channel]
}

# Tracks nearest the row first: the guarded nets, each followed by a free
# track (-), then the rest in the order met.
proc track_order {nets} {
    global guarded
    set order {}
    foreach net $guarded {
        if {$net in $nets} {
            lappend order $net -
        }
    }
    foreach net $nets {
        if {$net ni $order} {
            lappend order $net
        }
    }
    return $order
}

# ==========================================================================
# Build
# ==========================================================================
set device_table {}
foreach {name model w l fingers units drain gate source} $devices {
    dict set device_table $name [dict create model $model w $w l $l \
        fingers $fingers units $units drain $drain gate $gate source $source]
}

# units placed against the table
set placed {}
foreach {type gates segments} $rows {
    foreach entry [expand_row $type $segments [dict get $rails $type]] {
        dict incr placed [dict get $entry name]
    }
}
dict for {name entry} $device_table {
    set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$count != [dict get $entry units]} {
        error "$name: $count units placed, [dict get $entry units] in the table"
    }
}

# channel nets and spines
set tracks {}
set row_units {}
set index 0
foreach {type gates segments} $rows {
    set rail [dict get $rails $type]
    set units [expand_row $type $segments $rail]
    lappend row_units $units
    set gate_nets {}
    set drain_nets [list $rail]
    foreach entry $units {
        if {[gate_side $gates $entry] eq "up"} {
            lappend drain_nets [dict get $entry gate]
        } else {
            lappend gate_nets [dict get $entry gate]
        }
        if {$gates eq "turned"} {
            lappend drain_nets [dict get $entry drain]
            lappend gate_nets [dict get $entry source]
        } else {
            lappend drain_nets [dict get $entry drain] [dict get $entry source]
        }
    }
    dict set tracks [expr {2 * $index}] [lreverse [track_order $gate_nets]]
    dict set tracks [expr {2 * $index + 1}] [track_order $drain_nets]
    incr index
}
set spines [list [dict get $capacitor bottom] [dict get $capacitor top]]
foreach net $ports {
    if {$net ni $spines} {
        lappend spines $net
    }
}
dict for {channel nets} $tracks {
    foreach net [lsearch -all -inline -not -exact $nets -] {
        set count 0
        dict for {other other_nets} $tracks {
            if {$net in $other_nets} {
                incr count
            }
        }
        if {$count > 1 && $net ni $spines} {
            lappend spines $net
        }
    }
}
set near {}
foreach net $fast {
    if {$net in $spines} {
        lappend near $net
    }
}
set spines [concat [lmap net $spines {if {$net in $near} continue; set net}] $near]
set spine_x {}
set x 0.5
foreach net $spines {
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch}]
}
set row_left [expr {$x + 2.0}]

# unit cells, drawn before the top cell is opened
set unit_offset {}
foreach {type gates segments} $rows units $row_units {
    foreach entry $units {
        unit_cell {*}[size $entry] [gate_side $gates $entry]
    }
}
load sevclk_core_mim_unit -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w [dict get $capacitor w] l [dict get $capacitor l]]]
select top cell
lassign [box values] x1 y1 x2 y2
set mim_half_x [expr {max(-$x1, $x2) / 200.0}]
set mim_half_y [expr {max(-$y1, $y2) / 200.0}]

load sevclk_core -silent

# --------------------------------------------------------------------------
# Rows of units
# --------------------------------------------------------------------------
set stubs {}
set track_y {}
set y 0.0
set index 0
foreach {type gates segments} $rows units $row_units {
    set rail [dict get $rails $type]
    set gate_channel [expr {2 * $index}]
    set drain_channel [expr {2 * $index + 1}]

    # gate channel below the row
    set k 0
    foreach net [dict get $tracks $gate_channel] {
        dict set track_y $gate_channel $net [expr {$y + 0.5 + $k * $track_pitch}]
        incr k
    }
    if {$k == 0} {
        set y [expr {$y - 1.0}]
    }
    set y [expr {$y + 0.5 + $k * $track_pitch + 0.5}]

    set below 0
    set above 0
    foreach entry $units {
        set cell [unit_cell {*}[size $entry] [gate_side $gates $entry]]
        if {$gates eq "turned"} {
            set half_width [dict get [unit_geometry {*}[size $entry]] half_width]
            set below [expr {max($below, $half_width)}]
            set above [expr {max($above, $half_width)}]
        } else {
            set below [expr {max($below, -[dict get $unit_offset $cell bottom])}]
            set above [expr {max($above, [dict get $unit_offset $cell top])}]
        }
    }
    set ring_bottom [expr {$y + 0.5}]
    set centre [expr {$ring_bottom + $ring_space + $below}]
    set ring_top [expr {$centre + $above + $ring_space}]

    # units and their stubs
    set x [expr {$row_left + $ring_space + 0.5}]
    foreach entry $units {
        set side [gate_side $gates $entry]
        set cell [unit_cell {*}[size $entry] $side]
        set geometry [unit_geometry {*}[size $entry]]
        set offset [dict get $unit_offset $cell]
        if {$gates eq "turned"} {
            if {[dict get $entry fingers] > 1} {
                error "[dict get $entry name]: a turned row takes single fingers"
            }
            lassign [list [expr {-[dict get $offset bottom]}] [dict get $offset top] 90] \
                left right orientation
        } else {
            set left [dict get $geometry half_width]
            lassign [list $left 0] right orientation
        }
        set x [expr {$x + $left}]
        box values [u $x] [u $centre] [u $x] [u $centre]
        getcell $cell $orientation child 0 0

        # terminals in the cell's frame: x, y, net, outward step of the via
        set terminals {}
        set device_x [dict get $offset x]
        set device_y [dict get $offset y]
        foreach {strip terminal} [dict get $geometry strips] {
            lappend terminals [list [expr {$device_x + $strip}] $device_y \
                [dict get $entry $terminal] 0 strip]
        }
        set pad_y [expr {$device_y + [dict get $offset pad]}]
        set step [expr {$side eq "up" ? 0.1 : -0.1}]
        foreach finger [dict get $geometry gates] {
            lappend terminals [list [expr {$device_x + $finger}] $pad_y \
                [dict get $entry gate] $step gate]
        }

        # turned units are rotated a quarter turn clockwise
        foreach terminal $terminals {
            lassign $terminal cell_x cell_y net step kind
            if {$orientation == 90} {
                set point_x [expr {$x + $cell_y + $step}]
                set point_y [expr {$centre - $cell_x}]
                set upward [expr {$kind eq "gate" || $point_y > $centre}]
            } else {
                set point_x [expr {$x + $cell_x}]
                set point_y [expr {$centre + $cell_y + $step}]
                set upward [expr {$kind eq "strip" || $side eq "up"}]
            }
            if {$kind eq "strip"} {
                via1_vertical $point_x $point_y
            } else {
                via1_gate $point_x $point_y
            }
            stub $net $point_x $point_y [expr {$upward ? $drain_channel : $gate_channel}]
        }
        set x [expr {$x + $right + $gap}]
    }
    set ring_right [expr {$x - $gap + $ring_space}]

    # guard ring, tied to the rail from its top side
    guard_ring $type [expr {$row_left + 0.5}] $ring_bottom $ring_right $ring_top
    via1_vertical [expr {$row_left + 1.0}] $ring_top
    stub $rail [expr {$row_left + 1.0}] $ring_top $drain_channel
    if {$type eq "p"} {
        rect nwell [expr {$row_left + 0.5 - 0.4}] [expr {$ring_bottom - 0.4}] \
            [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
    }

    # drain and source channel above the row
    set y [expr {$ring_top + 1.0}]
    set k 0
    foreach net [dict get $tracks $drain_channel] {
        dict set track_y $drain_channel $net [expr {$y + 0.5 + $k * $track_pitch}]
        incr k
    }
    set y [expr {$y + 0.5 + $k * $track_pitch + 1.0}]
    incr index
}
set rows_top $y

# --------------------------------------------------------------------------
# Stubs, tracks and spines
# --------------------------------------------------------------------------
set half_stub [expr {$stub_width / 2.0}]
set reach {}
foreach item $stubs {
    lassign $item net x y channel
    set target [dict get $track_y $channel $net]
    rect m2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] $target
    via2 $x $target
    dict lappend reach $channel,$net $x
}

set spine_span {}
set rail_nets [dict values $rails]
dict for {channel nets} $tracks {
    set channel_xs {}
    foreach net $nets {
        if {[dict exists $reach $channel,$net]} {
            lappend channel_xs {*}[dict get $reach $channel,$net]
        }
    }
    foreach net [lsearch -all -inline -not -exact $nets -] {
        set target [dict get $track_y $channel $net]
        if {$net in $rail_nets} {
            set xs $channel_xs
        } else {
            set xs [dict get $reach $channel,$net]
        }
        if {[dict exists $spine_x $net]} {
            set spine [dict get $spine_x $net]
            lappend xs $spine
            via2 $spine $target
            dict lappend spine_span $net $target
        }
        set half [expr {$track_width / 2.0}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$target - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$target + $half}]
    }
}

# --------------------------------------------------------------------------
# Timing capacitor
# --------------------------------------------------------------------------
# The top plates join on fourth-metal column straps and a bar below the
# array. The bottom plates share one third-metal sheet.
set columns [dict get $capacitor columns]
set pitch_x [expr {2 * $mim_half_x + 1.2}]
set pitch_y [expr {2 * $mim_half_y + 1.2}]
set bar_y [expr {$rows_top + 2.0}]
set array_left $row_left
set array_bottom [expr {$bar_y + 2.0}]

for {set column 0} {$column < $columns} {incr column} {
    set cx [expr {$array_left + $mim_half_x + $column * $pitch_x}]
    for {set row 0} {$row < [dict get $capacitor rows]} {incr row} {
        set cy [expr {$array_bottom + $mim_half_y + $row * $pitch_y}]
        box values [u $cx] [u $cy] [u $cx] [u $cy]
        getcell sevclk_core_mim_unit child 0 0
    }
    rect m4 [expr {$cx - 0.5}] [expr {$bar_y - 0.5}] [expr {$cx + 0.5}] $cy
}
set array_right [expr {$array_left + $columns * $pitch_x - 1.2}]
set array_top [expr {$cy + $mim_half_y}]
rect m3 $array_left $array_bottom $array_right $array_top

# top plate to its spine
set net [dict get $capacitor top]
set spine [dict get $spine_x $net]
rect m4 [expr {$spine + 1.0}] [expr {$bar_y - 0.5}] [expr {$cx + 0.5}] [expr {$bar_y + 0.5}]
via3 [expr {$spine + 1.0}] $bar_y
rect m3 [expr {$spine - 0.2}] [expr {$bar_y - 0.2}] [expr {$spine + 1.2}] [expr {$bar_y + 0.2}]
via2 $spine $bar_y
dict lappend spine_span $net $bar_y

# bottom plate to its spine
set net [dict get $capacitor bottom]
set spine [dict get $spine_x $net]
set link_y [expr {$array_bottom + $mim_half_y}]
rect m3 [expr {$spine - 0.2}] [expr {$link_y - 1.0}] $array_left [expr {$link_y + 1.0}]
via2 $spine $link_y
dict lappend spine_span $net $link_y

dict for {net span} $spine_span {
    set x [dict get $spine_x $net]
    set half [expr {$spine_width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$span] - 0.3}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$span] + 0.3}]
}

# --------------------------------------------------------------------------
# Port labels
# --------------------------------------------------------------------------
set number 1
foreach net $ports {
    set x [dict get $spine_x $net]
    set label_y [tcl::mathfunc::max {*}[dict get $spine_span $net]]
    centred $x $label_y 0.1 0.1
    label $net c metal2
    port make $number
    incr number
}

# --------------------------------------------------------------------------
# GDS
# --------------------------------------------------------------------------
select top cell
file mkdir [file dirname $output]
gds write $output
puts "sevclk_core: [llength $stubs] stubs, [llength $spines] spines, wrote $output"
quit -noprompt
