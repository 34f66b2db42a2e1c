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

    # A disabled output's far internal node charges through a transistor in subthreshold, and
    # about 1 nA still flows after 100 ns. The charge of a three-state output is therefore taken
    # this long after its edge, where it lies within 1 % of its value at 40 ns.
    variable output_settle 100e-9

    # A disable arc is timed to this share of the supply moved by Z on the fixture.
    variable disable_move 0.1

    # Step ceiling of a disable point: this share of its input ramp or of the fixture's RC,
    # whichever is longer. At slow enable ramps the disable delay crosses zero, where the bound
    # is 2 ps, and a fiftieth of the ramp or a hundredth of the RC left ebufn_4's entry 2.3 ps
    # from a run with a 1 ps ceiling; these shares left it 0.22 ps away.
    variable disable_ramp_share 200
    variable disable_rc_share 1000

    # With the driver on, the fixture resistor may hold Z at most this share of the supply
    # away from its rail, or the driver is too weak for the resistor named in the kit.
    variable disable_hold 0.1

    # An interval of the written grid is split at its middle when linear interpolation between
    # its ends misses the middle by more than this share of the arc bound (the larger of 5 %
    # and 2 ps).
    variable keep_share 0.4

    # rounds of middles simulated after the first, each halving the intervals that were split
    variable refine_rounds 4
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
            if {![dict exists $timing $table index_1] || ![dict exists $timing $table index_2]} {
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
    # A three-state output's tables are indexed by the external load plus the output's own
    # capacitance, because OpenSTA adds that pin to the net. The external range is the kit's
    # index less the kit's own value; the measured one is added once it is known.
    set threeStates {}
    set offset 0.0
    foreach output $outputs {
        set data [dict get $shipped pins $output]
        if {[dict exists $data three_state]} {
            if {![dict exists $data capacitance]} {
                error "[dict get $shipped file]: three-state output $output of $cell has no capacitance to take the external load range from"
            }
            dict set threeStates $output [dict get $data three_state]
            set offset [expr {max($offset, [dict get $data capacitance])}]
        }
    }
    if {$offset >= $loadFirst} {
        error "[dict get $shipped file]: the first load index of $cell, $loadFirst, is not above its three-state output capacitance $offset"
    }

    # simulate every base point and the geometric midpoint of every interval
    variable grid_size
    set slews [geometric $slewFirst $slewLast [expr {2 * $grid_size - 1}]]
    set loads [geometric [expr {$loadFirst - $offset}] [expr {$loadLast - $offset}] [expr {2 * $grid_size - 1}]]

    # find the arcs and side states from each output's function
    set arcs {}
    foreach output $outputs {
        set data [dict get $shipped pins $output]
        if {![dict exists $data function]} {
            error "[dict get $shipped file]: output $output of $cell has no function"
        }
        set tree [::reliq::logic::parse [dict get $data function]]
        if {[dict exists $threeStates $output]} {
            lappend arcs {*}[three_state_arcs $output $tree [::reliq::logic::parse [dict get $threeStates $output]] $inputs]
            continue
        }
        foreach arc [::reliq::logic::arcs $tree $inputs] {
            lassign $arc pin state sense
            lappend arcs [dict create pin $pin output $output state $state sense $sense type combinational]
        }
    }
    return [dict create cell $cell netlist $netlist ports $ports inputs $inputs outputs $outputs \
        slews $slews loads $loads arcs $arcs shipped $shipped three_state $threeStates \
        external $loads output_caps {} \
        functions [dict map {pin data} [dict filter [dict get $shipped pins] script {pin data} {dict exists $data function}] {dict get $data function}]]
}

# The arcs of a three-state output. The function's arcs run in the first state of the enable
# inputs that drives the output (held in `fixed`, outside the side state, so they carry no
# `when`). Each enable input gets an enable arc, on the edge that turns the output on, and a
# disable arc on the other edge, in every side state; the output edge of an enable arc is the
# level it is driven to, that of a disable arc the level it leaves (Liberty's 0Z is a rise).
proc ::reliq::characterize::three_state_arcs {output function enable inputs} {
    set functionInputs [::reliq::logic::inputs $function]
    set enableInputs [lmap name [::reliq::logic::inputs $enable] {expr {$name in $functionInputs ? [continue] : $name}}]
    foreach name [concat $functionInputs $enableInputs] {
        if {$name ni $inputs} {
            error "three-state output $output reads $name, which is not an input of the cell"
        }
    }
    set arcs {}

    # arcs of the function, driven
    foreach arc [::reliq::logic::arcs $function $functionInputs] {
        lassign $arc pin state sense
        set fixed {}
        foreach assignment [::reliq::logic::assignments $enableInputs] {
            set off 0
            foreach value {0 1} {
                incr off [::reliq::logic::evaluate $enable [dict merge $state $assignment [dict create $pin $value]]]
            }
            if {$off == 0} {
                set fixed $assignment
                break
            }
        }
        if {$fixed eq {} && [llength $enableInputs] > 0} {
            continue
        }
        lappend arcs [dict create pin $pin output $output state $state fixed $fixed sense $sense type combinational]
    }

    # enable and disable arcs of each enable input
    foreach pin $enableInputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach state [::reliq::logic::assignments $others] {
            set low [::reliq::logic::evaluate $enable [dict merge $state [dict create $pin 0]]]
            set high [::reliq::logic::evaluate $enable [dict merge $state [dict create $pin 1]]]
            if {$low == $high} {
                continue
            }
            set on [expr {$high ? 0 : 1}]
            set level [::reliq::logic::evaluate $function [dict merge $state [dict create $pin $on]]]
            set edge [expr {$level ? "rise" : "fall"}]
            set onEdge [expr {$on ? "rise" : "fall"}]
            set offEdge [expr {$on ? "fall" : "rise"}]
            set kept [dict filter $state script {name value} {expr {$name in $functionInputs}}]
            lappend arcs [dict create pin $pin output $output state $kept fixed [dict filter $state script {name value} {expr {$name ni $functionInputs}}] \
                sense [expr {$on ? "positive_unate" : "negative_unate"}] type three_state_enable input $onEdge output_edge $edge]
            lappend arcs [dict create pin $pin output $output state $kept fixed [dict filter $state script {name value} {expr {$name ni $functionInputs}}] \
                sense [expr {$on ? "negative_unate" : "positive_unate"}] type three_state_disable input $offEdge \
                output_edge [expr {$level ? "fall" : "rise"}] level $level]
        }
    }
    return $arcs
}

# the input edges of an arc: both for a combinational arc, the one that switches the output
# for an enable or disable arc
proc ::reliq::characterize::input_edges {arc} {
    if {[dict exists $arc input]} {
        return [list [dict get $arc input]]
    }
    return {rise fall}
}

# the output edge of an arc for an input edge
proc ::reliq::characterize::arc_output_edge {arc inputEdge} {
    if {[dict exists $arc output_edge]} {
        return [dict get $arc output_edge]
    }
    output_edge [dict get $arc sense] $inputEdge
}

# the type of an arc, combinational where none is given
proc ::reliq::characterize::arc_type {arc} {
    expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}
}

# the capacitance of an output that OpenSTA adds to its net, for an edge, in farads
proc ::reliq::characterize::output_cap {ctx plan output edge} {
    if {![dict exists $plan three_state $output]} {
        return 0.0
    }
    if {![dict exists $plan output_caps $output $edge]} {
        error "characterize: the capacitance of three-state output $output of [dict get $plan cell] is not measured yet"
    }
    return [dict get $plan output_caps $output $edge]
}

# Instance line of a cell with the given signal nodes; side inputs go to `high` or 0. An
# output that the run does not time gets an unloaded node of its own, named after the instance.
proc ::reliq::characterize::instance {ctx plan name nodes state {fixed {}}} {
    set state [dict merge $fixed $state]
    set line [list $name]
    foreach port [dict get $plan ports] {
        if {[dict exists $nodes $port]} {
            lappend line [dict get $nodes $port]
        } elseif {[dict exists $plan outputs] && $port in [dict get $plan outputs]} {
            lappend line [string tolower ${name}_$port]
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

# The kit's tables of an arc and output edge, only to size the window of a point. A disable
# arc's transition is the kit's scalar, so only its delay table is taken, with no slew table.
proc ::reliq::characterize::kit_tables {plan pin output edge {type combinational}} {
    set found {}
    foreach timing [dict get $plan shipped timing] {
        set kind [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
        if {[dict get $timing pin] ne $output || [dict get $timing related_pin] ne $pin || $kind ne $type
                || ![dict exists $timing cell_$edge index_2]} {
            continue
        }
        if {$type eq "three_state_disable"} {
            lappend found [list [dict get $timing cell_$edge] {}]
        } elseif {[dict exists $timing ${edge}_transition index_2]} {
            lappend found [list [dict get $timing cell_$edge] [dict get $timing ${edge}_transition]]
        }
    }
    if {[llength $found] == 0} {
        error "characterize: the kit's Liberty has no $edge table of [dict get $plan cell] $pin to $output ($type) to size the runs"
    }
    return $found
}

# a value clamped into the range of a table's index
proc ::reliq::characterize::clamp {table key value} {
    set index [dict get $table $key]
    expr {min(max($value, [lindex $index 0]), [lindex $index end])}
}

# Points of one batch: every grid slew and load, with its ramp, start, end and step ceiling.
# Indices count from 0, x and y are the slew and load in the library's units, and the other
# values are in SI units. The load of a point is the capacitor placed in ngspice, the index less
# the output's own capacitance on a three-state output.
proc ::reliq::characterize::points {ctx plan arc inputEdge outputEdge {slews {}} {loads {}}} {
    variable stop_factor
    variable ceiling_share
    variable disable_move
    variable disable_ramp_share
    variable disable_rc_share
    if {$slews eq {}} {
        set slews [dict get $plan slews]
    }
    if {$loads eq {}} {
        set loads [dict get $plan loads]
    }
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set type [arc_type $arc]
    set liberty [dict get $ctx liberty]
    set timeUnit [dict get $liberty time_unit]
    set capUnit [dict get $liberty cap_unit]
    set span [expr {([dict get $liberty slew_upper_threshold_pct_$inputEdge] \
        - [dict get $liberty slew_lower_threshold_pct_$inputEdge]) / 100.0}]
    set tables [kit_tables $plan $pin $output $outputEdge $type]
    set own [output_cap $ctx $plan $output $outputEdge]
    set list {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set capacitor [expr {$load * $capUnit - $own}]
            if {$capacitor <= 0} {
                error "characterize: the load index [format %.4g $load] of [dict get $plan cell] $output lies below its own capacitance [format %.4g [expr {$own / $capUnit}]]"
            }
            set expected 0.0
            set edge 0.0
            foreach pair $tables {
                lassign $pair delayTable slewTable
                set x [clamp $delayTable index_1 $slew]
                set y [clamp $delayTable index_2 $load]
                set transition [expr {$slewTable eq {} ? 0.0 : [lookup $slewTable $x $y]}]
                set expected [expr {max($expected, abs([lookup $delayTable $x $y]) + $transition)}]
                set edge [expr {max($edge, $transition)}]
            }

            set ramp [expr {$slew * $timeUnit * [dict get $ctx derate] / $span}]
            set ceiling [expr {max($ramp / $ceiling_share, $edge * $timeUnit / (2 * $ceiling_share))}]

            # a disable arc moves Z through the fixture's RC
            if {$type eq "three_state_disable"} {
                set rc [expr {[fixture_resistance $ctx $plan] * $load * $capUnit}]
                set expected [expr {$expected + $rc * -log(1.0 - $disable_move) / $timeUnit}]
                set ceiling [expr {max($ramp / $disable_ramp_share, $rc / $disable_rc_share)}]
            }
            set start [expr {$ramp / 10.0}]
            set stop [expr {$start + $ramp + $stop_factor * $expected * $timeUnit}]
            lappend list [dict create i $i j $j x $slew y $load slew [expr {$slew * $timeUnit}] load $capacitor index $load \
                ramp $ramp start $start stop $stop ceiling $ceiling]
            incr j
        }
        incr i
    }
    return $list
}

# the resistor of a cell's disable fixture, in ohms, from the kit
proc ::reliq::characterize::fixture_resistance {ctx plan} {
    set cell [dict get $plan cell]
    if {![dict exists $ctx kit disable_resistance $cell]} {
        error "characterize: kit [dict get $ctx kitname] gives no disable_resistance of the three-state cell $cell"
    }
    set value [dict get $ctx kit disable_resistance $cell]
    if {![string is double -strict $value] || $value <= 0} {
        error "characterize: kit [dict get $ctx kitname] gives disable_resistance '$value' of $cell, which is no positive number of ohms"
    }
    return $value
}

# SPICE lines around the cell that an arc type needs, with the output node `out`
#
# An enable arc starts from the opposite rail: a conductance holds Z there, and it is switched
# off over the half of the start delay before the input ramp begins. A disable arc runs on the
# fixture, a resistor to the opposite rail from its own source so that the supply's energy
# stays the cell's.
proc ::reliq::characterize::fixture {ctx plan arc} {
    switch -- [arc_type $arc] {
        three_state_enable {
            set rail [expr {[dict get $arc output_edge] eq "rise" ? 0 : 1}]
            return [join [list \
                "Vpre pre 0 {$rail*vdd}" \
                "Vhold hold 0 pwl(0 1 {in_start/2} 1 {in_start} 0)" \
                "Bhold out 0 I={1e-3*v(hold)*(v(out)-v(pre))}"] \n]
        }
        three_state_disable {
            set rail [expr {[dict get $arc output_edge] eq "rise" ? 1 : 0}]
            return [join [list \
                "Vfixture fixture 0 {$rail*vdd}" \
                "Rfixture out fixture [format %.6g [fixture_resistance $ctx $plan]]"] \n]
        }
    }
    return "* no fixture"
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

# Write the deck of one arc, state and input edge, one run per point set by alterparam: every
# grid point, or the points given.
proc ::reliq::characterize::arc_job {ctx plan arc inputEdge {points {}} {suffix {}}} {
    set cell [dict get $plan cell]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set state [dict get $arc state]
    set outputEdge [arc_output_edge $arc $inputEdge]
    if {$points eq {}} {
        set points [points $ctx $plan $arc $inputEdge $outputEdge]
    }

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
        @INSTANCE@ [instance $ctx $plan Xcell [dict create $pin in $output out] $state [dict_or_empty $arc fixed]] \
        @FIXTURE@ [fixture $ctx $plan $arc] \
        @POINTS@ [join $runs \n]]]
    set type [arc_type $arc]
    set name $cell.$pin.$output.[join [dict values [dict map {k v} $state {string cat $k $v}]] _].$inputEdge[expr {$type eq "combinational" ? "" : ".$type"}]$suffix
    set folder [::reliq::bench::job_folder $ctx [string map {{ } _} $name]]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder points $points arc $arc input $inputEdge output $outputEdge]
}

# a key of a dict, or nothing
proc ::reliq::characterize::dict_or_empty {data key} {
    expr {[dict exists $data $key] ? [dict get $data $key] : {}}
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
    if {[dict exists $job arc] && [arc_type [dict get $job arc]] eq "three_state_disable"} {
        return [disable_delay $ctx $job $where $times $input $output]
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

# Delay of a disable arc: from the input threshold to a move of Z by the disable share of the
# supply, away from the level where the driver held it against the fixture.
proc ::reliq::characterize::disable_delay {ctx job where times input output} {
    variable disable_move
    variable disable_hold
    set liberty [dict get $ctx liberty]
    set vdd [dict get $ctx vdd]
    set inputEdge [dict get $job input]
    set outputEdge [dict get $job output]
    set level [expr {[dict get $liberty input_threshold_pct_$inputEdge] / 100.0 * $vdd}]
    set tIn [::reliq::measure::cross $times $input $level $inputEdge]
    if {[::reliq::measure::never $tIn]} {
        error "$where: the input never crosses [format %.4g $level] V"
    }

    # check that the driver held Z near its rail
    set held [lindex $output 0]
    set rail [expr {$outputEdge eq "rise" ? 0.0 : $vdd}]
    if {abs($held - $rail) > $disable_hold * $vdd} {
        error "$where: the driver holds Z at [format %.4g $held] V against the fixture, more than [expr {100 * $disable_hold}] % of the supply from its rail"
    }
    set sign [expr {$outputEdge eq "rise" ? 1 : -1}]
    set target [expr {$held + $sign * $disable_move * $vdd}]
    set tOut [::reliq::measure::cross $times $output $target $outputEdge]
    if {[::reliq::measure::never $tOut]} {
        error "$where: Z never moves [expr {100 * $disable_move}] % of the supply from [format %.4g $held] V before [lindex $times end] s"
    }
    return [dict create delay [expr {$tOut - $tIn}] energy 0.0]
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
            set point [lindex [points $ctx $plan $arc $edge $outputEdge] [expr {2 * $pin_slew_index * [llength [dict get $plan loads]]}]]
            set stop [expr {max($stop, [dict get $point stop])}]
            lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
            set start [dict get $point start]
            set ramp [dict get $point ramp]
            lappend lines "Vin_${pin}_$edge in_${pin}_$edge 0 pwl(0 {$from*vdd} [format %.6e $start] {$from*vdd} [format %.6e [expr {$start + $ramp}]] {$to*vdd})" \
                [instance $ctx $plan X_${pin}_$edge [dict create $pin in_${pin}_$edge [dict get $arc output] out_${pin}_$edge] [dict get $arc state] [dict_or_empty $arc fixed]] \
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

# Write the deck of the capacitance of a cell's three-state outputs with the driver off: each
# output is driven by a ramp at the middle grid slew, once per edge and per state of the inputs
# that the function reads, with the enable inputs in a state that turns the output off.
proc ::reliq::characterize::output_job {ctx plan} {
    variable pin_slew_index
    variable output_settle
    set liberty [dict get $ctx liberty]
    set slew [lindex [dict get $plan slews] [expr {2 * $pin_slew_index}]]
    set ramp [expr {$slew * [dict get $liberty time_unit] * [dict get $ctx derate] \
        / (([dict get $liberty slew_upper_threshold_pct_rise] - [dict get $liberty slew_lower_threshold_pct_rise]) / 100.0)}]
    set start [expr {$ramp / 10.0}]
    set stop [expr {$start + $ramp + $output_settle}]
    set lines {}
    set vectors {}
    set runs {}
    set jobStates {}
    dict for {output text} [dict get $plan three_state] {
        set enable [::reliq::logic::parse $text]
        set function [::reliq::logic::parse [dict get $plan functions $output]]
        set off {}
        foreach state [::reliq::logic::assignments [dict get $plan inputs]] {
            if {[::reliq::logic::evaluate $enable $state]} {
                set key [dict filter $state script {name value} {expr {$name in [::reliq::logic::inputs $function]}}]
                if {![dict exists $off $key]} {
                    dict set off $key $state
                }
            }
        }
        if {[dict size $off] == 0} {
            error "characterize: three-state output $output of [dict get $plan cell] is never off ($text)"
        }
        set k 0
        dict for {key state} $off {
            foreach edge {rise fall} {
                lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
                set name ${output}_${k}_$edge
                lappend lines "Vout_$name z_$name 0 pwl(0 {$from*vdd} [format %.6e $start] {$from*vdd} [format %.6e [expr {$start + $ramp}]] {$to*vdd})" \
                    [instance $ctx $plan X_$name [dict create $output z_$name] $state]
                lappend vectors v(z_$name) i(vout_$name)
                dict lappend jobStates $output [list $key $edge]
            }
            incr k
        }
    }
    set ceiling [expr {$ramp / 50.0}]
    lappend runs [format "tran %.6e %.6e 0 %.6e" $ceiling $stop [expr {$output_settle / 1000.0}]] "wrdata outputs.txt [join $vectors]"
    set deck [::reliq::bench::fill char_pin.sp [list \
        @CELL@ [dict get $plan cell] @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $plan netlist] \
        @INSTANCES@ [join $lines \n] @RUNS@ [join $runs \n]]]
    set folder [::reliq::bench::job_folder $ctx [dict get $plan cell].outputs]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder stop $stop states $jobStates]
}

# Read the capacitance of the three-state outputs with the driver off: charge over swing, the
# mean over the states of each edge, as output -> {rise F fall F} in farads, and every state's
# own value under `states`.
proc ::reliq::characterize::output_read {ctx plan job} {
    set file [file join [dict get $job folder] outputs.txt]
    set count 0
    dict for {output list} [dict get $job states] {
        incr count [expr {2 * [llength $list]}]
    }
    set data [::reliq::measure::read_wrdata $file -count $count]
    set times [dict get $data scale]
    if {[lindex $times end] < [dict get $job stop] * (1 - 1e-6)} {
        error "$file: the run ends at [lindex $times end] s, before [dict get $job stop] s"
    }
    set vdd [dict get $ctx vdd]
    set vectors [dict get $data vectors]
    set result {}
    dict for {output list} [dict get $job states] {
        set sums {rise 0.0 fall 0.0}
        set counts {rise 0 fall 0}
        foreach entry $list {
            lassign $entry key edge
            set vectors [lassign $vectors voltage current]
            set swing [expr {abs([lindex $voltage end] - [lindex $voltage 0])}]
            if {$swing < 0.9 * $vdd} {
                error "$file: output $output ($edge, [state_text $key]) swings [format %.4g $swing] V, not the supply"
            }
            set value [expr {abs([charge $times $current]) / $swing}]
            dict set result $output states [list $key $edge] $value
            dict set sums $edge [expr {[dict get $sums $edge] + $value}]
            dict incr counts $edge
        }
        foreach edge {rise fall} {
            dict set result $output $edge [expr {[dict get $sums $edge] / [dict get $counts $edge]}]
        }
    }
    return $result
}

# Measure the driver-off capacitance of every three-state output of some plans, and index each
# plan's loads by its external load plus that capacitance. Returns the plans.
proc ::reliq::characterize::measure_outputs {ctx plans} {
    set jobs {}
    dict for {cell plan} $plans {
        if {[dict size [dict get $plan three_state]] > 0} {
            dict set jobs $cell [output_job $ctx $plan]
        }
    }
    if {[dict size $jobs] == 0} {
        return $plans
    }
    ::reliq::bench::run_jobs $ctx outputs.txt [lmap job [dict values $jobs] {dict get $job folder}]
    set capUnit [dict get $ctx liberty cap_unit]
    dict for {cell job} $jobs {
        ::reliq::bench::check_job $ctx [dict get $job folder] "$cell three-state outputs" outputs.txt
        if {[catch {output_read $ctx [dict get $plans $cell] $job} caps]} {
            error "$cell three-state outputs: $caps (log [file join [dict get $job folder] ngspice.log])"
        }
        set plan [dict get $plans $cell]
        dict set plan output_caps $caps
        set largest 0.0
        dict for {output values} $caps {
            set mean [expr {([dict get $values rise] + [dict get $values fall]) / 2.0}]
            set largest [expr {max($largest, $mean)}]
            puts [format "characterize: %s %s with the driver off: %.4g fF rise, %.4g fF fall" $cell $output \
                [expr {[dict get $values rise] * 1e15}] [expr {[dict get $values fall] * 1e15}]]
        }
        dict set plan loads [lmap load [dict get $plan external] {expr {$load + $largest / $capUnit}}]
        dict set plans $cell $plan
    }
    return $plans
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

# Measure every point of one arc job from its waveform file point<k>.txt. Returns the values of
# the points measured and a message per point that failed. A measured point's waveform is
# deleted at once, because a whole library's waveforms fill gigabytes, and a failed point's
# waveform stays beside its log.
proc ::reliq::characterize::measure_job {ctx job what} {
    set values {}
    set failures {}
    set k 0
    foreach point [dict get $job points] {
        set waveform [file join [dict get $job folder] point$k.txt]
        if {[catch {measure_point $ctx $job $point $waveform} value]} {
            lappend failures "$what: $value (log [file join [dict get $job folder] ngspice.log])"
        } else {
            lappend values $value
            file delete $waveform
        }
        incr k
    }
    return [list $values $failures]
}

# Characterize every cell of a run. Returns a dict cell -> result, where a result holds the
# plan and either `failures` (a list of messages, each naming its job's log) or the measured
# tables.
#
# The first round simulates the series of both axes with the middle of every interval, and each
# cell's pin and leakage runs. Each later round simulates the middles of the intervals that the
# written grid gained, until every interval of it meets the bound at its middle.
proc ::reliq::characterize::run {ctx} {
    variable refine_rounds
    set plans {}
    foreach cell [dict get $ctx cells] {
        dict set plans $cell [plan $ctx $cell]
    }
    set plans [measure_outputs $ctx $plans]

    # write the first round
    set cells {}
    set folders {}
    foreach cell [dict get $ctx cells] {
        set plan [dict get $plans $cell]
        set batches {}
        foreach arc [dict get $plan arcs] {
            foreach edge [input_edges $arc] {
                set job [arc_job $ctx $plan $arc $edge]
                lappend batches [dict create job $job values {}]
                lappend folders [dict get $job folder]
            }
        }
        set pinJob [pin_job $ctx $plan]
        set leakJob [leak_job $ctx $plan]
        lappend folders [dict get $pinJob folder] [dict get $leakJob folder]
        set grid [dict create slews [dict get $plan slews] loads [dict get $plan loads] \
            written_slews [evens [dict get $plan slews]] written_loads [evens [dict get $plan loads]]]
        dict set cells $cell [dict create plan $plan grid $grid batches $batches failures {} extra {} \
            pins $pinJob leak $leakJob]
    }

    # run each round through one job list, and measure the cells that it simulated
    set runs 0
    set count 0
    set seconds 0.0
    set wall 0.0
    set active [dict keys $cells]
    for {set round 0} {$round <= $refine_rounds} {incr round} {
        if {$round > 0} {
            set folders {}
            set active {}
            dict for {cell data} $cells {
                if {[llength [dict get $data failures]] > 0} {
                    continue
                }
                lassign [judge_grid [dict get $data plan] [dict get $data grid] [dict get $data batches]] grid wanted
                if {[llength [dict get $wanted slews]] + [llength [dict get $wanted loads]] == 0} {
                    dict set cells $cell grid $grid
                    continue
                }
                set batches {}
                foreach batch [dict get $data batches] {
                    set job [dict get $batch job]
                    set points [round_points $ctx [dict get $data plan] [dict get $job arc] [dict get $job input] \
                        [dict get $job output] $grid $wanted]
                    set job [arc_job $ctx [dict get $data plan] [dict get $job arc] [dict get $job input] $points .r$round]
                    lappend batches [dict replace $batch job $job]
                    lappend folders [dict get $job folder]
                }
                foreach axis {slews loads} {
                    dict set grid $axis [lsort -real [concat [dict get $grid $axis] [dict get $wanted $axis]]]
                }
                dict set cells $cell grid $grid
                dict set cells $cell batches $batches
                lappend active $cell
            }
            if {[llength $folders] == 0} {
                break
            }
        }
        set started [clock milliseconds]
        incr runs [llength $folders]
        ::reliq::bench::run_jobs $ctx jobs.txt $folders
        set wall [expr {$wall + ([clock milliseconds] - $started) / 1000.0}]

        # measure every point of the round
        foreach cell $active {
            set data [dict get $cells $cell]
            set failures {}
            set batches {}
            foreach batch [dict get $data batches] {
                set job [dict get $batch job]
                set arc [dict get $job arc]
                set files [lmap k [::reliq::util::count [llength [dict get $job points]]] {string cat point$k.txt}]
                set what "$cell [dict get $arc pin] to [dict get $arc output] ([state_text [dict get $arc state]]), input [dict get $job input]"
                incr count [llength [dict get $job points]]
                set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
                if {[catch {::reliq::bench::check_job $ctx [dict get $job folder] $what $files} message]} {
                    lappend failures $message
                } else {
                    lassign [measure_job $ctx $job $what] values missed
                    lappend failures {*}$missed
                    if {[llength $missed] == 0} {
                        foreach point [dict get $job points] value $values {
                            dict set batch values [list [dict get $point x] [dict get $point y]] $value
                        }
                    }
                }
                lappend batches $batch
            }
            dict set data batches $batches
            if {$round == 0} {
                foreach kind {pins leak} {
                    set job [dict get $data $kind]
                    set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
                    set files [expr {$kind eq "pins" ? "pins.txt" : {}}]
                    if {[catch {::reliq::bench::check_job $ctx [dict get $job folder] "$cell $kind" $files} message]} {
                        lappend failures $message
                        continue
                    }
                    set read [expr {$kind eq "pins" ? [list pin_read $ctx [dict get $data plan] $job] : [list leak_read $ctx $job]}]
                    if {[catch $read value]} {
                        lappend failures "$cell $kind: $value (log [file join [dict get $job folder] ngspice.log])"
                        continue
                    }
                    dict set data extra $kind $value
                }
            }
            dict set data failures $failures
            dict set cells $cell $data
        }
    }

    # cut each cell's tables to its written grid, which must need no middle more
    set results {}
    dict for {cell data} $cells {
        set plan [dict get $data plan]
        set failures [dict get $data failures]
        if {[llength $failures] == 0} {
            lassign [judge_grid $plan [dict get $data grid] [dict get $data batches]] grid wanted
            if {[llength [dict get $wanted slews]] + [llength [dict get $wanted loads]] > 0} {
                lappend failures "$cell: after $refine_rounds rounds of refinement the written grid still has intervals\
                    whose middles were not simulated (slews [join [dict get $wanted slews] {, }]; loads [join [dict get $wanted loads] {, }])"
            }
        }
        set result [dict create plan $plan failures $failures]
        if {[llength $failures] == 0} {
            lassign [cut $plan $grid [dict get $data batches]] plan measured
            dict set result plan $plan
            dict set result arcs $measured
            dict set result pins [dict get $data extra pins]
            dict set result leakage [dict get $data extra leak]
        }
        dict set results $cell $result
    }
    if {$count > 0} {
        puts [format "characterize: %d ngspice points in %d runs, %.1f s of ngspice time (%.1f s wall), %.3f s per point" \
            $count $runs $seconds $wall [expr {$seconds / $count}]]
    }
    dict set results {} [dict create points $count seconds $seconds wall $wall]
    return $results
}

# the values at even places of a list, the series without its middles
proc ::reliq::characterize::evens {values} {
    set result {}
    foreach {value middle} $values {
        lappend result $value
    }
    return $result
}

# the middle of an interval of an axis: geometric, over the external load on a three-state output
proc ::reliq::characterize::middle {plan axis low high} {
    set offset 0.0
    if {$axis eq "loads" && [dict exists $plan external]} {
        set offset [expr {[lindex [dict get $plan loads] 0] - [lindex [dict get $plan external] 0]}]
    }
    expr {$offset + sqrt(($low - $offset) * ($high - $offset))}
}

# Points of a refinement round of one batch: the new slews at every load, and every earlier
# slew at the new loads. Indices name each point's place in the grid after the round.
proc ::reliq::characterize::round_points {ctx plan arc inputEdge outputEdge grid wanted} {
    set newSlews [dict get $wanted slews]
    set newLoads [dict get $wanted loads]
    set allSlews [lsort -real [concat [dict get $grid slews] $newSlews]]
    set allLoads [lsort -real [concat [dict get $grid loads] $newLoads]]
    set list {}
    if {[llength $newSlews] > 0} {
        lappend list {*}[points $ctx $plan $arc $inputEdge $outputEdge $newSlews $allLoads]
    }
    if {[llength $newLoads] > 0} {
        lappend list {*}[points $ctx $plan $arc $inputEdge $outputEdge [dict get $grid slews] $newLoads]
    }
    lmap point $list {
        dict replace $point i [lsearch -exact -real $allSlews [dict get $point x]] j [lsearch -exact -real $allLoads [dict get $point y]]
    }
}

# Error of a midpoint value against linear interpolation between its neighbours, over the bound.
proc ::reliq::characterize::miss {x0 x x1 f0 f f1} {
    set line [expr {$f0 + ($f1 - $f0) * ($x - $x0) / ($x1 - $x0)}]
    expr {abs($f - $line) / [::reliq::bench::bound $f]}
}

# the values of a list that lie strictly between low and high
proc ::reliq::characterize::between {values low high} {
    lmap value $values {expr {$value > $low && $value < $high ? $value : [continue]}}
}

# The values that the refinement judges, each as a dict {slew load} -> {delay d ?slew s?}: every
# batch, and the group that the library writes from several batches of one pin, output, arc
# type, sense and output edge, which holds the slowest of them at each point.
proc ::reliq::characterize::judged_series {batches} {
    set series {}
    set groups {}
    foreach batch $batches {
        set job [dict get $batch job]
        set arc [dict get $job arc]
        lappend series [dict get $batch values]
        dict lappend groups [list [dict get $arc pin] [dict get $arc output] [arc_type $arc] \
            [expr {[arc_type $arc] eq "combinational" ? [dict get $arc sense] : ""}] [dict get $job output]] [dict get $batch values]
    }
    dict for {key members} $groups {
        if {[llength $members] < 2} {
            continue
        }
        set slowest {}
        dict for {place value} [lindex $members 0] {
            set best $value
            foreach member [lrange $members 1 end] {
                if {![dict exists $member $place]} {
                    error "characterize: the batches of one group were not simulated at the same points"
                }
                set other [dict get $member $place]
                if {[dict get $other delay] > [dict get $best delay]} {
                    set best $other
                }
            }
            dict set slowest $place $best
        }
        lappend series $slowest
    }
    return $series
}

# Judge every interval of a cell's written grid at its middle, along every written value of the
# other axis, on the delay and transition of every judged series. A middle that linear
# interpolation misses by more than keep_share of the bound joins the written grid, until no
# interval changes. Returns the grid and the middles not simulated yet, {slews {...} loads {...}}.
proc ::reliq::characterize::judge_grid {plan grid batches} {
    variable keep_share
    set series [judged_series $batches]
    set changed 1
    while {$changed} {
        set changed 0
        foreach axis {slews loads} other {loads slews} {
            set mine [dict get $grid written_$axis]
            set lines [dict get $grid written_$other]
            set added {}
            foreach low [lrange $mine 0 end-1] high [lrange $mine 1 end] {
                set inside [between [dict get $grid $axis] $low $high]
                if {[llength $inside] == 0} {
                    continue
                }
                if {[llength $inside] > 1} {
                    error "characterize: [dict get $plan cell] has [llength $inside] simulated $axis between the written $low and $high"
                }
                set mid [lindex $inside 0]
                set worst 0.0
                foreach values $series {
                    foreach line $lines {
                        set three {}
                        foreach at [list $low $mid $high] {
                            set place [expr {$axis eq "slews" ? [list $at $line] : [list $line $at]}]
                            if {![dict exists $values $place]} {
                                error "characterize: [dict get $plan cell] was not simulated at slew [lindex $place 0], load [lindex $place 1]"
                            }
                            lappend three [dict get $values $place]
                        }
                        foreach quantity {delay slew} {
                            if {[dict exists [lindex $three 0] $quantity]} {
                                set worst [expr {max($worst, [miss $low $mid $high {*}[lmap value $three {dict get $value $quantity}]])}]
                            }
                        }
                    }
                }
                if {$worst > $keep_share} {
                    lappend added $mid
                }
            }
            if {[llength $added] > 0} {
                dict set grid written_$axis [lsort -real [concat $mine $added]]
                set changed 1
            }
        }
    }

    # the middles that the written intervals still need
    set wanted {slews {} loads {}}
    foreach axis {slews loads} {
        set mine [dict get $grid written_$axis]
        foreach low [lrange $mine 0 end-1] high [lrange $mine 1 end] {
            set inside [between [dict get $grid $axis] $low $high]
            if {[llength $inside] == 0} {
                dict lappend wanted $axis [middle $plan $axis $low $high]
            }
        }
    }
    return [list $grid $wanted]
}

# Cut every batch to the written grid. Returns the plan, with the written slews and loads and
# the counts simulated, and the batches as matrices of rows over slews and columns over loads.
proc ::reliq::characterize::cut {plan grid batches} {
    set slews [dict get $grid written_slews]
    set loads [dict get $grid written_loads]
    set measured {}
    foreach batch $batches {
        set job [dict get $batch job]
        set values [dict get $batch values]
        set result [dict create arc [dict get $job arc] input [dict get $job input] output [dict get $job output]]
        foreach key {delay slew energy} {
            if {[dict exists [lindex [dict values $values] 0] $key]} {
                dict set result $key [lmap x $slews {lmap y $loads {dict get $values [list $x $y] $key}}]
            }
        }
        lappend measured $result
    }
    if {[dict exists $plan external]} {
        set offset [expr {[lindex [dict get $plan loads] 0] - [lindex [dict get $plan external] 0]}]
        dict set plan external [lmap y $loads {expr {$y - $offset}}]
    }
    dict set plan slews $slews
    dict set plan loads $loads
    dict set plan simulated [list [llength [dict get $grid slews]] [llength [dict get $grid loads]]]
    return [list $plan $measured]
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
