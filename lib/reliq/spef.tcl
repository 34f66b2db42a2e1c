# SPEF reader

namespace eval ::reliq::spef {
    # SI value of each header unit
    variable units {
        T {PS 1e-12 NS 1e-9 US 1e-6 MS 1e-3 S 1.0}
        C {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 F 1.0}
        R {OHM 1.0 KOHM 1e3 MOHM 1e6}
        L {HENRY 1.0 MH 1e-3 UH 1e-6}
    }
}

proc ::reliq::spef::fail {file line message} {
    error "$file:$line: $message" {} [list RELIQ SPEF]
}

# read a positive number, or fail naming the line
proc ::reliq::spef::positive {file line text what} {
    if {![string is double -strict $text]} {
        fail $file $line "$what '$text' is not a number"
    }
    if {$text <= 0} {
        fail $file $line "$what $text is not positive"
    }
    return $text
}

# apply the name map to one name, keeping a :pin or :index suffix
proc ::reliq::spef::unmap {map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> key rest]} {
        if {[dict exists $map $key]} {
            return "[dict get $map $key]$rest"
        }
    }
    return $name
}

# every *D_NET of a file as a net description in SI units
proc ::reliq::spef::read {file} {
    variable units
    if {![file readable $file]} {
        error "$file: SPEF file not found or not readable" {} [list RELIQ SPEF]
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set scale [dict create]
    set map [dict create]
    set nets {}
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
                set factor [positive $file $lineNumber [lindex $fields 1] "$key factor"]
                set unit [string toupper [lindex $fields 2]]
                if {![dict exists $units $kind $unit]} {
                    fail $file $lineNumber "$key unit '[lindex $fields 2]' is not known"
                }
                dict set scale $kind [expr {$factor * [dict get $units $kind $unit]}]
                continue
            }
            *NAME_MAP {
                set section namemap
                continue
            }
            *PORTS - *PHYSICAL_PORTS - *DEFINE - *PDEFINE - *POWER_NETS - *GROUND_NETS {
                set section skip
                continue
            }
            *D_NET {
                if {$net ne ""} {
                    fail $file $lineNumber "*D_NET before the *END of net [dict get $net name]"
                }
                foreach kind {T C R} {
                    if {![dict exists $scale $kind]} {
                        fail $file $lineNumber "header has no *${kind}_UNIT before the first *D_NET"
                    }
                }
                if {[llength $fields] < 2} {
                    fail $file $lineNumber "*D_NET has no net name"
                }
                set net [dict create name [unmap $map [lindex $fields 1]] file $file line $lineNumber \
                    driver {} sinks {} res {} cap {}]
                set section dnet
                continue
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
                lappend nets [finish $file $net]
                set net {}
                set section after
                continue
            }
        }

        # entries of the current section
        switch -- $section {
            header - skip - after {
                if {![string match {\**} $key]} {
                    fail $file $lineNumber "line not understood: $line"
                }
            }
            namemap {
                if {[llength $fields] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    fail $file $lineNumber "name map entry not understood: $line"
                }
                dict set map $key [lindex $fields 1]
            }
            dnet {
                fail $file $lineNumber "expected *CONN, *CAP, *RES or *END: $line"
            }
            conn {
                if {$key ni {*I *P} || [llength $fields] < 3} {
                    fail $file $lineNumber "connection not understood: $line"
                }
                set pin [unmap $map [lindex $fields 1]]
                set direction [lindex $fields 2]
                # an instance output or a top-level input drives the net
                if {($key eq "*I" && $direction eq "O") || ($key eq "*P" && $direction eq "I")} {
                    if {[dict get $net driver] ne ""} {
                        fail $file $lineNumber "second driver $pin on net [dict get $net name]"
                    }
                    dict set net driver $pin
                } elseif {$direction in {I O B}} {
                    dict lappend net sinks $pin
                } else {
                    fail $file $lineNumber "pin direction '$direction' is not I, O or B"
                }
            }
            cap {
                if {[llength $fields] == 4} {
                    fail $file $lineNumber "coupling capacitor between [lindex $fields 1] and [lindex $fields 2] is not supported yet"
                }
                if {[llength $fields] != 3} {
                    fail $file $lineNumber "capacitor entry not understood: $line"
                }
                set value [positive $file $lineNumber [lindex $fields 2] "capacitance"]
                dict lappend net cap [list [unmap $map [lindex $fields 1]] \
                    [expr {$value * [dict get $scale C]}] $lineNumber]
            }
            res {
                if {[llength $fields] != 4} {
                    fail $file $lineNumber "resistor entry not understood: $line"
                }
                set value [positive $file $lineNumber [lindex $fields 3] "resistance"]
                dict lappend net res [list [unmap $map [lindex $fields 1]] [unmap $map [lindex $fields 2]] \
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
proc ::reliq::spef::finish {file net} {
    set line [dict get $net line]
    if {[dict get $net driver] eq ""} {
        fail $file $line "net [dict get $net name] has no driver in *CONN"
    }
    if {[llength [dict get $net sinks]] == 0} {
        fail $file $line "net [dict get $net name] has no sink in *CONN"
    }
    set pins [concat [list [dict get $net driver]] [dict get $net sinks]]
    set description [dict create name [dict get $net name] ports $pins pins $pins \
        res [dict get $net res] cap [dict get $net cap] file $file]

    # the tree builder names the file and line of a loop or a node that no resistor reaches
    ::reliq::rctree::build $description
    return $description
}
