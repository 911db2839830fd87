# ============================================================================
# spiral_shapes.tcl    margin and phase spread of other spiral shapes
# ============================================================================

# Sizes cps_5g8_n67 in one pass on predicted parasitics with the spiral
# candidates held to the given turns and widths, and prints the worst and
# robust margins and the predicted phase spread. The built block is sized
# on its extraction instead, so its own figures come from the build.
#   tclsh studies/spiral_shapes.tcl TURNS WIDTHS_UM, e.g. "4" "8 10"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh studies/spiral_shapes.tcl TURNS WIDTHS_UM"
    exit 2
}
lassign $argv turns widths
set size::turns $turns
set size::widths [lmap w $widths {expr {$w*1e-6}}]

set spec [size::spec 5.8e9 -67 50 [file join $root signoff rx_5g8.limits.toml] cps_5g8_n67]
set built [size::build $spec predict]
set geometry [dict get $built geometry]
foreach key {pi ngd} {
    set g [dict get $geometry $key]
    puts [format "%-4s %d turns of %.0f um, d %.2f um" $key [dict get $g n] [expr {[dict get $g w]*1e6}] \
        [expr {[dict get $g d]*1e6}]]
}
lassign [dict get $built worst] margin row corner
puts [format "worst margin %.1f %% (%s, %s), robust %.1f %%, ceiling %.1f %%" [expr {100*$margin}] $row $corner \
    [expr {100*[lindex [dict get $built robust_worst] 0]}] [expr {100*[dict get $built ceiling]}]]
puts [format "predicted phase spread %.3f deg" [dict get $built sigma total]]
dict for {name part} [dict get $built sigma parts] {
    lassign $part relative sensitivity contribution
    if {[string match *.d $name]} {
        puts [format "  %-6s %8.3f deg per unit, %6.3f deg" $name $sensitivity [expr {abs($contribution)}]]
    }
}
