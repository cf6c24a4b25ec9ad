# ==========================================================================
# netlist.tcl              SPICE netlist of the routed wake gate
# ==========================================================================
foreach name {NETLIST_RESULTS NETLIST_CDL NETLIST_OUTPUT} {
    if {![info exists ::env($name)]} {
        puts stderr "netlist.tcl: $name is not set"
        exit 1
    }
}
set output $::env(NETLIST_OUTPUT)
set ports  {CLK CLKR EN ENA RDY VSS VDDD}

read_db $::env(NETLIST_RESULTS)/6_final.odb
set block [ord::get_db_block]

# Supply ports
# The stock power grid brings VDD and VSS out as pins of the block. VDD is
# renamed VDDD, the IP's logic supply, so the supplies reach the level above
# as the routed block's own ports and the written netlist is used unedited.
set vdd [$block findNet VDD]
set vdd_pin [$block findBTerm VDD]
if {$vdd eq "NULL" || $vdd_pin eq "NULL" || [$block findBTerm VSS] eq "NULL"} {
    error "netlist.tcl: the routed block has no VDD or VSS pin"
}
$vdd rename VDDD
$vdd_pin rename VDDD

# Cell supplies
add_global_connection -net VDDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDDD -pin_pattern {^VPB$}  -power
add_global_connection -net VSS  -pin_pattern {^VGND$} -ground
add_global_connection -net VSS  -pin_pattern {^VNB$}  -ground
global_connect

foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        switch -- [[$iterm getMTerm] getName] {
            VPWR - VPB { set supply VDDD }
            VGND - VNB { set supply VSS }
            default    { continue }
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getName] ne $supply} {
            error "netlist.tcl: [$inst getName]/[[$iterm getMTerm] getName] is not on $supply"
        }
    }
}

# Latch by name
# The ramp bench forces this latch's storage nodes by instance name, and
# ngspice only warns about an initial condition on a missing node.
set latch [$block findInst {gate$_DLATCH_N_}]
if {$latch eq "NULL" || [[$latch getMaster] getName] ne "sky130_fd_sc_hd__dlxtn_1"} {
    error "netlist.tcl: no dlxtn_1 latch named gate\$_DLATCH_N_"
}

# Write and check the port order
# Every deck instantiates the gate by position, so a new order must fail here.
write_cdl -masters $::env(NETLIST_CDL) $output.tmp
set channel [open $output.tmp r]
set text [read $channel]
close $channel
regsub -all {\n\+} $text { } text
if {![regexp -line {^\.SUBCKT sevclk_wake (.*)$} $text -> found]
    || [regexp -all -inline {\S+} $found] ne $ports} {
    error "netlist.tcl: subcircuit ports are not '$ports'"
}
file rename -force $output.tmp $output
