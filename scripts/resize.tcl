# ============================================================================
# resize.tcl    extraction loop of a block's parasitics
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set block cps_5g8_n67
set passes 4
foreach {option value} $argv {
    switch -- $option {
        --block  { set block $value }
        --passes { set passes $value }
        default  {
            puts stderr "resize: unknown option $option"
            exit 1
        }
    }
}
if {[llength $argv] % 2 || ![string is integer -strict $passes] || $passes < 1} {
    puts stderr "resize: options are --block NAME and --passes COUNT"
    exit 1
}

set committed [file join $root cells $block.parasitics]
set extracted [file join $root build pex $block.spice]
set schematic [file join $root build size $block.spice]
set written [file join $root build pex $block.parasitics]

proc run {args} {
    global root
    puts "resize: $args"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr} message]} {
        puts stderr "resize: $args failed"
        exit 1
    }
}

# Each pass sizes from the committed parasitics (predicted before the
# first), draws and extracts, and stops only when the extraction gives
# that file back within the currency test's tolerances.
for {set pass 1} {$pass <= $passes} {incr pass} {
    puts "resize: pass $pass of $passes"
    run make -C $root all
    run tclsh [file join $root scripts parasitics.tcl] --extracted $extracted --schematic $schematic --out $written
    if {[file exists $committed]} {
        set status [catch {
            exec tclsh [file join $root scripts parasitics.tcl] --extracted $extracted --schematic $schematic \
                --compare $committed 2>@1
        } output]
        puts $output
        if {!$status} {
            run make -C $root schematic
            puts "resize: $committed extracts back to itself after $pass passes"
            exit 0
        }
    } else {
        puts "resize: no $committed yet, the first pass sized on predicted parasitics"
    }
    file copy -force $written $committed
}
puts stderr "resize: the parasitics did not settle in $passes passes, the last differences are above"
exit 1
