# QA attribution tests

source [file join [file dirname [info script]] helpers.tcl]

set scratch [file join [temporaryDirectory] qa]
file mkdir $scratch
set kit [::reliq::kit::load sky130hd]
set measured [::reliq::paths::file measured_lib sky130hd]

# write a file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of a Liberty with the values of the named table groups scaled
proc scaled_liberty {source name groups factor} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set out {}
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s*\(\"[^\"]*\"\)\s*\{} $line -> group]} {
            set inside [expr {$group in $groups}]
        }
        if {$inside && [regexp {values|^\s*\"} $line] && ![regexp {index_} $line]} {
            set line [regsub -all {(-?[0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?)} $line "\[expr {\\1 * $factor}\]"]
            set line [subst -nobackslashes -novariables $line]
        }
        if {$inside && [regexp {^\s*\}\s*$} $line]} {
            set inside 0
        }
        lappend out $line
    }
    write_file $name [join $out \n]
}

# an arcs report in which every delay and slew item of the given arcs passed
proc passing_report {name arcs} {
    set items {}
    foreach arc $arcs {
        lassign $arc cell pin
        foreach kind {delay slew} {
            lappend items "{\"name\": \"$cell/ss_n40C_1v28/$kind/$pin/rise\", \"status\": \"pass\", \"text\": \"\"}"
        }
    }
    write_file $name "{\"checks\": {\"arcs\": {\"items\": \[[join $items {, }]\]}}}"
}

puts "qa: the verdict of one quantity (findings R27 and R28)"

test verdict-r27 "truth 300, shipped 320, measured 240: table +80 and load model -60 are both past the bound" -body {
    set result [::reliq::qa::verdict 300e-12 320e-12 240e-12 0.0]
    list [dict get $result verdict] [format %.0f [expr {[dict get $result table] * 1e12}]] \
        [format %.0f [expr {[dict get $result load] * 1e12}]] [format %.0f [expr {[dict get $result total] * 1e12}]]
} -result {both 80 -60 20}

test verdict-table-only "a table error just past the bound with the load model inside is table" -body {
    dict get [::reliq::qa::verdict 1000e-12 1050.1e-12 1000e-12 0.0] verdict
} -result table

test verdict-table-inside "a table error just inside the bound agrees" -body {
    dict get [::reliq::qa::verdict 1000e-12 1049.9e-12 1000e-12 0.0] verdict
} -result agree

test verdict-load-both-signs "a load-model error just past the bound is load_model above and below the truth" -body {
    list [dict get [::reliq::qa::verdict 1000e-12 1050.1e-12 1050.1e-12 0.0] verdict] \
        [dict get [::reliq::qa::verdict 1000e-12 949.9e-12 949.9e-12 0.0] verdict]
} -result {load_model load_model}

test verdict-r28 "truth 1000, measured 1045, shipped 1060: the measured table's own error at C_eff is subtracted" -body {
    # the bound is 50 ps, so a leftover reference error over 10 ps is undetermined
    list [dict get [::reliq::qa::verdict 1000e-12 1060e-12 1045e-12 45e-12] verdict] \
        [dict get [::reliq::qa::verdict 1000e-12 1060e-12 1045e-12 9.9e-12] verdict] \
        [dict get [::reliq::qa::verdict 1000e-12 1060e-12 1045e-12 10.1e-12] verdict] \
        [format %.1f [expr {[dict get [::reliq::qa::verdict 1000e-12 1060e-12 1045e-12 9.9e-12] load] * 1e12}]]
} -result {undetermined agree undetermined 35.1}

test verdict-r28-moves "subtracting the reference moves a load-model verdict to agree" -body {
    list [dict get [::reliq::qa::verdict 1000e-12 1058e-12 1058e-12 0.0] verdict] \
        [dict get [::reliq::qa::verdict 1000e-12 1058e-12 1058e-12 9e-12] verdict]
} -result {load_model agree}

test verdict-floor "below 40 ps the bound is 2 ps" -body {
    list [dict get [::reliq::qa::verdict 20e-12 22.1e-12 20e-12 0.0] verdict] \
        [dict get [::reliq::qa::verdict 20e-12 21.9e-12 20e-12 0.0] verdict]
} -result {table agree}

puts "qa: STA output and C_eff"

test sta-parse "rows of the STA script come back per point and pin in seconds" -body {
    set file [write_file sta.csv "id,pin,arrival,slew\n1,u0/Y,0.25,0.1\n1,u1/A,0.3,0.12\n"]
    dict map {pin values} [dict get [::reliq::qa::parse_sta $file 1e-9] 1] {lmap value $values {format %.4g $value}}
} -result {u0/Y {2.5e-10 1e-10} u1/A {3e-10 1.2e-10}}

foreach {name text message} {
    garbled "id,pin,arrival,slew\n1,u0/Y,0.25\n" {*sta.csv:2: 3 fields, expected 4: 1,u0/Y,0.25}
    empty "id,pin,arrival,slew\n1,u0/Y,,0.1\n" {*sta.csv:2: STA value '' of u0/Y is not a number}
    nan "id,pin,arrival,slew\n1,u0/Y,NaN,0.1\n" {*sta.csv:2: STA value 'NaN' of u0/Y is not a number}
    header "point,pin,arrival,slew\n" {*sta.csv:1: header 'point,pin,arrival,slew' is not id,pin,arrival,slew}
} {
    test sta-parse-$name "a $name STA row fails naming file and line" -body {
        ::reliq::qa::parse_sta [write_file $name/sta.csv [subst -nocommands -novariables $text]] 1e-9
    } -returnCodes error -match glob -result $message
}

test sta-missing-value "a point or pin that STA gave no value for fails" -body {
    set sta [dict create shipped [dict create 1 [dict create u0/Y {1e-10 2e-10}]]]
    list [::reliq::qa::sta_value $sta shipped 1 u0/Y] [catch {::reliq::qa::sta_value $sta shipped 1 u1/A} message] $message
} -result {{1e-10 2e-10} 1 {qa: STA gives no shipped value for point 1 at u1/A}}

test sta-log-warning "a warning in the STA log fails the job" -body {
    set folder [file join $scratch warned]
    write_file warned/sta.rc "0\n"
    write_file warned/sta.log "Warning 366: run.tcl line 3, port 'x' not found.\n"
    write_file warned/sta.csv "id,pin,arrival,slew\n"
    ::reliq::qa::sta_read [dict create liberty {time_unit 1e-9}] [dict create folder $folder]
} -returnCodes error -match glob -result {*sta.log:1: Warning 366*}

test sta-missing-file "an STA job that wrote no rows fails" -body {
    set folder [file join $scratch nofile]
    write_file nofile/sta.rc "0\n"
    write_file nofile/sta.log ""
    ::reliq::qa::sta_read [dict create liberty {time_unit 1e-9}] [dict create folder $folder]
} -returnCodes error -match glob -result {*nofile: sta wrote no sta.csv}

# a delay table rising with load, with all corners different
set delay_table [dict create index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{0.1 0.2 1.1} {0.15 0.26 1.2}}]
set slew_table [dict create index_1 {0.01 0.1} index_2 {0.001 0.01 0.1} values {{0.05 0.15 1.0} {0.07 0.17 1.05}}]
set tables [dict create {c A - fall} [list $delay_table $slew_table 1e-9 1e-12]]

test ceff-inverse "C_eff is the load at which the table gives STA's delay, in the last interval too" -body {
    set point [dict create cell c pin A state {} edge fall slew 0.01e-9]
    lassign [::reliq::qa::ceff $tables $point 0.65e-9] load delay slew
    list [format %.6g [expr {$load * 1e15}]] [format %.6g [expr {$delay * 1e9}]] [format %.6g [expr {$slew * 1e9}]]
} -result {55 0.65 0.575}

test ceff-off-grid-slew "between slews both axes interpolate" -body {
    set point [dict create cell c pin A state {} edge fall slew 0.055e-9]
    lassign [::reliq::qa::ceff $tables $point 0.23e-9] load
    # at slew 0.055 the row is halfway: {0.125 0.23 1.15}, so 0.23 is the second load
    format %.6g [expr {$load * 1e15}]
} -result 10

test ceff-outside "a delay past the table's last load gives no C_eff" -body {
    ::reliq::qa::ceff $tables [dict create cell c pin A state {} edge fall slew 0.01e-9] 1.2e-9
} -result {}

test ceff-no-table "an arc without a measured table fails" -body {
    ::reliq::qa::ceff $tables [dict create cell c pin B state {} edge fall slew 0.01e-9] 0.5e-9
} -returnCodes error -result {qa: the measured library has no table for c B - fall}

puts "qa: one OpenSTA value by a hand lookup (runs sta)"

test sta-lumped-hand "OpenSTA's lumped_cap delay at an on-grid slew and load equals the shipped table entry" -body {
    set shipped [::reliq::liberty::cell [dict get $kit liberty] sky130_fd_sc_hd__inv_1]
    set table [dict get [lindex [dict get $shipped timing] 0] cell_fall]
    set slew [lindex [dict get $table index_1] 3]
    set load [lindex [dict get $table index_2] 4]
    set entry [lindex [dict get $table values] 3 4]
    set verilog [write_file hand/hand.v "module hand (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y));\nendmodule\n"]
    set script [write_file hand/run.tcl [join [list \
        "read_liberty [dict get $kit liberty]" "read_verilog $verilog" "link_design hand" \
        "set_delay_calculator lumped_cap" "create_clock -name c -period 1000" \
        {set_input_delay 0 -clock c [get_ports a]} "set_input_transition $slew \[get_ports a\]" \
        "set_load $load \[get_ports y\]" \
        {sta::redirect_string_begin} {report_checks -unconstrained -format end} {sta::redirect_string_end} \
        {puts "arrival [get_property [get_pins u0/Y] arrival_max_fall]"}] \n]]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    if {![regexp {arrival (\S+)} $output -> arrival]} {
        error "no arrival in: $output"
    }
    puts "qa: inv_1 cell_fall at slew $slew ns, load $load pF: table $entry ns, OpenSTA $arrival ns"
    # OpenSTA prints six decimals, so half a unit in the sixth is the rounding
    expr {abs($arrival - $entry) <= 5e-7 + 1e-12}
} -result 1

puts "qa: crafted cases through the whole sweep (runs sta and ngspice)"

# a case net of one resistor to a heavily loaded sink: one dominant pole of 20 kOhm and 50 fF
proc pole_case {folder} {
    file mkdir $folder
    set net [dict create name pole ports {u0_Y u1_A} pins {u0:Y u1:A} \
        res {{u0_Y u1_A 20000.0}} cap {{u0_Y 0.5e-15} {u1_A 50e-15}}]
    ::reliq::netlist::write_sp $net [file join $folder pole.sp] "written by tests/qa.test"
    ::reliq::netlist::write_spef $net [file join $folder pole.spef] \
        {c_unit FF r_unit OHM driver_cell sky130_fd_sc_hd__inv_1 receiver_cell sky130_fd_sc_hd__inv_1}
    ::reliq::netlist::write_v $net [file join $folder pole.v] {header "written by tests/qa.test" \
        driver_cell sky130_fd_sc_hd__inv_1 driver_inputs A receiver_cell sky130_fd_sc_hd__inv_1 receiver_output Y}
    return $folder
}

# the verdicts of a QA run's rows at one role and quantity
proc verdicts_of {rows role quantity} {
    set columns [::reliq::qa::columns]
    set found {}
    foreach row $rows {
        if {[lindex $row [lsearch $columns role]] eq $role && [lindex $row [lsearch $columns quantity]] eq $quantity} {
            lappend found [lindex $row [lsearch $columns verdict]]
        }
    }
    return $found
}

set report [passing_report arcs.json {{sky130_fd_sc_hd__inv_1 A-Y}}]

known_miss c2-slew-table "a shipped slew table 58 % low on a net with a 1 ns pole gives table at the sink, not load model" {
    set cases [pole_case [file join $scratch c2-cases]]
    set crafted [scaled_liberty $measured c2.lib {rise_transition fall_transition} 0.42]
    set ctx [::reliq::qa::context sky130hd [list -cells sky130_fd_sc_hd__inv_1 -arcs first -slews 1 \
        -cases $cases -shipped_lib $crafted -calculators {} -arcs_report $report \
        -dir [file join $scratch c2-run] -out [file join $scratch c2-out]]]
    set result [::reliq::qa::run $ctx]
    set verdicts [verdicts_of [dict get $result rows] sink delay]
    puts "qa: c2: sink delay verdicts $verdicts, sink slew verdicts [verdicts_of [dict get $result rows] sink slew]"
    list [dict size [dict get $result failures]] [lsort -unique $verdicts]
} {0 table}

test scaled-measured "a measured library scaled by 1.05 is never blamed on the load model of a lumped net" -body {
    set cases [file join $scratch scaled-cases]
    file mkdir $cases
    set net [dict create name lumped ports {u0_Y u1_A} pins {u0:Y u1:A} \
        res {{u0_Y u1_A 0.01}} cap {{u0_Y 25e-15} {u1_A 25e-15}}]
    ::reliq::netlist::write_sp $net [file join $cases lumped.sp] "written by tests/qa.test"
    ::reliq::netlist::write_spef $net [file join $cases lumped.spef] \
        {c_unit FF r_unit OHM driver_cell sky130_fd_sc_hd__inv_1 receiver_cell sky130_fd_sc_hd__inv_1}
    ::reliq::netlist::write_v $net [file join $cases lumped.v] {header "written by tests/qa.test" \
        driver_cell sky130_fd_sc_hd__inv_1 driver_inputs A receiver_cell sky130_fd_sc_hd__inv_1 receiver_output Y}
    set scaled [scaled_liberty $measured scaled.lib {cell_rise cell_fall rise_transition fall_transition} 1.05]
    set ctx [::reliq::qa::context sky130hd [list -cells sky130_fd_sc_hd__inv_1 -arcs first -slews 3 \
        -cases $cases -measured_lib $scaled -calculators {} -arcs_report $report \
        -dir [file join $scratch scaled-run] -out [file join $scratch scaled-out]]]
    set result [::reliq::qa::run $ctx]
    set verdicts {}
    foreach role {driver sink} {
        foreach quantity {delay slew} {
            lappend verdicts {*}[verdicts_of [dict get $result rows] $role $quantity]
        }
    }
    puts "qa: scaled: verdicts $verdicts"
    list [dict size [dict get $result failures]] [expr {"load_model" in $verdicts || "both" in $verdicts}]
} -result {0 0}

puts "qa: one full-net delay at a step ceiling four times tighter (runs ngspice)"

test ceiling-quarter "one full-net delay and slew agree within 0.5 % at a quarter of the step ceiling" -body {
    set ctx [::reliq::qa::context sky130hd [list -cells sky130_fd_sc_hd__mux2i_1 -arcs first -slews 1 \
        -nets line_long -calculators {} -arcs_report [passing_report arcs2.json {{sky130_fd_sc_hd__mux2i_1 A0-Y}}] \
        -dir [file join $scratch ceiling-run] -out [file join $scratch ceiling-out]]]
    set point [lindex [::reliq::qa::points $ctx] 0]
    set values {}
    foreach {name share} {coarse 1.0 fine 0.25} {
        set window [::reliq::qa::window $ctx $point 8e-9 2e-9]
        set run [dict merge $window [dict create id 1 ceiling [expr {[dict get $window ceiling] * $share}]]]
        dict set ctx root [file join $scratch ceiling-$name]
        file mkdir [dict get $ctx root]
        set job [::reliq::qa::spice_job $ctx $point [list $run] line_long]
        ::reliq::bench::run_jobs $ctx jobs.txt [list [dict get $job folder]]
        lappend values [dict get [::reliq::qa::spice_measure $ctx $job $run $point] u1_A]
    }
    lassign $values coarse fine
    puts [format "qa: line_long sink u1_A: delay %.3f / %.3f ps, slew %.3f / %.3f ps" \
        [expr {[lindex $coarse 0] * 1e12}] [expr {[lindex $fine 0] * 1e12}] [expr {[lindex $coarse 1] * 1e12}] [expr {[lindex $fine 1] * 1e12}]]
    list [expr {abs([lindex $coarse 0] / [lindex $fine 0] - 1) < 5e-3}] [expr {abs([lindex $coarse 1] / [lindex $fine 1] - 1) < 5e-3}]
} -result {1 1}

test spice-missing "a missing or garbled ngspice data file fails its point" -body {
    set job [dict create folder [file join $scratch nospice] ports {out}]
    file mkdir [dict get $job folder]
    set run [dict create id 7 stop 1e-9]
    set point [dict create input rise edge fall]
    set first [list [catch {::reliq::qa::spice_measure [dict create vdd 1.28] $job $run $point} message] $message]
    write_file nospice/point7.txt "0 0 0 1\n1e-9 x 1e-9 0\n"
    set second [list [catch {::reliq::qa::spice_measure [dict create vdd 1.28] $job $run $point} message] $message]
    list $first $second
} -match glob -result {{1 {*point7.txt: no such file}} {1 {*point7.txt:2: 'x' is not a number}}}

test points-slews "three input slews are the ends and the middle of the kit's index" -body {
    set ctx [::reliq::qa::context sky130hd [list -cells sky130_fd_sc_hd__inv_1 -arcs first -nets two_pin \
        -dir [file join $scratch points-run] -out [file join $scratch points-out]]]
    lsort -unique -real [lmap point [::reliq::qa::points $ctx] {format %.6g [expr {[dict get $point slew] * 1e9}]}]
} -result {0.01 0.223607 5}

test options-bad "an unknown option or a bad count fails" -body {
    list [catch {::reliq::qa::context sky130hd {-colour red}} first] $first \
        [catch {::reliq::qa::context sky130hd {-slews 0}} second] $second
} -result {1 {qa: unknown option -colour (known: -cells -nets -arcs -slews -dir -out -measured_lib -shipped_lib -calculators -arcs_report -cases)} 1 {qa: -slews must be a count of at least 1, not '0'}}

finish
