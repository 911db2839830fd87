# ============================================================================
# leaf.test    rppd segment and cap_cmim plate leaf cells
# ============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout leaf rppd_seg.tcl]
source [file join $root layout leaf cmim_unit.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set magicrc [file join $kit magic ihp-sg13g2.magicrc]
set work [file join $root build tests leaf]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- names and limits

test leaf-1.1 "rppd names" -body {
    list [rppd_seg::name 6.965 2] [rppd_seg::name 0.5 0.5] [rppd_seg::name 10 2.0]
} -result {rppd_seg_w6p965_l2 rppd_seg_w0p5_l0p5 rppd_seg_w10_l2}

test leaf-1.2 "cmim names" -body {
    list [cmim_unit::name 12.25] [cmim_unit::name 2.04] [cmim_unit::name 30]
} -result {cmim_unit_12p25 cmim_unit_2p04 cmim_unit_30}

test leaf-1.3 "rppd width at and just under 0.5 um" -body {
    list [rppd_seg::name 0.5 1] [catch {rppd_seg::name 0.495 1} message] $message
} -result {rppd_seg_w0p5_l1 1 {rppd_seg: W = 0.495 um is outside 0.5 to 1000.0 um}}

test leaf-1.4 "rppd length just under 0.5 um" -body {
    rppd_seg::name 1 0.495
} -returnCodes error -result {rppd_seg: L = 0.495 um is outside 0.5 to 1000.0 um}

test leaf-1.5 "rppd off the 5 nm grid" -body {
    rppd_seg::name 1.002 2
} -returnCodes error -result {rppd_seg: W = 1.002 um is off the 5 nm grid}

test leaf-1.6 "rppd garbled sizes" -body {
    set results {}
    foreach {w l} {abc 2 2 {} -1 2} {
        lappend results [catch {rppd_seg::name $w $l} message] [llength [split $message \n]]
    }
    set results
} -result {1 1 1 1 1 1}

test leaf-1.7 "plate side at and just past 2.04 um" -body {
    list [cmim_unit::name 2.04] [catch {cmim_unit::name 2.035} message] $message
} -result {cmim_unit_2p04 1 {cmim_unit: A = 2.035 um is outside 2.04 to 75.0 um}}

test leaf-1.8 "plate side at and just past 75 um" -body {
    list [cmim_unit::name 75] [catch {cmim_unit::name 75.005} message] $message
} -result {cmim_unit_75 1 {cmim_unit: A = 75.005 um is outside 2.04 to 75.0 um}}

test leaf-1.9 "plate garbled sides" -body {
    set results {}
    foreach a {abc {} 12.251} {
        lappend results [catch {cmim_unit::name $a} message] [llength [split $message \n]]
    }
    set results
} -result {1 1 1 1 1 1}

test leaf-1.10 "terminal boxes" -body {
    list [rppd_seg::terminals 2 5] [cmim_unit::terminals 12.25]
} -result {{bottom {0.02 -0.43 1.98 -0.13} top {0.02 5.13 1.98 5.43}} {top {0.2 0.2 12.05 12.05} bottom {-0.6 -0.6 12.85 12.85}}}

# ---------------------------------------------------------------- magic runs

# one batch run of tests/cases/leaf_tile.tcl; returns {status message}
proc magic_tile {name cells} {
    global env magicrc root work
    set env(LEAF_OUT) [file join $work $name]
    set env(LEAF_TILE) $name
    set env(LEAF_CELLS) $cells
    set script [file join $root tests cases leaf_tile.tcl]
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    set message ""
    regexp -line {^leaf_tile: .*$} $output message
    list $status $message
}

set cells {{rppd 6.965 2} {cmim 12.25} {rppd 0.5 0.5} {rppd 6.965 2.0} {cmim 2.04}}
set run [magic_tile leaf_tile $cells]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# value with SPICE suffix -> um
proc um {value} {
    if {![regexp {^([-+0-9.eE]+)(u|n|p|m)?$} $value -> number suffix]} {
        error "unparsed size \"$value\""
    }
    set scale [dict get {u 1.0 n 1e-3 p 1e-6 m 1e3 {} 1e6} $suffix]
    expr {$number*$scale}
}

# element lines of a SPICE file: {name nodes model params}
proc elements {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} continue
        set words [regexp -all -inline {\S+} $line]
        set params {}
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend plain $word
            }
        }
        lappend result [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $params]
    }
    return $result
}

test leaf-2.1 "magic run completes" -body {
    set run
} -result {0 {}}

test leaf-2.2 "caller window and box unchanged after every leaf" -body {
    set lines [regexp -all -inline -line {^after .*$} [read_text [file join $work leaf_tile state.txt]]]
    set bad {}
    foreach line $lines {
        if {![regexp {window leaf_tile box 1 2 3 4$} $line]} {lappend bad $line}
    }
    list [llength $lines] $bad
} -result {5 {}}

test leaf-2.3 "same size twice gives the same cell" -body {
    regexp -all -inline -line {^cell rppd .*$} [read_text [file join $work leaf_tile state.txt]]
} -result {{cell rppd {6.965 2} rppd_seg_w6p965_l2} {cell rppd {0.5 0.5} rppd_seg_w0p5_l0p5} {cell rppd {6.965 2.0} rppd_seg_w6p965_l2}}

# exactly one device of the expected model, sizes within the grid
proc one_device {cell model w l} {
    global work
    set devices [elements [file join $work leaf_tile $cell.spice]]
    if {[llength $devices] != 1} {
        return "[llength $devices] devices"
    }
    lassign [lindex $devices 0] name nodes found_model params
    set dw [expr {abs([um [dict get $params w]] - $w)}]
    set dl [expr {abs([um [dict get $params l]] - $l)}]
    list $found_model [llength $nodes] [expr {$dw < 0.005 && $dl < 0.005}]
}

test leaf-3.1 "rppd 6.965 x 2 extracts as one rppd" -body {
    one_device rppd_seg_w6p965_l2 rppd 6.965 2.0
} -result {rppd 3 1}

test leaf-3.2 "rppd 0.5 x 0.5 extracts as one rppd" -body {
    one_device rppd_seg_w0p5_l0p5 rppd 0.5 0.5
} -result {rppd 3 1}

test leaf-3.3 "plate 12.25 extracts as one cap_cmim" -body {
    one_device cmim_unit_12p25 cap_cmim 12.25 12.25
} -result {cap_cmim 2 1}

test leaf-3.4 "plate 2.04 extracts as one cap_cmim" -body {
    one_device cmim_unit_2p04 cap_cmim 2.04 2.04
} -result {cap_cmim 2 1}

test leaf-3.5 "rppd bulk is the substrate node" -body {
    set line [lindex [lsearch -all -inline -glob [elements [file join $work leaf_tile rppd_seg_w6p965_l2.spice]] X0*] 0]
    lindex $line 1 2
} -result sub

test leaf-3.6 "garbled size stops the magic run with one line" -body {
    magic_tile leaf_bad {{rppd abc 2}}
} -result {1 {leaf_tile: rppd_seg: W must be a number in um, got "abc"}}

test leaf-3.7 "missing cell list stops the magic run" -body {
    magic_tile leaf_none {}
} -result {1 {leaf_tile: LEAF_CELLS is not set}}

cleanupTests
