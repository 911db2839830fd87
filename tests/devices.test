# ============================================================================
# devices.test    rppd and cap_cmim values and unit sizing
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib devices.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set work [file join $root build tests devices]
file mkdir $work

# ---------------------------------------------------------------- ngspice

# The deck takes its library sections from this table, not from
# devices::corners, so that a swapped corner in lib/devices.tcl shows.
set sections {
    typical          {typ typ}
    slow             {wcs wcs}
    fast             {bcs bcs}
    res_wcs_cap_bcs  {wcs bcs}
    res_bcs_cap_wcs  {bcs wcs}
}

# rppd w=2u l=5u, cap_cmim 12.25u square
set rppd_w  2e-6
set rppd_l  5e-6
set plate   12.25e-6

proc spiceinit {work} {
    set source [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [read $source]
    close $source
    set channel [open [file join $work .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    close $channel
}

# op resistance and 1 MHz ac capacitance at one corner
proc simulate {corner} {
    global work sections rppd_w rppd_l plate
    lassign [dict get $sections $corner] res cap
    set deck [file join $work $corner.cir]
    set channel [open $deck w]
    puts $channel "* devices test at $corner"
    puts $channel ".lib cornerRES.lib res_$res"
    puts $channel ".lib cornerCAP.lib cap_$cap"
    puts $channel "V1 a 0 dc 1m"
    puts $channel "XR1 a 0 0 rppd w=$rppd_w l=$rppd_l"
    puts $channel "V2 t 0 dc 0 ac 1"
    puts $channel "XC1 t 0 cap_cmim w=$plate l=$plate"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let rop = -1m/i(V1)"
    puts $channel "print rop"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let cac = imag(-i(V2))/(2*pi*1e6)"
    puts $channel "print cac"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set before [pwd]
    cd $work
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $before
    set log [open [file join $work $corner.log] w]
    puts $log $output
    close $log
    if {$failed} {
        error "ngspice failed at $corner: [lindex [split $output \n] 0]"
    }
    foreach name {rop cac} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value($name)] || ![string is double -strict $value($name)]} {
            error "ngspice at $corner printed no $name"
        }
    }
    list $value(rop) $value(cac)
}

spiceinit $work
set measured {}
foreach corner [dict keys $sections] {
    set failure [catch {dict set measured $corner [simulate $corner]} message]
    if {$failure} {
        dict set measured $corner [list error $message]
    }
}

proc ratio {model corner index} {
    global measured
    set pair [dict get $measured $corner]
    if {[lindex $pair 0] eq "error"} {
        error [lindex $pair 1]
    }
    expr {$model/[lindex $pair $index]}
}

set number 0
foreach corner [dict keys $sections] {
    incr number
    test devices-1.$number.r "rppd_r matches the kit model at $corner within 0.2 %" -body {
        set r [devices::rppd_r $rppd_w $rppd_l $corner]
        expr {abs([ratio $r $corner 0] - 1.0) <= 0.002}
    } -result 1
    test devices-1.$number.c "cmim_c matches the kit model at $corner within 0.5 %" -body {
        set c [devices::cmim_c $plate $plate $corner]
        expr {abs([ratio $c $corner 1] - 1.0) <= 0.005}
    } -result 1
}

test devices-1.6 "corner sections differ enough for a swap to show" -body {
    set slow [lindex [dict get $measured slow] 0]
    set fast [lindex [dict get $measured fast] 0]
    set high [lindex [dict get $measured res_bcs_cap_wcs] 1]
    set low  [lindex [dict get $measured res_wcs_cap_bcs] 1]
    list [expr {$slow/$fast > 1.1}] [expr {$high/$low > 1.1}]
} -result {1 1}

# ---------------------------------------------------------------- model limits

test devices-2.1 "rppd at the 0.5 um minimum width" -body {
    expr {[devices::rppd_r 0.5e-6 1e-6 typical] > 0}
} -result 1

test devices-2.2 "rppd just under the minimum width" -body {
    devices::rppd_r 0.495e-6 1e-6 typical
} -returnCodes error -match glob -result "*below the kit minimum*"

test devices-2.3 "rppd just under the minimum length" -body {
    devices::rppd_r 1e-6 0.495e-6 typical
} -returnCodes error -match glob -result "*below the kit minimum*"

test devices-2.4 "cmim at the 1.14 um minimum side" -body {
    expr {[devices::cmim_c 1.14e-6 5e-6 typical] > 0}
} -result 1

test devices-2.5 "cmim just under the minimum side" -body {
    devices::cmim_c 1.135e-6 5e-6 typical
} -returnCodes error -match glob -result "*below the kit minimum*"

test devices-2.6 "cmim at the 5625 um^2 area limit" -body {
    expr {[devices::cmim_c 75e-6 75e-6 typical] > 0}
} -result 1

test devices-2.7 "cmim just over the area limit" -body {
    devices::cmim_c 75.005e-6 75e-6 typical
} -returnCodes error -match glob -result "*area limit*"

test devices-2.8 "unknown corner" -body {
    devices::rppd_r 1e-6 1e-6 nokit
} -returnCodes error -result {devices: unknown corner "nokit" (known: typical, slow, fast, res_wcs_cap_bcs, res_bcs_cap_wcs)}

test devices-2.9 "garbled widths" -body {
    set messages {}
    foreach value {abc {} -1e-6 0 NaN} {
        catch {devices::cmim_c $value 5e-6 typical} message
        lappend messages [string match "*w must be a positive number*" $message]
    }
    set messages
} -result {1 1 1 1 1}

test devices-2.10 "errors are one line" -body {
    catch {devices::rppd_r 1e-6 {} typical} message
    llength [split $message \n]
} -result 1

# ---------------------------------------------------------------- plates

proc plates_met {target {corner typical}} {
    lassign [devices::plates $target $corner] count side miss
    set built [expr {$count*[devices::cmim_c $side $side $corner]}]
    set nm [expr {$side*1e9}]
    list $count [expr {abs($built - $target) <= 2e-15}] \
        [expr {abs($nm - 5*round($nm/5)) < 1e-6}] \
        [expr {abs($built - $target - $miss) < 1e-20}] \
        [expr {$side >= 2.04e-6 - 1e-15 && $side <= 30e-6 + 1e-15}]
}

test devices-3.1 "0.227 pF" -body {
    plates_met 0.227e-12
} -result {1 1 1 1 1}

test devices-3.2 "0.306 pF" -body {
    plates_met 0.306e-12
} -result {1 1 1 1 1}

test devices-3.3 "0.306 pF at the slow corner" -body {
    plates_met 0.306e-12 slow
} -result {1 1 1 1 1}

# one 30 um plate covers up to 2 fF above its own value
set c30 [devices::cmim_c 30e-6 30e-6 typical]

test devices-3.4 "just inside one 30 um plate" -body {
    lrange [devices::plates [expr {$c30 + 1.9e-15}]] 0 1
} -result {1 3e-5}

test devices-3.5 "just past one 30 um plate" -body {
    plates_met [expr {$c30 + 2.1e-15}]
} -result {2 1 1 1 1}

test devices-3.6 "nearer grid side below" -body {
    lrange [devices::plates [devices::cmim_c 12.251e-6 12.251e-6 typical]] 0 1
} -result {1 1.225e-5}

test devices-3.7 "nearer grid side above" -body {
    lrange [devices::plates [devices::cmim_c 12.254e-6 12.254e-6 typical]] 0 1
} -result {1 1.2255e-5}

# the smallest plate covers down to 2 fF below its own value
set cmin [devices::cmim_c 2.04e-6 2.04e-6 typical]

test devices-3.8 "just inside the smallest plate" -body {
    lrange [devices::plates [expr {$cmin - 1.99e-15}]] 0 1
} -result {1 2.04e-6}

test devices-3.9 "just past the smallest plate" -body {
    devices::plates [expr {$cmin - 2.01e-15}]
} -returnCodes error -match glob -result "*within 2 fF"

test devices-3.10 "more than 64 plates would be needed" -body {
    devices::plates 100e-12
} -returnCodes error -match glob -result "devices: no set of up to 64 plates*"

test devices-3.11 "garbled capacitances" -body {
    set results {}
    foreach value {-0.227e-12 abc {} 0} {
        lappend results [catch {devices::plates $value} message] \
            [string match "devices: capacitance must be a positive number*" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test devices-3.12 "plates at an unknown corner" -body {
    devices::plates 0.227e-12 nokit
} -returnCodes error -match glob -result {devices: unknown corner "nokit"*}

# ---------------------------------------------------------------- rppd_pick

proc pick_met {target {corner typical}} {
    lassign [devices::rppd_pick $target $corner] count w l mode miss
    set built [expr {[devices::rppd_r $w $l $corner]/$count}]
    set on_grid 1
    foreach value [list $w $l] {
        set nm [expr {$value*1e9}]
        if {abs($nm - 5*round($nm/5)) > 1e-6} {set on_grid 0}
    }
    list $count $mode [expr {abs($built/$target - 1.0) <= 0.005}] $on_grid \
        [expr {abs($built/$target - 1.0 - $miss) < 1e-12}]
}

test devices-4.1 "84.6 ohm" -body {
    pick_met 84.6
} -result {1 parallel 1 1 1}

test devices-4.2 "20 ohm" -body {
    pick_met 20.0
} -result {3 parallel 1 1 1}

test devices-4.3 "1 kohm at the fast corner" -body {
    pick_met 1000.0 fast
} -result {1 parallel 1 1 1}

# one 2 um segment holds up to 10 um width on the grid
set r_edge [devices::rppd_r 10.0025e-6 2e-6 typical]

test devices-4.4 "just above the one segment edge" -body {
    pick_met [expr {$r_edge*1.0001}]
} -result {1 parallel 1 1 1}

test devices-4.5 "just below the one segment edge" -body {
    pick_met [expr {$r_edge*0.9999}]
} -result {2 parallel 1 1 1}

test devices-4.6 "nearer grid length below" -body {
    lrange [devices::rppd_pick [devices::rppd_r 0.5e-6 20.001e-6 typical]] 0 2
} -result {1 5e-7 2e-5}

test devices-4.7 "nearer grid length above" -body {
    lrange [devices::rppd_pick [devices::rppd_r 0.5e-6 20.004e-6 typical]] 0 2
} -result {1 5e-7 2.0005e-5}

set r_long [devices::rppd_r 0.5e-6 1000e-6 typical]

test devices-4.8 "at the 1 mm length limit" -body {
    pick_met $r_long
} -result {1 parallel 1 1 1}

test devices-4.9 "just past the 1 mm length limit" -body {
    devices::rppd_pick [expr {$r_long*1.01}]
} -returnCodes error -match glob -result "devices: no set of up to 64 parallel*"

set r_wide [expr {$r_edge/64.0}]

test devices-4.10 "64 segments" -body {
    lindex [devices::rppd_pick [expr {$r_wide*1.0001}]] 0
} -result 64

test devices-4.11 "more than 64 segments would be needed" -body {
    devices::rppd_pick [expr {$r_wide*0.9999}]
} -returnCodes error -match glob -result "devices: no set of up to 64 parallel*"

test devices-4.12 "garbled resistances" -body {
    set results {}
    foreach value {-84.6 abc {} 0} {
        lappend results [catch {devices::rppd_pick $value} message] \
            [string match "devices: resistance must be a positive number*" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- parasitic terms at fn

# One 2 um rppd segment of each width, far end and bulk grounded, and one
# cap_cmim plate, each driven alone at 5.8 GHz. With the far end grounded
# the input admittance is 1/R plus j w times the near end's capacitance
# only, so a model that put both ends' capacitance on one node reads 2x.
set rf_f      5.8e9
set rf_widths {6.34e-6 3.0e-6}
set rf_plate  15.5e-6

proc simulate_rf {} {
    global work rf_f rf_widths rf_plate
    set deck [file join $work rf.cir]
    set channel [open $deck w]
    puts $channel "* devices test, rppd and cap_cmim at [expr {$rf_f/1e9}] GHz"
    puts $channel ".lib cornerRES.lib res_typ"
    puts $channel ".lib cornerCAP.lib cap_typ"
    puts $channel ".temp 27"
    set index 0
    foreach w $rf_widths {
        incr index
        puts $channel "VR$index r$index 0 dc 0 ac 1"
        puts $channel "XR$index r$index 0 0 rppd w=$w l=2e-6"
    }
    puts $channel "VC c 0 dc 0 ac 1"
    puts $channel "XC c 0 cap_cmim w=$rf_plate l=$rf_plate"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set numdgt=15"
    puts $channel "ac lin 1 $rf_f $rf_f"
    set names {}
    for {set i 1} {$i <= $index} {incr i} {
        puts $channel "let g$i = real(-i(VR$i))"
        puts $channel "let b$i = imag(-i(VR$i))"
        lappend names g$i b$i
    }
    puts $channel "let zr = real(-1/i(VC))"
    puts $channel "let zi = imag(-1/i(VC))"
    lappend names zr zi
    puts $channel "print [join $names]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set before [pwd]
    cd $work
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $before
    set log [open [file join $work rf.log] w]
    puts $log $output
    close $log
    if {$failed} {
        error "ngspice failed at fn: [lindex [split $output \n] 0]"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice at fn printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

if {[catch {simulate_rf} rf]} {
    set rf [list error $rf]
}

proc rf_value {name} {
    global rf
    if {[lindex $rf 0] eq "error"} {
        error [lindex $rf 1]
    }
    dict get $rf $name
}

set omega [expr {2*acos(-1)*$rf_f}]
set index 0
foreach w $rf_widths {
    incr index
    set label [format %g [expr {$w*1e6}]]
    test devices-5.$index.r "rppd w=${label}u at 5.8 GHz: 1/Re(Y) against rppd_r within 1 %" -body {
        set r [devices::rppd_r $w 2e-6 typical]
        set measured [expr {1.0/[rf_value g$index]}]
        puts [format "rppd w=%su: R %.3f ohm, kit %.3f ohm" $label $r $measured]
        expr {abs($r/$measured - 1.0) <= 0.01}
    } -result 1
    test devices-5.$index.c "rppd w=${label}u at 5.8 GHz: Im(Y)/w against one end's rppd_c within 1 %" -body {
        set c [devices::rppd_c $w 2e-6]
        set measured [expr {[rf_value b$index]/$omega}]
        puts [format "rppd w=%su: end capacitance %.4f fF, kit %.4f fF" $label [expr {$c*1e15}] [expr {$measured*1e15}]]
        expr {abs($c/$measured - 1.0) <= 0.01}
    } -result 1
}

test devices-5.3.r "cap_cmim at 5.8 GHz: Re(Z) against cmim_r within 5 %" -body {
    set measured [rf_value zr]
    puts [format "cap_cmim %gu: series R %.5f ohm, kit %.5f ohm" [expr {$rf_plate*1e6}] $devices::cmim_r $measured]
    expr {abs($devices::cmim_r/$measured - 1.0) <= 0.05}
} -result 1

test devices-5.3.c "cap_cmim at 5.8 GHz: -1/(w Im(Z)) against cmim_c within 0.1 %" -body {
    set c [devices::cmim_c $rf_plate $rf_plate typical]
    set measured [expr {-1.0/($omega*[rf_value zi])}]
    puts [format "cap_cmim %gu: C %.3f fF, kit %.3f fF" [expr {$rf_plate*1e6}] [expr {$c*1e15}] [expr {$measured*1e15}]]
    expr {abs($c/$measured - 1.0) <= 0.001}
} -result 1

test devices-5.4 "rppd_c fails on a garbled width" -body {
    devices::rppd_c abc 2e-6
} -returnCodes error -result {devices: w must be a positive number, got "abc"}

cleanupTests
