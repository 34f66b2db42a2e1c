# Liberty writer

namespace eval ::reliq::libwriter {
    # text forms of the header units that the writer knows
    variable time_text {1e-9 1ns 1e-12 1ps}
    variable voltage_text {1.0 1V 0.001 1mV}
    variable current_text {0.001 1mA 1e-06 1uA}
    variable power_text {1e-09 1nW 1e-12 1pW 1e-06 1uW}
    variable resistance_text {1000.0 1kohm 1.0 1ohm}
    variable cap_text {1e-12 {1, "pf"} 1e-15 {1, "ff"}}
}

# text of a unit for the header, refusing one the writer does not know
proc ::reliq::libwriter::unit_text {table value what} {
    foreach {key text} $table {
        if {abs($value - $key) <= 1e-9 * $key} {
            return $text
        }
    }
    error "libwriter: $what of [format %g $value] has no text form here"
}

# a number with seven significant digits
proc ::reliq::libwriter::number {value} {
    if {$value != $value || abs($value) == Inf} {
        error "libwriter: '$value' is not a finite number"
    }
    format %.7g $value
}

# the quoted, comma-separated text of a list of numbers
proc ::reliq::libwriter::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# one lookup table group: the index in library units, the values divided by their unit
proc ::reliq::libwriter::table {indent kind template rows columns matrix unit} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{" \
        "$pad    index_1 ([index $rows]);" \
        "$pad    index_2 ([index $columns]);"]
    set texts [lmap row $matrix {index [lmap value $row {expr {$value / $unit}}]}]
    lappend lines "$pad    values ([join $texts ", \\\n$pad        "]);" "$pad\}"
    return [join $lines \n]
}

# The header, read from the kit's own Liberty: units, thresholds, slew derate, nominal values
# and operating conditions. No table, index or other attribute text of the kit is copied.
proc ::reliq::libwriter::header {ctx name cells slews} {
    variable time_text
    variable voltage_text
    variable current_text
    variable power_text
    variable resistance_text
    variable cap_text
    set liberty [dict get $ctx liberty]
    set kit [dict get $ctx kit]
    set conditions [dict get $liberty default_operating_conditions]
    set lines [list \
        "/* $name: measured by RELIQ with ngspice from the netlists of [expr {[llength $cells] ? [join $cells {, }] : {no cell}}]." \
        "   Written by lib/reliq/libwriter.tcl. Units, thresholds, derate and operating conditions" \
        "   are read from [join [lmap file [dict get $kit liberty] {file tail $file}] { and }]; every table is RELIQ's own." \
        "   Input edges are straight ramps whose full swing lasts the slew over the slew threshold" \
        "   span, as the normalized_driver_waveform ramp below states.[fixture_text $kit $cells] */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"[unit_text $time_text [dict get $liberty time_unit] time_unit]\";" \
        "    voltage_unit : \"[unit_text $voltage_text [dict get $liberty voltage_unit] voltage_unit]\";" \
        "    current_unit : \"[unit_text $current_text [dict get $liberty current_unit] current_unit]\";" \
        "    leakage_power_unit : \"[unit_text $power_text [dict get $liberty leakage_power_unit] leakage_power_unit]\";" \
        "    pulling_resistance_unit : \"[unit_text $resistance_text [dict get $liberty res_unit] pulling_resistance_unit]\";" \
        "    capacitive_load_unit ([unit_text $cap_text [dict get $liberty cap_unit] capacitive_load_unit]);"]
    foreach attribute {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
            nom_process nom_temperature nom_voltage} {
        lappend lines "    $attribute : [number [dict get $liberty $attribute]];"
    }
    lappend lines \
        "    default_operating_conditions : \"$conditions\";" \
        "    operating_conditions (\"$conditions\") \{" \
        "        process : [number [dict get $liberty nom_process]];" \
        "        temperature : [number [dict get $liberty temperature]];" \
        "        voltage : [number [dict get $liberty voltage]];" \
        "    \}"
    dict for {pin data} [dict get $kit pg_pins] {
        set level [expr {[dict get $kit supplies $pin] eq "vdd" ? [dict get $liberty nom_voltage] : 0.0}]
        lappend lines "    voltage_map (\"$pin\", [number $level]);"
    }

    # state the input waveform; slews are in the library's time unit
    set rows {}
    foreach slew $slews {
        set full [expr {$slew * [dict get $liberty slew_derate_from_library] \
            / (([dict get $liberty slew_upper_threshold_pct_rise] - [dict get $liberty slew_lower_threshold_pct_rise]) / 100.0)}]
        lappend rows [list 0.0 [expr {$full / 2.0}] $full]
    }
    lappend lines \
        "    lu_table_template (\"driver_waveform\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"normalized_voltage\";" \
        "        index_1 (\"1, 2\");" \
        "        index_2 (\"1, 2\");" \
        "    \}" \
        "    normalized_driver_waveform (\"driver_waveform\") \{" \
        "        driver_waveform_name : \"ramp\";" \
        "        index_1 ([index $slews]);" \
        "        index_2 (\"0, 0.5, 1\");" \
        "        values ([join [lmap row $rows {string cat \" [join [lmap value $row {number $value}] {, }] \"}] {, }]);" \
        "    \}"
    return [join $lines \n]
}

# The header's words on three-state cells: the load index and the disable fixture of each
# cell that has one.
proc ::reliq::libwriter::fixture_text {kit cells} {
    if {![dict exists $kit disable_resistance]} {
        return ""
    }
    set named [lmap cell $cells {expr {[dict exists $kit disable_resistance $cell] ? $cell : [continue]}}]
    if {[llength $named] == 0} {
        return ""
    }
    set lines [list "" \
        "   Three-state outputs: the load index of every table of Z is the external load plus the" \
        "   capacitance of Z itself (measured with the driver off), because OpenSTA adds that pin to" \
        "   the net, and ngspice placed the index less that capacitance. Enable arcs start with Z at" \
        "   the opposite rail. Disable arcs were timed on a fixture, a resistor from Z to the rail" \
        "   opposite its driven level, to a move of Z by 10 % of the supply. Their transition is" \
        "   the scalar 0, because Z has no edge of its own once it floats. Fixture resistors:"]
    foreach cell $named {
        lappend lines "   $cell [format %g [expr {[dict get $kit disable_resistance $cell] / 1e3}]] kOhm."
    }
    return [join $lines \n]
}

# the lookup templates of one cell's grid
proc ::reliq::libwriter::templates {cell rows columns} {
    set lines {}
    set first [join [lmap k [::reliq::util::count $rows] {expr {$k + 1}}] {, }]
    set second [join [lmap k [::reliq::util::count $columns] {expr {$k + 1}}] {, }]
    foreach {kind name variable1 variable2} [list lu_table_template delay_$cell input_net_transition total_output_net_capacitance \
            power_lut_template energy_$cell input_transition_time total_output_net_capacitance] {
        lappend lines "    $kind (\"$name\") \{" \
            "        variable_1 : \"$variable1\";" \
            "        variable_2 : \"$variable2\";" \
            "        index_1 (\"$first\");" \
            "        index_2 (\"$second\");" \
            "    \}"
    }
    return [join $lines \n]
}

# one timing group: the four tables of a set of output edges, or the delay tables alone where a
# set has no slew (a disable arc)
proc ::reliq::libwriter::timing {ctx plan pin sense tables when {type combinational}} {
    set timeUnit [dict get $ctx liberty time_unit]
    set cell [dict get $plan cell]
    set lines [list "            timing () \{" \
        "                related_pin : \"$pin\";" \
        "                timing_sense : \"$sense\";" \
        "                timing_type : \"$type\";"]
    if {$when ne ""} {
        lappend lines "                when : \"[::reliq::logic::when $when]\";" \
            "                sdf_cond : \"[::reliq::logic::sdf_cond $when]\";"
    }
    foreach edge {rise fall} {
        if {![dict exists $tables $edge]} {
            continue
        }
        set data [dict get $tables $edge]
        lappend lines [table 16 cell_$edge delay_$cell [dict get $plan slews] [dict get $plan loads] \
            [dict get $data delay] $timeUnit]
        if {[dict exists $data slew]} {
            lappend lines [table 16 ${edge}_transition delay_$cell [dict get $plan slews] [dict get $plan loads] \
                [dict get $data slew] $timeUnit]
        } else {
            # Z floats after a disable edge and has no slew, but OpenSTA wants a transition table
            lappend lines "                ${edge}_transition (\"scalar\") \{" \
                "                    values (\"0\");" \
                "                \}"
        }
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# the group of one cell
proc ::reliq::libwriter::cell {ctx result} {
    set plan [dict get $result plan]
    set liberty [dict get $ctx liberty]
    set kit [dict get $ctx kit]
    set cell [dict get $plan cell]
    set capUnit [dict get $liberty cap_unit]
    set energyUnit [expr {$capUnit * pow([dict get $liberty voltage_unit], 2)}]
    set powerUnit [dict get $liberty leakage_power_unit]

    set lines [list "    cell (\"$cell\") \{" \
        "        area : [number [::reliq::lef::area [dict get $kit lef] $cell]];"]

    # leakage of every state
    set total 0.0
    foreach entry [dict get $result leakage] {
        lassign $entry state watts
        set total [expr {$total + $watts}]
    }
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength [dict get $result leakage]] / $powerUnit}]];"
    foreach entry [dict get $result leakage] {
        lassign $entry state watts
        lappend lines "        leakage_power () \{" \
            "            when : \"[::reliq::logic::when $state]\";" \
            "            value : [number [expr {$watts / $powerUnit}]];" \
            "        \}"
    }

    # supply pins
    dict for {pin data} [dict get $kit pg_pins] {
        lappend lines "        pg_pin (\"$pin\") \{" \
            "            pg_type : \"[dict get $data pg_type]\";" \
            "            voltage_name : \"$pin\";"
        if {[dict exists $data bias]} {
            lappend lines "            related_bias_pin : \"[dict get $data bias]\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }
    set power [lindex [dict keys [dict filter [dict get $kit pg_pins] script {pin data} {expr {[dict get $data pg_type] eq "primary_power"}}]] 0]
    set ground [lindex [dict keys [dict filter [dict get $kit pg_pins] script {pin data} {expr {[dict get $data pg_type] eq "primary_ground"}}]] 0]

    # input pins, charge over swing
    foreach pin [dict get $plan inputs] {
        set rise [dict get $result pins $pin rise]
        set fall [dict get $result pins $pin fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0 / $capUnit}]];" \
            "            rise_capacitance : [number [expr {$rise / $capUnit}]];" \
            "            fall_capacitance : [number [expr {$fall / $capUnit}]];" \
            "            related_power_pin : \"$power\";" \
            "            related_ground_pin : \"$ground\";" \
            "        \}"
    }

    # output pins with their arcs
    foreach output [dict get $plan outputs] {
        set tree [::reliq::logic::parse [dict get $plan functions $output]]
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[::reliq::logic::text $tree]\";"

        # a three-state output's own capacitance, measured with the driver off
        if {[dict exists $plan three_state $output]} {
            set rise [dict get $plan output_caps $output rise]
            set fall [dict get $plan output_caps $output fall]
            lappend lines "            three_state : \"[::reliq::logic::text [::reliq::logic::parse [dict get $plan three_state $output]]]\";" \
                "            capacitance : [number [expr {($rise + $fall) / 2.0 / $capUnit}]];" \
                "            rise_capacitance : [number [expr {$rise / $capUnit}]];" \
                "            fall_capacitance : [number [expr {$fall / $capUnit}]];"
        }
        lappend lines \
            "            max_capacitance : [number [lindex [dict get $plan loads] end]];" \
            "            related_power_pin : \"$power\";" \
            "            related_ground_pin : \"$ground\";"
        foreach pin [dict get $plan inputs] {
            set batches {}
            set switching {}
            foreach batch [dict get $result arcs] {
                if {[dict get $batch arc pin] eq $pin && [dict get $batch arc output] eq $output} {
                    lappend [expr {[::reliq::characterize::arc_type [dict get $batch arc]] eq "combinational" ? "batches" : "switching"}] $batch
                }
            }
            if {[llength $switching] > 0} {
                lappend lines {*}[three_state_timing $ctx $plan $pin $switching]
                if {[llength $batches] == 0} {
                    lappend lines [energy_group $plan $pin [lmap batch $switching {
                        expr {[dict get $batch arc type] eq "three_state_enable" ? $batch : [continue]}}] $energyUnit]
                }
            }
            if {[llength $batches] == 0} {
                continue
            }

            # One unconditional group per sense holds the slowest state of that sense at each
            # point. A single non_unate group would let OpenSTA time an edge that the side state
            # rules out, because it keeps a default arc whose sense no conditional arc shares.
            foreach sense {positive_unate negative_unate} {
                set tables {}
                foreach edge {rise fall} {
                    set same [lmap batch $batches {expr {[dict get $batch output] eq $edge && [dict get $batch arc sense] eq $sense ? $batch : [continue]}}]
                    if {[llength $same] > 0} {
                        dict set tables $edge [::reliq::characterize::slowest $same]
                    }
                }
                if {[dict size $tables] > 0} {
                    lappend lines [timing $ctx $plan $pin $sense $tables {}]
                }
            }

            # each state gets its own group
            set states {}
            foreach batch $batches {
                set key [dict get $batch arc state]
                dict set states $key sense [dict get $batch arc sense]
                dict set states $key tables [dict get $batch output] [dict create \
                    delay [dict get $batch delay] slew [dict get $batch slew] energy [dict get $batch energy]]
            }
            if {[dict size $states] > 1 || [dict size [lindex [dict keys $states] 0]] > 0} {
                dict for {state data} $states {
                    lappend lines [timing $ctx $plan $pin [dict get $data sense] [dict get $data tables] $state]
                }
            }

            lappend lines [energy_group $plan $pin $batches $energyUnit]
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# internal energy of each output edge of a pin, the mean over its batches
proc ::reliq::libwriter::energy_group {plan pin batches energyUnit} {
    set cell [dict get $plan cell]
    set lines [list "            internal_power () \{" "                related_pin : \"$pin\";"]
    foreach edge {rise fall} {
        set same [lmap batch $batches {expr {[dict get $batch output] eq $edge ? [dict get $batch energy] : [continue]}}]
        if {[llength $same] == 0} {
            continue
        }
        set mean [lindex $same 0]
        foreach matrix [lrange $same 1 end] {
            set mean [lmap a $mean b $matrix {lmap x $a y $b {expr {$x + $y}}}]
        }
        set mean [lmap row $mean {lmap x $row {expr {$x / [llength $same]}}}]
        lappend lines [table 16 ${edge}_power energy_$cell [dict get $plan slews] [dict get $plan loads] \
            $mean $energyUnit]
    }
    lappend lines "            \}"
    return [join $lines \n]
}

# The enable and disable groups of one enable input. Each holds, per output edge, the slowest
# side state; the disable group has delay tables only, because Z has no slew of its own once it
# floats.
proc ::reliq::libwriter::three_state_timing {ctx plan pin batches} {
    set groups {}
    foreach type {three_state_enable three_state_disable} {
        set tables {}
        set sense {}
        foreach edge {rise fall} {
            set same [lmap batch $batches {expr {[dict get $batch arc type] eq $type && [dict get $batch output] eq $edge ? $batch : [continue]}}]
            if {[llength $same] == 0} {
                continue
            }
            set senses [lsort -unique [lmap batch $same {dict get $batch arc sense}]]
            if {$sense ne {} && $senses ne $sense || [llength $senses] > 1} {
                error "libwriter: the $type arcs of [dict get $plan cell] $pin have senses [join [concat $sense $senses] { and }]"
            }
            set sense $senses
            if {$type eq "three_state_disable"} {
                set slowest [lindex $same 0]
                foreach batch [lrange $same 1 end] {
                    set slowest [dict replace $slowest delay [lmap a [dict get $slowest delay] b [dict get $batch delay] {lmap x $a y $b {expr {max($x, $y)}}}]]
                }
                dict set tables $edge [dict create delay [dict get $slowest delay]]
            } else {
                dict set tables $edge [::reliq::characterize::slowest $same]
            }
        }
        if {[dict size $tables] > 0} {
            lappend groups [timing $ctx $plan $pin $sense $tables {} $type]
        }
    }
    return $groups
}

# the whole library text of the cells of a characterization that have results
#
# The driver waveform spans the slews of every characterized cell, so a library that holds no
# cell still states it.
proc ::reliq::libwriter::library {ctx name results cells} {
    set slews {}
    dict for {cell result} $results {
        if {$cell ne "" && [dict exists $result plan slews]} {
            lappend slews {*}[dict get $result plan slews]
        }
    }
    set slews [lsort -real -unique $slews]
    set parts [list [header $ctx $name $cells $slews]]
    foreach cell $cells {
        set plan [dict get $results $cell plan]
        lappend parts [templates $cell [llength [dict get $plan slews]] [llength [dict get $plan loads]]]
    }
    foreach cell $cells {
        lappend parts [cell $ctx [dict get $results $cell]]
    }
    lappend parts "\}"
    return [join $parts \n]\n
}

# Characterize a kit's cells and write its measured and released libraries; a cell the kit
# withholds is only in the measured one. A failed job or point fails the whole run, naming the
# first failure, and both libraries are then left as they were.
proc ::reliq::libwriter::build {kitname args} {
    set ctx [::reliq::characterize::context $kitname $args]
    set kit [dict get $ctx kit]
    set withheld [withheld_reasons $kit]
    set results [::reliq::characterize::run $ctx]
    set cost [dict get $results {}]
    set name [::reliq::paths::library_name $kitname]
    set files [list [::reliq::paths::file measured_lib $kitname] [::reliq::paths::file released_lib $kitname]]
    if {[dict get $ctx lib_dir] ne ""} {
        set files [list [file join [dict get $ctx lib_dir] measured $name.lib] [file join [dict get $ctx lib_dir] $name.lib]]
    }
    puts [format "lib: cost %d points, %.3f s of ngspice time per point, %.1f s wall" \
        [dict get $cost points] [expr {[dict get $cost points] ? [dict get $cost seconds] / [dict get $cost points] : 0}] [dict get $cost wall]]

    # list every failure and stop on any
    set failures {}
    foreach cell [dict get $ctx cells] {
        foreach failure [dict get $results $cell failures] {
            puts "lib: FAILED: $failure"
            lappend failures $failure
        }
    }
    if {[llength $failures] > 0} {
        error "lib: [llength $failures] of the characterization's jobs and points failed, the first: [lindex $failures 0]; no library was written,\
            so [join [lmap file $files {::reliq::macromodel::relative $file}] { and }] stay as they were"
    }

    # report the written grid of each cell
    foreach cell [dict get $ctx cells] {
        set plan [dict get $results $cell plan]
        lassign [dict get $plan simulated] rows columns
        puts "lib: $cell: [llength [dict get $plan slews]] slews and [llength [dict get $plan loads]] loads written, of $rows and $columns simulated"
    }
    set measured [dict get $ctx cells]
    set released [lmap cell $measured {expr {[dict exists $withheld $cell] ? [continue] : $cell}}]

    # write both libraries, renamed only when both are written
    set pairs {}
    foreach file $files cells [list $measured $released] {
        file mkdir [file dirname $file]
        lappend pairs $file [library $ctx $name $results $cells]
    }
    ::reliq::util::write_files $pairs
    foreach what {measured released} file $files cells [list $measured $released] {
        puts "lib: $what library [::reliq::macromodel::relative $file]: [expr {[llength $cells] ? [join $cells {, }] : {no cell}}]"
    }
    dict for {cell reason} $withheld {
        puts "lib: $cell is withheld from the released library: $reason"
    }
    return 0
}

# The cells that a kit withholds, each with its reason. A reason that holds a percentage is
# refused, because a figure printed with every run would not be that run's own; the measured
# medians stand in signoff/pending with the run that measured them.
proc ::reliq::libwriter::withheld_reasons {kit} {
    set withheld [dict get $kit withheld]
    dict for {cell reason} $withheld {
        if {[regexp {[0-9.]+\s*%} $reason figure]} {
            error "kit [dict get $kit name]: the reason for withholding $cell gives the figure '$figure', which no run of lib measures; give it in signoff/pending with its run"
        }
    }
    return $withheld
}

# the text of every group of a library that holds one cell: its templates and its cell group, as
# {start end} offsets in the order they appear
proc ::reliq::libwriter::cell_spans {file text cell} {
    set spans {}
    foreach pattern [list "lu_table_template\\s*\\(\\s*\"delay_$cell\"" "power_lut_template\\s*\\(\\s*\"energy_$cell\""] {
        if {[regexp -indices $pattern $text found]} {
            set open [string first "\{" $text [lindex $found 0]]
            set end [::reliq::qa::GroupEnd $file $text $open]
            lappend spans [list [Line $text [lindex $found 0]] [LineEnd $text $end]]
        }
    }
    set at [::reliq::liberty::find_cell $text $cell]
    if {$at < 0} {
        error "$file holds no cell $cell"
    }
    set open [string first "\{" $text $at]
    lappend spans [list [Line $text $at] [LineEnd $text [::reliq::qa::GroupEnd $file $text $open]]]
    return $spans
}

# the offset where the line of an offset begins, and the offset of the line end after one
proc ::reliq::libwriter::Line {text at} {
    expr {[string last \n $text $at] + 1}
}

proc ::reliq::libwriter::LineEnd {text at} {
    set end [string first \n $text $at]
    expr {$end < 0 ? [string length $text] - 1 : $end}
}

# the numbers and words of a text, for a comparison that takes each number as a value
proc ::reliq::libwriter::tokens {text} {
    regexp -all -inline {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[A-Za-z_][A-Za-z0-9_]*|[^\sA-Za-z0-9_]} $text
}

# Compare the groups of one cell in two libraries. Returns the largest relative difference of a
# number; a word that differs, or a different count of tokens, is an error naming the cell.
proc ::reliq::libwriter::compare_cell {cell fileA textA fileB textB} {
    set groupsA [lmap span [cell_spans $fileA $textA $cell] {string range $textA {*}$span}]
    set groupsB [lmap span [cell_spans $fileB $textB $cell] {string range $textB {*}$span}]
    if {[llength $groupsA] != [llength $groupsB]} {
        error "$cell has [llength $groupsA] groups in $fileA and [llength $groupsB] in $fileB"
    }
    set largest 0.0
    foreach groupA $groupsA groupB $groupsB {
        set a [tokens $groupA]
        set b [tokens $groupB]
        if {[llength $a] != [llength $b]} {
            error "$cell has [llength $a] tokens in a group of $fileA and [llength $b] in $fileB, so their grids or arcs differ"
        }
        foreach x $a y $b {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                set size [expr {max(abs($x), abs($y))}]
                if {$size > 0} {
                    set largest [expr {max($largest, abs($x - $y) / $size)}]
                }
            } elseif {$x ne $y} {
                error "$cell reads '$x' in $fileA where $fileB reads '$y'"
            }
        }
    }
    return $largest
}

# a library text with the groups of some cells taken from another library
proc ::reliq::libwriter::overlay {file text sampleFile sampleText cells} {
    foreach cell $cells {
        set spans [cell_spans $file $text $cell]
        set sampleSpans [cell_spans $sampleFile $sampleText $cell]
        if {[llength $spans] != [llength $sampleSpans]} {
            error "$cell has [llength $sampleSpans] groups in $sampleFile and [llength $spans] in $file"
        }
        # replace from the last group so that the earlier offsets stay valid
        foreach span [lreverse $spans] sampleSpan [lreverse $sampleSpans] {
            set text [string replace $text {*}$span [string range $sampleText {*}$sampleSpan]]
        }
    }
    return $text
}

# a library text without the groups of some cells, its header naming the cells left
proc ::reliq::libwriter::without {file text cells kept} {
    foreach cell $cells {
        foreach span [lreverse [cell_spans $file $text $cell]] {
            set text [string replace $text {*}$span]
        }
    }
    set named [expr {[llength $kept] ? [join $kept {, }] : "no cell"}]
    if {![regsub {from the netlists of [^\n]*\.\n} $text "from the netlists of $named.\n" text]} {
        error "$file: the header names no cells"
    }
    return $text
}

# The CI sample of a kit's library: characterize the kit's lib_sample cells, compare them with the
# same cells of the committed measured library, and write the committed library with the sample
# laid over it as the measured library of the build, and that less the withheld cells as the
# released one.
proc ::reliq::libwriter::sample {kitname} {
    set kit [::reliq::kit::load $kitname]
    if {![dict exists $kit lib_sample]} {
        error "lib: kit $kitname names no lib_sample cells"
    }
    set cells [dict get $kit lib_sample]
    set name [::reliq::paths::library_name $kitname]
    set committed [::reliq::paths::file committed_lib $kitname]
    if {![file isfile $committed]} {
        error "lib: no committed measured library $committed to lay the sample over"
    }
    set directory [::reliq::paths::file sample_dir $kitname]
    set withheld [withheld_reasons $kit]

    # characterize the sample
    puts "lib: characterizing the sample [join $cells {, }] into [::reliq::macromodel::relative $directory]"
    build $kitname -cells $cells -lib_dir $directory -dir [file join [::reliq::paths::file char_dir $kitname] sample]
    set sampleFile [file join $directory measured $name.lib]
    set sampleText [::reliq::util::read_file $sampleFile]
    set text [::reliq::util::read_file $committed]

    # compare with the committed cells
    set failed {}
    foreach cell $cells {
        if {[catch {compare_cell $cell $sampleFile $sampleText $committed $text} largest]} {
            puts "lib: sample $cell: $largest"
            lappend failed $cell
            continue
        }
        set verdict [expr {$largest <= 0.01 ? "within 1 %" : "past 1 %"}]
        puts [format "lib: sample %s: largest difference %.4g %% against %s, %s" $cell [expr {100 * $largest}] \
            [::reliq::macromodel::relative $committed] $verdict]
        if {$largest > 0.01} {
            lappend failed $cell
        }
    }
    if {[llength $failed] > 0} {
        error "lib: the sample [join $failed {, }] differs from the committed library, so it is not laid over it"
    }

    # lay the sample over a copy of the committed library
    set measured [overlay $committed $text $sampleFile $sampleText $cells]
    set all [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)} $text]
    set all [lmap {whole cell} $all {set cell}]
    set kept [lmap cell $all {expr {[dict exists $withheld $cell] ? [continue] : $cell}}]
    set released [without $committed $measured [dict keys $withheld] $kept]
    set files [list [::reliq::paths::file measured_lib $kitname] [::reliq::paths::file released_lib $kitname]]
    file mkdir {*}[lmap file $files {file dirname $file}]
    ::reliq::util::write_files [list [lindex $files 0] $measured [lindex $files 1] $released]
    puts "lib: measured library [::reliq::macromodel::relative [lindex $files 0]]: [::reliq::macromodel::relative $committed] with the sample laid over it, [join $all {, }]"
    puts "lib: released library [::reliq::macromodel::relative [lindex $files 1]]: [expr {[llength $kept] ? [join $kept {, }] : {no cell}}]"
    return 0
}
