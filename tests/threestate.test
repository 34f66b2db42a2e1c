# Three-state tests

source [file join [file dirname [info script]] helpers.tcl]

puts "threestate: arcs of a three-state output"

set ebufnFunction [::reliq::logic::parse A]
set ebufnEnable [::reliq::logic::parse TE_B]

test arcs-ebufn "ebufn's arcs: A to Z with TE_B low and no when, an enable and a disable arc from TE_B per level of A" -body {
    lmap arc [::reliq::characterize::three_state_arcs Z $ebufnFunction $ebufnEnable {A TE_B}] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc state] [dict get $arc fixed] [dict get $arc sense] \
            [::reliq::characterize::input_edges $arc] [::reliq::characterize::arc_output_edge $arc [lindex [::reliq::characterize::input_edges $arc] 0]]
    }
} -result {{A combinational {} {TE_B 0} positive_unate {rise fall} rise} {TE_B three_state_enable {A 0} {} negative_unate fall fall} {TE_B three_state_disable {A 0} {} positive_unate rise rise} {TE_B three_state_enable {A 1} {} negative_unate fall rise} {TE_B three_state_disable {A 1} {} positive_unate rise fall}}

test arcs-active-high "an active-high enable (three_state !EN) turns the output on with a rise and off with a fall" -body {
    lmap arc [::reliq::characterize::three_state_arcs Z $ebufnFunction [::reliq::logic::parse !EN] {A EN}] {
        list [dict get $arc type] [dict get $arc fixed] [dict get $arc sense] [::reliq::characterize::input_edges $arc]
    }
} -result {{combinational {EN 1} positive_unate {rise fall}} {three_state_enable {} positive_unate rise} {three_state_disable {} negative_unate fall} {three_state_enable {} positive_unate rise} {three_state_disable {} negative_unate fall}}

test arcs-unknown-input "a three_state that reads a pin the cell lacks fails naming it" -body {
    ::reliq::characterize::three_state_arcs Z $ebufnFunction [::reliq::logic::parse OE] {A TE_B}
} -returnCodes error -result {three-state output Z reads OE, which is not an input of the cell}

puts "threestate: points of the check between grid points"

test intervals-off-grid "the check's points lie off the grid in both axes, with the last interval of each axis" -body {
    set rows {0.01 0.03 0.1 0.3 1.0}
    set columns {0.008 0.01 0.02 0.05 0.1 0.2}
    set points {}
    foreach pair [::reliq::threestate::intervals [llength $rows] [llength $columns]] {
        lassign $pair i j
        set x [::reliq::threestate::between $rows $i]
        set y [::reliq::threestate::between $columns $j]
        lappend points [list $i $j [expr {$x > [lindex $rows $i] && $x < [lindex $rows $i+1]}] \
            [expr {$y > [lindex $columns $j] && $y < [lindex $columns $j+1]}]]
    }
    set points
} -result {{1 2 1 1} {0 4 1 1} {3 0 1 1} {3 4 1 1}}

test between-geometric "a point between two index values is their geometric mean" -body {
    format %.6g [::reliq::threestate::between {0.01 0.04 1.0} 0]
} -result 0.02

test intervals-small "a table of two loads has no point between its points to spare" -body {
    ::reliq::threestate::intervals 7 2
} -returnCodes error -result {a table of 7 slews and 2 loads is too small for a check between its points}

test lookup-check-point "the table value at a check point is bilinear on a table whose corners all differ" -body {
    set table {index_1 {1.0 2.0 4.0} index_2 {10.0 20.0 40.0} values {{1.0 2.0 5.0} {3.0 7.0 11.0} {13.0 17.0 29.0}}}
    # last interval of both axes, at a quarter along slew and three quarters along load
    format %.6g [::reliq::characterize::lookup $table 2.5 35.0]
} -result [format %.6g [expr {0.75 * 0.25 * 7.0 + 0.75 * 0.75 * 11.0 + 0.25 * 0.25 * 17.0 + 0.25 * 0.75 * 29.0}]]

puts "threestate: judging the items against the bound"

test judge-past-limit "an error just past 5 % misses and one just inside passes" -body {
    set result [::reliq::threestate::judge [list {inside 104.99e-12 100e-12} {past 105.01e-12 100e-12}]]
    list [dict get $result misses] [dict get $result worst]
} -result {1 past}

test judge-floor "under 40 ps the bound is 2 ps: 2.01 ps off misses, 1.99 ps passes" -body {
    set result [::reliq::threestate::judge [list {short 21.99e-12 20e-12} {long 17.99e-12 20e-12}]]
    list [dict get $result misses] [dict get $result worst] [expr {[dict get $result ratio] > 1.0}]
} -result {1 long 1}

test judge-worst-orders "the worst item is found in both orders of two unequal items" -body {
    set a {a 102e-12 100e-12}
    set b {b 96e-12 100e-12}
    list [dict get [::reliq::threestate::judge [list $a $b]] worst] [dict get [::reliq::threestate::judge [list $b $a]] worst]
} -result {b b}

test judge-garbled "a value that is no number fails naming its item" -body {
    ::reliq::threestate::judge [list {good 1e-10 1e-10} {bad 1e-10 nan}]
} -returnCodes error -result {three-state check: bad: 'nan' is not a finite number}

test judge-shape "an item that is not {name table simulated} fails" -body {
    ::reliq::threestate::judge [list {lonely 1e-10}]
} -returnCodes error -result {three-state check: item 'lonely 1e-10' is not {name table simulated}}

test judge-empty "no item to judge fails" -body {
    ::reliq::threestate::judge {}
} -returnCodes error -result {three-state check: no item to judge}

puts "threestate: the disable fixture's delay"

set ctx [dict create vdd 1.0 liberty {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0}]

# an input rising through 0.5 V at 1 ns, and Z rising from 0.02 V by 0.02 V a ns after 1 ns
set times {0 0.5e-9 1e-9 1.5e-9 2e-9 5e-9 10e-9}
set input {0 0 0.5 1 1 1 1}
set output {0.02 0.02 0.02 0.03 0.04 0.1 0.2}

test disable-hand "a disable delay is the time to a move of 10 % of the supply, by hand 5 ns" -body {
    set value [::reliq::characterize::disable_delay $ctx {input rise output rise} here $times $input $output]
    format %.4g [dict get $value delay]
} -result 5e-09

test disable-held "a driver that holds Z more than 10 % from its rail fails" -body {
    ::reliq::characterize::disable_delay $ctx {input rise output rise} here $times $input [lmap v $output {expr {$v + 0.09}}]
} -returnCodes error -result {here: the driver holds Z at 0.11 V against the fixture, more than 10.0 % of the supply from its rail}

test disable-never "a Z that never moves 10 % fails naming its level" -body {
    ::reliq::characterize::disable_delay $ctx {input rise output rise} here $times $input [lrepeat 7 0.02]
} -returnCodes error -result {here: Z never moves 10.0 % of the supply from 0.02 V before 10e-9 s}

test disable-edges "a fall from 1 V is timed on the falling side, in both directions of the fixture" -body {
    set value [::reliq::characterize::disable_delay $ctx {input rise output fall} here $times $input [lmap v $output {expr {1.0 - $v}}]]
    format %.4g [dict get $value delay]
} -result 5e-09

puts "threestate: the kit's tables and the library's three-state pins"

test shipped-scalar "the shipped ebufn_4 reads with its scalar disable transitions, and a disable arc sizes on its delay alone" -body {
    set kit [::reliq::kit::load sky130hd]
    set shipped [::reliq::liberty::cell [dict get $kit liberty] sky130_fd_sc_hd__ebufn_4]
    set disable {}
    foreach timing [dict get $shipped timing] {
        if {[dict exists $timing timing_type] && [dict get $timing timing_type] eq "three_state_disable"} {
            set disable $timing
        }
    }
    set plan [dict create cell sky130_fd_sc_hd__ebufn_4 shipped $shipped]
    set tables [::reliq::characterize::kit_tables $plan TE_B Z rise three_state_disable]
    list [dict get $shipped pins Z three_state] [dict get $disable rise_transition values] [dict exists $disable rise_transition index_1] \
        [llength $tables] [lindex $tables 0 1]
} -result {(TE_B) 0.0 0 1 {}}

test library-cells "the three-state pins of a library are found, and only those" -body {
    set file [scratch tri.lib {library (tri) {
    cell (buf) {
        pin (A) { direction : input; capacitance : 0.001; }
        pin (Y) { direction : output; function : "A"; }
    }
    cell (tbuf) {
        pin (A) { direction : input; capacitance : 0.001; }
        pin (EN) { direction : input; capacitance : 0.001; }
        pin (Z) { direction : output; function : "A"; three_state : "!EN"; capacitance : 0.007; rise_capacitance : 0.0071; fall_capacitance : 0.0069; }
    }
}
}]
    set found [::reliq::threestate::cells $file {buf tbuf}]
    list [dict keys $found] [dict keys [dict get $found tbuf]] [dict get $found tbuf Z three_state] [dict get $found tbuf Z rise_capacitance]
} -result {tbuf Z !EN 0.0071}

finish
