# Speed benchmark of the method

namespace eval ::reliq::benchmark {
    variable seed 1
    variable state 1

    # sections of 0.25 um on sky130 li1 (71.76 ohm/um, 0.1499 fF/um in its setRC.tcl)
    variable section_ohm 17.94
    variable section_farad 3.7475e-17
    variable pin_farad 2e-15

    # the largest routed nets of each kit's fixture, by node count
    variable fixture_nets {
        sky130hd {net35 clknet_2_3__leaf_clk clknet_2_2__leaf_clk}
        sg13g2 {clknet_0_clk net75 net77}
        asap7 {_146_ net17 clknet_2_3__leaf_clk}
    }

    # transient of the timing runs: a pulse train through a driver resistance into loaded sinks
    variable drive_ohm 20e3
    variable load_farad 2e-15
    variable periods 20
    variable repeats 3
}

# generate a large tree with the net generator and read it back
proc ::reliq::benchmark::tree {nodes directory} {
    file mkdir $directory
    exec tclsh [file join $::reliq::home tools gen_nets.tcl] --big $nodes $directory >@ stdout 2>@ stderr
    set spef [lindex [glob -directory $directory *.spef] 0]
    set spice [file rootname $spef].sp
    return [list $spef $spice]
}

# uniform number in [0,1) from a Park-Miller generator
proc ::reliq::benchmark::random {} {
    variable state
    set state [expr {($state * 16807) % 2147483647}]
    expr {double($state - 1) / 2147483646.0}
}

# net description of a random tree of the given node count, ports included
#
# Chains of 1 to 40 sections hang from random nodes of the tree grown so far, the first from the
# driver. Each sink ends a different chain through one more section.
proc ::reliq::benchmark::random_net {nodes sinks} {
    variable seed
    variable state
    variable section_ohm
    variable section_farad
    variable pin_farad
    set state $seed
    if {$sinks < 1 || $nodes < 2 * $sinks + 1} {
        error "benchmark: a random tree of $nodes nodes cannot hold $sinks sinks"
    }

    # grow the chains
    set res {}
    set cap {}
    set internal {}
    set ends {}
    set target [expr {$nodes - $sinks - 1}]
    set from drv
    while {[llength $internal] < $target} {
        set sections [expr {min(1 + int([random] * 40), $target - [llength $internal])}]
        set a $from
        for {set k 0} {$k < $sections} {incr k} {
            set b n[expr {[llength $internal] + 1}]
            lappend res [list $a $b $section_ohm]
            lappend cap [list $b $section_farad]
            lappend internal $b
            set a $b
        }
        lappend ends $a
        set from [lindex $internal [expr {int([random] * [llength $internal])}]]
    }
    if {[llength $ends] < $sinks} {
        error "benchmark: a random tree of $nodes nodes has [llength $ends] chain ends for $sinks sinks"
    }

    # one sink at the end of each of some chains
    set ports [list drv]
    for {set k 1} {$k <= $sinks} {incr k} {
        set i [expr {int([random] * [llength $ends])}]
        lappend res [list [lindex $ends $i] s$k $section_ohm]
        lappend cap [list s$k $pin_farad]
        set ends [lreplace $ends $i $i]
        lappend ports s$k
    }
    dict create name random$nodes ports $ports pins $ports res $res cap $cap
}

# seconds taken by a script
proc ::reliq::benchmark::seconds {script} {
    set start [clock microseconds]
    uplevel 1 $script
    expr {([clock microseconds] - $start) * 1e-6}
}

# moments, exact check and fit of one net, timed and reported
#
# The moments and the exact y-parameters are timed alone on the net's pieces as rctree gives
# them, then the whole build, which does both again and fits and splits the pieces.
proc ::reliq::benchmark::fit_net {label net qMax} {
    set tree {}
    set build [seconds {set tree [::reliq::rctree::build $net]}]
    set omegas [::reliq::macromodel::band [::reliq::rctree::elmore $tree]]
    set momentTime 0.0
    set exactTime 0.0
    foreach piece [dict get $tree pieces] {
        set momentTime [expr {$momentTime + [seconds {::reliq::moments::for_fit $piece $qMax}]}]
        set exactTime [expr {$exactTime + [seconds {::reliq::moments::admittance $piece $omegas}]}]
    }
    set model {}
    set whole [seconds {set model [::reliq::macromodel::build $net $qMax]}]
    puts [format "benchmark: %s: %d nodes, %d ports, %d pieces, %d splits" $label [llength [dict get $tree nodes]] \
        [llength [dict get $tree ports]] [llength [dict get $model fits]] [llength [dict get $model splits]]]
    puts [format "benchmark: %s: tree %.2f s, moments %.2f s, exact y-parameters %.2f s, whole model %.2f s (Tcl, q_max %d)" \
        $label $build $momentTime $exactTime $whole $qMax]
}

# the least ngspice transient time of a deck over the repeats, and its far-end delay
proc ::reliq::benchmark::time_deck {directory deck} {
    variable repeats
    set least {}
    set delay {}
    for {set k 0} {$k < $repeats} {incr k} {
        set output [exec sh -c "cd [list $directory] && OMP_NUM_THREADS=1 ngspice -b [list $deck] 2>&1"]
        if {![regexp {Transient analysis time\s*=\s*([-0-9.eE+]+)} $output -> seconds]} {
            error "benchmark: ngspice gave no transient time for [file join $directory $deck]"
        }
        if {![regexp {far_delay\s*=\s*([-0-9.eE+]+)} $output -> delay]} {
            error "benchmark: ngspice gave no far-end delay for [file join $directory $deck]"
        }
        if {$least eq "" || $seconds < $least} {
            set least $seconds
        }
    }
    list $least $delay
}

# ngspice time of one net as full netlist and as macromodel, and the choice between them
#
# Both decks drive the pulse train through the same resistance into the driver pin, with the same
# load at every sink, and measure the delay to the last sink at the first rising edge.
proc ::reliq::benchmark::time_net {label net directory qMax} {
    variable drive_ohm
    variable load_farad
    variable periods
    file mkdir $directory
    set name [dict get $net name]
    set model [::reliq::macromodel::build $net $qMax]
    set files [dict create full [file join $directory full.sp] macro [file join $directory macro.sub]]
    ::reliq::netlist::write_sp $net [dict get $files full]
    ::reliq::util::write_atomic [dict get $files macro] [::reliq::macromodel::text $model $label]
    set found [::reliq::macromodel::choice $name [dict get $files full] [dict get $files macro]]

    # pulse period from the driver's and the net's own time constants
    set tree [dict get $model tree]
    set ports [::reliq::util::pin_nodes $tree [dict get $tree terminals]]
    set sinks [lrange $ports 1 end]
    set total 0.0
    foreach c [dict get $tree capacitance] {
        set total [expr {$total + $c}]
    }
    set period [expr {10.0 * ($drive_ohm * ($total + [llength $sinks] * $load_farad) + [dict get $model tau])}]
    set edge [expr {$period / 10.0}]

    set times {}
    foreach kind {full macro} {
        set lines [list "* benchmark: $label, $kind" ".include [file tail [dict get $files $kind]]" \
            [format "Vin in 0 pulse(0 1 0 %.6e %.6e %.6e %.6e)" $edge $edge [expr {$period / 2.0 - $edge}] $period] \
            "Rdrv in [lindex $ports 0] [::reliq::util::num $drive_ohm]" \
            "X1 [join $ports] $name"]
        set k 0
        foreach sink $sinks {
            lappend lines "Cload[incr k] $sink 0 [::reliq::util::num $load_farad]"
        }
        lappend lines [format ".tran %.6e %.6e" [expr {$period / 200.0}] [expr {$periods * $period}]] \
            .control run "rusage trantime" \
            "meas tran far_delay trig v(in) val=0.5 rise=1 targ v([lindex $ports end]) val=0.5 rise=1" \
            .endc .end
        ::reliq::util::write_atomic [file join $directory $kind.deck.sp] [join $lines \n]\n
        dict set times $kind [time_deck $directory $kind.deck.sp]
    }
    dict create label $label nodes [llength [dict get $tree nodes]] ports [llength [dict get $tree ports]] \
        splits [llength [dict get $model splits]] entries $found times $times
}

# whether a net's chosen netlist ran slower than its full net
proc ::reliq::benchmark::time_miss {row} {
    set full [lindex [dict get $row times full] 0]
    set macro [lindex [dict get $row times macro] 0]
    expr {[dict get $row entries use] eq "macro" && $macro > $full}
}

# one row of the timing table
proc ::reliq::benchmark::time_row {row} {
    set use [dict get $row entries use]
    lassign [dict get $row times full] full fullDelay
    lassign [dict get $row times macro] macro macroDelay
    set chosen [expr {$use eq "macro" ? $macro : $full}]
    format "%-34s %6d %5d %7d %7d  %-5s %9.4f %9.4f %9.4f %8.2f   %10.4g %10.4g" [dict get $row label] \
        [dict get $row nodes] [dict get $row ports] [dict get $row entries full] [dict get $row entries macro] \
        $use $full $macro $chosen [expr {$full / $chosen}] $fullDelay $macroDelay
}

# refuse node counts that are not integers of at least 10
proc ::reliq::benchmark::check_arguments {nodes spiceNodes} {
    foreach {name value} [list NODES $nodes SPICE_NODES $spiceNodes] {
        if {![regexp {^[1-9][0-9]*$} $value] || $value < 10} {
            error "benchmark: $name must be an integer of at least 10, got [list $value]"
        }
    }
}

proc ::reliq::benchmark::run {{nodes 20000} {spiceNodes 2000}} {
    # check the arguments before anything is deleted
    check_arguments $nodes $spiceNodes
    set root [file join $::reliq::home build benchmark]
    file delete -force $root
    set qMax 4

    # moments and fit in Tcl on the generator's large tree and on an 8-sink random tree
    lassign [tree $nodes [file join $root tree$nodes]] spef spice
    fit_net "generator tree" [lindex [::reliq::spef::read $spef] 0] $qMax
    fit_net "8-sink tree" [random_net $nodes 8] $qMax

    # ngspice time of the full net, the model and the chosen one on the fixture nets and the large net
    variable fixture_nets
    variable repeats
    set rows {}
    dict for {kit names} $fixture_nets {
        set spef [file join $::reliq::home tests fixtures $kit lfsr_acc.spef]
        set nets [dict create]
        foreach net [::reliq::spef::read $spef] {
            dict set nets [dict get $net name] $net
        }
        foreach name $names {
            if {![dict exists $nets $name]} {
                error "benchmark: $spef holds no net $name"
            }
            puts "benchmark: timing $kit $name"
            lappend rows [time_net "$kit $name" [dict get $nets $name] \
                [file join $root spice $kit [::reliq::util::file_name $name]] $qMax]
        }
    }
    lassign [tree $spiceNodes [file join $root net$spiceNodes]] spef spice
    set net [lindex [::reliq::spef::read $spef] 0]
    puts "benchmark: timing the $spiceNodes-node net"
    lappend rows [time_net "generator net of $spiceNodes nodes" $net [file join $root spice net$spiceNodes] $qMax]

    # print the table and every net whose chosen netlist ran slower than the full net
    puts "benchmark: ngspice transient time in s, least of $repeats runs; entries are the nonzeros of each netlist's matrix"
    puts [format "%-34s %6s %5s %7s %7s  %-5s %9s %9s %9s %8s   %10s %10s" net nodes ports full model use \
        full model chosen full/use "delay full" "delay model"]
    set misses 0
    foreach row $rows {
        puts [time_row $row]
    }
    foreach row $rows {
        if {[time_miss $row]} {
            puts "benchmark: MISS: [dict get $row label]: the chosen macromodel took\
                [lindex [dict get $row times macro] 0] s against [lindex [dict get $row times full] 0] s for the full net"
            incr misses
        }
    }
    if {$misses > 0} {
        error "benchmark: on $misses of [llength $rows] nets the chosen netlist ran slower than the full net"
    }
    puts "benchmark: the chosen netlist was never slower than the full net on [llength $rows] nets"
}
