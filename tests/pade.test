# Pade fit tests

source [file join [file dirname [info script]] helpers.tcl]

# moments of d + sum k/(s - p)
proc synth {d residues poles count} {
    set m0 $d
    foreach k $residues p $poles {
        set m0 [expr {$m0 - $k / $p}]
    }
    set moments [list $m0]
    for {set n 1} {$n <= $count} {incr n} {
        set sum 0.0
        foreach k $residues p $poles {
            set sum [expr {$sum - $k * pow($p, -($n + 1))}]
        }
        lappend moments $sum
    }
    return $moments
}

puts "pade: order and step-down"

test rhp-steps-down "a q_max fit with a right-half-plane pole steps down to a stable order" -body {
    set moments [synth 1e-3 {-1e5 -4e5 -1e3} {-1e9 -5e9 2e9} 6]
    set fit [::reliq::pade::fit {ports {0} capacitive 3} [dict create 0,0 $moments] 0 3]
    set stable 1
    foreach pole [dict get $fit poles] {
        if {[lindex $pole 0] >= 0} {
            set stable 0
        }
    }
    list [dict get $fit q] $stable [string match "*right half-plane*" [dict get $fit steps]]
} -result {2 1 1}

test exact-two-poles "two true poles are found exactly" -body {
    set moments [synth 2e-4 {-3e5 -7e4} {-2e9 -3e10} 4]
    set fit [::reliq::pade::fit {ports {0} capacitive 5} [dict create 0,0 $moments] 0 2]
    set t0 [dict get $fit t0]
    lmap pole [dict get $fit poles] {format %.6g [expr {[lindex $pole 0] / $t0}]}
} -result {-2e+09 -3e+10}

test rank-one-steps-down "a one-pole response fitted at q = 2 fails the pivot check and steps down" -body {
    set moments [synth 1e-3 {-5e5} {-1e9} 4]
    set fit [::reliq::pade::fit {ports {0} capacitive 4} [dict create 0,0 $moments] 0 2]
    list [dict get $fit q] [string match "*pivot ratio*" [dict get $fit steps]]
} -result {1 1}

puts "pade: limits, just inside and just past"

test pivot-inside "a pivot ratio just above 1e-12 passes" -body {
    ::reliq::pade::pivot_check {{1.0 0.0} {0.0 1.01e-12}}
} -result {}

test pivot-past "a pivot ratio just below 1e-12 steps down" -body {
    ::reliq::pade::pivot_check {{1.0 0.0} {0.0 0.99e-12}}
} -match glob -result {pivot ratio 9.9e-13 below 1e-12}

test condition-inside "a condition just below 1e10 passes" -body {
    ::reliq::pade::condition_check {{1.0 0.0} {0.0 1.01e-10}}
} -result {}

test condition-past "a condition just above 1e10 steps down" -body {
    ::reliq::pade::condition_check {{1.0 0.0} {0.0 0.99e-10}}
} -result {condition 1.01e+10 above 1e+10}

test condition-offdiagonal "the condition of a full matrix is the ratio of its singular values" -body {
    # eigenvalues 3 and 1 of a symmetric matrix
    format %.6f [::reliq::pade::condition {{2.0 1.0} {1.0 2.0}}]
} -result 3.000000

puts "pade: sorting and picking"

test sort-both-orders "poles sort to one order from either input order" -body {
    set a {{-1.0 0.0} {-3.0 0.5} {-3.0 -0.5} {-2.0 0.0}}
    list [::reliq::pade::SortPoles $a] [::reliq::pade::SortPoles [lreverse $a]]
} -result {{{-1.0 0.0} {-2.0 0.0} {-3.0 -0.5} {-3.0 0.5}} {{-1.0 0.0} {-2.0 0.0} {-3.0 -0.5} {-3.0 0.5}}}

test dominant-both-orders "the dominant residue is picked the same in both orders" -body {
    # |k/p| is 2 for the first pair and 3 for the second
    set residues {{-2.0 0.0} {-9.0 0.0}}
    set poles {{-1.0 0.0} {-3.0 0.0}}
    list [::reliq::pade::dominant $residues $poles] [::reliq::pade::dominant [lreverse $residues] [lreverse $poles]]
} -result {1 0}

test roots-known "the root finder returns a known quartic's roots" -body {
    # (x+1)(x+2)(x^2+2x+5)
    set roots [::reliq::pade::roots {10.0 19.0 13.0 5.0 1.0}]
    lmap root $roots {format {%.9f %.9f} {*}$root}
} -result {{-1.000000000 0.000000000} {-2.000000000 0.000000000} {-1.000000000 -2.000000000} {-1.000000000 2.000000000}}

puts "pade: scaling (finding R9)"

test scaling-near-far "scaling by |m2q/m1|^(1/(2q-1)) keeps a near-far tree well conditioned where m1/m0 does not" -body {
    # branches of 5 um and 1000 um of li1 from one trunk node
    set r [expr {71.76}]
    set c [expr {0.1499e-15}]
    set res {}
    set cap {}
    lappend res [list u0:Y t [expr {$r * 2}]]
    lappend cap [list t [expr {$c * 2}]]
    set previous t
    for {set i 1} {$i <= 5} {incr i} {
        set node [expr {$i == 5 ? "u1:A" : "near$i"}]
        lappend res [list $previous $node $r]
        if {$i < 5} { lappend cap [list $node $c] }
        set previous $node
    }
    set previous t
    for {set i 1} {$i <= 100} {incr i} {
        set node [expr {$i == 100 ? "u2:A" : "far$i"}]
        lappend res [list $previous $node [expr {$r * 10}]]
        if {$i < 100} { lappend cap [list $node [expr {$c * 10}]] }
        set previous $node
    }
    set net [dict create name near_far ports {u0:Y u1:A u2:A} pins {u0:Y u1:A u2:A} res $res cap $cap]
    set piece [lindex [dict get [::reliq::rctree::build $net] pieces] 0]
    set m [dict get [::reliq::moments::piece $piece 8] 0,0]

    # Hankel condition at q = 4 under both scalings
    set result {}
    foreach t0 [list [expr {abs([lindex $m 1] / [lindex $m 0])}] [expr {pow(abs([lindex $m 8] / [lindex $m 1]), 1.0 / 7)}]] {
        set mu {}
        for {set n 0} {$n <= 8} {incr n} {
            lappend mu [expr {[lindex $m $n] / pow($t0, $n)}]
        }
        set hankel {}
        for {set row 0} {$row < 4} {incr row} {
            lappend hankel [lrange $mu [expr {$row + 1}] [expr {$row + 4}]]
        }
        lappend result [::reliq::pade::condition $hankel]
    }
    lassign $result plain balanced
    list [expr {$plain > 100 * $balanced}] [expr {$balanced < 1e10}]
} -result {1 1}

# The committed near_far of ASAP7 is milder than the trial tree of finding R9 (2.6e14 under m1/m0),
# so this case checks only that the balanced scaling stays below the limit and below m1/m0.
test scaling-asap7-near-far "on ASAP7's committed near_far, |m2q/m1|^(1/(2q-1)) conditions the q = 4 Hankel better than m1/m0" -body {
    set net [lindex [::reliq::spef::read [::reliq::paths::file spef asap7 near_far]] 0]
    set piece [lindex [dict get [::reliq::rctree::build $net] pieces] 0]
    set m [dict get [::reliq::moments::piece $piece 8] 0,0]
    set result {}
    foreach t0 [list [expr {abs([lindex $m 1] / [lindex $m 0])}] [expr {pow(abs([lindex $m 8] / [lindex $m 1]), 1.0 / 7)}]] {
        set mu {}
        for {set n 0} {$n <= 8} {incr n} {
            lappend mu [expr {[lindex $m $n] / pow($t0, $n)}]
        }
        set hankel {}
        for {set row 0} {$row < 4} {incr row} {
            lappend hankel [lrange $mu [expr {$row + 1}] [expr {$row + 4}]]
        }
        lappend result [::reliq::pade::condition $hankel]
    }
    lassign $result plain balanced
    puts [format "pade: ASAP7 near_far, condition %.3g under m1/m0 and %.3g balanced" $plain $balanced]
    list [expr {$plain > 10 * $balanced}] [expr {$balanced < 1e10}]
} -result {1 1}

puts "pade: passivity of the fitted piece"

# a two-port fit with direct terms only, so Re Y is the same at every frequency
proc direct_fit {g11 g12 g21 g22} {
    dict create ports {0 1} poles {{-1.0 0.0}} t0 1.0 \
        direct [dict create 0,0 $g11 0,1 $g12 1,0 $g21 1,1 $g22] \
        residues [dict create 0,0 {{0.0 0.0}} 0,1 {{0.0 0.0}} 1,0 {{0.0 0.0}} 1,1 {{0.0 0.0}}]
}

test passive-inside "a conductance matrix just positive semidefinite passes" -body {
    # determinant 1 - 0.999^2 > 0
    ::reliq::pade::passivity_check [direct_fit 1.0 -0.999 -0.999 1.0]
} -result {}

test passive-past "a conductance matrix just past semidefinite fails" -body {
    ::reliq::pade::passivity_check [direct_fit 1.0 -1.001 -1.001 1.0]
} -match glob -result {real part of Y not positive semidefinite at *}

test passive-negative-diagonal "a negative conductance on either port fails, in both orders" -body {
    list [::reliq::pade::passivity_check [direct_fit -0.01 0.0 0.0 1.0]] \
        [::reliq::pade::passivity_check [direct_fit 1.0 0.0 0.0 -0.01]]
} -match glob -result {{real part of Y not positive semidefinite at *} {real part of Y not positive semidefinite at *}}

test passive-symmetric-part "an unsymmetric pair is judged by its symmetric part" -body {
    # symmetric part has -1.0005 off the diagonal, past semidefinite
    ::reliq::pade::passivity_check [direct_fit 1.0 -0.001 -2.0 1.0]
} -match glob -result {real part of Y not positive semidefinite at *}

puts "pade: root finder (finding R24)"

# coefficients, lowest order first, of the real polynomial prod (x - root)
proc expand_roots {roots} {
    set poly {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $poly] + 1}] {0.0 0.0}]
        for {set i 0} {$i < [llength $poly]} {incr i} {
            set c [lindex $poly $i]
            lset next [expr {$i + 1}] [::reliq::cx::add [lindex $next [expr {$i + 1}]] $c]
            lset next $i [::reliq::cx::sub [lindex $next $i] [::reliq::cx::mul $c $root]]
        }
        set poly $next
    }
    lmap c $poly {lindex $c 0}
}

# |p(z)| over the sum of |a_i| |z|^i, by Horner in complex arithmetic
proc residual_ratio {poly z} {
    set value {0.0 0.0}
    foreach c [lreverse $poly] {
        set value [::reliq::cx::add [::reliq::cx::mul $value $z] [list $c 0.0]]
    }
    set scale 0.0
    set i 0
    foreach c $poly {
        set scale [expr {$scale + abs($c) * pow([::reliq::cx::abs $z], $i)}]
        incr i
    }
    expr {[::reliq::cx::abs $value] / $scale}
}

# roots of the polynomial of the given roots, checked against them and by their residual
proc check_roots {roots {tolerance 1e-9}} {
    set poly [expand_roots $roots]
    set found [::reliq::pade::roots $poly]
    if {[llength $found] != [llength $roots]} {
        return "[llength $found] roots found for [llength $roots]: $found"
    }
    foreach z $found want [::reliq::pade::SortPoles $roots] {
        set ratio [residual_ratio $poly $z]
        if {$ratio > 1e-12} {
            return "root $z leaves |p| at $ratio of the coefficient scale"
        }
        set error [expr {[::reliq::cx::abs [::reliq::cx::sub $z $want]] / [::reliq::cx::abs $want]}]
        if {$error > $tolerance} {
            return "root $z against $want, relative error $error"
        }
    }
    return ok
}

test roots-real "each degree 1 to 4 with distinct real roots" -body {
    lmap roots {
        {{-1.0 0.0}}
        {{-1.0 0.0} {-3.0 0.0}}
        {{-0.5 0.0} {-2.0 0.0} {-7.0 0.0}}
        {{-1.0 0.0} {-2.0 0.0} {-4.0 0.0} {-9.0 0.0}}
    } {check_roots $roots}
} -result {ok ok ok ok}

test roots-complex "complex pairs in degrees 2 to 4, alone and with real roots" -body {
    lmap roots {
        {{-1.0 2.0} {-1.0 -2.0}}
        {{-2.0 0.0} {-1.0 1.0} {-1.0 -1.0}}
        {{-1.0 2.0} {-1.0 -2.0} {-3.0 0.5} {-3.0 -0.5}}
        {{-0.3 0.0} {-4.0 0.0} {-1.5 0.8} {-1.5 -0.8}}
    } {check_roots $roots}
} -result {ok ok ok ok}

test roots-ten-percent "two real roots 10 % apart, as -0.95 and -1.08, in degrees 2 to 4" -body {
    lmap roots {
        {{-0.95 0.0} {-1.08 0.0}}
        {{-0.95 0.0} {-1.08 0.0} {-3.0 0.0}}
        {{-0.95 0.0} {-1.08 0.0} {-0.4 0.0} {-2.5 0.0}}
    } {check_roots $roots}
} -result {ok ok ok}

test roots-six-decades "roots spread over 6 decades in degrees 2 to 4" -body {
    lmap roots {
        {{-1e-6 0.0} {-1.0 0.0}}
        {{-1e-6 0.0} {-1e-3 0.0} {-1.0 0.0}}
        {{-1e-6 0.0} {-1e-4 0.0} {-1e-2 0.0} {-1.0 0.0}}
        {{-1e-6 0.0} {-3e-3 0.0} {-1.0 0.5} {-1.0 -0.5}}
    } {check_roots $roots}
} -result {ok ok ok ok}

test roots-reported-quadratic "the quadratic that the iterative finder did not converge on has its two real roots" -body {
    # roots of the reported case, near -0.94 and -1.13
    set poly {1.063006540850849 2.0706694699865933 1.0}
    set found [::reliq::pade::roots $poly]
    list [lmap z $found {format {%.3f %.1f} {*}$z}] [expr {max([residual_ratio $poly [lindex $found 0]], [residual_ratio $poly [lindex $found 1]]) < 1e-12}]
} -result {{{-0.941 0.0} {-1.130 0.0}} 1}

test roots-degree-five "a degree-5 polynomial is refused with a message" -body {
    ::reliq::pade::roots [expand_roots {{-1.0 0.0} {-2.0 0.0} {-3.0 0.0} {-4.0 0.0} {-5.0 0.0}}]
} -returnCodes error -match glob -result {root finder: degree 5 is above 4 in *}

test roots-garbled "a non-numeric or infinite coefficient is refused with a message" -body {
    list [catch {::reliq::pade::roots {2.0 abc 1.0}} first] $first \
        [catch {::reliq::pade::roots {2.0 Inf 1.0}} second] $second
} -result {1 {root finder: coefficient abc is not a finite number in {2.0 abc 1.0}} 1 {root finder: coefficient Inf is not a finite number in {2.0 Inf 1.0}}}

test roots-zero-lead "a zero leading coefficient is refused" -body {
    ::reliq::pade::roots {2.0 3.0 0.0}
} -returnCodes error -result {root finder: leading coefficient is zero in {2.0 3.0 0.0}}

test backward-inside "a root with a backward error just below 1e-10 is kept" -setup {
    set steps $::reliq::pade::polish_steps
    set ::reliq::pade::polish_steps 0
} -body {
    # p = x + 1 at -1 + d: |p| = d over a scale of 2 - d
    lindex [::reliq::pade::Settle {1.0 1.0} [list [list [expr {-1.0 + 1.98e-10}] 0.0]]] 0
} -cleanup {
    set ::reliq::pade::polish_steps $steps
} -result ok

test backward-past "a root with a backward error just above 1e-10 fails" -setup {
    set steps $::reliq::pade::polish_steps
    set ::reliq::pade::polish_steps 0
} -body {
    ::reliq::pade::Settle {1.0 1.0} [list [list [expr {-1.0 + 2.02e-10}] 0.0]]
} -cleanup {
    set ::reliq::pade::polish_steps $steps
} -match glob -result {failed {root -1+0j leaves a backward error of 1.01e-10 (limit 1e-10)}}

test rebuild-inside "roots that rebuild (x+1)(x+2) to just inside 1e-9 of each coefficient's scale pass" -body {
    # the constant term's scale is 2, so 1.9e-9 is inside and 2.1e-9 past
    ::reliq::pade::RebuildError {2.0 3.0 1.0} [list {-1.0 0.0} [list [expr {-2.0 - 1.9e-9}] 0.0]]
} -result {}

test rebuild-past "roots that rebuild (x+1)(x+2) just past 1e-9 of a coefficient's scale fail" -body {
    ::reliq::pade::RebuildError {2.0 3.0 1.0} [list {-1.0 0.0} [list [expr {-2.0 - 2.1e-9}] 0.0]]
} -result {coefficient 2.0000000021 against 2}

test rebuild-lost-root "a root found twice and another lost fails in either order" -body {
    set poly [expand_roots {{-1.0 0.0} {-2.0 0.0} {-4.0 0.0}}]
    list [::reliq::pade::RebuildError $poly {{-1.0 0.0} {-1.0 0.0} {-4.0 0.0}}] \
        [::reliq::pade::RebuildError $poly {{-4.0 0.0} {-1.0 0.0} {-1.0 0.0}}]
} -match glob -result {{coefficient * against *} {coefficient * against *}}

test root-failure-steps-down "a root failure is a step-down reason, and the last error names the ports and every step" -setup {
    set limit $::reliq::pade::backward_max
    set ::reliq::pade::backward_max -1.0
} -body {
    set moments [synth 2e-4 {-3e5 -7e4} {-2e9 -3e10} 4]
    set reason [lindex [::reliq::pade::poles_at $moments 2] 2]
    list [string match "denominator roots not found: root finder: root * leaves a backward error of *" $reason] \
        [catch {::reliq::pade::fit {ports {3 5} capacitive 2} [dict create 3,3 $moments] 3 2} message] $message
} -cleanup {
    set ::reliq::pade::backward_max $limit
} -match glob -result {1 1 {no stable order for the piece with ports {3 5}: q = 2: denominator roots not found: root finder: *; q = 1: denominator roots not found: root finder: *}}

test reported-net-fits "a net like the reported one (four resistors, five capacitors) fits at q = 2" -body {
    # the values with which the iterative finder did not converge on the quadratic above
    set net [dict create name reported ports {u0:Y u1:A u2:A} pins {u0:Y u1:A u2:A} \
        res {{u0:Y a 0.50} {a b 6.62} {b u1:A 1.49} {b u2:A 0.90}} \
        cap {{u0:Y 0.11e-15} {a 0.24e-15} {b 0.24e-15} {u1:A 0.11e-15} {u2:A 0.03e-15}}]
    set piece [lindex [dict get [::reliq::rctree::build $net] pieces] 0]
    set moments [::reliq::moments::piece $piece 8]
    set fit [::reliq::pade::fit $piece $moments [dict get $piece driving] 4]
    set roots [lmap pole [dict get $fit poles] {format %.3f [lindex [::reliq::cx::div {1.0 0.0} $pole] 0]}]
    list [dict get $fit q] [dict get $fit steps] [lsort -real $roots] [::reliq::pade::passivity_check $fit]
} -result {2 {} {-1.130 -0.941} {}}

puts "pade: acceptance against the exact piece (finding R37)"

# a one-port fit of a direct term only, so its y is the same at every frequency
proc flat_fit {ports values} {
    set fit [dict create ports $ports poles {{-1.0 0.0}} t0 1.0 direct {} residues {}]
    foreach p $ports {
        foreach j $ports {
            dict set fit direct $p,$j [dict get $values $p,$j]
            dict set fit residues $p,$j {{0.0 0.0}}
        }
    }
    return $fit
}

# exact values of the same entries at two frequencies, each the given value
proc flat_exact {values} {
    set exact [dict create omegas {1e9 1e10} values {}]
    dict for {key value} $values {
        dict set exact values $key [list [list $value 0.0] [list $value 0.0]]
    }
    return $exact
}

test accept-limit-spec "the acceptance limit is the locked macro_yparam_pct limit over the square root of 2" -body {
    set limit [::reliq::bench::spec_limit [file join $::home signoff sky130hd.limits.toml] macro_yparam_pct]
    list $limit [expr {abs($::reliq::pade::accept_pct * sqrt(2.0) - $limit) < 1e-12}]
} -result {5 1}

test accept-inside "a fit 3.535 % off its exact y is inside the acceptance limit" -body {
    set fit [flat_fit {0} {0,0 1.03535}]
    set worst [::reliq::pade::accuracy $fit [flat_exact {0,0 1.0}]]
    list [format %.3f [lindex $worst 0]] [expr {[lindex $worst 0] <= $::reliq::pade::accept_pct}]
} -result {3.535 1}

test accept-past "a fit 3.536 % off its exact y is past the acceptance limit" -body {
    set fit [flat_fit {0} {0,0 1.03536}]
    set worst [::reliq::pade::accuracy $fit [flat_exact {0,0 1.0}]]
    list [format %.3f [lindex $worst 0]] [expr {[lindex $worst 0] <= $::reliq::pade::accept_pct}]
} -result {3.536 0}

test accept-scale "an off-diagonal error is judged on the scale sqrt(|y_pp| |y_jj|)" -body {
    # y12 off by 0.02 on diagonals of 1 and 4: 0.02 / 2 = 1 %
    set exact [flat_exact {0,0 1.0 0,1 -0.5 1,0 -0.5 1,1 4.0}]
    set worst [::reliq::pade::accuracy [flat_fit {0 1} {0,0 1.0 0,1 -0.52 1,0 -0.5 1,1 4.0}] $exact]
    list [format %.4f [lindex $worst 0]] [lrange $worst 1 2]
} -result {1.0000 {0 1}}

test accept-worst-orders "the larger error wins whether its pair comes first or last" -body {
    set exact [flat_exact {0,0 1.0 0,1 -0.5 1,0 -0.5 1,1 1.0}]
    set first [::reliq::pade::accuracy [flat_fit {0 1} {0,0 1.03 0,1 -0.5 1,0 -0.5 1,1 1.02}] $exact]
    set last [::reliq::pade::accuracy [flat_fit {0 1} {0,0 1.02 0,1 -0.5 1,0 -0.5 1,1 1.03}] $exact]
    list [format %.2f [lindex $first 0]] [lrange $first 1 2] [format %.2f [lindex $last 0]] [lrange $last 1 2]
} -result {3.00 {0 0} 3.00 {1 1}}

test accept-garbled-missing "exact values without a pair of the fit are refused" -body {
    ::reliq::pade::accuracy [flat_fit {0 1} {0,0 1.0 0,1 -0.5 1,0 -0.5 1,1 1.0}] [flat_exact {0,0 1.0 0,1 -0.5 1,1 1.0}]
} -returnCodes error -result {accuracy: the exact values give no y at every frequency for the pair 1,0}

test accept-garbled-short "exact values at fewer frequencies than listed are refused" -body {
    set exact [flat_exact {0,0 1.0}]
    dict set exact values 0,0 {{1.0 0.0}}
    ::reliq::pade::accuracy [flat_fit {0} {0,0 1.0}] $exact
} -returnCodes error -result {accuracy: the exact values give no y at every frequency for the pair 0,0}

test accept-garbled-zero "an exact diagonal of zero is refused, because no error can be scaled by it" -body {
    ::reliq::pade::accuracy [flat_fit {0} {0,0 1.0}] [flat_exact {0,0 0.0}]
} -returnCodes error -result {accuracy: y00 or y00 of the piece is zero at 1e+09 rad/s}

# the piece of a review tree, its moments and its exact y at the bench's frequencies
proc review_piece {name} {
    set net [lindex [::reliq::spef::read [file join $::home tests fixtures review $name.spef]] 0]
    set tree [::reliq::rctree::build $net]
    set omegas [::reliq::macromodel::band [::reliq::rctree::elmore $tree]]
    set result {}
    foreach piece [dict get $tree pieces] {
        lappend result $piece [::reliq::moments::for_fit $piece 4] \
            [dict create omegas $omegas values [::reliq::moments::admittance $piece $omegas]]
    }
    return $result
}

test accept-review-refused "the stepped-down piece of review tree t109 passes every stability test but is not accepted" -body {
    lassign [review_piece t109] piece moments exact
    set fit [::reliq::pade::fit $piece $moments [dict get $piece driving] 4 $exact]
    list [dict get $fit q] [llength [dict get $fit steps]] [dict get $fit accepted] \
        [expr {[lindex [dict get $fit accuracy] 0] > 10}]
} -result {3 1 0 1}

test accept-without-exact "without exact values a fit is marked accepted and carries no accuracy" -body {
    lassign [review_piece t109] piece moments
    set fit [::reliq::pade::fit $piece $moments [dict get $piece driving] 4]
    list [dict get $fit accepted] [dict exists $fit accuracy]
} -result {1 0}

test accept-catches-flip "a y12 residue flipped before the acceptance test is caught by it" -body {
    # the planted fault's change, made to an accepted fit of the fork net
    set net [lindex [::reliq::spef::read [::reliq::paths::file spef sky130hd fork]] 0]
    set tree [::reliq::rctree::build $net]
    set piece [lindex [dict get $tree pieces] 0]
    set omegas [::reliq::macromodel::band [::reliq::rctree::elmore $tree]]
    set exact [dict create omegas $omegas values [::reliq::moments::admittance $piece $omegas]]
    set fit [::reliq::pade::fit $piece [::reliq::moments::for_fit $piece 4] [dict get $piece driving] 4 $exact]
    set before [dict get $fit accepted]
    set pair [join [lrange [dict get $fit ports] 0 1] ,]
    set k [dict get $fit residues $pair]
    set i [::reliq::pade::dominant $k [dict get $fit poles]]
    set flipped [lindex $k $i]
    lset k $i [::reliq::cx::scale $flipped -1.0]
    dict set fit residues $pair $k
    dict set fit direct $pair [expr {[dict get $fit direct $pair] - 2.0 * [lindex [::reliq::cx::div $flipped [lindex [dict get $fit poles] $i]] 0]}]
    set worst [::reliq::pade::accuracy $fit $exact]
    list $before [expr {[lindex $worst 0] > $::reliq::pade::accept_pct}]
} -result {1 1}

puts "pade: sweep of 1000 random trees at q_max = 4 (finding R24)"

# seeded uniform numbers for the sweep
set sweepState 20240601
proc sweep_random {} {
    set ::sweepState [expr {($::sweepState * 16807) % 2147483647}]
    expr {double($::sweepState - 1) / 2147483646.0}
}
proc sweep_uniform {low high} {
    expr {$low + ($high - $low) * [sweep_random]}
}

# one random tree: 2 to 17 sinks on distinct nodes, up to 30 more nodes
proc sweep_net {index} {
    set sinks [expr {2 + int([sweep_random] * 16)}]
    set count [expr {$sinks + 1 + int([sweep_random] * 30)}]
    set nodes {u0:Y}
    set res {}
    for {set i 1} {$i < $count} {incr i} {
        set parent [lindex $nodes [expr {int([sweep_random] * $i)}]]
        lappend nodes n$i
        lappend res [list $parent n$i [sweep_uniform 0.5 50.0]]
    }
    set cap [lmap node $nodes {list $node [expr {[sweep_uniform 0.05 5.0] * 1e-15}]}]
    set pool [lrange $nodes 1 end]
    set ports {u0:Y}
    for {set k 0} {$k < $sinks} {incr k} {
        set i [expr {int([sweep_random] * [llength $pool])}]
        lappend ports [lindex $pool $i]
        set pool [lreplace $pool $i $i]
    }
    dict create name sweep$index ports $ports pins $ports res $res cap $cap
}

test sweep-random-trees "1000 random trees (R 0.5 to 50 ohm, C 0.05 to 5 fF, 2 to 17 sinks) all fit" -body {
    set failed {}
    set stepped 0
    set pieces 0
    set reasons [dict create]
    for {set index 0} {$index < 1000} {incr index} {
        set net [sweep_net $index]
        foreach piece [dict get [::reliq::rctree::build $net] pieces] {
            incr pieces
            set moments [::reliq::moments::for_fit $piece 4]
            if {[catch {::reliq::pade::fit $piece $moments [dict get $piece driving] 4} fit]} {
                lappend failed "[dict get $net name]: $fit"
                continue
            }
            if {[llength [dict get $fit steps]]} {
                incr stepped
            }
            foreach step [dict get $fit steps] {
                # group the reasons with their numbers taken out
                regsub {^q = \d+: } $step {} reason
                regsub -all {[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?j?} $reason # reason
                dict incr reasons $reason
            }
        }
    }
    puts "  $pieces pieces of 1000 trees, [llength $failed] failed, $stepped stepped down"
    dict for {reason count} $reasons {
        puts [format "  %5d steps: %s" $count $reason]
    }
    foreach line $failed {
        puts "  failed: $line"
    }
    set failed
} -result {}

finish
