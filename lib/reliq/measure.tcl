# Waveform measurements

namespace eval ::reliq::measure {}

# Read an ngspice wrdata file. Every vector takes a scale,value pair of columns (scale,real,imag
# with -complex 1), so a row of n vectors has 2n or 3n fields. Returns a dict with the scale in
# `scale` and one list of values per vector in `vectors` (a complex value is a {real imag} pair).
proc ::reliq::measure::read_wrdata {file args} {
    set options [dict merge {-count {} -complex 0} $args]
    set count [dict get $options -count]
    set width [expr {[dict get $options -complex] ? 3 : 2}]

    # open the file
    if {![file exists $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # refuse NaN and Inf once for the whole text, which string is double would take
    if {[regexp -nocase -indices {nan|inf} $text where]} {
        set before [string range $text 0 [lindex $where 0]]
        set number [expr {[llength [split $before \n]]}]
        set line [lindex [split $text \n] $number-1]
        error "$file:$number: '[lindex [regexp -inline {\S*(?:nan|inf)\S*} [string tolower $line]] 0]' is not a number"
    }

    # refuse numbers with a leading zero, which Tcl would read as octal
    if {[regexp -indices {(?:^|\s)[-+]?0[0-9]} $text where]} {
        set number [llength [split [string range $text 0 [lindex $where 0]] \n]]
        error "$file:$number: a number with a leading zero is not a decimal ngspice writes"
    }
    set decimal [regexp {^[-+0-9.eE \t\n]*$} $text]

    # read the rows
    set scale {}
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        # A text of decimal characters only splits as a Tcl list and is checked by one sum;
        # any other line is checked field by field, so a garbled one names its field.
        if {$decimal && ![catch {::tcl::mathop::+ {*}$line}]} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "$file:$number: '$field' is not a number"
                }
            }
        }
        if {[llength $fields] % $width != 0} {
            error "$file:$number: [llength $fields] fields, expected a multiple of $width"
        }
        set vectors [expr {[llength $fields] / $width}]
        if {$count eq ""} {
            set count $vectors
        }
        if {$vectors != $count} {
            error "$file:$number: $vectors vectors, expected $count"
        }

        # check the scale of every vector
        set point [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            set other [lindex $fields [expr {$k * $width}]]
            if {$other != $point} {
                error "$file:$number: scale of vector [expr {$k + 1}] is $other, not $point"
            }
        }
        if {[llength $scale] > 0 && $point < [lindex $scale end]} {
            error "$file:$number: scale goes back from [lindex $scale end] to $point"
        }
        lappend scale $point

        # keep the values
        for {set k 0} {$k < $count} {incr k} {
            set first [expr {$k * $width + 1}]
            if {$width == 3} {
                lappend column($k) [lrange $fields $first $first+1]
            } else {
                lappend column($k) [lindex $fields $first]
            }
        }
    }
    if {[llength $scale] == 0} {
        error "$file: no data"
    }

    set vectors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend vectors $column($k)
    }
    return [dict create scale $scale vectors $vectors]
}

# true when a result says that the waveform never crossed
proc ::reliq::measure::never {result} {
    return [expr {[lindex $result 0] eq "never"}]
}

# First time at or after `after` where the waveform crosses `level` in direction rise or fall,
# interpolated linearly between samples. A sample exactly on the level counts as the crossing.
# Returns the time, or {never END} with the last sample time when there is no such crossing.
proc ::reliq::measure::cross {times values level direction {after 0}} {
    if {$direction ni {rise fall}} {
        error "measure: direction '$direction' is neither rise nor fall"
    }
    set n [llength $times]
    if {$n != [llength $values]} {
        error "measure: $n times but [llength $values] values"
    }
    if {$n < 2} {
        error "measure: a waveform needs two samples, not $n"
    }

    # find the first interval that reaches the level
    for {set i 1} {$i < $n} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $after} {
            continue
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} {
            continue
        }
        set t0 [lindex $times $i-1]
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $after} {
            return $t
        }
    }
    return [list never [lindex $times end]]
}

# Time from a crossing of waveform a to a crossing of waveform b, both searched from `after`.
# Each of from and to is {values level direction}. Returns {never END} if either never crosses.
proc ::reliq::measure::delay {times from to {after 0}} {
    lassign $from values_a level_a direction_a
    lassign $to values_b level_b direction_b
    set ta [cross $times $values_a $level_a $direction_a $after]
    if {[never $ta]} {
        return $ta
    }
    set tb [cross $times $values_b $level_b $direction_b $after]
    if {[never $tb]} {
        return $tb
    }
    return [expr {$tb - $ta}]
}

# Slew of an edge between the lower and upper thresholds (fractions of vdd). The second
# threshold is searched from the first one's crossing. Returns the time, or {never END FIRST}
# where FIRST is the first threshold's crossing time, empty when that one never crossed either.
proc ::reliq::measure::slew {times values direction lower upper vdd {after 0}} {
    if {$direction eq "rise"} {
        set levels [list [expr {$lower * $vdd}] [expr {$upper * $vdd}]]
    } else {
        set levels [list [expr {$upper * $vdd}] [expr {$lower * $vdd}]]
    }
    set first [cross $times $values [lindex $levels 0] $direction $after]
    if {[never $first]} {
        return [list never [lindex $first 1] {}]
    }
    set second [cross $times $values [lindex $levels 1] $direction $first]
    if {[never $second]} {
        return [list never [lindex $second 1] $first]
    }
    return [expr {$second - $first}]
}
