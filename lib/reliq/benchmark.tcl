# Speed benchmark of the method

namespace eval ::reliq::benchmark {
    variable seed 1
    variable state 1

    # sections of 0.25 um on sky130 li1 (71.76 ohm/um, 0.1499 fF/um in its setRC.tcl)
    variable section_ohm 17.94
    variable section_farad 3.7475e-17
    variable pin_farad 2e-15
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

# moments and fit of every piece of one net, timed and reported
proc ::reliq::benchmark::fit_net {label net qMax} {
    set tree {}
    set build [seconds {set tree [::reliq::rctree::build $net]}]
    set momentTime 0.0
    set fitTime 0.0
    foreach piece [dict get $tree pieces] {
        set moments {}
        set momentTime [expr {$momentTime + [seconds {set moments [::reliq::moments::for_fit $piece $qMax]}]}]
        set fitTime [expr {$fitTime + [seconds {::reliq::pade::fit $piece $moments [dict get $piece driving] $qMax}]}]
    }
    puts [format "benchmark: %s: %d nodes, %d ports, %d pieces" $label [llength [dict get $tree nodes]] \
        [llength [dict get $tree ports]] [llength [dict get $tree pieces]]]
    puts [format "benchmark: %s: tree %.2f s, moments %.2f s, fit %.2f s, moments and fit %.2f s (Tcl, q_max %d)" \
        $label $build $momentTime $fitTime [expr {$momentTime + $fitTime}] $qMax]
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

    # ngspice time of the full net against its macromodel, one run each
    lassign [tree $spiceNodes [file join $root net$spiceNodes]] spef spice
    set net [lindex [::reliq::spef::read $spef] 0]
    set model [::reliq::macromodel::build $net $qMax]
    set directory [file dirname $spef]
    set name [dict get $net name]
    set channel [open [file join $directory $name.sub] w]
    puts -nonewline $channel [::reliq::macromodel::text $model [file tail $spef]]
    close $channel

    set ports [lmap port [dict get $net ports] {::reliq::util::node_name $port}]
    set times {}
    foreach {label include} [list full [file tail $spice] macromodel $name.sub] {
        set deck [join [list \
            "* benchmark: $label" \
            ".include $include" \
            "Vin in 0 pwl(0 0 100p 0 1.1n 1.28)" \
            "Rdrv in [lindex $ports 0] 20k" \
            "X1 [join $ports { }] $name" \
            ".tran 10p 40n" \
            ".control" \
            "run" \
            "meas tran far_delay trig v(in) val=0.64 rise=1 targ v([lindex $ports end]) val=0.64 rise=1" \
            ".endc" \
            ".end"] \n]
        set deckFile [file join $directory $label.sp]
        set channel [open $deckFile w]
        puts $channel $deck
        close $channel
        set output {}
        set elapsed [seconds {set output [exec sh -c "cd [list $directory] && OMP_NUM_THREADS=1 ngspice -b $label.sp 2>&1"]}]
        if {![regexp {far_delay\s*=\s*([-0-9.eE+]+)} $output -> delay]} {
            error "benchmark: ngspice run of the $label net gave no far-end delay (see $deckFile)"
        }
        dict set times $label $elapsed
        puts [format "benchmark: %-10s ngspice %.3f s, far-end delay %.4g s" $label $elapsed $delay]
    }
    puts [format "benchmark: ngspice time full / macromodel = %.1f on a %d-node net" \
        [expr {[dict get $times full] / [dict get $times macromodel]}] [llength [dict get $model tree nodes]]]
}
