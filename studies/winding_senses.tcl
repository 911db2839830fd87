# ============================================================================
# winding_senses.tcl    coupling phase term for each winding sense
# ============================================================================

# Turning an NGD spiral's winding sense (placing its cell mirrored or not,
# so the feed lands on the other lead) turns the sign of its mutuals to the
# other two spirals. The feed, the return and the spiral's height move with
# the leads, so the magnitudes change too, and each set of mutuals is taken
# from the floorplan with its own orientations, not by turning signs. The
# study prints the mutuals and how far the coupling moves the phase at fn,
# phase_flat, and S11 and S22 at the five corners, on the sizing's cascade.
#
# Note that the drawn set and both_turned give nearly the same phase term
# and trade S11 for S22, because either block is close to the mirror image
# of the other with its ports exchanged.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]

set sized [size::first]
set corners [limits::corners [file join $root signoff rx_5g8.limits.toml]]

# NGD orientations of each set, the drawn one first (both cells mirrored)
set senses [list \
    drawn         $floorplan::ngd_orients \
    xln1_turned   {left 270  right 90v} \
    xln2_turned   {left 270v right 90} \
    both_turned   {left 270  right 90}]

puts [format "%-12s %10s %10s %10s" sense xlp_xln1 xlp_xln2 xln1_xln2]
set sets {}
dict for {name orients} $senses {
    set floorplan::ngd_orients $orients
    set mutuals [dict get [size::couple $sized [size::place $sized]] mutuals]
    dict set sets $name $mutuals
    puts [format "%-12s %7.2f pH %7.2f pH %7.2f pH" $name {*}[lmap pair {xlp_xln1 xlp_xln2 xln1_xln2} {
        expr {[dict get $mutuals $pair]*1e12}
    }]]
}
set floorplan::ngd_orients [dict get $senses drawn]

puts [format "%-12s %-16s %10s %10s %10s %10s" sense corner "dphase deg" "dflat deg" "dS11 dB" "dS22 dB"]
dict for {name mutuals} $sets {
    set worst 0.0
    foreach corner $corners {
        set design [size::design $sized $corner]
        dict unset design coupling
        set bare [cascade::figures [cascade::sweep $design] 5.8e9]
        dict set design coupling $mutuals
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
