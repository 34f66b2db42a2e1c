# Committed tables between kept grid points

source [file join [file dirname [info script]] helpers.tcl]

puts "interval: committed sky130hd tables against ngspice inside kept intervals (runs ngspice)"

set library [::reliq::paths::file committed_lib sky130hd]
set ctx [::reliq::characterize::context sky130hd [list -dir [file join [temporaryDirectory] interval]]]
set capUnit [dict get $ctx liberty cap_unit]

# the timing group of a cell without `when`, by its input and type
proc group_of {cell pin type} {
    foreach timing [dict get [::reliq::liberty::file_cell $::library $cell] timing] {
        set kind [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
        if {[dict get $timing related_pin] eq $pin && $kind eq $type && ![dict exists $timing when]} {
            return $timing
        }
    }
    error "$::library: $cell has no $type group from $pin"
}

# Rows {name cell pin type edge table slew load}, slews in ns and loads in pF. A load of
# `first` or `last` is that end of the table's load index.
set rows {
    {disable-3989-last sky130_fd_sc_hd__ebufn_4 TE_B three_state_disable fall cell_fall 3.989 last}
    {disable-261-first sky130_fd_sc_hd__ebufn_4 TE_B three_state_disable fall cell_fall 0.2615 first}
    {disable-300-first sky130_fd_sc_hd__ebufn_4 TE_B three_state_disable fall cell_fall 0.300 first}
    {disable-737-first sky130_fd_sc_hd__ebufn_4 TE_B three_state_disable fall cell_fall 0.7368 first}
    {disable-486-856 sky130_fd_sc_hd__ebufn_4 TE_B three_state_disable fall cell_fall 0.4862 0.00856}
    {buf1-2377-first sky130_fd_sc_hd__buf_1 A combinational fall fall_transition 2.377 first}
}

# write and run every point at once
set requests {}
foreach row $rows {
    lassign $row name cell pin type edge table slew load
    set timing [group_of $cell $pin $type]
    set index [dict get $timing cell_$edge index_2]
    set load [expr {$load eq "first" ? [lindex $index 0] : $load eq "last" ? [lindex $index end] : $load}]
    lappend requests [list $cell $timing $edge $slew $load]
}
set jobs [::reliq::threestate::check_jobs $ctx $library $requests]
::reliq::bench::run_jobs $ctx jobs.txt [lmap job $jobs {dict get $job folder}]
set records [::reliq::threestate::check_items $ctx $jobs]

# judge each row on its own table against the larger of 5 % and 2 ps
foreach row $rows request $requests {
    lassign $row name cell pin type edge table
    lassign $request - - - slew load
    test $name "$cell $pin $type $table at [format %.4g $slew] ns and [format %.4g $load] pF is within 5 % or 2 ps of ngspice" -body {
        set matches {}
        foreach record $records {
            if {[dict get $record cell] eq $cell && [dict get $record quantity] eq $table
                    && [dict get $record slew] == $slew && [dict get $record load] == $load} {
                lappend matches $record
            }
        }
        if {[llength $matches] != 1} {
            error "[llength $matches] items match the row $name"
        }
        set record [lindex $matches 0]
        set ratio [::reliq::bench::ratio [dict get $record table] [dict get $record simulated]]
        puts [format "interval: %s: table %.2f ps, ngspice %.2f ps, %.3f of the bound" [dict get $record name] \
            [expr {[dict get $record table] * 1e12}] [expr {[dict get $record simulated] * 1e12}] $ratio]
        expr {$ratio <= 1.0 ? "within" : [format "%.3f of the bound" $ratio]}
    } -result within
}

finish
