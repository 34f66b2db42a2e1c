# Moments of the port admittances

namespace eval ::reliq::moments {}

# moments m0..mK of y_pj for every port pair of one piece
#
# Port j is driven with 1 V while every other port of the piece is shorted. The internal nodes are
# eliminated leaf first, which on a tree makes no fill, so each solve is linear in the node count.
# The port capacitors are not part of the piece; they are added back exactly in the realization.
# The result maps "p,j" (global port indices) to the list of moments in SI units.
proc ::reliq::moments::piece {piece order} {
    set orders [dict create]
    foreach j [dict get $piece ports] {
        dict set orders $j $order
    }
    columns $piece $orders
}

# the moments that pade::fit uses for orders up to qMax
#
# The poles come from y_dd of the driving port d to order 2 qMax and the residues of every pair
# from its own moments to order qMax. Column d (y_pd for every p) is therefore taken to 2 qMax and
# every other column to qMax, which on a piece of many ports takes a little over half the sweeps.
proc ::reliq::moments::for_fit {piece qMax} {
    set driving [dict get $piece driving]
    set orders [dict create]
    foreach j [dict get $piece ports] {
        dict set orders $j [expr {$j == $driving ? 2 * $qMax : $qMax}]
    }
    columns $piece $orders
}

# moments of the columns y_pj, each excitation j to its own order
#
# orders maps every port j of the piece to its highest moment. The tree is factored once, and
# each excitation then costs one sweep leaf first and one root first per order, over flat lists
# in elimination order.
proc ::reliq::moments::columns {piece orders} {
    set ports [dict get $piece ports]
    foreach j $ports {
        if {![dict exists $orders $j]} {
            error "moments: no order given for port $j of the piece with ports [list $ports]"
        }
        set order [dict get $orders $j]
        if {![string is integer -strict $order] || $order < 0} {
            error "moments: order [list $order] for port $j is not a non-negative integer"
        }
    }
    set result [dict create]

    # a piece of port-to-port resistors only
    set internal [dict get $piece internal]
    if {[llength $internal] == 0} {
        foreach p $ports {
            foreach j $ports {
                dict set result $p,$j [concat 0.0 [lrepeat [dict get $orders $j] 0.0]]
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

    lassign [Number $internal] count parents links caps portLinks total
    set ids [::reliq::util::count $count]

    # factor leaf first
    set diags $total
    foreach i $ids p $parents g $links {
        if {$p < $count} {
            lset diags $p [expr {[lindex $diags $p] - $g * $g / [lindex $diags $i]}]
        }
    }
    set ratios {}
    set inverses {}
    foreach g $links d [lrange $diags 0 end-1] {
        lappend ratios [expr {$g / $d}]
        lappend inverses [expr {1.0 / $d}]
    }
    set downParents [lreverse $parents]
    set downRatios [lreverse $ratios]
    set downInverses [lreverse $inverses]
    set downCaps [lreverse $caps]

    # nodes that touch each port, for the port currents
    set touching [Touching $ports $portLinks]

    foreach j $ports {
        set order [dict get $orders $j]
        foreach p $ports {
            set series($p) {}
        }

        # order 0: port j at 1 V
        set w {}
        foreach entryLinks $portLinks {
            set value 0.0
            foreach {port g} $entryLinks {
                if {$port == $j} {
                    set value [expr {$value + $g}]
                }
            }
            lappend w $value
        }
        lappend w 0.0
        set v [lrepeat [expr {$count + 1}] 0.0]

        for {set k 0} {$k <= $order} {incr k} {
            # eliminate leaf first
            #
            # Both sweeps count the node index instead of reading it from a list, which saves a
            # list element per node in the innermost loops.
            set i -1
            foreach p $parents f $ratios {
                lset w $p [expr {[lindex $w $p] + $f * [lindex $w [incr i]]}]
            }

            # back-substitute root first, leaving -C v as the next order's right side
            set i $count
            foreach p $downParents f $downRatios e $downInverses c $downCaps {
                set x [expr {[lindex $w [incr i -1]] * $e + $f * [lindex $v $p]}]
                lset v $i $x
                lset w $i [expr {-$c * $x}]
            }
            lset w $count 0.0

            # current from each port into the piece
            foreach p $ports {
                set drive [expr {($k == 0 && $p == $j) ? 1.0 : 0.0}]
                set current 0.0
                foreach {i g} [dict get $touching $p] {
                    set current [expr {$current + $g * ($drive - [lindex $v $i])}]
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

# exact y_pj of one piece at each angular frequency, ports shorted as for the moments
#
# The same leaf-first elimination as the moments, in complex arithmetic with real and imaginary
# parts in lists of their own. The port currents need the voltages only of the nodes that touch
# a port, and those depend only on the nodes between them and the root, so each solve runs over
# that skeleton alone; the factoring runs over every node. The result maps "p,j" to the list of
# {re im} over the frequencies.
proc ::reliq::moments::admittance {piece omegas} {
    set ports [dict get $piece ports]
    set result [dict create]
    foreach p $ports {
        foreach j $ports {
            dict set result $p,$j {}
        }
    }

    # a piece of port-to-port resistors only
    set internal [dict get $piece internal]
    if {[llength $internal] == 0} {
        set direct [dict create]
        foreach key [dict keys $result] {
            dict set direct $key 0.0
        }
        foreach link [dict get $piece links] {
            lassign $link a b g
            foreach {p j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                dict set direct $p,$j [expr {[dict get $direct $p,$j] + $sign * $g}]
            }
        }
        foreach omega $omegas {
            dict for {key g} $direct {
                dict lappend result $key [list $g 0.0]
            }
        }
        return $result
    }

    lassign [Number $internal] count parents links caps portLinks total
    set touching [Touching $ports $portLinks]

    # the skeleton: every node between a node that touches a port and the root, leaf first
    set marked [dict create]
    foreach p $ports {
        foreach {i g} [dict get $touching $p] {
            while {$i < $count && ![dict exists $marked $i]} {
                dict set marked $i 1
                set i [lindex $parents $i]
            }
        }
    }
    set skeleton [lsort -integer [dict keys $marked]]
    set skeletonParents [lmap i $skeleton {lindex $parents $i}]
    set squares [lmap g $links {expr {$g * $g}}]

    foreach omega $omegas {
        # factor leaf first: d = G + j omega C
        set dr $total
        set di {}
        foreach c $caps {
            lappend di [expr {$omega * $c}]
        }
        lappend di 0.0
        set i -1
        foreach p $parents h $squares {
            set a [lindex $dr [incr i]]
            set b [lindex $di $i]
            set h [expr {$h / ($a * $a + $b * $b)}]
            lset dr $p [expr {[lindex $dr $p] - $h * $a}]
            lset di $p [expr {[lindex $di $p] + $h * $b}]
        }

        # ratios g/d and inverses 1/d on the skeleton
        set fr {}
        set fi {}
        set er {}
        set ei {}
        foreach i $skeleton {
            set a [lindex $dr $i]
            set b [lindex $di $i]
            set g [lindex $links $i]
            set size [expr {$a * $a + $b * $b}]
            lappend er [expr {$a / $size}]
            lappend ei [expr {-$b / $size}]
            lappend fr [expr {$g * $a / $size}]
            lappend fi [expr {-$g * $b / $size}]
        }
        set down [lreverse $skeleton]
        set downParents [lreverse $skeletonParents]
        set downFr [lreverse $fr]
        set downFi [lreverse $fi]
        set downEr [lreverse $er]
        set downEi [lreverse $ei]

        foreach j $ports {
            # port j at 1 V
            set wr [lrepeat [expr {$count + 1}] 0.0]
            set wi $wr
            foreach {i g} [dict get $touching $j] {
                lset wr $i [expr {[lindex $wr $i] + $g}]
            }

            # eliminate leaf first
            foreach i $skeleton p $skeletonParents a $fr b $fi {
                set xr [lindex $wr $i]
                set xi [lindex $wi $i]
                if {$xr != 0.0 || $xi != 0.0} {
                    lset wr $p [expr {[lindex $wr $p] + $a * $xr - $b * $xi}]
                    lset wi $p [expr {[lindex $wi $p] + $a * $xi + $b * $xr}]
                }
            }

            # back-substitute root first
            set vr [lrepeat [expr {$count + 1}] 0.0]
            set vi $vr
            foreach i $down p $downParents a $downFr b $downFi c $downEr d $downEi {
                set xr [lindex $wr $i]
                set xi [lindex $wi $i]
                set ur [lindex $vr $p]
                set ui [lindex $vi $p]
                lset vr $i [expr {$xr * $c - $xi * $d + $a * $ur - $b * $ui}]
                lset vi $i [expr {$xr * $d + $xi * $c + $a * $ui + $b * $ur}]
            }

            # current from each port into the piece
            foreach p $ports {
                set drive [expr {$p == $j ? 1.0 : 0.0}]
                set cr 0.0
                set ci 0.0
                foreach {i g} [dict get $touching $p] {
                    set cr [expr {$cr + $g * ($drive - [lindex $vr $i])}]
                    set ci [expr {$ci - $g * [lindex $vi $i]}]
                }
                dict lappend result $p,$j [list $cr $ci]
            }
        }
    }
    return $result
}

# Number the internal nodes of a piece in elimination order. Returns the node count, and per node
# its parent (the root's parent is a spare slot at the count), the conductance to it, its
# capacitance and its port links, and the total conductance at each node with the spare slot last.
proc ::reliq::moments::Number {internal} {
    set count [llength $internal]
    set i 0
    foreach entry $internal {
        set local([dict get $entry node]) $i
        incr i
    }
    set parents {}
    set links {}
    set caps {}
    set portLinks {}
    set total [lrepeat [expr {$count + 1}] 0.0]
    set i 0
    foreach entry $internal {
        lappend caps [dict get $entry capacitance]
        lappend portLinks [dict get $entry ports]
        foreach {port g} [dict get $entry ports] {
            lset total $i [expr {[lindex $total $i] + $g}]
        }
        set up [dict get $entry up]
        if {[llength $up]} {
            lassign $up parent g
            set p $local($parent)
            lset total $i [expr {[lindex $total $i] + $g}]
            lset total $p [expr {[lindex $total $p] + $g}]
        } else {
            set p $count
            set g 0.0
        }
        lappend parents $p
        lappend links $g
        incr i
    }
    return [list $count $parents $links $caps $portLinks $total]
}

# the nodes that touch each port, as a dict port -> {node conductance ...}
proc ::reliq::moments::Touching {ports portLinks} {
    set touching [dict create]
    foreach p $ports {
        dict set touching $p {}
    }
    set i 0
    foreach entryLinks $portLinks {
        foreach {port g} $entryLinks {
            dict lappend touching $port $i $g
        }
        incr i
    }
    return $touching
}
