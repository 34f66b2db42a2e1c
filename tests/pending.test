# Pending list tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib reliq pending.tcl]

# write a pending file in the test folder
proc write_pending {name text} {
    set file [makeFile {} $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc keys {rows} {
    lmap row $rows {dict get $row key}
}

puts "pending: accuracy forms"

set accuracyKeys {
    sky130hd:arcs
    sky130hd:arcs:sky130_fd_sc_hd__mux2i_1/ss_n40C_1v28/A0/Y
    sky130hd:arcs:*
    *:arcs
    sky130hd:reference
    sky130hd:reference:ss_n40C_1v28
    sky130hd:spec
    sky130hd:spec:*
    sky130hd:spec:macro_delay_ratio
    sky130hd:spec:macro_yparam_pct
    sky130hd:spec:macro_*
    sky130hd:spec:mac*
    sky130hd:spec:path_delay_pct
    sky130hd:spec:path_*
}
set number 0
foreach key $accuracyKeys {
    incr number
    test pending-accuracy-$number "$key is an accuracy row" -body {
        ::reliq::pending::is_accuracy $key
    } -result 1
}

puts "pending: allowed forms"

set allowedKeys {
    reliq:sdf:writer
    reliq:arcs:per_arc
    reliq:spec:macro_delay_ratio
    sky130hd:liberty:sky130_fd_sc_hd__fa_1/ss_n40C_1v28/present
    sky130hd:liberty:ss_n40C_1v28/present
    sky130hd:spec:area_um2
    sky130hd:spec:macro
    sky130hd:spec:ar*a_um2
    sky130hd:logic
    sky130hd:*
}
set number 0
foreach key $allowedKeys {
    incr number
    test pending-allowed-$number "$key is not an accuracy row" -body {
        ::reliq::pending::is_accuracy $key
    } -result 0
}

puts "pending: reading files"

test pending-read-1 "comments and blank lines are skipped and lines are counted" -setup {
    set file [write_pending read1 "# title\n\nreliq:sdf:writer  the SDF is not written yet\n  # indented comment\nsky130hd:arcs:x\tan arc misses\n"]
} -body {
    lmap row [::reliq::pending::read $file] {
        list [dict get $row key] [dict get $row line] [dict get $row reason]
    }
} -cleanup {
    removeFile read1
} -result {{reliq:sdf:writer 3 {the SDF is not written yet}} {sky130hd:arcs:x 5 {an arc misses}}}

test pending-read-2 "accuracy rows are picked from a file" -setup {
    set file [write_pending read2 "reliq:sdf:writer  the SDF is not written yet\nsky130hd:spec:macro_wire_ratio  the wire delay misses\nsky130hd:liberty:sky130_fd_sc_hd__fa_1/ss_n40C_1v28/present  left out with its error\nsky130hd:reference  the median misses\n"]
} -body {
    keys [::reliq::pending::accuracy_rows [::reliq::pending::read $file]]
} -cleanup {
    removeFile read2
} -result {sky130hd:spec:macro_wire_ratio sky130hd:reference}

test pending-read-3 "a row without a reason fails with file and line" -setup {
    set file [write_pending read3 "# title\nreliq:sdf:writer  the SDF is not written yet\nreliq:yosys:mapping   \n"]
} -body {
    list [catch {::reliq::pending::read $file} message] [string match "$file:3: *reliq:yosys:mapping*" $message]
} -cleanup {
    removeFile read3
} -result {1 1}

test pending-read-4 "a bare key fails with file and line" -setup {
    set file [write_pending read4 "reliq:sdf:writer\n"]
} -body {
    list [catch {::reliq::pending::read $file} message] [string match "$file:1: *" $message]
} -cleanup {
    removeFile read4
} -result {1 1}

test pending-read-5 "a repeated key fails with file and line" -setup {
    set file [write_pending read5 "reliq:sdf:writer  one\nreliq:sdf:writer  two\n"]
} -body {
    list [catch {::reliq::pending::read $file} message] [string match "$file:2: *line 1*" $message]
} -cleanup {
    removeFile read5
} -result {1 1}

test pending-read-6 "a missing file fails" -body {
    list [catch {::reliq::pending::read [file join [temporaryDirectory] nofile]} message] \
        [string match "*nofile*" $message]
} -result {1 1}

test pending-read-7 "an empty file has no rows" -setup {
    set file [write_pending read7 "# title\n\n"]
} -body {
    ::reliq::pending::read $file
} -cleanup {
    removeFile read7
} -result {}

puts "pending: figures of withheld cells and corners name their run"

set namedRun "signoff run signoff/sky130hd_measured.toml --only reference -v on 2026-12-20 at commit e58d78d"
foreach {name key reason found} [list \
    withheld-named reliq:withheld:cell_a "median error 15.8 % against the kit ($namedRun)" 0 \
    withheld-unnamed reliq:withheld:cell_a "median error 15.8 % against the kit" 1 \
    withheld-short-hash reliq:withheld:cell_a "median error 15.8 % against the kit at commit e58d78" 1 \
    withheld-no-figure reliq:withheld:cell_a "the corner misses its kit median" 0 \
    corner-named reliq:withheld_corner:kit_corner "kit median 19.35 % against 10 % ($namedRun)" 0 \
    corner-unnamed reliq:withheld_corner:kit_corner "kit median 19.35 % against 10 %" 1 \
    miss-figure reliq:miss:some_case "misses by 5 % to 8 %" 0 \
    signoff-row sky130hd:withheld:x "median 15.8 %" 0] {
    test pending-run-$name "$key with '$reason' is [expr {$found ? "refused" : "taken"}]" -body {
        llength [::reliq::pending::unnamed_runs [list [dict create key $key reason $reason line 1]]]
    } -result $found
}

puts "pending: the project's own list"

test pending-real-1 "signoff/pending reads and has rows" -body {
    expr {[llength [::reliq::pending::read [file join $root signoff pending]]] > 0}
} -result 1

test pending-real-2 "signoff/pending has no accuracy row" -body {
    keys [::reliq::pending::accuracy_rows [::reliq::pending::read [file join $root signoff pending]]]
} -result {}

test pending-real-runs "every figure of a withheld cell or corner in signoff/pending names its run" -body {
    keys [::reliq::pending::unnamed_runs [::reliq::pending::read [file join $root signoff pending]]]
} -result {}

test pending-real-corner "signoff/pending holds the withheld corner of sky130hd and no tool row" -body {
    set keys [keys [::reliq::pending::read [file join $root signoff pending]]]
    list [expr {"reliq:withheld_corner:sky130hd_ss_n40c_1v28" in $keys}] [lsearch -all -inline -glob $keys reliq:tool:*]
} -result {1 {}}

test pending-real-3 "every own key of signoff/pending is lower-case words" -body {
    set bad {}
    foreach row [::reliq::pending::read [file join $root signoff pending]] {
        set key [dict get $row key]
        if {[string match reliq:* $key] && ![regexp {^reliq:[a-z0-9]+(_[a-z0-9]+)*:[a-z0-9]+(_[a-z0-9]+)*$} $key]} {
            lappend bad $key
        }
    }
    set bad
} -result {}

puts "pending: tool rows on arcs items"

set toolRows [list \
    [dict create key {lib_measured:arcs:tbuf/tt/delay/*} reason {tool: the deck places the index as the capacitor}] \
    [dict create key {lib_measured:arcs:inv/tt/delay/*} reason {the table misses}]]

test tool-row-allowed "a tool: row on named arcs items is no accuracy row" -body {
    keys [::reliq::pending::accuracy_rows $toolRows]
} -result {lib_measured:arcs:inv/tt/delay/*}

test tool-row-whole "a tool: row on a whole arcs check, or on every item, is still an accuracy row" -body {
    set rows [list [dict create key lib_measured:arcs reason {tool: x}] [dict create key {lib_measured:arcs:*} reason {tool: x}] \
        [dict create key {*:arcs:tbuf/tt/delay/*} reason {tool: x}]]
    llength [::reliq::pending::accuracy_rows $rows]
} -result 3

test uncovered-items "a failed item that no tool: row names is left, a named one and a passing one are not" -body {
    ::reliq::pending::uncovered $toolRows lib_measured arcs {
        {tbuf/tt/delay/A-Z/rise fail} {tbuf/tt/slew/A-Z/rise fail} {tbuf/tt/capacitance/A pass} {inv/tt/delay/A-Y/fall fail}
    }
} -result {tbuf/tt/slew/A-Z/rise inv/tt/delay/A-Y/fall}

test uncovered-other-config "a tool: row of another configuration names nothing here" -body {
    ::reliq::pending::uncovered $toolRows other arcs {{tbuf/tt/delay/A-Z/rise fail}}
} -result {tbuf/tt/delay/A-Z/rise}

test uncovered-garbled "an item without a status fails" -body {
    ::reliq::pending::uncovered $toolRows lib_measured arcs {{tbuf/tt/delay/A-Z/rise}}
} -returnCodes error -result {pending: the item 'tbuf/tt/delay/A-Z/rise' of lib_measured arcs has no name or status}

# exit non-zero when any test failed
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
