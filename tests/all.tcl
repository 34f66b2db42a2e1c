#!/usr/bin/env tclsh
# RELIQ unit tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set env(OMP_NUM_THREADS) 1

# pick the test files
set patterns $argv
if {[llength $patterns] == 0} {
    set patterns {*.test}
}
set files {}
foreach pattern $patterns {
    if {[string first / $pattern] < 0} {
        set pattern [file join tests $pattern]
    }
    foreach file [lsort [glob -nocomplain -types f $pattern]] {
        if {$file ni $files} {
            lappend files $file
        }
    }
}
if {[llength $files] == 0} {
    puts "all.tcl: no test file matches $patterns"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set skipped 0
set failed 0
set broken {}
foreach file $files {
    puts "all.tcl: running $file"
    flush stdout

    # run one file in its own tclsh and stream its output
    set counts {}
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line -> - pass skip fail]} {
            lappend counts [list $pass $skip $fail]
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }

    # add up its summaries; a file that ran badly counts as one failure
    set fileFailed 0
    foreach entry $counts {
        lassign $entry pass skip fail
        incr passed $pass
        incr skipped $skip
        incr fileFailed $fail
    }
    if {[llength $counts] == 0} {
        puts "all.tcl: $file printed no tcltest summary (exit $status)"
        lappend broken $file
        set fileFailed 1
    } elseif {$status ne "0"} {
        puts "all.tcl: $file exited with $status"
        lappend broken $file
        if {$fileFailed == 0} {
            set fileFailed 1
        }
    } elseif {$fileFailed > 0} {
        lappend broken $file
    }
    incr failed $fileFailed
}

# report the totals
puts "all.tcl: [llength $files] files, $skipped skipped"
if {[llength $broken] > 0} {
    puts "all.tcl: failing files: [join $broken { }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
