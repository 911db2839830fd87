# ============================================================================
# size.test    sizing, build report, schematic writer and floorplan tests
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib size.tcl]
source [file join $root lib netlist.tcl]
set work [file join $root build tests size]
file mkdir $work

set limits_file [file join $root signoff rx_5g8.limits.toml]
set cases [file join $root tests cases]
set block cps_5g8_n67

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Files of the build that `make all` writes before the tests. A missing
# file fails every test that reads it, because a sizing here would take
# minutes.
proc built {extension} {
    global root block
    set path [file join $root build size $block.$extension]
    if {![file isfile $path]} {
        error "build/size/$block.$extension is missing, run make all first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc built_json {} {
    json::json2dict [built json]
}

# one line of the report, found by its opening words
proc report_line {text pattern} {
    set lines [regexp -all -inline -line "^$pattern.*\$" $text]
    if {[llength $lines] != 1} {
        error "the report holds [llength $lines] lines opening with '$pattern'"
    }
    lindex $lines 0
}

# margin table of the report: dict corner -> row -> percent
proc margin_table {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "Margins, share of each row's scale"]
    if {$start < 0} {
        error "the report has no margin table"
    }
    set header [lindex $lines $start+1]
    set names [lrange [string trim $header] 1 end]
    if {![string match "  corner *" $header] || ![llength $names]} {
        error "the margin table has no header of rows"
    }
    if {![string match "  scale *" [lindex $lines $start+2]]} {
        error "the margin table has no line of scales"
    }
    set table {}
    foreach line [lrange $lines $start+3 end] {
        if {[string trim $line] eq ""} break
        set fields [string trim $line]
        set corner [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {[llength $values] != [llength $names]} {
            error "margin table line not understood: $line"
        }
        foreach name $names value $values {
            if {![regexp {^(-?[0-9]+\.[0-9])%$} $value -> percent]} {
                error "margin table value '$value' at $corner not understood"
            }
            dict set table $corner $name $percent
        }
    }
    if {![dict size $table]} {
        error "the margin table has no corner lines"
    }
    return $table
}

# ---------------------------------------------------------------- specification

test spec-1.1 {the phase window is centred on phi0 with its width kept} -body {
    set result {}
    foreach phase {-80 -67} {
        set spec [size::spec 5.8e9 $phase 50 $limits_file $block]
        set row [lindex [dict get $spec rows] 0]
        lappend result [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row scale]
    }
    set result
} -result {phase_fn -83.0 -77.0 3.0 phase_fn -70.0 -64.0 3.0}

test spec-1.2 {the other rows, the corners, the match and the band are the file's} -body {
    set spec [size::spec 5.8e9 -80 50 $limits_file $block]
    list [lmap row [lrange [dict get $spec rows] 1 end] {
            list [dict get $row name] [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
                [expr {[dict exists $row max] ? [dict get $row max] : ""}]
        }] \
        [dict get $spec corners] [dict get $spec match] \
        [near [dict get $spec f1] 4.93e9 1.0] [near [dict get $spec f2] 6.67e9 1.0]
} -result {{{phase_flat {} 4} {s21_fn -8 {}} {s21_ripple {} 1.5} {s11_band {} -10} {s22_band {} -10}} {typical slow fast res_wcs_cap_bcs res_bcs_cap_wcs} -10 1 1}

test spec-2.1 {a limits file without a binding row fails} -body {
    size::spec 5.8e9 -67 50 [file join $cases limits_no_binding.toml] $block
} -returnCodes error -match glob -result {limits: no binding sp rows for cps_5g8_n67 in *limits_no_binding.toml}

test spec-2.2 {a limits file without the S11 row fails} -body {
    size::spec 5.8e9 -67 50 [file join $cases limits_no_s11.toml] $block
} -returnCodes error -match glob -result {size: *limits_no_s11.toml holds no S11 row for cps_5g8_n67, which sets the match of the start}

test spec-2.3 {f_n at zero or below fails, just above zero does not} -body {
    set result {}
    foreach fn {0 0.0 -5.8e9 1.0} {
        lappend result [catch {size::spec $fn -67 50 $limits_file $block} message] $message
    }
    lreplace $result end end
} -result {1 {size: fn and r0 must be above zero} 1 {size: fn and r0 must be above zero} 1 {size: fn and r0 must be above zero} 0}

test spec-2.4 {a garbled f_n, phase or R0 fails} -body {
    set result {}
    foreach {fn phase r0} {5.8GHz -67 50 5.8e9 {} 50 5.8e9 -67 0} {
        catch {size::spec $fn $phase $r0 $limits_file $block} message
        lappend result $message
    }
    set result
} -result {{size: fn '5.8GHz' is not a number} {size: phase '' is not a number} {size: fn and r0 must be above zero}}

test spec-2.5 {a cell without rows fails} -body {
    size::spec 5.8e9 -67 50 $limits_file nokit_block
} -returnCodes error -match glob -result {limits: no binding sp rows for nokit_block in *}

# ---------------------------------------------------------------- scale

test scale-1.1 {a two-sided row gives half its window} -body {
    list [size::scale {name phase_fn min -70 max -64}] [size::scale {name narrow min 1.0 max 1.5}]
} -result {3.0 0.25}

test scale-1.2 {a one-sided row gives the size of its limit} -body {
    list [size::scale {name phase_flat max 4}] [size::scale {name s21_fn min -8}] \
        [size::scale {name s11_band max -10}] [size::scale {name s21_ripple max 1.5}]
} -result {4 8 10 1.5}

test scale-2.1 {a row without a bound fails} -body {
    size::scale {name loose figure sp.phase_fn_deg}
} -returnCodes error -result {size: row loose has no bound}

test scale-2.2 {a limit of zero or a window turned over fails} -body {
    set result {}
    foreach row {{name zero max 0} {name over min -64 max -70} {name shut min -67 max -67}} {
        catch {size::scale $row} message
        lappend result $message
    }
    set result
} -result {{size: row zero gives no scale for its margin} {size: row over gives no scale for its margin} {size: row shut gives no scale for its margin}}

# ---------------------------------------------------------------- margins

set spec67 [size::spec 5.8e9 -67 50 $limits_file $block]
set inside_figures {phase_fn_deg -67.0 phase_dev_deg 2.0 s21_fn_db -6.0 s21_ripple_db 0.7 s11_max_db -12.0 s22_max_db -13.0}

# row, figure, value just past the limit, value just inside it
set edges {
    phase_fn   phase_fn_deg  -70.001 -69.999
    phase_fn   phase_fn_deg  -63.999 -64.001
    phase_flat phase_dev_deg   4.001   3.999
    s21_fn     s21_fn_db      -8.001  -7.999
    s21_ripple s21_ripple_db   1.501   1.499
    s11_band   s11_max_db     -9.999 -10.001
    s22_band   s22_max_db     -9.999 -10.001
}

test margins-1.1 {just past each limit is negative and just inside positive, by 1e-3 over the scale} -body {
    set result {}
    foreach {row key past inside} $edges {
        set figures [dict create past [dict replace $inside_figures $key $past] \
            inside [dict replace $inside_figures $key $inside]]
        set margins [size::margins $spec67 $figures]
        set scale [dict get {phase_fn 3.0 phase_flat 4.0 s21_fn 8.0 s21_ripple 1.5 s11_band 10.0 s22_band 10.0} $row]
        lappend result [near [dict get $margins past $row] [expr {-1e-3/$scale}] 1e-9] \
            [near [dict get $margins inside $row] [expr {1e-3/$scale}] 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test margins-1.2 {the centred window moves the phase margins with phi0} -body {
    set spec80 [size::spec 5.8e9 -80 50 $limits_file $block]
    set figures [dict create typical [dict replace $inside_figures phase_fn_deg -80.0] \
        slow [dict replace $inside_figures phase_fn_deg -67.0]]
    set margins [size::margins $spec80 $figures]
    list [near [dict get $margins typical phase_fn] 1.0 1e-9] [near [dict get $margins slow phase_fn] [expr {-10.0/3.0}] 1e-9]
} -result {1 1}

test margins-2.1 {a corner without the row's figure fails} -body {
    size::margins $spec67 [dict create typical $inside_figures slow [dict remove $inside_figures phase_dev_deg]]
} -returnCodes error -result {size: corner slow has no figure phase_dev_deg for row phase_flat}

# ---------------------------------------------------------------- worst points

# points from f1 to f2, symmetric about fn, so reversing the values over
# frequency mirrors every pick about fn
set point_spec [dict create fn 5.8e9 f1 4.93e9 f2 6.67e9]
set point_fs {4.93e9 5.2e9 5.4e9 5.8e9 6.2e9 6.4e9 6.67e9}

# rows from phase (deg), S21, S11 and S22 (dB) at each point
proc sweep_rows {phases s21 s11 s22} {
    global point_fs
    set rows {}
    foreach f $point_fs p $phases a $s21 b $s11 c $s22 {
        set r [expr {pow(10, $a/20.0)}]
        set t [expr {$p*acos(-1)/180.0}]
        lappend rows [list $f [list [expr {pow(10, $b/20.0)}] 0.0] \
            [list [expr {$r*cos($t)}] [expr {$r*sin($t)}]] [list [expr {pow(10, $c/20.0)}] 0.0]]
    }
    return $rows
}

# picks of both orders as typical (given) and slow (reversed), in GHz
proc picks {phases s21 s11 s22} {
    global point_spec
    set sweeps [dict create typical [sweep_rows $phases $s21 $s11 $s22] \
        slow [sweep_rows [lreverse $phases] [lreverse $s21] [lreverse $s11] [lreverse $s22]]]
    dict map {corner fs} [size::worst_points $point_spec $sweeps] {
        lmap f $fs {format %.2f [expr {$f/1e9}]}
    }
}

# Columns not under test put their own picks on f1 or f2, which are in
# every result: a column of equal values would pick by rounding noise.
set edge_phase {-66.9 -67 -67 -67 -67 -67 -67}
set edge_db    {-6.9 -7 -7 -7 -7 -7 -7.1}
set flat_match {-20 -20 -20 -20 -20 -20 -20}

test worst_points-1.1 {largest phase departure, below the phase at fn} -body {
    picks {-67.5 -68 -74 -67 -62 -66 -66.5} $edge_db $flat_match $flat_match
} -result {typical {4.93 5.40 5.80 6.67} slow {4.93 5.80 6.20 6.67}}

test worst_points-1.2 {largest phase departure, above the phase at fn} -body {
    picks {-67.5 -68 -60 -67 -72 -66 -66.5} $edge_db $flat_match $flat_match
} -result {typical {4.93 5.40 5.80 6.67} slow {4.93 5.80 6.20 6.67}}

test worst_points-1.3 {largest and least S21} -body {
    picks $edge_phase {-7.2 -7.0 -6.0 -7.1 -6.5 -9.0 -7.6} $flat_match $flat_match
} -result {typical {4.93 5.40 5.80 6.40 6.67} slow {4.93 5.20 5.80 6.20 6.67}}

test worst_points-1.4 {largest S11 and largest S22, each its own} -body {
    picks $edge_phase $edge_db {-25 -20 -11 -22 -14 -24 -23} {-26 -21 -24 -23 -19 -12 -16}
} -result {typical {4.93 5.40 5.80 6.40 6.67} slow {4.93 5.20 5.80 6.20 6.67}}

test worst_points-2.1 {a sweep that misses fn fails} -body {
    size::worst_points [dict replace $point_spec fn 7.0e9] \
        [dict create typical [sweep_rows $edge_phase $edge_db $flat_match $flat_match]]
} -returnCodes error -match glob -result {worst points: fn 7.0e9 outside the sweep*}

# ---------------------------------------------------------------- inverses

test inverse-1.1 {plate_side inverts cmim_c at typical} -body {
    set result {}
    foreach c {20e-15 154.48e-15 362.85e-15 1.2e-12} {
        set side [size::plate_side $c]
        lappend result [near [expr {[devices::cmim_c $side $side typical]/$c}] 1.0 1e-9]
    }
    foreach side {3e-6 10.095e-6 30e-6} {
        lappend result [near [expr {[size::plate_side [devices::cmim_c $side $side typical]]/$side}] 1.0 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1}

test inverse-1.2 {rppd_width inverts rppd_r of a 2 um segment at typical} -body {
    set result {}
    foreach r {40.0 82.51 92.9 300.0} {
        set w [size::rppd_width $r]
        lappend result [near [expr {[devices::rppd_r $w 2e-6 typical]/$r}] 1.0 1e-9]
    }
    foreach w {0.5e-6 6.34e-6 10e-6} {
        lappend result [near [expr {[size::rppd_width [devices::rppd_r $w 2e-6 typical]]/$w}] 1.0 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1}

test inverse-2.1 {garbled values fail} -body {
    set result {}
    foreach script {{size::plate_side -1e-15} {size::plate_side abc} {size::rppd_width 0} {size::rppd_width {}}} {
        catch $script message
        lappend result $message
    }
    set result
} -result {{devices: capacitance must be a positive number, got "-1e-15"} {devices: capacitance must be a positive number, got "abc"} {devices: resistance must be a positive number, got "0"} {devices: resistance must be a positive number, got ""}}

# ---------------------------------------------------------------- outside

set inside_geometry [dict create \
    pi  {w 10e-6 s 2.1e-6 d 110.63e-6 n 3} \
    ngd {w 8e-6 s 2.1e-6 d 107.08e-6 n 3} \
    cp 10.095e-6 cn 15.5e-6 rw 7.14e-6]

# key path, value, expected distance outside in um
set bounds {
    {pi d}   66.99e-6  0.01
    {pi d}   67.01e-6  0.0
    {ngd d}  59.99e-6  0.01
    {pi d}   131.59e-6 0.0
    {pi d}   131.61e-6 0.01
    {ngd d}  143.59e-6 0.0
    {ngd d}  143.61e-6 0.01
    cp       2.03e-6   0.01
    cp       2.05e-6   0.0
    cp       30.01e-6  0.01
    cp       29.99e-6  0.0
    cn       2.03e-6   0.01
    cn       30.01e-6  0.01
    rw       0.49e-6   0.01
    rw       0.51e-6   0.0
    rw       10.01e-6  0.01
    rw       9.99e-6   0.0
}

test outside-1.1 {zero inside} -body {
    size::outside $inside_geometry
} -result 0.0

test outside-1.2 {zero just inside each bound, the distance just past it} -body {
    set result {}
    foreach {key value expected} $bounds {
        set geometry $inside_geometry
        dict set geometry {*}$key $value
        set out [size::outside $geometry]
        lappend result [expr {$expected > 0 ? $out > 0 && [near $out $expected 1e-6] : $out == 0.0}]
    }
    set result
} -result [lrepeat 17 1]

# A tight inner turn of 10 um metal leaves joints the seven-filament solve
# cannot take, so the floor of 3 turns of 10 um lies above dmin.
test outside-1.4 {the diameter floor is the first 1 um step whose path the final filament solve takes} -body {
    set floor [size::dfloor 10e-6 2.1e-6 3]
    list [format %.1f [expr {$floor*1e6}]] \
        [catch {inductance::filaments [spiral::path 10e-6 2.1e-6 [expr {$floor - 1e-6}] 3] $size::filaments}] \
        [catch {inductance::filaments [spiral::path 10e-6 2.1e-6 $floor 3] $size::filaments}] \
        [format %.1f [expr {[size::dfloor 8e-6 2.1e-6 3]*1e6}]]
} -result {67.0 1 0 60.0}

# Past dmax the outer diameter is past its own bound too, so both count.
test outside-1.3 {a diameter past 250 um adds its outer diameter's excess} -body {
    set geometry [dict replace $inside_geometry ngd {w 6e-6 s 2.1e-6 d 250.01e-6 n 2}]
    near [size::outside $geometry] [expr {0.01 + (250.01 + 24.0 + 4.2 - 200.0)}] 1e-6
} -result 1

# ---------------------------------------------------------------- build report

test report-1.1 {the report prints the worst margin, the ceiling and the robust margin at three L factors} -body {
    set text [built txt]
    list [regexp {^Worst margin -?[0-9]+\.[0-9] % \(\w+, \w+\)$} [report_line $text "Worst margin "]] \
        [regexp {^Ceiling of the model before the grid -?[0-9]+\.[0-9] %$} [report_line $text "Ceiling "]] \
        [regexp {^Robust worst margin -?[0-9.]+ %, L x 0\.97: -?[0-9.]+ % \(\w+, \w+\); L x 1\.00: -?[0-9.]+ % \(\w+, \w+\); L x 1\.03: -?[0-9.]+ % \(\w+, \w+\)$} \
            [report_line $text "Robust worst margin "]]
} -result {1 1 1}

test report-1.2 {the printed worst margin is the least of the margin table, at its row and corner} -body {
    set text [built txt]
    set table [margin_table $text]
    regexp {^Worst margin (-?[0-9.]+) % \((\w+), (\w+)\)$} [report_line $text "Worst margin "] -> margin row corner
    set least ""
    dict for {c values} $table {
        dict for {r value} $values {
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    list [dict size $table] [expr {$margin == $least}] [expr {[dict get $table $corner $row] == $least}]
} -result {5 1 1}

test report-1.3 {the robust margin is the least of its three, and L x 1.00 is the worst margin} -body {
    set text [built txt]
    set line [report_line $text "Robust worst margin "]
    regexp {^Robust worst margin (-?[0-9.]+) %} $line -> robust
    set parts [regexp -all -inline {L x ([0-9.]+): (-?[0-9.]+) % \((\w+), (\w+)\)} $line]
    set values {}
    foreach {- factor value row corner} $parts {
        dict set values $factor [list $value $row $corner]
    }
    regexp {^Worst margin (-?[0-9.]+) % \((\w+), (\w+)\)$} [report_line $text "Worst margin "] -> margin row corner
    list [dict keys $values] [expr {$robust == min([lindex [dict get $values 0.97] 0], [lindex [dict get $values 1.00] 0], \
            [lindex [dict get $values 1.03] 0])}] \
        [expr {[dict get $values 1.00] eq [list $margin $row $corner]}]
} -result {{0.97 1.00 1.03} 1 1}

test report-1.4 {the summary's worst margin is the least of its margins, and the report prints it} -body {
    set summary [built_json]
    lassign [dict get $summary worst] margin row corner
    set least ""
    dict for {c values} [dict get $summary margins] {
        dict for {r value} $values {
            if {$least eq "" || $value < $least} {
                lassign [list $value $r $c] least at_row at_corner
            }
        }
    }
    regexp {^Worst margin (-?[0-9.]+) %} [report_line [built txt] "Worst margin "] -> printed
    list [expr {$margin == $least}] [expr {[list $row $corner] eq [list $at_row $at_corner]}] \
        [near $printed [expr {100*$margin}] 0.05]
} -result {1 1 1}

# R of one segment by hand: 260 ohm/sq over w + 12 nm, and 35 ohm um / w
# at each head
test report-2.1 {the rppd heads hold at most 15 % of R, as a hand calculation gives} -body {
    set line [report_line [built txt] "R     "]
    if {![regexp {w ([0-9.]+) um, l ([0-9.]+) um, ([0-9.]+) ohm typical, heads ([0-9.]+) % of it$} $line -> w l r heads]} {
        error "rppd line not understood: $line"
    }
    set hand_heads [expr {70.0/$w}]
    set hand_r [expr {260.0*$l/($w + 0.012) + $hand_heads}]
    list [expr {$heads <= 15.0}] [near $r $hand_r 0.006] [near $heads [expr {100*$hand_heads/$hand_r}] 0.051]
} -result {1 1 1}

# C of one plate by hand: 1.5 fF/um^2 and 40 aF/um of perimeter
test report-2.2 {each plate's grid rounding is at most 2 fF, on a 5 nm side, as a hand calculation gives} -body {
    set result {}
    foreach label {C_p C} key {cp_plates cn_plates} {
        set line [report_line [built txt] [format %-5s $label]]
        if {![regexp {^\S+ +1 plate of ([0-9.]+) um, ([0-9.]+) fF typical, grid rounding (-?[0-9.]+) fF$} $line -> side c rounding]} {
            error "plate line not understood: $line"
        }
        set json [dict get [built_json] $key]
        set nm [expr {[dict get $json side]*1e9}]
        lappend result [expr {abs($rounding) <= 2.0 && abs([dict get $json error]) <= 2e-15}] \
            [near $nm [expr {5*round($nm/5)}] 1e-6] \
            [near $c [expr {1.5*$side*$side + 0.16*$side}] 0.006]
    }
    set result
} -result {1 1 1 1 1 1}

test report-2.3 {the rppd segments are 2 um long} -body {
    set summary [built_json]
    set lengths [regexp -all -inline {rppd w=\S+ l=(\S+)} [built spice]]
    list [expr {[dict get $summary rppd l] == 2e-6}] [dict get $summary rppd count] [regexp {, l 2\.00 um,} [report_line [built txt] "R     "]] \
        [lsort -unique [lmap {- l} $lengths {set l}]] [expr {[llength $lengths]/2}]
} -result {1 1 1 2u 2}

# ---------------------------------------------------------------- schematic

test netlist-1.1 {ports and kit devices only, one instance a plate and a segment} -body {
    set summary [built_json]
    set text [built spice]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^x\S+ .* (inductor2|cap_cmim|rppd) } $line -> kind]} {
            lappend devices $kind
        }
    }
    set expected [expr {3 + 2*[dict get $summary cp_plates count] + 2*[dict get $summary cn_plates count] \
        + 2*[dict get $summary rppd count]}]
    list [regexp -line {^\.subckt cps_5g8_n67 RF_IN RF_OUT GND$} $text] \
        [llength [lsearch -all $devices inductor2]] [expr {[llength $devices] == $expected}]
} -result {1 3 1}

test netlist-1.2 {no m= on any line} -body {
    regexp -nocase {\sm\s*=} [built spice]
} -result 0

test netlist-1.3 {names the command that generated it} -body {
    regexp -line {^\* Generated by `bin/ferngd build --fn 5.8e9 --phase -67 --name cps_5g8_n67`} [built spice]
} -result 1

test netlist-1.4 {NGD capacitor's top plate on the RF node} -body {
    set text [built spice]
    list [regexp -line {^xcn1_1 RF_IN ngd1_c cap_cmim } $text] [regexp -line {^xcn2_1 RF_OUT ngd2_c cap_cmim } $text]
} -result {1 1}

test netlist-1.5 {series resistor segments chain through their own nodes} -body {
    netlist::res_lines xr a b GND {3 1e-6 2e-6 series}
} -result {{xr_1 a xr_2 GND rppd w=1u l=2u} {xr_2 xr_2 xr_3 GND rppd w=1u l=2u} {xr_3 xr_3 b GND rppd w=1u l=2u}}

test netlist-1.6 {the schematic states the summary's geometry} -body {
    set summary [built_json]
    set text [built spice]
    set result {}
    foreach {name key} {xlp pi xln1 ngd xln2 ngd} {
        regexp -line "^$name \\S+ \\S+ \\S+ inductor2 w=(\\S+)u s=(\\S+)u d=(\\S+)u nr_r=(\\d+) " $text -> w s d n
        lappend result [expr {[near $w [expr {[dict get $summary $key w]*1e6}] 1e-4] \
            && [near $s [expr {[dict get $summary $key s]*1e6}] 1e-4] \
            && [near $d [expr {[dict get $summary $key d]*1e6}] 1e-4] && $n == [dict get $summary $key n]}]
    }
    foreach {name key} {xcp1_1 cp_plates xcn2_1 cn_plates} {
        regexp -line "^$name \\S+ \\S+ cap_cmim w=(\\S+)u l=(\\S+)u$" $text -> w l
        lappend result [expr {$w == $l && [near $w [expr {[dict get $summary $key side]*1e6}] 1e-4]}]
    }
    regexp -line {^xrn1_1 ngd1_c ngd1_r GND rppd w=(\S+)u } $text -> w
    lappend result [near $w [expr {[dict get $summary rppd w]*1e6}] 1e-4]
} -result {1 1 1 1 1 1}

# two plates and two segments a device repeat the instance
test netlist-2.1 {several plates and segments are instances of their own} -body {
    set sized [size::sized_of $inside_geometry]
    dict set sized cp_plates {2 7e-6 0.0}
    dict set sized rppd {2 5e-6 2e-6 parallel 0.0}
    set text [netlist::block cps_5g8_n67 $sized "bin/ferngd build --fn 5.8e9 --phase -67 --name cps_5g8_n67"]
    list [regexp -all -line {^xcp[12]_[12] \S+ GND cap_cmim w=7u l=7u$} $text] \
        [regexp -all -line {^xrn[12]_[12] ngd[12]_c ngd[12]_r GND rppd w=5u l=2u$} $text] \
        [regexp -nocase {\sm\s*=} $text]
} -result {4 4 0}

# ---------------------------------------------------------------- command line

test ferngd-1.1 {a missing f_n fails} -body {
    catch {exec tclsh [file join $root bin ferngd] build --phase -67 2>@1} message
    lindex [split $message \n] 0
} -result {ferngd: --fn is missing}

test ferngd-1.2 {an unknown option fails} -body {
    catch {exec tclsh [file join $root bin ferngd] build --fn 5.8e9 --phase -67 --bogus 1 2>@1} message
    lindex [split $message \n] 0
} -result {ferngd: unknown option --bogus}

test ferngd-1.3 {a repeated option fails before any file is written} -body {
    set out [file join $work twice]
    file delete -force $out
    set status [catch {exec tclsh [file join $root bin ferngd] build --fn 5.8e9 --phase -67 \
        --out $out --out $out 2>@1} message]
    list $status [string match {ferngd: option --out is given twice*} $message] [file exists $out]
} -result {1 1 0}

test ferngd-1.4 {f_n of zero fails before any file is written} -body {
    set out [file join $work zero]
    file delete -force $out
    set status [catch {exec tclsh [file join $root bin ferngd] build --fn 0 --phase -67 --name cps_zero \
        --out $out --schematic [file join $out cps_zero.spice] 2>@1} message]
    list $status [lindex [split $message \n] 0] [file exists $out]
} -result {1 {ferngd: size: fn and r0 must be above zero} 0}

# ---------------------------------------------------------------- worst margin

set phase_row {name phase_fn figure sp.phase_fn_deg min -70 max -64}
set ripple_row {name s21_ripple figure sp.s21_ripple_db max 1.5}

test worst-1.1 {the least margin wins, worse corner last or first} -body {
    set a [size::worst_margins [list $phase_row] {typical {phase_fn_deg -67} slow {phase_fn_deg -69.5}}]
    set b [size::worst_margins [list $phase_row] {slow {phase_fn_deg -69.5} typical {phase_fn_deg -67}}]
    list [dict get $a phase_fn] [dict get $b phase_fn]
} -result {{0.5 slow} {0.5 slow}}

test worst-1.2 {each row takes its own worst corner} -body {
    set figures {
        typical {phase_fn_deg -69.0 s21_ripple_db 0.2}
        fast    {phase_fn_deg -66.0 s21_ripple_db 1.4}
    }
    set worst [size::worst_margins [list $phase_row $ripple_row] $figures]
    list [lindex [dict get $worst phase_fn] 1] [lindex [dict get $worst s21_ripple] 1]
} -result {typical fast}

test worst-1.3 {a value just past the limit gives the negative margin, in both orders} -body {
    set a [size::worst_margins [list $phase_row] {inside {phase_fn_deg -69.999} past {phase_fn_deg -70.001}}]
    set b [size::worst_margins [list $phase_row] {past {phase_fn_deg -70.001} inside {phase_fn_deg -69.999}}]
    list [lindex [dict get $a phase_fn] 1] [lindex [dict get $b phase_fn] 1] \
        [expr {abs([lindex [dict get $a phase_fn] 0] + 0.001) < 1e-9}]
} -result {past past 1}

test worst-1.4 {a tie keeps the first corner} -body {
    dict get [size::worst_margins [list $phase_row] {a {phase_fn_deg -68} b {phase_fn_deg -66}}] phase_fn
} -result {2 a}

test worst-2.1 {a corner without the row's figure fails} -body {
    size::worst_margins [list $phase_row] {typical {phase_fn_deg -67} slow {s21_fn_db -6}}
} -returnCodes error -result {size: corner slow has no figure phase_fn_deg for row phase_fn}

test worst-2.2 {no corners fail} -body {
    size::worst_margins [list $phase_row] {}
} -returnCodes error -result {size: no corner figures to take a worst margin over}

test worst-2.3 {a row without a bound fails} -body {
    size::worst_margins {{name loose figure sp.phase_fn_deg}} {typical {phase_fn_deg -67}}
} -returnCodes error -result {limits: row loose has no bound}

# ---------------------------------------------------------------- floorplan

# the built spirals' cell facts, placed with the built plates and rppd
proc built_plan {} {
    global root block
    set facts {}
    foreach key {lp ln} {
        set path [file join $root build gds ${block}_$key.json]
        if {![file isfile $path]} {
            error "build/gds/${block}_$key.json is missing, run make all first"
        }
        set channel [open $path]
        dict set facts $key [json::json2dict [read $channel]]
        close $channel
    }
    set summary [built_json]
    set cp [expr {[dict get $summary cp_plates side]*1e6}]
    set cn [expr {[dict get $summary cn_plates side]*1e6}]
    set rppd [list [dict get $summary rppd count] [expr {[dict get $summary rppd w]*1e6}] \
        [expr {[dict get $summary rppd l]*1e6}] [dict get $summary rppd mode]]
    list $facts [floorplan::place [dict get $facts lp] [dict get $facts ln] $cp $cn $rppd]
}

test floorplan-1.1 {every TopMetal2 feed leg within the feed limit} -body {
    lassign [built_plan] facts plan
    set worst 0.0
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net box
        if {$layer ne "m7"} continue
        lassign $box x0 y0 x1 y1
        set worst [expr {max($worst, max($x1 - $x0, $y1 - $y0))}]
    }
    expr {$worst <= $floorplan::feed_limit}
} -result 1

test floorplan-1.2 {both NGD branches take the same run} -body {
    lassign [built_plan] facts plan
    set runs [dict get $plan runs]
    expr {abs([dict get $runs xln1] - [dict get $runs xln2]) < 1e-6}
} -result 1

test floorplan-1.3 {spiral rings keep their clearance along the diagonal} -body {
    lassign [built_plan] facts plan
    set r1 [dict get $facts lp ring_outer_apothem]
    set r2 [dict get $facts ln ring_outer_apothem]
    set ok {}
    foreach instance [lrange [dict get $plan instances] 1 end] {
        lassign [lindex $instance 3] x y
        lappend ok [expr {(abs($x) + abs($y))/sqrt(2.0) >= $r1 + $r2 + $floorplan::ring_gap - 1e-6}]
    }
    set ok
} -result {1 1}

test floorplan-1.4 {an unknown orientation fails} -body {
    floorplan::transform 45 {0 0} {1 1}
} -returnCodes error -result {floorplan: orientation 45 unknown}

test floorplan-1.5 {rotations, mirrored or not, map the lead exit to face the pi-cell} -body {
    lmap orient {270 90 270v 90v} {floorplan::transform $orient {0 0} {0 -1}}
} -result {{1 0} {-1 0} {1 0} {-1 0}}

test floorplan-1.6 {the mirrored rotations swap a lead pair across the exit} -body {
    lmap orient {270 270v 90 90v} {floorplan::transform $orient {0 0} {-1 -5}}
} -result {{5 -1} {5 1} {-5 1} {-5 -1}}

test floorplan-2.1 {a GND pin within 60 um of each RF pin, one on each side} -body {
    lassign [built_plan] facts plan
    set pins {}
    foreach label [dict get $plan labels] {
        lassign $label text layer x y
        dict lappend pins $text [list $x $y]
    }
    set result [llength [dict get $pins GND]]
    foreach port {RF_IN RF_OUT} {
        lassign [lindex [dict get $pins $port] 0] px py
        set near {}
        foreach pin [dict get $pins GND] {
            lassign $pin gx gy
            if {hypot($gx - $px, $gy - $py) <= 60.0 && $gx*$px > 0} {
                lappend near $pin
            }
        }
        lappend result [llength $near]
    }
    set result
} -result {2 1 1}

test floorplan-2.2 {the pi-cell ring has one ground tie, beside its cut} -body {
    lassign [built_plan] facts plan
    set r1 [dict get $facts lp ring_inner_apothem]
    set ties {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net box
        lassign $box x0 y0 x1 y1
        if {$layer eq "m2" && $net eq "GND" && $y1 > -$r1 - 5.0} {
            lappend ties [expr {$x1 < 0 ? "left" : "right"}]
        }
    }
    set ties
} -result left

# Magic's cut rule for TopVia2: 0.9 um cuts at 1.06 um with a 0.5 um border
test floorplan-2.3 {no single TopVia2 on the RF path: every stack holds 3 x 3 cuts or more} -body {
    lassign [built_plan] facts plan
    set least ""
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net box
        if {$layer ne "via6" || $net eq "GND"} continue
        lassign $box x0 y0 x1 y1
        set side [expr {min($x1 - $x0, $y1 - $y0)}]
        set cuts [expr {int(floor(($side - 1.0 + 1.06)/1.96 + 1e-9))}]
        if {$least eq "" || $cuts < $least} {
            set least $cuts
        }
    }
    expr {$least >= 3}
} -result 1

test floorplan-2.4 {each ground return piece within the 50 um limit} -body {
    lassign [built_plan] facts plan
    set worst 0.0
    foreach shape [dict get $plan shapes] {
        lassign $shape layer net box
        if {$net ne "GND" || $layer ni {m2 m5 m6}} continue
        lassign $box x0 y0 x1 y1
        set worst [expr {max($worst, max($x1 - $x0, $y1 - $y0))}]
    }
    expr {$worst <= $floorplan::feed_limit}
} -result 1

cleanupTests
