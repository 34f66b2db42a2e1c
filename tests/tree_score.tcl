# Random-tree score of the macromodels

source [file join [file dirname [info script]] nodal.tcl]

namespace eval ::tree_score {
    variable seed 20261221
    variable state 1
}

# uniform number in [0,1) from a Park-Miller generator
proc ::tree_score::random {} {
    variable state
    set state [expr {($state * 16807) % 2147483647}]
    expr {double($state - 1) / 2147483646.0}
}

# number spread evenly in its logarithm from low to high
proc ::tree_score::spread {low high} {
    expr {$low * pow($high / $low, [random])}
}

# One tree: 3 to 25 internal nodes, each hung from the driver or an earlier internal node, and
# 1 to 4 sinks hung from internal nodes. Every resistor is 0.5 to 50 ohm and every node, pins
# included, carries 0.05 to 5 fF, both spread evenly in their logarithm.
proc ::tree_score::net {index} {
    set count [expr {3 + int([random] * 23)}]
    set sinks [expr {1 + int([random] * 4)}]
    set nodes {u0:Y}
    set res {}
    for {set i 1} {$i <= $count} {incr i} {
        set parent [lindex $nodes [expr {int([random] * $i)}]]
        lappend nodes n$i
        lappend res [list $parent n$i [spread 0.5 50.0]]
    }
    set ports {u0:Y}
    for {set k 1} {$k <= $sinks} {incr k} {
        set parent n[expr {1 + int([random] * $count)}]
        lappend ports s$k:A
        lappend res [list $parent s$k:A [spread 0.5 50.0]]
    }
    set cap {}
    foreach node [concat $nodes [lrange $ports 1 end]] {
        lappend cap [list $node [expr {[spread 0.05 5.0] * 1e-15}]]
    }
    dict create name t$index ports $ports pins $ports res $res cap $cap
}

# largest Elmore delay from the driver to a sink, by walking the resistors from the driver
proc ::tree_score::tau {net} {
    set below [dict create]
    set neighbours [dict create]
    foreach entry [dict get $net res] {
        lassign $entry a b ohm
        dict lappend neighbours $a [list $b $ohm]
        dict lappend neighbours $b [list $a $ohm]
    }
    foreach entry [dict get $net cap] {
        dict set below [lindex $entry 0] [lindex $entry 1]
    }

    # visit from the driver, then add the capacitance up the tree
    set driver [lindex [dict get $net ports] 0]
    set order [list $driver]
    set parent [dict create $driver {}]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set node [lindex $order $k]
        foreach link [dict get $neighbours $node] {
            lassign $link other ohm
            if {![dict exists $parent $other]} {
                dict set parent $other [list $node $ohm]
                lappend order $other
            }
        }
    }
    foreach node [lreverse $order] {
        set up [dict get $parent $node]
        if {[llength $up]} {
            set above [lindex $up 0]
            dict set below $above [expr {[dict get $below $above] + [dict get $below $node]}]
        }
    }
    set delay [dict create $driver 0.0]
    foreach node [lrange $order 1 end] {
        lassign [dict get $parent $node] above ohm
        dict set delay $node [expr {[dict get $delay $above] + $ohm * [dict get $below $node]}]
    }
    set largest 0.0
    foreach sink [lrange [dict get $net ports] 1 end] {
        set largest [expr {max($largest, [dict get $delay $sink])}]
    }
    return $largest
}

# exact Y of the ports at omega by a dense complex nodal solve, every column at once
proc ::tree_score::exact {net omega} {
    set m [llength [dict get $net ports]]
    lassign [nodal_matrix $net $omega] matrix n

    # eliminate the internal nodes by Gauss-Jordan steps on the whole matrix
    for {set k [expr {$n - 1}]} {$k >= $m} {incr k -1} {
        set pivot [lindex $matrix $k $k]
        for {set r 0} {$r < $k} {incr r} {
            set factor [::reliq::cx::div [lindex $matrix $r $k] $pivot]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            for {set c 0} {$c < $k} {incr c} {
                set value [lindex $matrix $k $c]
                if {[lindex $value 0] != 0.0 || [lindex $value 1] != 0.0} {
                    lset matrix $r $c [::reliq::cx::sub [lindex $matrix $r $c] [::reliq::cx::mul $factor $value]]
                }
            }
        }
    }
    set result [dict create]
    for {set p 0} {$p < $m} {incr p} {
        for {set j 0} {$j < $m} {incr j} {
            dict set result $p,$j [lindex $matrix $p $j]
        }
    }
    return $result
}

# worst bench error of a model against the exact net, as {percent p j hertz}
proc ::tree_score::error {net model} {
    set tau [tau $net]
    set count [llength [dict get $net ports]]
    set worst [list -1.0 {} {} {}]
    for {set k 0} {$k <= 4} {incr k} {
        set hertz [expr {0.01 / $tau * pow(10.0, $k / 2.0)}]
        set omega [expr {2.0 * acos(-1.0) * $hertz}]
        set full [exact $net $omega]
        set macro [::reliq::macromodel::ymatrix $model $omega]
        for {set p 0} {$p < $count} {incr p} {
            for {set j 0} {$j < $count} {incr j} {
                set scale [expr {sqrt([::reliq::cx::abs [dict get $full $p,$p]] * [::reliq::cx::abs [dict get $full $j,$j]])}]
                set pct [expr {100.0 * [::reliq::cx::abs [::reliq::cx::sub [dict get $macro $p,$j] [dict get $full $p,$j]]] / $scale}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $p $j $hertz]
                }
            }
        }
    }
    return $worst
}

# Model and score a fixed count of trees from the fixed seed. Returns a dict with the count, the
# worst figure and where, the trees past the bound, the splits and the states of the models.
proc ::tree_score::run {count qMax bound} {
    variable seed
    variable state
    set state $seed
    set worst [list -1.0 {} {} {} {}]
    set past {}
    set splits 0
    set split_trees 0
    set states 0
    for {set index 1} {$index <= $count} {incr index} {
        set net [net $index]
        set model [::reliq::macromodel::build $net $qMax]
        lassign [error $net $model] pct p j hertz
        if {$pct > $bound} {
            lappend past [list [dict get $net name] $pct]
        }
        if {$pct > [lindex $worst 0]} {
            set worst [list $pct [dict get $net name] $p $j $hertz]
        }
        set split [llength [dict get $model splits]]
        incr splits $split
        if {$split > 0} {
            incr split_trees
        }
        foreach fit [dict get $model fits] {
            incr states [expr {[dict get $fit q] * [llength [dict get $fit ports]]}]
        }
        if {$index % 50 == 0} {
            puts "tree score: $index of $count trees modelled"
            flush stdout
        }
    }
    dict create count $count seed $seed worst $worst past $past splits $splits \
        split_trees $split_trees states $states
}

# one line of the score
proc ::tree_score::text {score} {
    lassign [dict get $score worst] pct name p j hertz
    format "%d trees from seed %d: worst %.4g %% at y%d%d of %s at %.4g Hz; %d past the bound; %d splits in %d trees; %d states" \
        [dict get $score count] [dict get $score seed] $pct [expr {$p + 1}] [expr {$j + 1}] $name $hertz \
        [llength [dict get $score past]] [dict get $score splits] [dict get $score split_trees] [dict get $score states]
}

# the full score: tclsh tests/tree_score.tcl COUNT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
    package require reliq
    set count [lindex $argv 0]
    if {![string is integer -strict $count] || $count < 1} {
        puts stderr "usage: tclsh tests/tree_score.tcl COUNT"
        exit 2
    }
    set limits [file join [file dirname [file normalize [info script]]] .. signoff sky130hd.limits.toml]
    set score [::tree_score::run $count 4 [::reliq::bench::spec_limit $limits macro_yparam_pct]]
    puts "tree score: [::tree_score::text $score]"
    foreach entry [dict get $score past] {
        puts [format "tree score: past the bound: %s %.4g %%" {*}$entry]
    }
}
