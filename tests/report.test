# Tests of the QA report

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error}

set scratch [makeDirectory report.scratch]
set header [join $::reliq::report::columns ,]

# one CSV row; the error is total_ps against a truth of 100 ps unless given, split evenly over
# the driver table and the net
proc row {args} {
    set point [dict create cell sky130_fd_sc_hd__mux2i_1 arc A0-Y state !A1&!S input_edge rise \
        output_edge fall net n1 slew_ps 40 pin u0:Y role driver quantity delay truth_ps 100 pincap_ps 100 \
        shipped_ps 0 mixed_ps 0 measured_ps 0 arnoldi_ps 101 prima_ps 101 ceff_ff 3.2 lumped_ps 99 reference_ps 0.1 \
        total_ps 0 driver_table_ps 0 receiver_cap_ps 0 net_ps 0 receiver_model_ps 0 bound_ps 5 verdict agree past {} apart {}]
    set point [dict merge $point $args]
    set truth [dict get $point truth_ps]
    set total [dict get $point total_ps]
    dict set point shipped_ps [expr {$truth + $total}]
    dict set point mixed_ps [expr {$truth + $total}]
    dict set point measured_ps [expr {$truth + $total / 2.0}]
    if {![dict exists $args driver_table_ps]} {
        dict set point driver_table_ps [expr {$total / 2.0}]
    }
    if {![dict exists $args net_ps]} {
        dict set point net_ps [expr {$total / 2.0 - 0.1}]
    }
    join [lmap name $::reliq::report::columns {dict get $point $name}] ,
}

# write a CSV of the run line, the header and the rows
proc points_file {name rows {head ""} {run "# tclsh test run"}} {
    if {$head eq ""} {
        set head $::header
    }
    set lines [list $head {*}$rows]
    if {$run ne ""} {
        set lines [linsert $lines 0 $run]
    }
    set channel [open [file join $::scratch $name] w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return [file join $::scratch $name]
}

# the fields of the Markdown table row that begins with the given cells
proc table_row {text prefix} {
    foreach line [split $text \n] {
        if {[string match "| $prefix |*" $line]} {
            return [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        }
    }
    error "no table row begins with $prefix"
}

# the Markdown of a list of rows
proc report_text {name rows} {
    set points [::reliq::report::read_points [points_file $name.csv $rows]]
    ::reliq::report::markdown sky130hd $points "tclsh test run"
}

# the error of a failed call
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

puts "report: worst and median picks"

test report-worst-negative-first {the signed worst is the negative value of largest magnitude} -body {
    ::reliq::report::worst {{-30.0 n1} {20.0 n2}}
} -result {-30.0 n1}

test report-worst-negative-last {the same pick with the rows reversed} -body {
    ::reliq::report::worst {{20.0 n2} {-30.0 n1}}
} -result {-30.0 n1}

test report-worst-positive-first {a positive worst keeps its sign} -body {
    ::reliq::report::worst {{30.0 n1} {-20.0 n2}}
} -result {30.0 n1}

test report-worst-positive-last {the same pick with the rows reversed} -body {
    ::reliq::report::worst {{-20.0 n2} {30.0 n1}}
} -result {30.0 n1}

test report-worst-tie {a tie of magnitude keeps the positive value in either order} -body {
    list [::reliq::report::worst {{-25.0 n1} {25.0 n2}}] [::reliq::report::worst {{25.0 n2} {-25.0 n1}}]
} -result {{25.0 n2} {25.0 n2}}

test report-median-odd {the median of an odd count is the middle value} -body {
    list [::reliq::report::median {3.0 1.0 2.0}] [::reliq::report::median {1.0 2.0 3.0}] [::reliq::report::median {2.0 3.0 1.0}]
} -result {2.0 2.0 2.0}

test report-median-even {the median of an even count is the mean of the middle two} -body {
    list [::reliq::report::median {4.0 1.0 3.0 2.0}] [::reliq::report::median {1.0 2.0 3.0 4.0}]
} -result {2.5 2.5}

test report-worst-csv-both-orders {the arc table shows the worst and its net whichever order the rows come in} -body {
    set rows [list [row net n1 total_ps -30] [row net n2 total_ps 20]]
    set first [table_row [report_text order_a $rows] A0-Y]
    set second [table_row [report_text order_b [lreverse $rows]] A0-Y]
    list [lindex $first 3] [lindex $first 4] [lindex $second 3] [lindex $second 4]
} -result {n1 -30.0 n1 -30.0}

test report-worst-csv-positive {a positive worst of the sinks keeps its sign in either order} -body {
    set rows [list [row role sink pin u1:A net n3 total_ps 30] [row role sink pin u1:A net n4 total_ps -20] \
        [row total_ps 1]]
    set first [table_row [report_text sink_a $rows] A0-Y]
    set second [table_row [report_text sink_b [lreverse $rows]] A0-Y]
    list [lindex $first 6] [lindex $first 7] [lindex $second 6] [lindex $second 7]
} -result {+30.0 +5.00 +30.0 +5.00}

test report-median-csv {the medians of an odd and of an even count of driver delays} -body {
    set odd [lmap total {10 40 20} {row total_ps $total}]
    set even [lmap total {10 40 20 30} {row total_ps $total}]
    list [lindex [table_row [report_text odd $odd] A0-Y] 5] [lindex [table_row [report_text even $even] A0-Y] 5]
} -result {+20.0 +25.0}

test report-quantities-apart {delay and slew, driver and sinks, fill their own columns} -body {
    set rows [list [row total_ps 1] [row role sink pin u1:A total_ps 2] \
        [row quantity slew total_ps 3] [row quantity slew role sink pin u1:A total_ps 4]]
    lrange [table_row [report_text columns $rows] A0-Y] 4 11
} -result {+1.00 +1.00 +2.00 +2.00 +3.00 +3.00 +4.00 +4.00}

puts "report: one output edge at a time (finding R35)"

# inv_1 gave a delay median of +4.15 % from rises at -31 % and falls at +31 % when both edges
# were pooled in the cell table
test report-median-per-edge {the cell table gives each output edge its own median, never the pooled one} -body {
    set rows {}
    foreach total {-31 -30 -32} net {n1 n2 n3} {
        lappend rows [row output_edge rise input_edge fall net $net total_ps $total]
    }
    foreach total {31 30 32 29} net {n1 n2 n3 n4} {
        lappend rows [row output_edge fall net $net total_ps $total]
    }
    set text [report_text edges $rows]
    set fall [table_row $text {sky130_fd_sc_hd__mux2i_1 | fall}]
    set rise [table_row $text {sky130_fd_sc_hd__mux2i_1 | rise}]
    list [lindex $fall 2] [lindex $fall 3] [lindex $fall 14] [lindex $rise 2] [lindex $rise 3] [lindex $rise 14]
} -result {4 4 +30.5 3 3 -31.0}

test report-points-and-rows {a point's pins and quantities are one point and several rows} -body {
    set rows [list [row] [row quantity slew] [row role sink pin u1:A] [row role sink pin u1:A quantity slew] \
        [row slew_ps 400]]
    lrange [table_row [report_text count $rows] {sky130_fd_sc_hd__mux2i_1 | fall}] 2 3
} -result {2 5}

test report-verdict-counts {the verdict counts cover every pin and quantity of a row} -body {
    set rows [list [row verdict agree] [row verdict table quantity slew] [row verdict load_model role sink pin u1:A] \
        [row verdict both] [row verdict undetermined] [row verdict agree apart {C_eff outside the measured load index}]]
    set text [report_text verdicts $rows]
    list [lrange [table_row $text A0-Y] 12 end] [lrange [table_row $text {sky130_fd_sc_hd__mux2i_1 | fall}] 3 9]
} -result {{1 1 1 1 1 1} {6 1 1 1 1 1 1}}

test report-part-counts {each part counts the rows in which it is past the bound, apart rows left out} -body {
    set rows [list [row verdict table past driver_table] [row verdict both past driver_table+receiver_model] \
        [row verdict both past receiver_cap+net] [row verdict load_model past receiver_model] \
        [row verdict table past driver_table apart {C_eff outside the measured load index}]]
    lrange [table_row [report_text parts $rows] {sky130_fd_sc_hd__mux2i_1 | fall}] 10 13
} -result {2 1 1 2}

test report-worst-row-parts {the worst row of a cell and edge is given with its four parts in either row order} -body {
    set rows [list [row net n1 total_ps 12 driver_table_ps 3 receiver_cap_ps -1 net_ps 4 receiver_model_ps 5.9 reference_ps 0.1] \
        [row net n2 total_ps -14 driver_table_ps -20 receiver_cap_ps 2 net_ps 1 receiver_model_ps 2.9 reference_ps 0.1] \
        [row net n3 total_ps 13]]
    set first [table_row [report_text worst_a $rows] {sky130_fd_sc_hd__mux2i_1 | fall | delay}]
    set second [table_row [report_text worst_b [lreverse $rows]] {sky130_fd_sc_hd__mux2i_1 | fall | delay}]
    list [expr {$first eq $second}] [lrange $first 5 5] [lrange $first 9 15]
} -result {1 n2 {-14.0 -14.0 -20.0 +2.00 +1.00 +2.90 +0.100}}

puts "report: points apart"

test report-apart-excluded {a point apart enters no worst, median or histogram} -body {
    set rows [list [row total_ps 10] [row total_ps 20] [row total_ps 90 net n9 apart {sink u2:A slew 900 ps outside the receiver's slew index}]]
    set text [report_text apart $rows]
    set fields [table_row $text A0-Y]
    list [lindex $fields 3] [lindex $fields 4] [lindex $fields 5] [lindex [table_row $text {10 to 20}] 1] \
        [lindex [table_row $text {20 to 30}] 1] [catch {table_row $text {90 to 100}}]
} -result {n1 +20.0 +15.0 1 1 1}

test report-apart-listed {a point apart is listed with its reason} -body {
    set rows [list [row total_ps 10] [row quantity slew total_ps 5] [row total_ps 90 net n9 apart {sink u2:A slew 900 ps outside the receiver's slew index}]]
    set text [report_text listed $rows]
    lsearch -all -inline [split $text \n] {- `*}
} -result {{- `sky130_fd_sc_hd__mux2i_1` A0-Y `!A1&!S` rise to fall, net n9, slew 40.0 ps, delay at u0:Y: sink u2:A slew 900 ps outside the receiver's slew index}}

test report-apart-cut {at most 20 rows apart are listed, then a count of the rest} -body {
    set rows [list [row total_ps 1] [row quantity slew total_ps 1]]
    for {set i 0} {$i < 23} {incr i} {
        lappend rows [row net n$i apart {C_eff outside the measured load index}]
    }
    set lines [split [report_text cut $rows] \n]
    list [llength [lsearch -all $lines {- `*}]] [lsearch -inline $lines {- and *}]
} -result {20 {- and 3 more rows.}}

puts "report: bad input"

test report-missing-file {a missing file fails naming it} -body {
    failure {::reliq::report::read_points [file join $scratch none.csv]}
} -match glob -result "*none.csv: no such file"

test report-no-run-line {a file without its run line fails naming it} -body {
    failure {::reliq::report::read_points [points_file norun.csv [list [row]] "" ""]}
} -match glob -result "*norun.csv:1: no run line*"

test report-run-line-read {the run line comes back as written} -body {
    dict get [::reliq::report::read_sweep [points_file runline.csv [list [row]] "" "# reliq qa sky130hd, 2026-12-20 10:00:00 UTC, commit abc1234, case inputs 0123456789ab"]] run
} -result {reliq qa sky130hd, 2026-12-20 10:00:00 UTC, commit abc1234, case inputs 0123456789ab}

test report-field-count {a line with a wrong field count fails naming file and line} -body {
    set file [points_file fields.csv [list [row] [row],extra [row]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*fields.csv:4: 30 fields, the header has 29"

test report-short-line {a line with too few fields fails naming file and line} -body {
    set file [points_file short.csv [list [row] [join [lrange [split [row] ,] 0 end-2] ,]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*short.csv:4: 27 fields, the header has 29"

test report-garbled-number {a garbled number fails naming file, line and column} -body {
    set file [points_file garbled.csv [list [row] [string map {,3.2, ,3.2.1,} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*garbled.csv:4: column ceff_ff holds '3.2.1', which is no decimal number"

test report-empty-number {an empty number field fails naming file, line and column} -body {
    set file [points_file empty.csv [list [string map {,5,agree ,,agree} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*empty.csv:3: column bound_ps is empty"

test report-empty-part {an empty part fails naming file, line and column} -body {
    set fields [split [row] ,]
    lset fields [lsearch $::reliq::report::columns net_ps] ""
    set file [points_file emptypart.csv [list [join $fields ,]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*emptypart.csv:3: column net_ps is empty"

test report-garbled-past {a part name that QA does not write fails naming file and line} -body {
    set file [points_file past.csv [list [row verdict table past driver_tables]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*past.csv:3: column past holds 'driver_tables', not one of driver_table, receiver_cap, net, receiver_model"

test report-empty-optional {a calculator, C_eff, lumped run or reference that QA leaves empty is read as empty} -body {
    set file [points_file optional.csv [list [string map {,101,101,3.2,99,0.1, ,,,,,,} [row]]]]
    set point [lindex [::reliq::report::read_points $file] 0]
    lmap name {arnoldi_ps prima_ps ceff_ff lumped_ps reference_ps} {dict get $point $name}
} -result {{} {} {} {} {}}

test report-nan {nan fails as a number} -body {
    set file [points_file nan.csv [list [row] [row] [string map {,101,101, ,nan,101,} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*nan.csv:5: column arnoldi_ps holds 'nan', which is no decimal number"

test report-inf {inf and an overflowing number fail} -body {
    set inf [points_file inf.csv [list [string map {,101,101, ,101,inf,} [row]]]]
    set huge [points_file huge.csv [list [string map {,101,101, ,101,1e999,} [row]]]]
    join [list [failure {::reliq::report::read_points $inf}] [failure {::reliq::report::read_points $huge}]] " ; "
} -match glob -result "*inf.csv:3: column prima_ps holds 'inf', which is no decimal number ; *huge.csv:3: column prima_ps holds '1e999', which is out of range"

test report-octal {a leading zero is read as a decimal} -body {
    set file [points_file octal.csv [list [string map {,40, ,010,} [row]]]]
    dict get [lindex [::reliq::report::read_points $file] 0] slew_ps
} -result 10.0

test report-bad-verdict {an unknown verdict fails naming file and line} -body {
    set file [points_file verdict.csv [list [row verdict load]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*verdict.csv:3: column verdict holds 'load', not one of *"

test report-zero-truth {a counted row with a zero truth has no relative error and fails} -body {
    set file [points_file zero.csv [list [row truth_ps 0]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*zero.csv:3: truth_ps is 0, so the row has no relative error"

test report-missing-column {a header without a column fails naming it} -body {
    set head [join [lsearch -all -inline -not -exact $::reliq::report::columns bound_ps] ,]
    set file [points_file column.csv [list [row]] $head]
    failure {::reliq::report::read_points $file}
} -match glob -result "*column.csv:2: the header has no column bound_ps"

test report-no-points {a header without rows fails} -body {
    failure {::reliq::report::read_points [points_file bare.csv {}]}
} -match glob -result "*bare.csv:3: the file holds no row"

puts "report: histogram bins"

test report-bin-edges {the bins run on multiples of 10 % from the lowest value's bin to the highest value's} -body {
    list [::reliq::report::bin_edges {-31.0 4.0 52.0}] [::reliq::report::bin_edges {52.0 -31.0 4.0}] \
        [::reliq::report::bin_edges {-40.0 50.0}] [::reliq::report::bin_edges {3.0}]
} -result {{-40 -30 -20 -10 0 10 20 30 40 50 60} {-40 -30 -20 -10 0 10 20 30 40 50 60} {-40 -30 -20 -10 0 10 20 30 40 50 60} {0 10}}

test report-bin-width {a range past 16 bins of 10 % takes the next width, 16 bins stay at 10 %} -body {
    list [::reliq::report::bin_edges {-80.0 79.9}] [llength [::reliq::report::bin_edges {-80.0 80.0}]] \
        [lindex [::reliq::report::bin_edges {-80.0 80.0}] 0] [lindex [::reliq::report::bin_edges {-80.0 80.0}] end]
} -result {{-80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80} 10 -80 100}

# A value exactly on a bin edge goes to the bin above the edge.
test report-bin-place {edges go up, values just below stay down, the worst value is in the last bin} -body {
    set edges {-50 -40 -30 -20 -10 0 10 20 30 40 50}
    lmap value {-50.0 -40.000001 -40.0 -1e-9 0.0 49.999999} {
        ::reliq::report::bin $value $edges
    }
} -result {0 0 1 4 5 9}

test report-bin-outside {a value outside the bins fails, so no bin is open} -body {
    list [failure {::reliq::report::bin 50.0 {-50 0 50}}] [failure {::reliq::report::bin -50.1 {-50 0 50}}]
} -result {{the value 50.0 lies outside the bins from -50 to 50} {the value -50.1 lies outside the bins from -50 to 50}}

test report-bin-csv {errors from the CSV on and next to edges land in the expected text bins, the worst in the last} -body {
    set rows {}
    foreach total {-50 -50.001 50 49.999 10 9.999 -300 400} {
        lappend rows [row total_ps $total]
    }
    lappend rows [row quantity slew total_ps 0]
    set text [report_text bins $rows]
    set section [lindex [regexp -inline {### Delay, output fall.*?\n### } $text] 0]
    set labels [lmap line [split $section \n] {
        expr {[regexp {^\| (-?\d+ to -?\d+) \|} $line -> label] ? $label : [continue]}
    }]
    list [lrange $labels 0 1] [lrange $labels end-1 end] \
        [lmap label {{-300 to -250} {-100 to -50} {-50 to 0} {0 to 50} {50 to 100} {400 to 450}} {lindex [table_row $text $label] 1}]
} -result {{{-300 to -250} {-250 to -200}} {{350 to 400} {400 to 450}} {1 1 1 3 1 1}}

test report-histogram-per-edge {each output edge and quantity has its own histogram} -body {
    set rows [list [row total_ps 12] [row output_edge rise input_edge fall total_ps -33] \
        [row quantity slew total_ps 55] [row quantity slew output_edge rise input_edge fall total_ps -71]]
    set text [report_text histograms $rows]
    set titles [lsearch -all -inline [split $text \n] {### *}]
    list $titles [lindex [table_row $text {10 to 20}] 1] [lindex [table_row $text {-40 to -30}] 1] \
        [lindex [table_row $text {50 to 60}] 1] [lindex [table_row $text {-80 to -70}] 1]
} -result {{{### Delay, output fall} {### Delay, output rise} {### Slew, output fall} {### Slew, output rise}} 1 1 1 1}

puts "report: PNGs and gnuplot"

# the text of a file
proc file_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

test report-write {write gives the Markdown and one PNG per quantity and output edge, each with the run line} -body {
    set rows {}
    foreach total {-60 -12 3 8 25 70} {
        lappend rows [row total_ps $total] [row quantity slew total_ps [expr {$total / 2.0}]] \
            [row output_edge rise input_edge fall total_ps [expr {-$total}]] \
            [row output_edge rise input_edge fall quantity slew total_ps [expr {-$total / 3.0}]]
    }
    set csv [points_file write.csv $rows "" "# tclsh tests/report.test run"]
    set folder [file join $scratch png]
    file mkdir $folder
    set stale [file join $folder hist_delay.png]
    close [open $stale w]
    set md [file join $scratch reports qa_sky130hd.md]
    ::reliq::report::write sky130hd $csv $md $folder
    set magic {}
    set titled {}
    foreach quantity {delay slew} {
        foreach edge {fall rise} {
            set channel [open [file join $folder hist_${quantity}_$edge.png] rb]
            lappend magic [expr {[read $channel 8] eq "\x89PNG\r\n\x1a\n"}]
            close $channel
            lappend titled [string match "*tclsh tests/report.test run*" [file_text [file join $folder hist_${quantity}_$edge.gp]]]
        }
    }
    set lines [split [file_text $md] \n]
    list $magic $titled [lindex $lines 0] [lindex $lines 2] [file exists $stale] \
        [llength [glob -nocomplain -directory $folder *.tmp]] [llength [glob -nocomplain -directory [file dirname $md] *.tmp]]
} -result {{1 1 1 1} {1 1 1 1} {# QA of the shipped sky130hd tables on RC nets} {The rows come from the run `tclsh tests/report.test run`.} 0 0 0}

test report-write-renames-csv {a temporary points.csv is renamed with the report, and the changed case inputs are named} -body {
    set temporary [points_file sweep.csv.tmp [list [row] [row quantity slew]]]
    set final [file join $scratch sweep.csv]
    set md [file join $scratch renamed.md]
    ::reliq::report::write sky130hd $temporary $md [file join $scratch renamed] \
        [dict create csv $final changes {{tests/cases/sky130hd/extra.spef untracked} {tests/cases/sky130hd/comb.sp edited}}]
    list [file exists $temporary] [file exists $final] \
        [lsearch -inline [split [file_text $md] \n] {The run read case inputs*}]
} -result {0 1 {The run read case inputs that differ from its commit: `tests/cases/sky130hd/extra.spef` (untracked), `tests/cases/sky130hd/comb.sp` (edited).}}

test report-no-slew {a report without a counted slew row fails} -body {
    set csv [points_file noslew.csv [list [row] [row quantity slew apart {C_eff outside the measured load index}]]]
    failure {::reliq::report::write sky130hd $csv [file join $scratch noslew.md] $scratch}
} -match glob -result "*noslew.csv: no slew row is counted*"

# run write in a child tclsh with its own PATH
proc child_write {path csv folder} {
    set script [file join $::scratch child.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::home lib]]
    puts $channel {package require reliq}
    puts $channel [list set env(PATH) $path]
    puts $channel [list ::reliq::report::write sky130hd $csv [file join $folder qa.md] $folder]
    close $channel
    catch {exec [info nameofexecutable] $script 2>@1} message
    return $message
}

test report-no-gnuplot {write fails with a message when gnuplot is not on PATH} -body {
    set folder [file join $scratch nognuplot]
    set csv [points_file child.csv [list [row] [row quantity slew]]]
    list [child_write "" $csv $folder] [file exists [file join $folder qa.md]]
} -match glob -result {{gnuplot is not on PATH, so no histogram PNG can be drawn*} 0}

test report-gnuplot-error {a gnuplot that fails makes write fail with its message and keeps the last report} -body {
    set bin [file join $scratch fakebin]
    file mkdir $bin
    set fake [file join $bin gnuplot]
    set channel [open $fake w]
    puts $channel "#!/bin/sh"
    puts $channel "# deliberate test fault: a gnuplot that lists its terminals and fails on every script"
    puts $channel {if [ "$1" = "-e" ]; then echo "       pngcairo  png terminal based on cairo" >&2; exit 0; fi}
    puts $channel {echo "line 12: plot failed in the fake gnuplot" >&2}
    puts $channel "exit 1"
    close $channel
    file attributes $fake -permissions 0755
    set folder [file join $scratch badgnuplot]
    file mkdir $folder
    set channel [open [file join $folder qa.md] w]
    puts -nonewline $channel "last good report\n"
    close $channel
    set csv [points_file child.csv [list [row] [row quantity slew]]]
    list [child_write $bin:/usr/bin:/bin $csv $folder] [file_text [file join $folder qa.md]] \
        [glob -nocomplain -directory $folder *.tmp]
} -match glob -result {{gnuplot failed on *hist_delay_fall.gp: line 12: plot failed in the fake gnuplot*} {last good report
} {}}

puts "report: size of a full sweep"

test report-full-sweep {a sweep of 3 cells, 10 arc and state pairs, 2 edges and 11 nets stays under 240 lines} -body {
    set rows {}
    set k 0
    foreach cell {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__fa_1} {
        for {set a 0} {$a < 10} {incr a} {
            foreach edge {rise fall} {
                for {set n 0} {$n < 11} {incr n} {
                    foreach slew {40 400} {
                        foreach {role pin} {driver u0:Y sink u1:A sink u2:A} {
                            foreach quantity {delay slew} {
                                incr k
                                set apart [expr {$k % 300 == 0 ? "C_eff outside the measured load index" : ""}]
                                lappend rows [row cell $cell arc A$a-Y state - output_edge $edge net n$n \
                                    slew_ps $slew role $role pin $pin quantity $quantity \
                                    total_ps [expr {($k * 37) % 160 - 80}] apart $apart]
                            }
                        }
                    }
                }
            }
        }
    }
    set text [report_text full $rows]
    puts "report: [llength $rows] rows give [llength [split [string trimright $text \n] \n]] lines"
    expr {[llength [split [string trimright $text \n] \n]] <= 240}
} -result 1

test report-figures {numbers are given to 3 significant figures} -body {
    lmap value {0 9.996 -0.000123456 1234.5 12.345 -99.95} {::reliq::report::figure $value}
} -result {0 10.0 -0.000123 1230 12.3 -100}

puts "report: shipped driver waveforms and expected warnings"

# rows of an inverter and a NAND whose input edges name different waveforms, so a swapped edge shows
proc waveform_rows {} {
    list [row cell INVx1_ASAP7_75t_SL arc A-Y state - input_edge rise output_edge fall total_ps 2] \
        [row cell INVx1_ASAP7_75t_SL arc A-Y state - input_edge fall output_edge rise total_ps -3] \
        [row cell NAND2xp5_ASAP7_75t_SL arc B-Y state A input_edge fall output_edge rise total_ps 4] \
        [row cell INVx1_ASAP7_75t_SL arc A-Y state - input_edge rise output_edge fall quantity slew total_ps 1] \
        [row cell INVx1_ASAP7_75t_SL arc A-Y state - input_edge fall output_edge rise quantity slew total_ps -1] \
        [row cell NAND2xp5_ASAP7_75t_SL arc B-Y state A input_edge fall output_edge rise quantity slew total_ps 2]
}
set waveformNotes {
    waveforms {
        INVx1_ASAP7_75t_SL {A {rise PreDriver:rise fall PreDriver:fall}}
        NAND2xp5_ASAP7_75t_SL {A {rise PreDriver:rise fall PreDriver:fall} B {rise {} fall Other:fall}}
    }
    warnings {{SIMPLE.lib.gz 1212 10 {timing group from output port.}}}
}

test report-waveform-input-edge {each finding names the waveform of its input edge, not its output edge} -body {
    set points [::reliq::report::read_points [points_file waveform.csv [waveform_rows]]]
    set text [::reliq::report::markdown asap7 $points "tclsh test run" {} {} $waveformNotes]
    list [lindex [table_row $text "A-Y | `-` | fall"] end] [lindex [table_row $text "A-Y | `-` | rise"] end] \
        [lindex [table_row $text "B-Y | `A` | rise"] end] \
        [lindex [table_row $text "INVx1_ASAP7_75t_SL | fall | delay"] end]
} -result {`PreDriver:rise` `PreDriver:fall` `Other:fall` `PreDriver:rise`}

test report-waveform-section {the waveforms of every input pin are listed, "-" where a pin names none} -body {
    set points [::reliq::report::read_points [points_file waveform.csv [waveform_rows]]]
    set text [::reliq::report::markdown asap7 $points "tclsh test run" {} {} $waveformNotes]
    list [table_row $text "NAND2xp5_ASAP7_75t_SL | B"] [expr {[string first "\n## Shipped driver waveforms\n" $text] > 0}]
} -result {{NAND2xp5_ASAP7_75t_SL B - `Other:fall`} 1}

test report-waveform-unnamed-pin {a finding whose input pin the waveforms leave out fails naming it} -body {
    set points [::reliq::report::read_points [points_file waveform.csv [waveform_rows]]]
    set notes [dict create waveforms {INVx1_ASAP7_75t_SL {A {rise x fall y}}} warnings {}]
    failure {::reliq::report::markdown asap7 $points "tclsh test run" {} {} $notes}
} -result {the shipped waveforms name no input pin B of NAND2xp5_ASAP7_75t_SL}

test report-no-waveform {a Liberty that names no waveform adds no column and no section} -body {
    set points [::reliq::report::read_points [points_file waveform.csv [waveform_rows]]]
    set notes [dict create waveforms {INVx1_ASAP7_75t_SL {A {rise {} fall {}}} NAND2xp5_ASAP7_75t_SL {B {rise {} fall {}}}} warnings {}]
    set text [::reliq::report::markdown asap7 $points "tclsh test run" {} {} $notes]
    list [string first "waveform" $text] [string first "OpenSTA warnings" $text] \
        [expr {[::reliq::report::markdown asap7 $points "tclsh test run"] eq $text}]
} -result {-1 -1 1}

test report-expected-warnings {the expected warnings are named with file, number, count and text} -body {
    set points [::reliq::report::read_points [points_file waveform.csv [waveform_rows]]]
    set text [::reliq::report::markdown asap7 $points "tclsh test run" {} {} $waveformNotes]
    table_row $text "`SIMPLE.lib.gz`"
} -result {`SIMPLE.lib.gz` 1212 10 {timing group from output port.}}

finish
