# Check of three-state tables

namespace eval ::reliq::threestate {
    # the share along an interval of each point of the check
    variable share 0.5
}

# the file of the last check's verdicts, one line CELL ARC pass|miss per item
proc ::reliq::threestate::result_file {kitname} {
    file join [::reliq::paths::file lib_dir $kitname] threestate.txt
}

# Points of the check on a table's index, as {slew-interval load-interval}: off the grid in both
# axes, the last interval of each axis with the first of the other, and both last intervals.
proc ::reliq::threestate::intervals {rows columns} {
    if {$rows < 3 || $columns < 3} {
        error "a table of $rows slews and $columns loads is too small for a check between its points"
    }
    set lastRow [expr {$rows - 2}]
    set lastColumn [expr {$columns - 2}]
    return [list [list 1 2] [list 0 $lastColumn] [list $lastRow 0] [list $lastRow $lastColumn]]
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

# the plan arc and input edge that simulate a library timing group's output edge
proc ::reliq::threestate::arc_of {plan timing edge} {
    set type [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
    foreach arc [dict get $plan arcs] {
        if {[dict get $arc pin] ne [dict get $timing related_pin] || [dict get $arc output] ne [dict get $timing pin]
                || [::reliq::characterize::arc_type $arc] ne $type} {
            continue
        }
        foreach inputEdge [::reliq::characterize::input_edges $arc] {
            if {[::reliq::characterize::arc_output_edge $arc $inputEdge] eq $edge} {
                return [list $arc $inputEdge]
            }
        }
    }
    error "three-state check: [dict get $plan cell] has no arc that simulates the $type $edge table from [dict get $timing related_pin]"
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
    set timeUnit [dict get $ctx liberty time_unit]
    set capUnit [dict get $ctx liberty cap_unit]

    # find the three-state cells of the library
    set names [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^")\s]+)} [::reliq::util::read_file $file]]
    set names [lmap {whole name} $names {set name}]
    set found [cells $file $names]
    if {[dict size $found] == 0} {
        error "three-state check: $file holds no cell with a three-state output"
    }
    puts "three-state: checking [join [dict keys $found] {, }] of [::reliq::macromodel::relative $file]"

    # write one deck per table edge, with the points of the check
    set jobs {}
    dict for {cell pins} $found {
        set plan [::reliq::characterize::plan $ctx $cell]
        set library [::reliq::liberty::file_cell $file $cell]
        dict for {pin values} $pins {
            foreach edge {rise fall} {
                if {![dict exists $values ${edge}_capacitance]} {
                    error "three-state check: $file: $cell $pin has no ${edge}_capacitance"
                }
                dict set plan output_caps $pin $edge [expr {[dict get $values ${edge}_capacitance] * $capUnit}]
            }
        }
        set k 0
        foreach timing [dict get $library timing] {
            if {![dict exists $pins [dict get $timing pin]]} {
                continue
            }
            foreach edge {rise fall} {
                if {![dict exists $timing cell_$edge]} {
                    continue
                }
                set delayTable [dict get $timing cell_$edge]
                lassign [arc_of $plan $timing $edge] arc inputEdge
                set points {}
                foreach pair [intervals [llength [dict get $delayTable index_1]] [llength [dict get $delayTable index_2]]] {
                    lassign $pair i j
                    set x [between [dict get $delayTable index_1] $i]
                    set y [between [dict get $delayTable index_2] $j]
                    set point [lindex [::reliq::characterize::points $ctx $plan $arc $inputEdge $edge [list $x] [list $y]] 0]
                    lappend points [dict replace $point i $i j $j x $x y $y]
                }
                set job [::reliq::characterize::arc_job $ctx $plan $arc $inputEdge $points .check$k]
                dict set job cell $cell
                dict set job timing $timing
                dict set job edge $edge
                lappend jobs $job
                incr k
            }
        }
    }
    ::reliq::bench::run_jobs $ctx jobs.txt [lmap job $jobs {dict get $job folder}]

    # measure and judge every point
    set items {}
    set arcs {}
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
                lappend items [list "$where $table" $expected [dict get $value $key]]
                lappend arcs [list [dict get $job cell] [dict get $timing related_pin]-[dict get $timing pin]]
            }
            incr k
        }
    }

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
    foreach item $items arc $arcs {
        lappend lines [list {*}$arc [expr {[dict get [dict get $result ratios] [lindex $item 0]] <= 1.0 ? "pass" : "miss"}]]
    }
    file mkdir [file dirname $target]
    ::reliq::util::write_atomic $target [join $lines \n]\n
    puts "three-state: wrote [::reliq::macromodel::relative $target]"
    return [expr {[dict get $result misses] > 0 ? 1 : 0}]
}
