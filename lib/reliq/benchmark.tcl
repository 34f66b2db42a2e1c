# Speed benchmark of the method

namespace eval ::reliq::benchmark {}

# generate a large tree with the net generator and read it back
proc ::reliq::benchmark::tree {nodes directory} {
    file mkdir $directory
    exec tclsh [file join $::reliq::home tools gen_nets.tcl] --big $nodes $directory >@ stdout 2>@ stderr
    set spef [lindex [glob -directory $directory *.spef] 0]
    set spice [file rootname $spef].sp
    return [list $spef $spice]
}

# seconds taken by a script
proc ::reliq::benchmark::seconds {script} {
    set start [clock microseconds]
    uplevel 1 $script
    expr {([clock microseconds] - $start) * 1e-6}
}

proc ::reliq::benchmark::run {{nodes 20000} {spiceNodes 2000}} {
    set root [file join $::reliq::home build benchmark]
    file delete -force $root
    set qMax 4

    # moments and fit in Tcl on the large tree
    lassign [tree $nodes [file join $root tree$nodes]] spef spice
    set net [lindex [::reliq::spef::read $spef] 0]
    set tree {}
    set build [seconds {set tree [::reliq::rctree::build $net]}]
    set fits {}
    set momentTime 0.0
    set fitTime 0.0
    foreach piece [dict get $tree pieces] {
        set moments {}
        set momentTime [expr {$momentTime + [seconds {set moments [::reliq::moments::piece $piece [expr {2 * $qMax}]]}]}]
        set fitTime [expr {$fitTime + [seconds {lappend fits [::reliq::pade::fit $piece $moments [dict get $piece driving] $qMax]}]}]
    }
    puts [format "benchmark: %d nodes, %d ports, %d pieces" [llength [dict get $tree nodes]] \
        [llength [dict get $tree ports]] [llength [dict get $tree pieces]]]
    puts [format "benchmark: tree %.2f s, moments to order %d %.2f s, fit %.2f s (Tcl)" $build [expr {2 * $qMax}] $momentTime $fitTime]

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
