# Macromodel tests

source [file join [file dirname [info script]] helpers.tcl]

# worst relative error of the model against the exact net, every pair, judged on the port scale
proc worst_error {net model omegas} {
    set ports [llength [dict get $net ports]]
    set worst 0.0
    foreach omega $omegas {
        for {set p 0} {$p < $ports} {incr p} {
            for {set j 0} {$j < $ports} {incr j} {
                set scale [expr {sqrt([::reliq::cx::abs [exact_y $net $p $p $omega]] * [::reliq::cx::abs [exact_y $net $j $j $omega]])}]
                set error [cx_error [::reliq::macromodel::yparam $model $p $j $omega] [exact_y $net $p $j $omega] $scale]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    return $worst
}

# five frequencies from 0.01/tau to 1/tau
proc omegas {tau} {
    lmap i {0 1 2 3 4} {expr {0.01 * pow(100.0, $i / 4.0) / $tau}}
}

puts "macromodel: form of the subcircuit"

set line [line_net line 10 10000.0 50e-15 2e-15]
set lineModel [::reliq::macromodel::build $line 4]
set lineText [::reliq::macromodel::text $lineModel test]

test only-sources-and-unit-caps "the subcircuit holds only controlled sources, zero-volt senses and 1 F capacitors" -body {
    set bad {}
    foreach row [split $lineText \n] {
        if {$row eq "" || [string match {\**} $row] || [string match {.subckt *} $row] || [string match {.ends *} $row]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $row]
        switch -glob -- [string toupper [string index $row 0]] {
            G - E - F {}
            V { if {[lindex $fields end] ne "0"} { lappend bad $row } }
            C { if {[lindex $fields end] ne "1"} { lappend bad $row } }
            default { lappend bad $row }
        }
    }
    set bad
} -result {}

test line-accuracy "a 10-section line at q = 4 matches the exact y-parameters within 0.1 %" -body {
    expr {[worst_error $line $lineModel [omegas [expr {10000.0 * 50e-15 / 2}]]] < 1e-3}
} -result 1

puts "macromodel: ngspice AC of the subcircuit"

test ngspice-ac "ngspice's AC response of the subcircuit equals the fitted rational function at three frequencies" -body {
    set directory [file join [temporaryDirectory] macro-ac]
    file mkdir $directory
    set channel [open [file join $directory line.sub] w]
    puts -nonewline $channel $lineText
    close $channel
    set deck [join {
        "* ac of the macromodel"
        ".include line.sub"
        "X1 p0 p1 line"
        "V0 p0 0 dc 0 ac 1"
        "V1 p1 0 dc 0"
        ".control"
        "ac lin 3 1e8 2e9"
        "print real(-i(V0)) imag(-i(V0))"
        "print real(-i(V1)) imag(-i(V1))"
        ".endc"
        ".end"
    } \n]
    set channel [open [file join $directory ac.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd $directory && OMP_NUM_THREADS=1 ngspice -b ac.sp 2>&1"]
    set worst 0.0
    set rows 0
    foreach row [split $output \n] {
        if {[regexp {^\s*\d+\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s*$} $row -> frequency re im]} {
            set column [expr {$rows < 3 ? 0 : 1}]
            set model [::reliq::macromodel::yparam $lineModel $column 0 [expr {2 * acos(-1) * $frequency}]]
            set worst [expr {max($worst, [cx_error [list $re $im] $model [::reliq::cx::abs $model]])}]
            incr rows
        }
    }
    file delete -force $directory
    list $rows [expr {$worst < 1e-5}]
} -result {6 1}

puts "macromodel: order rule (finding R8) and in-line sinks"

test single-section-exact "a single-section two-pin net gives q = 0 and equals the full net exactly" -body {
    set net [dict create name two_pin ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y u1:A 17.9}} cap {{u0:Y 1.72e-15} {u1:A 1.72e-15}}]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model {1e6 1e10 1e13}] < 1e-12}]
} -result {0 1}

test two-section-q1 "a two-section net has one internal capacitive node, so q = 1, exact" -body {
    set net [line_net two 2 1000.0 2e-15 1e-15]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model {1e8 1e10 1e12}] < 1e-9}]
} -result {1 1}

# driver, one resistor, sink A, then a 10-section line (10 kOhm, 50 fF) to sink B
proc inline_net {leadSections} {
    set net [line_net inline 10 10000.0 50e-15]
    set res [lmap r [dict get $net res] {string map {u0:Y a} $r}]
    set cap [dict get $net cap]
    if {$leadSections == 0} {
        set res [concat [list {u0:Y a 500.0}] $res]
    } else {
        # a lead line with a tenth of the second line's RC
        set previous u0:Y
        for {set i 1} {$i <= $leadSections} {incr i} {
            set node [expr {$i == $leadSections ? "a" : "lead$i"}]
            lappend res [list $previous $node [expr {1000.0 / $leadSections}]]
            if {$i < $leadSections} {
                lappend cap [list $node [expr {5e-15 / $leadSections}]]
            }
            set previous $node
        }
    }
    dict create name inline ports {u0:Y a u1:A} pins {u0:Y a u1:A} res $res cap [concat $cap {{a 1e-15} {u1:A 1e-15}}]
}

test inline-sink "a sink on the trunk keeps the line beyond it: y-parameters within 1 % up to 1/tau" -body {
    set net [inline_net 0]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model [omegas 2.5e-10]] < 0.01}]
} -result {{4 0} 1}

test inline-lead "a distributed lead before the in-line sink gives a passive model within 1 %" -body {
    set net [inline_net 10]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    set passive [lmap fit [dict get $model fits] {::reliq::pade::passivity_check $fit}]
    list $orders $passive [expr {[worst_error $net $model [omegas 2.5e-10]] < 0.01}]
} -result {{4 4} {{} {}} 1}

test driver-fit-only "fitting the in-line net at the driver alone would lose the line (the case the split fixes)" -body {
    # y11 with A shorted is only the lead resistor: every moment above m0 is zero
    set net [inline_net 0]
    set tree [::reliq::rctree::build $net]
    set driverPiece [lsearch -inline -index 0 [lmap piece [dict get $tree pieces] {list [dict get $piece ports] $piece}] {0 1}]
    set moments [::reliq::moments::piece [lindex $driverPiece 1] 4]
    lrange [dict get $moments 0,0] 1 end
} -result {0.0 0.0 0.0 0.0}

test plan-method-inline-lead "poles fitted at the driver alone give stable poles but a negative conductance at the far sink" -body {
    # the fit of the first plan: one piece over both lines, poles from y11 of the driver
    set net [inline_net 10]
    set tree [::reliq::rctree::build $net]
    set internal {}
    foreach piece [dict get $tree pieces] {
        lappend internal {*}[dict get $piece internal]
    }
    set merged [dict create ports {0 1 2} internal $internal links {}]
    set moments [::reliq::moments::piece $merged 4]
    lassign [::reliq::pade::poles_at [dict get $moments 0,0] 2] poles t0 reason
    set fit [dict create ports {0 1 2} poles $poles t0 $t0]
    foreach p {0 1 2} {
        foreach j {0 1 2} {
            lassign [::reliq::pade::residues [dict get $moments $p,$j] $poles $t0] k d
            dict set fit residues $p,$j $k
            dict set fit direct $p,$j $d
        }
    }
    set stable [expr {[lindex $poles 0 0] < 0 && [lindex $poles 1 0] < 0}]
    list $reason $stable [expr {[dict get $fit direct 2,2] < 0}] [string match "real part of Y*" [::reliq::pade::passivity_check $fit]]
} -result {{} 1 1 1}

puts "macromodel: pieces split at an internal node (finding R37)"

# a line of five internal nodes between two ports, with a side branch of two nodes off the third
proc side_net {} {
    dict create name side ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y a 10} {a b 10} {b c 10} {c d 10} {d e 10} {e u1:A 10} {c f 10} {f g 10}} \
        cap {{a 1e-15} {b 1e-15} {c 1e-15} {d 1e-15} {e 1e-15} {f 1e-15} {g 1e-15}}
}

# the names of a list of pieces: ports and internal nodes of each, sorted
proc piece_names {tree pieces} {
    set names [dict get $tree nodes]
    lsort [lmap piece $pieces {
        list [lmap port [dict get $piece ports] {lindex $names $port}] \
            [lsort [lmap entry [dict get $piece internal] {lindex $names [dict get $entry node]}]]
    }]
}

test split-parts "splitting at an internal node gives one part per neighbour, the node a port of each" -body {
    set tree [::reliq::rctree::build [side_net]]
    set piece [lindex [dict get $tree pieces] 0]
    set c [lsearch -exact [dict get $tree nodes] c]
    piece_names $tree [::reliq::rctree::split $tree $piece $c]
} -result {{c {f g}} {{u0:Y c} {a b}} {{u1:A c} {d e}}}

test split-next-to-port "a node next to a port splits off a piece of one resistor between them" -body {
    set tree [::reliq::rctree::build [side_net]]
    set piece [lindex [dict get $tree pieces] 0]
    set a [lsearch -exact [dict get $tree nodes] a]
    set parts [::reliq::rctree::split $tree $piece $a]
    list [piece_names $tree $parts] [lmap part $parts {dict get $part driving}]
} -result {{{{u0:Y a} {}} {{u1:A a} {b c d e f g}}} {2 0}}

test split-garbled "a node that is not an internal node of the piece is refused" -body {
    set tree [::reliq::rctree::build [side_net]]
    set piece [lindex [dict get $tree pieces] 0]
    list [catch {::reliq::rctree::split $tree $piece 0} first] $first \
        [catch {::reliq::rctree::split $tree $piece 99} second] $second
} -result {1 {rctree: node 0 is not an internal node of the piece with ports {0 1}} 1 {rctree: node 99 is not an internal node of the piece with ports {0 1}}}

test split-node-middle "the split node leaves the smallest largest part, from either end of a line" -body {
    set forward [line_net forward 8 80.0 7e-15]
    set backward [dict replace $forward ports {u1:A u0:Y} pins {u1:A u0:Y}]
    lmap net [list $forward $backward] {
        set tree [::reliq::rctree::build $net]
        lindex [dict get $tree nodes] [::reliq::rctree::split_node [lindex [dict get $tree pieces] 0]]
    }
} -result {n4 n4}

test split-node-branch "the node at the side branch leaves parts of two nodes, not the line's middle" -body {
    set tree [::reliq::rctree::build [side_net]]
    lindex [dict get $tree nodes] [::reliq::rctree::split_node [lindex [dict get $tree pieces] 0]]
} -result c

test split-node-tie "of two nodes that leave equal parts, the one met first in elimination order is taken" -body {
    # six internal nodes n1 to n6: n3 and n4 each leave a largest part of three
    set tree [::reliq::rctree::build [line_net even 7 70.0 6e-15]]
    set piece [lindex [dict get $tree pieces] 0]
    set order [lmap entry [dict get $piece internal] {lindex [dict get $tree nodes] [dict get $entry node]}]
    set first [expr {[lsearch $order n3] < [lsearch $order n4] ? "n3" : "n4"}]
    expr {[lindex [dict get $tree nodes] [::reliq::rctree::split_node $piece]] eq $first}
} -result 1

test elmore-hand "the largest Elmore delay of a two-section line, every capacitor counted" -body {
    # R1 (C1 + C2 + C_u1) + R2 (C2 + C_u1), with C_u0 at the driver
    set net [dict create name two ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y n1 1000} {n1 u1:A 2000}} cap {{u0:Y 5e-15} {n1 1e-15} {u1:A 3e-15}}]
    format %.6e [::reliq::rctree::elmore [::reliq::rctree::build $net]]
} -result 1.000000e-11

test elmore-committed "the Elmore figure equals the bench's own from NET.sp on every committed net" -body {
    set worst 0.0
    foreach name [::reliq::paths::nets sky130hd] {
        foreach net [::reliq::spef::read [::reliq::paths::file spef sky130hd $name]] {
            set bench 0.0
            set spice [::reliq::paths::file spice sky130hd [dict get $net name]]
            dict for {sink delay} [::reliq::netlist::elmore [::reliq::netlist::read_sp $spice]] {
                set bench [expr {max($bench, $delay)}]
            }
            set own [::reliq::rctree::elmore [::reliq::rctree::build $net]]
            set worst [expr {max($worst, abs($own - $bench) / $bench)}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test elmore-driver-only "a net whose sinks have no delay takes the largest delay to any node" -body {
    set net [dict create name stub ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y u1:A 100} {u0:Y a 200}} cap {{a 1e-15}}]
    format %.3e [::reliq::rctree::elmore [::reliq::rctree::build $net]]
} -result 2.000e-13

# the four review trees, read from their fixtures
proc review_net {name} {
    lindex [::reliq::spef::read [file join $::home tests fixtures review $name.spef]] 0
}

# the bench's five angular frequencies of a model
proc model_band {model} {
    ::reliq::macromodel::band [dict get $model tau]
}

test review-split "the four review trees are split and then meet 5 % against the exact net" -body {
    set list {}
    foreach name {t109 t196 t277 t280} {
        set net [review_net $name]
        set model [::reliq::macromodel::build $net 4]
        set worst [worst_error $net $model [model_band $model]]
        puts [format "  %s: %d splits, orders %s, worst %.4g %%" $name [llength [dict get $model splits]] \
            [join [lmap fit [dict get $model fits] {dict get $fit q}] ,] [expr {100 * $worst}]]
        lappend list [expr {[llength [dict get $model splits]] > 0}] [expr {$worst < 0.05}]
    }
    set list
} -result {1 1 1 1 1 1 1 1}

test review-accepted "every piece of a split model is accepted, and the refused piece is recorded" -body {
    set model [::reliq::macromodel::build [review_net t109] 4]
    set split [lindex [dict get $model splits] 0]
    list [lsort -unique [lmap fit [dict get $model fits] {dict get $fit accepted}]] \
        [dict get $split q] [expr {[lindex [dict get $split accuracy] 0] > $::reliq::pade::accept_pct}]
} -result {1 3 1}

set splitModel [::reliq::macromodel::build [review_net t109] 4]
set splitText [::reliq::macromodel::text $splitModel test]

test split-header "the header names each split node and the miss that caused it" -body {
    set inner [lindex [dict get $splitModel tree inner] 0]
    set node [lindex [dict get $splitModel tree nodes] $inner]
    list [regexp -line "^\\* split at node $node \\(i#$inner\\): the piece with ports u0_Y s1_A s2_A s3_A missed by \[0-9.\]+ % at y\\(\\S+,\\S+\\), \[0-9.e+\]+ Hz, with q = 3$" $splitText] \
        [regexp -line "^Ec_$inner c#${inner}_a 0 i#$inner 0 " $splitText]
} -result {1 1}

test split-namespace "every node of a split model that is not a pin holds a '#'" -body {
    set bad {}
    foreach row [split $splitText \n] {
        if {$row eq "" || [string index $row 0] in {* .}} {
            continue
        }
        foreach node [lrange [regexp -all -inline {\S+} $row] 1 end-1] {
            if {$node ni {0 u0_Y s1_A s2_A s3_A} && [string first # $node] < 0 && ![string match V* $node]} {
                lappend bad $node
            }
        }
    }
    lsort -unique $bad
} -result {}

test split-ngspice-ac "ngspice's AC response of a split model equals its y-parameters with the split nodes eliminated" -body {
    set directory [file join [temporaryDirectory] split-ac]
    file mkdir $directory
    set channel [open [file join $directory t109.sub] w]
    puts -nonewline $channel $splitText
    close $channel
    set ports {u0_Y s1_A s2_A s3_A}
    set sources {}
    for {set k 0} {$k < 4} {incr k} {
        lappend sources "V$k [lindex $ports $k] 0 dc 0 ac [expr {$k == 2 ? 1 : 0}]"
    }
    set band [model_band $splitModel]
    set hertz [lmap omega [lrange $band 2 end] {expr {$omega / (2 * acos(-1))}}]
    set deck [join [list "* ac of the split model" ".include t109.sub" "X1 [join $ports] t109" {*}$sources \
        ".control" "ac lin 3 [lindex $hertz 0] [lindex $hertz end]" \
        "print real(-i(V0)) imag(-i(V0))" "print real(-i(V2)) imag(-i(V2))" ".endc" ".end"] \n]
    set channel [open [file join $directory ac.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd $directory && OMP_NUM_THREADS=1 ngspice -b ac.sp 2>&1"]
    file delete -force $directory

    # the first three rows are y02, the next three y22
    set worst 0.0
    set rows 0
    foreach row [split $output \n] {
        if {[regexp {^\s*\d+\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s*$} $row -> frequency re im]} {
            set y [::reliq::macromodel::ymatrix $splitModel [expr {2 * acos(-1) * $frequency}]]
            set p [expr {$rows < 3 ? 0 : 2}]
            set worst [expr {max($worst, [cx_error [list $re $im] [dict get $y $p,2] [::reliq::cx::abs [dict get $y 2,2]]])}]
            incr rows
        }
    }
    list $rows [expr {$worst < 1e-5}]
} -result {6 1}

test split-ymatrix-exact "the split model's y-parameters meet the exact net at its five frequencies" -body {
    expr {[worst_error [review_net t109] $splitModel [model_band $splitModel]] < 0.01}
} -result 1

puts "macromodel: matrix entries of the full net and the model (finding R39)"

# a .subckt file of the given element lines
proc subckt_file {file name ports lines} {
    scratch $file "* $name\n.subckt $name [join $ports]\n[join $lines \n]\n.ends $name\n"
}

test entries-hand-line "a two-section line has 3 nodes and 2 resistors: 3 + 2 x 2 = 7 entries" -body {
    set file [scratch two.sp ""]
    ::reliq::netlist::write_sp [line_net two 2 1000.0 2e-15 1e-15] $file
    ::reliq::macromodel::matrix_entries $file two
} -result {nodes 3 branches 0 entries 7}

test entries-hand-model "the q = 0 model of a two-pin net: 4 conductances and 9 entries per port capacitance" -body {
    # Gd_0_0 .. Gd_1_1 give 4; per port E gives 3, V 4, C 1 and F 1
    set net [dict create name two_pin ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y u1:A 17.9}} cap {{u0:Y 1.72e-15} {u1:A 1.72e-15}}]
    set file [scratch two_pin.sub [::reliq::macromodel::text [::reliq::macromodel::build $net 4] test]]
    ::reliq::macromodel::matrix_entries $file two_pin
} -result {nodes 6 branches 4 entries 22}

# ngspice's own count of the matrix of a .subckt with every port tied to ground by a resistor
proc ngspice_entries {file name ports} {
    set directory [file join [temporaryDirectory] entries-$name]
    file delete -force $directory
    file mkdir $directory
    set body {}
    set inside 0
    foreach row [split [::reliq::util::read_file $file] \n] {
        set words [regexp -all -inline {\S+} $row]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside 1
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $row
        }
    }
    set k 0
    foreach port $ports {
        lappend body "Rground[incr k] $port 0 1k"
    }
    set probe [file join $directory probe.sub]
    set channel [open $probe w]
    puts $channel ".subckt probe [join $ports]\n[join $body \n]\n.ends probe"
    close $channel
    set channel [open [file join $directory deck.sp] w]
    puts $channel "* entries\n.include probe.sub\nX1 [join $ports] probe\n.control\nop\nrusage all\n.endc\n.end"
    close $channel
    set output [exec sh -c "cd $directory && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1"]
    if {![regexp {Circuit original non-zeroes\s*=\s*(\d+)} $output -> count]} {
        error "ngspice printed no matrix size: $output"
    }
    set own [dict get [::reliq::macromodel::matrix_entries $probe probe] entries]
    file delete -force $directory
    list $own $count
}

test entries-ngspice-full "the count of a committed full net equals ngspice's own" -body {
    set file [::reliq::paths::file spice sky130hd fork]
    set ports [lindex [::reliq::bench::subckt_ports $file fork] 0]
    lassign [ngspice_entries $file fork $ports] own ngspice
    list [expr {$own == $ngspice}] [expr {$own == [dict get [::reliq::macromodel::matrix_entries $file fork] entries]}]
} -result {1 1}

test entries-ngspice-model "the count of a split macromodel equals ngspice's own" -body {
    set file [scratch t109.sub $splitText]
    lassign [ngspice_entries $file t109 {u0_Y s1_A s2_A s3_A}] own ngspice
    list [expr {$own == $ngspice}] [expr {$own == [dict get [::reliq::macromodel::matrix_entries $file t109] entries]}]
} -result {1 1}

# a full net of one resistor (4 entries) and models of 3, 4 and 5 entries
set choiceFull [subckt_file choice_full.sp net {a b} {{R1 a b 1k}}]
set choiceModels {}
foreach {count lines} {
    3 {{G1 a 0 b 0 1m} {G2 b 0 a 0 1m} {C1 a 0 1}}
    4 {{G1 a 0 b 0 1m} {G2 b 0 a 0 1m} {C1 a 0 1} {C2 b 0 1}}
    5 {{G1 a 0 b 0 1m} {G2 b 0 a 0 1m} {C1 a 0 1} {C2 b 0 1} {G3 c 0 a 0 1m}}
} {
    dict set choiceModels $count [subckt_file choice_$count.sub net {a b} $lines]
}

test choice-limits "one entry fewer takes the model; equal counts and one more take the full net" -body {
    lmap count {3 4 5} {::reliq::macromodel::choice net $choiceFull [dict get $choiceModels $count]}
} -result {{full 4 macro 3 use macro} {full 4 macro 4 use full} {full 4 macro 5 use full}}

test choice-both-orders "the netlist with fewer entries is taken whichever file is given as the full net" -body {
    list [dict get [::reliq::macromodel::choice net [dict get $choiceModels 3] $choiceFull] use] \
        [dict get [::reliq::macromodel::choice net [dict get $choiceModels 5] $choiceFull] use]
} -result {full macro}

test choice-text "the line that the benches print gives both counts and the choice" -body {
    ::reliq::macromodel::choice_text net [dict create full $choiceFull macro [dict get $choiceModels 3]]
} -result {net: matrix entries 4 in the full net and 3 in the macromodel, so a step that simulates the net for a figure of its own takes the macromodel}

test entries-garbled-element "an element the count does not know is refused with file and line" -body {
    ::reliq::macromodel::matrix_entries [subckt_file garbled_l.sp net {a b} {{R1 a b 1k} {L1 a b 1n}}] net
} -returnCodes error -match glob -result {*garbled_l.sp:4: 'L1 a b 1n' is not an element that the count knows (R, C, G, E, V or F)}

test entries-garbled-fields "an element with too few fields is refused with file and line" -body {
    ::reliq::macromodel::matrix_entries [subckt_file garbled_g.sp net {a b} {{G1 a 0 b 1m}}] net
} -returnCodes error -match glob -result {*garbled_g.sp:3: 'G1 a 0 b 1m' has too few fields for its kind}

test entries-garbled-sense "an F element that senses no source of the .subckt is refused" -body {
    ::reliq::macromodel::matrix_entries [subckt_file garbled_f.sp net {a b} {{R1 a b 1k} {F1 a 0 Vnone 1}}] net
} -returnCodes error -match glob -result {*garbled_f.sp:4: 'F1 a 0 Vnone 1' senses Vnone, which is no voltage source of .subckt net}

test entries-garbled-frame "a missing .subckt, a missing .ends and a missing file are refused" -body {
    set cut [scratch cut.sp "* cut\n.subckt net a b\nR1 a b 1k\n"]
    list [catch {::reliq::macromodel::matrix_entries $choiceFull other} first] $first \
        [catch {::reliq::macromodel::matrix_entries $cut net} second] $second \
        [catch {::reliq::macromodel::matrix_entries [file join [temporaryDirectory] none.sp] net} third] $third
} -match glob -result {1 {*choice_full.sp: no .subckt other} 1 {*cut.sp: .subckt net has no .ends} 1 {*none.sp: cannot read the netlist}}

test entries-continuation "a continuation line belongs to the element before it" -body {
    set file [scratch continued.sp "* continued\n.subckt net a b\nR1 a\n+ b 1k\n.ends net\n"]
    ::reliq::macromodel::matrix_entries $file net
} -result {nodes 2 branches 0 entries 4}

puts "macromodel: names (findings R17 and R18)"

# a SPEF net of a driver and the given sinks on one internal node
proc named_spef {name sinks {extra {}}} {
    set conn "*I u0:Y O *D drv\n"
    set res "1 u0:Y $name:1 10\n"
    set k 1
    foreach sink $sinks {
        append conn "*I $sink I *D rcv\n"
        append res "[incr k] $name:1 $sink 20\n"
    }
    return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*D_NET $name 2\n*CONN\n$conn*CAP\n1 $name:1 2\n*RES\n$res$extra*END\n"
}

test file-name-roundtrip "file names are reversible and hold only letters, digits, '_', '-' and %XX" -body {
    set bad {}
    foreach name {fork _119_/_048_ top/blk/n1 ../../escaped_out . .. {lfsr\[0\]} {a b} net%41 Net n} {
        set file [::reliq::util::file_name $name]
        if {![regexp {^([A-Za-z0-9_-]|%[0-9A-F]{2})+$} $file] || [::reliq::util::net_name $file] ne $name} {
            lappend bad $name $file
        }
    }
    set bad
} -result {}

test file-name-distinct "names that differ only in a character that is not kept give distinct files" -body {
    lmap name {a/b a_b a:b a%2Fb} {::reliq::util::file_name $name}
} -result {a%2Fb a_b a%3Ab a%252Fb}

test file-name-garbled "a file name that file_name does not write is refused" -body {
    ::reliq::util::net_name a/b
} -returnCodes error -result {'a/b' is not a file name that file_name writes}

test file-inside-folder "hierarchical and escaping net names are written inside the macro folder" -body {
    set directory [file join [temporaryDirectory] macro-names]
    file delete -force $directory
    set text "[named_spef _119_/_048_ {u1:A}]"
    append text [string range [named_spef ../../escaped_out {u2:A}] [string first *D_NET [named_spef x {}]] end]
    set spef [scratch names.spef $text]
    ::reliq::macromodel::write_spef $directory $spef 4 test
    set found [lsort [lmap file [glob -directory $directory *] {file tail $file}]]
    set outside [glob -nocomplain -directory [file dirname [file dirname $directory]] escaped_out*]
    list $found $outside
} -result {{%2E%2E%2F%2E%2E%2Fescaped_out.sub _119_%2F_048_.sub} {}}

test pins-collide "sinks u1:A and u1_A would be one node, so the net is refused naming both" -body {
    set spef [scratch collide.spef [named_spef n {u1:A u1_A}]]
    catch {::reliq::macromodel::write_spef [file join [temporaryDirectory] collide] $spef 4 test} message
    set message
} -match glob -result {*collide.spef:12: pins u1:A and u1_A of net n both become node u1_a in ngspice}

test pins-collide-case "pins that differ only in case collide after ngspice folds them" -body {
    set spef [scratch case.spef [named_spef n {u1:A u1:a}]]
    catch {::reliq::macromodel::write_spef [file join [temporaryDirectory] case] $spef 4 test} message
    set message
} -match glob -result {*case.spef:12: pins u1:A and u1:a of net n both become node u1_a in ngspice}

test pin-ground "a pin that ngspice takes as ground is refused" -body {
    set spef [scratch gnd.spef [named_spef n {GND}]]
    catch {::reliq::macromodel::write_spef [file join [temporaryDirectory] gnd] $spef 4 test} message
    set message
} -match glob -result {*gnd.spef:11: pin GND of net n becomes node GND, which ngspice takes as ground}

test internal-namespace "every node of the model's own holds a '#', which no port name can" -body {
    set model [::reliq::macromodel::build [lindex [::reliq::spef::read [scratch c0.spef [named_spef n {c0:A c1:A}]]] 0] 4]
    set text [::reliq::macromodel::text $model test]
    set ports {u0_Y c0_A c1_A}
    set bad {}
    foreach row [split $text \n] {
        if {$row eq "" || [string index $row 0] in {* .}} {
            continue
        }
        foreach node [lrange [regexp -all -inline {\S+} $row] 1 end-1] {
            if {$node ne "0" && $node ni $ports && [string first # $node] < 0 && ![string match V* $node]} {
                lappend bad $node
            }
        }
    }
    lsort -unique $bad
} -result {}

# DC voltage of every port with 1 V at the driver pin, from ngspice
proc dc_ports {text name nodes} {
    set directory [file join [temporaryDirectory] dc-$name]
    file delete -force $directory
    file mkdir $directory
    set channel [open [file join $directory net.sub] w]
    puts -nonewline $channel $text
    close $channel
    set deck [list "* dc of $name" ".include net.sub" "Vdrv [lindex $nodes 0] 0 dc 1" "X1 [join $nodes] $name" \
        ".control" "op" "print [join [lmap node $nodes {string cat v( $node )}]]" ".endc" ".end"]
    set channel [open [file join $directory dc.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set output [exec sh -c "cd $directory && OMP_NUM_THREADS=1 ngspice -b dc.sp 2>&1"]
    set values {}
    foreach node $nodes {
        if {![regexp -nocase "v\\([string tolower $node]\\) = (\\S+)" $output -> value]} {
            error "no DC value of $node in: $output"
        }
        lappend values [format %.6f $value]
    }
    return $values
}

test sink-c0-dc "a sink named c0:A sits at the driver's DC level in ngspice, not on a node of the model's own" -body {
    set model [::reliq::macromodel::build [lindex [::reliq::spef::read [scratch c0dc.spef [named_spef n {c0:A u1:A}]]] 0] 4]
    dc_ports [::reliq::macromodel::text $model test] n {u0_Y c0_A u1_A}
} -result {1.000000 1.000000 1.000000}

puts "macromodel: pins joined by a zero-ohm resistor (finding R21)"

set abut_spef [named_spef n {u1:A u2:A} "4 u1:A u2:A 0\n5 u2:A u1:A 3.5\n"]

test abut-model "abutting pins give one electrical port, tied to its alias by a zero-volt source" -body {
    set net [lindex [::reliq::spef::read [scratch abut.spef $abut_spef]] 0]
    set model [::reliq::macromodel::build $net 4]
    set text [::reliq::macromodel::text $model test]
    list [llength [dict get $model tree ports]] [regexp -line {^\.subckt n u0_Y u1_A u2_A$} $text] \
        [regexp -line {^Vtie_1 u2_A u1_A 0$} $text] [dc_ports $text n {u0_Y u1_A u2_A}]
} -result {2 1 1 {1.000000 1.000000 1.000000}}

test abut-finite "the y-parameters of the merged net are finite and match the exact net" -body {
    set net [lindex [::reliq::spef::read [scratch abut.spef $abut_spef]] 0]
    set model [::reliq::macromodel::build $net 4]
    set exact [dict create name n ports [dict get $net ports] pins [dict get $net ports] \
        res [dict get $net res] cap [dict get $net cap]]
    expr {[worst_error $exact $model {1e9 1e11 1e13}] < 1e-6}
} -result 1

puts "macromodel: whole files and stale models (finding R25)"

test atomic-no-temporary "a written file leaves no temporary file beside it" -body {
    set directory [file join [temporaryDirectory] atomic]
    file delete -force $directory
    file mkdir $directory
    ::reliq::util::write_atomic [file join $directory a.sub] "text\n"
    lmap file [glob -directory $directory *] {file tail $file}
} -result a.sub

test atomic-failure-keeps-old "a write that fails leaves the old file whole" -body {
    set directory [file join [temporaryDirectory] atomic-fail]
    file delete -force $directory
    file mkdir $directory
    set file [file join $directory a.sub]
    ::reliq::util::write_atomic $file "old\n"
    file mkdir $file.[pid].tmp
    catch {::reliq::util::write_atomic $file "new\n"}
    file delete -force $file.[pid].tmp
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set text
} -result "old\n"

# a finished run of two SPEF files in a scratch folder
proc scratch_run {name files} {
    set directory [file join [temporaryDirectory] run-$name]
    file delete -force $directory
    set marker [file join $directory run.done]
    set run [::reliq::macromodel::write_all $directory $marker $files 4]
    return [list $directory $marker $run]
}

set good_one [scratch good1.spef [named_spef one {u1:A}]]
set good_two [scratch good2.spef [named_spef two {u1:A u2:A}]]

test current-passes "a model of the last finished run, its SPEF and the current code is taken" -body {
    lassign [scratch_run current [list $good_one $good_two]] directory marker
    ::reliq::macromodel::check_current [file join $directory two.sub] $marker
} -result {}

test stale-spef "a model whose SPEF changed since is refused" -body {
    set spef [scratch changing.spef [named_spef one {u1:A}]]
    lassign [scratch_run changed [list $spef]] directory marker
    scratch changing.spef [string map {"1 one:1 2" "1 one:1 2.5" "*D_NET one 2" "*D_NET one 2.5"} [named_spef one {u1:A}]]
    catch {::reliq::macromodel::check_current [file join $directory one.sub] $marker} message
    set message
} -match glob -result {*one.sub: its SPEF * has changed since the model was written*}

test failed-run-keeps-last "after a run in which one net failed, the last finished run's models and marker stay byte for byte and are taken" -body {
    set bad [scratch bad.spef [named_spef one {u1:A u1_A}]]
    lassign [scratch_run failed [list $good_two]] directory marker
    set before [lmap file [list [file join $directory two.sub] $marker] {::reliq::util::read_file $file}]
    set failed [catch {::reliq::macromodel::write_all $directory $marker [list $bad $good_two] 4} message]
    set after [lmap file [list [file join $directory two.sub] $marker] {::reliq::util::read_file $file}]
    puts "macromodel: failed run: $message"
    list $failed [expr {$before eq $after}] [::reliq::macromodel::check_current [file join $directory two.sub] $marker] \
        [llength [glob -nocomplain $directory.run-*]]
} -result {1 1 {} 0}

test stale-other-run "a model left from an earlier run is refused" -body {
    lassign [scratch_run older [list $good_two]] directory marker
    set keep [file join [temporaryDirectory] older.sub]
    file copy -force [file join $directory two.sub] $keep
    after 1100
    scratch_run older [list $good_two]
    file copy -force $keep [file join $directory two.sub]
    catch {::reliq::macromodel::check_current [file join $directory two.sub] $marker} message
    set message
} -match glob -result {*two.sub: written by run *, not by the last finished run *}

test stale-code "a model written by other code is refused" -body {
    lassign [scratch_run code [list $good_two]] directory marker
    set file [file join $directory two.sub]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -line {^\* code: md5 [0-9a-f]+$} $text {* code: md5 00000000000000000000000000000000} text
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    catch {::reliq::macromodel::check_current $file $marker} message
    set message
} -match glob -result {*two.sub: the model was written by other code than lib/reliq holds now*}

test stale-truncated "a model cut before .ends is refused" -body {
    lassign [scratch_run cut [list $good_two]] directory marker
    set file [file join $directory two.sub]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string range $text 0 [string first .ends $text]-1]
    close $channel
    catch {::reliq::macromodel::check_current $file $marker} message
    set message
} -match glob -result {*two.sub: the model has no .ends*}

test stale-missing "a model that is not there is refused" -body {
    catch {::reliq::macromodel::check_current [file join [temporaryDirectory] none.sub] x} message
    set message
} -match glob -result {*none.sub: no such macromodel}

test run-duplicate-net "two files that define one net are refused before anything is written" -body {
    set directory [file join [temporaryDirectory] run-duplicate]
    file delete -force $directory
    set copy [scratch copy.spef [named_spef one {u1:A}]]
    catch {::reliq::macromodel::write_all $directory [file join $directory run.done] [list $good_one $copy] 4} message
    list [file exists $directory] $message
} -match glob -result {0 {*copy.spef:8: net one is also defined at *good1.spef:8}}

finish
