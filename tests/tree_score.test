# Random-tree score of the macromodels

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] tree_score.tcl]

# The score is printed and never judged. CI runs 100 trees; the full score is
# tclsh tests/tree_score.tcl 1000.
set count 100

puts "tree score: $count random trees against a dense nodal solve (finding R37)"
set limit [::reliq::bench::spec_limit [file join $::home signoff sky130hd.limits.toml] macro_yparam_pct]
set score [::tree_score::run $count 4 $limit]
puts "tree score: [::tree_score::text $score]"
foreach entry [dict get $score past] {
    puts [format "tree score: past the bound: %s %.4g %%" {*}$entry]
}

test score-ran "every tree was modelled and scored" -body {
    list [dict get $score count] [expr {[lindex [dict get $score worst] 0] >= 0.0}]
} -result [list $count 1]

test score-fixed "the generator repeats its trees from the fixed seed" -body {
    set ::tree_score::state $::tree_score::seed
    set first [::tree_score::net 1]
    set ::tree_score::state $::tree_score::seed
    expr {[::tree_score::net 1] eq $first}
} -result 1

test score-ranges "the trees hold 3 to 25 internal nodes, 1 to 4 sinks, 0.5 to 50 ohm and 0.05 to 5 fF" -body {
    set ::tree_score::state $::tree_score::seed
    set bad {}
    for {set index 1} {$index <= 200} {incr index} {
        set net [::tree_score::net $index]
        set sinks [expr {[llength [dict get $net ports]] - 1}]
        set internal [expr {[llength [dict get $net res]] - $sinks}]
        if {$sinks < 1 || $sinks > 4 || $internal < 3 || $internal > 25} {
            lappend bad "$index: $internal internal nodes, $sinks sinks"
        }
        foreach entry [dict get $net res] {
            if {[lindex $entry 2] < 0.5 || [lindex $entry 2] > 50.0} {
                lappend bad "$index: [lindex $entry 2] ohm"
            }
        }
        foreach entry [dict get $net cap] {
            if {[lindex $entry 1] < 0.05e-15 || [lindex $entry 1] > 5e-15} {
                lappend bad "$index: [lindex $entry 1] F"
            }
        }
    }
    set bad
} -result {}

test score-exact-solve "the dense solve of the score equals exact_y of the test helpers" -body {
    set ::tree_score::state $::tree_score::seed
    set net [::tree_score::net 3]
    set omega 1e12
    set found [::tree_score::exact $net $omega]
    set worst 0.0
    set count [llength [dict get $net ports]]
    for {set p 0} {$p < $count} {incr p} {
        for {set j 0} {$j < $count} {incr j} {
            set exact [exact_y $net $p $j $omega]
            set worst [expr {max($worst, [cx_error [dict get $found $p,$j] $exact [::reliq::cx::abs $exact]])}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test score-tau-hand "the score's tau is the largest Elmore delay to a sink" -body {
    set net [dict create name hand ports {u0:Y s1:A s2:A} pins {u0:Y s1:A s2:A} \
        res {{u0:Y n1 10} {n1 s1:A 20} {n1 s2:A 30}} \
        cap {{u0:Y 1e-15} {n1 2e-15} {s1:A 3e-15} {s2:A 4e-15}}]
    # s2: 10 (2 + 3 + 4) fF + 30 x 4 fF = 210 fs
    format %.4g [::tree_score::tau $net]
} -result 2.1e-13

finish
