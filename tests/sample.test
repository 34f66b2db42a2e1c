# Library sample of CI, nets of each driver and kits side by side

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error}

# a small library of two cells in the layout that the writer gives
proc small_library {cells {value 1.0}} {
    set lines [list "/* small: measured by RELIQ with ngspice from the netlists of [join $cells {, }]." \
        "   Written by a test. */" "library (\"small\") \{" "    time_unit : \"1ns\";"]
    foreach cell $cells {
        lappend lines "    lu_table_template (\"delay_$cell\") \{" "        index_1 (\"1, 2\");" "    \}" \
            "    power_lut_template (\"energy_$cell\") \{" "        index_1 (\"1, 2\");" "    \}"
    }
    foreach cell $cells {
        lappend lines "    cell (\"$cell\") \{" "        area : 2;" "        pin (\"Y\") \{" \
            "            cell_rise (\"delay_$cell\") \{ values (\"$value, 2.5\"); \}" "        \}" "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

puts "sample: comparing the groups of one cell"

test compare-equal {a cell compared with itself differs by nothing} -body {
    set text [small_library {a b}]
    ::reliq::libwriter::compare_cell a one.lib $text two.lib $text
} -result 0.0

test compare-just-past {a value 1.01 % away is past the 1 % of the rebuilt check} -body {
    set largest [::reliq::libwriter::compare_cell a one.lib [small_library {a b} 1.0] two.lib [small_library {a b} 1.0102]]
    list [expr {$largest > 0.01}] [expr {$largest < 0.0102}]
} -result {1 1}

test compare-both-orders {the difference is the same whichever library comes first} -body {
    set low [small_library {a b} 1.0]
    set high [small_library {a b} 1.005]
    expr {[::reliq::libwriter::compare_cell a one.lib $low two.lib $high]
        == [::reliq::libwriter::compare_cell a two.lib $high one.lib $low]}
} -result 1

test compare-other-grid {a table with one more entry is an error naming the cell} -body {
    set other [string map {{"1.0, 2.5"} {"1.0, 2.5, 3"}} [small_library {a b}]]
    ::reliq::libwriter::compare_cell a one.lib [small_library {a b}] two.lib $other
} -returnCodes error -match glob -result {a has * tokens in a group of one.lib and * in two.lib, so their grids or arcs differ}

test compare-word {a word that differs is an error naming both libraries} -body {
    set other [string map {area pitch} [small_library {a b}]]
    ::reliq::libwriter::compare_cell b one.lib [small_library {a b}] two.lib $other
} -returnCodes error -result {b reads 'area' in one.lib where two.lib reads 'pitch'}

test compare-missing-cell {a cell that a library does not hold is an error} -body {
    ::reliq::libwriter::compare_cell c one.lib [small_library {a b}] two.lib [small_library {a b c}]
} -returnCodes error -result {one.lib holds no cell c}

puts "sample: laying a sample over a library"

test overlay-one-cell {the sample's cell replaces the library's and the other cell stays} -body {
    set library [small_library {a b} 1.0]
    set sample [small_library {b} 7.0]
    set text [::reliq::libwriter::overlay full.lib $library sample.lib $sample {b}]
    list [regexp {cell \("a"\) \{\n[^\}]*\n[^\n]*"1.0, 2.5"} $text] [regexp {cell \("b"\) \{\n[^\}]*\n[^\n]*"7.0, 2.5"} $text] \
        [string match "*from the netlists of a, b.*" $text] [expr {[string length $text] == [string length $library]}]
} -result {1 1 1 1}

test overlay-missing {a sample cell that the library lacks is an error} -body {
    ::reliq::libwriter::overlay full.lib [small_library {a}] sample.lib [small_library {b}] {b}
} -returnCodes error -result {full.lib holds no cell b}

test without-cells {the released text loses the withheld cells, their templates, and names the rest} -body {
    set text [::reliq::libwriter::without full.lib [small_library {a b}] {a} {b}]
    list [string match "*delay_a*" $text] [string match {*cell ("a")*} $text] [string match {*cell ("b")*} $text] \
        [string match "*from the netlists of b.*" $text]
} -result {0 0 1 1}

test without-all {a library without every cell names no cell and keeps its closing brace} -body {
    set text [::reliq::libwriter::without full.lib [small_library {a b}] {a b} {}]
    list [string match {*cell (*} $text] [string match "*from the netlists of no cell.*" $text] \
        [string match "*time_unit : \"1ns\";\n\}\n" $text]
} -result {0 1 1}

puts "sample: the nets that each QA cell drives"

set sg13g2 [::reliq::kit::load sg13g2]
set files [::reliq::paths::net_files sg13g2]
set nets [dict keys $files]

test cell-nets-sg13g2 {every sg13g2 net is driven by a QA cell, inv_1 and nand2_1 on a221oi_1's nets} -body {
    set cellNets [::reliq::qa::cell_nets $sg13g2 [dict get $sg13g2 qa_cells] $nets $files]
    set timed [lsort -unique [concat {*}[dict values $cellNets]]]
    list [expr {$timed eq [lsort $nets]}] \
        [expr {[dict get $cellNets sg13g2_inv_1] eq [dict get $cellNets sg13g2_a221oi_1]}] \
        [llength [dict get $cellNets sg13g2_buf_8]] \
        [lsort -unique [lmap net [dict get $cellNets sg13g2_buf_8] {string match *_buf8 $net}]]
} -result {1 1 11 1}

test cell-nets-mixed {comb_mixed_a221oi on sg13g2 and comb_mixed on sky130hd are driven by the cells of their driver's nets} -body {
    set sky130hd [::reliq::kit::load sky130hd]
    set skyFiles [::reliq::paths::net_files sky130hd]
    set found {}
    foreach {kit kitFiles net} [list $sg13g2 $files comb_mixed_a221oi $sky130hd $skyFiles comb_mixed] {
        set cellNets [::reliq::qa::cell_nets $kit [dict get $kit qa_cells] [dict keys $kitFiles] $kitFiles]
        lappend found [lmap cell [dict get $kit qa_cells] {expr {$net in [dict get $cellNets $cell] ? $cell : [continue]}}]
    }
    set found
} -result {{sg13g2_a221oi_1 sg13g2_inv_1 sg13g2_nand2_1} {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}}

test cell-nets-all {a kit without qa_drives has every cell drive every net} -body {
    set cellNets [::reliq::qa::cell_nets [dict remove $sg13g2 qa_drives] {sg13g2_inv_1 sg13g2_buf_8} $nets $files]
    list [expr {[dict get $cellNets sg13g2_inv_1] eq $nets}] [expr {[dict get $cellNets sg13g2_buf_8] eq $nets}]
} -result {1 1}

test cell-nets-unknown-driver {qa_drives that names no driver of the kit is an error} -body {
    ::reliq::qa::cell_nets [dict replace $sg13g2 qa_drives {sg13g2_inv_1 sg13g2_inv_1}] {sg13g2_inv_1} $nets $files
} -returnCodes error -result {qa: kit sg13g2: qa_drives gives sg13g2_inv_1 the nets of sg13g2_inv_1, which is not one of its drivers}

test cell-nets-missing {a QA cell that qa_drives leaves out is an error} -body {
    ::reliq::qa::cell_nets $sg13g2 {sg13g2_inv_1 sg13g2_or2_1} $nets $files
} -returnCodes error -result {qa: kit sg13g2: qa_drives names no nets for sg13g2_or2_1}

puts "sample: the driver and receivers of each bench net"

test net-cells {a net's driver and its receivers come from its NET.v} -body {
    set ctx [dict create bench test kitname sg13g2 \
        drivers {sg13g2_a221oi_1 {cell sg13g2_a221oi_1} sg13g2_buf_8 {cell sg13g2_buf_8}} \
        receivers {sg13g2_inv_1 {cell sg13g2_inv_1 input A} sg13g2_nand2_1 {cell sg13g2_nand2_1 input A}}]
    set found {}
    foreach net {fork_buf8 comb_a221oi} {
        set info [dict create name $net desc [::reliq::netlist::read_sp [::reliq::paths::file spice sg13g2 $net]]]
        set cells [::reliq::bench::net_cells $ctx $info]
        lappend found [dict get $cells driver] [lmap receiver [dict get $cells receivers] {dict get $receiver cell}]
    }
    set found
} -result {sg13g2_buf_8 {sg13g2_inv_1 sg13g2_inv_1} sg13g2_a221oi_1 {sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1 sg13g2_inv_1}}

test net-cells-mixed {the sinks of ASAP7's comb_mixed are INVx1 and NAND2xp5 in turn, each with its side state} -body {
    set ctx [dict create bench test kitname asap7 drivers {BUFx4_ASAP7_75t_SL {cell BUFx4_ASAP7_75t_SL}} \
        receivers {INVx1_ASAP7_75t_SL {cell INVx1_ASAP7_75t_SL input A side {}}
            NAND2xp5_ASAP7_75t_SL {cell NAND2xp5_ASAP7_75t_SL input A side {B 1}}}]
    set info [dict create name comb_mixed desc [::reliq::netlist::read_sp [::reliq::paths::file spice asap7 comb_mixed]]]
    set cells [::reliq::bench::net_cells $ctx $info]
    list [dict get $cells driver] [lmap receiver [dict get $cells receivers] {list [dict get $receiver cell] [dict get $receiver side]}]
} -result {BUFx4_ASAP7_75t_SL {{INVx1_ASAP7_75t_SL {}} {NAND2xp5_ASAP7_75t_SL {B 1}} {INVx1_ASAP7_75t_SL {}} {NAND2xp5_ASAP7_75t_SL {B 1}}}}

test net-cells-mixed-kits {the sinks of sky130hd's comb_mixed and sg13g2's comb_mixed_a221oi are inv_1 and nand2_1 in turn} -body {
    set found {}
    foreach {kit net driver inv nand} {
        sky130hd comb_mixed sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
        sg13g2 comb_mixed_a221oi sg13g2_a221oi_1 sg13g2_inv_1 sg13g2_nand2_1
    } {
        set ctx [dict create bench test kitname $kit drivers [dict create $driver [dict create cell $driver]] \
            receivers [dict create $inv [dict create cell $inv input A side {}] $nand [dict create cell $nand input A side {B 1}]]]
        set info [dict create name $net desc [::reliq::netlist::read_sp [::reliq::paths::file spice $kit $net]]]
        set cells [::reliq::bench::net_cells $ctx $info]
        lappend found [dict get $cells driver] [lmap receiver [dict get $cells receivers] {list [dict get $receiver cell] [dict get $receiver side]}]
    }
    set found
} -result {sky130_fd_sc_hd__mux2i_1 {{sky130_fd_sc_hd__inv_1 {}} {sky130_fd_sc_hd__nand2_1 {B 1}} {sky130_fd_sc_hd__inv_1 {}} {sky130_fd_sc_hd__nand2_1 {B 1}}} sg13g2_a221oi_1 {{sg13g2_inv_1 {}} {sg13g2_nand2_1 {B 1}} {sg13g2_inv_1 {}} {sg13g2_nand2_1 {B 1}}}}

test net-cells-not-receiver {a sink whose cell is no receiver of the kit is an error} -body {
    set ctx [dict create bench test kitname sg13g2 drivers {sg13g2_buf_8 {cell sg13g2_buf_8}} \
        receivers {sg13g2_nand2_1 {cell sg13g2_nand2_1 input A}}]
    set info [dict create name fork_buf8 desc [::reliq::netlist::read_sp [::reliq::paths::file spice sg13g2 fork_buf8]]]
    ::reliq::bench::net_cells $ctx $info
} -returnCodes error -match glob -result {test: */fork_buf8.v: sink u1:A of net fork_buf8 is a sg13g2_inv_1, which is not a receiver of kit sg13g2}

test net-cells-other-folder {a net that is not a committed case net gets the first driver and its receiver at every sink} -body {
    set ctx [dict create bench test kitname sg13g2 driver {cell sg13g2_a221oi_1} receiver {cell sg13g2_inv_1 input A}]
    set info [dict create name review_tree desc {ports {p1 p2 p3}}]
    set cells [::reliq::bench::net_cells $ctx $info]
    list [dict get $cells driver] [lmap receiver [dict get $cells receivers] {dict get $receiver cell}]
} -result {sg13g2_a221oi_1 {sg13g2_inv_1 sg13g2_inv_1}}

test driver-groups {nets are grouped by driver in the kit's order of drivers} -body {
    set ctx [dict create drivers {d1 {} d2 {}}]
    set groups [::reliq::bench::driver_groups $ctx [list {name n1 driver d2} {name n2 driver d1} {name n3 driver d2}]]
    list [dict keys $groups] [lmap info [dict get $groups d2] {dict get $info name}]
} -result {{d1 d2} {n1 n3}}

puts "sample: the kits side by side"

proc sweep_row {cell edge quantity error} {
    dict create cell $cell arc A-Y state - input_edge rise output_edge $edge net n1 slew_ps 10 pin u0:Y \
        role driver quantity $quantity verdict agree past {} apart {} error_pct $error
}

test kits-section {each kit gets a row per output edge with its worst and median} -body {
    set sweeps [dict create \
        sky130hd [dict create run "reliq qa sky130hd, a" points [list [sweep_row c1 fall delay 10.0] [sweep_row c1 fall delay -30.0] \
            [sweep_row c1 fall slew 5.0]]] \
        sg13g2 [dict create run "reliq qa sg13g2, b" points [list [sweep_row c2 rise delay 2.0] [sweep_row c2 rise slew -4.0]]]]
    set lines [::reliq::report::kits_section $sweeps]
    lmap line $lines {expr {[string match "| sg13g2*" $line] || [string match "| sky130hd*" $line] || [string match "- *" $line] ? $line : [continue]}}
} -result {{| sg13g2 | rise | 1 | 1 | 2 | 2 | 0 | 0 | 0 | 0 | 0 | +2.00 | +2.00 | -4.00 | -4.00 |} {| sky130hd | fall | 1 | 1 | 3 | 3 | 0 | 0 | 0 | 0 | 0 | -30.0 | -10.0 | +5.00 | +5.00 |} {- sg13g2: `reliq qa sg13g2, b`} {- sky130hd: `reliq qa sky130hd, a`}}

test kits-section-three {three kits come in name order, each with its own rows and run, whatever order they are given in} -body {
    set points [list [sweep_row c fall delay 1.0] [sweep_row c fall slew -1.0]]
    set result {}
    foreach order {{sky130hd sg13g2 asap7} {asap7 sg13g2 sky130hd}} {
        set sweeps {}
        foreach kit $order {
            dict set sweeps $kit [dict create run "reliq qa $kit" points $points]
        }
        lappend result [lmap line [::reliq::report::kits_section $sweeps] {
            expr {[regexp {^(\| \S+ \| fall|- \S+)} $line -> head] ? $head : [continue]}
        }]
    }
    set result
} -result [lrepeat 2 {{| asap7 | fall} {| sg13g2 | fall} {| sky130hd | fall} {- asap7:} {- sg13g2:} {- sky130hd:}}]

test kits-section-replaced {a report's own section is replaced, and one without it gets it before the worst rows} -body {
    set section [list "## Kits side by side" "" "new" ""]
    set with [::reliq::report::replace_kits_section r.md "# R\n\n## Kits side by side\n\nold\n\n## Worst rows\n\nx\n" $section]
    set without [::reliq::report::replace_kits_section r.md "# R\n\n## Verdicts\n\n## Worst rows\n\nx\n" $section]
    list $with $without
} -result [list "# R\n\n## Kits side by side\n\nnew\n\n## Worst rows\n\nx\n" "# R\n\n## Verdicts\n\n## Kits side by side\n\nnew\n\n## Worst rows\n\nx\n"]

test kits-section-no-place {a report without a worst-rows section is an error naming it} -body {
    ::reliq::report::replace_kits_section r.md "# R\n" [list "## Kits side by side"]
} -returnCodes error -result {r.md: no section Worst rows to put the kits before}

finish
