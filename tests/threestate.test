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

test intervals-off-grid "the check has a point inside every slew and every load interval, off the grid in both axes, with all four corner intervals" -body {
    set rows {0.01 0.03 0.1 0.3 1.0}
    set columns {0.008 0.01 0.02 0.05 0.1 0.2}
    set pairs [::reliq::threestate::intervals [llength $rows] [llength $columns]]
    set slewIntervals [lsort -unique -integer [lmap pair $pairs {lindex $pair 0}]]
    set loadIntervals [lsort -unique -integer [lmap pair $pairs {lindex $pair 1}]]
    set offGrid 1
    foreach pair $pairs {
        lassign $pair i j
        set x [::reliq::threestate::between $rows $i]
        set y [::reliq::threestate::between $columns $j]
        if {!($x > [lindex $rows $i] && $x < [lindex $rows $i+1] && $y > [lindex $columns $j] && $y < [lindex $columns $j+1])} {
            set offGrid 0
        }
    }
    set corners [lmap corner {{0 0} {0 4} {3 0} {3 4}} {expr {$corner in $pairs}}]
    list $slewIntervals $loadIntervals $offGrid $corners [llength $pairs]
} -result {{0 1 2 3} {0 1 2 3 4} 1 {1 1 1 1} 9}

test intervals-more-slews "a table of more slew than load intervals still meets every interval of both" -body {
    set pairs [::reliq::threestate::intervals 12 4]
    list [lsort -unique -integer [lmap pair $pairs {lindex $pair 0}]] [lsort -unique -integer [lmap pair $pairs {lindex $pair 1}]]
} -result {{0 1 2 3 4 5 6 7 8 9 10} {0 1 2}}

test intervals-one "a table of two values in each axis has one point" -body {
    ::reliq::threestate::intervals 2 2
} -result {{0 0}}

test between-geometric "a point between two index values is their geometric mean" -body {
    format %.6g [::reliq::threestate::between {0.01 0.04 1.0} 0]
} -result 0.02

test intervals-small "a table of one load has no interval to check" -body {
    ::reliq::threestate::intervals 7 1
} -returnCodes error -result {a table of 7 slews and 1 loads has no interval in both axes to check}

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

puts "threestate: QA points of a three-state driver"

test qa-points "QA times ebufn_4's A to Z with TE_B held low and its enable arcs, and no disable arc" -body {
    set kit [::reliq::kit::load sky130hd]
    set ctx [dict create kit $kit liberty [::reliq::liberty::header [dict get $kit liberty]] options {-slews 1 -arcs all} \
        cells sky130_fd_sc_hd__ebufn_4 cell_nets {sky130_fd_sc_hd__ebufn_4 two_pin_ebufn}]
    lmap point [::reliq::qa::points $ctx] {
        list [dict get $point pin] [dict get $point type] [::reliq::qa::held $point] [dict get $point when] \
            [dict get $point sense] [dict get $point input] [dict get $point edge]
    }
} -result {{A combinational {TE_B 0} - positive_unate rise rise} {A combinational {TE_B 0} - positive_unate fall fall} {TE_B three_state_enable {A 0} - negative_unate fall fall} {TE_B three_state_enable {A 1} - negative_unate fall rise}}

puts "threestate: the own check's inputs"

test main-no-library "the check of a library that does not exist fails naming it" -body {
    ::reliq::threestate::main sky130hd -lib /nonexistent/reliq.lib -dir [file join [temporaryDirectory] main-none]
} -returnCodes error -result {three-state check: no library /nonexistent/reliq.lib (run make lib)}

test main-no-three-state "the check of a library without a three-state cell fails" -body {
    set file [scratch plain.lib {library (plain) {
    time_unit : "1ns";
    cell (buf) {
        pin (A) { direction : input; capacitance : 0.001; }
        pin (Y) { direction : output; function : "A"; }
    }
}
}]
    ::reliq::threestate::main sky130hd -lib $file -dir [file join [temporaryDirectory] main-plain]
} -returnCodes error -match glob -result {three-state check: */plain.lib holds no cell with a three-state output}

test own-check-read "QA reads an arc's verdict from the check's file, a miss in any item failing the arc" -body {
    set file [scratch threestate.txt "# reliq three-state\ncell A-Z pass\ncell A-Z pass\ncell TE_B-Z pass\ncell TE_B-Z miss\n"]
    set ctx [dict create kitname sky130hd threestate_file $file]
    list [::reliq::qa::own_check $ctx {cell A-Z}] [::reliq::qa::own_check $ctx {cell TE_B-Z}]
} -result {1 0}

test own-check-garbled "a garbled line of the check's file fails naming the line" -body {
    set file [scratch garbled.txt "cell A-Z pass\ncell A-Z maybe\n"]
    ::reliq::qa::own_check [dict create kitname sky130hd threestate_file $file] {cell A-Z}
} -returnCodes error -match glob -result {qa: */garbled.txt:2: 'cell A-Z maybe' is not CELL ARC pass|miss}

test own-check-missing "a missing check file or arc fails" -body {
    set file [scratch other.txt "cell A-Z pass\n"]
    list [catch {::reliq::qa::own_check [dict create kitname sky130hd threestate_file /nonexistent/threestate.txt] {cell A-Z}} message] $message \
        [catch {::reliq::qa::own_check [dict create kitname sky130hd threestate_file $file] {cell TE_B-Z}} message] [string match "*holds no result of cell TE_B-Z" $message]
} -result {1 {qa: no /nonexistent/threestate.txt; run reliq three-state sky130hd first} 1 1}

puts "threestate: the check on a library with a wrong table (runs ngspice)"

# The committed library with ebufn_4's A to Z cell_rise 6 % slow everywhere must fail the check,
# and the same library unchanged must pass it.
test main-planted-table "a Z table 6 % off fails the check at each of its points, the committed one passes" -body {
    set committed [::reliq::paths::file committed_lib sky130hd]
    set text [::reliq::util::read_file $committed]
    set start [::reliq::liberty::find_cell $text sky130_fd_sc_hd__ebufn_4]
    set at [string first {cell_rise ("delay_sky130_fd_sc_hd__ebufn_4")} $text $start]
    set open [string first "values (" $text $at]
    set close [string first ");" $text $open]
    set values [string range $text $open $close]
    set scaled [regsub -all {[0-9]+\.[0-9]+(?:e[-+]?[0-9]+)?} $values {[format %.7g [expr {\0 * 1.06}]]}]
    set text [string replace $text $open $close [subst -nobackslashes -novariables $scaled]]
    set planted [scratch planted.lib $text]
    set results {}
    foreach {name file} [list planted $planted committed $committed] {
        set code [::reliq::threestate::main sky130hd -lib $file -dir [file join [temporaryDirectory] check-$name] \
            -result [file join [temporaryDirectory] $name.txt]]
        set misses [regexp -all -line {^\S+ A-Z miss$} [::reliq::util::read_file [file join [temporaryDirectory] $name.txt]]]
        lappend results $code $misses
    }
    foreach timing [dict get [::reliq::liberty::file_cell $committed sky130_fd_sc_hd__ebufn_4] timing] {
        if {[dict get $timing related_pin] eq "A"} {
            set table [dict get $timing cell_rise]
        }
    }
    set points [llength [::reliq::threestate::intervals [llength [dict get $table index_1]] [llength [dict get $table index_2]]]]
    puts "threestate: the planted table missed at [lindex $results 1] of its $points points"
    list [lindex $results 0] [expr {[lindex $results 1] == $points}] {*}[lrange $results 2 3]
} -result {1 1 0 0}

puts "threestate: Z capacitance against a second ngspice run (runs ngspice)"

# ngspice's own integral of Z's source current, 100 ns after a ramp with TE_B high, for each
# level of A and each edge, against the committed library's values
test z-capacitance-second-run "Z's capacitance in the committed library equals ngspice's own integral within 1 %" -body {
    set kit [::reliq::kit::load sky130hd]
    set header [::reliq::liberty::header [dict get $kit liberty]]
    set netlist [::reliq::paths::file extracted sky130_fd_sc_hd__ebufn_4]
    set lines [list "* Z capacitance of ebufn_4 with the driver off" [::reliq::kit::deck_header $kit $header] ".include $netlist" \
        ".option method=gear reltol=1e-4 chgtol=1e-17" "Vsupply vdd 0 {vdd}" "Vhigh high 0 {vdd}"]
    foreach a {0 1} {
        foreach {edge from to} {r 0 1 f 1 0} {
            lappend lines "Vz$a$edge z$a$edge 0 pwl(0 {$from*vdd} 1n {$from*vdd} 1.2n {$to*vdd})" \
                "X$a$edge [expr {$a ? "high" : "0"}] high 0 0 vdd vdd z$a$edge sky130_fd_sc_hd__ebufn_4"
        }
    }
    lappend lines .control "tran 5p 101.2n 0 1n"
    foreach name {0r 1r 0f 1f} {
        lappend lines "let q$name = integ(-i(vz$name))" "meas tran c$name find q$name at=101.2n"
    }
    lappend lines .endc .end
    set folder [file join [temporaryDirectory] zcap]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::reliq::kit::spiceinit $kit]
    close $channel
    set log [exec sh -c "cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1"]
    foreach name {0r 1r 0f 1f} {
        if {![regexp -line "^c$name\\s*=\\s*(\\S+)" $log -> charge]} {
            error "ngspice gave no c$name: $log"
        }
        set charges($name) $charge
    }
    set vdd [dict get $header nom_voltage]
    set rise [expr {(abs($charges(0r)) + abs($charges(1r))) / 2.0 / $vdd}]
    set fall [expr {(abs($charges(0f)) + abs($charges(1f))) / 2.0 / $vdd}]
    set library [::reliq::liberty::file_cell [::reliq::paths::file committed_lib sky130hd] sky130_fd_sc_hd__ebufn_4]
    set capUnit [dict get [::reliq::liberty::header [::reliq::paths::file committed_lib sky130hd]] cap_unit]
    set z [dict get $library pins Z]
    puts [format "threestate: Z with the driver off: ngspice integral %.4g fF rise, %.4g fF fall; library %.4g fF, %.4g fF" \
        [expr {$rise * 1e15}] [expr {$fall * 1e15}] [expr {[dict get $z rise_capacitance] * $capUnit * 1e15}] [expr {[dict get $z fall_capacitance] * $capUnit * 1e15}]]
    list [expr {abs([dict get $z rise_capacitance] * $capUnit / $rise - 1) < 0.01}] [expr {abs([dict get $z fall_capacitance] * $capUnit / $fall - 1) < 0.01}]
} -result {1 1}

finish
