# QA of the shipped tables on RC nets

namespace eval ::reliq::qa {
    # a point is undetermined when the measured table's own error at C_eff is more than this
    # share of the bound
    variable undetermined_share 0.2

    # A point runs for its ramp plus this many times the arrival and slew that STA gives with
    # the measured library at its farthest pin; only the window comes from STA.
    variable stop_factor 4

    variable ceiling_share 50
}

# Settings of a QA run
proc ::reliq::qa::context {kitname options} {
    set known {-cells -nets -arcs -slews -dir -out -measured_lib -shipped_lib -calculators -arcs_report -cases}
    set options [dict merge {-cells {} -nets {} -arcs all -slews 3 -dir {} -out {} -measured_lib {}
        -shipped_lib {} -calculators {arnoldi prima} -arcs_report {} -cases {}} $options]
    foreach key [dict keys $options] {
        if {$key ni $known} {
            error "qa: unknown option $key (known: [join $known { }])"
        }
    }
    if {[dict get $options -arcs] ni {all first}} {
        error "qa: -arcs must be all or first, not '[dict get $options -arcs]'"
    }
    if {![string is integer -strict [dict get $options -slews]] || [dict get $options -slews] < 1} {
        error "qa: -slews must be a count of at least 1, not '[dict get $options -slews]'"
    }
    set kit [::reliq::kit::load $kitname]
    set liberty [::reliq::liberty::header [dict get $kit liberty]]
    set ctx [dict create bench qa kitname $kitname kit $kit liberty $liberty options $options]
    dict set ctx vdd [dict get $liberty nom_voltage]
    dict set ctx derate [dict get $liberty slew_derate_from_library]
    dict set ctx header [::reliq::kit::deck_header $kit $liberty]
    dict set ctx spiceinit [::reliq::kit::spiceinit $kit]
    foreach kind {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            dict set ctx ${kind}_$edge [dict get $liberty ${kind}_$edge]
        }
    }

    # the libraries
    set shipped [dict get $options -shipped_lib]
    dict set ctx shipped_lib [expr {$shipped eq "" ? [dict get $kit liberty] : [file normalize $shipped]}]
    set measured [dict get $options -measured_lib]
    dict set ctx measured_lib [expr {$measured eq "" ? [::reliq::paths::file measured_lib $kitname] : [file normalize $measured]}]
    foreach key {shipped_lib measured_lib} {
        if {![file exists [dict get $ctx $key]]} {
            error "qa: no [string map {_ { }} $key] [dict get $ctx $key] (run make lib)"
        }
    }
    set report [dict get $options -arcs_report]
    dict set ctx arcs_report [expr {$report eq "" ? [file join $::reliq::home build signoff ${kitname}_measured report.json] : $report}]

    # folders, cells and nets
    set root [dict get $options -dir]
    dict set ctx root [file normalize [expr {$root eq "" ? [file join $::reliq::home build $kitname runs qa] : $root}]]
    set out [dict get $options -out]
    dict set ctx out [file normalize [expr {$out eq "" ? [file join $::reliq::home build qa $kitname] : $out}]]
    file mkdir [dict get $ctx root] [dict get $ctx out]
    set cells [dict get $options -cells]
    dict set ctx cells [expr {[llength $cells] ? $cells : [dict get $kit qa_cells]}]
    set cases [dict get $options -cases]
    if {$cases eq ""} {
        set cases [::reliq::paths::file cases $kitname]
    }
    dict set ctx cases [file normalize $cases]
    set files [::reliq::paths::net_index [lsort [glob -nocomplain -directory $cases *.spef]]]
    set nets [dict get $options -nets]
    if {[llength $nets] == 0} {
        set nets [dict keys $files]
    }
    foreach net $nets {
        if {![dict exists $files $net]} {
            error "qa: kit $kitname has no committed net $net"
        }
    }
    dict set ctx nets $nets
    dict set ctx net_files $files
    ::reliq::netlist::agree_beside [lsort -unique [dict values $files]] [dict get $kit liberty]

    # read every net once, in file order
    set descriptions {}
    foreach spef [lsort -unique [dict values $files]] {
        foreach description [::reliq::spef::read $spef] {
            dict set descriptions [dict get $description name] $description
        }
    }
    dict set ctx descriptions $descriptions
    dict set ctx receiver [dict create cell [dict get $kit receiver] \
        input [dict get $kit receiver_pins in] output [dict get $kit receiver_pins out]]
    dict set ctx jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    return $ctx
}

# the index range of a cell's timing tables in the kit's Liberty, in SI units
proc ::reliq::qa::index_range {ctx cell index} {
    set shipped [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]
    set first Inf
    set last 0.0
    foreach timing [dict get $shipped timing] {
        if {[dict exists $timing cell_rise $index]} {
            set values [dict get $timing cell_rise $index]
            set first [expr {min($first, [lindex $values 0])}]
            set last [expr {max($last, [lindex $values end])}]
        }
    }
    if {$first == Inf} {
        error "qa: [dict get $shipped file]: $cell has no cell_rise table"
    }
    set unit [dict get $ctx liberty [expr {$index eq "index_1" ? "time_unit" : "cap_unit"}]]
    return [list [expr {$first * $unit}] [expr {$last * $unit}]]
}

# Every point of the run: each cell's arcs and side states from its function, both input edges,
# every net, and input slews on the kit's own slew index, its ends and middle entries.
proc ::reliq::qa::points {ctx} {
    set liberty [dict get $ctx liberty]
    set count [dict get $ctx options -slews]
    set list {}
    set id 0
    foreach cell [dict get $ctx cells] {
        set shipped [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]
        lassign [::reliq::liberty::pin_directions $shipped] inputs outputs
        set arcs {}
        foreach output $outputs {
            foreach arc [::reliq::logic::arcs [::reliq::logic::parse [dict get $shipped pins $output function]] $inputs] {
                lappend arcs [linsert $arc 1 $output]
            }
        }
        if {[dict get $ctx options -arcs] eq "first"} {
            set arcs [lrange $arcs 0 0]
        }

        # take the input slews from the kit's own index
        set index [dict get [lindex [dict get $shipped timing] 0] cell_rise index_1]
        set picks [lsort -integer -unique [lmap k [::reliq::util::count $count] {
            expr {$count == 1 ? ([llength $index] - 1) / 2 : round(double($k) * ([llength $index] - 1) / ($count - 1))}}]]
        set slews [lmap k $picks {expr {[lindex $index $k] * [dict get $liberty time_unit]}}]

        foreach arc $arcs {
            lassign $arc pin output state sense
            foreach inputEdge {rise fall} {
                set outputEdge [::reliq::characterize::output_edge $sense $inputEdge]
                foreach net [dict get $ctx nets] {
                    foreach slew $slews {
                        lappend list [dict create id [incr id] cell $cell pin $pin output $output state $state \
                            sense $sense input $inputEdge edge $outputEdge net $net slew $slew]
                    }
                }
            }
        }
    }
    return $list
}

# the `when` text of a state, or - when there is none
proc ::reliq::qa::state_text {state} {
    expr {[dict size $state] ? [::reliq::logic::when $state] : "-"}
}

# The Verilog of one SPEF file for one driver cell: every net of the file driven by an instance of
# the cell named as the net's driver pin, each sink a receiver. Returns the file and, per net, the
# driver instance and its sinks in STA's pin names.
proc ::reliq::qa::verilog {ctx cell spef} {
    set receiver [dict get $ctx receiver]
    lassign [::reliq::liberty::pin_directions [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]] inputs outputs
    set output [lindex $outputs 0]
    set module qa_[::reliq::util::node_name [file rootname [file tail $spef]]]
    set ports [dict create]
    set body {}
    set nets {}
    foreach name [dict keys [dict filter [dict get $ctx net_files] value $spef]] {
        set net [dict get $ctx descriptions $name]
        set terminals [dict get $net terminals]
        lassign [split [lindex $terminals 0] :] instance driverPin
        if {$driverPin ne $output} {
            error "qa: $spef: the driver pin [lindex $terminals 0] of net $name is not $cell's output $output"
        }
        set wire [::reliq::netlist::verilog_name $name]
        set connections {}
        foreach input $inputs {
            dict set ports ${instance}_$input input
            lappend connections ".$input\(${instance}_$input\)"
        }
        lappend connections ".$output\($wire\)"
        lappend body "  wire $wire;" "  $cell $instance ([join $connections {, }]);"
        set sinks {}
        foreach pin [lrange $terminals 1 end] {
            lassign [split $pin :] sinkInstance sinkPin
            if {$sinkPin ne [dict get $receiver input]} {
                error "qa: $spef: sink $pin of net $name is not the receiver's input [dict get $receiver input]"
            }
            dict set ports ${sinkInstance}_[dict get $receiver output] output
            lappend body "  [dict get $receiver cell] $sinkInstance (.$sinkPin\($wire\), .[dict get $receiver output]\(${sinkInstance}_[dict get $receiver output]\));"
            lappend sinks $sinkInstance/$sinkPin
        }
        dict set nets $name [dict create instance $instance driver $instance/$output sinks $sinks \
            terminals $terminals inputs $inputs]
    }
    set lines [list "// $module: written by lib/reliq/qa.tcl for $cell from [file tail $spef]" \
        "module $module ([join [dict keys $ports] {, }]);"]
    dict for {port direction} $ports {
        lappend lines "  $direction $port;"
    }
    lappend lines {*}$body endmodule
    set directory [file join [dict get $ctx root] verilog]
    file mkdir $directory
    set file [file join $directory [::reliq::util::file_name $cell.[file rootname [file tail $spef]]].v]
    ::reliq::util::write_atomic $file [join $lines \n]\n
    return [dict create file $file module $module nets $nets]
}

# Write the STA job of one library, calculator, cell and SPEF file. The script sets the input
# slew and the side state of each point, updates the timing, and writes the arrival and slew of
# the output edge at the driver pin and every sink with OpenSTA's own Tcl commands.
proc ::reliq::qa::sta_job {ctx library calculator cell spef design points} {
    set lines [list "# RELIQ QA: $cell with [file tail $library], calculator $calculator" \
        [list read_liberty $library] [list read_verilog [dict get $design file]] \
        [list link_design [dict get $design module]] [list read_spef $spef]]
    if {$calculator ne "dmp"} {
        lappend lines [list set_delay_calculator $calculator]
    }
    lappend lines "create_clock -name reliq_qa -period 1e6" \
        {set_input_delay 0 -clock reliq_qa [all_inputs]} \
        {set channel [open sta.csv w]} \
        {puts $channel "id,pin,arrival,slew"}
    set timeUnit [dict get $ctx liberty time_unit]
    foreach point $points {
        set net [dict get $design nets [dict get $point net]]
        set instance [dict get $net instance]
        lappend lines "# point [dict get $point id]"
        set output [dict get $point output]
        foreach input [dict get $net inputs] {
            set port ${instance}_$input
            if {$input eq [dict get $point pin]} {
                # An input with arcs of both senses merges their slews at the output, so the
                # timing edges of the sense that the side state rules out are disabled too.
                lappend lines "catch {unset_case_analysis \[get_ports $port\]}" \
                    "catch {unset_disable_timing -from $input -to $output \[get_cells $instance\]}" \
                    "foreach edge \[get_timing_edges -from \[get_pins $instance/$input\] -to \[get_pins $instance/$output\]\] {" \
                    "    catch {unset_disable_timing \$edge}" \
                    "    if {\[get_property \$edge sense\] ni {[dict get $point sense] non_unate}} {" \
                    "        set_disable_timing \$edge" \
                    "    }" \
                    "}" \
                    "set_input_transition [format %.9g [expr {[dict get $point slew] / $timeUnit}]] \[get_ports $port\]"
            } else {
                # A pin held by case analysis still sends its slew through its arcs, and the
                # output's slew is the largest of them, so the side arcs are disabled.
                lappend lines "set_case_analysis [dict get $point state $input] \[get_ports $port\]" \
                    "set_disable_timing -from $input -to $output \[get_cells $instance\]"
            }
        }
        lappend lines {sta::redirect_string_begin} {report_checks -unconstrained -format end} {sta::redirect_string_end}
        set edge [dict get $point edge]
        foreach pin [concat [list [dict get $net driver]] [dict get $net sinks]] {
            lappend lines "puts \$channel \"[dict get $point id],$pin,\[get_property \[get_pins $pin\] arrival_max_$edge\],\[get_property \[get_pins $pin\] slew_max_$edge\]\""
        }
    }
    lappend lines {close $channel}
    set name sta.[file tail [file rootname $library]].$calculator.[file rootname [file tail [dict get $design file]]]
    set folder [::reliq::bench::job_folder $ctx [string map {% _} $name]]
    ::reliq::bench::put [file join $folder run.tcl] [join $lines \n]\n
    return [dict create folder $folder library $library calculator $calculator points $points design $design]
}

# Read an STA job: a dict id -> pin -> {arrival slew} in seconds. A missing file, an exit other
# than 0, a warning or error in the log, a garbled line or a missing value fails.
proc ::reliq::qa::sta_read {ctx job} {
    set folder [dict get $job folder]
    foreach file {sta.rc sta.log sta.csv} {
        if {![file exists [file join $folder $file]]} {
            error "qa: $folder: sta wrote no $file"
        }
    }
    set rc [string trim [::reliq::util::read_file [file join $folder sta.rc]]]
    set number 0
    foreach line [split [::reliq::util::read_file [file join $folder sta.log]] \n] {
        incr number
        if {[regexp -nocase {warning|error} $line]} {
            error "qa: [file join $folder sta.log]:$number: $line"
        }
    }
    if {$rc ne "0"} {
        error "qa: sta exited with $rc in $folder"
    }
    return [parse_sta [file join $folder sta.csv] [dict get $ctx liberty time_unit]]
}

# parse the rows that the STA script wrote
proc ::reliq::qa::parse_sta {file timeUnit} {
    set result [dict create]
    set number 0
    foreach line [split [::reliq::util::read_file $file] \n] {
        incr number
        if {$number == 1} {
            if {$line ne "id,pin,arrival,slew"} {
                error "qa: $file:1: header '$line' is not id,pin,arrival,slew"
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 4} {
            error "qa: $file:$number: [llength $fields] fields, expected 4: $line"
        }
        lassign $fields id pin arrival slew
        if {![string is integer -strict $id]} {
            error "qa: $file:$number: point '$id' is not a number"
        }
        foreach value [list $arrival $slew] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "qa: $file:$number: STA value '$value' of $pin is not a number"
            }
        }
        dict set result $id $pin [list [expr {$arrival * $timeUnit}] [expr {$slew * $timeUnit}]]
    }
    return $result
}

# the cell netlist and its ports, as the characterizer finds them
proc ::reliq::qa::cell_plan {ctx cell} {
    set netlist [::reliq::paths::file extracted $cell]
    if {![file exists $netlist]} {
        error "qa: no netlist $netlist of $cell (run make extract)"
    }
    lassign [::reliq::bench::subckt_ports $netlist $cell] ports
    return [dict create cell $cell netlist $netlist ports $ports]
}

# Write the ngspice job of one cell, arc, state and input edge into a load: the full net of `net`
# with a transistor receiver at every sink, or a capacitor set per point (net {}).
proc ::reliq::qa::spice_job {ctx first runs net} {
    set cell [dict get $first cell]
    set plan [cell_plan $ctx $cell]
    set receiver [dict get $ctx receiver]
    set receiverPlan [cell_plan $ctx [dict get $receiver cell]]
    set includes [list ".include [dict get $plan netlist]" ".include [dict get $receiverPlan netlist]"]
    set nodes [dict create [dict get $first pin] in]
    if {$net eq ""} {
        set ports {out}
        dict set nodes [dict get $first output] out
        set instances [list [::reliq::characterize::instance $ctx $plan Xdriver $nodes [dict get $first state]] \
            "Cload out 0 {c_load}"]
        set load "a capacitor"
    } else {
        set description [dict get $ctx descriptions $net]
        set ports [::reliq::util::pin_nodes $description [dict get $description terminals]]
        dict set nodes [dict get $first output] [lindex $ports 0]
        lappend includes ".include [file join [dict get $ctx cases] [::reliq::util::file_name $net].sp]"
        set instances [list [::reliq::characterize::instance $ctx $plan Xdriver $nodes [dict get $first state]] \
            "Xnet [join $ports] $net"]
        set k 0
        foreach sink [lrange $ports 1 end] {
            lappend instances [::reliq::characterize::instance $ctx $receiverPlan Xreceiver[incr k] \
                [dict create [dict get $receiver input] $sink [dict get $receiver output] receiver${k}_out] {}]
        }
        set load "net $net"
    }

    set lines {}
    foreach run $runs {
        lappend lines "echo reliq: point [dict get $run id]" \
            "alterparam in_start=[format %.6e [dict get $run start]]" \
            "alterparam in_ramp=[format %.6e [dict get $run ramp]]" \
            "alterparam c_load=[format %.6e [expr {[dict exists $run load] ? [dict get $run load] : 1e-15}]]" \
            reset \
            [format "tran %.6e %.6e 0 %.6e" [dict get $run ceiling] [dict get $run stop] [dict get $run ceiling]] \
            "wrdata point[dict get $run id].txt v(in) [join [lmap port $ports {string cat v( $port )}]]" \
            "destroy all"
    }
    set input [dict get $first input]
    set deck [::reliq::bench::fill qa_net.sp [list \
        @CELL@ $cell @PIN@ [dict get $first pin] @OUTPUT@ [dict get $first output] \
        @STATE@ [::reliq::characterize::state_text [dict get $first state]] @EDGE@ $input @LOAD@ $load \
        @HEADER@ [dict get $ctx header] @INCLUDES@ [join $includes \n] \
        @IN_FROM@ [expr {$input eq "rise" ? 0 : 1}] @IN_TO@ [expr {$input eq "rise" ? 1 : 0}] \
        @INSTANCES@ [join $instances \n] @POINTS@ [join $lines \n]]]
    set name spice.$cell.[dict get $first pin].[string map {& _ ! n} [state_text [dict get $first state]]].$input.[expr {$net eq "" ? "lumped" : "net-[::reliq::util::file_name $net]"}]
    set folder [::reliq::bench::job_folder $ctx $name]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder runs $runs ports $ports net $net]
}

# The window of one run from its input ramp and what STA expects at its farthest pin.
proc ::reliq::qa::window {ctx point expected edge} {
    variable stop_factor
    variable ceiling_share
    set input [dict get $point input]
    set span [expr {([dict get $ctx slew_upper_threshold_pct_$input] - [dict get $ctx slew_lower_threshold_pct_$input]) / 100.0}]
    set ramp [expr {[dict get $point slew] * [dict get $ctx derate] / $span}]
    set start [expr {$ramp / 10.0}]
    return [dict create start $start ramp $ramp stop [expr {$start + $ramp + $stop_factor * $expected}] \
        ceiling [expr {max($ramp / $ceiling_share, $edge / (2 * $ceiling_share))}]]
}

# Measure one run: delay from the input's threshold to every port's, and every port's slew, in
# seconds. A crossing that does not happen is an error naming the point and the node.
proc ::reliq::qa::spice_measure {ctx job run point} {
    set ports [dict get $job ports]
    set file [file join [dict get $job folder] point[dict get $run id].txt]
    set data [::reliq::measure::read_wrdata $file -count [expr {[llength $ports] + 1}]]
    set times [dict get $data scale]
    set vectors [dict get $data vectors]
    set where "$file: point [dict get $run id]"
    if {[lindex $times end] < [dict get $run stop] * (1 - 1e-6)} {
        error "$where: the run ends at [lindex $times end] s, before [dict get $run stop] s"
    }
    set vdd [dict get $ctx vdd]
    set input [dict get $point input]
    set edge [dict get $point edge]
    set tIn [::reliq::measure::cross $times [lindex $vectors 0] [expr {[dict get $ctx input_threshold_pct_$input] / 100.0 * $vdd}] $input]
    if {[::reliq::measure::never $tIn]} {
        error "$where: the input never crosses its threshold"
    }
    set lower [expr {[dict get $ctx slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $ctx slew_upper_threshold_pct_$edge] / 100.0}]
    set result {}
    set k 0
    foreach port $ports values [lrange $vectors 1 end] {
        set kind [expr {$k == 0 ? "output" : "input"}]
        set level [expr {[dict get $ctx ${kind}_threshold_pct_$edge] / 100.0 * $vdd}]
        set t [::reliq::measure::cross $times $values $level $edge]
        if {[::reliq::measure::never $t]} {
            error "$where: $port never crosses [format %.4g $level] V ($edge) before [lindex $times end] s"
        }
        set slew [::reliq::measure::slew $times $values $edge $lower $upper $vdd]
        if {[::reliq::measure::never $slew]} {
            error "$where: $port never completes its $edge between [expr {$lower * 100}] % and [expr {$upper * 100}] %"
        }
        dict set result $port [list [expr {$t - $tIn}] [expr {$slew / [dict get $ctx derate]}]]
        incr k
    }
    return $result
}

# The C_eff of STA: the load at which the measured library's table of the arc, side state and
# edge gives STA's driver-pin delay at the point's input slew. Returns {} outside the index.
proc ::reliq::qa::ceff {tables point delay} {
    set key [list [dict get $point cell] [dict get $point pin] [state_text [dict get $point state]] [dict get $point edge]]
    if {![dict exists $tables $key]} {
        error "qa: the measured library has no table for [join $key { }]"
    }
    lassign [dict get $tables $key] delayTable slewTable timeUnit capUnit
    set slew [expr {[dict get $point slew] / $timeUnit}]
    set target [expr {$delay / $timeUnit}]
    set loads [dict get $delayTable index_2]
    set low [lindex $loads 0]
    set high [lindex $loads end]
    set atLow [::reliq::characterize::lookup $delayTable $slew $low]
    set atHigh [::reliq::characterize::lookup $delayTable $slew $high]
    if {$target < $atLow || $target > $atHigh} {
        return {}
    }
    for {set step 0} {$step < 60} {incr step} {
        set mid [expr {0.5 * ($low + $high)}]
        if {[::reliq::characterize::lookup $delayTable $slew $mid] < $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set load [expr {0.5 * ($low + $high)}]
    return [list [expr {$load * $capUnit}] \
        [expr {[::reliq::characterize::lookup $delayTable $slew $load] * $timeUnit}] \
        [expr {[::reliq::characterize::lookup $slewTable $slew $load] * $timeUnit}]]
}

# the measured library's tables: {cell pin when edge} -> {delay slew timeUnit capUnit}
proc ::reliq::qa::measured_tables {ctx} {
    set file [dict get $ctx measured_lib]
    set header [::reliq::liberty::header $file]
    set result {}
    foreach cell [dict get $ctx cells] {
        foreach timing [dict get [::reliq::liberty::cell $file $cell] timing] {
            set when [expr {[dict exists $timing when] ? [dict get $timing when] : "-"}]
            foreach edge {rise fall} {
                if {[dict exists $timing cell_$edge]} {
                    dict set result [list $cell [dict get $timing related_pin] $when $edge] [list \
                        [dict get $timing cell_$edge] [dict get $timing ${edge}_transition] \
                        [dict get $header time_unit] [dict get $header cap_unit]]
                }
            }
        }
    }
    return $result
}

# the arcs that passed signoff's arcs check on the measured library: {cell pin-output} -> 1
proc ::reliq::qa::passed_arcs {ctx} {
    package require json
    set file [dict get $ctx arcs_report]
    if {![file exists $file]} {
        error "qa: no $file; run signoff run signoff/[dict get $ctx kitname]_measured.toml --only liberty,logic,arcs first"
    }
    set text [::reliq::util::read_file $file]
    if {![::json::validate $text]} {
        error "qa: $file is not valid JSON"
    }
    set report [::json::json2dict $text]
    if {![dict exists $report checks arcs items]} {
        error "qa: $file holds no arcs check"
    }
    set result {}
    foreach item [dict get $report checks arcs items] {
        set parts [split [dict get $item name] /]
        if {[lindex $parts 2] ni {delay slew}} {
            continue
        }
        set arc [lindex [split [lindex $parts 3] @] 0]
        set key [list [lindex $parts 0] $arc]
        set pass [expr {[dict get $item status] eq "pass"}]
        dict set result $key [expr {[dict exists $result $key] ? [dict get $result $key] && $pass : $pass}]
    }
    return $result
}

# The verdict of one quantity. Each part is judged on its own against the bound, because the
# parts can have opposite signs; a leftover reference error over a fifth of the bound leaves it
# undetermined.
proc ::reliq::qa::verdict {truth shipped measured reference} {
    variable undetermined_share
    set bound [::reliq::bench::bound $truth]
    set table [expr {$shipped - $measured}]
    set load [expr {$measured - $truth - $reference}]
    if {abs($reference) > $undetermined_share * $bound} {
        set verdict undetermined
    } elseif {abs($table) > $bound && abs($load) > $bound} {
        set verdict both
    } elseif {abs($table) > $bound} {
        set verdict table
    } elseif {abs($load) > $bound} {
        set verdict load_model
    } else {
        set verdict agree
    }
    return [dict create total [expr {$shipped - $truth}] table $table load $load bound $bound verdict $verdict]
}

# STA's name of a pin of the net, INSTANCE/PIN
proc ::reliq::qa::sta_pin {pin} {
    set cut [string last : $pin]
    return [string range $pin 0 [expr {$cut - 1}]]/[string range $pin [expr {$cut + 1}] end]
}

# Run every point and return the rows of points.csv with the run's cost.
proc ::reliq::qa::run {ctx} {
    set points [points $ctx]
    if {[llength $points] == 0} {
        error "qa: no point to run"
    }
    set timeUnit [dict get $ctx liberty time_unit]

    # write one design per cell and SPEF file
    set designs {}
    foreach point $points {
        set spef [dict get $ctx net_files [dict get $point net]]
        set key [list [dict get $point cell] $spef]
        if {![dict exists $designs $key]} {
            dict set designs $key [verilog $ctx [dict get $point cell] $spef]
        }
    }

    # time every point in STA: both libraries with the default calculator, the others beside
    set variants [list shipped [list [dict get $ctx shipped_lib] dmp] measured [list [dict get $ctx measured_lib] dmp]]
    foreach calculator [dict get $ctx options -calculators] {
        lappend variants $calculator [list [dict get $ctx shipped_lib] $calculator]
    }
    set staJobs {}
    dict for {key design} $designs {
        lassign $key cell spef
        set mine [lmap point $points {expr {[dict get $point cell] eq $cell && [dict get $ctx net_files [dict get $point net]] eq $spef ? $point : [continue]}}]
        foreach {variant setting} $variants {
            lassign $setting library calculator
            lappend staJobs [list $variant [sta_job $ctx $library $calculator $cell $spef $design $mine]]
        }
    }
    set started [clock milliseconds]
    ::reliq::bench::run_jobs $ctx jobs.sta.txt [lmap entry $staJobs {dict get [lindex $entry 1] folder}] sta
    set sta {}
    foreach entry $staJobs {
        lassign $entry variant job
        dict for {id pins} [sta_read $ctx $job] {
            dict set sta $variant $id $pins
        }
    }
    set staSeconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # find C_eff and the window of every point from the measured library
    set tables [measured_tables $ctx]
    set passed [passed_arcs $ctx]
    set fullRuns {}
    set lumpedRuns {}
    foreach point $points {
        set id [dict get $point id]
        set design [dict get $designs [list [dict get $point cell] [dict get $ctx net_files [dict get $point net]]]]
        set net [dict get $design nets [dict get $point net]]
        set expected 0.0
        set edge 0.0
        foreach pin [concat [list [dict get $net driver]] [dict get $net sinks]] {
            sta_value $sta shipped $id $pin
            lassign [sta_value $sta measured $id $pin] arrival slew
            set expected [expr {max($expected, abs($arrival) + $slew)}]
            set edge [expr {max($edge, $slew)}]
        }
        set window [window $ctx $point $expected $edge]
        set group [list [dict get $point cell] [dict get $point pin] [dict get $point state] [dict get $point input]]
        dict lappend fullRuns [linsert $group end [dict get $point net]] [dict merge $window [dict create id $id]]
        set found [ceff $tables $point [lindex [dict get $sta measured $id [dict get $net driver]] 0]]
        dict set point ceff $found
        if {$found ne ""} {
            dict lappend lumpedRuns $group [dict merge $window [dict create id $id load [lindex $found 0]]]
        }
        dict set byId $id $point
    }

    # run the full nets and the lumped loads
    set spiceJobs {}
    dict for {key runs} $fullRuns {
        set first [dict get $byId [dict get [lindex $runs 0] id]]
        lappend spiceJobs full [spice_job $ctx $first $runs [lindex $key end]]
    }
    dict for {key runs} $lumpedRuns {
        set first [dict get $byId [dict get [lindex $runs 0] id]]
        lappend spiceJobs lumped [spice_job $ctx $first $runs {}]
    }
    set started [clock milliseconds]
    ::reliq::bench::run_jobs $ctx jobs.spice.txt [lmap {kind job} $spiceJobs {dict get $job folder}]
    set spiceWall [expr {([clock milliseconds] - $started) / 1000.0}]

    # measure every run; a failed run fails its points
    set spice {}
    set failures {}
    set seconds 0.0
    set count 0
    foreach {kind job} $spiceJobs {
        set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
        incr count [llength [dict get $job runs]]
        set files [lmap run [dict get $job runs] {string cat point [dict get $run id] .txt}]
        if {[catch {::reliq::bench::check_job $ctx [dict get $job folder] "$kind run" $files} message]} {
            foreach run [dict get $job runs] {
                dict set failures [dict get $run id] $message
            }
            continue
        }
        foreach run [dict get $job runs] {
            if {[catch {spice_measure $ctx $job $run [dict get $byId [dict get $run id]]} value]} {
                dict set failures [dict get $run id] $value
            } else {
                dict set spice $kind [dict get $run id] $value
            }
        }
    }

    # attribute every quantity at every pin
    set receiverRange [index_range $ctx [dict get $ctx receiver cell] index_1]
    set rows {}
    foreach point $points {
        set id [dict get $point id]
        if {[dict exists $failures $id]} {
            continue
        }
        set point [dict get $byId $id]
        set design [dict get $designs [list [dict get $point cell] [dict get $ctx net_files [dict get $point net]]]]
        set net [dict get $design nets [dict get $point net]]
        set terminals [dict get $net terminals]
        set nodes [::reliq::util::pin_nodes [dict create name [dict get $point net]] $terminals]
        set ceff [dict get $point ceff]
        set arcPassed [expr {[dict exists $passed [list [dict get $point cell] [dict get $point pin]-[dict get $point output]]]
            && [dict get $passed [list [dict get $point cell] [dict get $point pin]-[dict get $point output]]]}]

        # the measured table's own error at C_eff
        if {$ceff ne "" && [dict exists $spice lumped $id out]} {
            lassign [dict get $spice lumped $id out] lumpedDelay lumpedSlew
            set reference [dict create delay [expr {[lindex $ceff 1] - $lumpedDelay}] slew [expr {[lindex $ceff 2] - $lumpedSlew}]]
        } else {
            set reference {}
        }

        # report a point apart when a sink slew leaves the receivers' index or C_eff the load index
        set apart ""
        if {$ceff eq ""} {
            set apart "C_eff outside the measured load index"
        }
        foreach pin [lrange $terminals 1 end] node [lrange $nodes 1 end] {
            set slew [lindex [dict get $spice full $id $node] 1]
            if {$slew < [lindex $receiverRange 0] || $slew > [lindex $receiverRange 1]} {
                set apart [format "sink %s slew %.4g ps outside the receiver's slew index" $pin [expr {$slew * 1e12}]]
            }
        }

        foreach pin $terminals node $nodes role [concat driver [lrepeat [expr {[llength $terminals] - 1}] sink]] {
            set staPin [sta_pin $pin]
            foreach quantity {delay slew} k {0 1} {
                set truth [lindex [dict get $spice full $id $node] $k]
                set values {}
                foreach variant [concat shipped measured [dict get $ctx options -calculators]] {
                    dict set values $variant [lindex [sta_value $sta $variant $id $staPin] $k]
                }
                if {$reference ne "" && $arcPassed} {
                    set result [verdict $truth [dict get $values shipped] [dict get $values measured] [dict get $reference $quantity]]
                    set referenceText [Ps [dict get $reference $quantity]]
                } else {
                    set result [verdict $truth [dict get $values shipped] [dict get $values measured] 0.0]
                    dict set result verdict undetermined
                    set referenceText ""
                }
                lappend rows [list [dict get $point cell] [dict get $point pin]-[dict get $point output] \
                    [state_text [dict get $point state]] [dict get $point input] [dict get $point edge] \
                    [dict get $point net] [Ps [dict get $point slew]] $pin $role $quantity [Ps $truth] \
                    [Ps [dict get $values shipped]] [Ps [dict get $values measured]] \
                    {*}[lmap calculator {arnoldi prima} {expr {[dict exists $values $calculator] ? [Ps [dict get $values $calculator]] : ""}}] \
                    [expr {$ceff eq "" ? "" : [format %.6g [expr {[lindex $ceff 0] * 1e15}]]}] $referenceText \
                    [Ps [dict get $result total]] [Ps [dict get $result table]] [Ps [dict get $result load]] \
                    [Ps [dict get $result bound]] [dict get $result verdict] $apart]
            }
        }
    }
    set cost [dict create points [llength $points] runs $count seconds $seconds spice_wall $spiceWall sta_wall $staSeconds]
    return [dict create rows $rows failures $failures cost $cost]
}

# the {arrival slew} of one point and pin in one STA variant, which must be there
proc ::reliq::qa::sta_value {sta variant id pin} {
    if {![dict exists $sta $variant $id $pin]} {
        error "qa: STA gives no $variant value for point $id at $pin"
    }
    dict get $sta $variant $id $pin
}

# a time in ps for the CSV
proc ::reliq::qa::Ps {seconds} {
    format %.6g [expr {$seconds * 1e12}]
}

# the header of points.csv
proc ::reliq::qa::columns {} {
    return {cell arc state input_edge output_edge net slew_ps pin role quantity truth_ps shipped_ps measured_ps
        arnoldi_ps prima_ps ceff_ff reference_ps total_ps table_ps load_ps bound_ps verdict apart}
}

# write points.csv
proc ::reliq::qa::write_csv {file rows} {
    set lines [list [join [columns] ,]]
    foreach row $rows {
        foreach field $row {
            if {[string first , $field] >= 0 || [string first \n $field] >= 0} {
                error "qa: field '$field' holds a comma or a line break"
            }
        }
        lappend lines [join $row ,]
    }
    file mkdir [file dirname $file]
    ::reliq::util::write_atomic $file [join $lines \n]\n
}

# Run the QA of a kit and write points.csv and the report. Returns 1 when a point failed.
proc ::reliq::qa::main {kitname args} {
    set options [dict merge {-report {} -run {}} $args]
    set report [dict get $options -report]
    set runText [dict get $options -run]
    set ctx [context $kitname [dict remove $options -report -run]]
    set result [run $ctx]
    set csv [file join [dict get $ctx out] points.csv]
    write_csv $csv [dict get $result rows]
    set cost [dict get $result cost]
    puts [format "qa: %d points, %d ngspice runs, %.1f s of ngspice time (%.1f s wall), %.3f s per run; STA %.1f s wall" \
        [dict get $cost points] [dict get $cost runs] [dict get $cost seconds] [dict get $cost spice_wall] \
        [expr {[dict get $cost runs] ? [dict get $cost seconds] / [dict get $cost runs] : 0}] [dict get $cost sta_wall]]
    set counts {}
    foreach row [dict get $result rows] {
        dict incr counts [lindex $row end-1]
    }
    puts "qa: verdicts: [join [lmap verdict {agree table load_model both undetermined} {string cat $verdict " " [expr {[dict exists $counts $verdict] ? [dict get $counts $verdict] : 0}]}] {, }]"
    puts "qa: every point in [::reliq::macromodel::relative $csv]"
    if {$report ne ""} {
        ::reliq::report::write $kitname $csv $report [dict get $ctx out] $runText
        puts "qa: report [::reliq::macromodel::relative $report]"
    }
    dict for {id message} [dict get $result failures] {
        puts "qa: FAILED point $id: $message"
    }
    return [expr {[dict size [dict get $result failures]] > 0}]
}
