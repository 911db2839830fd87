# ============================================================================
# generality.test    sizing of other specifications on predicted parasitics
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]
set work [file join $root build tests generality]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

# Sizes one specification against the rows of the 5.8 GHz block and
# returns the exit code and everything printed.
proc build {name fn phase} {
    global root work
    set command [list tclsh [file join $root bin ferngd] build --fn $fn --phase $phase --name $name \
        --cell cps_5g8_n67 --parasitics predict --out $work --schematic [file join $work $name.spice] \
        --veriloga [file join $work $name.va]]
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "ferngd did not run: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open [file join $work $name.out] w]
    puts $channel $output
    close $channel
    dict create code $code output $output
}

# worst margin, row and corner of the report, printed once
proc worst {output} {
    set found [regexp -all -inline -line {^Worst margin (\S+) % \((\w+), (\w+)\)$} $output]
    if {![llength $found]} {
        error "no worst margin printed"
    }
    if {[llength $found] > 4} {
        error "the worst margin is printed [expr {[llength $found]/4}] times"
    }
    lassign $found - margin row corner
    if {![string is double -strict $margin]} {
        error "the worst margin '$margin' is not a number"
    }
    list $margin $row $corner
}

# A build ends 0 with a margin of zero or more and 1 with a margin below
# zero. Any other end, or no margin, is a crash.
proc judged {run} {
    lassign [worst [dict get $run output]] margin row corner
    set code [dict get $run code]
    if {!(($code == 0 && $margin >= 0) || ($code == 1 && $margin < 0))} {
        error "ferngd ended with $code after a worst margin of $margin %"
    }
    list $margin $row $corner
}

# ---------------------------------------------------------------- reading the report

test generality-1.1 {a printed worst margin is read} -body {
    worst "Worst margin -12.5 % (phase_flat, slow)\nCeiling of the model before the grid 3.0 %"
} -result {-12.5 phase_flat slow}

test generality-1.2 {output without a worst margin fails} -body {
    worst "ferngd: size: something broke"
} -returnCodes error -result {no worst margin printed}

test generality-1.3 {a garbled worst margin fails} -body {
    worst "Worst margin -1-2 % (phase_flat, slow)"
} -returnCodes error -result {the worst margin '-1-2' is not a number}

test generality-1.4 {a worst margin printed twice fails} -body {
    worst "Worst margin 1.0 % (s11_band, fast)\nWorst margin 2.0 % (s22_band, fast)"
} -returnCodes error -result {the worst margin is printed 2 times}

test generality-1.5 {the exit code must follow the sign of the margin, either way} -body {
    list [catch {judged {code 0 output "Worst margin -0.1 % (s21_fn, fast)"}} message] $message \
        [catch {judged {code 1 output "Worst margin 0.1 % (s21_fn, fast)"}} message] $message \
        [judged {code 0 output "Worst margin 0.0 % (s21_fn, fast)"}] \
        [judged {code 1 output "Worst margin -0.1 % (s21_fn, fast)"}]
} -result {1 {ferngd ended with 0 after a worst margin of -0.1 %} 1 {ferngd ended with 1 after a worst margin of 0.1 %} {0.0 s21_fn fast} {-0.1 s21_fn fast}}

# ---------------------------------------------------------------- diameter limits

# One 4-turn, 6 um candidate at 1 GHz and 12.262 nH, the pi-cell spiral of
# the 1 GHz build, keeps each search to a few seconds.
set saved [lmap name {fn turns widths dmin dmax dout_max} {set size::$name}]

proc candidates {widths dmin dmax dout_max} {
    set size::fn 1e9
    set size::turns 4
    set size::widths $widths
    set size::dmin $dmin
    set size::dmax $dmax
    set size::dout_max $dout_max
}

proc restore {} {
    global saved
    foreach name {fn turns widths dmin dmax dout_max} value $saved {
        set size::$name $value
    }
}

candidates 6e-6 60e-6 1e-3 1e-3
set free [size::best_spiral 12.262e-9 0.0 0]
restore
set d [dict get $free d]
set outer [size::outer $free]
puts [format "4 turns of 6 um for 12.262 nH at 1 GHz: d %.2f um, outer %.2f um" [expr {$d*1e6}] [expr {$outer*1e6}]]

test generality-1.6 {a spiral at the largest diameter is taken, one 10 nm past it is refused naming the limit} -setup {
    candidates 6e-6 60e-6 $d 1e-3
} -body {
    set taken [dict get [size::best_spiral 12.262e-9 0.0 0] d]
    set size::dmax [expr {$d - 10e-9}]
    catch {size::best_spiral 12.262e-9 0.0 0} message
    set limit [format "within the largest diameter, d %g um" [expr {$size::dmax*1e6}]]
    list [expr {$taken == $d}] [expr {[string first $limit $message] >= 0}]
} -cleanup {
    restore
} -result {1 1}

test generality-1.7 {a spiral 10 nm past the largest outer diameter is refused naming the limit} -setup {
    candidates 6e-6 60e-6 1e-3 [expr {$outer - 10e-9}]
} -body {
    size::best_spiral 12.262e-9 0.0 0
} -cleanup {
    restore
} -returnCodes error -match glob -result {size: no spiral of 4 turns and 6 um width reaches 12.262 nH within the largest diameter, d 1000 um and outer 371.* um (the nearest needs d 311.* um, outer 371.* um)}

test generality-1.8 {a spiral 10 nm below the smallest diameter is refused naming the limit} -setup {
    candidates 6e-6 [expr {$d + 10e-9}] 1e-3 1e-3
} -body {
    size::best_spiral 12.262e-9 0.0 0
} -cleanup {
    restore
} -returnCodes error -match glob -result {size: every spiral of 4 turns and 6 um width passes 12.262 nH at the smallest diameter, d 311.* um}

test generality-1.9 {the nearest of two spirals past the limit is the smaller, in either order} -body {
    set result {}
    foreach widths {{6e-6 8e-6} {8e-6 6e-6}} {
        candidates $widths 60e-6 100e-6 1e-3
        catch {size::best_spiral 12.262e-9 0.0 0} message
        regexp {the nearest needs d ([0-9.]+) um} $message -> nearest
        lappend result [expr {abs($nearest - $d*1e6) < 0.05}]
    }
    set result
} -cleanup {
    restore
} -result {1 1}

test generality-1.10 {spirals past both ends name both diameter limits} -setup {
    candidates 6e-6 [expr {$d + 10e-9}] 400e-6 1e-3
    set size::turns {3 4}
} -body {
    size::best_spiral 12.262e-9 0.0 0
} -cleanup {
    restore
} -returnCodes error -match glob -result {size: no spiral of 3/4 turns and 6 um width reaches 12.262 nH between the diameters of 311.* and 400 um, outer 1000 um}

# ---------------------------------------------------------------- other specifications

foreach {number name fn phase} {
    2.1 cps_5g8_n80 5.8e9 -80
    2.2 cps_2g4_n67 2.4e9 -67
} {
    test generality-$number "$name ([expr {$fn/1e9}] GHz, $phase deg) is sized and prints its worst margin" -body {
        set run [build $name $fn $phase]
        puts "$name ended with [dict get $run code]: [lindex [split [string trim [dict get $run output]] \n] end]"
        lassign [judged $run] margin row corner
        puts "$name worst margin $margin % ($row, $corner)"
        expr {[dict get $run code] == 0 ? [file isfile [file join $work $name.json]] : 1}
    } -result 1
}

# ---------------------------------------------------------------- a specification out of reach

# At 1 GHz the spirals would pass their largest diameter.
if {[catch {build cps_1g_n67 1e9 -67} reach]} {
    set reach [dict create code -1 output $reach]
}

test generality-3.error {1 GHz, -67 deg stops with one line naming the diameter limit} -body {
    set lines [split [string trim [dict get $reach output]] \n]
    puts "cps_1g_n67 ended with [dict get $reach code]: [join $lines { / }]"
    list [dict get $reach code] [llength $lines] [regexp {^ferngd: size: .* within the largest diameter, d 250 um} [lindex $lines 0]]
} -result {1 1 1}

test generality-3.served {1 GHz, -67 deg is sized} -body {
    lassign [judged $reach] margin row corner
    puts "cps_1g_n67 worst margin $margin % ($row, $corner)"
    dict get $reach code
} -result 0

cleanupTests
