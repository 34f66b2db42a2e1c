# OpenSTA log check

source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::home tests fixtures sta]
set log [file join $fixtures asap7_read.log]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-sta-[pid]]
file mkdir $work
set simple asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz
set expected [list [list $simple 1212 10 {timing group from output port.}]]

proc read_lines {file} {
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# a copy of the fixture log with its lines changed by a script on the list `lines`
proc log_copy {name script} {
    set lines [read_lines $::log]
    eval $script
    set file [file join $::work $name.log]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

puts "sta: the expected warnings of the kit files"
test expected-asap7 {the SIMPLE file expects warning 1212 ten times, INVBUF none} -body {
    set kit [::reliq::kit::load asap7]
    list [::reliq::sta::expected $kit [dict get $kit liberty]] [::reliq::sta::expected $kit [lindex [dict get $kit liberty] 0]]
} -result [list $expected {}]
test expected-none {sky130hd and sg13g2 expect no warning} -body {
    lmap name {sky130hd sg13g2} {
        set kit [::reliq::kit::load $name]
        ::reliq::sta::expected $kit [dict get $kit liberty]
    }
} -result {{} {}}
test expected-garbled {a kit entry with no text, or a count under 1} -body {
    set kit {name nokit sta_warnings {a.lib {1212 {count 10}} b.lib {1212 {count 0 text x}}}}
    list [catch {::reliq::sta::expected $kit a.lib} one] $one [catch {::reliq::sta::expected $kit b.lib} two] $two
} -result {1 {kit nokit: sta_warnings of a.lib, warning 1212, gives no text} 1 {kit nokit: sta_warnings of b.lib needs a warning number and a count of at least 1, found 1212 0}}

puts "sta: logs against the expected warnings"
test log-exact {the log of reading both ASAP7 files has exactly the expected warnings} -body {
    ::reliq::sta::check_log $log $expected
} -result [list [list $simple 1212 10]]
test log-one-more {one warning past the count names the log and the last line} -body {
    ::reliq::sta::check_log [log_copy more {lappend lines [lindex $lines end]}] $expected
} -returnCodes error -result "[file join $work more.log]:11: warning 1212 of $simple seen 11 times, expected 10"
test log-one-less {one warning short of the count} -body {
    ::reliq::sta::check_log [log_copy less {set lines [lrange $lines 0 end-1]}] $expected
} -returnCodes error -result "[file join $work less.log]:9: warning 1212 of $simple seen 9 times, expected 10"
test log-none {no warning at all where ten are expected} -body {
    ::reliq::sta::check_log [log_copy none {set lines {}}] $expected
} -returnCodes error -result "[file join $work none.log]: warning 1212 of $simple seen 0 times, expected 10"
test log-unexpected-number {a warning of another number} -body {
    ::reliq::sta::check_log [log_copy number {lset lines 4 [string map {1212 1213} [lindex $lines 4]]}] $expected
} -returnCodes error -result "[file join $work number.log]:5: not expected: [string map {1212 1213} [lindex [read_lines $log] 4]]\n[file join $work number.log]:10: warning 1212 of $simple seen 9 times, expected 10"
test log-unexpected-text {warning 1212 with another text} -body {
    ::reliq::sta::check_log [log_copy text {lset lines 0 [string map {{output port} {input port}} [lindex $lines 0]]}] $expected
} -returnCodes error -match glob -result "[file join $work text.log]:1: not expected: Warning 1212: * timing group from input port.\n*seen 9 times, expected 10"
test log-unexpected-file {warning 1212 from a file that expects none} -body {
    ::reliq::sta::check_log [log_copy file {lappend lines [string map {SIMPLE INVBUF} [lindex $lines 0]]}] $expected
} -returnCodes error -match glob -result "[file join $work file.log]:11: not expected: Warning 1212: *INVBUF*"
test log-error {an error line fails even with every warning as expected} -body {
    ::reliq::sta::check_log [log_copy error {lappend lines {Error: run.tcl, 3 cannot open 'x.v'.}}] $expected
} -returnCodes error -result "[file join $work error.log]:11: not expected: Error: run.tcl, 3 cannot open 'x.v'."
test log-no-file {a warning that names no file} -body {
    ::reliq::sta::check_log [log_copy nofile {lappend lines {Warning 2000: net n1 has no driver.}}] $expected
} -returnCodes error -result "[file join $work nofile.log]:11: not expected: Warning 2000: net n1 has no driver."
test log-nothing-expected {a warning where a kit expects none} -body {
    ::reliq::sta::check_log $log {}
} -returnCodes error -match glob -result "$log:1: not expected: Warning 1212: *"
test log-missing {a log that does not exist} -body {
    ::reliq::sta::check_log [file join $work absent.log] $expected
} -returnCodes error -result "[file join $work absent.log]: cannot read the sta log"

puts "sta: OpenSTA reads each kit's shipped Liberty with only the warnings its kit file expects"
foreach name {sky130hd sg13g2 asap7} {
    test read-$name "sta reads the $name Liberty files" -body {
        set kit [::reliq::kit::load $name]
        set script [file join $work read_$name.tcl]
        set channel [open $script w]
        foreach file [dict get $kit liberty] {
            puts $channel "read_liberty $file"
        }
        puts $channel {puts "sta: read [llength [get_libs *]] libraries"}
        close $channel
        set output [file join $work read_$name.log]
        catch {exec sta -no_init -no_splash -exit $script > $output 2>@1}
        set seen [::reliq::sta::check_log $output [::reliq::sta::expected $kit [dict get $kit liberty]]]
        list $seen [lindex [read_lines $output] end]
    } -result [list [dict get [list sky130hd {} sg13g2 {} asap7 [list [list $simple 1212 10]]] $name] \
        "sta: read [llength [dict get [::reliq::kit::load $name] liberty]] libraries"]
}

file delete -force $work
finish
