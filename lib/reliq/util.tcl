# Complex numbers and small helpers

namespace eval ::reliq::cx {}

# complex numbers are lists {re im}
proc ::reliq::cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::reliq::cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::reliq::cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::reliq::cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

proc ::reliq::cx::scale {a f} {
    list [expr {[lindex $a 0] * $f}] [expr {[lindex $a 1] * $f}]
}

proc ::reliq::cx::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::reliq::cx::re {a} {
    lindex $a 0
}

proc ::reliq::cx::im {a} {
    lindex $a 1
}

proc ::reliq::cx::real {x} {
    list [expr {double($x)}] 0.0
}

# evaluate a polynomial, coefficients lowest order first
proc ::reliq::cx::polyval {coefficients x} {
    set value {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set value [add [mul $value $x] $c]
    }
    return $value
}

# solve a small dense complex system by Gaussian elimination with partial pivoting
proc ::reliq::cx::solve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        # pick the pivot row
        set best $k
        set bestAbs [abs [lindex $matrix $k $k]]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set a [abs [lindex $matrix $r $k]]
            if {$a > $bestAbs} {
                set best $r
                set bestAbs $a
            }
        }
        if {$bestAbs == 0.0} {
            error "singular complex system"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $best]
            lset rhs $best $value
        }

        # eliminate below the pivot
        set pivot [lindex $matrix $k $k]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set f [div [lindex $matrix $r $k] $pivot]
            for {set c $k} {$c < $n} {incr c} {
                lset matrix $r $c [sub [lindex $matrix $r $c] [mul $f [lindex $matrix $k $c]]]
            }
            lset rhs $r [sub [lindex $rhs $r] [mul $f [lindex $rhs $k]]]
        }
    }

    # back-substitute
    set x [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [sub $sum [mul [lindex $matrix $k $c] [lindex $x $c]]]
        }
        lset x $k [div $sum [lindex $matrix $k $k]]
    }
    return $x
}

namespace eval ::reliq::util {}

# spice-safe node name of a pin such as u0:Y
proc ::reliq::util::node_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ clean
    return $clean
}

# format a number with enough digits for a round trip
proc ::reliq::util::num {x} {
    format %.10g $x
}
