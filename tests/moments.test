# Moment tests

source [file join [file dirname [info script]] helpers.tcl]

puts "moments: two-section line against a hand calculation"

# driver - R1 - n1 (C) - R2 - sink, port capacitors outside the piece
set r1 1000.0
set r2 2000.0
set c 1e-15
set net [dict create name two ports {u0:Y u1:A} pins {u0:Y u1:A} \
    res [list [list u0:Y n1 $r1] [list n1 u1:A $r2]] cap [list [list n1 $c] {u0:Y 3e-15} {u1:A 4e-15}]]
set tree [::reliq::rctree::build $net]
set piece [lindex [dict get $tree pieces] 0]
set moments [::reliq::moments::piece $piece 4]

# y11 = g1 - g1^2/(G + sC), y21 = -g1 g2/(G + sC), G = g1 + g2
set g1 [expr {1 / $r1}]
set g2 [expr {1 / $r2}]
set big [expr {$g1 + $g2}]
set hand11 [list [expr {$g1 * $g2 / $big}]]
set hand21 [list [expr {-$g1 * $g2 / $big}]]
for {set n 1} {$n <= 4} {incr n} {
    lappend hand11 [expr {-$g1 * $g1 / $big * pow(-$c / $big, $n)}]
    lappend hand21 [expr {-$g1 * $g2 / $big * pow(-$c / $big, $n)}]
}

proc close_lists {a b} {
    foreach x $a y $b {
        if {abs($x - $y) > 1e-12 * max(abs($x), abs($y))} {
            return "$x != $y"
        }
    }
    return ok
}

test hand-y11 "y11 moments equal the hand calculation" -body {
    close_lists [dict get $moments 0,0] $hand11
} -result ok

test hand-y21 "y21 moments equal the hand calculation" -body {
    close_lists [dict get $moments 1,0] $hand21
} -result ok

test hand-y12 "y12 equals y21" -body {
    close_lists [dict get $moments 0,1] [dict get $moments 1,0]
} -result ok

test port-capacitance "port capacitors are kept out of the piece and given apart" -body {
    dict get $tree port_capacitance
} -result {3e-15 4e-15}

puts "moments: pieces split at every port"

test split-inline "a sink on the trunk splits the tree into two pieces" -body {
    set net [line_net inline 10 10000.0 50e-15]
    # driver, one resistor, sink A, then the line on to B
    dict set net ports {u0:Y a u1:A}
    dict set net pins {u0:Y a u1:A}
    dict set net res [concat [list {u0:Y a 500.0}] [lmap r [dict get $net res] {
        string map {u0:Y a} $r
    }]]
    set tree [::reliq::rctree::build $net]
    lmap piece [dict get $tree pieces] {
        list [dict get $piece ports] [dict get $piece driving] [dict get $piece capacitive]
    }
} -result {{{1 2} 1 9} {{0 1} 0 0}}

test symmetric-committed "y12 equals y21 on every committed net" -body {
    set bad {}
    set nets [::reliq::paths::nets sky130hd]
    foreach name $nets {
        foreach net [::reliq::spef::read [::reliq::paths::file spef sky130hd $name]] {
            foreach piece [dict get [::reliq::rctree::build $net] pieces] {
                set moments [::reliq::moments::piece $piece 8]
                foreach p [dict get $piece ports] {
                    foreach j [dict get $piece ports] {
                        foreach a [dict get $moments $p,$j] b [dict get $moments $j,$p] {
                            if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
                                lappend bad "$name y$p$j"
                            }
                        }
                    }
                }
            }
        }
    }
    list [expr {[llength $nets] >= 8}] [lsort -unique $bad]
} -result {1 {}}

finish
