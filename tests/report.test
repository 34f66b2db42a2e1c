# Tests of the QA report

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error}

set scratch [makeDirectory report.scratch]
set header [join $::reliq::report::columns ,]

# one CSV row; the error is total_ps against a truth of 100 ps unless given
proc row {args} {
    set point [dict create cell sky130_fd_sc_hd__mux2i_1 arc A0-Y state !A1&!S input_edge rise \
        output_edge fall net n1 slew_ps 40 pin u0:Y role driver quantity delay truth_ps 100 \
        shipped_ps 0 measured_ps 0 arnoldi_ps 101 prima_ps 101 ceff_ff 3.2 reference_ps 0.1 \
        total_ps 0 table_ps 0 load_ps 0 bound_ps 5 verdict agree apart {}]
    set point [dict merge $point $args]
    set truth [dict get $point truth_ps]
    set total [dict get $point total_ps]
    dict set point shipped_ps [expr {$truth + $total}]
    dict set point measured_ps [expr {$truth + $total / 2.0}]
    dict set point table_ps [expr {$total / 2.0}]
    dict set point load_ps [expr {$total / 2.0 - 0.1}]
    join [lmap name $::reliq::report::columns {dict get $point $name}] ,
}

# write a CSV of the header and rows
proc points_file {name rows {head ""}} {
    if {$head eq ""} {
        set head $::header
    }
    set channel [open [file join $::scratch $name] w]
    puts -nonewline $channel [join [concat [list $head] $rows] \n]\n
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

test report-verdict-counts {the verdict counts cover every pin and quantity of a row} -body {
    set rows [list [row verdict agree] [row verdict table quantity slew] [row verdict load_model role sink pin u1:A] \
        [row verdict both] [row verdict undetermined] [row verdict agree apart {C_eff outside the measured load index}]]
    set text [report_text verdicts $rows]
    list [lrange [table_row $text A0-Y] 12 end] [lrange [table_row $text sky130_fd_sc_hd__mux2i_1] 1 7]
} -result {{1 1 1 1 1 1} {6 1 1 1 1 1 1}}

puts "report: points apart"

test report-apart-excluded {a point apart enters no worst, median or histogram} -body {
    set rows [list [row total_ps 10] [row total_ps 20] [row total_ps 90 net n9 apart {sink u2:A slew 900 ps outside the receiver's slew index}]]
    set text [report_text apart $rows]
    set fields [table_row $text A0-Y]
    list [lindex $fields 3] [lindex $fields 4] [lindex $fields 5] [lindex [table_row $text {50 and above}] 1] \
        [lindex [table_row $text {10 to 20}] 1] [lindex [table_row $text {20 to 30}] 1]
} -result {n1 +20.0 +15.0 0 1 1}

test report-apart-listed {a point apart is listed with its reason} -body {
    set rows [list [row total_ps 10] [row quantity slew total_ps 5] [row total_ps 90 net n9 apart {sink u2:A slew 900 ps outside the receiver's slew index}]]
    set text [report_text listed $rows]
    lsearch -all -inline [split $text \n] {- `*}
} -result {{- `sky130_fd_sc_hd__mux2i_1` A0-Y `!A1&!S` rise to fall, net n9, slew 40.0 ps, delay at u0:Y: sink u2:A slew 900 ps outside the receiver's slew index}}

test report-apart-cut {at most 20 points apart are listed, then a count of the rest} -body {
    set rows [list [row total_ps 1] [row quantity slew total_ps 1]]
    for {set i 0} {$i < 23} {incr i} {
        lappend rows [row net n$i apart {C_eff outside the measured load index}]
    }
    set lines [split [report_text cut $rows] \n]
    list [llength [lsearch -all $lines {- `*}]] [lsearch -inline $lines {- and *}]
} -result {20 {- and 3 more points.}}

puts "report: bad input"

test report-missing-file {a missing file fails naming it} -body {
    failure {::reliq::report::read_points [file join $scratch none.csv]}
} -match glob -result "*none.csv: no such file"

test report-field-count {a line with a wrong field count fails naming file and line} -body {
    set file [points_file fields.csv [list [row] [row],extra [row]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*fields.csv:3: 24 fields, the header has 23"

test report-short-line {a line with too few fields fails naming file and line} -body {
    set file [points_file short.csv [list [row] [join [lrange [split [row] ,] 0 end-2] ,]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*short.csv:3: 21 fields, the header has 23"

test report-garbled-number {a garbled number fails naming file, line and column} -body {
    set file [points_file garbled.csv [list [row] [string map {,3.2, ,3.2.1,} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*garbled.csv:3: column ceff_ff holds '3.2.1', which is no decimal number"

test report-empty-number {an empty number field fails naming file, line and column} -body {
    set file [points_file empty.csv [list [string map {,5,agree ,,agree} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*empty.csv:2: column bound_ps is empty"

test report-empty-optional {a calculator, C_eff or reference that QA leaves empty is read as empty} -body {
    set file [points_file optional.csv [list [string map {,101,101,3.2,0.1, ,,,,,} [row]]]]
    set point [lindex [::reliq::report::read_points $file] 0]
    list [dict get $point arnoldi_ps] [dict get $point prima_ps] [dict get $point ceff_ff] [dict get $point reference_ps]
} -result {{} {} {} {}}

test report-nan {nan fails as a number} -body {
    set file [points_file nan.csv [list [row] [row] [string map {,101,101, ,nan,101,} [row]]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*nan.csv:4: column arnoldi_ps holds 'nan', which is no decimal number"

test report-inf {inf and an overflowing number fail} -body {
    set inf [points_file inf.csv [list [string map {,101,101, ,101,inf,} [row]]]]
    set huge [points_file huge.csv [list [string map {,101,101, ,101,1e999,} [row]]]]
    join [list [failure {::reliq::report::read_points $inf}] [failure {::reliq::report::read_points $huge}]] " ; "
} -match glob -result "*inf.csv:2: column prima_ps holds 'inf', which is no decimal number ; *huge.csv:2: column prima_ps holds '1e999', which is out of range"

test report-octal {a leading zero is read as a decimal} -body {
    set file [points_file octal.csv [list [string map {,40, ,010,} [row]]]]
    dict get [lindex [::reliq::report::read_points $file] 0] slew_ps
} -result 10.0

test report-bad-verdict {an unknown verdict fails naming file and line} -body {
    set file [points_file verdict.csv [list [row verdict load]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*verdict.csv:2: column verdict holds 'load', not one of *"

test report-zero-truth {a counted point with a zero truth has no relative error and fails} -body {
    set file [points_file zero.csv [list [row truth_ps 0]]]
    failure {::reliq::report::read_points $file}
} -match glob -result "*zero.csv:2: truth_ps is 0, so the point has no relative error"

test report-missing-column {a header without a column fails naming it} -body {
    set head [join [lsearch -all -inline -not -exact $::reliq::report::columns bound_ps] ,]
    set file [points_file column.csv [list [row]] $head]
    failure {::reliq::report::read_points $file}
} -match glob -result "*column.csv:1: the header has no column bound_ps"

test report-no-points {a header without points fails} -body {
    failure {::reliq::report::read_points [points_file bare.csv {}]}
} -match glob -result "*bare.csv:2: the file holds no point"

puts "report: histogram bins"

# A value exactly on a bin edge goes to the bin above the edge: -50 is in the first inner bin
# and 50 in the open bin above.
test report-bin-edges {edges go up, values just below stay down, the open bins take the rest} -body {
    lmap value {-1e9 -50.000001 -50.0 -40.000001 -40.0 -1e-9 0.0 49.999999 50.0 1e9} {
        ::reliq::report::bin $value
    }
} -result {0 0 1 1 2 5 6 10 11 11}

test report-bin-csv {errors from the CSV on and next to edges land in the expected text bins} -body {
    set rows {}
    foreach total {-50 -50.001 50 49.999 10 9.999 -300 400} {
        lappend rows [row total_ps $total]
    }
    lappend rows [row quantity slew total_ps 0]
    set text [report_text bins $rows]
    lmap label {{below -50} {-50 to -40} {0 to 10} {10 to 20} {40 to 50} {50 and above}} {
        lindex [table_row $text $label] 1
    }
} -result {2 1 1 1 1 2}

puts "report: PNGs and gnuplot"

test report-write {write gives the Markdown and two PNG files} -body {
    set rows {}
    foreach total {-60 -12 3 8 25 70} {
        lappend rows [row total_ps $total] [row quantity slew total_ps [expr {$total / 2.0}]]
    }
    set csv [points_file write.csv $rows]
    set folder [file join $scratch png]
    set md [file join $scratch reports qa_sky130hd.md]
    ::reliq::report::write sky130hd $csv $md $folder "tclsh tests/report.test"
    set magic {}
    foreach name {hist_delay.png hist_slew.png} {
        set channel [open [file join $folder $name] rb]
        lappend magic [expr {[read $channel 8] eq "\x89PNG\r\n\x1a\n"}]
        close $channel
    }
    set channel [open $md r]
    set lines [split [read $channel] \n]
    close $channel
    list {*}$magic [lindex $lines 0] [lindex $lines 2] [llength [glob -nocomplain -directory $folder *.tmp]]
} -result {1 1 {# QA of the shipped sky130hd tables on RC nets} {The points come from the run `tclsh tests/report.test`.} 0}

test report-run-line {a run text of two lines fails} -body {
    failure {::reliq::report::write sky130hd [points_file run.csv [list [row]]] [file join $scratch run.md] $scratch "one\ntwo"}
} -match glob -result "the run must be one line of text*"

test report-no-slew {a report without a counted slew point fails} -body {
    set csv [points_file noslew.csv [list [row] [row quantity slew apart {C_eff outside the measured load index}]]]
    failure {::reliq::report::write sky130hd $csv [file join $scratch noslew.md] $scratch run}
} -match glob -result "*noslew.csv: no slew point is counted*"

# run write in a child tclsh with its own PATH
proc child_write {path csv folder} {
    set script [file join $::scratch child.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::home lib]]
    puts $channel {package require reliq}
    puts $channel [list set env(PATH) $path]
    puts $channel [list ::reliq::report::write sky130hd $csv [file join $folder qa.md] $folder "child run"]
    close $channel
    catch {exec [info nameofexecutable] $script 2>@1} message
    return $message
}

test report-no-gnuplot {write fails with a message when gnuplot is not on PATH} -body {
    set folder [file join $scratch nognuplot]
    set csv [points_file child.csv [list [row] [row quantity slew]]]
    list [child_write "" $csv $folder] [file exists [file join $folder qa.md]]
} -match glob -result {{gnuplot is not on PATH, so no histogram PNG can be drawn*} 0}

test report-gnuplot-error {a gnuplot that fails makes write fail with its message} -body {
    set bin [file join $scratch fakebin]
    file mkdir $bin
    set fake [file join $bin gnuplot]
    set channel [open $fake w]
    puts $channel "#!/bin/sh"
    puts $channel {if [ "$1" = "-e" ]; then echo "       pngcairo  png terminal based on cairo" >&2; exit 0; fi}
    puts $channel {echo "line 12: plot failed in the fake gnuplot" >&2}
    puts $channel "exit 1"
    close $channel
    file attributes $fake -permissions 0755
    set folder [file join $scratch badgnuplot]
    set csv [points_file child.csv [list [row] [row quantity slew]]]
    list [child_write $bin:/usr/bin:/bin $csv $folder] [file exists [file join $folder qa.md]]
} -match glob -result {{gnuplot failed on *hist_delay.gp: line 12: plot failed in the fake gnuplot*} 0}

puts "report: size of a full sweep"

test report-full-sweep {a sweep of 3 cells, 10 arc and state pairs, 2 edges and 11 nets stays under 150 lines} -body {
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
    puts "report: [llength $rows] points give [llength [split [string trimright $text \n] \n]] lines"
    expr {[llength [split [string trimright $text \n] \n]] <= 150}
} -result 1

test report-figures {numbers are given to 3 significant figures} -body {
    lmap value {0 9.996 -0.000123456 1234.5 12.345 -99.95} {::reliq::report::figure $value}
} -result {0 10.0 -0.000123 1230 12.3 -100}

finish
