# ============================================================================
# prediction.test    sizing's predicted figures against ngspice on the extraction
# ============================================================================

package require tcltest 2
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib limits.tcl]
source [file join $root lib devices.tcl]

set block  cps_5g8_n67
set limits [file join $root signoff rx_5g8.limits.toml]
set json   [file join $root build size $block.json]
set pex    [file join $root build pex $block.spice]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set work   [file join $root build tests prediction]
file delete -force $work
file mkdir $work

# agreement of the prediction with ngspice, by the row's unit
set tolerances {deg 0.1 dB 0.05}

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    if {![file isfile $path]} {
        error "[string map [list $::root/ {}] $path] is missing, run make"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The kit's .spiceinit finds its files through $PDK_ROOT and $PDK, which
# need not be set, so a copy with both written out is placed in the deck's
# folder, where ngspice reads it.
proc spiceinit {pdk} {
    set text [slurp [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit]]
    string map [list {$PDK_ROOT/$PDK} [file join $pdk ihp-sg13g2] {$PDK_ROOT} $pdk] $text
}

# sp bench for one corner, the corner libraries and the cell after its title
proc deck {corner cell} {
    global root pdk
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set bench [split [slurp [file join $root benches sp.sp]] \n]
    set head [list [lindex $bench 0] \
        ".lib $models/cornerRES.lib res_[devices::section $corner res]" \
        ".lib $models/cornerCAP.lib cap_[devices::section $corner cap]" \
        ".temp 27" \
        ".include [file join $root models spiral.lib]" \
        ".include $cell"]
    join [concat $head [lrange $bench 1 end]] \n
}

# Runs one deck in its own folder, where ngspice reads the .spiceinit.
proc simulate {folder corner cell} {
    global pdk
    file mkdir $folder
    spill [file join $folder .spiceinit] [spiceinit $pdk]
    set path [file join $folder $corner.sp]
    spill $path [deck $corner $cell]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    spill [file join $folder $corner.out] $output
    if {$status} {
        set lines [split [string trim $output] \n]
        error "ngspice failed on $corner: [lindex $lines end]"
    }
    return $output
}

# each named figure as ngspice printed it, exactly once and as a number
proc bench_values {output names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $output]
        if {![llength $found]} {
            error "ngspice printed no $name"
        }
        if {[llength $found] > 2} {
            error "ngspice printed $name [expr {[llength $found]/2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "ngspice printed $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc tolerance {unit} {
    global tolerances
    if {![dict exists $tolerances $unit]} {
        error "no tolerance for a figure in '$unit'"
    }
    dict get $tolerances $unit
}

proc agrees {unit predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "'$value' is not a figure"
        }
    }
    expr {abs($predicted - $simulated) <= [tolerance $unit]}
}

# Copy of the extracted netlist with the cap_cmim from RF_IN to ngd1_c
# made share times its capacitance, by its width at the typical corner.
# The extraction names a node by its net, or the net and a suffix such as
# RF_IN_t0.
proc shrink_ngd_cap {text share} {
    set lines {}
    set hits 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $words cap_cmim] >= 0
                && [regexp {^RF_IN(_|$)} [lindex $words 1]] && [regexp {^ngd1_c(_|$)} [lindex $words 2]]} {
            if {![regexp {\mw=([0-9.eE+-]+)u\M} $line -> w] || ![regexp {\ml=([0-9.eE+-]+)u\M} $line -> l]} {
                error "cap_cmim without w and l in um: $line"
            }
            set c [devices::cmim_c [expr {$w*1e-6}] [expr {$l*1e-6}] typical]
            set target [expr {$share*$c}]
            set perimeter [expr {2.0*$devices::cperi}]
            set narrow [expr {($target - $perimeter*$l)/($devices::carea*$l + $perimeter)}]
            regsub {\mw=[0-9.eE+-]+u\M} $line [format w=%.4fu $narrow] line
            incr hits
        }
        lappend lines $line
    }
    if {$hits != 1} {
        error "the netlist holds $hits cap_cmim from RF_IN to ngd1_c, not one"
    }
    join $lines \n
}

# ---------------------------------------------------------------- inputs

set rows    [limits::binding $limits $block sp]
set corners [limits::corners $limits]
set names   [lmap row $rows {lindex [split [dict get $row figure] .] 1}]

set problem ""
set predicted {}
set simulated {}
if {[catch {
    set predicted [dict get [json::json2dict [slurp $json]] figures]
    slurp $pex
    foreach corner $corners {
        dict set simulated $corner [bench_values [simulate [file join $work block] $corner $pex] $names]
    }
} message]} {
    set problem $message
}

# ---------------------------------------------------------------- agreement

foreach corner $corners {
    foreach row $rows name $names {
        set unit [dict get $row unit]
        test prediction-1.$corner.$name "$corner $name: the sizing's prediction agrees with ngspice within [tolerance $unit] $unit" -body {
            if {$problem ne ""} {
                error $problem
            }
            if {![dict exists $predicted $corner $name]} {
                error "the sizing wrote no $name for $corner"
            }
            set model [dict get $predicted $corner $name]
            set bench [dict get $simulated $corner $name]
            puts [format "%-16s %-14s predicted %9.4f  ngspice %9.4f  gap %8.4f %s" \
                $corner $name $model $bench [expr {$model - $bench}] $unit]
            agrees $unit $model $bench
        } -result 1
    }
}

# ---------------------------------------------------------------- comparison

test prediction-2.1 {a gap just past either tolerance fails, in both orders} -body {
    list [agrees deg -67.0 -67.1] [agrees deg -67.0 -67.1001] [agrees deg -67.1001 -67.0] \
        [agrees dB -6.0 -6.05] [agrees dB -6.0 -6.0501] [agrees dB -6.0501 -6.0]
} -result {1 0 0 1 0 0}

test prediction-2.2 {a figure of another unit fails} -body {
    agrees um 1.0 1.0
} -returnCodes error -result {no tolerance for a figure in 'um'}

test prediction-2.3 {a garbled figure fails} -body {
    agrees deg -67.0 -6-7
} -returnCodes error -result {'-6-7' is not a figure}

test prediction-2.4 {ngspice output without a figure fails} -body {
    bench_values "phase_fn_deg = -6.7e+01\n" {phase_fn_deg s21_fn_db}
} -returnCodes error -result {ngspice printed no s21_fn_db}

test prediction-2.5 {a figure printed as no number fails} -body {
    bench_values "phase_fn_deg = -6-7\n" {phase_fn_deg}
} -returnCodes error -result {ngspice printed phase_fn_deg as '-6-7', not a number}

test prediction-2.6 {a figure printed twice fails} -body {
    bench_values "s21_fn_db = -6.1\ns21_fn_db = -6.2\n" {s21_fn_db}
} -returnCodes error -result {ngspice printed s21_fn_db 2 times}

test prediction-2.7 {an ngspice failure fails} -body {
    set cell [file join $work broken.spice]
    spill $cell ".subckt $block RF_IN RF_OUT GND\nxbad RF_IN RF_OUT nosuchcell\n.ends\n"
    catch {simulate [file join $work broken] typical $cell} message
    string match "ngspice failed on typical: *" $message
} -result 1

test prediction-2.8 {a missing build file fails} -body {
    slurp [file join $root build size nosuch.json]
} -returnCodes error -result {build/size/nosuch.json is missing, run make}

test prediction-2.9 {the patched NGD capacitor holds 70 % of its capacitance} -body {
    set line [shrink_ngd_cap "X5 RF_IN_t0 ngd1_c cap_cmim l=15.5u w=15.5u" 0.7]
    regexp {w=([0-9.]+)u} $line -> w
    format %.4f [expr {[devices::cmim_c [expr {$w*1e-6}] 15.5e-6 typical]/[devices::cmim_c 15.5e-6 15.5e-6 typical]}]
} -result 0.7000

test prediction-2.10 {the NGD capacitor's patch finds exactly one device} -body {
    shrink_ngd_cap "xcn1 RF_OUT ngd2_c cap_cmim w=10u l=10u\n" 0.7
} -returnCodes error -result {the netlist holds 0 cap_cmim from RF_IN to ngd1_c, not one}

# ---------------------------------------------------------------- a wrong netlist

# One NGD capacitor 30 % small moves the figures far past the tolerances,
# so the comparison above would catch a factor of two or a swapped sense.
# Both sides are checked, because the prediction may already miss the
# extraction while the parasitics file lags the layout.
proc misses {rows names reference bench} {
    set missed {}
    foreach row $rows name $names {
        if {![agrees [dict get $row unit] [dict get $reference $name] [dict get $bench $name]]} {
            lappend missed $name
        }
    }
    return $missed
}

set small ""
if {$problem eq "" && [catch {
    set cell [file join $work small_cap.spice]
    spill $cell [shrink_ngd_cap [slurp $pex] 0.7]
    set small [bench_values [simulate [file join $work small_cap] typical $cell] $names]
} message]} {
    set problem $message
}

test prediction-3.1 {the typical prediction misses ngspice on a netlist with one NGD capacitor 30 % small} -body {
    if {$problem ne ""} {
        error $problem
    }
    foreach name $names {
        puts [format "small NGD cap  %-14s predicted %9.4f  ngspice %9.4f  extraction %9.4f" $name \
            [dict get $predicted typical $name] [dict get $small $name] [dict get $simulated typical $name]]
    }
    expr {[llength [misses $rows $names [dict get $predicted typical] $small]] > 0}
} -result 1

test prediction-3.2 {ngspice on the extraction misses ngspice on the netlist with the small capacitor} -body {
    if {$problem ne ""} {
        error $problem
    }
    misses $rows $names [dict get $simulated typical] $small
} -result {phase_fn_deg phase_dev_deg s21_fn_db s21_ripple_db s11_max_db s22_max_db}

test prediction-3.3 {the search for misses takes either side first} -body {
    set low  {deg 0.0 dB 0.0}
    set high {deg 0.2 dB 0.0}
    set rows {{unit deg} {unit dB}}
    list [misses $rows {deg dB} $low $high] [misses $rows {deg dB} $high $low]
} -result {deg deg}

cleanupTests
