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

puts "moments: one pass against the per-port solve (finding R26)"

# reference: every port driven in turn, the internal nodes solved by name through arrays
proc per_port_moments {piece order} {
    set ports [dict get $piece ports]
    set internal [dict get $piece internal]
    set nodes [lmap entry $internal {dict get $entry node}]
    foreach entry $internal {
        set node [dict get $entry node]
        set cap($node) [dict get $entry capacitance]
        set toPorts($node) [dict get $entry ports]
        set up($node) [dict get $entry up]
        set total($node) 0.0
    }
    foreach node $nodes {
        foreach {port g} $toPorts($node) {
            set total($node) [expr {$total($node) + $g}]
        }
        if {[llength $up($node)]} {
            lassign $up($node) parent g
            set total($node) [expr {$total($node) + $g}]
            set total($parent) [expr {$total($parent) + $g}]
        }
    }
    foreach node $nodes {
        set diag($node) $total($node)
    }
    foreach node $nodes {
        if {[llength $up($node)]} {
            lassign $up($node) parent g
            set diag($parent) [expr {$diag($parent) - $g * $g / $diag($node)}]
        }
    }
    set result [dict create]
    foreach j $ports {
        foreach node $nodes {
            set rhs($node) 0.0
            foreach {port g} $toPorts($node) {
                if {$port == $j} {
                    set rhs($node) [expr {$rhs($node) + $g}]
                }
            }
        }
        foreach p $ports {
            set series($p) {}
        }
        for {set k 0} {$k <= $order} {incr k} {
            if {$k > 0} {
                foreach node $nodes {
                    set rhs($node) [expr {-$cap($node) * $v($node)}]
                }
            }
            foreach node $nodes {
                if {[llength $up($node)]} {
                    lassign $up($node) parent g
                    set rhs($parent) [expr {$rhs($parent) + $g * $rhs($node) / $diag($node)}]
                }
            }
            foreach node [lreverse $nodes] {
                if {[llength $up($node)]} {
                    lassign $up($node) parent g
                    set v($node) [expr {($rhs($node) + $g * $v($parent)) / $diag($node)}]
                } else {
                    set v($node) [expr {$rhs($node) / $diag($node)}]
                }
            }
            foreach p $ports {
                set drive [expr {($k == 0 && $p == $j) ? 1.0 : 0.0}]
                set current 0.0
                foreach node $nodes {
                    foreach {port g} $toPorts($node) {
                        if {$port == $p} {
                            set current [expr {$current + $g * ($drive - $v($node))}]
                        }
                    }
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

# worst relative difference of the moments both results hold, or a missing pair
proc compare_moments {reference moments} {
    set worst 0.0
    dict for {key list} $moments {
        if {![dict exists $reference $key]} {
            return "pair $key missing from the reference"
        }
        foreach a $list b [lrange [dict get $reference $key] 0 [expr {[llength $list] - 1}]] {
            if {$a != $b} {
                set worst [expr {max($worst, abs($a - $b) / max(abs($a), abs($b)))}]
            }
        }
    }
    if {[dict size $moments] != [dict size $reference]} {
        return "[dict size $moments] pairs against [dict size $reference]"
    }
    return $worst
}

test one-pass-committed "one pass equals the per-port solve on every committed net, all pairs and the fit's set" -body {
    set worst 0.0
    set pieces 0
    foreach name [::reliq::paths::nets sky130hd] {
        foreach net [::reliq::spef::read [::reliq::paths::file spef sky130hd $name]] {
            foreach piece [dict get [::reliq::rctree::build $net] pieces] {
                if {[llength [dict get $piece internal]] == 0} {
                    continue
                }
                incr pieces
                set reference [per_port_moments $piece 8]
                foreach moments [list [::reliq::moments::piece $piece 8] [::reliq::moments::for_fit $piece 4]] {
                    set worst [expr {max($worst, [compare_moments $reference $moments])}]
                }
            }
        }
    }
    puts "  $pieces pieces, worst relative difference $worst"
    list [expr {$pieces >= 8}] [expr {$worst < 1e-12}]
} -result {1 1}

test one-pass-random "one pass equals the per-port solve on a random 5-port tree of 600 nodes" -body {
    set net [::reliq::benchmark::random_net 600 4]
    set piece [lindex [dict get [::reliq::rctree::build $net] pieces] 0]
    set reference [per_port_moments $piece 8]
    set worst [compare_moments $reference [::reliq::moments::piece $piece 8]]
    set worstFit [compare_moments $reference [::reliq::moments::for_fit $piece 4]]
    puts "  worst relative difference $worst, fit set $worstFit"
    list [llength [dict get $piece ports]] [expr {$worst < 1e-12}] [expr {$worstFit < 1e-12}]
} -result {5 1 1}

test for-fit-orders "the fit's set holds the driving column to 2 q_max and every other column to q_max" -body {
    set net [line_net fork 6 600.0 30e-15]
    dict set net ports {u0:Y u1:A u2:A}
    dict set net pins {u0:Y u1:A u2:A}
    dict lappend net res {n3 u2:A 100.0}
    set piece [lindex [dict get [::reliq::rctree::build $net] pieces] 0]
    set moments [::reliq::moments::for_fit $piece 3]
    lmap key [lsort [dict keys $moments]] {list $key [llength [dict get $moments $key]]}
} -result {{0,0 7} {0,1 4} {0,2 4} {1,0 7} {1,1 4} {1,2 4} {2,0 7} {2,1 4} {2,2 4}}

test for-fit-resistors-only "a piece of port-to-port resistors gets the fit's lengths too" -body {
    set piece [dict create ports {0 1} internal {} links {{0 1 0.5}} capacitance 0.0 capacitive 0 driving 0]
    ::reliq::moments::for_fit $piece 2
} -result {0,0 {0.5 0.0 0.0 0.0 0.0} 0,1 {-0.5 0.0 0.0} 1,0 {-0.5 0.0 0.0 0.0 0.0} 1,1 {0.5 0.0 0.0}}

test columns-bad-order "a missing or garbled column order is refused" -body {
    set piece [lindex [dict get [::reliq::rctree::build [line_net two 4 100.0 1e-15]] pieces] 0]
    list [catch {::reliq::moments::columns $piece {0 2}} first] $first \
        [catch {::reliq::moments::columns $piece {0 2 1 -1}} second] $second \
        [catch {::reliq::moments::columns $piece {0 2 1 x}} third] $third
} -result {1 {moments: no order given for port 1 of the piece with ports {0 1}} 1 {moments: order -1 for port 1 is not a non-negative integer} 1 {moments: order x for port 1 is not a non-negative integer}}

puts "moments: exact admittance of a piece (finding R37)"

# the net of one piece alone: its internal nodes, their resistors and capacitors, its ports
proc piece_net {tree piece} {
    set names [dict get $tree nodes]
    set res {}
    set cap {}
    foreach entry [dict get $piece internal] {
        set node [lindex $names [dict get $entry node]]
        lappend cap [list $node [dict get $entry capacitance]]
        foreach {port g} [dict get $entry ports] {
            lappend res [list $node [lindex $names $port] [expr {1.0 / $g}]]
        }
        set up [dict get $entry up]
        if {[llength $up]} {
            lappend res [list $node [lindex $names [lindex $up 0]] [expr {1.0 / [lindex $up 1]}]]
        }
    }
    foreach link [dict get $piece links] {
        lassign $link a b g
        lappend res [list [lindex $names $a] [lindex $names $b] [expr {1.0 / $g}]]
    }
    set ports [lmap port [dict get $piece ports] {lindex $names $port}]
    dict create name piece ports $ports pins $ports res $res cap $cap
}

# worst relative difference of every pair of a piece against the dense solve
proc admittance_difference {tree piece omegas} {
    set found [::reliq::moments::admittance $piece $omegas]
    set net [piece_net $tree $piece]
    set ports [dict get $piece ports]
    set worst 0.0
    set k 0
    foreach omega $omegas {
        set a 0
        foreach p $ports {
            set b 0
            foreach j $ports {
                set exact [exact_y $net $a $b $omega]
                set scale [expr {sqrt([::reliq::cx::abs [exact_y $net $a $a $omega]] * [::reliq::cx::abs [exact_y $net $b $b $omega]])}]
                set worst [expr {max($worst, [cx_error [lindex [dict get $found $p,$j] $k] $exact $scale])}]
                incr b
            }
            incr a
        }
        incr k
    }
    return $worst
}

test admittance-branches "a piece with branches that touch no port matches the dense nodal solve" -body {
    # a trunk to two sinks, with side branches of no port off the trunk and off one sink's lead
    set net [dict create name branches ports {u0:Y u1:A u2:A} pins {u0:Y u1:A u2:A} \
        res {{u0:Y a 20} {a b 35} {b u1:A 10} {a c 5} {c d 40} {d e 3} {b f 12} {f u2:A 8} {f g 25} {g h 1}} \
        cap {{a 1e-15} {b 2e-15} {c 0.5e-15} {d 3e-15} {e 0.2e-15} {f 1e-15} {g 4e-15} {h 0.1e-15} {u1:A 2e-15}}]
    set tree [::reliq::rctree::build $net]
    set piece [lindex [dict get $tree pieces] 0]
    expr {[admittance_difference $tree $piece {1e9 1e12 3e13 1e15}] < 1e-12}
} -result 1

test admittance-review "every piece of the four review trees matches the dense nodal solve at the bench's frequencies" -body {
    set worst 0.0
    set pieces 0
    foreach name {t109 t196 t277 t280} {
        set tree [::reliq::rctree::build [lindex [::reliq::spef::read [file join $::home tests fixtures review $name.spef]] 0]]
        foreach piece [dict get $tree pieces] {
            incr pieces
            set worst [expr {max($worst, [admittance_difference $tree $piece [::reliq::macromodel::band [::reliq::rctree::elmore $tree]]])}]
        }
    }
    puts "  $pieces pieces, worst relative difference $worst"
    list $pieces [expr {$worst < 1e-10}]
} -result {12 1}

test admittance-resistors "a piece of one resistor between two ports is its conductance at every frequency" -body {
    set piece [dict create ports {0 1} internal {} links {{0 1 0.5}} capacitance 0.0 capacitive 0 driving 0]
    ::reliq::moments::admittance $piece {1e9 1e12}
} -result {0,0 {{0.5 0.0} {0.5 0.0}} 0,1 {{-0.5 0.0} {-0.5 0.0}} 1,0 {{-0.5 0.0} {-0.5 0.0}} 1,1 {{0.5 0.0} {0.5 0.0}}}

test admittance-dc "at zero frequency the admittance is the zeroth moment" -body {
    set piece [lindex [dict get [::reliq::rctree::build [line_net dc 6 600.0 30e-15]] pieces] 0]
    set moments [::reliq::moments::piece $piece 0]
    set found [::reliq::moments::admittance $piece {0.0}]
    set worst 0.0
    dict for {key values} $found {
        set m0 [lindex [dict get $moments $key] 0]
        set worst [expr {max($worst, abs([lindex $values 0 0] - $m0) / abs($m0), abs([lindex $values 0 1]))}]
    }
    expr {$worst < 1e-12}
} -result 1

puts "moments: benchmark nets and arguments"

test benchmark-random-net "the benchmark's random tree has the asked node count and sinks" -body {
    set net [::reliq::benchmark::random_net 300 8]
    set tree [::reliq::rctree::build $net]
    list [llength [dict get $tree nodes]] [dict get $tree ports] [llength [dict get $tree pieces]]
} -result {300 {drv s1 s2 s3 s4 s5 s6 s7 s8} 1}

test benchmark-random-net-small "a random tree too small for its sinks is refused" -body {
    ::reliq::benchmark::random_net 16 8
} -returnCodes error -result {benchmark: a random tree of 16 nodes cannot hold 8 sinks}

test benchmark-arguments-limit "node counts of 10 pass and 9 fail, in either argument" -body {
    list [catch {::reliq::benchmark::check_arguments 10 10}] \
        [catch {::reliq::benchmark::check_arguments 9 10} first] $first \
        [catch {::reliq::benchmark::check_arguments 10 9} second] $second
} -result {0 1 {benchmark: NODES must be an integer of at least 10, got 9} 1 {benchmark: SPICE_NODES must be an integer of at least 10, got 9}}

test benchmark-bad-argument-keeps-folder "a refused argument leaves build/benchmark as it was" -setup {
    set folder [file join $::reliq::home build benchmark]
    set made [expr {![file isdirectory $folder]}]
    file mkdir $folder
    set marker [file join $folder marker-[pid]]
    close [open $marker w]
} -body {
    set results {}
    foreach arguments {abc {20000 abc} {9 2000} {2000 9} {-20 2000} {1e4 2000}} {
        lappend results [catch {::reliq::benchmark::run {*}$arguments}] [file exists $marker]
    }
    set results
} -cleanup {
    file delete $marker
    if {$made && [llength [glob -nocomplain -directory $folder *]] == 0} {
        file delete $folder
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}


# a row of the timing table with the given choice and times
proc time_row {use full macro} {
    dict create label hand nodes 10 ports 2 splits 0 \
        entries [dict create full 20 macro 30 use $use] \
        times [dict create full [list $full 1e-10] macro [list $macro 1e-10]]
}

test benchmark-miss-limit "a chosen model just slower than the full net is a miss, just faster or equal is not" -body {
    lmap macro {0.1001 0.1 0.0999} {::reliq::benchmark::time_miss [time_row macro 0.1 $macro]}
} -result {1 0 0}

test benchmark-miss-full "a net that takes its full net is never a miss, however slow its model" -body {
    ::reliq::benchmark::time_miss [time_row full 0.1 9.0]
} -result 0

test benchmark-no-time "a deck from which ngspice reports no transient time is an error naming it" -body {
    set directory [file join [temporaryDirectory] benchmark-deck]
    file mkdir $directory
    set channel [open [file join $directory op.sp] w]
    puts $channel "* no transient\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\n.endc\n.end"
    close $channel
    set code [catch {::reliq::benchmark::time_deck $directory op.sp} message]
    file delete -force $directory
    list $code $message
} -match glob -result {1 {benchmark: ngspice gave no transient time for */benchmark-deck/op.sp}}

test benchmark-fixture-nets "the named fixture nets of the timing table are in the kits' routed files" -body {
    set missing {}
    dict for {kit names} $::reliq::benchmark::fixture_nets {
        set found [lmap net [::reliq::spef::read [file join $::home tests fixtures $kit lfsr_acc.spef]] {dict get $net name}]
        foreach name $names {
            if {$name ni $found} {
                lappend missing $kit/$name
            }
        }
    }
    set missing
} -result {}

finish
