# Net netlists: SPICE, SPEF, Verilog

namespace eval ::reliq::netlist {
    variable spice_scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable spef_c_units {FF 1e-15 PF 1e-12}
    variable spef_r_units {OHM 1.0 KOHM 1e3}

    # pins of Liberty cells already read, by file, stamp and cell
    variable pin_cache {}

    # Verilog-2005 reserved words
    variable verilog_keywords {
        always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
        deassign default defparam design disable edge else end endcase endconfig endfunction
        endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
        fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
        instance integer join large liblist library localparam macromodule medium module nand
        negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
        primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
        realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
        signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
        tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
        weak0 weak1 while wire wor xnor xor
    }
}

# a Verilog identifier, escaped when it is a reserved word or not simple
proc ::reliq::netlist::verilog_name {name} {
    variable verilog_keywords
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name] && $name ni $verilog_keywords} {
        return $name
    }
    return "\\$name "
}

# SPICE node name of a port pin
proc ::reliq::netlist::port_node {pin} {
    return [::reliq::util::node_name $pin]
}

# total resistance and capacitance
proc ::reliq::netlist::totals {net} {
    set res 0.0
    foreach element [dict get $net res] {
        set res [expr {$res + [lindex $element 2]}]
    }
    set cap 0.0
    foreach element [dict get $net cap] {
        set cap [expr {$cap + [lindex $element 1]}]
    }
    return [dict create res $res cap $cap]
}

# check a description before writing it
proc ::reliq::netlist::check {net} {
    foreach key {name ports pins res cap} {
        if {![dict exists $net $key]} {
            error "net description has no $key"
        }
    }
    set name [dict get $net name]
    if {[llength [dict get $net ports]] != [llength [dict get $net pins]]} {
        error "net $name: [llength [dict get $net ports]] ports but [llength [dict get $net pins]] pins"
    }
    if {[llength [dict get $net ports]] < 2} {
        error "net $name: needs a driver port and at least one sink port"
    }
    foreach pin [dict get $net pins] {
        if {$pin eq "" || [regexp {\s} $pin]} {
            error "net $name: pin '$pin' is empty or holds white space"
        }
    }
    foreach element [dict get $net res] {
        lassign $element a b value
        if {![string is double -strict $value] || $value <= 0} {
            error "net $name: resistor $a $b has value '$value'"
        }
        if {$a eq $b} {
            error "net $name: resistor $a $b shorts a node to itself"
        }
    }
    foreach element [dict get $net cap] {
        lassign $element node value
        if {![string is double -strict $value] || $value < 0} {
            error "net $name: capacitor on $node has value '$value'"
        }
    }
}

# names of the internal nodes for SPICE and SPEF
proc ::reliq::netlist::node_names {net} {
    set ports [dict get $net ports]
    set nodes {}
    foreach element [dict get $net res] {
        lappend nodes [lindex $element 0] [lindex $element 1]
    }
    foreach element [dict get $net cap] {
        lappend nodes [lindex $element 0]
    }
    set internal {}
    set seen {}
    foreach port $ports {
        dict set seen $port 1
    }
    foreach node $nodes {
        if {![dict exists $seen $node]} {
            dict set seen $node 1
            lappend internal $node
        }
    }

    # keep nK numbers when every internal node has one
    set numbered 1
    set numbers {}
    foreach node $internal {
        if {![regexp {^n([1-9][0-9]*)$} $node whole number] || [dict exists $numbers $number]} {
            set numbered 0
            break
        }
        dict set numbers $number 1
    }
    set result {}
    set k 0
    foreach node $internal {
        incr k
        if {$numbered} {
            dict set result $node [string range $node 1 end]
        } else {
            dict set result $node $k
        }
    }
    return $result
}

# write NET.sp
#
# Internal nodes keep their nK names when the description numbers them so (the generator's
# nets); any other internal node is named n#K, which no port name can reach. A pin merged into
# another by a zero-ohm resistor is tied to it by a zero-volt source, as in the macromodel.
proc ::reliq::netlist::write_sp {net file {header {}}} {
    check $net
    set name [dict get $net name]
    set numbers [node_names $net]
    # name the subcircuit's ports after the pins
    if {[dict exists $net terminals]} {
        set terminals [dict get $net terminals]
        set terminalPins $terminals
    } else {
        set terminals [dict get $net ports]
        set terminalPins [dict get $net pins]
    }
    set aliases [expr {[dict exists $net aliases] ? [dict get $net aliases] : {}}]
    set terminalNodes [::reliq::util::pin_nodes $net $terminalPins]
    set spice {}
    foreach terminal $terminals node $terminalNodes {
        dict set spice $terminal $node
    }
    set numbered [expr {[dict size $numbers] == 0 || [lsearch -not -regexp [dict keys $numbers] {^n[1-9][0-9]*$}] < 0}]
    set folded [lmap node $terminalNodes {string tolower $node}]
    dict for {node number} $numbers {
        set spiceName [expr {$numbered ? "n$number" : "n#$number"}]
        if {[string tolower $spiceName] in $folded} {
            error "net $name: internal node $node and a pin both become node $spiceName in ngspice"
        }
        dict set spice $node $spiceName
    }

    set lines {}
    if {$header ne {}} {
        lappend lines "* $name: $header"
    } else {
        lappend lines "* $name"
    }
    lappend lines "* ports: [join $terminalNodes { }]"
    if {[pins_of_ports $terminalNodes] ne $terminalPins} {
        lappend lines "* pins: [join $terminalPins { }]"
    }
    lappend lines ".subckt $name [join $terminalNodes { }]"
    set k 0
    dict for {alias port} $aliases {
        lappend lines "Vtie_[incr k] [dict get $spice $alias] [dict get $spice $port] 0"
    }
    set k 0
    foreach element [dict get $net res] {
        lassign $element a b value
        lappend lines [format "R%d %s %s %.10g" [incr k] [dict get $spice $a] [dict get $spice $b] $value]
    }
    set k 0
    foreach element [dict get $net cap] {
        lassign $element node value
        if {$value > 0} {
            lappend lines [format "C%d %s 0 %.10g" [incr k] [dict get $spice $node] $value]
        }
    }
    lappend lines ".ends $name"
    write_lines $file $lines
}

# pins read back from port nodes INSTANCE_PIN, split at the last '_'
proc ::reliq::netlist::pins_of_ports {ports} {
    set pins {}
    foreach port $ports {
        set cut [string last _ $port]
        if {$cut <= 0 || $cut == [string length $port] - 1} {
            return {}
        }
        lappend pins [string range $port 0 [expr {$cut - 1}]]:[string range $port [expr {$cut + 1}] end]
    }
    return $pins
}

# write NET.spef
proc ::reliq::netlist::write_spef {net file {options {}}} {
    check $net
    set options [merge_options write_spef {c_unit FF r_unit OHM name_map 0 header {} driver_cell {} receiver_cell {}} $options]
    set name [dict get $net name]
    if {![string is boolean -strict [dict get $options name_map]]} {
        error "write_spef: name_map '[dict get $options name_map]' is not a boolean"
    }
    dict set options name_map [expr {[dict get $options name_map] ? [list $name] : {}}]
    dict set options design $name
    write_spef_nets [list $net] $file $options
}

# write NET.v
proc ::reliq::netlist::write_v {net file {options {}}} {
    check $net
    set options [merge_options write_v {header {} driver_cell {} driver_inputs {} receiver_cell {} receiver_output {} receiver_ties {}} $options]
    dict set options module [dict get $net name]
    write_v_nets [list $net] $file $options
}

# options over their defaults, refusing unknown keys
proc ::reliq::netlist::merge_options {what defaults options} {
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            error "$what: unknown option $key (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $options]
}

# write lines to a file
proc ::reliq::netlist::write_lines {file lines} {
    set channel [open $file w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# a SPICE number with an optional scale suffix
proc ::reliq::netlist::spice_number {text} {
    variable spice_scales
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text whole mantissa suffix]} {
        return {}
    }
    set suffix [string tolower $suffix]
    foreach {key scale} $spice_scales {
        if {[string match $key* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return {}
}

# read NET.sp back into a description
proc ::reliq::netlist::read_sp {file} {
    set lines [::reliq::util::read_lines $file "the netlist"]

    set name {}
    set ports {}
    set subckt_line 0
    set ended 0
    set res {}
    set cap {}
    set names {}
    set ties {}
    set pinLine {}
    set line 0
    foreach text $lines {
        incr line
        set text [string trim $text]
        if {[regexp {^\*\s*pins:\s*(.*)$} $text -> listed]} {
            set pinLine [list $line [regexp -all -inline {\S+} $listed]]
            continue
        }
        if {$text eq {} || [string index $text 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]

        # read the subcircuit frame
        if {$keyword eq ".subckt"} {
            if {$name ne {}} {
                error "$file:$line: a second .subckt; the file holds one net"
            }
            if {[llength $fields] < 4} {
                error "$file:$line: .subckt needs a name, a driver port and a sink port"
            }
            set name [lindex $fields 1]
            set ports [lrange $fields 2 end]
            if {[llength [lsort -unique $ports]] != [llength $ports]} {
                error "$file:$line: .subckt $name lists a port twice"
            }
            set subckt_line $line
            continue
        }
        if {$keyword eq ".ends"} {
            if {$name eq {} || $ended} {
                error "$file:$line: .ends without an open .subckt"
            }
            if {[llength $fields] > 2 || ([llength $fields] == 2 && [lindex $fields 1] ne $name)} {
                error "$file:$line: .ends does not close .subckt $name"
            }
            set ended 1
            continue
        }
        if {$name eq {} || $ended} {
            error "$file:$line: '$text' is outside the .subckt"
        }

        # read R and C elements, and zero-volt ties of merged pins
        set kind [string toupper [string index $keyword 0]]
        if {$kind ni {R C V} || [llength $fields] != 4} {
            error "$file:$line: '$text' is not an R, C or tie line of four fields"
        }
        set element [lindex $fields 0]
        if {[dict exists $names [string tolower $element]]} {
            error "$file:$line: element $element is named again (first on line [dict get $names [string tolower $element]])"
        }
        dict set names [string tolower $element] $line
        lassign $fields element a b text_value
        set value [spice_number $text_value]
        if {$value eq {}} {
            error "$file:$line: value '$text_value' of $element is not a number"
        }
        if {$kind eq "V"} {
            if {$value != 0} {
                error "$file:$line: source $element is not a zero-volt tie"
            }
            if {$a ni $ports || $b ni $ports || $a eq $b} {
                error "$file:$line: tie $element must join two ports"
            }
            lappend ties [list $a $b $line]
        } elseif {$kind eq "R"} {
            if {$value <= 0} {
                error "$file:$line: resistor $element has value $value, not above zero"
            }
            if {$a eq $b} {
                error "$file:$line: resistor $element shorts $a to itself"
            }
            if {$a eq "0" || $b eq "0"} {
                error "$file:$line: resistor $element goes to ground; the net has grounded capacitors only"
            }
            lappend res [list $a $b $value $line]
        } else {
            if {$value < 0} {
                error "$file:$line: capacitor $element has value $value, below zero"
            }
            if {$b ne "0" && $a eq "0"} {
                set a $b
                set b 0
            }
            if {$b ne "0"} {
                error "$file:$line: capacitor $element is not grounded; the net has grounded capacitors only"
            }
            lappend cap [list $a $value $line]
        }
    }
    if {$name eq {}} {
        error "$file:$line: no .subckt"
    }
    if {!$ended} {
        error "$file:$line: .subckt $name has no .ends"
    }

    # check every port is used and named as a pin
    set pins {}
    set used {}
    foreach element $res {
        dict set used [lindex $element 0] 1
        dict set used [lindex $element 1] 1
    }
    foreach element $cap {
        dict set used [lindex $element 0] 1
    }

    # a tied port is an alias of the port it is tied to
    set aliases {}
    foreach tie $ties {
        lassign $tie alias port at
        if {[dict exists $aliases $alias] || [dict exists $aliases $port]} {
            error "$file:$at: port $alias or $port is tied twice"
        }
        dict set aliases $alias $port
        dict set used $alias 1
    }
    foreach port $ports {
        if {![dict exists $used $port]} {
            error "$file:$subckt_line: port $port of $name connects to nothing"
        }
    }

    # pins from the pins line, or from INSTANCE_PIN port names
    if {$pinLine ne {}} {
        lassign $pinLine at pins
        if {[llength $pins] != [llength $ports]} {
            error "$file:$at: [llength $pins] pins for [llength $ports] ports"
        }
    } else {
        set pins [pins_of_ports $ports]
        if {$pins eq {}} {
            error "$file:$subckt_line: a port of $name is not INSTANCE_PIN and the file has no pins line"
        }
    }
    set result [dict create name $name ports $ports pins $pins res $res cap $cap file $file]
    if {[dict size $aliases] > 0} {
        dict set result aliases $aliases
        dict set result ties $ties
    }
    return $result
}

# walk the net as a tree from the driver port
proc ::reliq::netlist::tree {net} {
    set name [dict get $net name]
    set where [expr {[dict exists $net file] ? " in [dict get $net file]" : ""}]
    set root [lindex [dict get $net ports] 0]
    set neighbours {}
    set edges [dict get $net res]
    if {[dict exists $net ties]} {
        foreach tie [dict get $net ties] {
            lassign $tie a b line
            lappend edges [list $a $b 0.0 $line]
        }
    }
    foreach element $edges {
        lassign $element a b value line
        dict lappend neighbours $a [list $b $value $line]
        dict lappend neighbours $b [list $a $value $line]
    }

    # visit nodes breadth first
    set order [list $root]
    set parent [dict create $root {}]
    set edge [dict create $root 0.0]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set node [lindex $order $k]
        if {![dict exists $neighbours $node]} {
            continue
        }
        set from [dict get $parent $node]
        set skipped 0
        foreach link [dict get $neighbours $node] {
            lassign $link next value line
            if {$next eq $from && !$skipped} {
                set skipped 1
                continue
            }
            if {[dict exists $parent $next]} {
                set at [expr {$line ne {} ? " (line $line)" : ""}]
                error "net $name$where: resistors form a loop through $node and $next$at; only trees are handled"
            }
            dict set parent $next $node
            dict set edge $next $value
            lappend order $next
        }
    }

    # every node must hang from the driver
    foreach element [dict get $net cap] {
        if {![dict exists $parent [lindex $element 0]]} {
            error "net $name$where: node [lindex $element 0] has no resistor path to the driver $root"
        }
    }
    foreach port [dict get $net ports] {
        if {![dict exists $parent $port]} {
            error "net $name$where: port $port has no resistor path to the driver $root"
        }
    }
    return [dict create order $order parent $parent edge $edge]
}

# Elmore delay from the driver to each sink, in seconds
proc ::reliq::netlist::elmore {net {loads {}}} {
    set tree [tree $net]
    set order [dict get $tree order]
    set parent [dict get $tree parent]
    set edge [dict get $tree edge]

    # sum capacitance below each node
    set below {}
    foreach node $order {
        dict set below $node 0.0
    }
    foreach element [dict get $net cap] {
        lassign $element node value
        dict set below $node [expr {[dict get $below $node] + $value}]
    }
    dict for {node value} $loads {
        if {![dict exists $below $node]} {
            error "elmore: load node $node is not in net [dict get $net name]"
        }
        dict set below $node [expr {[dict get $below $node] + $value}]
    }
    foreach node [lreverse $order] {
        set up [dict get $parent $node]
        if {$up ne {}} {
            dict set below $up [expr {[dict get $below $up] + [dict get $below $node]}]
        }
    }

    # add delay down from the driver
    set delay {}
    foreach node $order {
        set up [dict get $parent $node]
        if {$up eq {}} {
            dict set delay $node 0.0
        } else {
            dict set delay $node [expr {[dict get $delay $up] + [dict get $edge $node] * [dict get $below $node]}]
        }
    }
    set result {}
    foreach sink [lrange [dict get $net ports] 1 end] {
        dict set result $sink [dict get $delay $sink]
    }
    return $result
}

# resistance from the driver to each sink, in ohms
proc ::reliq::netlist::path_resistance {net} {
    set tree [tree $net]
    set parent [dict get $tree parent]
    set edge [dict get $tree edge]
    set total {}
    foreach node [dict get $tree order] {
        set up [dict get $parent $node]
        dict set total $node [expr {$up eq {} ? 0.0 : [dict get $total $up] + [dict get $edge $node]}]
    }
    set result {}
    foreach sink [lrange [dict get $net ports] 1 end] {
        dict set result $sink [dict get $total $sink]
    }
    return $result
}

# coupling entries of a net, checked against the nets of the file
#
# An entry is {node other_net other_node value field}: field 1 or 2 is where the net's own
# node goes in the SPEF line. The other net must list the same capacitor back.
proc ::reliq::netlist::couplings {net nets} {
    if {![dict exists $net coupling]} {
        return {}
    }
    set name [dict get $net name]
    set found {}
    foreach other $nets {
        dict set found [dict get $other name] $other
    }
    foreach entry [dict get $net coupling] {
        if {[llength $entry] != 5} {
            error "net $name: coupling entry '$entry' is not {node other_net other_node value field}"
        }
        lassign $entry node other_net other_node value field
        if {![string is double -strict $value] || $value <= 0} {
            error "net $name: coupling capacitor on $node has value '$value'"
        }
        if {$field ni {1 2}} {
            error "net $name: coupling entry on $node has field '$field', not 1 or 2"
        }
        if {$other_net eq $name} {
            error "net $name: coupling capacitor on $node joins two nodes of the net"
        }
        if {![dict exists $found $other_net]} {
            error "net $name: coupling capacitor on $node goes to net $other_net, which is not in the file"
        }
        set back 0
        if {[dict exists [dict get $found $other_net] coupling]} {
            foreach reverse [dict get $found $other_net coupling] {
                lassign $reverse rnode rnet rother rvalue
                if {$rnode eq $other_node && $rnet eq $name && $rother eq $node && $rvalue == $value} {
                    set back 1
                    break
                }
            }
        }
        if {!$back} {
            error "net $name: coupling capacitor $node to $other_net $other_node is not listed back by $other_net"
        }
    }
    return [dict get $net coupling]
}

# write a SPEF file of one or more nets
#
# The option name_map lists the nets whose own name and instance names go through *NAME_MAP, and
# the sinks take the cells of receiver_cell in turn.
proc ::reliq::netlist::write_spef_nets {nets file {options {}}} {
    variable spef_c_units
    variable spef_r_units
    foreach net $nets {
        check $net
    }
    set options [merge_options write_spef {c_unit FF r_unit OHM name_map {} design {} header {} driver_cell {} receiver_cell {}} $options]
    dict with options {}
    if {![dict exists $spef_c_units $c_unit]} {
        error "write_spef: c_unit '$c_unit' is not one of [dict keys $spef_c_units]"
    }
    if {![dict exists $spef_r_units $r_unit]} {
        error "write_spef: r_unit '$r_unit' is not one of [dict keys $spef_r_units]"
    }
    if {$driver_cell eq {} || $receiver_cell eq {}} {
        error "write_spef: driver_cell and receiver_cell are needed for *CONN"
    }
    if {[llength $nets] == 0} {
        error "write_spef: no net to write"
    }
    if {$design eq {}} {
        error "write_spef: option design is needed"
    }
    set c_scale [dict get $spef_c_units $c_unit]
    set r_scale [dict get $spef_r_units $r_unit]

    # list each net's instances, every instance on one net only
    set names {}
    set owner {}
    set instances {}
    foreach net $nets {
        set name [dict get $net name]
        if {$name in $names} {
            error "write_spef: net $name is given twice"
        }
        lappend names $name
        set list {}
        foreach pin [dict get $net pins] {
            lassign [split $pin :] instance
            if {[dict exists $owner $instance] && [dict get $owner $instance] ne $name} {
                error "write_spef: instance $instance is on nets [dict get $owner $instance] and $name"
            }
            dict set owner $instance $name
            if {$instance ni $list} {
                lappend list $instance
            }
        }
        dict set instances $name $list
    }
    foreach name $name_map {
        if {$name ni $names} {
            error "write_spef: name_map names net $name, which is not written"
        }
    }

    # map names to index names
    set map {}
    set k 0
    foreach name $names {
        set mapped [expr {$name in $name_map}]
        foreach key [concat [list $name] [dict get $instances $name]] {
            dict set map $key [expr {$mapped ? "*[incr k]" : $key}]
        }
    }

    # name every node
    set spef {}
    foreach net $nets {
        set name [dict get $net name]
        set nodes {}
        foreach port [dict get $net ports] pin [dict get $net pins] {
            lassign [split $pin :] instance pin_name
            dict set nodes $port [dict get $map $instance]:$pin_name
        }
        dict for {node number} [node_names $net] {
            dict set nodes $node [dict get $map $name]:$number
        }
        dict set spef $name $nodes
    }

    # write header
    set lines {}
    if {$header ne {}} {
        lappend lines "// $design: $header"
    }
    lappend lines {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" {*DATE ""} {*VENDOR "RELIQ"} \
        {*PROGRAM "tools/gen_nets.tcl"} {*VERSION "0.1"} {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} "*C_UNIT 1 $c_unit" "*R_UNIT 1 $r_unit" {*L_UNIT 1 HENRY} {}
    if {$name_map ne {}} {
        lappend lines *NAME_MAP {}
        foreach name $names {
            foreach key [concat [list $name] [dict get $instances $name]] {
                if {[dict get $map $key] ne $key} {
                    lappend lines "[dict get $map $key] $key"
                }
            }
        }
        lappend lines {}
    }

    # write each net
    set first_net 1
    foreach net $nets {
        set name [dict get $net name]
        set nodes [dict get $spef $name]
        set couplings [couplings $net $nets]
        foreach entry $couplings {
            if {![dict exists $nodes [lindex $entry 0]]} {
                error "net $name: coupling capacitor on [lindex $entry 0], which is no node of the net"
            }
            if {![dict exists $spef [lindex $entry 1] [lindex $entry 2]]} {
                error "net $name: coupling capacitor to [lindex $entry 1] [lindex $entry 2], which is no node of that net"
            }
        }
        if {!$first_net} {
            lappend lines {}
        }
        set first_net 0

        # the total counts the coupling capacitors once
        set farads [dict get [totals $net] cap]
        foreach entry $couplings {
            set farads [expr {$farads + [lindex $entry 3]}]
        }
        lappend lines [format "*D_NET %s %.10g" [dict get $map $name] [expr {$farads / $c_scale}]] {} *CONN
        set sink -1
        foreach port [dict get $net ports] {
            if {$sink < 0} {
                lappend lines "*I [dict get $nodes $port] O *D $driver_cell"
            } else {
                lappend lines "*I [dict get $nodes $port] I *D [lindex $receiver_cell [expr {$sink % [llength $receiver_cell]}]]"
            }
            incr sink
        }
        lappend lines {} *CAP
        set k 0
        foreach element [dict get $net cap] {
            lassign $element node value
            if {$value > 0} {
                lappend lines [format "%d %s %.10g" [incr k] [dict get $nodes $node] [expr {$value / $c_scale}]]
            }
        }
        foreach entry $couplings {
            lassign $entry node other_net other_node value field
            set own [dict get $nodes $node]
            set other [dict get $spef $other_net $other_node]
            set pair [expr {$field == 1 ? [list $own $other] : [list $other $own]}]
            lappend lines [format "%d %s %s %.10g" [incr k] {*}$pair [expr {$value / $c_scale}]]
        }
        lappend lines {} *RES
        set k 0
        foreach element [dict get $net res] {
            lassign $element a b value
            lappend lines [format "%d %s %s %.10g" [incr k] [dict get $nodes $a] [dict get $nodes $b] [expr {$value / $r_scale}]]
        }
        lappend lines *END
    }
    write_lines $file $lines
}

# write a Verilog module of one or more nets, each with its driver and receivers
#
# With one net the driver's inputs are the module's input ports by their own names; with more,
# each is prefixed with its driver instance so that the ports stay distinct. The sinks take the
# cells of receiver_cell in turn, and receiver_ties (cell -> {pin 0|1}) ties each side input of a
# receiver to a constant.
proc ::reliq::netlist::write_v_nets {nets file {options {}}} {
    foreach net $nets {
        check $net
    }
    set options [merge_options write_v {module {} header {} driver_cell {} driver_inputs {} receiver_cell {} receiver_output {} receiver_ties {}} $options]
    dict with options {}
    foreach key {module driver_cell driver_inputs receiver_cell receiver_output} {
        if {[set $key] eq {}} {
            error "write_v: option $key is needed"
        }
    }
    if {[llength $nets] == 0} {
        error "write_v: no net to write"
    }

    # name the ports and check the instances
    set inputs {}
    set outputs {}
    set seen {}
    foreach net $nets {
        set name [dict get $net name]
        foreach pin [dict get $net pins] {
            lassign [split $pin :] instance
            if {[dict exists $seen $instance] && [dict get $seen $instance] ne $name} {
                error "write_v: instance $instance is on nets [dict get $seen $instance] and $name"
            }
            dict set seen $instance $name
        }
        lassign [split [lindex [dict get $net pins] 0] :] driver
        foreach input $driver_inputs {
            lappend inputs [expr {[llength $nets] == 1 ? $input : "${driver}_$input"}]
        }
        foreach pin [lrange [dict get $net pins] 1 end] {
            lassign [split $pin :] instance
            lappend outputs ${instance}_$receiver_output
        }
    }

    # write the module head
    set lines {}
    if {$header ne {}} {
        lappend lines "// $module: $header"
    }
    lappend lines "module [verilog_name $module] ([join [concat $inputs $outputs] {, }]);"
    foreach input $inputs {
        lappend lines "  input $input;"
    }
    foreach output $outputs {
        lappend lines "  output $output;"
    }
    foreach net $nets {
        lappend lines "  wire [verilog_name [dict get $net name]];"
    }
    lappend lines {}

    # place each net's driver and receivers
    set next 0
    foreach net $nets {
        set wire [verilog_name [dict get $net name]]
        set pins [dict get $net pins]
        lassign [split [lindex $pins 0] :] driver driver_output
        set connections {}
        foreach input $driver_inputs {
            lappend connections ".$input\([lindex $inputs $next]\)"
            incr next
        }
        lappend connections ".$driver_output\($wire\)"
        lappend lines "  $driver_cell $driver ([join $connections {, }]);"
        set sink 0
        foreach pin [lrange $pins 1 end] {
            lassign [split $pin :] instance input
            set cell [lindex $receiver_cell [expr {$sink % [llength $receiver_cell]}]]
            set connections [list ".$input\($wire\)"]
            if {[dict exists $receiver_ties $cell]} {
                dict for {tied value} [dict get $receiver_ties $cell] {
                    lappend connections ".$tied\(1'b[expr {$value ? 1 : 0}]\)"
                }
            }
            lappend connections ".$receiver_output\(${instance}_$receiver_output\)"
            lappend lines "  $cell $instance ([join $connections {, }]);"
            incr sink
        }
    }
    lappend lines endmodule
    write_lines $file $lines
}

# tokens of a Verilog text as {kind value line}: word, escaped, number, constant or punct
#
# An escaped identifier keeps its characters without the backslash and the white space that
# ends it, so \lfsr[0] becomes the name lfsr[0].
proc ::reliq::netlist::verilog_tokens {file text} {
    set tokens {}
    set line 1
    set i 0
    set length [string length $text]
    while {$i < $length} {
        set c [string index $text $i]

        # skip white space and comments
        if {$c eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $c]} {
            incr i
            continue
        }
        set pair [string range $text $i [expr {$i + 1}]]
        if {$pair eq "//"} {
            set end [string first \n $text $i]
            set i [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$pair eq "/*"} {
            set end [string first */ $text [expr {$i + 2}]]
            if {$end < 0} {
                error "$file:$line: comment is not closed"
            }
            incr line [regexp -all \n [string range $text $i $end]]
            set i [expr {$end + 2}]
            continue
        }

        # read one token
        if {$c eq "\\"} {
            regexp -start [expr {$i + 1}] -indices {\A\S*} $text found
            if {[lindex $found 1] < [lindex $found 0]} {
                error "$file:$line: escaped name is empty"
            }
            lappend tokens [list escaped [string range $text {*}$found] $line]
            set i [expr {[lindex $found 1] + 1}]
        } elseif {[regexp -start $i -indices {\A[A-Za-z_][A-Za-z0-9_$]*} $text found]} {
            lappend tokens [list word [string range $text {*}$found] $line]
            set i [expr {[lindex $found 1] + 1}]
        } elseif {[regexp -start $i -indices {\A[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+)?} $text found base]} {
            set kind [expr {[lindex $base 0] < 0 ? "number" : "constant"}]
            lappend tokens [list $kind [string range $text {*}$found] $line]
            set i [expr {[lindex $found 1] + 1}]
        } elseif {[string first $c "()\[\];,.:=\{\}"] >= 0} {
            lappend tokens [list punct $c $line]
            incr i
        } else {
            error "$file:$line: character '$c' is not part of a structural netlist"
        }
    }
    return $tokens
}

# next token of the parse in the caller's tokens and index, or an error at the end of the file
proc ::reliq::netlist::Next {file what} {
    upvar 1 tokens tokens index index
    if {$index >= [llength $tokens]} {
        set last [expr {[llength $tokens] ? [lindex $tokens end 2] : 1}]
        error "$file:$last: the file ends before $what"
    }
    set token [lindex $tokens $index]
    incr index
    return $token
}

# a name token: a word that is no keyword, or an escaped name
proc ::reliq::netlist::Name {file what} {
    variable verilog_keywords
    upvar 1 tokens tokens index index
    lassign [Next $file $what] kind value line
    if {$kind eq "escaped" || ($kind eq "word" && $value ni $verilog_keywords)} {
        return $value
    }
    error "$file:$line: expected $what, found '$value'"
}

# a punctuation token that must come next
proc ::reliq::netlist::Expect {file punct what} {
    upvar 1 tokens tokens index index
    lassign [Next $file "'$punct' $what"] kind value line
    if {$kind ne "punct" || $value ne $punct} {
        error "$file:$line: expected '$punct' $what, found '$value'"
    }
}

# Read the net on one pin of an instance into the caller's pins: a name with an optional bit,
# or nothing for an open pin. kind, text and where are those of the pin's first token.
proc ::reliq::netlist::Connection {file instance pin kind text where} {
    upvar 1 tokens tokens index index pins pins
    set net {}
    if {![Peek )]} {
        if {$kind eq "constant" || $kind eq "number"} {
            error "$file:$where: pin $pin of instance $instance is tied to the constant $text, which is not read (only 1'b0 and 1'b1 are)"
        }
        set net [Name $file "a net on pin $pin of instance $instance"]
        set bit {}
        if {[Peek \[]} {
            incr index
            lassign [Next $file "a bit number"] kind bit where
            if {$kind ne "number"} {
                error "$file:$where: expected a bit number on pin $pin of instance $instance, found '$bit'"
            }
            set bit [scan $bit %d]
            Expect $file \] "after the bit of $net on pin $pin of instance $instance"
        }
        set net [list $net $bit]
    }
    Expect $file ) "after the net on pin $pin of instance $instance"
    dict set pins $pin [list $net $where]
}

# whether the next token is a punctuation mark
proc ::reliq::netlist::Peek {punct} {
    upvar 1 tokens tokens index index
    set token [lindex $tokens $index]
    expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $punct}
}

# an optional range [MSB:LSB] as {msb lsb}
proc ::reliq::netlist::Range {file what} {
    upvar 1 tokens tokens index index
    if {![Peek \[]} {
        return {}
    }
    incr index
    set bounds {}
    foreach punct {: \]} {
        lassign [Next $file "the range of $what"] kind value line
        if {$kind ne "number"} {
            error "$file:$line: expected a bit number in the range of $what, found '$value'"
        }
        lappend bounds [scan $value %d]
        Expect $file $punct "in the range of $what"
    }
    return $bounds
}

# read a structural Verilog netlist: modules of cell instances, ports and wires
#
# The result holds, per module, its ports in header order, the range and direction of every
# declared name, and each instance's cell and pin connections. A connection is the net's name,
# NAME[BIT] for one bit of a bus, or empty for a pin left open. A pin tied to 1'b0 or 1'b1 is no
# connection; the instance's ties give it as pin -> 0 or 1.
proc ::reliq::netlist::read_verilog {file} {
    if {![::file readable $file]} {
        error "$file: cannot read the Verilog netlist"
    }
    set tokens [verilog_tokens $file [::reliq::util::read_file $file]]
    set index 0
    set modules [dict create]
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind value line
        if {$kind ne "word" || $value ne "module"} {
            error "$file:$line: expected module, found '$value'"
        }
        incr index
        set module [ReadModule $file $line]
        set name [dict get $module name]
        if {[dict exists $modules $name]} {
            error "$file:$line: module $name is defined again (first on line [dict get $modules $name line])"
        }
        dict set modules $name $module
    }
    if {[dict size $modules] == 0} {
        error "$file:1: no module"
    }
    return [dict create file $file modules $modules]
}

# one module after its keyword, from the caller's tokens and index
proc ::reliq::netlist::ReadModule {file line} {
    variable verilog_keywords
    upvar 1 tokens tokens index index
    set name [Name $file "a module name"]
    set ports {}
    set declared [dict create]
    set directions [dict create]
    set instances [dict create]

    # read the port list
    if {[Peek (]} {
        incr index
        if {[Peek )]} {
            incr index
        } else {
            while 1 {
                lassign [lindex $tokens $index] kind value at
                if {$kind eq "word" && $value in {input output inout}} {
                    error "$file:$at: port declarations in the header of module $name are not read; declare them in its body"
                }
                set port [Name $file "a port name of module $name"]
                if {$port in $ports} {
                    error "$file:$at: port $port is listed twice in the header of module $name"
                }
                lappend ports $port
                lassign [Next $file "the end of the port list of module $name"] kind value at
                if {$kind eq "punct" && $value eq ")"} {
                    break
                }
                if {$kind ne "punct" || $value ne ","} {
                    error "$file:$at: expected ',' or ')' in the port list of module $name, found '$value'"
                }
            }
        }
    }
    Expect $file ";" "after the header of module $name"

    # read declarations and instances up to endmodule
    while 1 {
        lassign [Next $file "endmodule of module $name"] kind value at
        if {$kind eq "word" && $value eq "endmodule"} {
            break
        }

        # declare ports and wires
        if {$kind eq "word" && $value in {input output inout wire}} {
            set range [Range $file "a $value declaration"]
            while 1 {
                set declaredName [Name $file "a name in the $value declaration"]
                if {$value eq "wire"} {
                    if {[dict exists $declared $declaredName] && ![dict exists $directions $declaredName]} {
                        error "$file:$at: wire $declaredName is declared again (first on line [dict get $declared $declaredName line])"
                    }
                } else {
                    if {$declaredName ni $ports} {
                        error "$file:$at: $value $declaredName is not in the port list of module $name"
                    }
                    if {[dict exists $directions $declaredName]} {
                        error "$file:$at: port $declaredName is declared again (first on line [dict get $declared $declaredName line])"
                    }
                    dict set directions $declaredName $value
                }
                if {![dict exists $declared $declaredName]} {
                    dict set declared $declaredName [dict create range $range line $at]
                } elseif {[dict get $declared $declaredName range] ne $range} {
                    error "$file:$at: $declaredName is declared with two ranges (first on line [dict get $declared $declaredName line])"
                }
                lassign [Next $file "the end of the $value declaration"] kind punct where
                if {$kind eq "punct" && $punct eq ";"} {
                    break
                }
                if {$kind ne "punct" || $punct ne ","} {
                    error "$file:$where: expected ',' or ';' in the $value declaration, found '$punct'"
                }
            }
            continue
        }
        if {$kind eq "word" && $value in $verilog_keywords} {
            error "$file:$at: '$value' is not read; the netlist must hold only ports, wires and cell instances"
        }
        if {$kind ni {word escaped}} {
            error "$file:$at: expected a declaration, a cell instance or endmodule, found '$value'"
        }

        # place a cell instance
        set cell $value
        set instance [Name $file "an instance name of cell $cell"]
        if {[dict exists $instances $instance]} {
            error "$file:$at: instance $instance is placed again (first on line [dict get $instances $instance line])"
        }
        Expect $file ( "after instance $instance"
        set pins [dict create]
        set ties [dict create]
        if {[Peek )]} {
            incr index
        } else {
            while 1 {
                lassign [Next $file "the connections of instance $instance"] kind dot where
                if {$kind ne "punct" || $dot ne "."} {
                    error "$file:$where: connection '$dot' of instance $instance is not .PIN(NET); connections by position are not read"
                }
                set pin [Name $file "a pin name of instance $instance"]
                if {[dict exists $pins $pin] || [dict exists $ties $pin]} {
                    error "$file:$where: pin $pin of instance $instance is connected twice"
                }
                Expect $file ( "after pin $pin of instance $instance"
                lassign [lindex $tokens $index] kind text where
                if {$kind eq "constant" && [regexp {^1'[bB]([01])$} $text -> value]} {
                    incr index
                    Expect $file ) "after the constant on pin $pin of instance $instance"
                    dict set ties $pin $value
                } else {
                    Connection $file $instance $pin $kind $text $where
                }
                lassign [Next $file "the end of the connections of instance $instance"] kind punct where
                if {$kind eq "punct" && $punct eq ")"} {
                    break
                }
                if {$kind ne "punct" || $punct ne ","} {
                    error "$file:$where: expected ',' or ')' in the connections of instance $instance, found '$punct'"
                }
            }
        }
        Expect $file ";" "after instance $instance"
        dict set instances $instance [dict create cell $cell line $at pins $pins ties $ties]
    }

    # check every port has a direction
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "$file:$line: port $port of module $name has no input, output or inout declaration"
        }
    }

    # name the nets and check bus bits
    dict for {instance placed} $instances {
        dict for {pin entry} [dict get $placed pins] {
            lassign $entry net where
            if {$net eq {}} {
                dict set instances $instance pins $pin {}
                continue
            }
            lassign $net base bit
            set range [expr {[dict exists $declared $base] ? [dict get $declared $base range] : {}}]
            if {$bit eq {}} {
                if {$range ne {}} {
                    error "$file:$where: bus $base of [expr {abs([lindex $range 0] - [lindex $range 1]) + 1}] bits is connected to the single pin $pin of instance $instance"
                }
                dict set instances $instance pins $pin $base
                continue
            }
            if {$range eq {}} {
                error "$file:$where: $base\[$bit\] on pin $pin of instance $instance selects a bit of $base, which is not declared as a bus"
            }
            lassign $range msb lsb
            if {$bit < min($msb, $lsb) || $bit > max($msb, $lsb)} {
                error "$file:$where: bit $bit of $base on pin $pin of instance $instance is outside its range \[$msb:$lsb\]"
            }
            dict set instances $instance pins $pin $base\[$bit\]
        }
    }
    return [dict create name $name line $line ports $ports directions $directions declared $declared instances $instances]
}

# every bit of a module's ports, NAME or NAME[BIT], and its direction
proc ::reliq::netlist::port_bits {module} {
    set result [dict create]
    foreach port [dict get $module ports] {
        set direction [dict get $module directions $port]
        set range [dict get $module declared $port range]
        if {$range eq {}} {
            dict set result $port $direction
            continue
        }
        lassign $range msb lsb
        for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
            dict set result $port\[$bit\] $direction
        }
    }
    return $result
}

# the text of a Liberty file, unpacked when its name ends in .gz
proc ::reliq::netlist::liberty_text {library} {
    if {![::file readable $library]} {
        error "$library: cannot read the Liberty file"
    }
    set channel [open $library rb]
    set data [read $channel]
    close $channel
    if {[string match *.gz $library] && [catch {zlib gunzip $data} data]} {
        error "$library: not a gzip file: $data"
    }
    return [string map {\r\n \n} [encoding convertfrom iso8859-1 $data]]
}

# the pins and directions of the cells of a list that one Liberty text holds
proc ::reliq::netlist::liberty_cell_pins {library data cells} {
    # find every cell group once
    set starts [dict create]
    foreach {whole name} [regexp -all -inline -indices {\n[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)} $data] {
        set cellName [string range $data {*}$name]
        if {![dict exists $starts $cellName]} {
            dict set starts $cellName [expr {[lindex $whole 0] + 1}]
        }
    }
    set bounds [lsort -integer [dict values $starts]]
    lappend bounds [string length $data]

    # read the wanted cells in file order, counting lines as they come
    set wanted {}
    foreach cell $cells {
        if {[dict exists $starts $cell]} {
            lappend wanted [list [dict get $starts $cell] $cell]
        }
    }
    set result [dict create]
    set line 1
    set counted 0
    foreach entry [lsort -integer -index 0 $wanted] {
        lassign $entry start cell
        incr line [regexp -all \n [string range $data $counted [expr {$start - 1}]]]
        set counted $start
        set stop [lindex $bounds [expr {[lsearch -sorted -integer $bounds $start] + 1}]]
        set tokens [::reliq::liberty::tokenize $library [string range $data $start [expr {$stop - 1}]] $line]
        lassign [lindex [::reliq::liberty::parse_group $library $tokens 0 0] 0] kind type arguments at body

        # read the direction of each pin group
        set pins [dict create]
        foreach statement $body {
            lassign $statement kind type arguments at inner
            if {$kind ne "group" || $type ne "pin"} {
                continue
            }
            set direction [::reliq::liberty::find $inner direction simple]
            if {$direction eq {}} {
                error "$library:$at: pin ($arguments) of cell $cell has no direction"
            }
            foreach pin $arguments {
                dict set pins $pin [lindex $direction 2]
            }
        }
        dict set result $cell [dict create library $library line $line pins $pins]
    }
    return $result
}

# the pins and directions of each cell, from the first Liberty file of a list that holds it; a
# cell that none holds is left out
proc ::reliq::netlist::cell_pins {libraries cells} {
    variable pin_cache
    set result [dict create]
    set missing [lsort -unique $cells]
    foreach library $libraries {
        if {![::file readable $library]} {
            error "$library: cannot read the Liberty file"
        }
        set stamp [list [::file mtime $library] [::file size $library]]

        # read the cells not seen in this file before
        set unread {}
        foreach cell $missing {
            if {![dict exists $pin_cache [list $library $stamp $cell]]} {
                lappend unread $cell
            }
        }
        if {[llength $unread]} {
            set found [liberty_cell_pins $library [liberty_text $library] $unread]
            foreach cell $unread {
                dict set pin_cache [list $library $stamp $cell] [expr {[dict exists $found $cell] ? [dict get $found $cell] : {}}]
            }
        }

        # take the cells that this file holds
        set still {}
        foreach cell $missing {
            set entry [dict get $pin_cache [list $library $stamp $cell]]
            if {$entry eq {}} {
                lappend still $cell
            } else {
                dict set result $cell $entry
            }
        }
        set missing $still
    }
    return $result
}

# a SPEF name with its escapes taken out, as Verilog names it
proc ::reliq::netlist::spef_name {text} {
    regsub -all {\\(.)} $text {\1}
}

# a SPEF pin split at its last delimiter that no backslash escapes, or empty
proc ::reliq::netlist::spef_pin {pin delimiter} {
    set at [string last $delimiter $pin]
    while {$at > 0 && [string index $pin [expr {$at - 1}]] eq "\\"} {
        set at [string last $delimiter $pin [expr {$at - 1}]]
    }
    if {$at <= 0 || $at == [string length $pin] - 1} {
        return {}
    }
    list [string range $pin 0 [expr {$at - 1}]] [string range $pin [expr {$at + 1}] end]
}

# Check that a SPEF file and its Verilog netlist agree. Every *I pin must name an instance of the
# module and a pin of its cell that the netlist connects to the same net, the driver must be an
# output of its cell in the Liberty files, and every *P pin must be a port of the module, an input
# when it drives. The module may be left empty when the file holds one.
proc ::reliq::netlist::agree {spef verilog libraries {module {}}} {
    set nets [::reliq::spef::read $spef]
    if {[catch {read_verilog $verilog} design]} {
        error "$design (the netlist of $spef)"
    }
    set modules [dict get $design modules]
    if {$module eq {}} {
        if {[dict size $modules] != 1} {
            error "$verilog: [dict size $modules] modules and no top module named (the netlist of $spef)"
        }
        set module [lindex [dict keys $modules] 0]
    }
    if {![dict exists $modules $module]} {
        error "$verilog: no module $module (the netlist of $spef)"
    }
    set instances [dict get $modules $module instances]
    set ports [port_bits [dict get $modules $module]]

    # find the instance of every *I pin
    set cells {}
    foreach net $nets {
        foreach pin [dict get $net terminals] {
            set at $spef:[dict get $net conn_lines $pin]
            if {[dict get $net conn_types $pin] ne "I"} {
                continue
            }
            set parts [spef_pin $pin [dict get $net delimiter]]
            if {$parts eq {}} {
                error "$at: pin $pin of net [dict get $net name] is not INSTANCE[dict get $net delimiter]PIN"
            }
            set instance [spef_name [lindex $parts 0]]
            if {![dict exists $instances $instance]} {
                error "$at: pin $pin of net [dict get $net name] names instance $instance, which module $module of $verilog does not hold"
            }
            lappend cells [dict get $instances $instance cell]
        }
    }
    set library_pins [cell_pins $libraries $cells]

    # check each pin against the netlist and the Liberty
    set count 0
    foreach net $nets {
        set name [dict get $net name]
        set wire [spef_name $name]
        set driver [lindex [dict get $net terminals] 0]
        foreach pin [dict get $net terminals] {
            set at $spef:[dict get $net conn_lines $pin]
            incr count
            if {[dict get $net conn_types $pin] eq "P"} {
                set port [spef_name $pin]
                if {![dict exists $ports $port]} {
                    error "$at: port $pin of net $name is not a port of module $module in $verilog"
                }
                if {$pin eq $driver && [dict get $ports $port] ne "input"} {
                    error "$at: the driver $pin of net $name is an [dict get $ports $port] port of module $module in $verilog, not an input"
                }
                if {$port ne $wire} {
                    error "$at: port $pin is listed on net $name, but in $verilog it is net $port"
                }
                continue
            }
            lassign [spef_pin $pin [dict get $net delimiter]] instance pin_name
            set instance [spef_name $instance]
            set pin_name [spef_name $pin_name]
            set placed [dict get $instances $instance]
            set cell [dict get $placed cell]
            set where $verilog:[dict get $placed line]
            if {![dict exists $library_pins $cell]} {
                error "$at: pin $pin of net $name is on instance $instance of cell $cell ($where), which none of [join $libraries {, }] holds"
            }
            set library [dict get $library_pins $cell library]
            if {![dict exists $library_pins $cell pins $pin_name]} {
                error "$at: pin $pin of net $name: cell $cell of instance $instance ($where) has no pin $pin_name in $library"
            }
            set direction [dict get $library_pins $cell pins $pin_name]
            if {$pin eq $driver && $direction ne "output"} {
                error "$at: the driver $pin of net $name is pin $pin_name of $cell ($where), an $direction pin in $library, not an output"
            }
            if {[dict exists $placed ties $pin_name]} {
                error "$at: pin $pin of net $name is tied to 1'b[dict get $placed ties $pin_name] in $where"
            }
            if {![dict exists $placed pins $pin_name]} {
                error "$at: pin $pin of net $name is not connected in $where"
            }
            set connected [dict get $placed pins $pin_name]
            if {$connected ne $wire} {
                error "$at: pin $pin of net $name is connected to [expr {$connected eq {} ? "nothing" : "net $connected"}] in $where"
            }
        }
    }
    return [dict create nets [llength $nets] pins $count module $module]
}

# check every SPEF file of a list against the Verilog netlist of the same name beside it
proc ::reliq::netlist::agree_beside {spefs libraries} {
    set result {}
    foreach spef $spefs {
        dict set result $spef [agree $spef [::file rootname $spef].v $libraries]
    }
    return $result
}
