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

finish
