# ============================================================================
# inductance.tcl    partial inductance and filament solve of drawn paths
# ============================================================================

package require Tcl 8.6

namespace eval inductance {
    variable pi       3.14159265358979323846
    variable mu0      [expr {4.0e-7*3.14159265358979323846}]

    # Lengths are held in um inside, so mutual terms come out in um and
    # scale to henry by mu0/4pi and 1e-6.
    variable scale    1.0e-13

    # thickness and centre height in um above the TopMetal1 bottom, ohm/sq
    variable layers {
        TopMetal2 {thickness 3.0 height 6.3 sheet 0.011}
        TopMetal1 {thickness 2.0 height 1.0 sheet 0.018}
    }

    # Parallel filaments closer than this many times their summed diagonals
    # take the exact bar formula, the others the line formula.
    variable near     2.0

    variable filaments_default 5
    variable filaments_max     15
    variable joint_tolerance   1.0e-3
}

# ---------------------------------------------------------------- checks

proc inductance::number {what value} {
    if {![string is double -strict $value] || !($value == $value) || abs($value) > 1.0e300} {
        error "inductance: $what must be a number, got \"$value\""
    }
}

proc inductance::count {value} {
    variable filaments_max
    if {![string is integer -strict $value] || $value < 1 || $value > $filaments_max} {
        error "inductance: filaments must be an integer from 1 to $filaments_max, got \"$value\""
    }
}

# segment {x0 y0 x1 y1 width layer} in metres, checked and held in um
proc inductance::segment {index item} {
    variable layers
    if {[catch {llength $item} size] || $size != 6} {
        error "inductance: segment $index must be {x0 y0 x1 y1 width layer}, got \"$item\""
    }
    lassign $item x0 y0 x1 y1 width layer
    foreach what {x0 y0 x1 y1 width} {
        number "segment $index $what" [set $what]
        if {abs([set $what]) > 1.0e-2} {
            error "inductance: segment $index $what = [set $what] m is beyond 1 cm"
        }
    }
    if {!($width > 0.0)} {
        error "inductance: segment $index width must be positive, got \"$width\""
    }
    if {![dict exists $layers $layer]} {
        error "inductance: segment $index layer must be one of [dict keys $layers], got \"$layer\""
    }
    set x0 [expr {$x0*1.0e6}]
    set y0 [expr {$y0*1.0e6}]
    set x1 [expr {$x1*1.0e6}]
    set y1 [expr {$y1*1.0e6}]
    if {hypot($x1 - $x0, $y1 - $y0) < 1.0e-3} {
        error "inductance: segment $index is shorter than 1 nm"
    }
    list $x0 $y0 $x1 $y1 [expr {$width*1.0e6}] $layer
}

proc inductance::segments {path} {
    if {[catch {llength $path} size]} {
        error "inductance: the path is not a list"
    }
    if {$size == 0} {
        error "inductance: the path holds no segment"
    }
    set result {}
    set index 0
    foreach item $path {
        lappend result [segment $index $item]
        incr index
    }
    return $result
}

# ---------------------------------------------------------------- kernels

# Hoer and Love's function, whose sixth mixed derivative is 1/r
proc inductance::bar_term {x y z} {
    set x [expr {abs($x)}]
    set y [expr {abs($y)}]
    set z [expr {abs($z)}]
    set xx [expr {$x*$x}]
    set yy [expr {$y*$y}]
    set zz [expr {$z*$z}]
    set r [expr {sqrt($xx + $yy + $zz)}]
    if {$r == 0.0} {
        return 0.0
    }
    set value [expr {($xx*$xx + $yy*$yy + $zz*$zz - 3.0*($xx*$yy + $yy*$zz + $xx*$zz))*$r/60.0}]
    if {$x > 0.0 && $yy + $zz > 0.0} {
        set value [expr {$value + ($yy*$zz/4.0 - $yy*$yy/24.0 - $zz*$zz/24.0)*$x*log(($x + $r)/sqrt($yy + $zz))}]
    }
    if {$y > 0.0 && $xx + $zz > 0.0} {
        set value [expr {$value + ($xx*$zz/4.0 - $xx*$xx/24.0 - $zz*$zz/24.0)*$y*log(($y + $r)/sqrt($xx + $zz))}]
    }
    if {$z > 0.0 && $xx + $yy > 0.0} {
        set value [expr {$value + ($xx*$yy/4.0 - $xx*$xx/24.0 - $yy*$yy/24.0)*$z*log(($z + $r)/sqrt($xx + $yy))}]
    }
    if {$x > 0.0 && $y > 0.0 && $z > 0.0} {
        set value [expr {$value - $x*$y*$z*($zz*atan($x*$y/($z*$r)) + $yy*atan($x*$z/($y*$r))
            + $xx*atan($y*$z/($x*$r)))/6.0}]
    }
    return $value
}

# corner values of one axis for boxes [0 a] and [e e+c], equal sizes merged
# because the term is even in each argument
proc inductance::corners {a e c} {
    set merged {}
    foreach {u sign} [list [expr {abs($a - $e)}] 1 [expr {abs($a - $e - $c)}] -1 \
            [expr {abs($e)}] -1 [expr {abs($e + $c)}] 1] {
        if {[dict exists $merged $u]} {
            dict set merged $u [expr {[dict get $merged $u] + $sign}]
        } else {
            dict set merged $u $sign
        }
    }
    set result {}
    dict for {u sign} $merged {
        if {$sign != 0} {
            lappend result $u $sign
        }
    }
    return $result
}

# mean 1/r of two parallel boxes, bar 1 at [0 a] [0 b] [0 l] (um)
proc inductance::bars {a b l c d e p z0 z1} {
    set us [corners $a $e $c]
    set vs [corners $b $p $d]
    set ws [corners $l $z0 [expr {$z1 - $z0}]]
    set total 0.0
    foreach {u su} $us {
        foreach {v sv} $vs {
            foreach {w sw} $ws {
                set total [expr {$total + $su*$sv*$sw*[bar_term $u $v $w]}]
            }
        }
    }
    expr {$total/($a*$b*$c*$d)}
}

# exact self term of one box, width a, thickness b, length l (um)
proc inductance::bar_self {a b l} {
    set total 0.0
    foreach {u su} [list $a 1 0.0 -1] {
        foreach {v sv} [list $b 1 0.0 -1] {
            foreach {w sw} [list $l 1 0.0 -1] {
                set total [expr {$total + $su*$sv*$sw*[bar_term $u $v $w]}]
            }
        }
    }
    expr {8.0*$total/($a*$a*$b*$b)}
}

# parallel line filaments rho apart over axial spans [0 l] and [z0 z1]
proc inductance::lines {rho l z0 z1} {
    set total 0.0
    foreach {u sign} [list [expr {$l - $z0}] 1 [expr {$l - $z1}] -1 [expr {-$z0}] -1 [expr {-$z1}] 1] {
        set u [expr {abs($u)}]
        set q [expr {$u/$rho}]
        set total [expr {$total + $sign*($u*log($q + sqrt($q*$q + 1.0)) - sqrt($u*$u + $rho*$rho))}]
    }
    return $total
}

# Campbell's antiderivative for line filaments at cos c, sin sn, d apart
proc inductance::skew_term {s t c sn d} {
    set dd [expr {$d*$d}]
    set rr [expr {$s*$s + $t*$t - 2.0*$s*$t*$c + $dd}]
    set r [expr {$rr > 0.0 ? sqrt($rr) : 0.0}]
    set value 0.0
    if {$s != 0.0} {
        set k [expr {$t - $s*$c}]
        set arg [expr {$k >= 0.0 ? $k + $r : ($s*$s*$sn*$sn + $dd)/($r - $k)}]
        set value [expr {$value + $s*log($arg)}]
    }
    if {$t != 0.0} {
        set k [expr {$s - $t*$c}]
        set arg [expr {$k >= 0.0 ? $k + $r : ($t*$t*$sn*$sn + $dd)/($r - $k)}]
        set value [expr {$value + $t*log($arg)}]
    }
    if {$d > 1.0e-9} {
        set value [expr {$value - $d/$sn*atan(($dd*$c + $s*$t*$sn*$sn)/($d*$r*$sn))}]
    }
    return $value
}

# Neumann integral of two non-parallel line filaments, with cos
proc inductance::skew {p u li q v lj} {
    lassign $p px py pz
    lassign $q qx qy qz
    lassign $u ux uy
    lassign $v vx vy
    set c [expr {$ux*$vx + $uy*$vy}]
    set ss [expr {1.0 - $c*$c}]
    set sn [expr {sqrt($ss)}]
    set wx [expr {$px - $qx}]
    set wy [expr {$py - $qy}]
    set wz [expr {$pz - $qz}]
    set du [expr {$ux*$wx + $uy*$wy}]
    set dv [expr {$vx*$wx + $vy*$wy}]
    set sigma [expr {($c*$dv - $du)/$ss}]
    set tau [expr {($dv - $c*$du)/$ss}]
    set gx [expr {$wx + $sigma*$ux - $tau*$vx}]
    set gy [expr {$wy + $sigma*$uy - $tau*$vy}]
    set dd [expr {$gx*$gx + $gy*$gy + $wz*$wz}]
    set d [expr {$dd > 0.0 ? sqrt($dd) : 0.0}]
    set s1 [expr {-$sigma}]
    set s2 [expr {$li - $sigma}]
    set t1 [expr {-$tau}]
    set t2 [expr {$lj - $tau}]
    expr {$c*([skew_term $s2 $t2 $c $sn $d] - [skew_term $s1 $t2 $c $sn $d]
        - [skew_term $s2 $t1 $c $sn $d] + [skew_term $s1 $t1 $c $sn $d])}
}

# ---------------------------------------------------------------- filaments

# Filaments of one segment follow its mitre at every joint with a segment
# of the same layer that starts where it ends; other ends are square.
proc inductance::filaments {path count} {
    variable layers
    variable joint_tolerance
    count $count
    set list [segments $path]
    set total [llength $list]

    # directions and left normals
    set directions {}
    foreach item $list {
        lassign $item x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        lappend directions [list [expr {($x1 - $x0)/$length}] [expr {($y1 - $y0)/$length}] $length]
    }

    # joints, as the mitre vector at each end
    set joined {}
    for {set i 0} {$i < $total - 1} {incr i} {
        lassign [lindex $list $i] a0 b0 a1 b1 width layer
        lassign [lindex $list $i+1] c0 d0 c1 d1 next_width next_layer
        set shared [expr {hypot($c0 - $a1, $d0 - $b1) < $joint_tolerance && $layer eq $next_layer}]
        if {$shared} {
            lassign [lindex $directions $i] ux uy
            lassign [lindex $directions $i+1] vx vy
            set bend [expr {1.0 + (-$uy)*(-$vy) + $ux*$vx}]
            if {$bend < 1.0e-6} {
                error "inductance: segment [expr {$i + 1}] doubles back on segment $i"
            }
            lappend joined [list [expr {(-$uy - $vy)/$bend}] [expr {($ux + $vx)/$bend}]]
        } else {
            lappend joined {}
        }
    }

    set result {}
    for {set i 0} {$i < $total} {incr i} {
        lassign [lindex $list $i] x0 y0 x1 y1 width layer
        lassign [lindex $directions $i] ux uy length
        set nx [expr {-$uy}]
        set ny $ux
        set data [dict get $layers $layer]
        set thickness [dict get $data thickness]
        set height [dict get $data height]
        set sheet [dict get $data sheet]
        set start [expr {$i > 0 ? [lindex $joined $i-1] : {}}]
        set end [expr {$i < $total - 1 ? [lindex $joined $i] : {}}]
        set part [expr {$width/$count}]
        for {set k 0} {$k < $count} {incr k} {
            set offset [expr {$width*(($k + 0.5)/$count - 0.5)}]
            set head 0.0
            set tail 0.0
            if {$start ne {}} {
                set head [expr {$offset*([lindex $start 0]*$ux + [lindex $start 1]*$uy)}]
            }
            if {$end ne {}} {
                set tail [expr {$offset*([lindex $end 0]*$ux + [lindex $end 1]*$uy)}]
            }
            set span [expr {$length + $tail - $head}]
            if {!($span > 0.0)} {
                error "inductance: segment $i is shorter than its width at the joints"
            }
            set px [expr {$x0 + $offset*$nx + $head*$ux}]
            set py [expr {$y0 + $offset*$ny + $head*$uy}]
            lappend result [dict create segment $i point [list $px $py $height] \
                direction [list $ux $uy] length $span width $part thickness $thickness \
                edge [expr {$width/2.0 - abs($offset)}] sheet $sheet]
        }
    }
    return $result
}

# ---------------------------------------------------------------- matrix

# mutual term of two filaments in um (times mu0/4pi and 1e-6 for henry)
proc inductance::pair {one two} {
    variable near
    lassign [dict get $one point] px py pz
    lassign [dict get $two point] qx qy qz
    lassign [dict get $one direction] ux uy
    lassign [dict get $two direction] vx vy
    set li [dict get $one length]
    set lj [dict get $two length]
    set c [expr {$ux*$vx + $uy*$vy}]

    if {abs($c) < 1.0e-9} {
        return 0.0
    }
    if {abs($c) < 1.0 - 1.0e-9} {
        return [skew [list $px $py $pz] [list $ux $uy] $li [list $qx $qy $qz] [list $vx $vy] $lj]
    }

    # parallel: bar 2 in the frame of bar 1, axial span sorted
    set sign [expr {$c > 0.0 ? 1.0 : -1.0}]
    set dx [expr {($qx - $px)*(-$uy) + ($qy - $py)*$ux}]
    set dz [expr {$qz - $pz}]
    set z0 [expr {($qx - $px)*$ux + ($qy - $py)*$uy}]
    set z1 [expr {$z0 + $sign*$lj}]
    if {$z1 < $z0} {
        lassign [list $z1 $z0] z0 z1
    }
    set a [dict get $one width]
    set b [dict get $one thickness]
    set cw [dict get $two width]
    set ct [dict get $two thickness]
    set rho [expr {hypot($dx, $dz)}]
    set size [expr {hypot($a, $b) + hypot($cw, $ct)}]
    if {$rho < $near*$size} {
        set e [expr {$dx + $a/2.0 - $cw/2.0}]
        set p [expr {$dz + $b/2.0 - $ct/2.0}]
        return [expr {$sign*[bars $a $b $li $cw $ct $e $p $z0 $z1]}]
    }

    # geometric mean distance from the second moments of both sections
    set spread_x [expr {($a*$a + $cw*$cw)/12.0}]
    set spread_z [expr {($b*$b + $ct*$ct)/12.0}]
    set rr [expr {$rho*$rho}]
    set gmd [expr {$rho*exp(0.5*($spread_x - $spread_z)*($dz*$dz - $dx*$dx)/($rr*$rr))}]
    expr {$sign*[lines $gmd $li $z0 $z1]}
}

# full symmetric matrix of mutual terms in um
proc inductance::matrix {filaments} {
    set total [llength $filaments]
    set rows {}
    for {set i 0} {$i < $total} {incr i} {
        lappend rows [lrepeat $total 0.0]
    }
    for {set i 0} {$i < $total} {incr i} {
        set one [lindex $filaments $i]
        lset rows $i $i [bar_self [dict get $one width] [dict get $one thickness] [dict get $one length]]
        for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
            set value [pair $one [lindex $filaments $j]]
            lset rows $i $j $value
            lset rows $j $i $value
        }
    }
    return $rows
}

# mutual terms between the filaments of two paths, in um
proc inductance::cross {first second} {
    set rows {}
    foreach one $first {
        set row {}
        foreach two $second {
            lappend row [pair $one $two]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------- currents

# DC resistance of every filament and the DC share within its segment
proc inductance::shares {filaments} {
    set conductance {}
    set resistance {}
    foreach one $filaments {
        set r [expr {[dict get $one sheet]*[dict get $one length]/[dict get $one width]}]
        lappend resistance $r
        set segment [dict get $one segment]
        if {![dict exists $conductance $segment]} {
            dict set conductance $segment 0.0
        }
        dict set conductance $segment [expr {[dict get $conductance $segment] + 1.0/$r}]
    }
    set share {}
    foreach one $filaments r $resistance {
        lappend share [expr {1.0/($r*[dict get $conductance [dict get $one segment]])}]
    }
    set rdc 0.0
    dict for {segment g} $conductance {
        set rdc [expr {$rdc + 1.0/$g}]
    }
    list $resistance $share $rdc
}

# quadratic form of a symmetric matrix
proc inductance::form {rows left right} {
    set total 0.0
    foreach row $rows a $left {
        if {$a == 0.0} continue
        set sum 0.0
        foreach value $row b $right {
            set sum [expr {$sum + $value*$b}]
        }
        set total [expr {$total + $a*$sum}]
    }
    return $total
}

# internal impedance change of a filament at omega, less its DC value
proc inductance::slab {one resistance omega} {
    variable mu0
    if {$omega == 0.0} {
        return {0.0 0.0}
    }
    set thickness [expr {[dict get $one thickness]*1.0e-6}]
    set sigma [expr {1.0/([dict get $one sheet]*$thickness)}]
    set depth [expr {sqrt(2.0/($omega*$mu0*$sigma))}]

    # X coth X with X = (1 + j) t/(2 depth), the slab lit from both faces.
    # The series is taken for thin slabs, where the closed form cancels.
    set x [expr {$thickness/(2.0*$depth)}]
    if {$x < 0.05} {
        set xx [expr {$x*$x}]
        set ratio_re [expr {1.0 + 4.0*$xx*$xx/45.0}]
        set ratio_im [expr {2.0*$xx/3.0 - 16.0*$xx*$xx*$xx/945.0}]
    } else {
        set denominator [expr {cosh(2.0*$x) - cos(2.0*$x)}]
        set ratio_re [expr {$x*(sinh(2.0*$x) + sin(2.0*$x))/$denominator}]
        set ratio_im [expr {$x*(sinh(2.0*$x) - sin(2.0*$x))/$denominator}]
    }

    # The side face of the strip spreads the current over the whole height
    # within about a skin depth of the edge, so the term fades there.
    set weight [expr {1.0 - exp(-[dict get $one edge]*1.0e-6/$depth)}]
    set internal [expr {$omega*$mu0*$thickness*[dict get $one length]/(12.0*[dict get $one width])}]
    list [expr {$weight*$resistance*($ratio_re - 1.0)}] \
        [expr {$weight*($resistance*$ratio_im - $internal)}]
}

# ---------------------------------------------------------------- solve

# Eliminates the eddy modes of every segment (filament m against m - 1)
# from the path's impedance, in place of a full filament solve.
proc inductance::impedance {filaments rows resistance share omega} {
    variable scale
    set total [llength $filaments]

    # modes: index pairs (m, m - 1) inside each segment
    set modes {}
    for {set i 1} {$i < $total} {incr i} {
        if {[dict get [lindex $filaments $i] segment] == [dict get [lindex $filaments $i-1] segment]} {
            lappend modes $i
        }
    }

    # diagonal of resistance and internal impedance
    set diagonal_re {}
    set diagonal_im {}
    foreach one $filaments r $resistance {
        lassign [slab $one $r $omega] extra_re extra_im
        lappend diagonal_re [expr {$r + $extra_re}]
        lappend diagonal_im $extra_im
    }
    set factor [expr {$omega*$scale}]

    # main mode
    set main_re 0.0
    set main_im [expr {$factor*[form $rows $share $share]}]
    foreach a $share r $diagonal_re x $diagonal_im {
        set main_re [expr {$main_re + $a*$a*$r}]
        set main_im [expr {$main_im + $a*$a*$x}]
    }
    if {$omega == 0.0 || [llength $modes] == 0} {
        return [list $main_re $main_im]
    }
    set coupled {}
    foreach row $rows {
        set sum 0.0
        foreach value $row a $share {
            set sum [expr {$sum + $value*$a}]
        }
        lappend coupled $sum
    }

    # eddy block, upper triangle by rows, and its coupling to the main mode
    set count [llength $modes]
    set block_re {}
    set block_im {}
    set side_re {}
    set side_im {}
    for {set p 0} {$p < $count} {incr p} {
        set m [lindex $modes $p]
        set n [expr {$m - 1}]
        set row_m [lindex $rows $m]
        set row_n [lindex $rows $n]
        lappend side_re [expr {[lindex $share $m]*[lindex $diagonal_re $m] - [lindex $share $n]*[lindex $diagonal_re $n]}]
        lappend side_im [expr {$factor*([lindex $coupled $m] - [lindex $coupled $n])
            + [lindex $share $m]*[lindex $diagonal_im $m] - [lindex $share $n]*[lindex $diagonal_im $n]}]
        set line_re {}
        set line_im {}
        for {set q $p} {$q < $count} {incr q} {
            set k [lindex $modes $q]
            set l [expr {$k - 1}]
            set value [expr {[lindex $row_m $k] - [lindex $row_m $l] - [lindex $row_n $k] + [lindex $row_n $l]}]
            set re 0.0
            set im [expr {$factor*$value}]
            foreach {i weight} [list $m 1.0 $n -1.0] {
                foreach {j other} [list $k 1.0 $l -1.0] {
                    if {$i == $j} {
                        set re [expr {$re + $weight*$other*[lindex $diagonal_re $i]}]
                        set im [expr {$im + $weight*$other*[lindex $diagonal_im $i]}]
                    }
                }
            }
            lappend line_re $re
            lappend line_im $im
        }
        lappend block_re $line_re
        lappend block_im $line_im
    }

    # symmetric elimination: main minus side' block^-1 side, with the block
    # factored as L D L' so only the forward sweep is needed
    set z_re $main_re
    set z_im $main_im
    for {set k 0} {$k < $count} {incr k} {
        set pivot_re [lindex $block_re $k 0]
        set pivot_im [lindex $block_im $k 0]
        set size [expr {$pivot_re*$pivot_re + $pivot_im*$pivot_im}]
        set inverse_re [expr {$pivot_re/$size}]
        set inverse_im [expr {-$pivot_im/$size}]
        set row_re [lindex $block_re $k]
        set row_im [lindex $block_im $k]
        set y_re [lindex $side_re $k]
        set y_im [lindex $side_im $k]

        # main term: y^2 / pivot
        set yy_re [expr {$y_re*$y_re - $y_im*$y_im}]
        set yy_im [expr {2.0*$y_re*$y_im}]
        set z_re [expr {$z_re - ($yy_re*$inverse_re - $yy_im*$inverse_im)}]
        set z_im [expr {$z_im - ($yy_re*$inverse_im + $yy_im*$inverse_re)}]

        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set offset [expr {$i - $k}]
            set a_re [lindex $row_re $offset]
            set a_im [lindex $row_im $offset]
            set f_re [expr {$a_re*$inverse_re - $a_im*$inverse_im}]
            set f_im [expr {$a_re*$inverse_im + $a_im*$inverse_re}]
            if {$f_re == 0.0 && $f_im == 0.0} continue
            set tail_re [lrange $row_re $offset end]
            set tail_im [lrange $row_im $offset end]
            set own_re [lindex $block_re $i]
            set own_im [lindex $block_im $i]
            lset block_re $i [lmap v $own_re b $tail_re c $tail_im {expr {$v - $f_re*$b + $f_im*$c}}]
            lset block_im $i [lmap v $own_im b $tail_re c $tail_im {expr {$v - $f_re*$c - $f_im*$b}}]
            lset side_re $i [expr {[lindex $side_re $i] - ($f_re*$y_re - $f_im*$y_im)}]
            lset side_im $i [expr {[lindex $side_im $i] - ($f_re*$y_im + $f_im*$y_re)}]
        }
        lset block_re $k {}
        lset block_im $k {}
    }
    list $z_re $z_im
}

# ---------------------------------------------------------------- entry points

proc inductance::options {arguments} {
    variable filaments_default
    set options [dict create -filaments $filaments_default]
    if {[llength $arguments] % 2} {
        error "inductance: options come in pairs, got \"$arguments\""
    }
    foreach {key value} $arguments {
        if {$key ne "-filaments"} {
            error "inductance: unknown option \"$key\""
        }
        count $value
        dict set options $key $value
    }
    return $options
}

# DC sum: L and R with the DC current division inside each segment
proc inductance::dc {path args} {
    variable scale
    set count [dict get [options $args] -filaments]
    set filaments [filaments $path $count]
    set rows [matrix $filaments]
    lassign [shares $filaments] resistance share rdc
    dict create L [expr {$scale*[form $rows $share $share]}] R $rdc \
        segments [llength [segments $path]] filaments [llength $filaments]
}

# filament currents at f: L and R of the path, with the DC sum beside them
proc inductance::solve {path f args} {
    variable pi
    variable scale
    number f $f
    if {$f < 0.0 || $f > 1.0e12} {
        error "inductance: f must be from 0 to 1 THz, got \"$f\""
    }
    set count [dict get [options $args] -filaments]
    set filaments [filaments $path $count]
    set rows [matrix $filaments]
    lassign [shares $filaments] resistance share rdc
    set ldc [expr {$scale*[form $rows $share $share]}]
    set omega [expr {2.0*$pi*$f}]
    if {$omega == 0.0} {
        set L $ldc
        set R $rdc
    } else {
        lassign [impedance $filaments $rows $resistance $share $omega] R x
        set L [expr {$x/$omega}]
    }
    dict create L $L R $R Ldc $ldc Rdc $rdc f $f \
        segments [llength [segments $path]] filaments [llength $filaments]
}

# DC mutual inductance of two paths, each with its own DC division
proc inductance::mutual {first second args} {
    variable scale
    set count [dict get [options $args] -filaments]
    set one [filaments $first $count]
    set two [filaments $second $count]
    lassign [shares $one] resistance share_one
    lassign [shares $two] resistance share_two
    expr {$scale*[form [cross $one $two] $share_one $share_two]}
}

# centreline length of a path in metres
proc inductance::length {path} {
    set total 0.0
    foreach item [segments $path] {
        lassign $item x0 y0 x1 y1
        set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
    }
    expr {$total*1.0e-6}
}
