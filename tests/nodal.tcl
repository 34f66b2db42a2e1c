# Dense nodal matrix of a net

# The complex nodal matrix of a net at angular frequency omega, the ports first, as {matrix n}.
# The tests compare the macromodels with it, so it shares no code with the fitter.
proc nodal_matrix {net omega} {
    set index [dict create]
    set nodes [dict get $net ports]
    foreach port $nodes {
        dict set index $port [dict size $index]
    }
    foreach entry [dict get $net res] {
        foreach node [lrange $entry 0 1] {
            if {![dict exists $index $node]} {
                dict set index $node [llength $nodes]
                lappend nodes $node
            }
        }
    }
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]

    # stamp the resistors and capacitors
    foreach entry [dict get $net res] {
        lassign $entry a b ohm
        set g [expr {1.0 / $ohm}]
        set ia [dict get $index $a]
        set ib [dict get $index $b]
        foreach {r c sign} [list $ia $ia 1 $ib $ib 1 $ia $ib -1 $ib $ia -1] {
            lset matrix $r $c [::reliq::cx::add [lindex $matrix $r $c] [list [expr {$sign * $g}] 0.0]]
        }
    }
    foreach entry [dict get $net cap] {
        lassign $entry node farad
        set i [dict get $index $node]
        lset matrix $i $i [::reliq::cx::add [lindex $matrix $i $i] [list 0.0 [expr {$omega * $farad}]]]
    }
    return [list $matrix $n]
}
