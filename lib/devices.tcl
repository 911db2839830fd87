# ============================================================================
# devices.tcl    rppd and cap_cmim values and unit sizing
# ============================================================================
#
# The values follow the kit's ngspice models at 27 C: subckt rppd in
# models/resistors_mod.lib with rsh_rppd from cornerRES.lib, and subckt
# cap_cmim in models/capacitors_mod.lib with cap_carea from cornerCAP.lib.
# Arguments and results are in SI units (m, ohm, F).

package require Tcl 8.6

namespace eval devices {
    # project corner -> kit res and cap library sections
    variable corners {
        typical          {res typ cap typ}
        slow             {res wcs cap wcs}
        fast             {res bcs cap bcs}
        res_wcs_cap_bcs  {res wcs cap bcs}
        res_bcs_cap_wcs  {res bcs cap wcs}
    }

    # rppd sheet resistance, ohm/sq
    variable rsh {typ 260.0 bcs 234.0 wcs 286.0}

    # The subckt passes w + 6 nm to r3_cmc and the model card adds xw = 6 nm
    # on top, so the body sees w + 12 nm. Each head adds 35 ohm um / w.
    variable rppd_dw       0.012
    variable rppd_rz       35.0
    variable rppd_wmin     0.5
    variable rppd_lmin     0.5
    variable rppd_lmax     1000.0

    # Only the 1.5 fF/um^2 area term scales with the corner. The 40 aF/um
    # perimeter term has no corner factor in the kit library.
    variable carea         1.5e-15
    variable cperi         40.0e-18
    variable cfactor       {typ 1.0 bcs 0.9 wcs 1.1}
    variable cmim_min      1.14

    # series resistance of the kit's cap_cmim subcircuit (R1)
    variable cmim_r        0.055

    # rppd capacitance to the bulk at each end, on (l + 0.86 um) w and on
    # l + 0.86 um + w. Fitted to the kit model in ngspice at l = 2 um, where
    # it holds within 0.1 aF from w = 3 to 10 um; the segments are never
    # drawn at another length.
    variable rppd_lhead    0.86
    variable rppd_ca       40.0e-18
    variable rppd_cp       22.17e-18
    variable cmim_area_max 5625.0

    # unit sizing
    variable grid_nm       5
    variable plate_min     2.04
    variable plate_max     30.0
    variable plate_tol     2.0e-15
    variable plate_count   64
    variable seg_length    2.0
    variable seg_wmax      10.0
    variable seg_tol       0.005
    variable seg_count     64
}

# ---------------------------------------------------------------- checks

proc devices::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "devices: $name must be a positive number, got \"$value\""
    }
    return [expr {double($value)}]
}

proc devices::section {corner kind} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "devices: unknown corner \"$corner\" (known: [join [dict keys $corners] {, }])"
    }
    dict get $corners $corner $kind
}

# ---------------------------------------------------------------- models

# rppd segment with b = 0, zero bias, w and l in m
proc devices::rppd_r {w l corner} {
    variable rsh
    variable rppd_dw
    variable rppd_rz
    variable rppd_wmin
    variable rppd_lmin
    variable rppd_lmax
    set w_um [expr {[positive w $w]*1e6}]
    set l_um [expr {[positive l $l]*1e6}]
    set sheet [dict get $rsh [section $corner res]]
    if {$w_um < $rppd_wmin - 1e-9 || $l_um < $rppd_lmin - 1e-9} {
        error "devices: rppd w=[format %g $w_um]u l=[format %g $l_um]u is below the kit minimum of 0.5u"
    }
    if {$l_um > $rppd_lmax + 1e-9 || $w_um > $rppd_lmax + 1e-9} {
        error "devices: rppd w=[format %g $w_um]u l=[format %g $l_um]u is above the kit maximum of 1 mm"
    }
    expr {$sheet*$l_um/($w_um + $rppd_dw) + 2.0*$rppd_rz/$w_um}
}

# rppd capacitance to the bulk at each end, w and l in m
proc devices::rppd_c {w l} {
    variable rppd_lhead
    variable rppd_ca
    variable rppd_cp
    set w_um [expr {[positive w $w]*1e6}]
    set l_um [expr {[positive l $l]*1e6 + $rppd_lhead}]
    expr {$rppd_ca*$l_um*$w_um + $rppd_cp*($l_um + $w_um)}
}

# cap_cmim plate, w and l in m
proc devices::cmim_c {w l corner} {
    variable carea
    variable cperi
    variable cfactor
    variable cmim_min
    variable cmim_area_max
    set w_um [expr {[positive w $w]*1e6}]
    set l_um [expr {[positive l $l]*1e6}]
    set factor [dict get $cfactor [section $corner cap]]
    if {$w_um < $cmim_min - 1e-9 || $l_um < $cmim_min - 1e-9} {
        error "devices: cap_cmim w=[format %g $w_um]u l=[format %g $l_um]u is below the kit minimum of 1.14u"
    }
    if {$w_um*$l_um > $cmim_area_max + 1e-6} {
        error "devices: cap_cmim w=[format %g $w_um]u l=[format %g $l_um]u is above the 5625 um^2 MIM area limit"
    }
    expr {$factor*$carea*$w_um*$l_um + 2.0*$cperi*($w_um + $l_um)}
}

# ---------------------------------------------------------------- unit sizing

# grid points in nm either side of a length in um
proc devices::snap {length_um} {
    variable grid_nm
    set steps [expr {floor($length_um*1000.0/$grid_nm)}]
    list [expr {int($steps)*$grid_nm}] [expr {int($steps + 1)*$grid_nm}]
}

# square plates: {count side error}, side in m, error = built - asked in F
proc devices::plates {capacitance {corner typical}} {
    variable carea
    variable cperi
    variable cfactor
    variable plate_min
    variable plate_max
    variable plate_tol
    variable plate_count
    set target [positive capacitance $capacitance]
    set area [expr {[dict get $cfactor [section $corner cap]]*$carea}]

    for {set count 1} {$count <= $plate_count} {incr count} {
        # area*a^2 + 4*cperi*a = target/count
        set each [expr {$target/$count}]
        set side [expr {(-4.0*$cperi + sqrt(16.0*$cperi*$cperi + 4.0*$area*$each))/(2.0*$area)}]
        set best {}
        foreach nm [concat [snap $side] [expr {round($plate_min*1000)}] [expr {round($plate_max*1000)}]] {
            set a [expr {$nm/1000.0}]
            if {$a < $plate_min - 1e-9 || $a > $plate_max + 1e-9} continue
            set miss [expr {$count*[cmim_c [expr {$nm/1e9}] [expr {$nm/1e9}] $corner] - $target}]
            if {$best eq "" || abs($miss) < abs([lindex $best 1])} {
                set best [list $nm $miss]
            }
        }
        if {$best ne "" && abs([lindex $best 1]) <= $plate_tol} {
            lassign $best nm miss
            return [list $count [expr {$nm/1e9}] $miss]
        }
    }
    error "devices: no set of up to $plate_count plates of 2.04u to 30u meets [format %g [expr {$target*1e15}]] fF within 2 fF"
}

# Segments are 2 um long and at most 10 um wide, and more are placed in
# parallel when one is not enough. The fixed length holds the head
# resistance, which has no corner spread in the model, near 12 % of each
# segment. Reaching tens of ohms with one shorter segment would raise that
# share, and series segments would need wider stripes still.
# Result {count w l mode error}, w and l in m, error relative to R.
proc devices::rppd_pick {resistance {corner typical}} {
    variable rsh
    variable rppd_dw
    variable rppd_rz
    variable rppd_wmin
    variable rppd_lmin
    variable rppd_lmax
    variable seg_length
    variable seg_wmax
    variable seg_tol
    variable seg_count
    variable grid_nm
    set target [positive resistance $resistance]
    set sheet [dict get $rsh [section $corner res]]

    for {set count 1} {$count <= $seg_count} {incr count} {
        set each [expr {$target*$count}]

        # width for the preferred length, floored at the kit minimum
        # each*w*(w + dw) = sheet*l*w + 2*rz*(w + dw), in um
        set b [expr {$each*$rppd_dw - $sheet*$seg_length - 2.0*$rppd_rz}]
        set c [expr {-2.0*$rppd_rz*$rppd_dw}]
        set w_um [expr {(-$b + sqrt($b*$b - 4.0*$each*$c))/(2.0*$each)}]
        if {$w_um > $seg_wmax + 0.0025} continue
        set w_nm [expr {max(round($w_um*1000.0/$grid_nm)*$grid_nm, round($rppd_wmin*1000))}]
        set w_um [expr {$w_nm/1000.0}]

        # length for that width
        set body [expr {$each - 2.0*$rppd_rz/$w_um}]
        if {$body <= 0} continue
        set l_um [expr {$body*($w_um + $rppd_dw)/$sheet}]
        if {$l_um > $rppd_lmax} break
        set best {}
        foreach l_nm [snap $l_um] {
            if {$l_nm < round($rppd_lmin*1000) || $l_nm > round($rppd_lmax*1000)} continue
            set miss [expr {[rppd_r [expr {$w_nm/1e9}] [expr {$l_nm/1e9}] $corner]/$count/$target - 1.0}]
            if {$best eq "" || abs($miss) < abs([lindex $best 1])} {
                set best [list $l_nm $miss]
            }
        }
        if {$best ne "" && abs([lindex $best 1]) <= $seg_tol} {
            lassign $best l_nm miss
            return [list $count [expr {$w_nm/1e9}] [expr {$l_nm/1e9}] parallel $miss]
        }
    }
    error "devices: no set of up to $seg_count parallel rppd segments meets [format %g $target] ohm within 0.5 %"
}
