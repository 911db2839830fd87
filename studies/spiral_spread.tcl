# ============================================================================
# spiral_spread.tcl    how each spiral shape carries a 5 % draw of w and d
# ============================================================================

# For each spiral of the built block, every candidate of the sizing's turns
# and widths is synthesised at the same current-sheet L, and the study
# prints how much L moves for 1 % of d and of w (k_d, k_w), the sigma of L
# under independent 5 % draws of both, Q at f_n, and whether the inner
# diameter can be drawn (at least dmin and the filament floor).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]
package require json

set channel [open [file join $root build size cps_5g8_n67.json]]
set built [json::json2dict [read $channel]]
close $channel
set fn [dict get $built spec fn]
set size::fn $fn

puts [format "%-4s %2s %6s %8s %8s %7s %7s %8s %6s %s" spiral n "w um" "d um" "dout um" k_d k_w "sigma L" Q drawn]
foreach key {pi ngd} {
    set g [dict get $built $key]
    set s [dict get $g s]
    set target [dict get [spiral::model [dict get $g w] $s [dict get $g d] [dict get $g n] 1 0 $fn] L]
    foreach n $size::turns {
        foreach w $size::widths {
            if {[catch {spiral::synth $target $w $s $n $fn} d]} {
                puts [format "%-4s %2d %6.1f  outside the synthesis range" $key $n [expr {$w*1e6}]]
                continue
            }
            set model [spiral::model $w $s $d $n 1 0 $fn]
            set kd [expr {([dict get [spiral::model $w $s [expr {$d*1.01}] $n 1 0 $fn] L]/$target - 1.0)/0.01}]
            set kw [expr {([dict get [spiral::model [expr {$w*1.01}] $s $d $n 1 0 $fn] L]/$target - 1.0)/0.01}]
            set floor [expr {max($size::dmin, [size::dfloor $w $s $n])}]
            set mark [expr {$w == [dict get $g w] && $n == [dict get $g n] ? "built" : ""}]
            puts [format "%-4s %2d %6.1f %8.2f %8.2f %7.3f %7.3f %7.2f%% %6.1f %-3s %s" $key $n [expr {$w*1e6}] \
                [expr {$d*1e6}] [expr {[dict get $model dout]*1e6}] $kd $kw \
                [expr {100*$size::spread*sqrt($kd*$kd + $kw*$kw)}] \
                [expr {2*acos(-1)*$fn*[dict get $model L]/[dict get $model R]}] \
                [expr {$d >= $floor && [dict get $model dout] <= $size::dout_max ? "yes" : "no"}] $mark]
        }
    }
}
