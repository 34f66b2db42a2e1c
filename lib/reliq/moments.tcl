# Moments of the port admittances

namespace eval ::reliq::moments {}

# moments m0..mK of y_pj for every port pair of one piece
#
# Port j is driven with 1 V while every other port of the piece is shorted. The internal nodes are
# eliminated leaf first, which on a tree makes no fill, so each solve is linear in the node count.
# The port capacitors are not part of the piece; they are added back exactly in the realization.
# The result maps "p,j" (global port indices) to the list of moments in SI units.
proc ::reliq::moments::piece {piece order} {
    set ports [dict get $piece ports]
    set result [dict create]

    # a piece of port-to-port resistors only
    if {[llength [dict get $piece internal]] == 0} {
        foreach p $ports {
            foreach j $ports {
                dict set result $p,$j [concat 0.0 [lrepeat $order 0.0]]
            }
        }
        foreach link [dict get $piece links] {
            lassign $link a b g
            foreach {p j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                set moments [dict get $result $p,$j]
                lset moments 0 [expr {[lindex $moments 0] + $sign * $g}]
                dict set result $p,$j $moments
            }
        }
        return $result
    }

    # sum the conductance at every node
    set internal [dict get $piece internal]
    foreach entry $internal {
        set node [dict get $entry node]
        set total($node) 0.0
    }
    foreach entry $internal {
        set node [dict get $entry node]
        set cap($node) [dict get $entry capacitance]
        set toPorts($node) [dict get $entry ports]
        foreach {port g} $toPorts($node) {
            set total($node) [expr {$total($node) + $g}]
        }
        set up($node) [dict get $entry up]
        if {[llength $up($node)]} {
            lassign $up($node) parent g
            set total($node) [expr {$total($node) + $g}]
            set total($parent) [expr {$total($parent) + $g}]
        }
    }

    # factor leaf first
    set order_nodes {}
    foreach entry $internal {
        lappend order_nodes [dict get $entry node]
    }
    foreach node $order_nodes {
        set diag($node) $total($node)
    }
    foreach node $order_nodes {
        if {[llength $up($node)]} {
            lassign $up($node) parent g
            set diag($parent) [expr {$diag($parent) - $g * $g / $diag($node)}]
        }
    }
    set down_nodes [lreverse $order_nodes]

    # ports that each internal node touches, for the port currents
    foreach p $ports {
        set touching($p) {}
    }
    foreach node $order_nodes {
        foreach {port g} $toPorts($node) {
            lappend touching($port) $node $g
        }
    }

    foreach j $ports {
        foreach p $ports {
            set series($p) {}
        }

        # order 0: port j at 1 V
        foreach node $order_nodes {
            set rhs($node) 0.0
            foreach {port g} $toPorts($node) {
                if {$port == $j} {
                    set rhs($node) [expr {$rhs($node) + $g}]
                }
            }
        }
        for {set k 0} {$k <= $order} {incr k} {
            if {$k > 0} {
                foreach node $order_nodes {
                    set rhs($node) [expr {-$cap($node) * $v($node)}]
                }
            }

            # eliminate and back-substitute
            foreach node $order_nodes {
                if {[llength $up($node)]} {
                    lassign $up($node) parent g
                    set rhs($parent) [expr {$rhs($parent) + $g * $rhs($node) / $diag($node)}]
                }
            }
            foreach node $down_nodes {
                if {[llength $up($node)]} {
                    lassign $up($node) parent g
                    set v($node) [expr {($rhs($node) + $g * $v($parent)) / $diag($node)}]
                } else {
                    set v($node) [expr {$rhs($node) / $diag($node)}]
                }
            }

            # current from each port into the piece
            foreach p $ports {
                set drive [expr {($k == 0 && $p == $j) ? 1.0 : 0.0}]
                set current 0.0
                foreach {node g} $touching($p) {
                    set current [expr {$current + $g * ($drive - $v($node))}]
                }
                lappend series($p) $current
            }
        }
        foreach p $ports {
            dict set result $p,$j $series($p)
        }
    }
    return $result
}
