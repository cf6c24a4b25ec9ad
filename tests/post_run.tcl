# ==========================================================================
# post_run.tcl             runs a bench post-script on a test folder
# ==========================================================================

# Runs benches/SCRIPT with SIGNOFF_DIR set to directory, and returns its
# 'name = value' lines as a dict; a failing script raises its output.
proc run_post {script directory} {
    set ::env(SIGNOFF_DIR) $directory
    set code [catch {exec tclsh [file join $::root benches $script] 2>@1} output]
    if {$code} { error $output }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}
