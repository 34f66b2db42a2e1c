# Open items list

namespace eval ::reliq::pending {}

# read the rows of a pending file
proc ::reliq::pending::read {file} {
    if {![::file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set rows {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # split key and reason
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason] || [string trim $reason] eq ""} {
            error "$file:$number: the row [lindex [split $line] 0] has no reason"
        }

        # signoff keeps only the last of two equal keys, so a repeated key is refused
        if {[dict exists $seen $key]} {
            error "$file:$number: the key $key is already on line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows [dict create key $key reason [string trim $reason] file $file line $number]
    }
    return $rows
}

# whether a key leaves an accuracy check open
proc ::reliq::pending::is_accuracy {key} {
    lassign [split $key :] name check
    set item [join [lrange [split $key :] 2 end] :]
    if {$name eq "reliq"} {
        return 0
    }
    switch -- $check {
        arcs - reference {
            return 1
        }
        spec {
            # a missing item covers every row, as does a pattern that can reach one
            if {$item eq ""} {
                return 1
            }
            foreach prefix {macro_ path_} {
                if {[could_match $item $prefix]} {
                    return 1
                }
            }
            return 0
        }
        default {
            return 0
        }
    }
}

# whether a pattern with * can match a name that begins with prefix
proc ::reliq::pending::could_match {pattern prefix} {
    set star [string first * $pattern]
    if {$star < 0} {
        return [string equal -length [string length $prefix] $pattern $prefix]
    }
    set literal [string range $pattern 0 [expr {$star - 1}]]
    set length [expr {min([string length $literal], [string length $prefix])}]
    return [string equal -length $length $literal $prefix]
}

# the rows that leave an accuracy check open
proc ::reliq::pending::accuracy_rows {rows} {
    set found {}
    foreach row $rows {
        if {[is_accuracy [dict get $row key]]} {
            lappend found $row
        }
    }
    return $found
}

# The rows of a withheld cell or corner that give a figure without the run that measured it.
# Such a figure is named by its command, date and commit, and the check looks for the commit.
proc ::reliq::pending::unnamed_runs {rows} {
    set found {}
    foreach row $rows {
        lassign [split [dict get $row key] :] name kind
        if {$name ne "reliq" || $kind ni {withheld withheld_corner}} {
            continue
        }
        set reason [dict get $row reason]
        if {[regexp {[0-9.]+\s*%} $reason] && ![regexp {\mat commit [0-9a-f]{7,40}\M} $reason]} {
            lappend found $row
        }
    }
    return $found
}
