# Common-denominator Pade fit of one piece

package require math::linearalgebra

namespace eval ::reliq::pade {
    variable pivot_ratio 1e-12
    variable condition_max 1e10
    variable polish_steps 8
    variable polish_tolerance 1e-13
    variable backward_max 1e-10
    variable rebuild_max 1e-9

    # The limit of macro_yparam_pct (5 %) over sqrt(2). The entries of the pieces at a port add up,
    # and RC admittances lie in the first quadrant, so the net's entry is at least 1/sqrt(2) of the
    # sum of their sizes and a net of accepted pieces stays within 5 %.
    variable accept_pct [expr {5.0 / sqrt(2.0)}]
}

# roots of a real polynomial of degree 4 or less, coefficients lowest order first
#
# The closed forms lose the small roots when the roots spread over decades, so the largest root
# is taken first, polished and divided out from the constant term, and the rest is solved again.
# All roots are then polished together by a bounded number of Newton steps on the original
# polynomial. Each root must satisfy it to a backward error of backward_max and the roots must
# rebuild its coefficients, otherwise the finder fails with the coefficients in its message.
proc ::reliq::pade::roots {coefficients} {
    # check the coefficients
    foreach c $coefficients {
        if {![string is double -strict $c] || [catch {expr {$c * 0.0}}]} {
            error "root finder: coefficient [list $c] is not a finite number in [list $coefficients]"
        }
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree > 4} {
        error "root finder: degree $degree is above 4 in [list $coefficients]"
    }
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients end]
    if {$lead == 0.0} {
        error "root finder: leading coefficient is zero in [list $coefficients]"
    }
    set monic [lmap c $coefficients {expr {double($c) / $lead}}]

    # roots at zero
    set found {}
    set work $monic
    while {[llength $work] > 1 && [lindex $work 0] == 0.0} {
        lappend found {0.0 0.0}
        set work [lrange $work 1 end]
    }

    # largest root first, divided out from the constant term
    while {[llength $work] > 3} {
        set largest {}
        foreach z [Closed $work] {
            if {$largest eq "" || [::reliq::cx::abs $z] > [::reliq::cx::abs $largest]} {
                set largest $z
            }
        }
        lassign [Polish $work $largest] re im
        if {$im == 0.0} {
            lappend found [list $re 0.0]
            set work [Deflate $work [list [expr {-$re}] 1.0]]
        } else {
            lappend found [list $re $im] [list $re [expr {-$im}]]
            set work [Deflate $work [list [expr {$re * $re + $im * $im}] [expr {-2.0 * $re}] 1.0]]
        }
    }
    if {[llength $work] > 1} {
        lappend found {*}[Closed $work]
    }

    # polish on the original and check
    lassign [Settle $monic $found] status result
    if {$status ne "ok"} {
        error "root finder: $result in [list $coefficients]"
    }

    # make near-real roots real
    set real {}
    foreach z $result {
        lassign $z re im
        if {abs($im) <= 1e-12 * max(1.0, abs($re))} {
            set im 0.0
        }
        lappend real [list $re $im]
    }
    return [SortPoles $real]
}

# polished roots from start values, as {ok roots} or {failed reason}
proc ::reliq::pade::Settle {monic starts} {
    variable backward_max
    set reals {}
    set uppers {}
    foreach z $starts {
        lassign $z re im
        if {$im == 0.0} {
            lappend reals [list $re 0.0]
        } elseif {$im > 0.0} {
            lappend uppers $z
        }
    }
    set roots [PolishAll $monic $reals $uppers]

    # check each root and the rebuilt coefficients
    foreach z $roots {
        set error [BackwardError $monic $z]
        if {!($error <= $backward_max)} {
            return [list failed [format "root %.6g%+.6gj leaves a backward error of %.3g (limit %.3g)" \
                {*}$z $error $backward_max]]
        }
    }
    set mismatch [RebuildError $monic $roots]
    if {$mismatch ne ""} {
        return [list failed "the roots do not rebuild the polynomial ($mismatch)"]
    }
    return [list ok $roots]
}

# start values of every root of a monic polynomial of degree 1 to 4
proc ::reliq::pade::Closed {monic} {
    switch -- [llength $monic] {
        2 { return [list [list [expr {-[lindex $monic 0]}] 0.0]] }
        3 { return [Quadratic [lindex $monic 1] [lindex $monic 0]] }
        4 { return [Cubic [lindex $monic 2] [lindex $monic 1] [lindex $monic 0]] }
        5 { return [Quartic [lindex $monic 3] [lindex $monic 2] [lindex $monic 1] [lindex $monic 0]] }
    }
    error "root finder: no closed form for degree [expr {[llength $monic] - 1}]"
}

# roots of x^2 + b x + c
proc ::reliq::pade::Quadratic {b c} {
    set discriminant [expr {$b * $b - 4.0 * $c}]
    if {$discriminant < 0.0} {
        set re [expr {-0.5 * $b}]
        set im [expr {0.5 * sqrt(-$discriminant)}]
        return [list [list $re $im] [list $re [expr {-$im}]]]
    }

    # the larger root without cancellation, the smaller from the product
    set large [expr {-0.5 * ($b + ($b < 0.0 ? -1.0 : 1.0) * sqrt($discriminant))}]
    if {$large == 0.0} {
        return {{0.0 0.0} {0.0 0.0}}
    }
    return [list [list $large 0.0] [list [expr {$c / $large}] 0.0]]
}

# roots of x^3 + a x^2 + b x + c
proc ::reliq::pade::Cubic {a b c} {
    set shift [expr {$a / 3.0}]
    set q [expr {($a * $a - 3.0 * $b) / 9.0}]
    set r [expr {(2.0 * $a * $a * $a - 9.0 * $a * $b + 27.0 * $c) / 54.0}]
    set q3 [expr {$q * $q * $q}]

    # three real roots
    if {$r * $r < $q3} {
        set cosine [expr {max(-1.0, min(1.0, $r / sqrt($q3)))}]
        set theta [expr {acos($cosine)}]
        set factor [expr {-2.0 * sqrt($q)}]
        set roots {}
        foreach k {0 1 2} {
            lappend roots [list [expr {$factor * cos(($theta + 2.0 * acos(-1.0) * $k) / 3.0) - $shift}] 0.0]
        }
        return $roots
    }

    # one real root and a pair
    set u [expr {-($r < 0.0 ? -1.0 : 1.0) * pow(abs($r) + sqrt($r * $r - $q3), 1.0 / 3.0)}]
    set v [expr {$u == 0.0 ? 0.0 : $q / $u}]
    set re [expr {-0.5 * ($u + $v) - $shift}]
    set im [expr {0.5 * sqrt(3.0) * ($u - $v)}]
    return [list [list [expr {$u + $v - $shift}] 0.0] [list $re $im] [list $re [expr {-$im}]]]
}

# roots of x^4 + a x^3 + b x^2 + c x + d by Ferrari's resolvent cubic
proc ::reliq::pade::Quartic {a b c d} {
    # depressed quartic y^4 + p y^2 + q y + r, x = y - a/4
    set shift [expr {$a / 4.0}]
    set p [expr {$b - 6.0 * $shift * $shift}]
    set q [expr {$c - 2.0 * $b * $shift + 8.0 * $shift * $shift * $shift}]
    set r [expr {$d - $c * $shift + $b * $shift * $shift - 3.0 * $shift * $shift * $shift * $shift}]

    # largest real root m of the resolvent, for (y^2 + m)^2 = (2m - p) y^2 - q y + m^2 - r
    set resolvent [list [expr {(4.0 * $p * $r - $q * $q) / 8.0}] [expr {-$r}] [expr {-0.5 * $p}] 1.0]
    set m {}
    foreach z [Closed $resolvent] {
        if {[lindex $z 1] == 0.0 && ($m eq "" || [lindex $z 0] > $m)} {
            set m [lindex $z 0]
        }
    }
    set m [lindex [Polish $resolvent [list $m 0.0]] 0]

    # two quadratics in y, or one in y^2 when the odd term vanishes
    set ys {}
    if {$q == 0.0 || 2.0 * $m - $p <= 0.0} {
        foreach z [Quadratic $p $r] {
            set w [Sqrt $z]
            lappend ys $w [::reliq::cx::scale $w -1.0]
        }
    } else {
        set s [expr {sqrt(2.0 * $m - $p)}]
        set ys [concat [Quadratic $s [expr {$m - $q / (2.0 * $s)}]] [Quadratic [expr {-$s}] [expr {$m + $q / (2.0 * $s)}]]]
    }
    lmap y $ys {list [expr {[lindex $y 0] - $shift}] [lindex $y 1]}
}

# principal square root of a complex number
proc ::reliq::pade::Sqrt {z} {
    lassign $z re im
    set magnitude [expr {hypot($re, $im)}]
    set root [expr {sqrt(0.5 * ($magnitude + $re))}]
    set other [expr {sqrt(max(0.0, 0.5 * ($magnitude - $re)))}]
    list $root [expr {$im < 0.0 ? -$other : $other}]
}

# value and slope of a real polynomial at a complex point
proc ::reliq::pade::Evaluate {poly z} {
    lassign $z x y
    set vr 0.0
    set vi 0.0
    set dr 0.0
    set di 0.0
    foreach c [lreverse $poly] {
        set next [expr {$dr * $x - $di * $y + $vr}]
        set di [expr {$dr * $y + $di * $x + $vi}]
        set dr $next
        set next [expr {$vr * $x - $vi * $y + $c}]
        set vi [expr {$vr * $y + $vi * $x}]
        set vr $next
    }
    list [list $vr $vi] [list $dr $di]
}

# Newton steps on a root, at most polish_steps, keeping the point of least residual
proc ::reliq::pade::Polish {poly z} {
    variable polish_steps
    variable polish_tolerance
    lassign [Evaluate $poly $z] value slope
    set best $z
    set bestResidual [::reliq::cx::abs $value]
    for {set step 0} {$step < $polish_steps && $bestResidual > 0.0} {incr step} {
        if {[::reliq::cx::abs $slope] == 0.0} {
            break
        }
        set move [::reliq::cx::div $value $slope]
        set z [::reliq::cx::sub $z $move]
        lassign [Evaluate $poly $z] value slope
        set residual [::reliq::cx::abs $value]
        if {$residual < $bestResidual} {
            set best $z
            set bestResidual $residual
        }
        if {[::reliq::cx::abs $move] <= $polish_tolerance * [::reliq::cx::abs $z]} {
            break
        }
    }
    return $best
}

# Newton steps on every root at once, each against the others (Aberth's correction)
#
# Polishing each root alone can draw two start values in a cluster onto one root and lose
# another. The correction keeps them apart. The steps are bounded, and the set with the least
# worst backward error is kept.
proc ::reliq::pade::PolishAll {poly reals uppers} {
    variable polish_steps
    variable polish_tolerance
    set roots [Conjugates $reals $uppers]
    set best $roots
    set bestError [WorstBackwardError $poly $roots]
    set realCount [llength $reals]
    set upperCount [llength $uppers]
    for {set step 0} {$step < $polish_steps && $bestError > 0.0} {incr step} {
        set moves {}
        set largestMove 0.0
        for {set i 0} {$i < $realCount + $upperCount} {incr i} {
            set z [lindex $roots $i]
            lassign [Evaluate $poly $z] value slope
            if {[::reliq::cx::abs $value] == 0.0} {
                lappend moves {0.0 0.0}
                continue
            }
            set sum {0.0 0.0}
            for {set l 0} {$l < [llength $roots]} {incr l} {
                set gap [::reliq::cx::sub $z [lindex $roots $l]]
                if {$l != $i && [::reliq::cx::abs $gap] > 0.0} {
                    set sum [::reliq::cx::add $sum [::reliq::cx::div {1.0 0.0} $gap]]
                }
            }
            set denominator [::reliq::cx::sub $slope [::reliq::cx::mul $value $sum]]
            if {[::reliq::cx::abs $denominator] == 0.0} {
                lappend moves {0.0 0.0}
                continue
            }
            set move [::reliq::cx::div $value $denominator]
            lappend moves $move
            set largestMove [expr {max($largestMove, [::reliq::cx::abs $move] / max([::reliq::cx::abs $z], 1e-300))}]
        }

        # apply the steps, reals kept real
        set reals {}
        set uppers {}
        foreach z [lrange $roots 0 [expr {$realCount + $upperCount - 1}]] move $moves {
            lassign [::reliq::cx::sub $z $move] re im
            if {[llength $reals] < $realCount} {
                lappend reals [list $re 0.0]
            } else {
                lappend uppers [list $re [expr {abs($im)}]]
            }
        }
        set roots [Conjugates $reals $uppers]
        set error [WorstBackwardError $poly $roots]
        if {$error < $bestError} {
            set best $roots
            set bestError $error
        }
        if {$largestMove <= $polish_tolerance} {
            break
        }
    }
    return $best
}

# real roots, then the upper roots of the pairs, then their conjugates
proc ::reliq::pade::Conjugates {reals uppers} {
    concat $reals $uppers [lmap z $uppers {list [lindex $z 0] [expr {-[lindex $z 1]}]}]
}

proc ::reliq::pade::WorstBackwardError {poly roots} {
    set worst 0.0
    foreach z $roots {
        set worst [expr {max($worst, [BackwardError $poly $z])}]
    }
    return $worst
}

# quotient of a monic polynomial by a monic factor, divided from the constant term
#
# Dividing from the constant term keeps the smaller roots of the quotient accurate when the factor
# holds the largest root.
proc ::reliq::pade::Deflate {poly factor} {
    set n [expr {[llength $poly] - [llength $factor]}]
    set f0 [lindex $factor 0]
    set quotient {}
    for {set k 0} {$k <= $n} {incr k} {
        set sum [lindex $poly $k]
        for {set i 1} {$i < [llength $factor] && $k - $i >= 0} {incr i} {
            set sum [expr {$sum - [lindex $factor $i] * [lindex $quotient [expr {$k - $i}]]}]
        }
        lappend quotient [expr {$sum / $f0}]
    }
    set top [lindex $quotient end]
    lmap value $quotient {expr {$value / $top}}
}

# |p(z)| over the sum of |a_i| |z|^i
proc ::reliq::pade::BackwardError {poly z} {
    set scale [BackwardScale $poly $z]
    set residual [::reliq::cx::abs [lindex [Evaluate $poly $z] 0]]
    if {$scale == 0.0} {
        return $residual
    }
    expr {$residual / $scale}
}

proc ::reliq::pade::BackwardScale {poly z} {
    set size [::reliq::cx::abs $z]
    set scale 0.0
    set power 1.0
    foreach c $poly {
        set scale [expr {$scale + abs($c) * $power}]
        set power [expr {$power * $size}]
    }
    return $scale
}

# the worst coefficient of prod (x - root) against the polynomial, or empty
#
# Each coefficient is compared on its own scale, the same product over |root|, so that roots
# spread over decades are judged on every coefficient. A root in a tight cluster is only known
# to the radius where rounding in p(z) hides its slope, so that radius is allowed for too. One
# root found twice and another lost still fails, unless the two lie within that radius.
proc ::reliq::pade::RebuildError {poly roots} {
    variable rebuild_max
    set degree [expr {[llength $poly] - 1}]
    if {[llength $roots] != $degree} {
        return "[llength $roots] roots for degree $degree"
    }

    # rebuilt coefficients, their scale, and the scale without each root
    set product [Expand $roots]
    set scale [ExpandMagnitudes [lmap root $roots {::reliq::cx::abs $root}]]
    set allowed [lmap size $scale {expr {$rebuild_max * $size}}]
    for {set i 0} {$i < $degree} {incr i} {
        set root [lindex $roots $i]
        lassign [Evaluate $poly $root] value slope
        set slopeSize [::reliq::cx::abs $slope]
        set evaluation [expr {1e-15 * [BackwardScale $poly $root]}]
        if {$slopeSize == 0.0} {
            return "a root at [format %.6g%+.6gj {*}$root] with zero slope"
        }
        set radius [expr {100.0 * $evaluation / $slopeSize}]
        set others [ExpandMagnitudes [lmap other [lreplace $roots $i $i] {::reliq::cx::abs $other}]]
        for {set k 0} {$k < $degree} {incr k} {
            lset allowed $k [expr {[lindex $allowed $k] + $radius * [lindex $others $k]}]
        }
    }

    foreach c $poly rebuilt $product limit $allowed {
        set difference [::reliq::cx::abs [::reliq::cx::sub $rebuilt [list $c 0.0]]]
        if {$difference > $limit} {
            return [format "coefficient %.12g against %.12g" [lindex $rebuilt 0] $c]
        }
    }
    return {}
}

# complex coefficients, lowest order first, of prod (x - root)
proc ::reliq::pade::Expand {roots} {
    set product {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $product] + 1}] {0.0 0.0}]
        for {set i 0} {$i < [llength $product]} {incr i} {
            set c [lindex $product $i]
            lset next [expr {$i + 1}] [::reliq::cx::add [lindex $next [expr {$i + 1}]] $c]
            lset next $i [::reliq::cx::sub [lindex $next $i] [::reliq::cx::mul $c $root]]
        }
        set product $next
    }
    return $product
}

# coefficients of prod (x + size), lowest order first
proc ::reliq::pade::ExpandMagnitudes {sizes} {
    set product {1.0}
    foreach size $sizes {
        set next [lrepeat [expr {[llength $product] + 1}] 0.0]
        for {set i 0} {$i < [llength $product]} {incr i} {
            set c [lindex $product $i]
            lset next [expr {$i + 1}] [expr {[lindex $next [expr {$i + 1}]] + $c}]
            lset next $i [expr {[lindex $next $i] + $c * $size}]
        }
        set product $next
    }
    return $product
}

# poles sorted by magnitude, then by imaginary part, so equal inputs give one order
proc ::reliq::pade::SortPoles {poles} {
    lsort -command ::reliq::pade::ComparePoles $poles
}

proc ::reliq::pade::ComparePoles {a b} {
    set ma [::reliq::cx::abs $a]
    set mb [::reliq::cx::abs $b]
    if {$ma < $mb * (1 - 1e-12)} {
        return -1
    }
    if {$mb < $ma * (1 - 1e-12)} {
        return 1
    }
    set ia [lindex $a 1]
    set ib [lindex $b 1]
    expr {$ia < $ib ? -1 : ($ia > $ib ? 1 : 0)}
}

# reason to refuse the Hankel matrix by its pivots, or empty
proc ::reliq::pade::pivot_check {matrix} {
    variable pivot_ratio
    set lu $matrix
    ::math::linearalgebra::dgetrf lu
    set largest 0.0
    set smallest Inf
    for {set i 0} {$i < [llength $lu]} {incr i} {
        set value [expr {abs([lindex $lu $i $i])}]
        set largest [expr {max($largest, $value)}]
        set smallest [expr {min($smallest, $value)}]
    }
    if {$largest == 0.0 || $smallest < $pivot_ratio * $largest} {
        return [format "pivot ratio %.3g below %.3g" [expr {$largest == 0.0 ? 0.0 : $smallest / $largest}] $pivot_ratio]
    }
    return {}
}

# condition estimate from the singular values
proc ::reliq::pade::condition {matrix} {
    if {[llength $matrix] == 1} {
        return 1.0
    }
    lassign [::math::linearalgebra::determineSVD $matrix] u singular v
    set largest 0.0
    set smallest Inf
    foreach s $singular {
        set largest [expr {max($largest, abs($s))}]
        set smallest [expr {min($smallest, abs($s))}]
    }
    if {$smallest == 0.0} {
        return Inf
    }
    expr {$largest / $smallest}
}

proc ::reliq::pade::condition_check {matrix} {
    variable condition_max
    set value [condition $matrix]
    if {$value > $condition_max} {
        return [format "condition %.3g above %.3g" $value $condition_max]
    }
    return {}
}

# scaled poles from the driving-point moments at order q, or a reason to step down
proc ::reliq::pade::poles_at {moments q} {
    set m1 [lindex $moments 1]
    set m2q [lindex $moments [expr {2 * $q}]]
    if {$m1 == 0.0 || $m2q == 0.0} {
        return [list {} {} "moment m1 or m[expr {2 * $q}] is zero"]
    }

    # balance the moments by t0
    set t0 [expr {pow(abs($m2q / $m1), 1.0 / (2 * $q - 1))}]
    set mu {}
    for {set n 0} {$n <= 2 * $q} {incr n} {
        lappend mu [expr {[lindex $moments $n] / pow($t0, $n)}]
    }

    # Hankel system of the denominator
    set hankel {}
    set rhs {}
    for {set r 0} {$r < $q} {incr r} {
        set row {}
        for {set c 0} {$c < $q} {incr c} {
            lappend row [lindex $mu [expr {$r + $c + 1}]]
        }
        lappend hankel $row
        lappend rhs [expr {-[lindex $mu [expr {$r + $q + 1}]]}]
    }
    foreach check {pivot_check condition_check} {
        set reason [$check $hankel]
        if {$reason ne ""} {
            return [list {} $t0 $reason]
        }
    }

    # solve and find the roots; a failure of either is a reason to step down
    if {[catch {
        set c [::math::linearalgebra::solvePGauss $hankel $rhs]
        set x [roots [concat $c 1.0]]
    } message]} {
        return [list {} $t0 "denominator roots not found: $message"]
    }

    # poles are the reciprocals of the roots
    set poles {}
    foreach root $x {
        if {[::reliq::cx::abs $root] < 1e-12} {
            return [list {} $t0 "a pole at infinity"]
        }
        set pole [::reliq::cx::div {1.0 0.0} $root]
        if {[lindex $pole 0] >= 0.0} {
            return [list {} $t0 [format "pole %.4g%+.4gj in the right half-plane or on the axis" \
                [expr {[lindex $pole 0] / $t0}] [expr {[lindex $pole 1] / $t0}]]]
        }
        lappend poles $pole
    }
    set poles [SortPoles $poles]

    # coinciding poles leave the residue solve singular
    foreach a [lrange $poles 0 end-1] b [lrange $poles 1 end] {
        if {[::reliq::cx::abs [::reliq::cx::sub $a $b]] <= 1e-9 * [::reliq::cx::abs $a]} {
            return [list {} $t0 [format "poles %.6g%+.6gj and %.6g%+.6gj coincide" \
                [expr {[lindex $a 0] / $t0}] [expr {[lindex $a 1] / $t0}] \
                [expr {[lindex $b 0] / $t0}] [expr {[lindex $b 1] / $t0}]]]
        }
    }
    return [list $poles $t0 {} [condition $hankel]]
}

# residues and direct term of one pair for fixed scaled poles
proc ::reliq::pade::residues {moments poles t0} {
    set q [llength $poles]
    set x {}
    foreach pole $poles {
        lappend x [::reliq::cx::div {1.0 0.0} $pole]
    }

    # Vandermonde system on m1..mq
    set matrix {}
    set rhs {}
    for {set n 1} {$n <= $q} {incr n} {
        set row {}
        foreach xi $x {
            set power {1.0 0.0}
            for {set e 1} {$e < $n} {incr e} {
                set power [::reliq::cx::mul $power $xi]
            }
            lappend row $power
        }
        lappend matrix $row
        lappend rhs [list [expr {[lindex $moments $n] / pow($t0, $n)}] 0.0]
    }
    set r [::reliq::cx::solve $matrix $rhs]

    # residues k' = -r lambda^2, and d from the DC moment
    set residues {}
    set direct [lindex $moments 0]
    foreach ri $r pole $poles {
        set k [::reliq::cx::scale [::reliq::cx::mul $ri [::reliq::cx::mul $pole $pole]] -1.0]
        lappend residues $k
        set direct [expr {$direct + [lindex [::reliq::cx::div $k $pole] 0]}]
    }
    return [list $residues $direct]
}

# the pole index of the largest DC contribution |k/p|
proc ::reliq::pade::dominant {residues poles} {
    set best -1
    set bestValue -1.0
    set i 0
    foreach k $residues pole $poles {
        set value [::reliq::cx::abs [::reliq::cx::div $k $pole]]
        if {$value > $bestValue} {
            set best $i
            set bestValue $value
        }
        incr i
    }
    return $best
}

# admittance of one pair at s' (scaled), without the port capacitance
proc ::reliq::pade::value {fit p j s} {
    set y [list [dict get $fit direct $p,$j] 0.0]
    foreach k [dict get $fit residues $p,$j] pole [dict get $fit poles] {
        set y [::reliq::cx::add $y [::reliq::cx::div $k [::reliq::cx::sub $s $pole]]]
    }
    return $y
}

# reason why Re Y is not positive semidefinite somewhere, or empty
proc ::reliq::pade::passivity_check {fit} {
    set ports [dict get $fit ports]
    set poles [dict get $fit poles]
    set low Inf
    set high 0.0
    foreach pole $poles {
        set low [expr {min($low, [::reliq::cx::abs $pole])}]
        set high [expr {max($high, [::reliq::cx::abs $pole])}]
    }
    set omegas {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend omegas [expr {0.01 * $low * pow(1e4 * $high / $low, $i / 40.0)}]
    }
    lappend omegas Inf

    foreach omega $omegas {
        # symmetric part of Re Y
        set real [dict create]
        foreach p $ports {
            foreach j $ports {
                if {$omega == Inf} {
                    dict set real $p,$j [dict get $fit direct $p,$j]
                } else {
                    dict set real $p,$j [lindex [value $fit $p $j [list 0.0 $omega]] 0]
                }
            }
        }
        set matrix {}
        foreach p $ports {
            set row {}
            foreach j $ports {
                lappend row [expr {([dict get $real $p,$j] + [dict get $real $j,$p]) / 2.0}]
            }
            lappend matrix $row
        }

        # LDL^T pivots must not go negative
        set n [llength $ports]
        set scale 0.0
        for {set i 0} {$i < $n} {incr i} {
            set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
        }
        for {set k 0} {$k < $n} {incr k} {
            set pivot [lindex $matrix $k $k]
            if {$pivot < -1e-9 * $scale} {
                set where [expr {$omega == Inf ? "infinite frequency" : [format "%.3g rad/s" [expr {$omega / [dict get $fit t0]}]]}]
                return "real part of Y not positive semidefinite at $where"
            }
            if {$pivot <= 1e-12 * $scale} {
                continue
            }
            for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
                set f [expr {[lindex $matrix $r $k] / $pivot}]
                for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
                    lset matrix $r $c [expr {[lindex $matrix $r $c] - $f * [lindex $matrix $k $c]}]
                }
            }
        }
    }
    return {}
}

# worst error of a fit against the piece's exact y_pj, as {percent p j omega}
#
# exact holds the angular frequencies under omegas and, under values, the exact y_pj of every
# pair at each of them, as moments::admittance gives them. The error of a pair is the bench's,
# |y_fit - y_exact| / sqrt(|y_pp| |y_jj|), on the piece's own y_pp and y_jj.
proc ::reliq::pade::accuracy {fit exact} {
    set ports [dict get $fit ports]
    set omegas [dict get $exact omegas]
    set values [dict get $exact values]
    set t0 [dict get $fit t0]
    foreach p $ports {
        foreach j $ports {
            if {![dict exists $values $p,$j] || [llength [dict get $values $p,$j]] != [llength $omegas]} {
                error "accuracy: the exact values give no y at every frequency for the pair $p,$j"
            }
        }
    }
    set worst [list -1.0 {} {} {}]
    set k 0
    foreach omega $omegas {
        foreach p $ports {
            foreach j $ports {
                set scale [expr {sqrt([::reliq::cx::abs [lindex [dict get $values $p,$p] $k]] \
                    * [::reliq::cx::abs [lindex [dict get $values $j,$j] $k]])}]
                if {!($scale > 0.0)} {
                    error "accuracy: y$p$p or y$j$j of the piece is zero at [format %.4g $omega] rad/s"
                }
                set difference [::reliq::cx::sub [value $fit $p $j [list 0.0 [expr {$omega * $t0}]]] \
                    [lindex [dict get $values $p,$j] $k]]
                set pct [expr {100.0 * [::reliq::cx::abs $difference] / $scale}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $p $j $omega]
                }
            }
        }
        incr k
    }
    return $worst
}

# fit one piece: common poles at its driving port, residues of every pair
#
# The order starts at min(q_max, capacitive internal nodes) and steps down on a pole that is not
# in the left half-plane, a small pivot, a large condition, or a real part of Y that is not
# positive semidefinite. A piece without internal capacitance is exact at q = 0; one with
# capacitance never goes below q = 1. Given the piece's exact y_pj, the fit that passes these
# tests is accepted only when its error stays within accept_pct, and the caller splits a piece
# that is not accepted.
proc ::reliq::pade::fit {piece moments driving qMax {exact {}}} {
    variable accept_pct
    set ports [dict get $piece ports]
    set capacitive [dict get $piece capacitive]
    set fit [dict create ports $ports driving $driving q 0 t0 1.0 poles {} \
        residues {} direct {} steps {} condition 1.0 accepted 1]

    # direct conductances only
    if {$capacitive == 0} {
        foreach p $ports {
            foreach j $ports {
                dict set fit direct $p,$j [lindex [dict get $moments $p,$j] 0]
                dict set fit residues $p,$j {}
            }
        }
        dict set fit reason "no internal capacitance, exact"
        return $fit
    }

    set steps {}
    for {set q [expr {min($qMax, $capacitive)}]} {$q >= 1} {incr q -1} {
        lassign [poles_at [dict get $moments $driving,$driving] $q] poles t0 reason condition
        if {$reason eq ""} {
            dict set fit q $q
            dict set fit t0 $t0
            dict set fit poles $poles
            dict set fit condition $condition
            foreach p $ports {
                foreach j $ports {
                    lassign [residues [dict get $moments $p,$j] $poles $t0] k d
                    dict set fit residues $p,$j $k
                    dict set fit direct $p,$j $d
                }
            }
            set reason [passivity_check $fit]
        }
        if {$reason eq ""} {
            dict set fit steps $steps
            dict set fit reason [expr {[llength $steps] ? "stepped down from q = [expr {min($qMax, $capacitive)}]" : "q = min(q_max, capacitive internal nodes)"}]

            # judge the fit against the exact piece
            if {[dict size $exact] > 0} {
                set worst [accuracy $fit $exact]
                dict set fit accuracy $worst
                dict set fit accepted [expr {[lindex $worst 0] <= $accept_pct}]
            }
            return $fit
        }
        lappend steps "q = $q: $reason"
    }
    error "no stable order for the piece with ports [list $ports]: [join $steps {; }]"
}
