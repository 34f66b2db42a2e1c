# Common-denominator Pade fit of one piece

package require math::linearalgebra

namespace eval ::reliq::pade {
    variable pivot_ratio 1e-12
    variable condition_max 1e10
    variable root_steps 400
}

# roots of a monic real polynomial, coefficients lowest order first (Aberth iteration)
proc ::reliq::pade::roots {coefficients} {
    variable root_steps
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        return {}
    }
    set lead [lindex $coefficients end]
    set poly {}
    foreach c $coefficients {
        lappend poly [list [expr {double($c) / $lead}] 0.0]
    }
    set derivative {}
    for {set i 1} {$i <= $degree} {incr i} {
        lappend derivative [::reliq::cx::scale [lindex $poly $i] $i]
    }

    # start on a circle of the Cauchy bound, turned off the real axis
    set bound 0.0
    foreach c [lrange $poly 0 end-1] {
        set bound [expr {max($bound, [::reliq::cx::abs $c])}]
    }
    set radius [expr {1.0 + $bound}]
    set z {}
    for {set i 0} {$i < $degree} {incr i} {
        set angle [expr {2 * acos(-1) * $i / $degree + 0.4}]
        lappend z [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }

    # iterate a fixed number of steps at most
    set converged 0
    for {set step 0} {$step < $root_steps && !$converged} {incr step} {
        set converged 1
        for {set i 0} {$i < $degree} {incr i} {
            set zi [lindex $z $i]
            set p [::reliq::cx::polyval $poly $zi]
            if {[::reliq::cx::abs $p] == 0.0} {
                continue
            }
            set ratio [::reliq::cx::div $p [::reliq::cx::polyval $derivative $zi]]
            set sum {0.0 0.0}
            for {set l 0} {$l < $degree} {incr l} {
                if {$l != $i} {
                    set sum [::reliq::cx::add $sum [::reliq::cx::div {1.0 0.0} [::reliq::cx::sub $zi [lindex $z $l]]]]
                }
            }
            set denominator [::reliq::cx::sub {1.0 0.0} [::reliq::cx::mul $ratio $sum]]
            set move [::reliq::cx::div $ratio $denominator]
            lset z $i [::reliq::cx::sub $zi $move]
            if {[::reliq::cx::abs $move] > 1e-15 * max(1.0, [::reliq::cx::abs $zi])} {
                set converged 0
            }
        }
    }
    if {!$converged} {
        error "root finder did not converge in $root_steps steps on [list $coefficients]"
    }

    # make near-real roots real
    set result {}
    foreach zi $z {
        lassign $zi re im
        if {abs($im) <= 1e-12 * max(1.0, abs($re))} {
            set im 0.0
        }
        lappend result [list $re $im]
    }
    return [SortPoles $result]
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
    set c [::math::linearalgebra::solvePGauss $hankel $rhs]

    # poles are the reciprocals of the roots
    set x [roots [concat $c 1.0]]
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
    return [list [SortPoles $poles] $t0 {} [condition $hankel]]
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

# fit one piece: common poles at its driving port, residues of every pair
#
# The order starts at min(q_max, capacitive internal nodes) and steps down on a pole that is not
# in the left half-plane, a small pivot, a large condition, or a real part of Y that is not
# positive semidefinite. A piece without internal capacitance is exact at q = 0; one with
# capacitance never goes below q = 1.
proc ::reliq::pade::fit {piece moments driving qMax} {
    set ports [dict get $piece ports]
    set capacitive [dict get $piece capacitive]
    set fit [dict create ports $ports driving $driving q 0 t0 1.0 poles {} \
        residues {} direct {} steps {} condition 1.0]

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
            return $fit
        }
        lappend steps "q = $q: $reason"
    }
    error "no stable order for the piece with ports [list $ports]: [join $steps {; }]"
}
