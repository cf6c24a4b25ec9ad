# ==========================================================================
# flow.tcl                 routed wake gate figures from the stock flow
# ==========================================================================
source [file join [file dirname [info script]] .. scripts flow_report.tcl]

set work [expr {$argc > 0 ? [lindex $argv 0] : "build/flow"}]
if {[catch {flow_report::figures $work} figures]} {
    puts stderr "flow: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
