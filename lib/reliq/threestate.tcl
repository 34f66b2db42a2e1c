# Check of three-state tables

namespace eval ::reliq::threestate {
    # the share along an interval of each point of the check
    variable share 0.5

    # A check point runs the characterization's deck at this fraction of its step ceiling, so
    # that the check does not share the step error of the table that it judges.
    variable ceiling_cut 4
}

# the file of the last check's verdicts, one line CELL ARC pass|miss per item
proc ::reliq::threestate::result_file {kitname} {
    file join [::reliq::paths::file lib_dir $kitname] threestate.txt
}

# Points of the check on a table's index, as {slew-interval load-interval}: a point inside every
# slew interval and every load interval, along both diagonals of the table, so that the first
# and last interval of each axis meet both ends of the other.
proc ::reliq::threestate::intervals {rows columns} {
    if {$rows < 2 || $columns < 2} {
        error "a table of $rows slews and $columns loads has no interval in both axes to check"
    }
    set slewCount [expr {$rows - 1}]
    set loadCount [expr {$columns - 1}]
    set count [expr {max($slewCount, $loadCount)}]
    set pairs {}
    for {set k 0} {$k < $count} {incr k} {
        set i [expr {($k * $slewCount) / $count}]
        set j [expr {($k * $loadCount) / $count}]
        foreach pair [list [list $i $j] [list $i [expr {$loadCount - 1 - $j}]]] {
            if {$pair ni $pairs} {
                lappend pairs $pair
            }
        }
    }
    return $pairs
}

# the geometric midpoint of an interval of an index
proc ::reliq::threestate::between {index k} {
    variable share
    set low [lindex $index $k]
    set high [lindex $index [expr {$k + 1}]]
    expr {$low * pow($high / $low, $share)}
}

# Judge items {name table simulated}: each error against the larger of 5 % of the simulated
# value and 2 ps. Values are in seconds. Returns the count of misses, the worst item and its
# ratio, and each item's ratio; a value that is not a finite number is an error naming its item.
proc ::reliq::threestate::judge {items} {
    if {[llength $items] == 0} {
        error "three-state check: no item to judge"
    }
    set misses 0
    set worst {}
    set worstRatio -1.0
    set ratios {}
    foreach item $items {
        if {[llength $item] != 3} {
            error "three-state check: item '$item' is not {name table simulated}"
        }
        lassign $item name table simulated
        foreach value [list $table $simulated] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "three-state check: $name: '$value' is not a finite number"
            }
        }
        set ratio [::reliq::bench::ratio $table $simulated]
        lappend ratios $name $ratio
        if {$ratio > 1.0} {
            incr misses
        }
        if {$ratio > $worstRatio} {
            set worstRatio $ratio
            set worst $name
        }
    }
    return [dict create misses $misses worst $worst ratio $worstRatio ratios $ratios]
}

# The three-state cells of a library and their output pins: cell -> {pin three_state ...}
proc ::reliq::threestate::cells {file names} {
    set result {}
    foreach cell $names {
        set data [::reliq::liberty::file_cell $file $cell]
        dict for {pin values} [dict get $data pins] {
            if {[dict exists $values three_state]} {
                dict set result $cell $pin $values
            }
        }
    }
    return $result
}

# The plan arc and input edge that simulate a library timing group's output edge. A group that
# more than one arc of the plan could stand for (an unconditional group over several side
# states) is refused, because one run cannot check it.
proc ::reliq::threestate::arc_of {plan timing edge} {
    set type [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
    set found {}
    foreach arc [dict get $plan arcs] {
        if {[dict get $arc pin] ne [dict get $timing related_pin] || [dict get $arc output] ne [dict get $timing pin]
                || [::reliq::characterize::arc_type $arc] ne $type} {
            continue
        }
        if {[dict exists $timing when] && [::reliq::logic::when [dict get $arc state]] ne [dict get $timing when]} {
            continue
        }
        foreach inputEdge [::reliq::characterize::input_edges $arc] {
            if {[::reliq::characterize::arc_output_edge $arc $inputEdge] eq $edge} {
                lappend found [list $arc $inputEdge]
            }
        }
    }
    set what "[dict get $plan cell] [dict get $timing related_pin] to [dict get $timing pin] $type $edge"
    if {[llength $found] == 0} {
        error "three-state check: $what: no arc of the cell simulates this table"
    }
    if {[llength $found] > 1} {
        error "three-state check: $what: [llength $found] side states share this table, and one run cannot check it"
    }
    return [lindex $found 0]
}

# the plan of a library's cell, with the capacitance of each three-state output that the library
# states, which the check's capacitors leave out of the load index
proc ::reliq::threestate::library_plan {ctx file cell} {
    set capUnit [dict get $ctx liberty cap_unit]
    set plan [::reliq::characterize::plan $ctx $cell]
    set library [::reliq::liberty::file_cell $file $cell]
    dict for {pin values} [dict get $library pins] {
        if {![dict exists $values three_state]} {
            continue
        }
        foreach edge {rise fall} {
            if {![dict exists $values ${edge}_capacitance]} {
                error "three-state check: $file: $cell $pin has no ${edge}_capacitance"
            }
            dict set plan output_caps $pin $edge [expr {[dict get $values ${edge}_capacitance] * $capUnit}]
        }
    }
    return $plan
}

# Decks of check points. A request is {cell timing edge slew load}: a timing group of the
# library, an output edge, and a point in the library's units. The requests of one group and
# edge share a job. Returns the jobs.
proc ::reliq::threestate::check_jobs {ctx file requests} {
    variable ceiling_cut
    set plans {}
    set groups {}
    foreach request $requests {
        if {[llength $request] != 5} {
            error "three-state check: request '$request' is not {cell timing edge slew load}"
        }
        lassign $request cell timing edge x y
        if {![dict exists $plans $cell]} {
            dict set plans $cell [library_plan $ctx $file $cell]
        }
        dict lappend groups [list $cell $timing $edge] [list $x $y]
    }
    set jobs {}
    set k 0
    dict for {key places} $groups {
        lassign $key cell timing edge
        set plan [dict get $plans $cell]
        lassign [arc_of $plan $timing $edge] arc inputEdge
        set points {}
        foreach place $places {
            lassign $place x y
            set point [lindex [::reliq::characterize::points $ctx $plan $arc $inputEdge $edge [list $x] [list $y]] 0]
            lappend points [dict replace $point ceiling [expr {[dict get $point ceiling] / $ceiling_cut}]]
        }
        set job [::reliq::characterize::arc_job $ctx $plan $arc $inputEdge $points .check$k]
        lappend jobs [dict merge $job [dict create cell $cell timing $timing edge $edge]]
        incr k
    }
    return $jobs
}

# Measure the jobs of check points after their run. Returns one record per point and table, with
# the item's name, the table and ngspice values in seconds, the cell, the arc, the table's name
# and the point.
proc ::reliq::threestate::check_items {ctx jobs} {
    set timeUnit [dict get $ctx liberty time_unit]
    set records {}
    foreach job $jobs {
        set timing [dict get $job timing]
        set edge [dict get $job edge]
        set type [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
        set what "[dict get $job cell] [dict get $timing related_pin] to [dict get $timing pin] $type $edge"
        set files [lmap k [::reliq::util::count [llength [dict get $job points]]] {string cat point$k.txt}]
        ::reliq::bench::check_job $ctx [dict get $job folder] $what $files
        set k 0
        foreach point [dict get $job points] {
            set value [::reliq::characterize::measure_point $ctx $job $point [file join [dict get $job folder] point$k.txt]]
            set where [format "%s at slew %.4g, load %.4g" $what [dict get $point x] [dict get $point y]]
            foreach {key table} [list delay cell_$edge slew ${edge}_transition] {
                if {![dict exists $timing $table index_1] || ![dict exists $timing $table index_2]} {
                    continue
                }
                if {![dict exists $value $key]} {
                    error "three-state check: $where: no $key was measured for the table $table"
                }
                set expected [expr {[::reliq::characterize::lookup [dict get $timing $table] [dict get $point x] [dict get $point y]] * $timeUnit}]
                lappend records [dict create name "$where $table" table $expected simulated [dict get $value $key] \
                    cell [dict get $job cell] arc [dict get $timing related_pin]-[dict get $timing pin] quantity $table \
                    slew [dict get $point x] load [dict get $point y]]
            }
            incr k
        }
    }
    return $records
}

# Check every table of the three-state outputs of a library against fresh ngspice runs between
# its grid points, with the load convention of OpenSTA: the capacitor placed is the index less
# the output's own capacitance that the library states. Returns 0 when every item passes.
proc ::reliq::threestate::main {kitname args} {
    set options [dict merge [dict create -lib [::reliq::paths::file measured_lib $kitname] \
        -dir [file join [::reliq::paths::file run_dir $kitname threestate]] -result [result_file $kitname]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-lib -dir -result}} {
            error "three-state check: unknown option $key (known: -lib -dir -result)"
        }
    }
    set file [dict get $options -lib]
    if {![file isfile $file]} {
        error "three-state check: no library $file (run make lib)"
    }
    set target [dict get $options -result]
    file delete -force $target
    set ctx [::reliq::characterize::context $kitname [list -dir [dict get $options -dir]]]

    # find the three-state cells of the library
    set names [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)} [::reliq::util::read_file $file]]
    set names [lmap {whole name} $names {set name}]
    set found [cells $file $names]
    if {[dict size $found] == 0} {
        error "three-state check: $file holds no cell with a three-state output"
    }
    puts "three-state: checking [join [dict keys $found] {, }] of [::reliq::macromodel::relative $file]"

    # a point inside every slew and load interval of each table and edge
    set requests {}
    dict for {cell pins} $found {
        set library [::reliq::liberty::file_cell $file $cell]
        foreach timing [dict get $library timing] {
            if {![dict exists $pins [dict get $timing pin]]} {
                continue
            }
            foreach edge {rise fall} {
                if {![dict exists $timing cell_$edge]} {
                    continue
                }
                set delayTable [dict get $timing cell_$edge]
                foreach pair [intervals [llength [dict get $delayTable index_1]] [llength [dict get $delayTable index_2]]] {
                    lassign $pair i j
                    lappend requests [list $cell $timing $edge [between [dict get $delayTable index_1] $i] \
                        [between [dict get $delayTable index_2] $j]]
                }
            }
        }
    }
    set jobs [check_jobs $ctx $file $requests]
    ::reliq::bench::run_jobs $ctx jobs.txt [lmap job $jobs {dict get $job folder}]
    set records [check_items $ctx $jobs]
    set items [lmap record $records {list [dict get $record name] [dict get $record table] [dict get $record simulated]}]

    # report every item and the worst
    set result [judge $items]
    foreach item $items {
        lassign $item name table simulated
        set ratio [dict get [dict get $result ratios] $name]
        puts [format "three-state: %-4s %s: table %.2f ps, ngspice %.2f ps, %.3f of the bound" \
            [expr {$ratio <= 1.0 ? "pass" : "MISS"}] $name [expr {$table * 1e12}] [expr {$simulated * 1e12}] $ratio]
    }
    puts [format "three-state: %d of %d items pass; worst %s, %.3f of the bound of 5 %% or 2 ps" \
        [expr {[llength $items] - [dict get $result misses]}] [llength $items] [dict get $result worst] [dict get $result ratio]]

    # write the verdict of every item for QA, which takes a passing arc as its reference
    set lines [list "# reliq three-state $kitname on [::reliq::macromodel::relative $file]"]
    foreach item $items record $records {
        lappend lines [list [dict get $record cell] [dict get $record arc] [expr {[dict get [dict get $result ratios] [lindex $item 0]] <= 1.0 ? "pass" : "miss"}]]
    }
    file mkdir [file dirname $target]
    ::reliq::util::write_atomic $target [join $lines \n]\n
    puts "three-state: wrote [::reliq::macromodel::relative $target]"
    return [expr {[dict get $result misses] > 0 ? 1 : 0}]
}
