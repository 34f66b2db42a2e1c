# OpenSTA log check

namespace eval ::reliq::sta {}

# expected warnings of the Liberty files that a job reads, as a list of {file number count text}
proc ::reliq::sta::expected {kit files} {
    set table {}
    if {[dict exists $kit sta_warnings]} {
        set table [dict get $kit sta_warnings]
    }
    set result {}
    foreach file $files {
        set tail [file tail $file]
        if {![dict exists $table $tail]} {
            continue
        }
        dict for {number entry} [dict get $table $tail] {
            foreach key {count text} {
                if {![dict exists $entry $key]} {
                    error "kit [dict get $kit name]: sta_warnings of $tail, warning $number, gives no $key"
                }
            }
            if {![string is integer -strict $number] || ![string is integer -strict [dict get $entry count]]
                    || [dict get $entry count] < 1} {
                error "kit [dict get $kit name]: sta_warnings of $tail needs a warning number and a count of at least 1, found $number [dict get $entry count]"
            }
            lappend result [list $tail $number [dict get $entry count] [dict get $entry text]]
        }
    }
    return $result
}

# check an sta log: every warning must be an expected one, seen exactly as often as expected,
# and no error may appear; returns the warnings seen as {file number count}
#
# OpenSTA writes a warning about a file as "Warning N: FILE line L, TEXT". A warning that names
# no file, or names a file or text that is not expected, fails like an error.
proc ::reliq::sta::check_log {log expected} {
    set lines [::reliq::util::read_lines $log "the sta log"]

    # index the expected warnings
    set wanted {}
    foreach entry $expected {
        lassign $entry tail number count text
        dict set wanted $tail,$number [dict create count $count text $text seen 0 last 0]
    }

    # sort every line that names a warning or an error
    set problems {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp -nocase {\m(warning|error)} $line]} {
            continue
        }
        if {[regexp {^Warning (\d+): (\S+) line \d+, (.*)$} $line -> id file text]} {
            set key [file tail $file],$id
            if {[dict exists $wanted $key] && [dict get $wanted $key text] eq $text} {
                dict set wanted $key seen [expr {[dict get $wanted $key seen] + 1}]
                dict set wanted $key last $number
                continue
            }
        }
        lappend problems "$log:$number: not expected: [string trim $line]"
    }

    # compare the counts
    set seen {}
    dict for {key entry} $wanted {
        lassign [split $key ,] tail id
        set count [dict get $entry seen]
        if {$count != [dict get $entry count]} {
            set where [expr {$count ? "$log:[dict get $entry last]" : $log}]
            lappend problems "$where: warning $id of $tail seen $count times, expected [dict get $entry count]"
        }
        lappend seen [list $tail $id $count]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $seen
}
