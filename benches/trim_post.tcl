# ==========================================================================
# trim_post.tcl            trim figures from the 16 code frequencies
# ==========================================================================
source [file join [file dirname [info script]] .. scripts measure.tcl]

set figures [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]]
set frequencies {}
for {set code 0} {$code < 16} {incr code} {
    if {![dict exists $figures f_code_$code]} {
        error "trim: no frequency for code $code"
    }
    lappend frequencies [dict get $figures f_code_$code]
}
dict for {name value} [measure::trim_figures $frequencies 100.0] {
    puts "$name = $value"
}

# the bank sets Itune = (26 + code) Iu
dict for {name value} [measure::untracked $frequencies 26] {
    puts "$name = $value"
}
