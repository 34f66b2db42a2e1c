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
#
# A row on named items of an arcs check whose reason starts with 'tool:' says that signoff
# itself cannot judge those items, and an own check stands in, so it is not counted here. CI
# still fails any arcs item that such a row does not name.
proc ::reliq::pending::accuracy_rows {rows} {
    set found {}
    foreach row $rows {
        if {[is_accuracy [dict get $row key]] && ![is_tool_item [dict get $row key] [dict get $row reason]]} {
            lappend found $row
        }
    }
    return $found
}

# whether a row is a 'tool:' row on named items of an arcs check
proc ::reliq::pending::is_tool_item {key reason} {
    set parts [split $key :]
    set item [join [lrange $parts 2 end] :]
    expr {[string match "tool:*" $reason] && [lindex $parts 1] eq "arcs" && [lindex $parts 0] ni {* ""}
        && $item ne "" && ![string match {\**} $item]}
}

# The failed items of a configuration's check that no 'tool:' row names, from the items of
# report.json as {name status}. An item with no name or status is an error.
proc ::reliq::pending::uncovered {rows config check items} {
    set patterns {}
    foreach row $rows {
        set parts [split [dict get $row key] :]
        if {[is_tool_item [dict get $row key] [dict get $row reason]] && [string match [lindex $parts 0] $config]
                && [lindex $parts 1] eq $check} {
            lappend patterns [join [lrange $parts 2 end] :]
        }
    }
    set found {}
    foreach item $items {
        if {[llength $item] != 2 || [lindex $item 0] eq "" || [lindex $item 1] eq ""} {
            error "pending: the item '$item' of $config $check has no name or status"
        }
        lassign $item name status
        if {$status eq "pass"} {
            continue
        }
        set named 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set named 1
                break
            }
        }
        if {!$named} {
            lappend found $name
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
