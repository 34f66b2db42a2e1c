# QA of the shipped tables on RC nets

namespace eval ::reliq::qa {
    # a point is undetermined when the measured table's own error at C_eff is more than this
    # share of the bound
    variable undetermined_share 0.2

    # A point runs for its ramp plus this many times the arrival and slew that STA gives with
    # the measured library at its farthest pin; only the window comes from STA.
    variable stop_factor 4

    variable ceiling_share 50

    # The third STA run links RELIQ's measured receivers under this prefix, so that a cell that
    # is both driver and receiver links to the shipped library as driver and to the measured
    # one as receiver.
    variable receiver_prefix reliq_receiver_

    # the parts of the attribution, the table's first
    variable table_parts {driver_table receiver_cap}
    variable load_parts {net receiver_model}

    # the STA variants: libraries, calculator and Verilog of each
    variable sta_variants {
        shipped {libraries {shipped_lib} verilog plain}
        mixed {libraries {receiver_lib shipped_lib} verilog renamed}
        measured {libraries {measured_lib} verilog plain}
    }

    # lines of a failed job's log that a failure prints
    variable log_lines 12

    # Helpers of every STA script. A pin's slew in OpenSTA is the largest over every arc that
    # reaches it, disabled by a constant or not, so each point keeps exactly one arc from its
    # input to the output and disables every other edge.
    variable sta_helpers {
# the value of a timing condition in a side state
proc reliq_holds {point cond state} {
    array set value $state
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $cond] {
        if {![info exists value($name)]} {
            error "reliq: point $point: the condition $cond reads $name, which the side state does not set"
        }
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [string map {* & + |} $cond] {$value(&)}]
    return [expr $expression]
}

# keep the arc whose condition holds, or the unconditional one of the point's sense
proc reliq_one_arc {point instance input output sense state} {
    set edges [get_timing_edges -from [get_pins $instance/$input] -to [get_pins $instance/$output]]
    set held {}
    set plain {}
    set k 0
    foreach edge $edges {
        catch {unset_disable_timing $edge}
        set cond [$edge cond]
        set edgeSense [get_property $edge sense]
        if {$cond eq ""} {
            if {$edgeSense in [list $sense non_unate]} {
                lappend plain $k
            }
        } elseif {[reliq_holds $point $cond $state]} {
            if {$edgeSense ni [list $sense non_unate]} {
                error "reliq: point $point: the arc of $instance from $input to $output when $cond holds in its state but is $edgeSense, not $sense"
            }
            lappend held $k
        }
        incr k
    }
    if {[llength $held] > 1} {
        error "reliq: point $point: [llength $held] arcs of $instance from $input to $output hold in its state"
    } elseif {[llength $held] == 1} {
        set keep [lindex $held 0]
    } elseif {[llength $plain] == 1} {
        set keep [lindex $plain 0]
    } else {
        error "reliq: point $point: $instance from $input to $output has no arc whose condition holds and [llength $plain] unconditional arcs of sense $sense"
    }

    # disable every other edge
    set k 0
    foreach edge $edges {
        if {$k != $keep} {
            set_disable_timing $edge
        }
        incr k
    }
    set cond [[lindex $edges $keep] cond]
    puts "reliq: point $point times $instance/$input to $output [expr {$cond eq "" ? "unconditional" : "when $cond"}]"
}
}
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
    dict set ctx shipped_lib [expr {$shipped eq "" ? [dict get $kit liberty] : [lmap file $shipped {file normalize $file}]}]
    set measured [dict get $options -measured_lib]
    dict set ctx measured_lib [expr {$measured eq "" ? [::reliq::paths::file measured_lib $kitname] : [file normalize $measured]}]
    foreach key {shipped_lib measured_lib} {
        foreach file [dict get $ctx $key] {
            if {![file exists $file]} {
                error "qa: no [string map {_ { }} $key] $file (run make lib)"
            }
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
    dict set ctx receiver_lib [file join [dict get $ctx out] reliq_receivers_${kitname}_[dict get $kit corner].lib]
    set cells [dict get $options -cells]
    dict set ctx cells [expr {[llength $cells] ? $cells : [dict get $kit qa_cells]}]
    set cases [dict get $options -cases]
    if {$cases eq ""} {
        set cases [::reliq::paths::file cases $kitname]
    }
    dict set ctx cases [file normalize $cases]
    set spefs [lsort [glob -nocomplain -directory [dict get $ctx cases] *.spef]]
    set files [::reliq::paths::net_index $spefs]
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
    # A case folder of its own (a crafted net) has every cell drive every net, because its NET.v
    # need not instantiate one of the kit's drivers.
    set driving $kit
    if {[dict get $ctx cases] ne [file normalize [::reliq::paths::file cases $kitname]]} {
        set driving [dict remove $kit qa_drives]
    }
    dict set ctx cell_nets [cell_nets $driving [dict get $ctx cells] $nets $files]
    ::reliq::netlist::agree_beside [lsort -unique [dict values $files]] [dict get $kit liberty]

    # read every net once, in file order
    set descriptions {}
    foreach spef [lsort -unique [dict values $files]] {
        foreach description [::reliq::spef::read $spef] {
            dict set descriptions [dict get $description name] $description
        }
    }
    dict set ctx descriptions $descriptions

    # take each sink's receiver from the case Verilog, which must name one of the kit's
    set receivers [list [dict get $kit receiver]]
    if {[dict exists $kit receivers]} {
        foreach cell [dict keys [dict get $kit receivers]] {
            if {$cell ni $receivers} {
                lappend receivers $cell
            }
        }
    }
    dict set ctx receivers $receivers
    set inputs $spefs
    set sinks {}
    foreach spef [lsort -unique [dict values $files]] {
        set verilog [::reliq::paths::verilog_of $spef]
        lappend inputs $verilog
        set cellOf [case_cells $verilog]
        foreach name [dict keys [dict filter $files value $spef]] {
            set list {}
            foreach pin [lrange [dict get $descriptions $name terminals] 1 end] {
                lassign [split_pin $pin] instance input
                if {![dict exists $cellOf $instance]} {
                    error "qa: $verilog has no instance $instance, which sink $pin of net $name names"
                }
                set cell [dict get $cellOf $instance]
                if {$cell ni $receivers} {
                    error "qa: $verilog: sink $pin of net $name is a $cell, which is not a receiver of kit $kitname ([join $receivers {, }])"
                }
                lappend list [dict create pin $pin instance $instance input $input cell $cell]
            }
            dict set sinks $name $list
        }
    }
    dict set ctx sinks $sinks
    foreach net $nets {
        lappend inputs [file join [dict get $ctx cases] [::reliq::util::file_name $net].sp]
    }
    dict set ctx inputs [lsort -unique $inputs]

    # each receiver pin's output, side state and measured capacitance
    set pins {}
    dict for {name list} $sinks {
        foreach sink $list {
            set key [list [dict get $sink cell] [dict get $sink input]]
            if {![dict exists $pins $key]} {
                dict set pins $key [receiver_pin $ctx {*}$key]
            }
        }
    }
    dict set ctx receiver_pins $pins
    dict set ctx jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    return $ctx
}

# The nets that each cell drives: cell -> nets. A kit's qa_drives names, for each cell, the driver
# whose case nets it drives, read from each net's case Verilog; a kit without it has every cell
# drive every net.
proc ::reliq::qa::cell_nets {kit cells nets files} {
    set result [dict create]
    if {![dict exists $kit qa_drives]} {
        foreach cell $cells {
            dict set result $cell $nets
        }
        return $result
    }
    set drives [dict get $kit qa_drives]
    set drivers [dict keys [::reliq::kit::drivers $kit]]
    set driverOf {}
    foreach net $nets {
        set verilog [::reliq::paths::verilog_of [dict get $files $net]]
        dict set driverOf $net [::reliq::paths::verilog_driver $verilog $drivers]
    }
    foreach cell $cells {
        if {![dict exists $drives $cell]} {
            error "qa: kit [dict get $kit name]: qa_drives names no nets for $cell"
        }
        set driver [dict get $drives $cell]
        if {$driver ni $drivers} {
            error "qa: kit [dict get $kit name]: qa_drives gives $cell the nets of $driver, which is not one of its drivers"
        }
        dict set result $cell [lmap net $nets {expr {[dict get $driverOf $net] eq $driver ? $net : [continue]}}]
    }
    return $result
}

# INSTANCE and PIN of a pin name INSTANCE:PIN
proc ::reliq::qa::split_pin {pin} {
    set cut [string last : $pin]
    list [string range $pin 0 [expr {$cut - 1}]] [string range $pin [expr {$cut + 1}] end]
}

# STA's name of a pin of the net, INSTANCE/PIN
proc ::reliq::qa::sta_pin {pin} {
    join [split_pin $pin] /
}

# the cell of every instance of a case Verilog netlist: instance -> cell
proc ::reliq::qa::case_cells {file} {
    if {![file isfile $file]} {
        error "qa: no case Verilog $file beside its SPEF"
    }
    set result {}
    set number 0
    foreach line [split [::reliq::util::read_file $file] \n] {
        incr number
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $line -> cell instance]
                && $cell ni {module input output inout wire assign}} {
            if {[dict exists $result $instance]} {
                error "qa: $file:$number: instance $instance is defined twice"
            }
            dict set result $instance $cell
        }
    }
    return $result
}

# The output, side state and measured capacitance of one receiver pin. The other inputs take the
# first side state in which the pin moves the output, the state its capacitance was measured in.
proc ::reliq::qa::receiver_pin {ctx cell input} {
    set shipped [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]
    lassign [::reliq::liberty::pin_directions $shipped] inputs outputs
    if {$input ni $inputs} {
        error "qa: $cell has no input $input"
    }
    set found {}
    foreach output $outputs {
        foreach arc [::reliq::logic::arcs [::reliq::logic::parse [dict get $shipped pins $output function]] $inputs] {
            if {[lindex $arc 0] eq $input && $found eq ""} {
                set found [list $output [lindex $arc 1]]
            }
        }
    }
    if {$found eq ""} {
        error "qa: input $input of $cell moves no output, so it cannot stand as a receiver"
    }
    lassign $found output state

    # read the measured capacitance of each edge
    set file [dict get $ctx measured_lib]
    set unit [dict get [::reliq::liberty::header $file] cap_unit]
    set pin [dict get [::reliq::liberty::cell $file $cell] pins $input]
    set capacitance {}
    foreach edge {rise fall} {
        set value [expr {[dict exists $pin ${edge}_capacitance] ? [dict get $pin ${edge}_capacitance] : [dict get $pin capacitance]}]
        dict set capacitance $edge [expr {$value * $unit}]
    }
    return [dict create cell $cell input $input output $output state $state inputs $inputs \
        outputs $outputs capacitance $capacitance]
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
            set function [::reliq::logic::parse [dict get $shipped pins $output function]]

            # a three-state output: its function's arcs while driven, and the enable arcs
            if {[dict exists $shipped pins $output three_state]} {
                set enable [::reliq::logic::parse [dict get $shipped pins $output three_state]]
                foreach arc [::reliq::characterize::three_state_arcs $output $function $enable $inputs] {
                    if {[dict get $arc type] ne "three_state_disable"} {
                        lappend arcs [list [dict get $arc pin] $output [dict get $arc state] [dict get $arc sense] $arc]
                    }
                }
                continue
            }
            foreach arc [::reliq::logic::arcs $function $inputs] {
                lappend arcs [linsert $arc 1 $output]
            }
        }
        if {[dict get $ctx options -arcs] eq "first"} {
            set firsts {}
            foreach arc $arcs {
                if {![dict exists $firsts [lindex $arc 1]]} {
                    dict set firsts [lindex $arc 1] $arc
                }
            }
            set arcs [dict values $firsts]
        }

        # take the input slews from the kit's own index
        set index {}
        foreach timing [dict get $shipped timing] {
            if {[dict exists $timing cell_rise index_1]} {
                set index [dict get $timing cell_rise index_1]
                break
            }
        }
        set picks [lsort -integer -unique [lmap k [::reliq::util::count $count] {
            expr {$count == 1 ? ([llength $index] - 1) / 2 : round(double($k) * ([llength $index] - 1) / ($count - 1))}}]]
        set slews [lmap k $picks {expr {[lindex $index $k] * [dict get $liberty time_unit]}}]

        foreach arc $arcs {
            lassign $arc pin output state sense switching
            set edges {rise fall}
            set extra [dict create fixed {} type combinational when [state_text $state]]
            if {$switching ne {}} {
                set edges [::reliq::characterize::input_edges $switching]
                set extra [dict create fixed [dict get $switching fixed] type [dict get $switching type] when -]
            }
            foreach inputEdge $edges {
                set outputEdge [expr {$switching ne {} ? [::reliq::characterize::arc_output_edge $switching $inputEdge]
                    : [::reliq::characterize::output_edge $sense $inputEdge]}]
                foreach net [dict get $ctx cell_nets $cell] {
                    foreach slew $slews {
                        lappend list [dict merge [dict create id [incr id] cell $cell pin $pin output $output state $state \
                            sense $sense input $inputEdge edge $outputEdge net $net slew $slew] $extra]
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

# a point in words, for messages
proc ::reliq::qa::point_text {point} {
    format "%s %s-%s %s, input %s, net %s, slew %s ps" [dict get $point cell] [dict get $point pin] \
        [dict get $point output] [state_text [dict get $point state]] [dict get $point input] \
        [dict get $point net] [Ps [dict get $point slew]]
}

# The Verilog of one SPEF file for one driver cell and output: every net of the file driven by
# an instance of the cell from that output (the first output by default), each sink the receiver
# that the case Verilog places there, its cell name behind the prefix. The cell's other outputs
# go to ports of their own. Returns the file, the SPEF that STA reads and, per net, the driver
# instance, its sinks in STA's pin names and its terminals in STA's SPEF.
proc ::reliq::qa::verilog {ctx cell spef {prefix ""} {output ""}} {
    lassign [::reliq::liberty::pin_directions [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]] inputs outputs
    if {$output eq ""} {
        set output [lindex $outputs 0]
    } elseif {$output ni $outputs} {
        error "qa: $cell has no output $output"
    }
    set module qa_[::reliq::util::node_name [file rootname [file tail $spef]]]
    set ports [dict create]
    set body {}
    set nets {}
    set renames {}
    foreach name [dict keys [dict filter [dict get $ctx net_files] value $spef]] {
        set net [dict get $ctx descriptions $name]
        set terminals [dict get $net terminals]
        lassign [split_pin [lindex $terminals 0]] instance driverPin
        if {$driverPin ne $output} {
            if {[llength $outputs] < 2} {
                error "qa: $spef: the driver pin [lindex $terminals 0] of net $name is not $cell's output $output"
            }
            dict set renames $instance [list $driverPin $output]
            lset terminals 0 $instance:$output
        }
        set wire [::reliq::netlist::verilog_name $name]
        set connections {}
        foreach input $inputs {
            dict set ports ${instance}_$input input
            lappend connections ".$input\(${instance}_$input\)"
        }
        lappend connections ".$output\($wire\)"
        foreach other $outputs {
            if {$other ne $output} {
                dict set ports ${instance}_$other output
                lappend connections ".$other\(${instance}_$other\)"
            }
        }
        lappend body "  wire $wire;" "  $cell $instance ([join $connections {, }]);"

        # place each sink's receiver, its other pins on ports
        set sinks {}
        foreach sink [dict get $ctx sinks $name] {
            set receiver [dict get $ctx receiver_pins [list [dict get $sink cell] [dict get $sink input]]]
            set sinkInstance [dict get $sink instance]
            set connections [list ".[dict get $sink input]\($wire\)"]
            foreach pin [dict get $receiver inputs] {
                if {$pin ne [dict get $sink input]} {
                    dict set ports ${sinkInstance}_$pin input
                    lappend connections ".$pin\(${sinkInstance}_$pin\)"
                }
            }
            foreach pin [dict get $receiver outputs] {
                dict set ports ${sinkInstance}_$pin output
                lappend connections ".$pin\(${sinkInstance}_$pin\)"
            }
            lappend body "  $prefix[dict get $sink cell] $sinkInstance ([join $connections {, }]);"
            lappend sinks $sinkInstance/[dict get $sink input]
        }
        dict set nets $name [dict create instance $instance driver $instance/$output sinks $sinks \
            terminals $terminals inputs $inputs]
    }
    set directory [file join [dict get $ctx root] verilog]
    file mkdir $directory
    set staSpef $spef
    if {[dict size $renames] > 0} {
        set staSpef [file join $directory [::reliq::util::file_name $cell.$output.[file tail $spef]]]
        ::reliq::util::write_atomic $staSpef [rename_driver_pins $spef $renames]
    }
    set lines [list "// $module: written by lib/reliq/qa.tcl for $cell from [file tail $spef]" \
        "module $module ([join [dict keys $ports] {, }]);"]
    dict for {port direction} $ports {
        lappend lines "  $direction $port;"
    }
    lappend lines {*}$body endmodule
    set tag [expr {$prefix eq "" ? "" : ".renamed"}]
    set stem $cell.[expr {$output eq [lindex $outputs 0] ? "" : "$output."}][file rootname [file tail $spef]]
    set file [file join $directory [::reliq::util::file_name $stem]$tag.v]
    ::reliq::util::write_atomic $file [join $lines \n]\n
    return [dict create file $file module $module nets $nets spef $staSpef]
}

# The text of a SPEF file with driver pins renamed: renames maps an instance to {PIN NEW}, and
# every pin token INSTANCE:PIN becomes INSTANCE:NEW, the instance written as the file writes it
# (by name or through its *NAME_MAP index). Every rename must be found, or the file is refused.
proc ::reliq::qa::rename_driver_pins {spef renames} {
    set text [::reliq::util::read_file $spef]
    set delimiter :
    if {[regexp -line {^\s*\*DELIMITER\s+(\S)} $text -> found]} {
        set delimiter $found
    }
    set mapped {}
    foreach {-> index name} [regexp -all -inline -line {^\s*(\*[0-9]+)\s+(\S+)\s*$} $text] {
        dict set mapped $index $name
    }

    # replace whole tokens, keeping the spacing
    set count [dict create]
    set pieces {}
    foreach piece [regexp -all -inline {\s+|[^\s]+} $text] {
        set cut [string last $delimiter $piece]
        if {$cut > 0 && ![string is space $piece]} {
            set owner [string range $piece 0 [expr {$cut - 1}]]
            set pin [string range $piece [expr {$cut + 1}] end]
            set instance [expr {[dict exists $mapped $owner] ? [dict get $mapped $owner] : $owner}]
            if {[dict exists $renames $instance] && [lindex [dict get $renames $instance] 0] eq $pin} {
                set piece $owner$delimiter[lindex [dict get $renames $instance] 1]
                dict incr count $instance
            }
        }
        lappend pieces $piece
    }
    dict for {instance pair} $renames {
        if {![dict exists $count $instance]} {
            error "qa: $spef: no pin [lindex $pair 0] of instance $instance to rename to [lindex $pair 1]"
        }
    }
    return [join $pieces ""]
}

# the offset of the brace that closes the group opened at `open`, past strings and comments
proc ::reliq::qa::GroupEnd {file text open} {
    set depth 0
    set k $open
    while {[regexp -start $k -indices {["{}]|/\*} $text found]} {
        set k [lindex $found 0]
        switch -- [string index $text $k] {
            "\"" {
                set k [string first "\"" $text [expr {$k + 1}]]
                if {$k < 0} {
                    break
                }
            }
            "/" {
                set k [string first "*/" $text [expr {$k + 2}]]
                if {$k < 0} {
                    break
                }
                incr k
            }
            "\{" {
                incr depth
            }
            "\}" {
                if {[incr depth -1] == 0} {
                    return $k
                }
            }
        }
        incr k
    }
    error "qa: $file: the group at character $open has no closing brace"
}

# Write RELIQ's measured receivers under the prefix into a library of their own, with the
# header and units of the measured library. Returns the file.
proc ::reliq::qa::receiver_library {ctx} {
    variable receiver_prefix
    set source [dict get $ctx measured_lib]
    set text [::reliq::liberty::contents $source]
    set cells [lsort -unique [lmap key [dict keys [dict get $ctx receiver_pins]] {lindex $key 0}]]
    set name [file rootname [file tail [dict get $ctx receiver_lib]]]

    # cut the header at the first cell
    if {![regexp -indices -line {^[ \t]*cell[ \t]*\(} $text first]} {
        error "qa: $source holds no cell"
    }
    set header [string range $text 0 [expr {[lindex $first 0] - 1}]]
    if {[regexp -indices {^\s*/\*.*?\*/\s*} $header comment]} {
        set header [string range $header [expr {[lindex $comment 1] + 1}] end]
    }
    if {![regsub {library\s*\(\s*"?[^")]*"?\s*\)} $header "library (\"$name\")" header]} {
        error "qa: $source has no library group"
    }

    # copy each receiver cell under its new name
    set bodies {}
    foreach cell $cells {
        set at [::reliq::liberty::find_cell $text $cell]
        if {$at < 0} {
            error "qa: the measured library $source has no cell $cell, which receives a case net"
        }
        set open [string first "\{" $text $at]
        set end [GroupEnd $source $text $open]
        set group [string range $text $at $end]
        regsub {^cell\s*\(\s*"?[^")]*"?\s*\)} $group "cell (\"$receiver_prefix$cell\")" group
        lappend bodies "    $group"
    }
    set lines [list "/* $name: RELIQ's measured receivers [join $cells {, }] under the prefix $receiver_prefix," \
        "   written by lib/reliq/qa.tcl from [file tail $source] with its header and units. */" \
        [string trimright $header] {*}$bodies "\}"]
    file mkdir [file dirname [dict get $ctx receiver_lib]]
    ::reliq::util::write_atomic [dict get $ctx receiver_lib] [join $lines \n]\n
    return [dict get $ctx receiver_lib]
}

# Write the STA job of one variant, calculator, cell and SPEF file. The script sets the input
# slew and the side state of each point, keeps one arc, updates the timing, and writes the
# arrival and slew of the output edge at the driver pin and every sink with OpenSTA's own Tcl
# commands.
proc ::reliq::qa::sta_job {ctx variant libraries calculator cell spef design points} {
    variable sta_helpers
    set libraries [concat {*}$libraries]
    set lines [list "# RELIQ QA: $cell, $variant run with [join [lmap library $libraries {file tail $library}] { and }], calculator $calculator"]
    lappend lines {*}[split [string trim $sta_helpers] \n] ""
    foreach library $libraries {
        lappend lines [list read_liberty $library]
    }
    set staSpef [expr {[dict exists $design spef] ? [dict get $design spef] : $spef}]
    lappend lines [list read_verilog [dict get $design file]] [list link_design [dict get $design module]] [list read_spef $staSpef]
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
        set id [dict get $point id]
        lappend lines "# point $id"
        set output [dict get $point output]
        foreach input [dict get $net inputs] {
            set port ${instance}_$input
            if {$input eq [dict get $point pin]} {
                lappend lines "catch {unset_case_analysis \[get_ports $port\]}" \
                    "catch {unset_disable_timing -from $input -to $output \[get_cells $instance\]}" \
                    "set_input_transition [format %.9g [expr {[dict get $point slew] / $timeUnit}]] \[get_ports $port\]"
            } else {
                # a pin held by case analysis still sends its slew through its arcs
                lappend lines "set_case_analysis [dict get [held $point] $input] \[get_ports $port\]" \
                    "set_disable_timing -from $input -to $output \[get_cells $instance\]"
            }
        }
        lappend lines [list reliq_one_arc $id $instance [dict get $point pin] $output [dict get $point sense] [held $point]]
        lappend lines {sta::redirect_string_begin} {report_checks -unconstrained -format end} {sta::redirect_string_end}
        set edge [dict get $point edge]
        foreach pin [concat [list [dict get $net driver]] [dict get $net sinks]] {
            lappend lines "puts \$channel \"$id,$pin,\[get_property \[get_pins $pin\] arrival_max_$edge\],\[get_property \[get_pins $pin\] slew_max_$edge\]\""
        }
    }
    lappend lines {close $channel}
    set name sta.$variant.[file rootname [file tail [dict get $design file]]]
    set folder [::reliq::bench::job_folder $ctx [string map {% _} $name]]
    ::reliq::bench::put [file join $folder run.tcl] [join $lines \n]\n
    return [dict create folder $folder libraries $libraries calculator $calculator points $points design $design]
}

# the level of every input that a point holds: its side state, and the enable state that keeps
# a three-state output driven
proc ::reliq::qa::held {point} {
    dict merge [expr {[dict exists $point fixed] ? [dict get $point fixed] : {}}] [dict get $point state]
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
    set kit [expr {[dict exists $ctx kit] ? [dict get $ctx kit] : {}}]
    set libraries [expr {[dict exists $job libraries] ? [dict get $job libraries] : {}}]
    set expected [::reliq::sta::expected $kit $libraries]
    if {[catch {::reliq::sta::check_log [file join $folder sta.log] $expected} message]} {
        error "qa: $message"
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
    lassign [::reliq::liberty::pin_directions [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]] inputs outputs
    return [dict create cell $cell netlist $netlist ports $ports outputs $outputs]
}

# Write the ngspice job of one cell, arc, state and input edge into a load. The load is the full
# net with a transistor receiver at every sink (full), the same net with every receiver replaced
# by its measured pin capacitance for the sink's edge (pincap), or a capacitor set per point
# (lumped).
proc ::reliq::qa::spice_job {ctx first runs mode {net ""}} {
    set cell [dict get $first cell]
    set plan [cell_plan $ctx $cell]
    set includes [list ".include [dict get $plan netlist]"]
    set nodes [dict create [dict get $first pin] in]
    set edge [dict get $first edge]
    switch -- $mode {
        lumped {
            set ports {out}
            dict set nodes [dict get $first output] out
            set instances [list [::reliq::characterize::instance $ctx $plan Xdriver $nodes [held $first]] \
                "Cload out 0 {c_load}"]
            set load "a capacitor"
        }
        full - pincap {
            set description [dict get $ctx descriptions $net]
            set ports [::reliq::util::pin_nodes $description [dict get $description terminals]]
            dict set nodes [dict get $first output] [lindex $ports 0]
            lappend includes ".include [file join [dict get $ctx cases] [::reliq::util::file_name $net].sp]"
            set instances [list [::reliq::characterize::instance $ctx $plan Xdriver $nodes [held $first]] \
                "Xnet [join $ports] $net"]
            set k 0
            set plans {}
            foreach sink [dict get $ctx sinks $net] node [lrange $ports 1 end] {
                incr k
                set receiver [dict get $ctx receiver_pins [list [dict get $sink cell] [dict get $sink input]]]
                if {$mode eq "pincap"} {
                    lappend instances [format "Creceiver%d %s 0 %.6e" $k $node [dict get $receiver capacitance $edge]]
                    continue
                }
                set receiverCell [dict get $sink cell]
                if {![dict exists $plans $receiverCell]} {
                    dict set plans $receiverCell [cell_plan $ctx $receiverCell]
                    lappend includes ".include [dict get $plans $receiverCell netlist]"
                }
                lappend instances [::reliq::characterize::instance $ctx [dict get $plans $receiverCell] Xreceiver$k \
                    [dict create [dict get $sink input] $node [dict get $receiver output] receiver${k}_out] \
                    [dict get $receiver state]]
            }
            set load [expr {$mode eq "full" ? "net $net with transistor receivers" \
                : "net $net with receivers as their measured $edge pin capacitance"}]
        }
        default {
            error "qa: no load mode '$mode'"
        }
    }

    # an enable arc starts with the output at the opposite rail, held there until the input ramp
    if {[dict exists $first type] && [dict get $first type] eq "three_state_enable"} {
        set rail [expr {$edge eq "rise" ? 0 : 1}]
        set node [lindex $ports 0]
        lappend instances "Vpre pre 0 {$rail*vdd}" \
            "Vhold hold 0 pwl(0 1 {in_start/2} 1 {in_start} 0)" \
            "Bhold $node 0 I={1e-3*v(hold)*(v($node)-v(pre))}"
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
    set name spice.$cell.[dict get $first pin].[dict get $first output].[string map {& _ ! n} [state_text [dict get $first state]]].$input.[expr {$mode eq "lumped" ? "lumped" : "$mode-[::reliq::util::file_name $net]"}]
    if {[dict exists $first type] && [dict get $first type] ne "combinational"} {
        append name .[dict get $first type]
    }
    set folder [::reliq::bench::job_folder $ctx $name]
    ::reliq::bench::put [file join $folder deck.sp] $deck
    return [dict create folder $folder runs $runs ports $ports net $net mode $mode]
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
# seconds. A crossing that does not happen is an error naming the point and the node, and the
# waveform of such a point stays beside its log.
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

    # drop the measured waveform, because a whole sweep's fill hundreds of megabytes
    file delete $file
    return $result
}

# The C_eff of STA: the load at which the measured library's table of the arc, side state and
# edge gives STA's driver-pin delay at the point's input slew. Returns {} outside the index.
proc ::reliq::qa::ceff {tables point delay} {
    set when [expr {[dict exists $point when] ? [dict get $point when] : [state_text [dict get $point state]]}]
    set type [expr {[dict exists $point type] ? [dict get $point type] : "combinational"}]
    set key [list [dict get $point cell] [dict get $point pin] [dict get $point output] $when [dict get $point edge] $type]
    if {![dict exists $tables $key]} {
        error "qa: the measured library has no table for [join $key { }]"
    }
    lassign [dict get $tables $key] delayTable slewTable timeUnit capUnit own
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

    # the capacitor of the lumped truth leaves out the driver's own pin, which OpenSTA counts
    if {$load - $own <= 0} {
        return {}
    }
    return [list [expr {($load - $own) * $capUnit}] \
        [expr {[::reliq::characterize::lookup $delayTable $slew $load] * $timeUnit}] \
        [expr {[::reliq::characterize::lookup $slewTable $slew $load] * $timeUnit}]]
}

# The measured library's tables: {cell pin output when edge type} -> {delay slew timeUnit capUnit own},
# where own is the driver pin's capacitance for the edge that OpenSTA adds to the load (that of
# a three-state output, else 0). Disable arcs are left out, because QA does not time them.
proc ::reliq::qa::measured_tables {ctx} {
    set file [dict get $ctx measured_lib]
    set header [::reliq::liberty::header $file]
    set result {}
    foreach cell [dict get $ctx cells] {
        set data [::reliq::liberty::cell $file $cell]
        foreach timing [dict get $data timing] {
            set when [expr {[dict exists $timing when] ? [dict get $timing when] : "-"}]
            set type [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
            if {$type eq "three_state_disable"} {
                continue
            }
            set pin [dict get $data pins [dict get $timing pin]]
            foreach edge {rise fall} {
                if {[dict exists $timing cell_$edge]} {
                    set own 0.0
                    if {[dict exists $pin three_state]} {
                        if {![dict exists $pin ${edge}_capacitance]} {
                            error "qa: $file: three-state output [dict get $timing pin] of $cell has no ${edge}_capacitance"
                        }
                        set own [dict get $pin ${edge}_capacitance]
                    }
                    dict set result [list $cell [dict get $timing related_pin] [dict get $timing pin] $when $edge $type] [list \
                        [dict get $timing cell_$edge] [dict get $timing ${edge}_transition] \
                        [dict get $header time_unit] [dict get $header cap_unit] $own]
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
    set rows [::reliq::pending::read [file join $::reliq::home signoff pending]]
    set result {}
    foreach item [dict get $report checks arcs items] {
        set parts [split [dict get $item name] /]
        if {[lindex $parts 2] ni {delay slew}} {
            continue
        }
        set arc [lindex [split [lindex [split [lindex $parts 3] @] 0] ~] 0]
        set key [list [lindex $parts 0] $arc]
        set pass [expr {[dict get $item status] eq "pass"}]
        if {!$pass && [llength [::reliq::pending::uncovered $rows [dict get $ctx kitname]_measured arcs [list [list [dict get $item name] fail]]]] == 0} {
            # signoff cannot judge this item, so the own check of its tables stands in
            set pass [own_check $ctx $key]
        }
        dict set result $key [expr {[dict exists $result $key] ? [dict get $result $key] && $pass : $pass}]
    }
    return $result
}

# Whether the own check of the three-state tables passed every item of an arc {cell pin-output},
# from the result file that reliq three-state writes. A missing or garbled file is an error.
proc ::reliq::qa::own_check {ctx key} {
    set file [expr {[dict exists $ctx threestate_file] ? [dict get $ctx threestate_file] : [::reliq::threestate::result_file [dict get $ctx kitname]]}]
    if {![file isfile $file]} {
        error "qa: no $file; run reliq three-state [dict get $ctx kitname] first"
    }
    set found {}
    set number 0
    foreach line [split [::reliq::util::read_file $file] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || [lindex $line 2] ni {pass miss}} {
            error "qa: $file:$number: '$line' is not CELL ARC pass|miss"
        }
        if {[lrange $line 0 1] eq $key} {
            lappend found [lindex $line 2]
        }
    }
    if {[llength $found] == 0} {
        error "qa: $file holds no result of [join $key { }]"
    }
    expr {"miss" ni $found}
}

# The attribution of one quantity at one pin. The total error splits into the driver's tables,
# the receivers' capacitance, the net and the receivers' model, plus the measured table's own
# error at C_eff. Each part is judged on its own against the bound, because the parts can have
# opposite signs; a reference error over a fifth of the bound leaves the row undetermined.
proc ::reliq::qa::verdict {truth pincap shipped mixed measured reference} {
    variable undetermined_share
    variable table_parts
    variable load_parts
    set bound [::reliq::bench::bound $truth]
    set parts [dict create \
        driver_table [expr {$mixed - $measured}] \
        receiver_cap [expr {$shipped - $mixed}] \
        net [expr {$measured - $pincap - $reference}] \
        receiver_model [expr {$pincap - $truth}]]
    set past {}
    dict for {part value} $parts {
        if {abs($value) > $bound} {
            lappend past $part
        }
    }
    set table [expr {[llength [lmap part $past {expr {$part in $table_parts ? $part : [continue]}}]] > 0}]
    set load [expr {[llength [lmap part $past {expr {$part in $load_parts ? $part : [continue]}}]] > 0}]
    if {abs($reference) > $undetermined_share * $bound} {
        set verdict undetermined
        set past {}
    } elseif {$table && $load} {
        set verdict both
    } elseif {$table} {
        set verdict table
    } elseif {$load} {
        set verdict load_model
    } else {
        set verdict agree
    }
    return [dict merge $parts [dict create total [expr {$shipped - $truth}] bound $bound verdict $verdict past $past]]
}

# the {arrival slew} of one point and pin in one STA variant, which must be there
proc ::reliq::qa::sta_value {sta variant id pin} {
    if {![dict exists $sta $variant $id $pin]} {
        error "qa: STA gives no $variant value for point $id at $pin"
    }
    dict get $sta $variant $id $pin
}

# Run every point and return the rows of points.csv, the failed points and the run's cost. A
# point fails alone: its message and the log of its job are kept, and the others go on.
proc ::reliq::qa::run {ctx} {
    variable sta_variants
    variable receiver_prefix
    set points [points $ctx]
    if {[llength $points] == 0} {
        error "qa: no point to run"
    }
    foreach point $points {
        dict set byId [dict get $point id] $point
    }
    set failures {}

    # write the receiver library and the two designs of each cell, SPEF file and output
    dict set ctx receiver_lib [receiver_library $ctx]
    set designs {}
    foreach point $points {
        set spef [dict get $ctx net_files [dict get $point net]]
        set key [design_key $ctx $point]
        if {![dict exists $designs $key]} {
            set output [dict get $point output]
            dict set designs $key [dict create plain [verilog $ctx [dict get $point cell] $spef "" $output] \
                renamed [verilog $ctx [dict get $point cell] $spef $receiver_prefix $output]]
        }
    }

    # time every point in STA: three runs with the default calculator, the others beside
    set variants {}
    dict for {variant setting} $sta_variants {
        lappend variants $variant [lmap key [dict get $setting libraries] {dict get $ctx $key}] dmp [dict get $setting verilog]
    }
    foreach calculator [dict get $ctx options -calculators] {
        lappend variants $calculator [dict get $ctx shipped_lib] $calculator plain
    }
    set staJobs {}
    dict for {key design} $designs {
        lassign $key cell spef
        set mine [lmap point $points {expr {[design_key $ctx $point] eq $key ? $point : [continue]}}]
        foreach {variant libraries calculator which} $variants {
            lappend staJobs [list $variant [sta_job $ctx $variant $libraries $calculator $cell $spef [dict get $design $which] $mine]]
        }
    }
    set started [clock milliseconds]
    ::reliq::bench::run_jobs $ctx jobs.sta.txt [lmap entry $staJobs {dict get [lindex $entry 1] folder}] sta
    set sta {}
    set staLogs {}
    foreach entry $staJobs {
        lassign $entry variant job
        foreach point [dict get $job points] {
            dict set staLogs [dict get $point id] $variant [file join [dict get $job folder] sta.log]
        }
        if {[catch {sta_read $ctx $job} values]} {
            foreach point [dict get $job points] {
                Fail failures [dict get $point id] $values [file join [dict get $job folder] sta.log]
            }
            continue
        }
        dict for {id pins} $values {
            dict set sta $variant $id $pins
        }
    }
    set staSeconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # find C_eff and the window of every point from the measured library
    set tables [measured_tables $ctx]
    set passed [passed_arcs $ctx]
    set netRuns {}
    set lumpedRuns {}
    foreach point $points {
        set id [dict get $point id]
        if {[dict exists $failures $id]} {
            continue
        }
        set design [dict get $designs [design_key $ctx $point] plain]
        set net [dict get $design nets [dict get $point net]]
        if {[catch {
            set expected 0.0
            set edge 0.0
            foreach pin [concat [list [dict get $net driver]] [dict get $net sinks]] {
                foreach variant [dict keys $sta_variants] {
                    sta_value $sta $variant $id $pin
                }
                lassign [sta_value $sta measured $id $pin] arrival slew
                set expected [expr {max($expected, abs($arrival) + $slew)}]
                set edge [expr {max($edge, $slew)}]
            }
            set found [ceff $tables $point [lindex [sta_value $sta measured $id [dict get $net driver]] 0]]
        } message]} {
            Fail failures $id $message [dict get $staLogs $id measured]
            continue
        }
        set window [window $ctx $point $expected $edge]
        set group [list [dict get $point cell] [dict get $point pin] [dict get $point output] [dict get $point state] [dict get $point input]]
        dict lappend netRuns [linsert $group end [dict get $point net]] [dict merge $window [dict create id $id]]
        dict set byId $id ceff $found
        if {$found ne ""} {
            dict lappend lumpedRuns $group [dict merge $window [dict create id $id load [lindex $found 0]]]
        }
    }

    # run the full nets, the nets with pin-capacitance receivers, and the lumped loads
    set spiceJobs {}
    dict for {key runs} $netRuns {
        set first [dict get $byId [dict get [lindex $runs 0] id]]
        foreach mode {full pincap} {
            lappend spiceJobs [spice_job $ctx $first $runs $mode [lindex $key end]]
        }
    }
    dict for {key runs} $lumpedRuns {
        set first [dict get $byId [dict get [lindex $runs 0] id]]
        lappend spiceJobs [spice_job $ctx $first $runs lumped]
    }
    set started [clock milliseconds]
    ::reliq::bench::run_jobs $ctx jobs.spice.txt [lmap job $spiceJobs {dict get $job folder}]
    set spiceWall [expr {([clock milliseconds] - $started) / 1000.0}]

    # measure every run; a failed run fails its points
    set spice {}
    set seconds 0.0
    set count 0
    foreach job $spiceJobs {
        set mode [dict get $job mode]
        set log [file join [dict get $job folder] ngspice.log]
        incr count [llength [dict get $job runs]]
        set files [lmap run [dict get $job runs] {string cat point [dict get $run id] .txt}]
        if {[catch {
            ::reliq::bench::check_job $ctx [dict get $job folder] "$mode run" $files
            set seconds [expr {$seconds + [::reliq::bench::job_seconds [dict get $job folder]]}]
        } message]} {
            foreach run [dict get $job runs] {
                Fail failures [dict get $run id] $message $log
            }
            continue
        }
        foreach run [dict get $job runs] {
            if {[catch {spice_measure $ctx $job $run [dict get $byId [dict get $run id]]} value]} {
                Fail failures [dict get $run id] $value $log
            } else {
                dict set spice $mode [dict get $run id] $value
            }
        }
    }

    # attribute every quantity at every pin
    set ranges {}
    foreach key [dict keys [dict get $ctx receiver_pins]] {
        dict set ranges [lindex $key 0] [index_range $ctx [lindex $key 0] index_1]
    }
    set rows {}
    foreach point $points {
        set id [dict get $point id]
        if {[dict exists $failures $id]} {
            continue
        }
        set point [dict get $byId $id]
        set design [dict get $designs [design_key $ctx $point] plain]
        set net [dict get $design nets [dict get $point net]]
        set terminals [dict get $net terminals]
        set nodes [::reliq::util::pin_nodes [dict create name [dict get $point net]] [dict get $ctx descriptions [dict get $point net] terminals]]
        set ceff [dict get $point ceff]
        set arcKey [list [dict get $point cell] [dict get $point pin]-[dict get $point output]]
        set arcPassed [expr {[dict exists $passed $arcKey] && [dict get $passed $arcKey]}]

        # the measured table's own error at C_eff
        set lumped {}
        set reference {}
        if {$ceff ne "" && [dict exists $spice lumped $id out]} {
            set lumped [dict get $spice lumped $id out]
            lassign $lumped lumpedDelay lumpedSlew
            set reference [dict create delay [expr {[lindex $ceff 1] - $lumpedDelay}] slew [expr {[lindex $ceff 2] - $lumpedSlew}]]
        }

        # report a point apart when a sink slew leaves its receiver's index or C_eff the load index
        set apart ""
        if {$ceff eq ""} {
            set apart "C_eff outside the measured load index"
        }
        foreach sink [dict get $ctx sinks [dict get $point net]] node [lrange $nodes 1 end] {
            set range [dict get $ranges [dict get $sink cell]]
            set slew [lindex [dict get $spice full $id $node] 1]
            if {$slew < [lindex $range 0] || $slew > [lindex $range 1]} {
                set apart [format "sink %s slew %.4g ps outside the receiver's slew index" [dict get $sink pin] [expr {$slew * 1e12}]]
            }
        }

        foreach pin $terminals node $nodes role [concat driver [lrepeat [expr {[llength $terminals] - 1}] sink]] {
            set staPin [sta_pin $pin]
            foreach quantity {delay slew} k {0 1} {
                set truth [lindex [dict get $spice full $id $node] $k]
                set pincap [lindex [dict get $spice pincap $id $node] $k]
                set values {}
                foreach variant [concat [dict keys $sta_variants] [dict get $ctx options -calculators]] {
                    dict set values $variant [lindex [sta_value $sta $variant $id $staPin] $k]
                }
                set usable [expr {$reference ne "" && $arcPassed}]
                set result [verdict $truth $pincap [dict get $values shipped] [dict get $values mixed] \
                    [dict get $values measured] [expr {$usable ? [dict get $reference $quantity] : 0.0}]]
                if {!$usable} {
                    dict set result verdict undetermined
                    dict set result past {}
                }
                lappend rows [list [dict get $point cell] [dict get $point pin]-[dict get $point output] \
                    [state_text [dict get $point state]] [dict get $point input] [dict get $point edge] \
                    [dict get $point net] [Ps [dict get $point slew]] $pin $role $quantity \
                    [Ps $truth] [Ps $pincap] [Ps [dict get $values shipped]] [Ps [dict get $values mixed]] \
                    [Ps [dict get $values measured]] \
                    {*}[lmap calculator {arnoldi prima} {expr {[dict exists $values $calculator] ? [Ps [dict get $values $calculator]] : ""}}] \
                    [expr {$ceff eq "" ? "" : [format %.6g [expr {[lindex $ceff 0] * 1e15}]]}] \
                    [expr {$lumped eq "" ? "" : [Ps [lindex $lumped $k]]}] \
                    [expr {$usable ? [Ps [dict get $reference $quantity]] : ""}] \
                    [Ps [dict get $result total]] [Ps [dict get $result driver_table]] [Ps [dict get $result receiver_cap]] \
                    [Ps [dict get $result net]] [Ps [dict get $result receiver_model]] \
                    [Ps [dict get $result bound]] [dict get $result verdict] [join [dict get $result past] +] $apart]
            }
        }
    }
    set failed [dict create]
    dict for {id failure} $failures {
        dict set failed $id [dict merge $failure [dict create point [dict get $byId $id]]]
    }
    set cost [dict create points [llength $points] rows [llength $rows] runs $count seconds $seconds \
        spice_wall $spiceWall sta_wall $staSeconds]
    return [dict create rows $rows failures $failed cost $cost]
}

# the design of a point: its cell, SPEF file and output
proc ::reliq::qa::design_key {ctx point} {
    list [dict get $point cell] [dict get $ctx net_files [dict get $point net]] [dict get $point output]
}

# record the first failure of a point with the log of its job
proc ::reliq::qa::Fail {variable id message log} {
    upvar 1 $variable failures
    if {![dict exists $failures $id]} {
        dict set failures $id [dict create message $message log $log]
    }
}

# a time in ps for the CSV
proc ::reliq::qa::Ps {seconds} {
    format %.6g [expr {$seconds * 1e12}]
}

# the header of points.csv
proc ::reliq::qa::columns {} {
    return {cell arc state input_edge output_edge net slew_ps pin role quantity
        truth_ps pincap_ps shipped_ps mixed_ps measured_ps arnoldi_ps prima_ps ceff_ff lumped_ps reference_ps
        total_ps driver_table_ps receiver_cap_ps net_ps receiver_model_ps bound_ps verdict past apart}
}

# write points.csv: the run line as a comment, the header and the rows
proc ::reliq::qa::write_csv {file rows run} {
    if {[string trim $run] eq "" || [string first \n $run] >= 0} {
        error "qa: the run line must be one line of text, not '$run'"
    }
    set lines [list "# $run" [join [columns] ,]]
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

# The run line of a QA run: command, date and time, commit, and a digest of the case inputs read.
# A tracked file that differs from the commit marks the commit, except the run's own outputs, and
# every case input that is untracked, edited or outside the checkout is returned by name.
proc ::reliq::qa::run_line {command repository inputs outputs} {
    package require sha256
    if {[catch {exec git -C $repository rev-parse --show-toplevel} top]} {
        error "qa: $repository is no git checkout, so the run line cannot name its commit: $top"
    }
    set top [file normalize $top]
    set commit [exec git -C $top rev-parse --short HEAD]
    set tracked [split [exec git -C $top ls-files --full-name -z] \0]
    set status [split [exec git -C $top status --porcelain=v1 -z --untracked-files=no] \0]

    # collect the tracked files that differ from the commit
    set edited {}
    for {set k 0} {$k < [llength $status]} {incr k} {
        set entry [lindex $status $k]
        if {$entry eq ""} {
            continue
        }
        lappend edited [string range $entry 3 end]
        if {[string index $entry 0] in {R C}} {
            incr k
        }
    }
    set outputNames [lmap file $outputs {Relative $top $file}]
    set dirty [expr {[llength [lmap file $edited {expr {$file in $outputNames ? [continue] : $file}}]] > 0}]

    # digest the inputs and name those that differ from the commit
    set lines {}
    set changes {}
    foreach file [lsort -unique [lmap file $inputs {file normalize $file}]] {
        set name [Relative $top $file]
        if {![file isfile $file]} {
            error "qa: the case input $file does not exist"
        }
        lappend lines "$name [sha2::sha256 -hex -filename $file]"
        if {[file pathtype $name] eq "absolute"} {
            lappend changes [list $name "outside the checkout"]
        } elseif {$name ni $tracked} {
            lappend changes [list $name untracked]
        } elseif {$name in $edited} {
            lappend changes [list $name edited]
        }
    }
    if {[llength $changes] > 0} {
        set dirty 1
    }
    set digest [string range [sha2::sha256 -hex [join $lines \n]] 0 11]
    set time [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1]
    set line "$command, $time, commit $commit[expr {$dirty ? " with uncommitted changes" : ""}], case inputs $digest"
    return [dict create line $line commit $commit dirty $dirty digest $digest changes $changes files [llength $lines]]
}

# a path relative to the checkout, or the absolute path of a file outside it
proc ::reliq::qa::Relative {top file} {
    set parts [file split [file normalize $file]]
    set root [file split $top]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [join [lrange $parts [llength $root] end] /]
    }
    return [file normalize $file]
}

# the verdict and part counts of a list of rows, points apart counted apart
proc ::reliq::qa::counts {rows} {
    variable table_parts
    variable load_parts
    set columns [columns]
    set verdictAt [lsearch $columns verdict]
    set pastAt [lsearch $columns past]
    set apartAt [lsearch $columns apart]
    set counts [dict create]
    foreach name [concat agree table load_model both undetermined apart $table_parts $load_parts] {
        dict set counts $name 0
    }
    foreach row $rows {
        if {[lindex $row $apartAt] ne ""} {
            dict incr counts apart
            continue
        }
        dict incr counts [lindex $row $verdictAt]
        foreach part [split [lindex $row $pastAt] +] {
            if {$part ne ""} {
                dict incr counts $part
            }
        }
    }
    return $counts
}

# Write what a failed run measured and every failed point with its message under failed/, in
# place of the outputs, which keep the last good run.
proc ::reliq::qa::write_failed {ctx result run} {
    set folder [file join [dict get $ctx out] failed]
    file delete -force $folder
    file mkdir $folder
    write_csv [file join $folder points.csv] [dict get $result rows] $run
    set lines [list "# $run" "# every failed point with its message and the log of its job"]
    dict for {id failure} [dict get $result failures] {
        lappend lines "point $id: [point_text [dict get $failure point]]" \
            "  message: [string map {\n { }} [dict get $failure message]]" \
            "  log: [dict get $failure log]"
    }
    ::reliq::util::write_atomic [file join $folder failures.txt] [join $lines \n]\n
    return $folder
}

# the last lines of a log, or a note that there is none
proc ::reliq::qa::Tail {file count} {
    if {![file isfile $file]} {
        return [list "(no file $file)"]
    }
    set lines [split [string trimright [::reliq::util::read_file $file]] \n]
    return [lrange $lines end-[expr {$count - 1}] end]
}

# What the report says of the shipped Liberty beside the findings: the driver waveform that each
# input pin of a cell names for each edge (empty where it names none), and the OpenSTA warnings
# that the kit expects on reading its files, as {waveforms {CELL {PIN {rise NAME fall NAME}}} warnings LIST}.
proc ::reliq::qa::shipped_notes {kit cells} {
    set waveforms {}
    foreach cell $cells {
        set shipped [::reliq::liberty::cell [dict get $kit liberty] $cell]
        dict for {pin data} [dict get $shipped pins] {
            if {[dict get $data direction] ne "input"} {
                continue
            }
            set both [expr {[dict exists $data driver_waveform] ? [dict get $data driver_waveform] : ""}]
            foreach edge {rise fall} {
                set name $both
                if {[dict exists $data driver_waveform_$edge]} {
                    set name [dict get $data driver_waveform_$edge]
                }
                dict set waveforms $cell $pin $edge $name
            }
        }
    }
    return [dict create waveforms $waveforms warnings [::reliq::sta::expected $kit [dict get $kit liberty]]]
}

# The last full QA run of every other kit and its committed report, as options of the report
# writer: {kits {KIT CSV ...} reports {KIT REPORT ...}}, empty unless asked for.
proc ::reliq::qa::other_kits {kitname wanted} {
    set kits {}
    set reports {}
    if {!$wanted} {
        return {}
    }
    foreach file [lsort [glob -nocomplain -directory [file join $::reliq::home kits] *.tcl]] {
        set other [file rootname [file tail $file]]
        set csv [file join $::reliq::home build qa $other points.csv]
        if {$other eq $kitname || ![file isfile $csv]} {
            continue
        }
        dict set kits $other $csv
        dict set reports $other [file join $::reliq::home reports qa_$other.md]
    }
    return [list kits $kits reports $reports]
}

# The three-state outputs of the QA cells, shipped against measured capacitance, as the report's
# section
proc ::reliq::qa::three_state_findings {ctx} {
    set capUnit [dict get $ctx liberty cap_unit]
    set measuredUnit [dict get [::reliq::liberty::header [dict get $ctx measured_lib]] cap_unit]
    set outputs {}
    foreach cell [dict get $ctx cells] {
        set shipped [::reliq::liberty::cell [dict get $ctx kit liberty] $cell]
        dict for {pin data} [dict get $shipped pins] {
            if {![dict exists $data three_state]} {
                continue
            }
            set measured [dict get [::reliq::liberty::cell [dict get $ctx measured_lib] $cell] pins $pin]
            foreach attribute {rise_capacitance fall_capacitance} {
                if {![dict exists $measured $attribute]} {
                    error "qa: [dict get $ctx measured_lib]: three-state output $pin of $cell has no $attribute"
                }
            }
            if {![dict exists $data capacitance]} {
                error "qa: [dict get $shipped file]: three-state output $pin of $cell has no capacitance"
            }
            lappend outputs [list $cell $pin [expr {[dict get $data capacitance] * $capUnit}] \
                [expr {[dict get $measured rise_capacitance] * $measuredUnit}] [expr {[dict get $measured fall_capacitance] * $measuredUnit}]]
        }
    }
    ::reliq::report::three_state_section $outputs
}

# Run the QA of a kit. Every output (points.csv, report and PNGs) is written under a temporary
# name and renamed only when every point succeeded. Returns 1 when a point failed.
proc ::reliq::qa::main {kitname args} {
    variable log_lines
    variable table_parts
    variable load_parts
    set options [dict merge [list -report {} -command "reliq qa $kitname" -repository $::reliq::home -kits 0] $args]
    set report [dict get $options -report]
    set ctx [context $kitname [dict remove $options -report -command -repository -kits]]
    set csv [file join [dict get $ctx out] points.csv]
    set outputs [list $csv]
    if {$report ne ""} {
        lappend outputs [file normalize $report]
    }

    # the other kits' reports get this run's table of the kits, so they are its outputs too
    set others [other_kits $kitname [dict get $options -kits]]
    if {[dict exists $others reports]} {
        lappend outputs {*}[lmap file [dict values [dict get $others reports]] {file normalize $file}]
    }
    set run [run_line [dict get $options -command] [dict get $options -repository] [dict get $ctx inputs] $outputs]
    puts "qa: run [dict get $run line]"
    foreach change [dict get $run changes] {
        puts "qa: case input [lindex $change 0] is [lindex $change 1]"
    }

    # run and count
    set result [run $ctx]
    set cost [dict get $result cost]
    puts [format "qa: %d points, %d rows, %d ngspice runs, %.1f s of ngspice time (%.1f s wall), %.3f s per run; STA %.1f s wall" \
        [dict get $cost points] [dict get $cost rows] [dict get $cost runs] [dict get $cost seconds] [dict get $cost spice_wall] \
        [expr {[dict get $cost runs] ? [dict get $cost seconds] / [dict get $cost runs] : 0}] [dict get $cost sta_wall]]
    set counts [counts [dict get $result rows]]
    puts "qa: verdicts of the rows: [join [lmap name {agree table load_model both undetermined apart} {string cat $name " " [dict get $counts $name]}] {, }]"
    puts "qa: parts past the bound: [join [lmap name [concat $table_parts $load_parts] {string cat $name " " [dict get $counts $name]}] {, }]"

    # keep the last good outputs when a point failed
    set failures [dict get $result failures]
    if {[dict size $failures] > 0} {
        set folder [write_failed $ctx $result [dict get $run line]]
        set id [lindex [dict keys $failures] 0]
        set failure [dict get $failures $id]
        puts "qa: FAILED: [dict size $failures] of [dict get $cost points] points failed, so the outputs of the last good run are kept"
        puts "qa: first failure, point $id ([point_text [dict get $failure point]]): [dict get $failure message]"
        puts "qa: its log [dict get $failure log] ends with:"
        foreach line [Tail [dict get $failure log] $log_lines] {
            puts "qa:   $line"
        }
        puts "qa: what was measured and every failed point are in [::reliq::macromodel::relative $folder]"
        return 1
    }

    # write every output under a temporary name, then rename them together
    set temporary $csv.[pid].tmp
    write_csv $temporary [dict get $result rows] [dict get $run line]
    if {$report eq ""} {
        file rename -force $temporary $csv
    } elseif {[catch {
        ::reliq::report::write $kitname $temporary $report [dict get $ctx out] \
            [dict create changes [dict get $run changes] csv $csv \
                shipped [shipped_notes [dict get $ctx kit] [dict get $ctx cells]] \
                findings [three_state_findings $ctx] {*}$others]
    } message options]} {
        file delete -force $temporary
        return -options $options $message
    }
    file delete -force [file join [dict get $ctx out] failed]
    puts "qa: every row in [::reliq::macromodel::relative $csv]"
    if {$report ne ""} {
        puts "qa: report [::reliq::macromodel::relative $report]"
    }
    return 0
}
