# LEF cell outlines

namespace eval ::reliq::lef {
    variable cache {}
}

# width and height in um of every MACRO of a LEF file
proc ::reliq::lef::sizes {file} {
    variable cache
    if {[dict exists $cache $file]} {
        return [dict get $cache $file]
    }
    if {![file readable $file]} {
        error "$file: LEF file not found or not readable"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create]
    set macro {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $fields 0] {
            MACRO {
                set macro [lindex $fields 1]
                set start $number
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                if {[llength $fields] != 4 || [lindex $fields 2] ne "BY"
                        || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 3]]} {
                    error "$file:$number: SIZE of $macro not understood: [string trim $line]"
                }
                dict set result $macro [list [lindex $fields 1] [lindex $fields 3] $number]
            }
            END {
                if {$macro ne "" && [lindex $fields 1] eq $macro} {
                    if {![dict exists $result $macro]} {
                        error "$file:$start: MACRO $macro has no SIZE"
                    }
                    set macro {}
                }
            }
        }
    }
    dict set cache $file $result
    return $result
}

# area of a cell in square um
proc ::reliq::lef::area {file cell} {
    set sizes [sizes $file]
    if {![dict exists $sizes $cell]} {
        error "$file: no MACRO $cell"
    }
    lassign [dict get $sizes $cell] width height
    expr {$width * $height}
}
