# ==========================================================================
# ptat_loop_post.tcl       PTAT loop margin from the probe responses
# ==========================================================================
source [file join [file dirname [info script]] .. scripts measure.tcl]

set columns {frequency iv_re iv_im vv_re vv_im ii_re ii_im vi_re vi_im}
set margins {}
foreach half {0 1} name {charge discharge} {
    set data [measure::read_table [file join $env(SIGNOFF_DIR) loop_$half.dat] $columns]
    foreach quantity {iv vv ii vi} {
        set $quantity [lmap re [dict get $data ${quantity}_re] im [dict get $data ${quantity}_im] {
            list $re $im
        }]
    }
    set loop [measure::tian_loop $iv $vv $ii $vi]
    set margin [measure::loop_margin [dict get $data frequency] $loop]

    # The amplifier's two stages and the core give some tens of dB. A
    # reading far above that comes from one injection alone.
    set gain [dict get $margin dc_gain_db]
    if {$gain < 20 || $gain > 100} {
        error [format "ptat_loop: %s loop gain %.1f dB at the lowest frequency, outside 20 to 100 dB" \
            $name $gain]
    }
    puts [format "pm_%s_deg = %.4f" $name [dict get $margin pm_deg]]
    puts [format "ugf_%s_khz = %.4f" $name [expr {[dict get $margin ugf_hz] / 1e3}]]
    puts [format "dc_gain_%s_db = %.3f" $name $gain]
    lappend margins [dict get $margin pm_deg]
}
puts [format "pm_deg = %.4f" [measure::lowest $margins]]
