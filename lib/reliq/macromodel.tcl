# AWE macromodel of an RC net

namespace eval ::reliq::macromodel {
    # the code whose md5 a model records
    variable code_files {util.tcl spef.tcl rctree.tcl moments.tcl pade.tcl macromodel.tcl}
}

# the angular frequencies of the proof bench's y-parameter comparison, two a decade from 0.01/tau
# to 1/tau in Hz
proc ::reliq::macromodel::band {tau} {
    set omegas {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend omegas [expr {2.0 * acos(-1.0) * 0.01 / $tau * pow(10.0, $k / 2.0)}]
    }
    return $omegas
}

# fit every piece of a net, splitting a piece whose fit is not accepted
#
# A piece is split at the internal node that leaves the smallest largest part, and each part is
# fitted again. The node becomes a node of the model's own, with its capacitance as an exact
# element. A piece of one internal node is exact, so the splitting always ends.
proc ::reliq::macromodel::build {net qMax} {
    set tree [::reliq::rctree::build $net]
    set where [expr {[dict exists $net file] ? "[dict get $net file]:[dict get $net line]: " : ""}]
    set tau [::reliq::rctree::elmore $tree]
    set omegas [expr {$tau > 0.0 ? [band $tau] : {}}]
    set fits {}
    set splits {}
    set work [dict get $tree pieces]
    while {[llength $work] > 0} {
        set work [lassign $work piece]
        set moments [::reliq::moments::for_fit $piece $qMax]
        set exact {}
        if {[dict get $piece capacitive] > 0} {
            set exact [dict create omegas $omegas values [::reliq::moments::admittance $piece $omegas]]
        }
        if {[catch {::reliq::pade::fit $piece $moments [dict get $piece driving] $qMax $exact} fit]} {
            error "${where}net [dict get $net name]: $fit"
        }
        if {![dict get $fit accepted]} {
            set node [::reliq::rctree::split_node $piece]
            lappend splits [dict create node $node ports [dict get $piece ports] q [dict get $fit q] \
                accuracy [dict get $fit accuracy] steps [dict get $fit steps]]
            dict lappend tree inner $node
            set work [concat [::reliq::rctree::split $tree $piece $node] $work]
            continue
        }
        lappend fits $fit
    }
    set counts {}
    foreach key {coupling zero_caps merged self_loops parallel} {
        dict set counts $key [expr {[dict exists $net $key] ? [dict get $net $key] : 0}]
    }
    return [dict create tree $tree fits $fits q_max $qMax counts $counts tau $tau splits $splits]
}

# the nodes of a model's matrix: the ports, then the nodes where pieces were split
proc ::reliq::macromodel::matrix_nodes {model} {
    concat [::reliq::util::count [llength [dict get $model tree ports]]] [dict get $model tree inner]
}

# Y of every port pair at angular frequency omega, port capacitance included (SI), as a dict
# "p,j" -> {re im}
#
# The nodes where pieces were split are inner nodes of the model, so they are eliminated.
proc ::reliq::macromodel::ymatrix {model omega} {
    set tree [dict get $model tree]
    set capacitance [dict get $tree capacitance]
    set nodes [matrix_nodes $model]
    set y [dict create]
    foreach p $nodes {
        foreach j $nodes {
            dict set y $p,$j {0.0 0.0}
        }
        dict set y $p,$p [list 0.0 [expr {$omega * [lindex $capacitance $p]}]]
    }
    foreach fit [dict get $model fits] {
        set s [list 0.0 [expr {$omega * [dict get $fit t0]}]]
        foreach p [dict get $fit ports] {
            foreach j [dict get $fit ports] {
                dict set y $p,$j [::reliq::cx::add [dict get $y $p,$j] [::reliq::pade::value $fit $p $j $s]]
            }
        }
    }

    # eliminate the inner nodes, last first
    set inner [dict get $tree inner]
    set kept $nodes
    foreach k [lreverse $inner] {
        set kept [lsearch -all -inline -exact -not $kept $k]
        set pivot [dict get $y $k,$k]
        foreach p $kept {
            set factor [::reliq::cx::div [dict get $y $p,$k] $pivot]
            if {[::reliq::cx::abs $factor] == 0.0} {
                continue
            }
            foreach j $kept {
                dict set y $p,$j [::reliq::cx::sub [dict get $y $p,$j] [::reliq::cx::mul $factor [dict get $y $k,$j]]]
            }
        }
    }
    set result [dict create]
    foreach p [::reliq::util::count [llength [dict get $tree ports]]] {
        foreach j [::reliq::util::count [llength [dict get $tree ports]]] {
            dict set result $p,$j [dict get $y $p,$j]
        }
    }
    return $result
}

# y_pj of the model at angular frequency omega, port capacitance included (SI)
proc ::reliq::macromodel::yparam {model p j omega} {
    dict get [ymatrix $model $omega] $p,$j
}

# real denominator and numerator coefficients of one fit, in scaled s
proc ::reliq::macromodel::Canonical {fit} {
    set poles [dict get $fit poles]
    set denominator {}
    foreach c [::reliq::pade::Expand $poles] {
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
                set term [::reliq::pade::Expand $others]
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
#
# Port nodes are the pins' own names, which hold only letters, digits and '_'. Every node of
# the model's own carries a '#', so no port name can reach it.
proc ::reliq::macromodel::text {model source {provenance {}}} {
    set tree [dict get $model tree]
    set name [dict get $tree name]
    set terminals [dict get $tree terminals]
    set terminalNodes [::reliq::util::pin_nodes $tree $terminals]
    set nodes [dict create]
    set p 0
    foreach port [dict get $tree ports] {
        dict set nodes $p [lindex $terminalNodes [lsearch -exact $terminals $port]]
        incr p
    }
    foreach k [dict get $tree inner] {
        dict set nodes $k i#$k
    }
    set num ::reliq::util::num

    # header comment
    set lines {}
    lappend lines "* $name: AWE macromodel written by lib/reliq/macromodel.tcl from $source"
    foreach {key value} $provenance {
        lappend lines "* $key: $value"
    }
    lappend lines "* ports: [join $terminalNodes { }]"
    set counts [dict get $model counts]
    lappend lines "* SPEF entries: [dict get $counts coupling] coupling capacitors grounded at this net's node (factor 1),\
[dict get $counts zero_caps] zero capacitors dropped, [dict get $counts merged] zero-ohm resistors merged,\
[dict get $counts self_loops] resistors left from a node to itself dropped, [dict get $counts parallel] parallel resistors combined"
    dict for {alias port} [dict get $tree aliases] {
        lappend lines "* pin $alias is merged into $port by a zero-ohm resistor and tied to it by a zero-volt source"
    }
    lappend lines "* q_max = [dict get $model q_max]; poles in 1/s; t0 in s; tau = [$num [dict get $model tau]] s,\
errors at 0.01/tau to 1/tau against the exact piece, accepted up to [format %.4g $::reliq::pade::accept_pct] %"
    foreach split [dict get $model splits] {
        set k [dict get $split node]
        lassign [dict get $split accuracy] pct p j omega
        set portNames [lmap port [dict get $split ports] {dict get $nodes $port}]
        lappend lines "* split at node [lindex [dict get $tree nodes] $k] (i#$k): the piece with ports [join $portNames { }]\
missed by [format %.4g $pct] % at y([dict get $nodes $p],[dict get $nodes $j]), [format %.4g [expr {$omega / (2.0 * acos(-1.0))}]] Hz, with q = [dict get $split q]"
    }
    set index 0
    foreach fit [dict get $model fits] {
        incr index
        set portNames {}
        foreach p [dict get $fit ports] {
            lappend portNames [dict get $nodes $p]
        }
        set stateScale [expr {[dict get $fit q] > 0 ? ", state scale [$num [StateScale $fit]]" : ""}]
        set error [expr {[dict exists $fit accuracy] ? ", error [format %.4g [lindex [dict get $fit accuracy] 0]] %" : ""}]
        lappend lines "* piece $index: ports [join $portNames { }], fitted at [dict get $nodes [dict get $fit driving]],\
q = [dict get $fit q] ([dict get $fit reason]), t0 = [$num [dict get $fit t0]]$stateScale$error"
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
    lappend lines ".subckt $name [join $terminalNodes { }]"

    # tie merged pins to their port
    set k 0
    dict for {alias port} [dict get $tree aliases] {
        lappend lines "Vtie_[incr k] [lindex $terminalNodes [lsearch -exact $terminals $alias]] [dict get $nodes [lsearch -exact [dict get $tree ports] $port]] 0"
    }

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
            lappend lines "Gd_${p}_$j [dict get $nodes $p] 0 [dict get $nodes $j] 0 [$num $g]"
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
                lappend state s#${index}_${j}_$m
            }
            for {set m 1} {$m <= $q} {incr m} {
                set node [lindex $state [expr {$m - 1}]]
                lappend lines "C${index}_${j}_$m $node 0 1"
                if {$m < $q} {
                    lappend lines "G${index}_${j}_$m 0 $node [lindex $state $m] 0 [$num $rate]"
                }
            }
            set last [lindex $state end]
            lappend lines "G${index}_${j}_in 0 $last [dict get $nodes $j] 0 [$num [expr {$scale * $rate}]]"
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
                        lappend lines "G${index}_${p}_${j}_$m [dict get $nodes $p] 0 [lindex $state $m] 0 [$num [expr {$n / $scale}]]"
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
    set capacitance [dict get $tree capacitance]
    foreach p [matrix_nodes $model] {
        set c [lindex $capacitance $p]
        if {$c > 0} {
            set node [dict get $nodes $p]
            lappend lines "Ec_$p c#${p}_a 0 $node 0 [$num $c]"
            lappend lines "Vc_$p c#${p}_a c#${p}_b 0"
            lappend lines "Cc_$p c#${p}_b 0 1"
            lappend lines "Fc_$p $node 0 Vc_$p 1"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# md5 of a file
proc ::reliq::macromodel::file_digest {file} {
    package require md5
    string tolower [::md5::md5 -hex -file $file]
}

# md5 of the code that writes a model
proc ::reliq::macromodel::code_digest {} {
    package require md5
    variable code_files
    set text ""
    foreach part $code_files {
        append text [::reliq::util::read_file [::file join $::reliq::home lib reliq $part]]
    }
    string tolower [::md5::md5 -hex $text]
}

# a file's path from the project's root where it lies inside it
proc ::reliq::macromodel::relative {file} {
    set file [::file normalize $file]
    if {[string first $::reliq::home/ $file] == 0} {
        return [string range $file [string length $::reliq::home/] end]
    }
    return $file
}

# write the model of every net of a SPEF file into a folder
#
# Each model is written under a temporary name and renamed, and its header records the SPEF
# with its md5, the md5 of the code and the run, so a bench can refuse a stale model.
proc ::reliq::macromodel::write_spef {directory spefFile qMax run} {
    file mkdir $directory
    set source [relative $spefFile]
    set provenance [list source "$source md5 [file_digest $spefFile]" code "md5 [code_digest]" run $run]
    set written {}
    foreach net [::reliq::spef::read $spefFile] {
        set model [build $net $qMax]
        set out [::file join $directory [::reliq::util::file_name [dict get $net name]].sub]
        ::reliq::util::write_atomic $out [text $model $source $provenance]
        lappend written $out $model
    }
    return $written
}

# write the models of every net of a list of SPEF files
#
# The last run's marker and models are removed first, and the marker is written only when every
# net was modelled, so a bench never takes a model of a failed or stopped run.
proc ::reliq::macromodel::write_all {directory marker files qMax} {
    ::reliq::paths::net_index $files

    # A run writes into a folder of its own and replaces the last run's models only when every
    # net was modelled, so a failed or stopped run leaves the last good models and marker.
    set staging $directory.run-[pid]
    file delete -force $staging
    file mkdir $staging

    # model every net
    set run [clock format [clock seconds] -format %Y%m%dT%H%M%S -gmt 1]-[pid]
    set failed {}
    foreach spef $files {
        if {[catch {write_spef $staging $spef $qMax $run} written]} {
            puts stderr "reliq: $written"
            lappend failed [relative $spef]
            continue
        }
        foreach {out model} $written {
            set orders {}
            foreach fit [dict get $model fits] {
                lappend orders [dict get $fit q]
            }
            puts [format "%-12s q per piece: %-12s -> %s" [dict get $model tree name] [join $orders ,] \
                [relative [file join $directory [file tail $out]]]]
        }
    }
    if {[llength $failed] > 0} {
        file delete -force $staging
        error "no model written for the nets of [join $failed {, }], so the last finished run's models stay"
    }

    # replace the last run's models
    file mkdir $directory
    file delete -force $marker
    foreach old [glob -nocomplain -directory $directory *.sub *.tmp] {
        file delete -force $old
    }
    foreach new [glob -nocomplain -directory $staging *.sub] {
        file rename $new [file join $directory [file tail $new]]
    }
    file delete -force $staging
    ::reliq::util::write_atomic $marker $run\n
    puts "run $run finished: [relative $marker]"
    return $run
}

# the header lines of a model that record where it came from
proc ::reliq::macromodel::provenance {file} {
    if {![::file exists $file]} {
        error "$file: no such macromodel"
    }
    set text [::reliq::util::read_file $file]
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\* (source|code|run): (.*)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    if {![regexp -line {^\.ends\M} $text]} {
        error "$file: the model has no .ends (written by a run that was stopped?)"
    }
    return $result
}

# refuse a model that is not the current one of its SPEF, code and last finished run
proc ::reliq::macromodel::check_current {file runFile} {
    set found [provenance $file]
    foreach key {source code run} {
        if {![dict exists $found $key]} {
            error "$file: the model does not record its $key; write it again with make macro"
        }
    }
    if {![regexp {^(\S+) md5 ([0-9a-f]{32})$} [dict get $found source] -> spef digest]} {
        error "$file: source line not understood: [dict get $found source]"
    }
    set path [expr {[::file pathtype $spef] eq "absolute" ? $spef : [::file join $::reliq::home $spef]}]
    if {![::file exists $path]} {
        error "$file: its SPEF $spef no longer exists"
    }
    if {[file_digest $path] ne $digest} {
        error "$file: its SPEF $spef has changed since the model was written; write it again with make macro"
    }
    if {[dict get $found code] ne "md5 [code_digest]"} {
        error "$file: the model was written by other code than lib/reliq holds now; write it again with make macro"
    }
    if {![::file exists $runFile]} {
        error "$file: the run that wrote it did not finish (no $runFile); write the models again with make macro"
    }
    set last [string trim [::reliq::util::read_file $runFile]]
    if {[dict get $found run] ne $last} {
        error "$file: written by run [dict get $found run], not by the last finished run $last; write the models again with make macro"
    }
}

# nonzero entries of the matrix that ngspice builds for one .subckt of a file
#
# Each element puts entries where ngspice's own set-up puts them: R, C and G four, V four (two
# at its branch row and two in its branch column), E six, F two in the column of the source it
# senses. Rows and columns of ground are not stored, and one place counts once. The ports count
# as nodes, and nothing outside the .subckt counts. Returns a dict of nodes, branches and entries.
proc ::reliq::macromodel::matrix_entries {file name} {
    if {![::file readable $file]} {
        error "$file: cannot read the netlist"
    }

    # the element lines of the .subckt, continuations joined
    set lines {}
    set inside 0
    set found 0
    set number 0
    foreach text [split [::reliq::util::read_file $file] \n] {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {$inside && [llength $lines]} {
                lset lines end 1 "[lindex $lines end 1] [string range $text 1 end]"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set found 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            lappend lines [list $number $text]
        }
    }
    if {!$found} {
        error "$file: no .subckt $name"
    }
    if {$inside} {
        error "$file: .subckt $name has no .ends"
    }

    # name the branches of the sources first, so that F may sense one defined after it
    set branches [dict create]
    foreach entry $lines {
        lassign $entry number text
        set element [string tolower [lindex $text 0]]
        if {[string index $element 0] in {v e}} {
            dict set branches $element "#branch $element"
        }
    }

    # stamp every element
    set places [dict create]
    set nodes [dict create]
    foreach entry $lines {
        lassign $entry number text
        set words [lmap word [regexp -all -inline {\S+} $text] {string tolower $word}]
        set kind [string index [lindex $words 0] 0]
        if {$kind ni {r c g e v f}} {
            error "$file:$number: '$text' is not an element that the count knows (R, C, G, E, V or F)"
        }
        if {[llength $words] < [dict get {r 4 c 4 g 6 e 6 v 3 f 5} $kind]} {
            error "$file:$number: '$text' has too few fields for its kind"
        }
        set terminals [lrange $words 1 [expr {$kind in {g e} ? 4 : 2}]]
        foreach node $terminals {
            if {$node ni {0 gnd}} {
                dict set nodes $node 1
            }
        }
        lassign $terminals a b ca cb
        switch -- $kind {
            r - c {
                set pairs [list $a $a $a $b $b $a $b $b]
            }
            g {
                set pairs [list $a $ca $a $cb $b $ca $b $cb]
            }
            v {
                set branch [dict get $branches [lindex $words 0]]
                set pairs [list $a $branch $b $branch $branch $a $branch $b]
            }
            e {
                set branch [dict get $branches [lindex $words 0]]
                set pairs [list $a $branch $b $branch $branch $a $branch $b $branch $ca $branch $cb]
            }
            f {
                set sensed [lindex $words 3]
                if {![dict exists $branches $sensed] || [string index $sensed 0] ne "v"} {
                    error "$file:$number: '$text' senses [lindex $text 3], which is no voltage source of .subckt $name"
                }
                set branch [dict get $branches $sensed]
                set pairs [list $a $branch $b $branch]
            }
        }
        foreach {row column} $pairs {
            if {$row ni {0 gnd} && $column ni {0 gnd}} {
                dict set places "$row $column" 1
            }
        }
    }
    dict create nodes [dict size $nodes] branches [dict size $branches] entries [dict size $places]
}

# which of a net's two netlists a step simulates for a figure of its own
#
# The macromodel is taken only when its matrix has fewer entries than the full net's, because a
# piece of N ports carries about N^2 q sources and a denser matrix than the net it stands for.
proc ::reliq::macromodel::choice {name full macro} {
    set fullCount [dict get [matrix_entries $full $name] entries]
    set macroCount [dict get [matrix_entries $macro $name] entries]
    dict create full $fullCount macro $macroCount use [expr {$macroCount < $fullCount ? "macro" : "full"}]
}

# one line that gives both counts of a net and the choice
proc ::reliq::macromodel::choice_text {name files} {
    set found [choice $name [dict get $files full] [dict get $files macro]]
    format "%s: matrix entries %d in the full net and %d in the macromodel, so a step that simulates the net for a figure of its own takes the %s" \
        $name [dict get $found full] [dict get $found macro] \
        [expr {[dict get $found use] eq "macro" ? "macromodel" : "full net"}]
}
