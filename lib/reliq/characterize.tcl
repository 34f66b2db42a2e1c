# Cell characterization with ngspice

namespace eval ::reliq::characterize {
    variable grid_size 7

    # A point runs for its ramp plus this many times the delay and transition that the kit's
    # own table expects there. The table only sizes the window; a waveform that has not
    # finished inside it fails the point.
    variable stop_factor 6

    # Step ceiling of a point: a fiftieth of its input ramp or a hundredth of the output edge
    # that the kit's table expects, whichever is longer. A fiftieth of the ramp alone held a
    # 17 ps ramp into the largest load to 0.3 ps steps over an 80 ns window (23,000 time
    # points, 0.45 s a point); this ceiling moved no table entry by more than 0.25 % from it.
    variable ceiling_share 50

    # the base slew of the pin-capacitance runs, counted from 0
    variable pin_slew_index 3

    # A midpoint row or column is kept in the table when linear interpolation between its
    # neighbours misses it by more than this share of the arc bound (the larger of 5 % and
    # 2 ps), so the halved intervals beside it stay well inside the bound.
    variable keep_share 0.4
}

# geometric series of count values from first to last
proc ::reliq::characterize::geometric {first last count} {
    if {$first <= 0 || $last <= $first || $count < 2} {
        error "geometric series from $first to $last in $count steps is not defined"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first * pow($last / $first, double($k) / ($count - 1))}]
    }
    lset result end $last
    return $result
}

# bilinear value of a table {index_1 index_2 values} at (x, y), both inside the index
proc ::reliq::characterize::lookup {table x y} {
    set rows [dict get $table index_1]
    set columns [dict get $table index_2]
    set values [dict get $table values]
    lassign [Interval $rows $x] i u
    lassign [Interval $columns $y] j v
    set z00 [lindex $values $i $j]
    set z01 [lindex $values $i [expr {$j + 1}]]
    set z10 [lindex $values [expr {$i + 1}] $j]
    set z11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $v) * $z00 + (1 - $u) * $v * $z01 + $u * (1 - $v) * $z10 + $u * $v * $z11}
}

# lower index of the interval of a sorted index that holds x, and the share along it
proc ::reliq::characterize::Interval {index x} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} {
        error "an index of [llength $index] value cannot be interpolated"
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    if {$x < $low * (1 - 1e-9) || $x > $high * (1 + 1e-9)} {
        error "value $x lies outside the index $low .. $high"
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$x <= [lindex $index [expr {$k + 1}]]} {
            break
        }
    }
    set x0 [lindex $index $k]
    set x1 [lindex $index [expr {$k + 1}]]
    return [list $k [expr {min(1.0, max(0.0, ($x - $x0) / ($x1 - $x0)))}]]
}

# Settings of a run: the kit, its Liberty header, the deck header, the thresholds and the
# cell netlists. Characterization always runs outside signoff, with RELIQ's own header.
proc ::reliq::characterize::context {kitname options} {
    set options [dict merge {-dir {} -cells {} -netlist_dir {} -lib_dir {}} $options]
    foreach key [dict keys $options] {
        if {$key ni {-dir -cells -netlist_dir -lib_dir}} {
            error "characterize: unknown option $key (known: -dir -cells -netlist_dir -lib_dir)"
        }
    }
    set kit [::reliq::kit::load $kitname]
    set liberty [::reliq::liberty::header [dict get $kit liberty]]
    set ctx [dict create bench characterize kitname $kitname kit $kit liberty $liberty]
    dict set ctx vdd [dict get $liberty nom_voltage]
    dict set ctx header [::reliq::kit::deck_header $kit $liberty]
    dict set ctx spiceinit [::reliq::kit::spiceinit $kit]
    dict set ctx derate [dict get $liberty slew_derate_from_library]

    # pick the run folder and the cells
    set root [dict get $options -dir]
    if {$root eq ""} {
        set root [::reliq::paths::file char_dir $kitname]
    }
    dict set ctx root [file normalize $root]
    file mkdir [dict get $ctx root]
    set cells [dict get $options -cells]
    if {[llength $cells] == 0} {
        set cells [dict get $kit lib_cells]
    }
    dict set ctx cells $cells
    set netlists [dict get $options -netlist_dir]
    if {$netlists eq ""} {
        set netlists [file dirname [::reliq::paths::file extracted x]]
    }
    dict set ctx netlist_dir [file normalize $netlists]
    dict set ctx lib_dir [dict get $options -lib_dir]
    dict set ctx jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    return $ctx
}

# What to simulate of one cell: its pins, grid, arcs and their side states, from the kit's
# Liberty (pins, functions and index ranges only) and the cell's netlist.
proc ::reliq::characterize::plan {ctx cell} {
    set kit [dict get $ctx kit]
    set liberty [dict get $ctx liberty]
    set shipped [::reliq::liberty::cell [dict get $kit liberty] $cell]
    set netlist [file join [dict get $ctx netlist_dir] $cell.spice]
    if {![file exists $netlist]} {
        error "characterize: no netlist $netlist of $cell (run make extract)"
    }
    lassign [::reliq::bench::subckt_ports $netlist $cell] ports

    # sort the pins
    lassign [::reliq::liberty::pin_directions $shipped] inputs outputs
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "characterize: pin $pin of $cell is not a port of $netlist"
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs && ![dict exists $kit supplies $port]} {
            error "characterize: port $port of $cell in $netlist is neither a pin nor a supply"
        }
    }

    # span the kit's index range with a geometric grid
    set slewFirst Inf
    set slewLast 0.0
    set loadFirst Inf
    set loadLast 0.0
    foreach timing [dict get $shipped timing] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $timing $table]} {
                continue
            }
            set rows [dict get $timing $table index_1]
            set columns [dict get $timing $table index_2]
            set slewFirst [expr {min($slewFirst, [lindex $rows 0])}]
            set slewLast [expr {max($slewLast, [lindex $rows end])}]
            set loadFirst [expr {min($loadFirst, [lindex $columns 0])}]
            set loadLast [expr {max($loadLast, [lindex $columns end])}]
        }
    }
    if {$slewFirst == Inf} {
        error "[dict get $shipped file]: $cell has no timing table to take the index range from"
    }
    # simulate every base point and the geometric midpoint of every interval
    variable grid_size
    set slews [geometric $slewFirst $slewLast [expr {2 * $grid_size - 1}]]
    set loads [geometric $loadFirst $loadLast [expr {2 * $grid_size - 1}]]

    # find the arcs and side states from each output's function
    set arcs {}
    foreach output $outputs {
        set data [dict get $shipped pins $output]
        if {![dict exists $data function]} {
            error "[dict get $shipped file]: output $output of $cell has no function"
        }
        set tree [::reliq::logic::parse [dict get $data function]]
        foreach arc [::reliq::logic::arcs $tree $inputs] {
            lassign $arc pin state sense
            lappend arcs [dict create pin $pin output $output state $state sense $sense]
        }
    }
    return [dict create cell $cell netlist $netlist ports $ports inputs $inputs outputs $outputs \
        slews $slews loads $loads arcs $arcs shipped $shipped \
        functions [dict map {pin data} [dict filter [dict get $shipped pins] script {pin data} {dict exists $data function}] {dict get $data function}]]
}

# instance line of a cell with the given signal nodes; side inputs go to `high` or 0
proc ::reliq::characterize::instance {ctx plan name nodes state} {
    set line [list $name]
    foreach port [dict get $plan ports] {
        if {[dict exists $nodes $port]} {
            lappend line [dict get $nodes $port]
        } elseif {[dict exists $state $port]} {
            lappend line [expr {[dict get $state $port] ? "high" : "0"}]
        } elseif {[dict exists $ctx kit supplies $port]} {
            lappend line [dict get $ctx kit supplies $port]
        } else {
            error "characterize: port $port of [dict get $plan cell] has no connection"
        }
    }
    lappend line [dict get $plan cell]
    return [join $line]
}

# the output edge that an input edge gives under a sense
proc ::reliq::characterize::output_edge {sense inputEdge} {
    switch -- $sense {
        positive_unate { return $inputEdge }
        negative_unate { return [expr {$inputEdge eq "rise" ? "fall" : "rise"}] }
    }
    error "characterize: sense '$sense' is not unate"
}

# the kit's table of an arc and output edge, only to size the window of a point
proc ::reliq::characterize::kit_tables {plan pin output edge} {
    set found {}
    foreach timing [dict get $plan shipped timing] {
        if {[dict get $timing pin] eq $output && [dict get $timing related_pin] eq $pin
                && [dict exists $timing cell_$edge] && [dict exists $timing ${edge}_transition]} {
            lappend found [list [dict get $timing cell_$edge] [dict get $timing ${edge}_transition]]
        }
    }
    if {[llength $found] == 0} {
        error "characterize: the kit's Liberty has no $edge table of [dict get $plan cell] $pin to $output to size the runs"
    }
    return $found
}

# Points of one batch: every grid slew and load, with its ramp, start, end and step ceiling.
# Indices count from 0; slews and loads are in SI units.
proc ::reliq::characterize::points {ctx plan pin output inputEdge outputEdge} {
    variable stop_factor
    variable ceiling_share
    set liberty [dict get $ctx liberty]
    set timeUnit [dict get $liberty time_unit]
    set capUnit [dict get $liberty cap_unit]
    set span [expr {([dict get $liberty slew_upper_threshold_pct_$inputEdge] \
        - [dict get $liberty slew_lower_threshold_pct_$inputEdge]) / 100.0}]
    set tables [kit_tables $plan $pin $output $outputEdge]
    set list {}
    set i 0
    foreach slew [dict get $plan slews] {
        set j 0
        foreach load [dict get $plan loads] {
            set expected 0.0
            set edge 0.0
            foreach pair $tables {
                lassign $pair delayTable slewTable
                set transition [lookup $slewTable $slew $load]
                set expected [expr {max($expected, abs([lookup $delayTable $slew $load]) + $transition)}]
                set edge [expr {max($edge, $transition)}]
            }
            set ramp [expr {$slew * $timeUnit * [dict get $ctx derate] / $span}]
            set start [expr {$ramp / 10.0}]
            set stop [expr {$start + $ramp + $stop_factor * $expected * $timeUnit}]
            set ceiling [expr {max($ramp / $ceiling_share, $edge * $timeUnit / (2 * $ceiling_share))}]
            lappend list [dict create i $i j $j slew [expr {$slew * $timeUnit}] load [expr {$load * $capUnit}] \
                ramp $ramp start $start stop $stop ceiling $ceiling]
            incr j
        }
        incr i
    }
    return $list
}

# text that names a point
proc ::reliq::characterize::point_name {point} {
    format "point (%d,%d) (input slew %.4g ps, load %.4g fF)" [dict get $point i] [dict get $point j] \
        [expr {[dict get $point slew] * 1e12}] [expr {[dict get $point load] * 1e15}]
}

# the text of a side state for titles
proc ::reliq::characterize::state_text {state} {
    if {[dict size $state] == 0} {
        return "no side input"
    }
    set terms {}
    dict for {name value} $state {
        lappend terms $name=$value
    }
    return [join $terms ", "]
}

# Write the deck of one arc, state and input edge, one run per point set by alterparam.
proc ::reliq::characterize::arc_job {ctx plan arc inputEdge} {
    set cell [dict get $plan cell]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set state [dict get $arc state]
    set outputEdge [output_edge [dict get $arc sense] $inputEdge]
    set points [points $ctx $plan $pin $output $inputEdge $outputEdge]

    set runs {}
    set k 0
    foreach point $points {
        lappend runs "* [point_name $point]" \
            "echo reliq: [point_name $point]" \
            "alterparam in_start=[format %.6e [dict get $point start]]" \
            "alterparam in_ramp=[format %.6e [dict get $point ramp]]" \
            "alterparam c_load=[format %.6e [dict get $point load]]" \
            reset \
            [format "tran %.6e %.6e 0 %.6e" [dict get $point ceiling] [dict get $point stop] [dict get $point ceiling]] \
            "wrdata point$k.txt v(in) v(out) i(vsupply)" \
            "destroy all"
        incr k
    }
    set deck [::reliq::bench::fill char_arc.sp [list \
        @CELL@ $cell @PIN@ $pin @OUTPUT@ $output @STATE@ [state_text $state] @EDGE@ $inputEdge \
        @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $plan netlist] \
        @IN_FROM@ [expr {$inputEdge eq "rise" ? 0 : 1}] @IN_TO@ [expr {$inputEdge eq "rise" ? 1 : 0}] \
        @INSTANCE@ [instance $ctx $plan Xcell [dict create $pin in $output out] $state] \
        @POINTS@ [join $runs \n]]]
    set name $cell.$pin.$output.[join [dict values [dict map {k v} $state {string cat $k $v}]] _].$inputEdge
    set folder [::reliq::bench::job_folder $ctx [string map {{ } _} $name]]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder points $points arc $arc input $inputEdge output $outputEdge]
}

# Measure one point: delay, output slew and internal energy, in SI units. A crossing that does
# not happen is an error naming the point.
proc ::reliq::characterize::measure_point {ctx job point file} {
    set liberty [dict get $ctx liberty]
    set vdd [dict get $ctx vdd]
    set inputEdge [dict get $job input]
    set outputEdge [dict get $job output]
    set where "$file: [point_name $point]"

    set data [::reliq::measure::read_wrdata $file -count 3]
    set times [dict get $data scale]
    lassign [dict get $data vectors] input output current
    if {[lindex $times end] < [dict get $point stop] * (1 - 1e-6)} {
        error "$where: the run ends at [lindex $times end] s, before [dict get $point stop] s"
    }

    # measure the delay
    set level [expr {[dict get $liberty input_threshold_pct_$inputEdge] / 100.0 * $vdd}]
    set tIn [::reliq::measure::cross $times $input $level $inputEdge]
    if {[::reliq::measure::never $tIn]} {
        error "$where: the input never crosses [format %.4g $level] V"
    }
    set level [expr {[dict get $liberty output_threshold_pct_$outputEdge] / 100.0 * $vdd}]
    set tOut [::reliq::measure::cross $times $output $level $outputEdge]
    if {[::reliq::measure::never $tOut]} {
        error "$where: the output never crosses [format %.4g $level] V ($outputEdge) before [lindex $times end] s"
    }

    # measure the slew
    set lower [expr {[dict get $liberty slew_lower_threshold_pct_$outputEdge] / 100.0}]
    set upper [expr {[dict get $liberty slew_upper_threshold_pct_$outputEdge] / 100.0}]
    set slew [::reliq::measure::slew $times $output $outputEdge $lower $upper $vdd]
    if {[::reliq::measure::never $slew]} {
        error "$where: the output never completes its $outputEdge between [expr {$lower * 100}] % and [expr {$upper * 100}] % of the supply"
    }

    # integrate the supply energy, less leakage and the load's charge
    set energy [energy $times $current $vdd]
    set leak [expr {-0.5 * ([lindex $current 0] + [lindex $current end]) * $vdd * ([lindex $times end] - [lindex $times 0])}]
    set internal [expr {$energy - $leak}]
    if {$outputEdge eq "rise"} {
        set internal [expr {$internal - [dict get $point load] * $vdd * $vdd}]
    }
    return [dict create delay [expr {$tOut - $tIn}] slew [expr {$slew / [dict get $ctx derate]}] energy $internal]
}

# energy from the supply, the integral of vdd times the current it gives (ngspice's current
# into the source's + node is negative while it gives current)
proc ::reliq::characterize::energy {times current vdd} {
    set sum 0.0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set dt [expr {[lindex $times $k] - [lindex $times $k-1]}]
        set sum [expr {$sum - 0.5 * ([lindex $current $k] + [lindex $current $k-1]) * $dt}]
    }
    return [expr {$sum * $vdd}]
}

# charge delivered by a source, the integral of minus its branch current
proc ::reliq::characterize::charge {times current} {
    expr {[energy $times $current 1.0]}
}

# Write the deck of a cell's input capacitances: one instance per input pin and edge, in the
# pin's first sensitizing state, at the middle grid slew and the smallest grid load.
proc ::reliq::characterize::pin_job {ctx plan} {
    variable pin_slew_index
    set liberty [dict get $ctx liberty]
    set slew [expr {[lindex [dict get $plan slews] [expr {2 * $pin_slew_index}]] * [dict get $liberty time_unit]}]
    set load [expr {[lindex [dict get $plan loads] 0] * [dict get $liberty cap_unit]}]
    set lines {}
    set vectors {}
    set runs {}
    set stop 0.0
    foreach pin [dict get $plan inputs] {
        set arc {}
        foreach candidate [dict get $plan arcs] {
            if {[dict get $candidate pin] eq $pin} {
                set arc $candidate
                break
            }
        }
        if {$arc eq ""} {
            error "characterize: input $pin of [dict get $plan cell] moves no output, so its capacitance has no run"
        }
        foreach edge {rise fall} {
            set outputEdge [output_edge [dict get $arc sense] $edge]
            set point [lindex [points $ctx $plan $pin [dict get $arc output] $edge $outputEdge] [expr {2 * $pin_slew_index * [llength [dict get $plan loads]]}]]
            set stop [expr {max($stop, [dict get $point stop])}]
            lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
            set start [dict get $point start]
            set ramp [dict get $point ramp]
            lappend lines "Vin_${pin}_$edge in_${pin}_$edge 0 pwl(0 {$from*vdd} [format %.6e $start] {$from*vdd} [format %.6e [expr {$start + $ramp}]] {$to*vdd})" \
                [instance $ctx $plan X_${pin}_$edge [dict create $pin in_${pin}_$edge [dict get $arc output] out_${pin}_$edge] [dict get $arc state]] \
                "Cload_${pin}_$edge out_${pin}_$edge 0 [format %.6e $load]"
            lappend vectors v(in_${pin}_$edge) i(vin_${pin}_$edge)
            set ceiling [dict get $point ceiling]
        }
    }
    lappend runs [format "tran %.6e %.6e 0 %.6e" $ceiling $stop $ceiling] "wrdata pins.txt [join $vectors]"
    set deck [::reliq::bench::fill char_pin.sp [list \
        @CELL@ [dict get $plan cell] @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $plan netlist] \
        @INSTANCES@ [join $lines \n] @RUNS@ [join $runs \n]]]
    set folder [::reliq::bench::job_folder $ctx [dict get $plan cell].pins]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder stop $stop]
}

# Read the input capacitances: charge over swing of each pin and edge, in farads.
proc ::reliq::characterize::pin_read {ctx plan job} {
    set file [file join [dict get $job folder] pins.txt]
    set count [expr {2 * 2 * [llength [dict get $plan inputs]]}]
    set data [::reliq::measure::read_wrdata $file -count $count]
    set times [dict get $data scale]
    if {[lindex $times end] < [dict get $job stop] * (1 - 1e-6)} {
        error "$file: the run ends at [lindex $times end] s, before [dict get $job stop] s"
    }
    set vdd [dict get $ctx vdd]
    set result {}
    set vectors [dict get $data vectors]
    foreach pin [dict get $plan inputs] {
        foreach edge {rise fall} {
            set vectors [lassign $vectors voltage current]
            set swing [expr {abs([lindex $voltage end] - [lindex $voltage 0])}]
            if {$swing < 0.9 * $vdd} {
                error "$file: input $pin ($edge) swings [format %.4g $swing] V, not the supply"
            }
            dict set result $pin $edge [expr {abs([charge $times $current]) / $swing}]
        }
    }
    return $result
}

# Write the deck of a cell's leakage: a DC operating point in every state of its inputs.
proc ::reliq::characterize::leak_job {ctx plan} {
    set inputs [dict get $plan inputs]
    set params {}
    set sources {}
    set nodes {}
    foreach pin $inputs {
        lappend params "level_$pin=0"
        lappend sources "Vpin_$pin pin_$pin 0 {level_$pin*vdd}"
        dict set nodes $pin pin_$pin
    }
    set output [lindex [dict get $plan outputs] 0]
    dict set nodes $output out
    foreach other [lrange [dict get $plan outputs] 1 end] {
        dict set nodes $other out_$other
    }
    set runs {}
    set k 0
    set states [::reliq::logic::assignments $inputs]
    foreach state $states {
        dict for {pin value} $state {
            lappend runs "alterparam level_$pin=$value"
        }
        lappend runs reset op "print -i(vsupply) > leak$k.txt"
        incr k
    }
    set deck [::reliq::bench::fill char_leak.sp [list \
        @CELL@ [dict get $plan cell] @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $plan netlist] \
        @PARAMS@ [join $params] @SOURCES@ [join $sources \n] \
        @INSTANCE@ [instance $ctx $plan Xcell $nodes {}] @STATES@ [join $runs \n]]]
    set folder [::reliq::bench::job_folder $ctx [dict get $plan cell].leak]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder states $states]
}

# Read the leakage of every state: a list of {state watts}.
proc ::reliq::characterize::leak_read {ctx job} {
    set result {}
    set k 0
    foreach state [dict get $job states] {
        set file [file join [dict get $job folder] leak$k.txt]
        if {![file exists $file]} {
            error "$file: no such file"
        }
        set text [::reliq::util::read_file $file]
        if {![regexp {=\s*(\S+)} $text -> current] || ![string is double -strict $current]
                || [regexp -nocase {nan|inf} $current]} {
            error "$file: no supply current in '[string trim $text]'"
        }
        lappend result [list $state [expr {$current * [dict get $ctx vdd]}]]
        incr k
    }
    return $result
}

# Characterize every cell of a run. Returns a dict cell -> result, where a result holds the
# plan and either `failures` (a list of messages, each naming its job's log) or the measured
# tables.
proc ::reliq::characterize::run {ctx} {
    set plans {}
    set jobs {}
    set folders {}
    foreach cell [dict get $ctx cells] {
        set plan [plan $ctx $cell]
        dict set plans $cell $plan
        set batches {}
        foreach arc [dict get $plan arcs] {
            foreach edge {rise fall} {
                set job [arc_job $ctx $plan $arc $edge]
                lappend batches $job
                lappend folders [dict get $job folder]
            }
        }
        set pinJob [pin_job $ctx $plan]
        set leakJob [leak_job $ctx $plan]
        lappend folders [dict get $pinJob folder] [dict get $leakJob folder]
        dict set jobs $cell [dict create arcs $batches pins $pinJob leak $leakJob]
    }

    # run everything through one job list
    set started [clock milliseconds]
    ::reliq::bench::run_jobs $ctx jobs.txt $folders
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # measure every cell
    set results {}
    set count 0
    set seconds 0.0
    foreach cell [dict get $ctx cells] {
        set plan [dict get $plans $cell]
        set cellJobs [dict get $jobs $cell]
        set failures {}
        set measured {}
        foreach job [dict get $cellJobs arcs] {
            set arc [dict get $job arc]
            set files {}
            for {set k 0} {$k < [llength [dict get $job points]]} {incr k} {
                lappend files point$k.txt
            }
            set what "$cell [dict get $arc pin] to [dict get $arc output] ([state_text [dict get $arc state]]), input [dict get $job input]"
            incr count [llength [dict get $job points]]
            set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
            if {[catch {::reliq::bench::check_job $ctx [dict get $job folder] $what $files} message]} {
                lappend failures $message
                continue
            }
            set values {}
            set k 0
            foreach point [dict get $job points] {
                if {[catch {measure_point $ctx $job $point [file join [dict get $job folder] point$k.txt]} value]} {
                    lappend failures "$what: $value (log [file join [dict get $job folder] ngspice.log])"
                } else {
                    lappend values $value
                }
                incr k
            }
            if {[llength $values] == [llength [dict get $job points]]} {
                lappend measured [dict create arc $arc input [dict get $job input] output [dict get $job output] \
                    delay [Matrix $plan $values delay] slew [Matrix $plan $values slew] energy [Matrix $plan $values energy]]
            }
        }
        set extra {}
        foreach kind {pins leak} {
            set job [dict get $cellJobs $kind]
            set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
            set files [expr {$kind eq "pins" ? "pins.txt" : {}}]
            if {[catch {::reliq::bench::check_job $ctx [dict get $job folder] "$cell $kind" $files} message]} {
                lappend failures $message
                continue
            }
            set read [expr {$kind eq "pins" ? [list pin_read $ctx $plan $job] : [list leak_read $ctx $job]}]
            if {[catch $read value]} {
                lappend failures "$cell $kind: $value (log [file join [dict get $job folder] ngspice.log])"
                continue
            }
            dict set extra $kind $value
        }
        set result [dict create plan $plan failures $failures]
        if {[llength $failures] == 0} {
            lassign [refine $plan $measured] plan measured
            dict set result plan $plan
            dict set result arcs $measured
            dict set result pins [dict get $extra pins]
            dict set result leakage [dict get $extra leak]
        }
        dict set results $cell $result
    }
    if {$count > 0} {
        puts [format "characterize: %d ngspice points in %d runs, %.1f s of ngspice time (%.1f s wall), %.3f s per point" \
            $count [llength $folders] $seconds $wall [expr {$seconds / $count}]]
    }
    dict set results {} [dict create points $count seconds $seconds wall $wall]
    return $results
}

# rows over slews, columns over loads, of one measured quantity
proc ::reliq::characterize::Matrix {plan values key} {
    set columns [llength [dict get $plan loads]]
    set rows {}
    set row {}
    foreach value $values {
        lappend row [dict get $value $key]
        if {[llength $row] == $columns} {
            lappend rows $row
            set row {}
        }
    }
    return $rows
}

# Error of a midpoint value against linear interpolation between its neighbours, over the bound.
proc ::reliq::characterize::miss {x0 x x1 f0 f f1} {
    set line [expr {$f0 + ($f1 - $f0) * ($x - $x0) / ($x1 - $x0)}]
    expr {abs($f - $line) / [::reliq::bench::bound $f]}
}

# Keep the base grid (even indices) and each midpoint row or column that interpolation between
# its neighbours misses, judged on delay and slew of every batch along the base points of the
# other axis. Returns the plan and the batches cut to the kept grid.
proc ::reliq::characterize::refine {plan measured} {
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set keptRows [Kept rows $slews [llength $loads] $measured]
    set keptColumns [Kept columns $loads [llength $slews] $measured]

    # cut every matrix to the kept grid
    set cut {}
    foreach batch $measured {
        foreach key {delay slew energy} {
            set matrix [dict get $batch $key]
            dict set batch $key [lmap i $keptRows {lmap j $keptColumns {lindex $matrix $i $j}}]
        }
        lappend cut $batch
    }
    dict set plan slews [lmap i $keptRows {lindex $slews $i}]
    dict set plan loads [lmap j $keptColumns {lindex $loads $j}]
    dict set plan simulated [list [llength $slews] [llength $loads]]
    return [list $plan $cut]
}

# the indices of one axis to keep: every even one, and each odd one that interpolation misses
proc ::reliq::characterize::Kept {axis values others measured} {
    variable keep_share
    set kept {}
    for {set k 0} {$k < [llength $values]} {incr k} {
        if {$k % 2 == 0} {
            lappend kept $k
            continue
        }
        set worst 0.0
        foreach batch $measured {
            foreach key {delay slew} {
                set matrix [dict get $batch $key]
                for {set o 0} {$o < $others} {incr o 2} {
                    if {$axis eq "rows"} {
                        set three [list [lindex $matrix $k-1 $o] [lindex $matrix $k $o] [lindex $matrix $k+1 $o]]
                    } else {
                        set three [list [lindex $matrix $o $k-1] [lindex $matrix $o $k] [lindex $matrix $o $k+1]]
                    }
                    set worst [expr {max($worst, [miss {*}[lrange $values $k-1 $k+1] {*}$three])}]
                }
            }
        }
        if {$worst > $keep_share} {
            lappend kept $k
        }
    }
    return $kept
}

# The slowest state point by point of a set of measured batches of one output edge: delay,
# slew and energy of the state whose delay is largest at each point.
proc ::reliq::characterize::slowest {batches} {
    if {[llength $batches] == 0} {
        error "characterize: no batch to take the slowest state of"
    }
    set result [lindex $batches 0]
    set delay [dict get $result delay]
    set slew [dict get $result slew]
    set energy [dict get $result energy]
    foreach batch [lrange $batches 1 end] {
        set i 0
        foreach row [dict get $batch delay] {
            set j 0
            foreach value $row {
                if {$value > [lindex $delay $i $j]} {
                    lset delay $i $j $value
                    lset slew $i $j [lindex [dict get $batch slew] $i $j]
                    lset energy $i $j [lindex [dict get $batch energy] $i $j]
                }
                incr j
            }
            incr i
        }
    }
    return [dict create delay $delay slew $slew energy $energy]
}
