# Shared test helpers

package require tcltest
namespace import ::tcltest::*
set ::home [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::home lib]
package require reliq
source [file join [file dirname [info script]] nodal.tcl]

# scratch files go to a folder of this process under /tmp
configure -tmpdir [file join /tmp reliq-tests-[pid]]
file mkdir [temporaryDirectory]

# exit non-zero when any test failed
proc finish {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force [temporaryDirectory]
    exit [expr {$failed > 0}]
}

# write text to a temporary file and return its name
proc scratch {name text} {
    set directory [file join [temporaryDirectory] reliq-tests]
    file mkdir $directory
    set path [file join $directory $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# net description of a uniform line from port a to port b
proc line_net {name sections ohm farad {portCap 0.0}} {
    set res {}
    set cap {}
    set previous u0:Y
    for {set i 1} {$i <= $sections} {incr i} {
        set node [expr {$i == $sections ? "u1:A" : "n$i"}]
        lappend res [list $previous $node [expr {$ohm / $sections}]]
        if {$i < $sections} {
            lappend cap [list $node [expr {$farad / $sections}]]
        }
        set previous $node
    }
    if {$portCap > 0} {
        lappend cap [list u0:Y $portCap] [list u1:A $portCap]
    }
    dict create name $name ports {u0:Y u1:A} pins {u0:Y u1:A} res $res cap $cap
}

# exact y_pj of a net at angular frequency omega by a dense complex nodal solve
proc exact_y {net p j omega} {
    set ports [dict get $net ports]
    lassign [nodal_matrix $net $omega] matrix n

    # ports fixed: V_j = 1, others 0; solve the internal nodes
    set portCount [llength $ports]
    set inner [expr {$n - $portCount}]
    set voltages [lrepeat $n {0.0 0.0}]
    lset voltages $j {1.0 0.0}
    if {$inner > 0} {
        set a {}
        set rhs {}
        for {set r $portCount} {$r < $n} {incr r} {
            set row {}
            for {set c $portCount} {$c < $n} {incr c} {
                lappend row [lindex $matrix $r $c]
            }
            lappend a $row
            lappend rhs [::reliq::cx::scale [lindex $matrix $r $j] -1.0]
        }
        set solution [::reliq::cx::solve $a $rhs]
        for {set r 0} {$r < $inner} {incr r} {
            lset voltages [expr {$r + $portCount}] [lindex $solution $r]
        }
    }

    # current into the net at port p
    set current {0.0 0.0}
    for {set c 0} {$c < $n} {incr c} {
        set current [::reliq::cx::add $current [::reliq::cx::mul [lindex $matrix $p $c] [lindex $voltages $c]]]
    }
    return $current
}

# relative error of two complex numbers on a given scale
proc cx_error {a b scale} {
    expr {[::reliq::cx::abs [::reliq::cx::sub $a $b]] / $scale}
}

# A case that fails today. It stays in as a listed miss: signoff/pending must hold the row
# reliq:miss:FILE_NAME (with '-' written '_'), the case is run and its outcome printed, and it
# fails its file only once it passes, so that the row is then removed.
proc known_miss {name description body expected} {
    set file [file rootname [file tail [info script]]]
    set key reliq:miss:[string map {- _} ${file}_$name]
    set rows [::reliq::pending::read [file join $::home signoff pending]]
    set listed [llength [lsearch -all -exact [lmap row $rows {dict get $row key}] $key]]
    test $name-listed "the known miss $name is listed in signoff/pending as $key" -body {
        set listed
    } -result 1
    set code [catch {uplevel #0 $body} result]
    if {$code == 0 && $result eq $expected} {
        test $name-still-missed "$description (a known miss that now passes: remove $key)" -body {
            list passes
        } -result {still missed}
    } else {
        puts "known miss $name: $description; got [expr {$code ? "an error: $result" : $result}], the case wants $expected"
    }
}
