# AWE macromodel of an RC net

namespace eval ::reliq::macromodel {}

# fit every piece of a net
proc ::reliq::macromodel::build {net qMax} {
    set tree [::reliq::rctree::build $net]
    set fits {}
    foreach piece [dict get $tree pieces] {
        set moments [::reliq::moments::piece $piece [expr {2 * $qMax}]]
        lappend fits [::reliq::pade::fit $piece $moments [dict get $piece driving] $qMax]
    }
    return [dict create tree $tree fits $fits q_max $qMax]
}

# y_pj of the model at angular frequency omega, port capacitance included (SI)
proc ::reliq::macromodel::yparam {model p j omega} {
    set y {0.0 0.0}
    foreach fit [dict get $model fits] {
        if {$p ni [dict get $fit ports] || $j ni [dict get $fit ports]} {
            continue
        }
        set s [list 0.0 [expr {$omega * [dict get $fit t0]}]]
        set y [::reliq::cx::add $y [::reliq::pade::value $fit $p $j $s]]
    }
    if {$p == $j} {
        set c [lindex [dict get $model tree port_capacitance] $p]
        set y [::reliq::cx::add $y [list 0.0 [expr {$omega * $c}]]]
    }
    return $y
}

# coefficients, lowest order first, of prod (s - root) over the given roots
proc ::reliq::macromodel::Expand {roots} {
    set poly {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $poly] + 1}] {0.0 0.0}]
        for {set i 0} {$i < [llength $poly]} {incr i} {
            set c [lindex $poly $i]
            lset next [expr {$i + 1}] [::reliq::cx::add [lindex $next [expr {$i + 1}]] $c]
            lset next $i [::reliq::cx::sub [lindex $next $i] [::reliq::cx::mul $c $root]]
        }
        set poly $next
    }
    return $poly
}

# real denominator and numerator coefficients of one fit, in scaled s
proc ::reliq::macromodel::Canonical {fit} {
    set poles [dict get $fit poles]
    set denominator {}
    foreach c [Expand $poles] {
        lappend denominator [lindex $c 0]
    }
    set numerators [dict create]
    foreach p [dict get $fit ports] {
        foreach j [dict get $fit ports] {
            set sum [lrepeat [llength $poles] {0.0 0.0}]
            foreach k [dict get $fit residues $p,$j] pole $poles {
                set others {}
                foreach other $poles {
                    if {$other ne $pole} {
                        lappend others $other
                    }
                }
                # a repeated pole would make the realization wrong
                if {[llength $others] != [llength $poles] - 1} {
                    error "repeated pole [list $pole] in a fit"
                }
                set term [Expand $others]
                for {set i 0} {$i < [llength $term]} {incr i} {
                    lset sum $i [::reliq::cx::add [lindex $sum $i] [::reliq::cx::mul $k [lindex $term $i]]]
                }
            }
            set real {}
            foreach c $sum {
                lappend real [lindex $c 0]
            }
            dict set numerators $p,$j $real
        }
    }
    return [list $denominator $numerators]
}

# scale of the state voltages of one piece
#
# A state on a 1 F capacitor carries the charge of its voltage. States at port-voltage level would
# carry charges some 1e14 times those of the net's own capacitors, and ngspice's truncation-error
# control would then follow the net's fastest poles (femtoseconds on a short net). Scaling the
# states by t0 times the piece's largest high-frequency conductance gives them charges of the order
# of the net's, so the step control treats them as it treats the full net.
proc ::reliq::macromodel::StateScale {fit} {
    set conductance 0.0
    foreach p [dict get $fit ports] {
        set conductance [expr {max($conductance, abs([dict get $fit direct $p,$p]))}]
    }
    if {$conductance == 0.0} {
        error "piece with ports [list [dict get $fit ports]] has no high-frequency conductance"
    }
    expr {[dict get $fit t0] * $conductance}
}

# the .subckt text: unit capacitors and controlled sources only
proc ::reliq::macromodel::text {model source} {
    set tree [dict get $model tree]
    set name [dict get $tree name]
    set nodes {}
    foreach port [dict get $tree ports] {
        lappend nodes [::reliq::util::node_name $port]
    }
    set num ::reliq::util::num

    # header comment
    set lines {}
    lappend lines "* $name: AWE macromodel written by lib/reliq/macromodel.tcl from $source"
    lappend lines "* ports: [join $nodes { }]"
    lappend lines "* q_max = [dict get $model q_max]; poles in 1/s; t0 in s"
    set index 0
    foreach fit [dict get $model fits] {
        incr index
        set portNames {}
        foreach p [dict get $fit ports] {
            lappend portNames [lindex $nodes $p]
        }
        set stateScale [expr {[dict get $fit q] > 0 ? ", state scale [$num [StateScale $fit]]" : ""}]
        lappend lines "* piece $index: ports [join $portNames { }], fitted at [lindex $nodes [dict get $fit driving]],\
q = [dict get $fit q] ([dict get $fit reason]), t0 = [$num [dict get $fit t0]]$stateScale"
        foreach step [dict get $fit steps] {
            lappend lines "*   stepped down at $step"
        }
        if {[dict get $fit q] > 0} {
            set text {}
            foreach pole [dict get $fit poles] {
                lassign $pole re im
                set t0 [dict get $fit t0]
                lappend text [format "%.6g%+.6gj" [expr {$re / $t0}] [expr {$im / $t0}]]
            }
            lappend lines "*   poles: [join $text {, }]; Hankel condition [format %.3g [dict get $fit condition]]"
        }
    }
    lappend lines ".subckt $name [join $nodes { }]"

    # direct conductances, summed over pieces
    set direct [dict create]
    foreach fit [dict get $model fits] {
        foreach p [dict get $fit ports] {
            foreach j [dict get $fit ports] {
                set sum [expr {[dict exists $direct $p,$j] ? [dict get $direct $p,$j] : 0.0}]
                dict set direct $p,$j [expr {$sum + [dict get $fit direct $p,$j]}]
            }
        }
    }
    foreach key [lsort -dictionary [dict keys $direct]] {
        lassign [split $key ,] p j
        set g [dict get $direct $key]
        if {$g != 0.0} {
            lappend lines "Gd_${p}_$j [lindex $nodes $p] 0 [lindex $nodes $j] 0 [$num $g]"
        }
    }

    # one state chain per piece and driving port, in scaled time
    set index 0
    foreach fit [dict get $model fits] {
        incr index
        set q [dict get $fit q]
        if {$q == 0} {
            continue
        }
        set rate [expr {1.0 / [dict get $fit t0]}]
        set scale [StateScale $fit]
        lassign [Canonical $fit] denominator numerators
        foreach j [dict get $fit ports] {
            set state {}
            for {set m 1} {$m <= $q} {incr m} {
                lappend state x${index}_${j}_$m
            }
            for {set m 1} {$m <= $q} {incr m} {
                set node [lindex $state [expr {$m - 1}]]
                lappend lines "C${index}_${j}_$m $node 0 1"
                if {$m < $q} {
                    lappend lines "G${index}_${j}_$m 0 $node [lindex $state $m] 0 [$num $rate]"
                }
            }
            set last [lindex $state end]
            lappend lines "G${index}_${j}_in 0 $last [lindex $nodes $j] 0 [$num [expr {$scale * $rate}]]"
            for {set l 0} {$l < $q} {incr l} {
                set a [lindex $denominator $l]
                if {$a != 0.0} {
                    lappend lines "G${index}_${j}_a$l 0 $last [lindex $state $l] 0 [$num [expr {-$a * $rate}]]"
                }
            }

            # port currents from this chain
            foreach p [dict get $fit ports] {
                set coefficients [dict get $numerators $p,$j]
                for {set m 0} {$m < $q} {incr m} {
                    set n [lindex $coefficients $m]
                    if {$n != 0.0} {
                        lappend lines "G${index}_${p}_${j}_$m [lindex $nodes $p] 0 [lindex $state $m] 0 [$num [expr {$n / $scale}]]"
                    }
                }
            }
        }
    }

    # exact port capacitance: C_p times the port voltage on a unit capacitor, mirrored into the port
    #
    # The copy is scaled by C_p rather than the mirror, so the sense current is the real port
    # current. A copy at full voltage would carry about 1e10 A, and ngspice's absolute current
    # tolerance on that branch then stops the first time step ("timestep too small").
    set p 0
    foreach c [dict get $tree port_capacitance] {
        if {$c > 0} {
            set node [lindex $nodes $p]
            lappend lines "Ec_$p c${p}_a 0 $node 0 [$num $c]"
            lappend lines "Vc_$p c${p}_a c${p}_b 0"
            lappend lines "Cc_$p c${p}_b 0 1"
            lappend lines "Fc_$p $node 0 Vc_$p 1"
        }
        incr p
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# write build/KIT/macro/NET.sub for every net of a SPEF file
proc ::reliq::macromodel::write_spef {kit spefFile qMax} {
    set directory [::reliq::paths::file macro_dir $kit]
    file mkdir $directory
    set written {}
    foreach net [::reliq::spef::read $spefFile] {
        set model [build $net $qMax]
        set out [::reliq::paths::file macro $kit [dict get $net name]]
        set relative [string range $spefFile [string length $::reliq::home/] end]
        set channel [open $out w]
        puts -nonewline $channel [text $model $relative]
        close $channel
        lappend written $out $model
    }
    return $written
}
