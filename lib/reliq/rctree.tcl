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

    # depth and parent of every node from the driver, in breadth-first order
    set depth [lrepeat [llength $nodes] -1]
    set upward [lrepeat [llength $nodes] {}]
    lset depth 0 0
    set queue [list 0]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set node [lindex $queue $head]
        foreach {other g} [lindex $adjacent $node] {
            if {[lindex $depth $other] < 0} {
                lset depth $other [expr {[lindex $depth $node] + 1}]
                lset upward $other [list $node $g]
                lappend queue $other
            }
        }
    }

    # group the internal nodes into pieces, then the resistors between two ports
    set borders [dict create]
    for {set i 0} {$i < $portCount} {incr i} {
        dict set borders $i 1
    }
    set links {}
    foreach resistor $resistors {
        lassign $resistor ia ib g
        if {$ia < $portCount && $ib < $portCount} {
            lappend links [list $ia $ib $g]
        }
    }
    set members {}
    for {set i $portCount} {$i < [llength $nodes]} {incr i} {
        lappend members $i
    }
    set pieces [Group $adjacent $capacitance $depth $borders $members $links]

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
        capacitance $capacitance pieces $pieces resistors $resistors \
        adjacent $adjacent depth $depth order $queue upward $upward inner {}]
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

# pieces of a set of member nodes between border nodes, each fitted at its border nearest the driver
#
# links are the resistors that join two borders directly; each becomes a piece of its own.
proc ::reliq::rctree::Group {adjacent capacitance depth borders members links} {
    set pieces {}
    set seen [dict create]
    foreach start $members {
        if {[dict exists $seen $start]} {
            continue
        }
        set found {}
        set edges {}
        set stack [list $start]
        dict set seen $start 1
        while {[llength $stack]} {
            set node [lindex $stack end]
            set stack [lreplace $stack[set stack {}] end end]
            lappend found $node
            foreach {other g} [lindex $adjacent $node] {
                if {[dict exists $borders $other]} {
                    if {$other ni $edges} {
                        lappend edges $other
                    }
                } elseif {![dict exists $seen $other]} {
                    dict set seen $other 1
                    lappend stack $other
                }
            }
        }
        lappend pieces [MakePiece $adjacent $capacitance $borders [lsort -integer $edges] $found]
    }
    foreach link $links {
        lassign $link ia ib g
        lappend pieces [dict create ports [lsort -integer [list $ia $ib]] internal {} \
            links [list [list $ia $ib $g]] capacitance 0.0 capacitive 0]
    }

    # pick the driving port of each piece
    set placed {}
    foreach item $pieces {
        set driving [lindex [dict get $item ports] 0]
        foreach port [dict get $item ports] {
            if {[lindex $depth $port] < [lindex $depth $driving]} {
                set driving $port
            }
        }
        dict set item driving $driving
        lappend placed $item
    }
    return $placed
}

# one piece: its ports, its internal nodes in elimination order, and their links
proc ::reliq::rctree::MakePiece {adjacent capacitance borders ports members} {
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
            if {![dict exists $borders $other] && ![dict exists $up $other]} {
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
            if {[dict exists $borders $other]} {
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
    return [dict create ports $ports internal $internal links {} capacitance $total capacitive $capacitive]
}

# split a piece at one of its internal nodes, which becomes a port of every part
#
# Returns the parts in the form of build's pieces: the groups of the remaining internal nodes,
# and a piece for every resistor from the node to a port of the piece.
proc ::reliq::rctree::split {tree piece node} {
    set members {}
    foreach entry [dict get $piece internal] {
        lappend members [dict get $entry node]
    }
    if {$node ni $members} {
        error "rctree: node $node is not an internal node of the piece with ports [list [dict get $piece ports]]"
    }
    set borders [dict create $node 1]
    foreach port [dict get $piece ports] {
        dict set borders $port 1
    }
    set adjacent [dict get $tree adjacent]
    set links {}
    foreach {other g} [lindex $adjacent $node] {
        if {$other in [dict get $piece ports]} {
            lappend links [list $node $other $g]
        }
    }
    set rest [lsearch -all -inline -exact -not $members $node]
    Group $adjacent [dict get $tree capacitance] [dict get $tree depth] $borders $rest $links
}

# the internal node of a piece whose removal leaves the smallest largest part
#
# The internal nodes are in elimination order, leaf first, so every subtree is complete before
# its parent is reached. A tie goes to the node met first.
proc ::reliq::rctree::split_node {piece} {
    set internal [dict get $piece internal]
    set count [llength $internal]
    set size [dict create]
    set largest [dict create]
    foreach entry $internal {
        dict set size [dict get $entry node] 1
        dict set largest [dict get $entry node] 0
    }
    foreach entry $internal {
        set node [dict get $entry node]
        set up [dict get $entry up]
        if {[llength $up]} {
            set parent [lindex $up 0]
            dict set size $parent [expr {[dict get $size $parent] + [dict get $size $node]}]
            dict set largest $parent [expr {max([dict get $largest $parent], [dict get $size $node])}]
        }
    }
    set best {}
    set bestPart $count
    foreach entry $internal {
        set node [dict get $entry node]
        set part [expr {max([dict get $largest $node], $count - [dict get $size $node])}]
        if {$part < $bestPart} {
            set best $node
            set bestPart $part
        }
    }
    return $best
}

# the largest Elmore delay from the driver to a sink, or to any node where that is zero
#
# Every capacitance of the net counts, the pins' own included, as in the proof bench's figure
# of the full net.
proc ::reliq::rctree::elmore {tree} {
    set order [dict get $tree order]
    set upward [dict get $tree upward]

    # sum the capacitance below each node, then the delay down from the driver
    set below [dict get $tree capacitance]
    foreach node [lreverse $order] {
        set up [lindex $upward $node]
        if {[llength $up]} {
            set parent [lindex $up 0]
            lset below $parent [expr {[lindex $below $parent] + [lindex $below $node]}]
        }
    }
    set delay [lrepeat [llength $order] 0.0]
    foreach node $order {
        set up [lindex $upward $node]
        if {[llength $up]} {
            lassign $up parent g
            lset delay $node [expr {[lindex $delay $parent] + [lindex $below $node] / $g}]
        }
    }

    # take the sinks, or every node when no sink has a delay
    set largest 0.0
    foreach node [lrange [::reliq::util::count [llength [dict get $tree ports]]] 1 end] {
        set largest [expr {max($largest, [lindex $delay $node])}]
    }
    if {$largest == 0.0} {
        foreach value $delay {
            set largest [expr {max($largest, $value)}]
        }
    }
    return $largest
}
