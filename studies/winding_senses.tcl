# ============================================================================
# winding_senses.tcl    coupling phase term for each winding sense
# ============================================================================

# Turning an NGD spiral's winding sense (placing its cell mirrored or not,
# so the feed lands on the other lead) turns the sign of its mutuals to the
# other two spirals. The feed, the return and the spiral's height move with
# the leads, so the magnitudes change too, and each set of mutuals is taken
# from the floorplan with its own orientations, not by turning signs. The
# study prints the mutuals and how far the coupling moves the phase at fn,
# phase_flat, and S11 and S22 at the five corners, on the sizing's model of
# the extracted view. Only the mutuals change between the sets. The runs
# and the parasitics stay those of the drawn block.
#
# Note that the drawn set and both_turned give nearly the same phase term
# and trade S11 for S22, because either block is close to the mirror image
# of the other with its ports exchanged.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]

set block  cps_5g8_n67
set limits [file join $root signoff rx_5g8.limits.toml]
set json   [file join $root build size $block.json]
set committed [file join $root cells $block.parasitics]

# ---------------------------------------------------------------- sized block

if {![file isfile $json]} {
    puts stderr "winding_senses: [string map [list $root/ {}] $json] is missing, run make"
    exit 1
}
set channel [open $json]
set built [json::json2dict [read $channel]]
close $channel

set geometry {}
foreach key {pi ngd} {
    dict set geometry $key [dict create {*}[concat {*}[lmap k {w s d n} {list $k [dict get $built $key $k]}]]]
}
dict set geometry cp [dict get $built cp_plates side]
dict set geometry cn [dict get $built cn_plates side]
dict set geometry rw [dict get $built rppd w]

set fn    [dict get $built spec fn]
set phase [dict get $built spec phase]
set spec  [size::spec $fn $phase [dict get $built spec r0] $limits $block]
set size::fn $fn

# The parasitics are those the sizing took, as the Makefile picks them.
if {[dict get $built parasitics] eq "file"} {
    set source [parasitics::read $committed [size::nets] [size::devices]]
} else {
    set source predict
}
set context [size::context $spec $geometry $source]

# the written sized dict with the model's L, for the coupling factors
set sized [size::sized_of $geometry]
foreach key {pi ngd} {
    dict set sized $key model L [dict get [size::spiral_at $context $key [dict get $geometry $key d]] L]
}

# ---------------------------------------------------------------- mutuals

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

# ---------------------------------------------------------------- phase terms

dict set context coupling mutuals [dict map {pair m} [dict get $sets drawn] {expr {0.0}}]
set bare [size::sweep_figures $spec [size::sweeps $context $geometry]]

puts [format "%-12s %-16s %10s %10s %10s %10s" sense corner "dphase deg" "dflat deg" "dS11 dB" "dS22 dB"]
dict for {name mutuals} $sets {
    dict set context coupling mutuals $mutuals
    set coupled [size::sweep_figures $spec [size::sweeps $context $geometry]]
    set worst 0.0
    foreach corner [dict get $spec corners] {
        set with    [dict get $coupled $corner]
        set without [dict get $bare $corner]
        set term [expr {[dict get $with phase_fn_deg] - [dict get $without phase_fn_deg]}]
        set worst [expr {max($worst, abs($term))}]
        puts [format "%-12s %-16s %10.3f %10.3f %10.3f %10.3f" $name $corner $term \
            [expr {[dict get $with phase_dev_deg] - [dict get $without phase_dev_deg]}] \
            [expr {[dict get $with s11_max_db] - [dict get $without s11_max_db]}] \
            [expr {[dict get $with s22_max_db] - [dict get $without s22_max_db]}]]
    }
    puts [format "%-12s largest phase term %.3f deg" $name $worst]
}
