# Cell functions and their arcs

namespace eval ::reliq::logic {}

# split a Liberty function into tokens
proc ::reliq::logic::tokens {text} {
    set result {}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
            continue
        }
        if {$c in {( ) ! ' & * | + ^}} {
            lappend result $c
            incr i
            continue
        }
        if {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_\[\]\.]*} $text name]} {
            lappend result $name
            incr i [string length $name]
            continue
        }
        if {$c in {0 1}} {
            lappend result $c
            incr i
            continue
        }
        error "function '$text': character '$c' at [expr {$i + 1}] is not understood"
    }
    return $result
}

# parse a Liberty function into a tree: {var NAME}, {const 0|1}, {not X}, {and X Y}, {or X Y}, {xor X Y}
#
# Precedence from low to high: | and +, then ^, then & * and juxtaposition, then ! and the
# postfix '.
proc ::reliq::logic::parse {text} {
    set tokens [tokens $text]
    set position 0
    set tree [ParseOr $text $tokens position]
    if {$position != [llength $tokens]} {
        error "function '$text': '[lindex $tokens $position]' is not expected here"
    }
    return $tree
}

proc ::reliq::logic::ParseOr {text tokens positionName} {
    upvar $positionName position
    set left [ParseXor $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set left [list or $left [ParseXor $text $tokens position]]
    }
    return $left
}

proc ::reliq::logic::ParseXor {text tokens positionName} {
    upvar $positionName position
    set left [ParseAnd $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left [list xor $left [ParseAnd $text $tokens position]]
    }
    return $left
}

proc ::reliq::logic::ParseAnd {text tokens positionName} {
    upvar $positionName position
    set left [ParseNot $text $tokens position]
    while {1} {
        set next [lindex $tokens $position]
        if {$next in {& *}} {
            incr position
        } elseif {$next eq "" || $next in {| + ^ ) '}} {
            break
        }
        set left [list and $left [ParseNot $text $tokens position]]
    }
    return $left
}

proc ::reliq::logic::ParseNot {text tokens positionName} {
    upvar $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        set operand [list not [ParseNot $text $tokens position]]
    } elseif {$token eq "("} {
        incr position
        set operand [ParseOr $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$text': a '(' is not closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set operand [list const $token]
    } elseif {$token ne "" && [regexp {^[A-Za-z_]} $token]} {
        incr position
        set operand [list var $token]
    } else {
        error "function '$text': [expr {$token eq {} ? {it ends where an operand is expected} : "'$token' is not an operand"}]"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set operand [list not $operand]
    }
    return $operand
}

# the inputs that a tree reads, in order of first use
proc ::reliq::logic::inputs {tree} {
    switch -- [lindex $tree 0] {
        var { return [list [lindex $tree 1]] }
        const { return {} }
        not { return [inputs [lindex $tree 1]] }
        default {
            set result [inputs [lindex $tree 1]]
            foreach name [inputs [lindex $tree 2]] {
                if {$name ni $result} {
                    lappend result $name
                }
            }
            return $result
        }
    }
}

# value (0 or 1) of a tree for a dict of input values
proc ::reliq::logic::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $values $name]} {
                error "function input $name has no value"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const { return [lindex $tree 1] }
        not { return [expr {![evaluate [lindex $tree 1] $values]}] }
        and { return [expr {[evaluate [lindex $tree 1] $values] && [evaluate [lindex $tree 2] $values]}] }
        or { return [expr {[evaluate [lindex $tree 1] $values] || [evaluate [lindex $tree 2] $values]}] }
        xor { return [expr {[evaluate [lindex $tree 1] $values] != [evaluate [lindex $tree 2] $values]}] }
    }
    error "function tree node '[lindex $tree 0]' is not known"
}

# every assignment of a list of inputs, as dicts, the first input changing slowest
proc ::reliq::logic::assignments {names} {
    set result [list {}]
    foreach name $names {
        set next {}
        foreach partial $result {
            foreach value {0 1} {
                lappend next [dict merge $partial [dict create $name $value]]
            }
        }
        set result $next
    }
    return $result
}

# The arcs of an output: for each input, every side state that makes the output follow it,
# with the sense in that state. Returns a list of {pin STATE sense positive_unate|negative_unate}
# where STATE is a dict of the other inputs of the cell.
proc ::reliq::logic::arcs {tree cellInputs} {
    foreach name [inputs $tree] {
        if {$name ni $cellInputs} {
            error "function reads $name, which is not an input of the cell ([join $cellInputs {, }])"
        }
    }
    set result {}
    foreach pin $cellInputs {
        set others [lsearch -all -inline -exact -not $cellInputs $pin]
        foreach state [assignments $others] {
            set low [evaluate $tree [dict merge $state [dict create $pin 0]]]
            set high [evaluate $tree [dict merge $state [dict create $pin 1]]]
            if {$low == $high} {
                continue
            }
            lappend result [list $pin $state [expr {$high ? "positive_unate" : "negative_unate"}]]
        }
    }
    return $result
}

# Liberty `when` text of a state, such as "!A1&S"
proc ::reliq::logic::when {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# SDF condition of a state, such as "A1 == 1'b0 && S == 1'b1"
proc ::reliq::logic::sdf_cond {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms "$name == 1'b$value"
    }
    return [join $terms " && "]
}

# Liberty text of a tree, fully bracketed
proc ::reliq::logic::text {tree} {
    switch -- [lindex $tree 0] {
        var { return [lindex $tree 1] }
        const { return [lindex $tree 1] }
        not {
            set inner [lindex $tree 1]
            if {[lindex $inner 0] in {var const}} {
                return "![text $inner]"
            }
            return "!([text $inner])"
        }
        and - or - xor {
            set symbol [dict get {and & or | xor ^} [lindex $tree 0]]
            set parts {}
            foreach operand [lrange $tree 1 2] {
                if {[lindex $operand 0] in {and or xor} && [lindex $operand 0] ne [lindex $tree 0]} {
                    lappend parts "([text $operand])"
                } else {
                    lappend parts [text $operand]
                }
            }
            return [join $parts $symbol]
        }
    }
    error "function tree node '[lindex $tree 0]' is not known"
}
