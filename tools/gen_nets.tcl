#!/usr/bin/env tclsh
# Case nets of a kit

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require reliq

namespace eval ::gen_nets {
    variable seed 1
    variable state 1

    # Wires are cut into pi sections (R in series, half the section C at each end) of at most
    # this length, so every wire has at least 20 sections per 100 um.
    variable section_um 5.0

    variable ratio_limit 0.20
    variable header "written by tools/gen_nets.tcl from its own description (seed 1)"

    # SPEF units and name map of each net, chosen per net
    variable spef_options {
        line_short {c_unit FF r_unit OHM  name_map 0}
        line_long  {c_unit PF r_unit KOHM name_map 1}
        fork       {c_unit FF r_unit KOHM name_map 0}
        near_far   {c_unit PF r_unit OHM  name_map 0}
        comb       {c_unit FF r_unit OHM  name_map 1}
        comb_mixed {c_unit PF r_unit OHM  name_map 0}
        tree_r1    {c_unit PF r_unit KOHM name_map 0}
        tree_r2    {c_unit FF r_unit OHM  name_map 0}
        two_pin    {c_unit PF r_unit OHM  name_map 0}
        inline     {c_unit FF r_unit KOHM name_map 1}
        big        {c_unit FF r_unit OHM  name_map 0}
        coupled    {c_unit PF r_unit KOHM name_map coupled_a}
    }

    # The coupled case has no coupling value in setRC.tcl, so the coupling per um of the
    # facing run is this fraction of the layer's ground capacitance per um.
    variable coupling_ratio 1.0
}

# uniform number in [0,1) from a Park-Miller generator
proc ::gen_nets::random {} {
    variable state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {double($state - 1) / 2147483646.0}]
}

proc ::gen_nets::uniform {low high} {
    return [expr {$low + ($high - $low) * [random]}]
}

# wire R and C per um of every layer from setRC.tcl, in ohm/um and F/um
#
# setRC.tcl gives its values in the units of its platform's Liberty, so the capacitance and
# resistance units are those of the kit's Liberty header. The wires of set_wire_rc become the
# layers signal and clock, either with their own values or as the layer that they name.
proc ::gen_nets::layers {file {cap_unit 1e-12} {res_unit 1e3}} {
    set lines [::reliq::util::read_lines $file "the wire RC file"]
    set result {}
    set aliases {}
    set line 0
    foreach text $lines {
        incr line
        if {[regexp {^\s*set_layer_rc\s+-layer\s} $text]} {
            set command set_layer_rc
        } elseif {[regexp {^\s*set_wire_rc\s+-(signal|clock)\s} $text -> wire]} {
            set command set_wire_rc
        } else {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {$command eq "set_wire_rc"} {
            set options [lrange $fields 2 end]
            if {[llength $options] == 2 && [lindex $options 0] eq "-layer"} {
                dict set aliases $wire [list [lindex $options 1] $line]
                continue
            }
            if {[llength $options] % 2 == 0 && [dict exists $options -layer]} {
                error "$file:$line: set_wire_rc -$wire gives a layer and values"
            }
            lappend options -layer $wire
        } else {
            set options [lrange $fields 1 end]
        }
        if {[llength $options] % 2} {
            error "$file:$line: $command options do not pair up"
        }
        if {![dict exists $options -layer] || ![dict exists $options -capacitance]
                || ![dict exists $options -resistance]} {
            error "$file:$line: $command needs -layer, -capacitance and -resistance"
        }
        set capacitance [dict get $options -capacitance]
        set resistance [dict get $options -resistance]
        foreach value [list $capacitance $resistance] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$file:$line: $command value '$value' is not a positive number"
            }
        }

        # convert from the Liberty's units per um
        dict set result [dict get $options -layer] [dict create \
            cap [expr {$capacitance * $cap_unit}] res [expr {$resistance * $res_unit}] line $line]
    }

    # name the layers of set_wire_rc -layer
    dict for {wire entry} $aliases {
        lassign $entry layer line
        if {![dict exists $result $layer]} {
            error "$file:$line: set_wire_rc -$wire names layer $layer, which no set_layer_rc gives"
        }
        dict set result $wire [dict replace [dict get $result $layer] line $line]
    }
    return $result
}

# net description from a list of wires {from to layer um ?sections?}
#
# The instances are PREFIX0 (driver, output pin OUTPUT) and PREFIX1 .. PREFIXn (sinks, input
# pin INPUT). The description keeps under labels the node that each wire end (drv, sK or a
# junction name) became.
proc ::gen_nets::build {name sinks wires layers {prefix u} {output Y} {input A}} {
    variable section_um
    set ports [list ${prefix}0_$output]
    set pins [list ${prefix}0:$output]
    set node [dict create drv ${prefix}0_$output]
    for {set k 1} {$k <= $sinks} {incr k} {
        lappend ports $prefix${k}_$input
        lappend pins $prefix$k:$input
        dict set node s$k $prefix${k}_$input
    }

    set count 0
    set res {}
    set caps {}
    foreach port $ports {
        dict set caps $port 0.0
    }
    foreach wire $wires {
        lassign $wire from to layer um sections
        if {![dict exists $layers $layer]} {
            error "net $name: layer $layer is not in the wire RC file"
        }
        if {$sections eq {}} {
            set sections [expr {max(1, int(ceil($um / $section_um - 1e-9)))}]
        }

        # name the end nodes
        foreach end [list $from $to] {
            if {![dict exists $node $end]} {
                dict set node $end n[incr count]
                dict set caps [dict get $node $end] 0.0
            }
        }

        # cut the wire into pi sections
        set r [expr {[dict get $layers $layer res] * $um / $sections}]
        set c [expr {[dict get $layers $layer cap] * $um / $sections}]
        set a [dict get $node $from]
        for {set k 1} {$k <= $sections} {incr k} {
            if {$k == $sections} {
                set b [dict get $node $to]
            } else {
                set b n[incr count]
                dict set caps $b 0.0
            }
            lappend res [list $a $b $r]
            dict set caps $a [expr {[dict get $caps $a] + $c / 2.0}]
            dict set caps $b [expr {[dict get $caps $b] + $c / 2.0}]
            set a $b
        }
    }

    # renumber internal nodes in order of first use
    set cap {}
    dict for {n value} $caps {
        lappend cap [list $n $value]
    }
    set net [dict create name $name ports $ports pins $pins res $res cap $cap labels $node]
    return [renumber $net]
}

# internal nodes n1, n2 ... in the order the elements use them
proc ::gen_nets::renumber {net} {
    set ports [dict get $net ports]
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    set k 0
    set res {}
    foreach element [dict get $net res] {
        lassign $element a b value
        foreach n [list $a $b] {
            if {![dict exists $map $n]} {
                dict set map $n n[incr k]
            }
        }
        lappend res [list [dict get $map $a] [dict get $map $b] $value]
    }
    set values {}
    foreach element [dict get $net cap] {
        lassign $element n value
        dict set values [dict get $map $n] $value
    }
    set cap {}
    dict for {old n} $map {
        lappend cap [list $n [dict get $values $n]]
    }
    dict set net res $res
    dict set net cap $cap
    if {[dict exists $net labels]} {
        dict set net labels [dict map {label n} [dict get $net labels] {dict get $map $n}]
    }
    return $net
}

# wires of a random tree with sinks as leaves
proc ::gen_nets::random_tree {sinks layer low high} {
    set wires {}
    set attach [list drv]
    set junction 0
    for {set k 1} {$k <= $sinks} {incr k} {
        set parent [lindex $attach [expr {int([random] * [llength $attach])}]]
        set j j[incr junction]
        lappend wires [list $parent $j $layer [format %.2f [uniform $low $high]]]
        lappend wires [list $j s$k $layer [format %.2f [uniform $low $high]]]
        lappend attach $j
    }
    return $wires
}

# wires of every case net, each length times the factor of its layer in sizes
proc ::gen_nets::cases {kit {sizes {signal 1.0 resistive 1.0}} {mixed 0}} {
    set signal [dict get $kit signal_layer]
    set resistive [dict get $kit resistive_layer]
    set nets {}

    dict set nets line_short [list 1 [list [list drv s1 $signal 20]]]
    dict set nets line_long [list 1 [list [list drv s1 $resistive 80]]]
    dict set nets fork [list 2 [list \
        [list drv j1 $signal 30] [list j1 s1 $signal 25] [list j1 s2 $signal 25]]]
    dict set nets near_far [list 2 [list \
        [list drv j1 $signal 10] [list j1 s1 $signal 5] [list j1 s2 $signal 60]]]
    dict set nets comb [list 4 [list \
        [list drv j1 $signal 10] [list j1 j2 $signal 10] [list j2 j3 $signal 10] [list j3 j4 $signal 10] \
        [list j1 s1 $signal 5] [list j2 s2 $signal 5] [list j3 s3 $signal 5] [list j4 s4 $signal 5]]]

    # random trees draw the sink count and wire lengths from the seeded stream
    set sinks [expr {2 + int([random] * 5)}]
    dict set nets tree_r1 [list $sinks [random_tree $sinks $signal 2.0 6.0]]
    set sinks [expr {2 + int([random] * 5)}]
    dict set nets tree_r2 [list $sinks [random_tree $sinks $resistive 2.0 6.0]]

    dict set nets two_pin [list 1 [list [list drv s1 $resistive 8 1]]]

    # a distributed line has RC growing with the square of its length, so the far
    # line is sqrt(10) times the near one for ten times its RC
    set near 20.0
    set far [expr {round($near * sqrt(10.0))}]
    dict set nets inline [list 2 [list [list drv s1 $resistive $near] [list s1 s2 $resistive $far]]]

    # a driver of mixed nets gets comb again, its sinks taking the mixed receivers in turn
    if {$mixed} {
        dict set nets comb_mixed [dict get $nets comb]
    }

    # scale the lengths per layer
    set factors [dict create $signal [dict get $sizes signal] $resistive [dict get $sizes resistive]]
    dict for {name shape} $nets {
        lassign $shape sinks wires
        set scaled {}
        foreach wire $wires {
            lset wire 3 [expr {[lindex $wire 3] * [dict get $factors [lindex $wire 2]]}]
            lappend scaled $wire
        }
        dict set nets $name [list $sinks $scaled]
    }
    return $nets
}

# the coupled case: two nets on the signal layer whose runs lie side by side
#
# Each run is cut into sections of its own wire, so the nodes r0 .. rN of the two nets face
# each other. A coupling capacitor joins every facing pair, carrying half a section at each end
# of the run and a whole section inside it, like the pi sections of the ground capacitance.
proc ::gen_nets::coupled_case {kit layers {scale 1.0} {suffix {}} {output Y} {input A}} {
    variable section_um
    variable coupling_ratio
    set layer [dict get $kit signal_layer]
    set run [expr {50.0 * $scale}]
    set sections [expr {max(1, int(ceil($run / $section_um - 1e-9)))}]
    set length [expr {$run / $sections}]

    # lay out the runs
    set wires {}
    for {set k 1} {$k <= $sections} {incr k} {
        lappend wires [list r[expr {$k - 1}] r$k $layer $length 1]
    }
    set end r$sections
    set stub [list [expr {2 * $scale}] [expr {3 * $scale}] [expr {5 * $scale}]]
    set a [build coupled_a$suffix 2 [concat [list [list drv r0 $layer [lindex $stub 0]]] $wires \
        [list [list $end s1 $layer [lindex $stub 1]] [list $end s2 $layer [lindex $stub 2]]]] $layers a $output $input]
    set b [build coupled_b$suffix 1 [concat [list [list drv r0 $layer [lindex $stub 0]]] $wires \
        [list [list $end s1 $layer [lindex $stub 1]]]] $layers b $output $input]

    # couple the facing nodes
    set section [expr {$coupling_ratio * [dict get $layers $layer cap] * $length}]
    set couplings {}
    for {set k 0} {$k <= $sections} {incr k} {
        set share [expr {$k == 0 || $k == $sections ? 0.5 : 1.0}]
        lappend couplings [list [dict get $a labels r$k] [dict get $b labels r$k] [expr {$share * $section}]]
    }
    return [dict create a $a b $b couplings $couplings]
}

# the coupling entries of each net: coupled_a lists its own node first, coupled_b second
proc ::gen_nets::coupled_nets {case} {
    set a [dict get $case a]
    set b [dict get $case b]
    set name_a [dict get $a name]
    set name_b [dict get $b name]
    set entries_a {}
    set entries_b {}
    foreach coupling [dict get $case couplings] {
        lassign $coupling node_a node_b value
        lappend entries_a [list $node_a $name_b $node_b $value 1]
        lappend entries_b [list $node_b $name_a $node_a $value 2]
    }
    dict set a coupling $entries_a
    dict set b coupling $entries_b
    return [list $a $b]
}

# a net with every coupling capacitor grounded at its own node, factor 1, as extra elements
proc ::gen_nets::grounded {net} {
    set cap [dict get $net cap]
    foreach entry [dict get $net coupling] {
        lassign $entry node other_net other_node value
        lappend cap [list $node $value]
    }
    return [dict replace [dict remove $net coupling] cap $cap]
}

# write the files of the coupled case: one SPEF and one Verilog, a NET.sp per net
proc ::gen_nets::write_coupled {nets dir limits {suffix {}}} {
    variable spef_options
    variable header
    foreach net $nets {
        set name [dict get $net name]
        ::reliq::netlist::write_sp [grounded $net] [file join $dir $name.sp] \
            "$header; coupling capacitors grounded at this net's nodes, factor 1; not read through the SPEF reader"
    }
    set options [dict get $spef_options coupled]
    dict set options name_map [dict get $options name_map]$suffix
    ::reliq::netlist::write_spef_nets $nets [file join $dir coupled$suffix.spef] [dict merge $options \
        [dict create design coupled$suffix header $header \
        driver_cell [dict get $limits driver_cell] receiver_cell [dict get $limits receiver_cell]]]
    ::reliq::netlist::write_v_nets $nets [file join $dir coupled$suffix.v] [dict create module coupled$suffix \
        header $header driver_cell [dict get $limits driver_cell] driver_inputs [dict get $limits driver_inputs] \
        receiver_cell [dict get $limits receiver_cell] receiver_output [dict get $limits receiver_output]]
}

# large random tree: a four-sink skeleton cut fine, with dead-end stubs of equal total length
proc ::gen_nets::big_net {nodes layer layers} {
    set skeleton [random_tree 4 $layer 2.0 7.0]
    set length 0.0
    foreach wire $skeleton {
        set length [expr {$length + [lindex $wire 3]}]
    }
    set step [expr {2.0 * $length / $nodes}]
    set wires {}
    foreach wire $skeleton {
        lassign $wire from to layer um
        lappend wires [list $from $to $layer $um [expr {max(1, round($um / $step))}]]
    }
    set net [build big 4 $wires $layers]

    # hang stubs from random internal nodes until the count is reached
    set r [expr {[dict get $layers $layer res] * $step}]
    set c [expr {[dict get $layers $layer cap] * $step}]
    set caps {}
    set internal {}
    foreach element [dict get $net cap] {
        dict set caps [lindex $element 0] [lindex $element 1]
        if {[lindex $element 0] ni [dict get $net ports]} {
            lappend internal [lindex $element 0]
        }
    }
    set res [dict get $net res]
    set count [llength $internal]
    set total [expr {[llength [dict get $net ports]] + $count}]
    while {$total < $nodes} {
        set a [lindex $internal [expr {int([random] * [llength $internal])}]]
        set sections [expr {min(1 + int([random] * 40), $nodes - $total)}]
        for {set k 0} {$k < $sections} {incr k} {
            set b s[incr count]
            lappend res [list $a $b $r]
            dict set caps $a [expr {[dict get $caps $a] + $c / 2.0}]
            dict set caps $b [expr {$c / 2.0}]
            lappend internal $b
            set a $b
            incr total
        }
    }
    set cap {}
    dict for {n value} $caps {
        lappend cap [list $n $value]
    }
    dict set net res $res
    dict set net cap $cap
    return [renumber $net]
}

# linear interpolation in a sorted index
proc ::gen_nets::interpolate {index values x} {
    set last [expr {[llength $index] - 1}]
    if {$x < [lindex $index 0] || $x > [lindex $index $last]} {
        error "interpolate: $x is outside the index [lindex $index 0] .. [lindex $index $last]"
    }
    for {set k 0} {$k < $last} {incr k} {
        set x1 [lindex $index [expr {$k + 1}]]
        if {$x <= $x1} {
            break
        }
    }
    set x0 [lindex $index $k]
    set x1 [lindex $index [expr {$k + 1}]]
    set y0 [lindex $values $k]
    set y1 [lindex $values [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# driver resistance: slope of delay against load at one slew row, in ohms
proc ::gen_nets::driver_resistance {table row time_unit cap_unit} {
    set loads [dict get $table index_2]
    set delays [lindex [dict get $table values] $row]
    set first [lindex $loads 0]
    set last [lindex $loads end]
    set slope [expr {([lindex $delays end] - [lindex $delays 0]) / ($last - $first)}]
    return [expr {$slope * $time_unit / $cap_unit}]
}

# a value in a unit {scale name}, for messages and tables
proc ::gen_nets::shown {value unit {format %.4g}} {
    lassign $unit scale name
    return "[format $format [expr {$value / $scale}]] $name"
}

# rule (a): total load inside the driver's load index
proc ::gen_nets::rule_load {total first last {unit {1.0 F}}} {
    if {$total < $first} {
        return "rule (a): total C [shown $total $unit] is below the first load index [shown $first $unit]"
    }
    if {$total > $last} {
        return "rule (a): total C [shown $total $unit] is above the last load index [shown $last $unit]"
    }
    return {}
}

# rule (b): estimated sink slews inside the receivers' slew index
proc ::gen_nets::rule_slew {low high first last {unit {1.0 s}}} {
    if {$low < $first} {
        return "rule (b): estimated sink slew [shown $low $unit] is below the first slew index [shown $first $unit]"
    }
    if {$high > $last} {
        return "rule (b): estimated sink slew [shown $high $unit] is above the last slew index [shown $last $unit]"
    }
    return {}
}

# rule (c): wire resistance against the driver's stronger edge
proc ::gen_nets::rule_ratio {wire driver limit} {
    set ratio [expr {$wire / $driver}]
    if {$ratio < $limit} {
        return [format "rule (c): wire R %.4g ohm is %.2f %% of the driver's %.4g ohm, under %.0f %%" \
            $wire [expr {100.0 * $ratio}] $driver [expr {100.0 * $limit}]]
    }
    return {}
}

# the timing group of an arc, the unconditional one where the cell also has groups with when
proc ::gen_nets::arc {cell from to sense} {
    set found {}
    foreach timing [dict get $cell timing] {
        if {[dict get $timing pin] eq $to && [dict get $timing related_pin] eq $from
                && [dict exists $timing timing_sense] && [dict get $timing timing_sense] eq $sense} {
            if {$found eq {} || ([dict exists $found when] && ![dict exists $timing when])} {
                set found $timing
            }
        }
    }
    if {$found eq {}} {
        error "[dict get $cell file]: [dict get $cell name] has no $sense arc $from -> $to"
    }
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $found $table]} {
            error "[dict get $cell file]:[dict get $found line]: arc $from -> $to of [dict get $cell name] has no $table"
        }
    }
    return $found
}

# common span of an index over the four tables of an arc
proc ::gen_nets::index_span {timing index} {
    set first -Inf
    set last Inf
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set values [dict get $timing $table $index]
        set first [expr {max($first, [lindex $values 0])}]
        set last [expr {min($last, [lindex $values end])}]
    }
    return [list $first $last]
}

# unit of a scale in SI, {scale name}; a scale with no name of its own is written out
proc ::gen_nets::unit_of {scale names base} {
    foreach {value name} $names {
        if {abs($scale - $value) <= 1e-9 * $value} {
            return [list $scale $name]
        }
    }
    return [list $scale "x [format %g $scale] $base"]
}

# limits of one driver's nets, read from the Liberty
proc ::gen_nets::limits {kit {driver_cell {}}} {
    set files [dict get $kit liberty]
    set header [::reliq::liberty::header $files]
    set time_unit [dict get $header time_unit]
    set cap_unit [dict get $header cap_unit]

    # read the driver arc
    set drivers [::reliq::kit::drivers $kit]
    if {$driver_cell eq {}} {
        set driver_cell [lindex [dict keys $drivers] 0]
    }
    if {![dict exists $drivers $driver_cell]} {
        error "kit [dict get $kit name]: $driver_cell is not one of its drivers"
    }
    set arc_spec [dict get $drivers $driver_cell]
    set driver [::reliq::liberty::cell $files $driver_cell]
    set timing [arc $driver [dict get $arc_spec from] [dict get $arc_spec to] [dict get $arc_spec sense]]
    lassign [index_span $timing index_2] load_first load_last
    set slews [dict get $timing cell_rise index_1]
    set row [expr {([llength $slews] - 1) / 2}]
    set r_rise [driver_resistance [dict get $timing cell_rise] $row $time_unit $cap_unit]
    set r_fall [driver_resistance [dict get $timing cell_fall] $row $time_unit $cap_unit]

    # read the input pin of the receiver at every sink
    set receiver [::reliq::liberty::cell $files [dict get $kit receiver]]
    set in [dict get $kit receiver_pins in]
    set out [dict get $kit receiver_pins out]
    set pin [dict get $receiver pins $in]
    set pin_cap 0.0
    foreach attribute {capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $pin $attribute]} {
            set pin_cap [expr {max($pin_cap, [dict get $pin $attribute])}]
        }
    }

    # take the slew index that every receiver of the kit covers
    set receivers [dict create [dict get $kit receiver] [dict get $kit receiver_pins]]
    if {[dict exists $kit receivers]} {
        set receivers [dict merge $receivers [dict get $kit receivers]]
    }
    set slew_first -Inf
    set slew_last Inf
    dict for {name pins} $receivers {
        set sense [expr {[dict exists $pins sense] ? [dict get $pins sense] : "negative_unate"}]
        set cell [::reliq::liberty::cell $files $name]
        lassign [index_span [arc $cell [dict get $pins in] [dict get $pins out] $sense] index_1] first last
        set slew_first [expr {max($slew_first, $first)}]
        set slew_last [expr {min($slew_last, $last)}]
    }

    # Mixed receivers must share the input and output pin names of the kit's receiver, and each
    # ties its side inputs to the state that the kit file gives it.
    set mixed [list [dict get $kit receiver]]
    set ties {}
    if {[dict exists $kit mixed_drivers] && ![dict exists $kit mixed_receivers]} {
        error "kit [dict get $kit name]: mixed_drivers without mixed_receivers"
    }
    if {[dict exists $kit mixed_receivers]} {
        set mixed [dict get $kit mixed_receivers]
        foreach name $mixed {
            if {![dict exists $receivers $name]} {
                error "kit [dict get $kit name]: mixed receiver $name is not one of its receivers"
            }
            set pins [dict get $receivers $name]
            if {[dict get $pins in] ne $in || [dict get $pins out] ne $out} {
                error "kit [dict get $kit name]: mixed receiver $name has pins [dict get $pins in] and [dict get $pins out], not $in and $out"
            }
            if {[dict exists $pins side] && [dict size [dict get $pins side]] > 0} {
                dict set ties $name [dict get $pins side]
            }
        }
    }

    # A kit without mixed_drivers mixes the nets of every driver.
    set mixes [dict exists $kit mixed_receivers]
    if {$mixes && [dict exists $kit mixed_drivers]} {
        foreach name [dict get $kit mixed_drivers] {
            if {![dict exists $drivers $name]} {
                error "kit [dict get $kit name]: mixed driver $name is not one of its drivers"
            }
        }
        set mixes [expr {$driver_cell in [dict get $kit mixed_drivers]}]
    }
    if {!$mixes} {
        set mixed [list [dict get $kit receiver]]
        set ties {}
    }

    # take the largest input pin capacitance of the mixed receivers
    set mixed_pin_cap 0.0
    foreach name $mixed {
        set pin [dict get [::reliq::liberty::cell $files $name] pins $in]
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            if {[dict exists $pin $attribute]} {
                set mixed_pin_cap [expr {max($mixed_pin_cap, [dict get $pin $attribute])}]
            }
        }
    }

    # slew thresholds give the factor from Elmore delay to a single-pole slew
    set lower [dict get $header slew_lower_threshold_pct_rise]
    set upper [dict get $header slew_upper_threshold_pct_rise]
    set factor [expr {log((100.0 - $lower) / (100.0 - $upper))}]

    set inputs {}
    dict for {name value} [dict get $driver pins] {
        if {[dict get $value direction] eq "input"} {
            lappend inputs $name
        }
    }

    # OpenSTA adds a three-state output's own capacitance to its net, so the load counts it
    set output_pin [dict get $driver pins [dict get $arc_spec to]]
    set driver_cap 0.0
    if {[dict exists $output_pin three_state] && [dict exists $output_pin capacitance]} {
        set driver_cap [expr {[dict get $output_pin capacitance] * $cap_unit}]
    }
    return [dict create header $header timing $timing \
        driver_cell $driver_cell driver_arc $arc_spec driver_output [dict get $arc_spec to] \
        receiver_cell [dict get $kit receiver] receiver_input $in receivers [dict keys $receivers] \
        time [unit_of $time_unit {1e-15 fs 1e-12 ps 1e-9 ns 1e-6 us} s] cap [unit_of $cap_unit {1e-15 fF 1e-12 pF} F] \
        load_first [expr {$load_first * $cap_unit}] load_last [expr {$load_last * $cap_unit}] \
        row $row row_slew [expr {[lindex $slews $row] * $time_unit}] \
        r_rise $r_rise r_fall $r_fall pin_cap [expr {$pin_cap * $cap_unit}] \
        slew_first [expr {$slew_first * $time_unit}] slew_last [expr {$slew_last * $time_unit}] \
        factor $factor lower $lower upper $upper driver_inputs [lsort $inputs] \
        receiver_output $out mixed $mixes mixed_receivers $mixed receiver_ties $ties \
        mixed_pin_cap [expr {$mixed_pin_cap * $cap_unit}] driver_cap $driver_cap]
}

# The limits that judge one shape. comb_mixed counts the largest pin capacitance of its mixed
# receivers, which may exceed that of the kit's receiver.
proc ::gen_nets::shape_limits {limits shape} {
    if {$shape eq "comb_mixed" && [dict get $limits mixed]} {
        dict set limits pin_cap [expr {max([dict get $limits pin_cap], [dict get $limits mixed_pin_cap])}]
    }
    return $limits
}

# figures of one net and the rules they break
proc ::gen_nets::figures {net limits resistive} {
    variable ratio_limit
    set header [dict get $limits header]
    set time_unit [dict get $header time_unit]
    set cap_unit [dict get $header cap_unit]
    set timing [dict get $limits timing]
    set pin_cap [dict get $limits pin_cap]

    set sinks [lrange [dict get $net ports] 1 end]
    set wire_cap [dict get [::reliq::netlist::totals $net] cap]
    set own [expr {[dict exists $limits driver_cap] ? [dict get $limits driver_cap] : 0.0}]
    set total [expr {$wire_cap + [llength $sinks] * $pin_cap + $own}]
    set loads {}
    foreach sink $sinks {
        dict set loads $sink $pin_cap
    }
    set elmore [::reliq::netlist::elmore $net $loads]
    set delays [lsort -real [dict values $elmore]]
    set wire_r [tcl::mathfunc::max {*}[dict values [::reliq::netlist::path_resistance $net]]]
    set r_drive [expr {min([dict get $limits r_rise], [dict get $limits r_fall])}]

    # estimate sink slews over every driver input slew and both edges
    set load [expr {$total / $cap_unit}]
    set slews {}
    foreach table {rise_transition fall_transition} {
        set loads_index [dict get $timing $table index_2]
        foreach row [dict get $timing $table values] {
            set inside [expr {$load >= [lindex $loads_index 0] && $load <= [lindex $loads_index end]}]
            if {$inside} {
                lappend slews [expr {[interpolate $loads_index $row $load] * $time_unit}]
            }
        }
    }
    set factor [dict get $limits factor]
    if {$slews eq {}} {
        set low NaN
        set high NaN
    } else {
        set slews [lsort -real $slews]
        set low [expr {hypot([lindex $slews 0], $factor * [lindex $delays 0])}]
        set high [expr {hypot([lindex $slews end], $factor * [lindex $delays end])}]
    }

    # apply the rules
    set broken {}
    set message [rule_load $total [dict get $limits load_first] [dict get $limits load_last] [dict get $limits cap]]
    if {$message ne {}} {
        lappend broken $message
    } else {
        set message [rule_slew $low $high [dict get $limits slew_first] [dict get $limits slew_last] [dict get $limits time]]
        if {$message ne {}} {
            lappend broken $message
        }
    }
    if {$resistive} {
        set message [rule_ratio $wire_r $r_drive $ratio_limit]
        if {$message ne {}} {
            lappend broken $message
        }
    }
    return [dict create total $total wire_cap $wire_cap wire_r $wire_r ratio [expr {$wire_r / $r_drive}] \
        elmore_max [lindex $delays end] slew_low $low slew_high $high broken $broken]
}

# write the three files of a net
proc ::gen_nets::write {net dir limits {shape {}}} {
    variable spef_options
    variable header
    set name [dict get $net name]
    if {$shape eq {}} {
        set shape $name
    }
    set options [dict get $spef_options $shape]
    set receivers [dict get $limits receiver_cell]
    set ties {}
    if {$shape eq "comb_mixed"} {
        set receivers [dict get $limits mixed_receivers]
        set ties [dict get $limits receiver_ties]
    }
    ::reliq::netlist::write_sp $net [file join $dir $name.sp] "$header; not read through the SPEF reader"
    ::reliq::netlist::write_spef $net [file join $dir $name.spef] [dict merge $options [dict create \
        header $header driver_cell [dict get $limits driver_cell] receiver_cell $receivers]]
    ::reliq::netlist::write_v $net [file join $dir $name.v] [dict create header $header \
        driver_cell [dict get $limits driver_cell] driver_inputs [dict get $limits driver_inputs] \
        receiver_cell $receivers receiver_output [dict get $limits receiver_output] receiver_ties $ties]
}

# print the limits and how they are found, in the Liberty's units
proc ::gen_nets::print_limits {limits} {
    set header [dict get $limits header]
    set time [dict get $limits time]
    set cap [dict get $limits cap]
    set arc [dict get $limits driver_arc]
    puts "driver [dict get $limits driver_cell], arc [dict get $arc from] -> [dict get $arc to] [dict get $arc sense]"
    puts "driver load index [shown [dict get $limits load_first] $cap] .. [shown [dict get $limits load_last] $cap];\
        input slew index of the receivers ([join [dict get $limits receivers] {, }]) [shown [dict get $limits slew_first] $time] .. [shown [dict get $limits slew_last] $time]"
    puts "driver R = (delay at last load - delay at first load) / (last load - first load), table row [dict get $limits row] (input slew [shown [dict get $limits row_slew] $time])"
    puts [format "driver R rise %.1f ohm, fall %.1f ohm; rule (c) uses the stronger edge, %.1f ohm" \
        [dict get $limits r_rise] [dict get $limits r_fall] \
        [expr {min([dict get $limits r_rise], [dict get $limits r_fall])}]]
    puts [format "sink slew estimate = hypot(driver table slew at total C, %.4f x Elmore delay), over every driver input slew and both edges; %.4f = ln((100-%g)/(100-%g)) from the Liberty slew thresholds; slew_derate_from_library %g" \
        [dict get $limits factor] [dict get $limits factor] [dict get $limits lower] [dict get $limits upper] \
        [dict get $header slew_derate_from_library]]
    puts "total C counts the receivers' largest input pin capacitance; wire R is the largest driver-to-sink path resistance"
    if {[dict get $limits mixed]} {
        set tied [lmap {cell side} [dict get $limits receiver_ties] {
            string cat "$cell " [join [lmap {pin level} $side {string cat "$pin = 1'b$level"}] {, }]
        }]
        puts "comb_mixed: sinks take [join [dict get $limits mixed_receivers] {, }] in turn[expr {$tied eq {} ? {} : ", side inputs tied: [join $tied {; }]"}];\
            its total C counts their largest input pin capacitance, [shown [dict get $limits mixed_pin_cap] [dict get $limits cap]]"
    }
    if {[dict exists $limits driver_cap] && [dict get $limits driver_cap] > 0} {
        puts "total C also counts the driver's three-state output, [shown [dict get $limits driver_cap] $cap], which OpenSTA adds to the net"
    }
    puts [format "%-18s %5s %8s %10s %9s %9s %9s %7s %10s %10s %10s %5s  %s" net sinks sections \
        "C [lindex $cap 1]" "R ohm" "Rrise" "Rfall" ratio "Elmore [lindex $time 1]" \
        "slew min" "slew max" rules result]
}

proc ::gen_nets::print_row {net figures limits rules} {
    set time [lindex [dict get $limits time] 0]
    set cap [lindex [dict get $limits cap] 0]
    set result [expr {[dict get $figures broken] eq {} ? "written" : "NOT WRITTEN"}]

    # a slew outside the driver's load index has no estimate
    set slews {}
    foreach key {slew_low slew_high} {
        set value [dict get $figures $key]
        lappend slews [expr {[string is double -strict $value] && $value == $value ? [format %.4g [expr {$value / $time}]] : "none"}]
    }
    puts [format "%-18s %5d %8d %10.4g %9.1f %9.1f %9.1f %6.1f%% %10.4g %10s %10s %5s  %s" \
        [dict get $net name] [expr {[llength [dict get $net ports]] - 1}] [llength [dict get $net res]] \
        [expr {[dict get $figures total] / $cap}] [dict get $figures wire_r] \
        [dict get $limits r_rise] [dict get $limits r_fall] [expr {100.0 * [dict get $figures ratio]}] \
        [expr {[dict get $figures elmore_max] / $time}] {*}$slews $rules $result]
}

# write the case nets of a kit, one set for each of its drivers
proc ::gen_nets::main_cases {kit_name dir} {
    variable state
    variable seed
    set kit [::reliq::kit::load $kit_name]
    set header [::reliq::liberty::header [dict get $kit liberty]]
    set layers [layers [dict get $kit setrc] [dict get $header cap_unit] [dict get $header res_unit]]
    if {$dir eq {}} {
        set dir [::reliq::paths::file cases $kit_name]
    }
    file mkdir $dir

    puts "gen_nets: kit $kit_name, seed $seed, pi sections of at most $::gen_nets::section_um um, into $dir"
    puts "wire R and C per um from [dict get $kit setrc], read in the units of the kit's Liberty"
    dict for {layer values} $layers {
        puts [format "layer %-7s %.4g ohm/um %.4g fF/um" $layer [dict get $values res] [expr {[dict get $values cap] * 1e15}]]
    }

    set failed {}
    foreach driver [dict keys [::reliq::kit::drivers $kit]] {
        set state $seed
        set limits [limits $kit $driver]
        set sizes {signal 1.0 resistive 1.0}
        if {[dict exists $kit net_sizes $driver]} {
            set sizes [dict merge $sizes [dict get $kit net_sizes $driver]]
        }
        set suffix [expr {[dict exists $sizes suffix] ? "_[dict get $sizes suffix]" : ""}]
        puts ""
        puts "gen_nets: nets of $driver, wire lengths times [dict get $sizes signal] on [dict get $kit signal_layer] and [dict get $sizes resistive] on [dict get $kit resistive_layer][expr {$suffix ne {} ? ", names ending in $suffix" : ""}]"
        print_limits $limits

        set output [dict get $limits driver_output]
        set input [dict get $limits receiver_input]
        dict for {shape wires} [cases $kit $sizes [dict get $limits mixed]] {
            lassign $wires sinks wires
            set name $shape$suffix
            set net [build $name $sinks $wires $layers u $output $input]
            set resistive [expr {$shape in {line_long inline}}]
            set figures [figures $net [shape_limits $limits $shape] $resistive]
            print_row $net $figures $limits [expr {$resistive ? "abc" : "ab"}]
            if {[dict get $figures broken] ne {}} {
                foreach message [dict get $figures broken] {
                    puts "  $name: $message"
                }
                lappend failed $name
                continue
            }
            write $net $dir $limits $shape
        }

        # size the coupled pair with its coupling grounded as load
        set case [coupled_case $kit $layers [dict get $sizes signal] $suffix $output $input]
        set nets [coupled_nets $case]
        set broken 0
        foreach net $nets {
            set figures [figures [grounded $net] $limits 0]
            print_row $net $figures $limits ab
            foreach message [dict get $figures broken] {
                puts "  [dict get $net name]: $message"
                set broken 1
            }
        }
        set coupling 0.0
        foreach entry [dict get $case couplings] {
            set coupling [expr {$coupling + [lindex $entry 2]}]
        }
        puts "coupled_a$suffix, coupled_b$suffix: [llength [dict get $case couplings]] coupling capacitors,\
            [shown $coupling [dict get $limits cap]] in all, counted in C as grounded at each net's own node"
        if {$broken} {
            lappend failed coupled_a$suffix coupled_b$suffix
        } else {
            write_coupled $nets $dir $limits $suffix
        }
    }

    if {$failed ne {}} {
        puts "gen_nets: nets not written: [join $failed {, }]"
        return 1
    }
    return 0
}

# write one large random tree
proc ::gen_nets::main_big {nodes dir kit_name} {
    variable state
    variable seed
    set state $seed
    if {![string is integer -strict $nodes] || $nodes < 10} {
        error "gen_nets: --big needs a node count of at least 10, got '$nodes'"
    }
    set kit [::reliq::kit::load $kit_name]
    set header [::reliq::liberty::header [dict get $kit liberty]]
    set layers [layers [dict get $kit setrc] [dict get $header cap_unit] [dict get $header res_unit]]
    set limits [limits $kit]
    file mkdir $dir

    puts "gen_nets: big tree of about $nodes nodes, 4 sinks, seed $seed, on [dict get $kit resistive_layer] into $dir"
    print_limits $limits
    set net [big_net $nodes [dict get $kit resistive_layer] $layers]
    set figures [figures $net $limits 0]
    print_row $net $figures $limits ab
    if {[dict get $figures broken] ne {}} {
        foreach message [dict get $figures broken] {
            puts "  big: $message"
        }
        return 1
    }
    write $net $dir $limits
    return 0
}

proc ::gen_nets::usage {} {
    puts stderr "usage: tclsh tools/gen_nets.tcl ?--out DIR? KIT"
    puts stderr "       tclsh tools/gen_nets.tcl --big NODES DIR ?KIT?"
    exit 2
}

# parse arguments
proc ::gen_nets::main {arguments} {
    if {[lindex $arguments 0] eq "--big"} {
        if {[llength $arguments] < 3 || [llength $arguments] > 4} {
            usage
        }
        lassign $arguments flag nodes dir kit_name
        if {$kit_name eq {}} {
            set kit_name sky130hd
        }
        return [main_big $nodes $dir $kit_name]
    }
    set dir {}
    if {[lindex $arguments 0] eq "--out"} {
        if {[llength $arguments] != 3} {
            usage
        }
        set dir [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        usage
    }
    return [main_cases [lindex $arguments 0] $dir]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::gen_nets::main $::argv} code]} {
        puts stderr "gen_nets: $code"
        exit 1
    }
    exit $code
}
