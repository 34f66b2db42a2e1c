# SPEF reader

namespace eval ::reliq::spef {
    # SI value of each header unit that OpenSTA 3.1.0 reads without a warning, in any case
    variable units {
        T {NS 1e-9 PS 1e-12}
        C {FF 1e-15 PF 1e-12}
        R {OHM 1.0 KOHM 1e3}
        L {HENRY 1.0 MH 1e-3 UH 1e-6}
    }

    # header keywords that carry nothing the reader uses
    variable header_words {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *BUS_DELIMITER}

    # connection attributes and the number of values each takes
    variable attributes {*C 2 *L 1 *S 2 *D 1}

    # a SPEF number: decimal, optional fraction and exponent
    variable number_pattern {^[-+]?([0-9]+)(\.([0-9]*))?([eE]([-+]?[0-9]+))?$|^[-+]?\.([0-9]+)([eE]([-+]?[0-9]+))?$}
}

proc ::reliq::spef::fail {file line message} {
    error "$file:$line: $message" {} [list RELIQ SPEF]
}

# SI-free value of a SPEF number, or fail naming the line
#
# Tcl's own reader takes 010 as octal and 0x1A as hex, and it accepts Inf and NaN, so the
# text is matched against the format's decimal syntax first.
proc ::reliq::spef::number {file line text what} {
    variable number_pattern
    if {[regexp {^[^:]+:[^:]+:[^:]+$} $text]} {
        fail $file $line "$what '$text' is a triplet; RELIQ reads single values only"
    }
    if {![regexp $number_pattern $text]} {
        fail $file $line "$what '$text' is not a decimal number"
    }
    if {[scan $text %g value] != 1} {
        fail $file $line "$what '$text' is not a decimal number"
    }
    if {$value != $value || abs($value) == Inf} {
        fail $file $line "$what '$text' is not finite"
    }
    return $value
}

# one unit in the last printed place of a decimal number
proc ::reliq::spef::last_place {text} {
    variable number_pattern
    regexp $number_pattern $text -> whole dot fraction - exponent lead_fraction - lead_exponent
    if {$lead_fraction ne ""} {
        set fraction $lead_fraction
        set exponent $lead_exponent
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {pow(10.0, $exponent - [string length $fraction])}]
}

# apply the name map to one name, keeping a :pin, :index or /path suffix
proc ::reliq::spef::unmap {file line map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> key rest]} {
        if {![dict exists $map $key]} {
            fail $file $line "name map index $key is not defined"
        }
        return "[dict get $map $key]$rest"
    }
    if {[string index $name 0] eq "*"} {
        fail $file $line "name '$name' is not a name map index or a name"
    }
    return $name
}

# check the attributes that follow a connection's direction
proc ::reliq::spef::attributes {file line words} {
    variable attributes
    set i 0
    while {$i < [llength $words]} {
        set word [lindex $words $i]
        if {![dict exists $attributes $word]} {
            fail $file $line "connection attribute '$word' is not *C, *L, *S or *D"
        }
        set count [dict get $attributes $word]
        if {$i + $count > [llength $words] - 1} {
            fail $file $line "connection attribute $word needs $count value(s)"
        }
        if {$word in {*C *L *S}} {
            foreach value [lrange $words [expr {$i + 1}] [expr {$i + $count}]] {
                number $file $line $value "$word value"
            }
        }
        incr i [expr {$count + 1}]
    }
}

# every *D_NET of a file as a net description in SI units
proc ::reliq::spef::read {file} {
    variable units
    variable header_words
    if {![file readable $file]} {
        error "$file: SPEF file not found or not readable" {} [list RELIQ SPEF]
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set scale [dict create]
    set unitText [dict create]
    set seen [dict create]
    set map [dict create]
    set mapLine 0
    set nets {}
    set names [dict create]
    set section header
    set net {}
    set lineNumber 0

    foreach raw [split $text \n] {
        incr lineNumber
        # drop comments and blank lines
        set line [string trim [regsub {//.*$} $raw {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]

        # header and section keywords
        switch -- $key {
            *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                set kind [string index $key 1]
                if {[llength $fields] != 3} {
                    fail $file $lineNumber "$key needs a number and a unit"
                }
                # OpenSTA takes a zero factor without a warning and then holds every value of
                # that kind at zero, so zero is refused here like a negative factor.
                set factor [number $file $lineNumber [lindex $fields 1] "$key factor"]
                if {$factor <= 0} {
                    fail $file $lineNumber "$key factor [lindex $fields 1] is not positive"
                }
                set unit [string toupper [lindex $fields 2]]
                if {![dict exists $units $kind $unit]} {
                    set known [dict keys [dict get $units $kind]]
                    fail $file $lineNumber "$key unit '[lindex $fields 2]' is not [join [lrange $known 0 end-1] {, }] or [lindex $known end], the units that OpenSTA reads"
                }
                dict set scale $kind [expr {$factor * [dict get $units $kind $unit]}]
                dict set unitText $kind "[lindex $fields 1] [lindex $fields 2]"
                dict set seen $key $lineNumber
                set section header
                continue
            }
            *DIVIDER - *DELIMITER {
                if {[llength $fields] != 2 || [string length [lindex $fields 1]] != 1} {
                    fail $file $lineNumber "$key needs one character"
                }
                dict set seen $key [lindex $fields 1]
                set section header
                continue
            }
            *NAME_MAP {
                if {[llength $nets] > 0 || $net ne ""} {
                    fail $file $lineNumber "*NAME_MAP after the first *D_NET would apply to nothing before it"
                }
                set section namemap
                set mapLine $lineNumber
                continue
            }
            *PORTS - *PHYSICAL_PORTS {
                set section ports
                continue
            }
            *POWER_NETS - *GROUND_NETS - *DEFINE - *PDEFINE {
                set section names
                continue
            }
            *D_NET {
                if {$net ne ""} {
                    fail $file $lineNumber "*D_NET before the *END of net [dict get $net name]"
                }
                foreach required {*SPEF *DIVIDER *DELIMITER *T_UNIT *C_UNIT *R_UNIT} {
                    if {![dict exists $seen $required]} {
                        fail $file $lineNumber "header has no $required line before the first *D_NET"
                    }
                }
                if {[llength $fields] < 3} {
                    fail $file $lineNumber "*D_NET needs a net name and its total capacitance"
                }
                if {[llength $fields] != 3 && !([llength $fields] == 5 && [lindex $fields 3] eq "*V")} {
                    fail $file $lineNumber "*D_NET line not understood: $line"
                }
                set name [unmap $file $lineNumber $map [lindex $fields 1]]
                set totalText [lindex $fields 2]
                set total [number $file $lineNumber $totalText "total capacitance"]
                if {$total < 0} {
                    fail $file $lineNumber "total capacitance $totalText is negative"
                }
                if {[dict exists $names $name]} {
                    fail $file $lineNumber "net $name is already defined on line [dict get $names $name]"
                }
                dict set names $name $lineNumber
                set net [dict create name $name file $file line $lineNumber \
                    total_text $totalText total $total driver {} sinks {} \
                    conn_lines {} conn_types {} res {} cap {} coupling {} zero_caps 0 sum 0.0 slack [last_place $totalText]]
                set section dnet
                continue
            }
            *R_NET - *D_PNET - *R_PNET {
                fail $file $lineNumber "$key (reduced or physical nets) is not supported"
            }
            *CONN - *CAP - *RES {
                if {$net eq ""} {
                    fail $file $lineNumber "$key outside a *D_NET"
                }
                set section [string tolower [string range $key 1 end]]
                continue
            }
            *INDUC {
                fail $file $lineNumber "*INDUC is not supported"
            }
            *END {
                if {$net eq ""} {
                    fail $file $lineNumber "*END outside a *D_NET"
                }
                lappend nets [finish $file $net $scale [dict get $seen *DELIMITER]]
                set net {}
                set section after
                continue
            }
        }
        if {$key in $header_words} {
            if {$net ne "" || [llength $nets] > 0} {
                fail $file $lineNumber "$key after the first *D_NET"
            }
            dict set seen $key $lineNumber
            set section header
            continue
        }

        # entries of the current section
        switch -- $section {
            header - after {
                fail $file $lineNumber "line not understood: $line"
            }
            names {
                if {[string index $key 0] eq "*" && ![regexp {^\*[0-9]+$} $key]} {
                    fail $file $lineNumber "keyword $key is not known"
                }
            }
            namemap {
                if {[llength $fields] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    fail $file $lineNumber "name map entry not understood: $line"
                }
                if {[dict exists $map $key]} {
                    fail $file $lineNumber "name map index $key is defined twice"
                }
                dict set map $key [lindex $fields 1]
            }
            ports {
                if {[llength $fields] < 2 || [string index $key 0] eq "*" && ![regexp {^\*[0-9]+} $key]} {
                    fail $file $lineNumber "port entry not understood: $line"
                }
                unmap $file $lineNumber $map $key
                if {[lindex $fields 1] ni {I O B}} {
                    fail $file $lineNumber "port direction '[lindex $fields 1]' is not I, O or B"
                }
                attributes $file $lineNumber [lrange $fields 2 end]
            }
            dnet {
                fail $file $lineNumber "expected *CONN, *CAP, *RES or *END: $line"
            }
            conn {
                if {$key eq "*N"} {
                    if {[llength $fields] < 2} {
                        fail $file $lineNumber "internal node entry not understood: $line"
                    }
                    unmap $file $lineNumber $map [lindex $fields 1]
                    attributes $file $lineNumber [lrange $fields 2 end]
                    continue
                }
                if {$key ni {*I *P} || [llength $fields] < 3} {
                    fail $file $lineNumber "connection not understood: $line"
                }
                set pin [unmap $file $lineNumber $map [lindex $fields 1]]
                set direction [lindex $fields 2]
                if {$direction ni {I O B}} {
                    fail $file $lineNumber "pin direction '$direction' is not I, O or B"
                }
                attributes $file $lineNumber [lrange $fields 3 end]
                if {[dict exists $net conn_lines $pin]} {
                    fail $file $lineNumber "pin $pin is listed twice (first on line [dict get $net conn_lines $pin])"
                }
                dict set net conn_lines $pin $lineNumber
                dict set net conn_types $pin [string index $key 1]

                # an instance output or a top-level input drives the net
                if {($key eq "*I" && $direction eq "O") || ($key eq "*P" && $direction eq "I")} {
                    if {[dict get $net driver] ne ""} {
                        fail $file $lineNumber "second driver $pin on net [dict get $net name]"
                    }
                    dict set net driver $pin
                } else {
                    dict lappend net sinks $pin
                }
            }
            cap {
                if {[llength $fields] ni {3 4}} {
                    fail $file $lineNumber "capacitor entry not understood: $line"
                }
                set valueText [lindex $fields end]
                set value [number $file $lineNumber $valueText "capacitance"]
                if {$value < 0} {
                    fail $file $lineNumber "capacitance $valueText is negative"
                }
                dict set net sum [expr {[dict get $net sum] + $value}]
                dict set net slack [expr {[dict get $net slack] + [last_place $valueText]}]
                set farad [expr {$value * [dict get $scale C]}]
                if {[llength $fields] == 3} {
                    if {$value == 0} {
                        dict incr net zero_caps
                        continue
                    }
                    dict lappend net cap [list [unmap $file $lineNumber $map [lindex $fields 1]] $farad $lineNumber]
                } else {
                    dict lappend net coupling [list [unmap $file $lineNumber $map [lindex $fields 1]] \
                        [unmap $file $lineNumber $map [lindex $fields 2]] $farad $lineNumber]
                }
            }
            res {
                if {[llength $fields] != 4} {
                    fail $file $lineNumber "resistor entry not understood: $line"
                }
                set value [number $file $lineNumber [lindex $fields 3] "resistance"]
                if {$value < 0} {
                    fail $file $lineNumber "resistance [lindex $fields 3] is negative"
                }
                dict lappend net res [list [unmap $file $lineNumber $map [lindex $fields 1]] \
                    [unmap $file $lineNumber $map [lindex $fields 2]] \
                    [expr {$value * [dict get $scale R]}] $lineNumber]
            }
        }
    }

    if {$net ne ""} {
        fail $file [dict get $net line] "net [dict get $net name] has no *END (file truncated?)"
    }
    if {[llength $nets] == 0} {
        fail $file $lineNumber "no *D_NET in the file"
    }
    return $nets
}

# turn a read net into a description and check its tree
#
# Zero-ohm resistors merge their nodes, a resistor left between one node and itself is dropped,
# and parallel resistors are combined. A coupling capacitor is grounded at the node of this
# net, with factor 1, as OpenSTA does without SI.
proc ::reliq::spef::finish {file net scale delimiter} {
    set line [dict get $net line]
    set name [dict get $net name]

    # check the total against the entries
    set difference [expr {abs([dict get $net sum] - [dict get $net total])}]
    set allowed [expr {0.5 * [dict get $net slack]}]
    if {$difference > $allowed * (1 + 1e-9)} {
        fail $file $line [format "total capacitance %s of net %s differs from the sum of its entries %.10g by %.3g, more than the %.3g that rounding allows" \
            [dict get $net total_text] $name [dict get $net sum] $difference $allowed]
    }

    # check the connections
    if {[dict get $net driver] eq ""} {
        fail $file $line "net $name has no driver in *CONN"
    }
    if {[llength [dict get $net sinks]] == 0} {
        fail $file $line "net $name has no sink in *CONN"
    }
    set terminals [concat [list [dict get $net driver]] [dict get $net sinks]]

    # nodes of this net: its pins, its resistor ends and its own name prefix
    set own [dict create]
    foreach pin $terminals {
        dict set own $pin 1
    }
    foreach entry [dict get $net res] {
        dict set own [lindex $entry 0] 1
        dict set own [lindex $entry 1] 1
    }
    set prefix $name$delimiter

    # ground every coupling capacitor at this net's node
    set cap [dict get $net cap]
    set coupled 0
    foreach entry [dict get $net coupling] {
        lassign $entry a b farad at
        set ownA [expr {[dict exists $own $a] || [string equal -length [string length $prefix] $prefix $a]}]
        set ownB [expr {[dict exists $own $b] || [string equal -length [string length $prefix] $prefix $b]}]
        if {$ownA && $ownB} {
            fail $file $at "capacitor between $a and $b joins two nodes of net $name, which is not supported"
        }
        if {!$ownA && !$ownB} {
            fail $file $at "coupling capacitor between $a and $b has no node on net $name"
        }
        if {$farad == 0} {
            continue
        }
        lappend cap [list [expr {$ownA ? $a : $b}] $farad $at]
        incr coupled
    }

    # merge the nodes of zero-ohm resistors, a pin standing for its group
    set parent [dict create]
    set merged 0
    foreach entry [dict get $net res] {
        lassign $entry a b ohm at
        if {$ohm != 0} {
            continue
        }
        set ra [Find parent $a]
        set rb [Find parent $b]
        if {$ra ne $rb} {
            dict set parent $rb $ra
        }
        incr merged
    }
    set members [dict create]
    foreach node [dict keys $parent] {
        dict lappend members [Find parent $node] $node
    }
    set representative [dict create]
    dict for {root group} $members {
        set chosen ""
        foreach pin $terminals {
            if {$pin in $group} {
                set chosen $pin
                break
            }
        }
        if {$chosen eq ""} {
            set chosen [lindex [lsort $group] 0]
        }
        foreach node $group {
            dict set representative $node $chosen
        }
    }

    # pins merged into another pin become its aliases
    set ports {}
    set aliases [dict create]
    foreach pin $terminals {
        set port [expr {[dict exists $representative $pin] ? [dict get $representative $pin] : $pin}]
        if {$port ne $pin} {
            dict set aliases $pin $port
        } else {
            lappend ports $pin
        }
    }

    # rename, drop self-loops and combine parallel resistors
    set dropped 0
    set parallel 0
    set conductance [dict create]
    set firstLine [dict create]
    set order {}
    foreach entry [dict get $net res] {
        lassign $entry a b ohm at
        if {$ohm == 0} {
            continue
        }
        if {[dict exists $representative $a]} {
            set a [dict get $representative $a]
        }
        if {[dict exists $representative $b]} {
            set b [dict get $representative $b]
        }
        if {$a eq $b} {
            incr dropped
            continue
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $conductance $pair]} {
            dict set conductance $pair [expr {[dict get $conductance $pair] + 1.0 / $ohm}]
            incr parallel
        } else {
            dict set conductance $pair [expr {1.0 / $ohm}]
            dict set firstLine $pair [list $a $b $at]
            lappend order $pair
        }
    }
    set res {}
    foreach pair $order {
        lassign [dict get $firstLine $pair] a b at
        lappend res [list $a $b [expr {1.0 / [dict get $conductance $pair]}] $at]
    }
    set grounded {}
    foreach entry $cap {
        lassign $entry node farad at
        if {[dict exists $representative $node]} {
            set node [dict get $representative $node]
        }
        lappend grounded [list $node $farad $at]
    }

    set description [dict create name $name file $file line $line \
        ports $ports pins $ports terminals $terminals aliases $aliases \
        conn_lines [dict get $net conn_lines] conn_types [dict get $net conn_types] delimiter $delimiter \
        res $res cap $grounded \
        total [expr {[dict get $net total] * [dict get $scale C]}] \
        coupling $coupled zero_caps [dict get $net zero_caps] merged $merged \
        self_loops $dropped parallel $parallel]

    # the tree builder names the file and line of a loop or a node that no resistor reaches
    ::reliq::rctree::build $description
    return $description
}

# union-find root of a node
proc ::reliq::spef::Find {parentName node} {
    upvar $parentName parent
    if {![dict exists $parent $node]} {
        dict set parent $node $node
        return $node
    }
    while {[set up [dict get $parent $node]] ne $node} {
        set node $up
    }
    return $node
}
