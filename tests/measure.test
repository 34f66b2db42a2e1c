# Tests of the waveform measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require reliq
file mkdir [file join $::reliq::home build tests]
configure -tmpdir [file join $::reliq::home build tests]

set scratch [makeDirectory measure.scratch]

# write a wrdata file of one scale and several vectors
proc write_wrdata {name times args} {
    set channel [open [file join $::scratch $name] w]
    foreach t $times i [lsearch -all $times *] {
        set row {}
        foreach values $args {
            lappend row [format %.8e $t] [format %.8e [lindex $values $i]]
        }
        puts $channel " [join $row {  }] "
    }
    close $channel
    return [file join $::scratch $name]
}

# write a file of given text
proc write_text {name text} {
    set channel [open [file join $::scratch $name] w]
    puts -nonewline $channel $text
    close $channel
    return [file join $::scratch $name]
}

# A ramp from 0 at t = 2 to 1 at t = 7 on a step of 1, and its mirror image.
set times {0 1 2 3 4 5 6 7 8 9 10}
set up {0 0 0 0.2 0.4 0.6 0.8 1 1 1 1}
set down {1 1 1 0.8 0.6 0.4 0.2 0 0 0 0}
set ramps [write_wrdata ramps.txt $times $up $down]

test read-layout {two vectors come back as a scale and two value lists} -body {
    set data [::reliq::measure::read_wrdata $ramps -count 2]
    list [llength [dict get $data scale]] [format %g [lindex [dict get $data scale] end]] \
        [format %g [lindex [dict get $data vectors] 0 3]] [format %g [lindex [dict get $data vectors] 1 3]]
} -result {11 10 0.2 0.8}

test read-count-from-file {the vector count follows the first row} -body {
    llength [dict get [::reliq::measure::read_wrdata $ramps] vectors]
} -result 2

test cross-rise {rising crossing between samples} -body {
    format %.6f [::reliq::measure::cross $times $up 0.5 rise]
} -result 4.500000

test cross-fall {falling crossing between samples} -body {
    format %.6f [::reliq::measure::cross $times $down 0.3 fall]
} -result 5.500000

test cross-on-sample {a crossing exactly on a sample is that sample's time} -body {
    list [format %g [::reliq::measure::cross $times $up 0.4 rise]] \
        [format %g [::reliq::measure::cross $times $down 0.6 fall]]
} -result {4 4}

test cross-wrong-direction {a rising waveform has no falling crossing} -body {
    ::reliq::measure::cross $times $up 0.5 fall
} -result {never 10}

test cross-never {a level above the waveform is never crossed} -body {
    set result [::reliq::measure::cross $times $up 1.5 rise]
    list $result [::reliq::measure::never $result]
} -result {{never 10} 1}

test cross-after {a crossing before the start time is skipped} -body {
    set pulse {0 1 0 0 1 1 1 1 1 1 1}
    list [::reliq::measure::cross $times $pulse 0.5 rise] [::reliq::measure::cross $times $pulse 0.5 rise 2]
} -result {0.5 3.5}

test cross-after-inside {a crossing inside the interval of the start time counts after it only} -body {
    list [format %.3f [::reliq::measure::cross $times $up 0.5 rise 4.4]] \
        [::reliq::measure::cross $times $up 0.5 rise 4.6]
} -result {4.500 {never 10}}

test delay-ramps {delay from the rising 50 % to the falling 20 %} -body {
    format %.6f [::reliq::measure::delay $times [list $up 0.5 rise] [list $down 0.2 fall]]
} -result 1.500000

test delay-negative {a target before the trigger gives a negative delay} -body {
    format %.6f [::reliq::measure::delay $times [list $up 0.8 rise] [list $down 0.6 fall]]
} -result -2.000000

test delay-never {a target that never crosses gives never and the end time} -body {
    ::reliq::measure::delay $times [list $up 0.5 rise] [list $down 0.5 rise]
} -result {never 10}

test slew-rise {20-80 % of the rising ramp at full scale 1} -body {
    format %.6f [::reliq::measure::slew $times $up rise 0.2 0.8 1.0]
} -result 3.000000

test slew-fall {20-80 % of the falling ramp at full scale 2, so 0.4 to 1.6 is never reached} -body {
    ::reliq::measure::slew $times $down fall 0.2 0.8 2.0
} -result {never 10 {}}

test slew-fall-scaled {10-40 % of the falling ramp at full scale 2} -body {
    format %.6f [::reliq::measure::slew $times $down fall 0.1 0.4 2.0]
} -result 3.000000

test slew-half {a waveform that stops at 60 % gives never with its 20 % time} -body {
    set stalled {0 0 0 0.2 0.4 0.6 0.6 0.6 0.6 0.6 0.6}
    lassign [::reliq::measure::slew $times $stalled rise 0.2 0.8 1.0] word end first
    list $word $end [format %g $first]
} -result {never 10 3}

test read-complex {an AC file gives real, imaginary pairs} -body {
    set file [write_text ac.txt " 1.0e6 2.0 -3.0 1.0e6 4.0 5.0\n 1.0e7 6.0 7.0 1.0e7 8.0 9.0\n"]
    set data [::reliq::measure::read_wrdata $file -complex 1]
    list [dict get $data scale] [dict get $data vectors]
} -result {{1.0e6 1.0e7} {{{2.0 -3.0} {6.0 7.0}} {{4.0 5.0} {8.0 9.0}}}}

test read-missing {a missing file is an error naming it} -body {
    ::reliq::measure::read_wrdata [file join $scratch nosuch.txt]
} -returnCodes error -match glob -result {*nosuch.txt: no such file}

test read-empty {an empty file is an error naming it} -body {
    ::reliq::measure::read_wrdata [write_text empty.txt ""]
} -returnCodes error -match glob -result {*empty.txt: no data}

test read-garbled {a word in a row is an error naming file and line} -body {
    ::reliq::measure::read_wrdata [write_text garbled.txt " 0 0 0 0\n 1 0.5 1 oops\n"]
} -returnCodes error -match glob -result {*garbled.txt:2: 'oops' is not a number}

test read-nan {a value that is not finite is an error naming file and line} -body {
    ::reliq::measure::read_wrdata [write_text nan.txt " 0 0 0 0\n 1 0.5 1 nan\n"]
} -returnCodes error -match glob -result {*nan.txt:2: 'nan' is not a number}

test read-leading-zero {a number with a leading zero, which Tcl reads as octal, is an error naming the line} -body {
    catch {::reliq::measure::read_wrdata [write_text zero.txt "0 0 0 1\n1e-9 010 1e-9 1\n"]} message
    set message
} -match glob -result {*zero.txt:2: a number with a leading zero is not a decimal ngspice writes}

test read-odd {a row with an odd field count is an error} -body {
    ::reliq::measure::read_wrdata [write_text odd.txt " 0 0 0 0\n 1 0.5 1\n"]
} -returnCodes error -match glob -result {*odd.txt:2: 3 fields, expected a multiple of 2}

test read-short {a row with fewer vectors than asked is an error} -body {
    ::reliq::measure::read_wrdata [write_text short.txt " 0 0 0 0\n 1 0.5\n"] -count 2
} -returnCodes error -match glob -result {*short.txt:2: 1 vectors, expected 2}

test read-scale {vectors on different scales are an error} -body {
    ::reliq::measure::read_wrdata [write_text scale.txt " 0 0 0 0\n 1 0.5 2 0.5\n"]
} -returnCodes error -match glob -result {*scale.txt:2: scale of vector 2 is 2, not 1}

test read-backwards {a scale that goes back is an error} -body {
    ::reliq::measure::read_wrdata [write_text back.txt " 1 0\n 0 1\n"]
} -returnCodes error -match glob -result {*back.txt:2: scale goes back from 1 to 0}

test cross-bad-direction {a direction other than rise or fall is an error} -body {
    ::reliq::measure::cross $times $up 0.5 up
} -returnCodes error -result {measure: direction 'up' is neither rise nor fall}

set failed $::tcltest::numTests(Failed)
removeDirectory measure.scratch
cleanupTests
exit [expr {$failed > 0}]
