# ============================================================================
# winding_senses.tcl    coupling phase term for each winding sense
# ============================================================================

# Turning an NGD spiral's winding sense (feeding it at its other lead)
# turns the sign of its mutuals to the other two spirals. The study takes
# the sizing's mutuals with each sign set and prints how far the coupling
# moves the phase at fn and S11 and S22 at the five corners, on the
# sizing's cascade.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]

set sized [size::first]
set mutuals [dict get $sized coupling mutuals]
set corners [limits::corners [file join $root signoff rx_5g8.limits.toml]]

# signs of xlp_xln1, xlp_xln2 and xln1_xln2; the first is the drawn set
set senses {
    drawn        {1 1 1}
    xln1_turned  {-1 1 -1}
    xln2_turned  {1 -1 -1}
    both_turned  {-1 -1 1}
}

dict for {pair m} $mutuals {
    puts [format "mutual %-10s %8.2f pH" $pair [expr {$m*1e12}]]
}
puts [format "%-12s %-16s %10s %10s %10s %10s" sense corner "dphase deg" "dflat deg" "dS11 dB" "dS22 dB"]
dict for {name signs} $senses {
    set worst 0.0
    foreach corner $corners {
        set design [size::design $sized $corner]
        dict unset design coupling
        set bare [cascade::figures [cascade::sweep $design] 5.8e9]
        set turned {}
        foreach pair {xlp_xln1 xlp_xln2 xln1_xln2} sign $signs {
            dict set turned $pair [expr {$sign*[dict get $mutuals $pair]}]
        }
        dict set design coupling $turned
        set coupled [cascade::figures [cascade::sweep $design] 5.8e9]
        set phase [expr {[dict get $coupled phase_fn_deg] - [dict get $bare phase_fn_deg]}]
        set worst [expr {max($worst, abs($phase))}]
        puts [format "%-12s %-16s %10.3f %10.3f %10.3f %10.3f" $name $corner $phase \
            [expr {[dict get $coupled phase_dev_deg] - [dict get $bare phase_dev_deg]}] \
            [expr {[dict get $coupled s11_max_db] - [dict get $bare s11_max_db]}] \
            [expr {[dict get $coupled s22_max_db] - [dict get $bare s22_max_db]}]]
    }
    puts [format "%-12s largest phase term %.3f deg" $name $worst]
}
