# Complex numbers and small helpers

namespace eval ::reliq::cx {}

# complex numbers are lists {re im}
proc ::reliq::cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::reliq::cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::reliq::cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::reliq::cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]
}

proc ::reliq::cx::scale {a f} {
    list [expr {[lindex $a 0] * $f}] [expr {[lindex $a 1] * $f}]
}

proc ::reliq::cx::abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::reliq::cx::re {a} {
    lindex $a 0
}

proc ::reliq::cx::im {a} {
    lindex $a 1
}

proc ::reliq::cx::real {x} {
    list [expr {double($x)}] 0.0
}

# evaluate a polynomial, coefficients lowest order first
proc ::reliq::cx::polyval {coefficients x} {
    set value {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set value [add [mul $value $x] $c]
    }
    return $value
}

# solve a small dense complex system by Gaussian elimination with partial pivoting
proc ::reliq::cx::solve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        # pick the pivot row
        set best $k
        set bestAbs [abs [lindex $matrix $k $k]]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set a [abs [lindex $matrix $r $k]]
            if {$a > $bestAbs} {
                set best $r
                set bestAbs $a
            }
        }
        if {$bestAbs == 0.0} {
            error "singular complex system"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $best]
            lset rhs $best $value
        }

        # eliminate below the pivot
        set pivot [lindex $matrix $k $k]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set f [div [lindex $matrix $r $k] $pivot]
            for {set c $k} {$c < $n} {incr c} {
                lset matrix $r $c [sub [lindex $matrix $r $c] [mul $f [lindex $matrix $k $c]]]
            }
            lset rhs $r [sub [lindex $rhs $r] [mul $f [lindex $rhs $k]]]
        }
    }

    # back-substitute
    set x [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set c [expr {$k + 1}]} {$c < $n} {incr c} {
            set sum [sub $sum [mul [lindex $matrix $k $c] [lindex $x $c]]]
        }
        lset x $k [div $sum [lindex $matrix $k $k]]
    }
    return $x
}

namespace eval ::reliq::util {}

# spice-safe node name of a pin such as u0:Y
proc ::reliq::util::node_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ clean
    return $clean
}

# SPICE node names of a net's pins, refusing two that ngspice would take as one
#
# ngspice folds node names to lower case and takes 0 and gnd as ground, so two pins that fold
# to one name, or a pin that folds to ground, would short nodes of the net.
proc ::reliq::util::pin_nodes {net pins} {
    set where [expr {[dict exists $net file] ? [dict get $net file] : "net [dict get $net name]"}]
    set taken [dict create]
    set nodes {}
    foreach pin $pins {
        set node [node_name $pin]
        set folded [string tolower $node]
        set at [PinLine $net $pin]
        if {$folded in {0 gnd}} {
            error "$where$at: pin $pin of net [dict get $net name] becomes node $node, which ngspice takes as ground"
        }
        if {[dict exists $taken $folded]} {
            set other [dict get $taken $folded]
            error "$where$at: pins $other and $pin of net [dict get $net name] both become node $folded in ngspice"
        }
        dict set taken $folded $pin
        lappend nodes $node
    }
    return $nodes
}

proc ::reliq::util::PinLine {net pin} {
    if {[dict exists $net conn_lines $pin]} {
        return ":[dict get $net conn_lines $pin]"
    }
    return ""
}

# file name of a net: a fixed, reversible rule that keeps it inside its folder
#
# Letters, digits, '_' and '-' stand for themselves; every other byte is written as %XX.
# The dot is encoded too, so no name can be '.' or '..' or look like another file's suffix.
proc ::reliq::util::file_name {name} {
    if {$name eq ""} {
        error "an empty net name has no file name"
    }
    set result ""
    foreach byte [split [encoding convertto utf-8 $name] ""] {
        if {[regexp {^[A-Za-z0-9_-]$} $byte]} {
            append result $byte
        } else {
            scan $byte %c code
            append result [format %%%02X $code]
        }
    }
    if {[string length $result] > 200} {
        error "net name $name is too long for a file name ([string length $result] bytes encoded, at most 200)"
    }
    return $result
}

# the net name of a file name, the inverse of file_name
proc ::reliq::util::net_name {fileName} {
    if {![regexp {^([A-Za-z0-9_-]|%[0-9A-F]{2})+$} $fileName]} {
        error "'$fileName' is not a file name that file_name writes"
    }
    set bytes ""
    foreach {whole} [regexp -all -inline {%[0-9A-F]{2}|[A-Za-z0-9_-]} $fileName] {
        if {[string index $whole 0] eq "%"} {
            append bytes [format %c [scan [string range $whole 1 end] %x]]
        } else {
            append bytes $whole
        }
    }
    return [encoding convertfrom utf-8 $bytes]
}

# the integers 0 to n - 1
proc ::reliq::util::count {n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {
        lappend list $k
    }
    return $list
}

# format a number with enough digits for a round trip
proc ::reliq::util::num {x} {
    format %.15g $x
}

# the whole text of a file
proc ::reliq::util::read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# the lines of a file, refused with its name when it cannot be read
proc ::reliq::util::read_lines {file what} {
    if {![file readable $file]} {
        error "$file: cannot read $what"
    }
    split [read_file $file] \n
}

# write a whole file under a temporary name in its folder, then rename it
proc ::reliq::util::write_atomic {file text} {
    write_files [list $file $text]
}

# Write several whole files, each under a temporary name in its folder, and rename them only
# when every one was written, so a failed write leaves each earlier file as it was.
proc ::reliq::util::write_files {pairs} {
    set temporaries {}
    foreach {file text} $pairs {
        set temporary $file.[pid].tmp
        if {[catch {open $temporary w} channel]} {
            foreach written $temporaries {
                file delete -force $written
            }
            error "$file: $channel"
        }
        lappend temporaries $temporary
        fconfigure $channel -translation lf
        if {[catch {puts -nonewline $channel $text; close $channel} message]} {
            catch {close $channel}
            foreach written $temporaries {
                file delete -force $written
            }
            error "$file: $message"
        }
    }
    foreach {file text} $pairs temporary $temporaries {
        file rename -force $temporary $file
    }
}

# the kits of the project, one file kits/KIT.tcl each
proc ::reliq::util::known_kits {} {
    lsort [lmap file [glob -nocomplain -directory [file join $::reliq::home kits] *.tcl] {
        file rootname [file tail $file]
    }]
}

# refuse a kit that has no file in kits/, listing the known ones
proc ::reliq::util::require_kit {kit} {
    set known [known_kits]
    if {$kit ni $known} {
        error "unknown kit '$kit': the known kits are [join $known {, }] (the files kits/*.tcl)"
    }
}

# Refuse a command whose tools are not all on PATH, naming every missing one. Tcl caches the
# answers of auto_execok, so each tool is looked up afresh.
proc ::reliq::util::require_tools {command tools} {
    set missing {}
    foreach tool $tools {
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            lappend missing $tool
        }
    }
    if {[llength $missing] == 1} {
        error "$command needs [lindex $missing 0], which is not on PATH"
    }
    if {[llength $missing] > 1} {
        error "$command needs [join [lrange $missing 0 end-1] {, }] and [lindex $missing end], which are not on PATH"
    }
}
