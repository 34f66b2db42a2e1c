# RC tree and its pieces between ports

namespace eval ::reliq::rctree {}

proc ::reliq::rctree::where {net line} {
    set file [expr {[dict exists $net file] ? [dict get $net file] : [dict get $net name]}]
    if {$line eq ""} {
        return $file
    }
    return $file:$line
}

# check the net and split it at every port node
#
# The pieces are the connected groups of internal nodes, each with the ports that border it, plus
# every resistor that joins two ports directly. A port node is never inside a piece, so shorting
# any port leaves the rest of its piece connected.
proc ::reliq::rctree::build {net} {
    set ports [dict get $net ports]
    set name [dict get $net name]

    # number the nodes, ports first
    set index [dict create]
    set nodes {}
    foreach port $ports {
        if {[dict exists $index $port]} {
            error "[where $net {}]: net $name lists pin $port twice"
        }
        dict set index $port [llength $nodes]
        lappend nodes $port
    }
    set portCount [llength $ports]

    # resistors, with a union-find for loops
    set parent {}
    set adjacent {}
    set resistors {}
    foreach entry [dict get $net res] {
        lassign $entry a b ohm line
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node [llength $nodes]
                lappend nodes $node
            }
        }
        set ia [dict get $index $a]
        set ib [dict get $index $b]
        if {$ia == $ib} {
            error "[where $net $line]: resistor from $a to itself"
        }
        while {[llength $parent] < [llength $nodes]} {
            lappend parent [llength $parent]
            lappend adjacent {}
        }
        set ra [Root parent $ia]
        set rb [Root parent $ib]
        if {$ra == $rb} {
            error "[where $net $line]: resistor $a to $b closes a loop"
        }
        lset parent $ra $rb
        set g [expr {1.0 / $ohm}]
        lset adjacent $ia [concat [lindex $adjacent $ia] [list $ib $g]]
        lset adjacent $ib [concat [lindex $adjacent $ib] [list $ia $g]]
        lappend resistors [list $ia $ib $g]
    }
    while {[llength $parent] < [llength $nodes]} {
        lappend parent [llength $parent]
        lappend adjacent {}
    }

    # grounded capacitance per node
    set capacitance [lrepeat [llength $nodes] 0.0]
    foreach entry [dict get $net cap] {
        lassign $entry node farad line
        if {![dict exists $index $node]} {
            error "[where $net $line]: capacitor on node $node, which no resistor reaches"
        }
        set i [dict get $index $node]
        lset capacitance $i [expr {[lindex $capacitance $i] + $farad}]
    }

    # every node on the driver's tree
    set root [Root parent 0]
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        if {[Root parent $i] != $root} {
            set node [lindex $nodes $i]
            error "[where $net [LineOf $net $node]]: node $node is not connected to the driver [lindex $ports 0]"
        }
    }
    if {[llength $resistors] == 0} {
        error "[where $net {}]: net $name has no resistor"
    }

    # group the internal nodes into pieces
    set piece [lrepeat [llength $nodes] -1]
    set pieces {}
    for {set start $portCount} {$start < [llength $nodes]} {incr start} {
        if {[lindex $piece $start] >= 0} {
            continue
        }
        set id [llength $pieces]
        set members {}
        set borders {}
        set stack [list $start]
        lset piece $start $id
        while {[llength $stack]} {
            set node [lindex $stack end]
            set stack [lreplace $stack[set stack {}] end end]
            lappend members $node
            foreach {other g} [lindex $adjacent $node] {
                if {$other < $portCount} {
                    if {$other ni $borders} {
                        lappend borders $other
                    }
                } elseif {[lindex $piece $other] < 0} {
                    lset piece $other $id
                    lappend stack $other
                }
            }
        }
        lappend pieces [MakePiece $nodes $adjacent $capacitance $portCount [lsort -integer $borders] $members]
    }

    # resistors between two ports are pieces of their own
    foreach resistor $resistors {
        lassign $resistor ia ib g
        if {$ia < $portCount && $ib < $portCount} {
            lappend pieces [dict create ports [lsort -integer [list $ia $ib]] internal {} \
                links [list [list $ia $ib $g]] capacitance 0.0 capacitive 0]
        }
    }

    # each piece is fitted at its port nearest the driver
    set depth [dict create 0 0]
    set queue [list 0]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set node [lindex $queue $head]
        foreach {other g} [lindex $adjacent $node] {
            if {![dict exists $depth $other]} {
                dict set depth $other [expr {[dict get $depth $node] + 1}]
                lappend queue $other
            }
        }
    }
    set placed {}
    foreach item $pieces {
        set driving [lindex [dict get $item ports] 0]
        foreach port [dict get $item ports] {
            if {[dict get $depth $port] < [dict get $depth $driving]} {
                set driving $port
            }
        }
        dict set item driving $driving
        lappend placed $item
    }
    set pieces $placed

    # pins merged into a port are its aliases
    set terminals [expr {[dict exists $net terminals] ? [dict get $net terminals] : $ports}]
    set aliases [expr {[dict exists $net aliases] ? [dict get $net aliases] : {}}]
    dict for {alias port} $aliases {
        if {$port ni $ports || $alias ni $terminals} {
            error "[where $net {}]: alias $alias of net $name names $port, which is not a port"
        }
    }

    set tree [dict create name $name ports $ports pins [dict get $net pins] nodes $nodes \
        terminals $terminals aliases $aliases \
        port_capacitance [lrange $capacitance 0 [expr {$portCount - 1}]] \
        capacitance $capacitance pieces $pieces resistors $resistors]
    foreach key {file line conn_lines} {
        if {[dict exists $net $key]} {
            dict set tree $key [dict get $net $key]
        }
    }
    return $tree
}

# union-find root with path halving, so long lines stay linear
proc ::reliq::rctree::Root {parentName i} {
    upvar $parentName parent
    while {[set up [lindex $parent $i]] != $i} {
        set grand [lindex $parent $up]
        lset parent $i $grand
        set i $grand
    }
    return $i
}

proc ::reliq::rctree::LineOf {net node} {
    foreach entry [dict get $net cap] {
        if {[lindex $entry 0] eq $node} {
            return [lindex $entry 2]
        }
    }
    foreach entry [dict get $net res] {
        if {$node in [lrange $entry 0 1]} {
            return [lindex $entry 3]
        }
    }
    return {}
}

# one piece: its ports, its internal nodes in elimination order, and their links
proc ::reliq::rctree::MakePiece {nodes adjacent capacitance portCount borders members} {
    # order the internal nodes leaf first from a root member
    set root [lindex $members 0]
    set order {}
    set up [dict create $root {}]
    set stack [list $root]
    while {[llength $stack]} {
        set node [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        lappend order $node
        foreach {other g} [lindex $adjacent $node] {
            if {$other >= $portCount && ![dict exists $up $other]} {
                dict set up $other [list $node $g]
                lappend stack $other
            }
        }
    }
    set order [lreverse $order]

    # links to ports per internal node, and the internal capacitance
    set total 0.0
    set capacitive 0
    set internal {}
    foreach node $order {
        set toPorts {}
        foreach {other g} [lindex $adjacent $node] {
            if {$other < $portCount} {
                lappend toPorts $other $g
            }
        }
        set c [lindex $capacitance $node]
        set total [expr {$total + $c}]
        if {$c > 0} {
            incr capacitive
        }
        lappend internal [dict create node $node up [dict get $up $node] ports $toPorts capacitance $c]
    }
    return [dict create ports $borders internal $internal links {} capacitance $total capacitive $capacitive]
}
