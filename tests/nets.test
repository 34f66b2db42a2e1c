# Case nets, netlist writers and readers, sizing rules

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error skip}
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-nets-[pid]]
file mkdir $temporary
configure -tmpdir $temporary
source [file join $::home tools gen_nets.tcl]

set kit_name sky130hd
set cases [::reliq::paths::file cases $kit_name]
set work [file join $temporary work]
file mkdir $work

# a name through the name map, or an error naming the line
proc unmap {file line map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name whole key rest]} {
        if {![dict exists $map $key]} {
            error "$file:$line: name map index $key is not defined"
        }
        return [dict get $map $key]$rest
    }
    return $name
}

# net name -> SPEF file, from the *D_NET lines of every SPEF of a folder
proc dnet_files {dir} {
    set result {}
    foreach file [lsort [glob -nocomplain -directory $dir *.spef]] {
        set channel [open $file r]
        set lines [split [read $channel] \n]
        close $channel
        set map {}
        set section {}
        set line 0
        foreach text $lines {
            incr line
            set fields [regexp -all -inline {\S+} [regsub {//.*$} $text {}]]
            if {$fields eq {}} {
                continue
            }
            set key [lindex $fields 0]
            if {$key eq "*NAME_MAP"} {
                set section map
                continue
            }
            if {$section eq "map" && [regexp {^\*[0-9]+$} $key]} {
                if {[llength $fields] != 2} {
                    error "$file:$line: name map entry not understood"
                }
                dict set map $key [lindex $fields 1]
                continue
            }
            set section {}
            if {$key eq "*D_NET"} {
                if {[llength $fields] < 3} {
                    error "$file:$line: *D_NET needs a net name and a total capacitance"
                }
                set name [unmap $file $line $map [lindex $fields 1]]
                if {[dict exists $result $name]} {
                    error "$file:$line: net $name is also in [dict get $result $name]"
                }
                dict set result $name $file
            }
        }
    }
    if {[dict size $result] == 0} {
        error "$dir: no *D_NET in any SPEF file"
    }
    return $result
}

set files [dnet_files $cases]
set nets [dict keys $files]

# one net of a SPEF file through the project reader
proc read_spef {file net} {
    foreach description [::reliq::spef::read $file] {
        if {[dict get $description name] eq $net} {
            return $description
        }
    }
    error "$file: the SPEF reader returns no net $net"
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# files of a folder as a dict name -> text
proc folder {dir} {
    set result {}
    foreach file [lsort [glob -nocomplain -directory $dir *]] {
        set channel [open $file r]
        dict set result [file tail $file] [read $channel]
        close $channel
    }
    return $result
}

puts "nets: committed cases"
test cases-list {every case net is committed} -body {
    set nets
} -result {comb comb_ebufn comb_mixed coupled_a coupled_b coupled_a_ebufn coupled_b_ebufn fork fork_ebufn inline inline_ebufn line_long line_long_ebufn line_short line_short_ebufn near_far near_far_ebufn tree_r1 tree_r1_ebufn tree_r2 tree_r2_ebufn two_pin two_pin_ebufn}
test cases-paths-nets {the project's net list is the *D_NET list} -body {
    ::reliq::paths::nets $kit_name
} -result $nets

test dnet-files-garbled {a *D_NET line without its total} -body {
    set dir [file join $work garbled_dnet]
    file mkdir $dir
    set channel [open [file join $dir bad.spef] w]
    puts $channel "*SPEF \"IEEE 1481-1998\"\n*D_NET x\n*END"
    close $channel
    dnet_files $dir
} -returnCodes error -match glob -result {*bad.spef:2: *D_NET needs a net name and a total capacitance}
test dnet-files-index {a *D_NET name through an undefined name map index} -body {
    set dir [file join $work index_dnet]
    file mkdir $dir
    set channel [open [file join $dir bad.spef] w]
    puts $channel "*NAME_MAP\n*1 x\n*D_NET *2 1.0\n*END"
    close $channel
    dnet_files $dir
} -returnCodes error -match glob -result {*bad.spef:3: name map index *2 is not defined}
test dnet-files-empty {a folder with no SPEF} -body {
    set dir [file join $work empty_dnet]
    file mkdir $dir
    dnet_files $dir
} -returnCodes error -match glob -result {*empty_dnet: no \*D_NET in any SPEF file}

foreach net $nets {
    test totals-$net "$net.sp and the SPEF hold the same R and C" -body {
        set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
        set spef [read_spef [dict get $files $net] $net]
        set a [::reliq::netlist::totals $sp]
        set b [::reliq::netlist::totals $spef]
        list [dict get $sp name] [dict get $spef name] [expr {[dict get $sp pins] eq [dict get $spef pins]}] \
            [same [dict get $a res] [dict get $b res]] [same [dict get $a cap] [dict get $b cap]] \
            [expr {[llength [dict get $sp res]] == [llength [dict get $spef res]]}] \
            [expr {[llength [dict get $sp cap]] == [llength [dict get $spef cap]]}]
    } -result [list $net $net 1 1 1 1 1]
}

test cases-units {both C units, both R units and name maps in use} -body {
    set found {}
    foreach net $nets {
        set channel [open [::reliq::paths::file spef $kit_name $net] r]
        set text [read $channel]
        close $channel
        regexp {\*C_UNIT 1 (\S+)} $text whole c
        regexp {\*R_UNIT 1 (\S+)} $text whole r
        dict incr found $c
        dict incr found $r
        if {[string first *NAME_MAP $text] >= 0} {
            dict incr found map
        }
    }
    list [dict exists $found FF] [dict exists $found PF] [dict exists $found OHM] [dict exists $found KOHM] \
        [expr {[dict get $found map] >= 2}]
} -result {1 1 1 1 1}

test cases-two-pin {two_pin has one resistor and no internal node} -body {
    set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name two_pin]]
    list [dict get $sp res] [lsort [lmap element [dict get $sp cap] {lindex $element 0}]]
} -match glob -result {{{u0_Y u1_A * *}} {u0_Y u1_A}}

test cases-inline {inline has sink u1_A on the route to u2_A} -body {
    set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name inline]]
    set path [::reliq::netlist::path_resistance $sp]
    set near [dict get $path u1_A]
    set far [expr {[dict get $path u2_A] - $near}]
    set neighbours 0
    foreach element [dict get $sp res] {
        if {"u1_A" in [lrange $element 0 1]} {
            incr neighbours
        }
    }
    list $neighbours [expr {$far > 3.0 * $near}]
} -result {2 1}

puts "nets: coupled case"

# coupling entries of every net of a SPEF file: net -> {{first second value line} ...} in the file's units
proc coupling_entries {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set map {}
    set section {}
    set net {}
    set result {}
    set line 0
    foreach text $lines {
        incr line
        set fields [regexp -all -inline {\S+} [regsub {//.*$} $text {}]]
        if {$fields eq {}} {
            continue
        }
        set key [lindex $fields 0]
        switch -- $key {
            *NAME_MAP - *CONN - *CAP - *RES - *END {
                set section $key
                continue
            }
            *D_NET {
                set net [unmap $file $line $map [lindex $fields 1]]
                dict set result $net {}
                continue
            }
        }
        if {$section eq "*NAME_MAP" && [llength $fields] == 2} {
            dict set map $key [lindex $fields 1]
        } elseif {$section eq "*CAP" && [llength $fields] == 4} {
            lassign $fields id first second value
            if {![string is double -strict $value]} {
                error "$file:$line: coupling value '$value' is not a number"
            }
            dict lappend result $net [list [unmap $file $line $map $first] [unmap $file $line $map $second] $value $line]
        }
    }
    return $result
}

set coupled_spef [file join $cases coupled.spef]
test coupled-files {the coupled case holds two nets in one SPEF and one Verilog} -body {
    list [dict get $files coupled_a] [dict get $files coupled_b] \
        [file exists [file join $cases coupled.v]] [file exists [file join $cases coupled_a.sp]] \
        [file exists [file join $cases coupled_b.sp]]
} -result [list $coupled_spef $coupled_spef 1 1 1]

test coupled-fields {coupled_a lists its own node first, coupled_b second; each capacitor in both nets} -body {
    set entries [coupling_entries $coupled_spef]
    set own_first {}
    set own_second {}
    foreach net {coupled_a coupled_b} {
        foreach entry [dict get $entries $net] {
            lassign $entry first second
            dict lappend own_first $net [string match $net:* $first]
            dict lappend own_second $net [string match $net:* $second]
        }
    }
    set pairs_a [lmap entry [dict get $entries coupled_a] {lrange $entry 0 2}]
    set pairs_b [lmap entry [dict get $entries coupled_b] {lrange $entry 0 2}]
    list [llength $pairs_a] [lsort -unique [dict get $own_first coupled_a]] \
        [lsort -unique [dict get $own_second coupled_b]] [expr {$pairs_a eq $pairs_b}] \
        [lindex $pairs_a 3 1]
} -result {11 1 1 1 coupled_b:4}

test coupled-name-map {coupled_a goes through the name map and coupled_b does not} -body {
    set channel [open $coupled_spef r]
    set text [read $channel]
    close $channel
    list [regexp {\n\*1 coupled_a\n} $text] [regexp {\n\*D_NET \*1 } $text] [regexp {\n\*D_NET coupled_b } $text]
} -result {1 1 1}

test coupled-size {total coupling between half and twice each net's ground capacitance} -body {
    set channel [open $coupled_spef r]
    set text [read $channel]
    close $channel
    if {![regexp {\*C_UNIT 1 (FF|PF)} $text whole unit]} {
        error "$coupled_spef: no *C_UNIT of 1 FF or 1 PF"
    }
    set spef_scale [dict get {FF 1e-15 PF 1e-12} $unit]
    set entries [coupling_entries $coupled_spef]
    set result {}
    foreach net {coupled_a coupled_b} {
        set coupling 0.0
        foreach entry [dict get $entries $net] {
            set coupling [expr {$coupling + [lindex $entry 2] * $spef_scale}]
        }
        set total [dict get [::reliq::netlist::totals [::reliq::netlist::read_sp [file join $cases $net.sp]]] cap]
        set ground [expr {$total - $coupling}]
        puts [format "nets: %s ground %.3f fF, coupling %.3f fF" $net [expr {$ground * 1e15}] [expr {$coupling * 1e15}]]
        lappend result [expr {$coupling > 0.5 * $ground && $coupling < 2.0 * $ground}]
    }
    set result
} -result {1 1}

# The reader must ground each coupling entry at this net's own node, whichever field it is in,
# and keep every other net's nodes out of the description.
foreach net $nets {
    test reader-nodes-$net "the SPEF reader puts $net's capacitance on the nodes $net.sp does" -body {
        set description [read_spef [dict get $files $net] $net]
        set outside {}
        set nodes [concat [lmap element [dict get $description res] {lrange $element 0 1}] \
            [lmap element [dict get $description cap] {lindex $element 0}]]
        foreach node [concat {*}$nodes] {
            foreach other $nets {
                if {$other ne $net && [string match $other:* $node]} {
                    lappend outside $node
                }
            }
        }

        # compare the grounded capacitance of every node
        set read {}
        foreach element [dict get $description cap] {
            lassign $element node value
            if {[regexp "^$net:(\[0-9\]+)\$" $node whole number]} {
                set node n$number
            } else {
                set node [::reliq::netlist::port_node $node]
            }
            dict set read $node [expr {[dict exists $read $node] ? [dict get $read $node] + $value : $value}]
        }
        set written {}
        foreach element [dict get [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]] cap] {
            lassign $element node value
            dict set written $node [expr {[dict exists $written $node] ? [dict get $written $node] + $value : $value}]
        }
        set differ {}
        foreach node [lsort -unique [concat [dict keys $read] [dict keys $written]]] {
            if {![dict exists $read $node] || ![dict exists $written $node]
                    || ![same [dict get $read $node] [dict get $written $node]]} {
                lappend differ $node
            }
        }
        list [lsort -unique $outside] $differ
    } -result {{} {}}
}

puts "nets: generator"
test generator-deterministic {two runs write equal files} -body {
    set one [file join $work one]
    set two [file join $work two]
    exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --out $one $kit_name
    exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --out $two $kit_name
    set a [folder $one]
    set b [folder $two]
    list [dict size $a] [expr {$a eq $b}]
} -result {65 1}

test generator-committed {committed cases match a fresh run, file for file} -body {
    set fresh [folder [file join $work one]]
    set committed [folder $cases]
    set differ {}
    foreach name [lsort -unique [concat [dict keys $fresh] [dict keys $committed]]] {
        if {![dict exists $committed $name] || ![dict exists $fresh $name]
                || [dict get $committed $name] ne [dict get $fresh $name]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test generator-headers {every file says which tool wrote it} -body {
    set missing {}
    dict for {name text} [folder [file join $work one]] {
        if {![string match "*written by tools/gen_nets.tcl*" [lindex [split $text \n] 0]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test generator-sections {at least 10 sections per 100 um} -body {
    list [expr {100.0 / $::gen_nets::section_um >= 10}] \
        [expr {[llength [dict get [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name line_long]] res]] >= 8}]
} -result {1 1}

test generator-layers {setRC.tcl layer values in SI} -body {
    set kit [::reliq::kit::load $kit_name]
    set layers [::gen_nets::layers [dict get $kit setrc]]
    list [same [dict get $layers li1 res] 71.76] [same [dict get $layers li1 cap] 1.499e-16]
} -result {1 1}

test generator-layers-garbled {garbled set_layer_rc value} -body {
    ::gen_nets::layers [scratch bad_rc.tcl "set_layer_rc -layer met1 -capacitance 1.7x-04 -resistance 8.9e-04\n"]
} -returnCodes error -match glob -result {*bad_rc.tcl:1: set_layer_rc value '1.7x-04' is not a positive number}

test generator-big {big tree of about 2000 nodes with four sinks} -body {
    set dir [file join $work big]
    exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --big 2000 $dir $kit_name
    set sp [::reliq::netlist::read_sp [file join $dir big.sp]]
    list [llength [dict get $sp ports]] [expr {abs([llength [dict get $sp cap]] - 2000) <= 10}]
} -result {5 1}

puts "nets: sizing rules"
set limits [::gen_nets::limits [::reliq::kit::load $kit_name]]
set first [dict get $limits load_first]
set last [dict get $limits load_last]
set slew_first [dict get $limits slew_first]
set slew_last [dict get $limits slew_last]

# The generator interpolates the driver's slew table along the load axis only; every input
# slew row is taken as it is, so the slew axis needs no interpolation.
puts "nets: slew table interpolation"
test interpolate-off-grid {between the first two points} -body {
    ::gen_nets::interpolate {1.0 2.0 4.0} {10.0 30.0 20.0} 1.5
} -result 20.0
test interpolate-last-interval {inside the last interval, on a falling segment} -body {
    ::gen_nets::interpolate {1.0 2.0 4.0} {10.0 30.0 20.0} 3.0
} -result 25.0
test interpolate-on-grid {on an inner point and on both ends} -body {
    lmap x {1.0 2.0 4.0} {::gen_nets::interpolate {1.0 2.0 4.0} {10.0 30.0 20.0} $x}
} -result {10.0 30.0 20.0}
test interpolate-rows-differ {each row of a table whose corners all differ gives its own value} -body {
    set table {{0.10 0.30 0.70} {0.20 0.50 1.10} {0.40 0.90 1.90}}
    lmap row $table {format %.4f [::gen_nets::interpolate {0.001 0.004 0.016} $row 0.010]}
} -result {0.5000 0.8000 1.4000}
test interpolate-outside {outside the index on either side is an error} -body {
    list [catch {::gen_nets::interpolate {1.0 2.0 4.0} {10.0 30.0 20.0} 0.999}] \
        [catch {::gen_nets::interpolate {1.0 2.0 4.0} {10.0 30.0 20.0} 4.001}]
} -result {1 1}

test rule-load-above {total C just above the last load index} -body {
    ::gen_nets::rule_load [expr {$last * 1.000001}] $first $last
} -match glob -result {rule (a): * above the last load index *}
test rule-load-below {total C just below the first load index} -body {
    ::gen_nets::rule_load [expr {$first * 0.999999}] $first $last
} -match glob -result {rule (a): * below the first load index *}
test rule-load-inside {total C at both ends of the index} -body {
    list [::gen_nets::rule_load $first $first $last] [::gen_nets::rule_load $last $first $last]
} -result {{} {}}
test rule-slew-above {estimated slew just above the last slew index} -body {
    ::gen_nets::rule_slew $slew_first [expr {$slew_last * 1.000001}] $slew_first $slew_last
} -match glob -result {rule (b): * above the last slew index *}
test rule-slew-below {estimated slew just below the first slew index} -body {
    ::gen_nets::rule_slew [expr {$slew_first * 0.999999}] $slew_last $slew_first $slew_last
} -match glob -result {rule (b): * below the first slew index *}
test rule-ratio-under {wire R just under 20 % of the driver} -body {
    ::gen_nets::rule_ratio [expr {0.2 * 20000.0 * 0.999999}] 20000.0 0.2
} -match glob -result {rule (c): * under 20 %}
test rule-ratio-at {wire R at 20 % of the driver} -body {
    ::gen_nets::rule_ratio [expr {0.2 * 20000.0}] 20000.0 0.2
} -result {}

test driver-resistance {slope of a table row in ohms} -body {
    set table {index_2 {1.0 2.0 3.0} values {{9.0 9.0 9.0} {1.0 4.0 5.0}}}
    same [::gen_nets::driver_resistance $table 1 1e-9 1e-12] 2000.0
} -result 1
test driver-resistance-sky130 {mux2i_1 rise and fall resistance} -body {
    list [expr {[dict get $limits r_rise] > [dict get $limits r_fall]}] [dict get $limits row]
} -result {1 3}

test index-span-order {common index span with tables in both orders} -body {
    set wide {index_1 {0.01 5.0}}
    set narrow {index_1 {0.02 4.0}}
    set a [dict create cell_rise $wide cell_fall $narrow rise_transition $wide fall_transition $wide]
    set b [dict create cell_rise $narrow cell_fall $wide rise_transition $wide fall_transition $wide]
    list [::gen_nets::index_span $a index_1] [::gen_nets::index_span $b index_1]
} -result {{0.02 4.0} {0.02 4.0}}

test figures-too-long {a met1 line past the load index is refused} -body {
    set kit [::reliq::kit::load $kit_name]
    set layers [::gen_nets::layers [dict get $kit setrc]]
    set net [::gen_nets::build long_met1 1 {{drv s1 met1 200}} $layers]
    dict get [::gen_nets::figures $net $limits 0] broken
} -match glob -result {{rule (a): * above the last load index *}}
test figures-not-resistive {a met1 line short of rule (c) is refused} -body {
    set kit [::reliq::kit::load $kit_name]
    set layers [::gen_nets::layers [dict get $kit setrc]]
    set net [::gen_nets::build short_met1 1 {{drv s1 met1 50}} $layers]
    dict get [::gen_nets::figures $net $limits 1] broken
} -match glob -result {{rule (c): *}}
test figures-order {worst sink found with the sinks in both orders} -body {
    set kit [::reliq::kit::load $kit_name]
    set layers [::gen_nets::layers [dict get $kit setrc]]
    set a [::gen_nets::build order 2 {{drv j1 li1 5} {j1 s1 li1 5} {j1 s2 li1 40}} $layers]
    set b [::gen_nets::build order 2 {{drv j1 li1 5} {j1 s1 li1 40} {j1 s2 li1 5}} $layers]
    set fa [::gen_nets::figures $a $limits 0]
    set fb [::gen_nets::figures $b $limits 0]
    list [same [dict get $fa wire_r] [dict get $fb wire_r]] [same [dict get $fa elmore_max] [dict get $fb elmore_max]] \
        [same [dict get $fa slew_high] [dict get $fb slew_high]] [same [dict get $fa slew_low] [dict get $fb slew_low]] \
        [same [dict get $fa wire_r] [expr {45 * 71.76}]]
} -result {1 1 1 1 1}

puts "nets: Elmore delay"
set fork_net {name f ports {u0_Y u1_A u2_A} pins {u0:Y u1:A u2:A}
    res {{u0_Y n1 10.0} {n1 u1_A 20.0} {n1 u2_A 30.0}}
    cap {{n1 1e-15} {u1_A 2e-15} {u2_A 3e-15} {u0_Y 5e-15}}}
test elmore-fork {Elmore delay of a fork by hand} -body {
    set e [::reliq::netlist::elmore $fork_net]
    list [same [dict get $e u1_A] 1.0e-13] [same [dict get $e u2_A] 1.5e-13]
} -result {1 1}
test elmore-swapped {Elmore delay with the sinks in the other order} -body {
    set net [dict replace $fork_net ports {u0_Y u2_A u1_A} pins {u0:Y u2:A u1:A}]
    set e [::reliq::netlist::elmore $net]
    list [dict keys $e] [same [dict get $e u1_A] 1.0e-13] [same [dict get $e u2_A] 1.5e-13]
} -result {{u2_A u1_A} 1 1}
test elmore-loads {pin loads add to the Elmore delay} -body {
    set e [::reliq::netlist::elmore $fork_net {u1_A 1e-15}]
    list [same [dict get $e u1_A] [expr {1.0e-13 + 30 * 1e-15}]] [same [dict get $e u2_A] [expr {1.5e-13 + 10 * 1e-15}]]
} -result {1 1}
test elmore-loop {a resistor loop is refused} -body {
    ::reliq::netlist::elmore [dict replace $fork_net res {{u0_Y n1 10.0} {n1 u1_A 20.0} {n1 u2_A 30.0} {u1_A u2_A 5.0}}]
} -returnCodes error -match glob -result {*loop*}
test elmore-floating {a capacitor on a node no resistor reaches} -body {
    ::reliq::netlist::elmore [dict replace $fork_net cap {{n9 1e-15}}]
} -returnCodes error -match glob -result {*node n9 has no resistor path*}
test path-resistance {driver to sink resistance} -body {
    ::reliq::netlist::path_resistance $fork_net
} -result {u1_A 30.0 u2_A 40.0}

puts "nets: writers and read_sp"
test roundtrip-names {internal nodes without n numbers are renamed n#1, n#2, which no port name can reach} -body {
    set net [dict replace $fork_net res {{u0_Y mid 10.0} {mid u1_A 20.0} {mid u2_A 30.0}} \
        cap {{mid 1e-15} {u1_A 2e-15}}]
    set file [file join $work names.sp]
    ::reliq::netlist::write_sp $net $file "test net"
    set back [::reliq::netlist::read_sp $file]
    list [dict get $back ports] [dict get $back pins] [lmap e [dict get $back res] {lrange $e 0 2}] \
        [lmap e [dict get $back cap] {lrange $e 0 1}]
} -result {{u0_Y u1_A u2_A} {u0:Y u1:A u2:A} {{u0_Y n#1 10.0} {n#1 u1_A 20.0} {n#1 u2_A 30.0}} {{n#1 1e-15} {u1_A 2e-15}}}
test write-spef-unit {unknown SPEF unit is refused} -body {
    ::reliq::netlist::write_spef $fork_net [file join $work bad.spef] {c_unit NF driver_cell d receiver_cell r}
} -returnCodes error -match glob -result {*c_unit 'NF'*}
test write-spef-option {unknown writer option is refused} -body {
    ::reliq::netlist::write_spef $fork_net [file join $work bad.spef] {c_units FF driver_cell d receiver_cell r}
} -returnCodes error -match glob -result {write_spef: unknown option c_units*}
test write-verilog-keyword {a net named as a Verilog keyword is escaped} -body {
    set file [file join $work fork.v]
    ::reliq::netlist::write_v [dict replace $fork_net name fork] $file \
        {driver_cell d driver_inputs {A} receiver_cell r receiver_output Y}
    set channel [open $file r]
    set text [read $channel]
    close $channel
    list [string match "*module \\\\fork  (*" $text] [string match "*wire \\\\fork ;*" $text]
} -result {1 1}


# two small nets coupled at their n1 nodes
set pair_f [dict replace $fork_net coupling {{n1 g n1 2e-15 1}}]
set pair_g {name g ports {v0_Y v1_A} pins {v0:Y v1:A} res {{v0_Y n1 10.0} {n1 v1_A 20.0}}
    cap {{n1 1e-15}} coupling {{n1 f n1 2e-15 2}}}
set pair_options {design pair c_unit FF r_unit OHM name_map f driver_cell d receiver_cell r}
test write-spef-pair {two nets in one file, each coupling entry in both, own node in its field} -body {
    set file [file join $work pair.spef]
    ::reliq::netlist::write_spef_nets [list $pair_f $pair_g] $file $pair_options
    set channel [open $file r]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\d+ \*1:1 g:1 2$} $text] [regexp -line {^\*D_NET \*1 13$} $text] \
        [regexp -line {^\*D_NET g 3$} $text] [regexp -line {^\*1 f$} $text] [regexp -line {^\*2 u0$} $text]
} -result {2 1 1 1 1}
test write-spef-pair-back {a coupling capacitor that the other net does not list back} -body {
    ::reliq::netlist::write_spef_nets [list $pair_f [dict remove $pair_g coupling]] [file join $work bad.spef] $pair_options
} -returnCodes error -result {net f: coupling capacitor n1 to g n1 is not listed back by g}
test write-spef-pair-value {a coupling capacitor listed back with another value} -body {
    ::reliq::netlist::write_spef_nets [list $pair_f [dict replace $pair_g coupling {{n1 f n1 3e-15 2}}]] \
        [file join $work bad.spef] $pair_options
} -returnCodes error -result {net f: coupling capacitor n1 to g n1 is not listed back by g}
test write-spef-pair-outside {a coupling capacitor to a net not in the file} -body {
    ::reliq::netlist::write_spef_nets [list $pair_f] [file join $work bad.spef] $pair_options
} -returnCodes error -result {net f: coupling capacitor on n1 goes to net g, which is not in the file}
test write-spef-pair-field {a coupling entry whose own node is in field 3} -body {
    ::reliq::netlist::write_spef_nets [list [dict replace $pair_f coupling {{n1 g n1 2e-15 3}}] $pair_g] \
        [file join $work bad.spef] $pair_options
} -returnCodes error -result {net f: coupling entry on n1 has field '3', not 1 or 2}
test write-spef-pair-node {a coupling capacitor on a node the net does not have} -body {
    ::reliq::netlist::write_spef_nets [list [dict replace $pair_f coupling {{n7 g n1 2e-15 1}}] \
        [dict replace $pair_g coupling {{n1 f n7 2e-15 2}}]] [file join $work bad.spef] $pair_options
} -returnCodes error -result {net f: coupling capacitor on n7, which is no node of the net}
test write-spef-pair-instance {an instance on both nets} -body {
    ::reliq::netlist::write_spef_nets [list $pair_f [dict replace $pair_g pins {u0:Y v1:A}]] \
        [file join $work bad.spef] $pair_options
} -returnCodes error -result {write_spef: instance u0 is on nets f and g}
test write-spef-name-map {a single net's name_map must be a boolean} -body {
    ::reliq::netlist::write_spef $fork_net [file join $work bad.spef] {name_map {f g} driver_cell d receiver_cell r}
} -returnCodes error -result {write_spef: name_map 'f g' is not a boolean}
test write-v-pair {two nets in one module, the driver inputs prefixed by instance} -body {
    set file [file join $work pair.v]
    ::reliq::netlist::write_v_nets [list $pair_f $pair_g] $file \
        {module pair driver_cell d driver_inputs {A} receiver_cell r receiver_output Y}
    set channel [open $file r]
    set text [read $channel]
    close $channel
    list [string match "*module pair (u0_A, v0_A, u1_Y, u2_Y, v1_Y);*" $text] \
        [string match "*d v0 (.A(v0_A), .Y(g));*" $text] [string match "*r v1 (.A(g), .Y(v1_Y));*" $text]
} -result {1 1 1}
test write-v-pair-instance {an instance on both nets} -body {
    ::reliq::netlist::write_v_nets [list $pair_f [dict replace $pair_g pins {u0:Y v1:A}]] [file join $work bad.v] \
        {module pair driver_cell d driver_inputs {A} receiver_cell r receiver_output Y}
} -returnCodes error -result {write_v: instance u0 is on nets f and g}

set good "* t\n.subckt t u0_Y u1_A\nR1 u0_Y n1 10\nC1 n1 0 1f\nR2 n1 u1_A 5\n.ends t\n"
test read-sp-suffix {SPICE scale suffixes} -body {
    set back [::reliq::netlist::read_sp [scratch good.sp $good]]
    list [same [lindex [dict get $back cap] 0 1] 1e-15] [lindex [dict get $back res] 1 3]
} -result {1 5}
foreach {name text result} {
    garbled "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 10\nL1 u0_Y u1_A 1n\n.ends t\n"
        {*garbled.sp:4: 'L1 u0_Y u1_A 1n' is not an R, C or tie line of four fields}
    value "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 1.2q\n.ends t\n"
        {*value.sp:3: value '1.2q' of R1 is not a number}
    floating_cap "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 10\nC1 u0_Y u1_A 1f\n.ends t\n"
        {*floating_cap.sp:4: capacitor C1 is not grounded*}
    no_ends "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 10\n"
        {*no_ends.sp:4: .subckt t has no .ends}
    outside "R1 u0_Y u1_A 10\n.subckt t u0_Y u1_A\n.ends t\n"
        {*outside.sp:1: 'R1 u0_Y u1_A 10' is outside the .subckt}
    twice "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 10\nr1 u0_Y u1_A 10\n.ends t\n"
        {*twice.sp:4: element r1 is named again (first on line 3)}
    unused "* t\n.subckt t u0_Y u1_A u2_A\nR1 u0_Y u1_A 10\n.ends t\n"
        {*unused.sp:2: port u2_A of t connects to nothing}
    zero "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 0\n.ends t\n"
        {*zero.sp:3: resistor R1 has value 0.0, not above zero}
    continuation "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A\n+ 10\n.ends t\n"
        {*continuation.sp:3: 'R1 u0_Y u1_A' is not an R, C or tie line of four fields}
    empty "* t\n"
        {*empty.sp:2: no .subckt}
} {
    test read-sp-$name "read_sp refuses $name" -body {
        ::reliq::netlist::read_sp [scratch $name.sp $text]
    } -returnCodes error -match glob -result $result
}
test read-sp-missing {no such file} -body {
    ::reliq::netlist::read_sp [file join $work none.sp]
} -returnCodes error -match glob -result {*none.sp: cannot read the netlist}

puts "nets: OpenSTA reads every case"

# Each figure comes from OpenSTA's Tcl API and is printed as one Tcl list a line. OpenSTA 3.1.0
# has no Tcl command for the capacitance of one parasitic node, so the Elmore delay to each
# load, which depends on where every capacitor sits, stands in for the pin nodes' share.
set sta_procs {
proc reliq_figures {name} {
    set scene [sta::cmd_scene]
    set net [sta::find_net $name]
    if {$net eq "NULL"} {
        puts [list missing $name]
        return
    }
    foreach what {capacitance wire_capacitance pin_capacitance} {
        foreach min_max {min max} {
            puts [list figure $name $what $min_max [$net $what $scene $min_max]]
        }
    }
    set drivers {}
    set loads {}
    foreach pin [sta::net_pins $net] {
        set port [$pin liberty_port]
        puts [list pin $name [get_full_name $pin] [$pin is_driver] \
            [$port capacitance $scene min] [$port capacitance $scene max]]
        if {[$pin is_driver]} {
            lappend drivers $pin
        } else {
            lappend loads $pin
        }
    }
    foreach driver $drivers {
        foreach load $loads {
            foreach rf {rise fall} {
                puts [list elmore $name [get_full_name $load] $rf [sta::find_elmore $driver $load $rf max]]
            }
        }
    }
}
}

# run sta on designs {design verilog spef nets} and return its output
proc run_sta {name designs} {
    global sta_procs kit_name work
    set sta [auto_execok sta]
    if {$sta eq {}} {
        error "sta is not on PATH"
    }
    set kit [::reliq::kit::load $kit_name]
    set script [list "read_liberty [dict get $kit liberty]" $sta_procs]
    foreach entry $designs {
        lassign $entry design verilog spef design_nets

        # refuse a SPEF that its netlist does not hold
        set agreed [::reliq::netlist::agree $spef $verilog [dict get $kit liberty] $design]
        puts "nets: [file tail $spef] agrees with [file tail $verilog]: [dict get $agreed nets] nets, [dict get $agreed pins] pins"

        lappend script "puts \"== $design\"" \
            "read_verilog $verilog" \
            "link_design $design" \
            "read_spef $spef" \
            "report_parasitic_annotation -report_unannotated"
        foreach net $design_nets {
            lappend script [list reliq_figures $net]
        }
    }
    set file [file join $work $name.tcl]
    set channel [open $file w]
    puts $channel [join $script \n]
    close $channel
    if {[catch {exec {*}$sta -no_init -no_splash -exit $file 2>@1} output]} {
        error "sta failed on $file: $output"
    }
    return $output
}

# figures of sta's output: net -> figure, pins and elmore dicts
proc sta_figures {output} {
    set result {}
    set line 0
    foreach text [split $output \n] {
        incr line
        set kind [lindex [regexp -inline {^\S+} $text] 0]
        if {$kind ni {figure pin elmore missing}} {
            continue
        }
        if {[catch {llength $text} count]} {
            error "sta output line $line is not a Tcl list: $text"
        }
        set sizes {figure 5 pin 6 elmore 5 missing 2}
        if {$count != [dict get $sizes $kind]} {
            error "sta output line $line not understood: $text"
        }
        set net [lindex $text 1]
        set values [lrange $text [expr {$kind eq "pin" ? 4 : [dict get $sizes $kind] - 1}] end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "sta output line $line: '$value' is not a number: $text"
            }
        }
        switch -- $kind {
            figure {
                lassign $text kind net what min_max value
                dict set result $net figure $what,$min_max $value
            }
            pin {
                lassign $text kind net pin driver low high
                dict set result $net pins $pin [list $driver $low $high]
            }
            elmore {
                lassign $text kind net load rf value
                dict set result $net elmore $load,$rf $value
            }
            missing {
                dict set result $net missing 1
            }
        }
    }
    return $result
}

# equal to 1e-6 relative
proc agrees {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

# one figure of a net, or a problem
proc figure {figures net key} {
    if {![dict exists $figures $net figure $key]} {
        return -code error "$net: OpenSTA gives no [string map {, { }} $key]"
    }
    return [dict get $figures $net figure $key]
}

# OpenSTA's wire capacitance, min and max, against a total in farads
proc check_wire {figures net total what} {
    set problems {}
    foreach min_max {min max} {
        if {[catch {figure $figures $net wire_capacitance,$min_max} value]} {
            lappend problems $value
            continue
        }
        if {![agrees $value $total]} {
            lappend problems [format "%s: OpenSTA wire capacitance %s %.7g fF, %s %.7g fF" \
                $net $min_max [expr {$value * 1e15}] $what [expr {$total * 1e15}]]
        }
    }
    return $problems
}

# RELIQ's Liberty capacitance of a cell pin, {rise fall} in farads
proc liberty_pin {cell pin} {
    global kit_name liberty_pins
    if {![info exists liberty_pins]} {
        set liberty_pins {}
    }
    if {![dict exists $liberty_pins $cell $pin]} {
        set liberty [dict get [::reliq::kit::load $kit_name] liberty]
        set unit [dict get [::reliq::liberty::header $liberty] cap_unit]
        set pins [dict get [::reliq::liberty::cell $liberty $cell] pins]
        if {![dict exists $pins $pin]} {
            error "$liberty: cell $cell has no pin $pin"
        }
        set values [dict get $pins $pin]
        set result {}
        foreach edge {rise fall} {
            if {[dict exists $values ${edge}_capacitance]} {
                set value [dict get $values ${edge}_capacitance]
            } elseif {[dict exists $values capacitance]} {
                set value [dict get $values capacitance]
            } else {
                set value 0.0
            }
            lappend result [expr {$value * $unit}]
        }
        dict set liberty_pins $cell $pin $result
    }
    return [dict get $liberty_pins $cell $pin]
}

# rise and fall Liberty capacitance of every pin of a NET.sp description, each of the cell
# that the net's NET.v places there
proc pin_caps {sp} {
    global kit_name
    set cellOf [::reliq::qa::case_cells [::reliq::paths::file verilog $kit_name [dict get $sp name]]]
    set result {}
    foreach pin [dict get $sp pins] {
        lassign [split $pin :] instance name
        dict set result $pin [liberty_pin [dict get $cellOf $instance] $name]
    }
    return $result
}

# least and greatest of the rise and fall sums of {rise fall} pairs
proc edge_range {caps} {
    set rise 0.0
    set fall 0.0
    foreach pair $caps {
        set rise [expr {$rise + [lindex $pair 0]}]
        set fall [expr {$fall + [lindex $pair 1]}]
    }
    return [list [expr {min($rise, $fall)}] [expr {max($rise, $fall)}]]
}

# each pin's Liberty capacitance and the net's pin and total capacitance
proc check_pins {figures net sp} {
    set problems {}
    if {![dict exists $figures $net pins]} {
        return [list "$net: OpenSTA lists no pin"]
    }
    set sta_pins [dict get $figures $net pins]
    set caps [pin_caps $sp]
    set expected [lmap pin [dict get $sp pins] {string map {: /} $pin}]
    if {[lsort [dict keys $sta_pins]] ne [lsort $expected]} {
        return [list "$net: OpenSTA pins [lsort [dict keys $sta_pins]], $net.sp pins [lsort $expected]"]
    }

    # compare pin by pin
    foreach pin [dict get $sp pins] {
        lassign [dict get $sta_pins [string map {: /} $pin]] driver low high
        lassign [dict get $caps $pin] rise fall
        if {$driver != ($pin eq [lindex [dict get $sp pins] 0])} {
            lappend problems "$net: OpenSTA driver flag of $pin is $driver"
        }
        if {![agrees $low [expr {min($rise, $fall)}]] || ![agrees $high [expr {max($rise, $fall)}]]} {
            lappend problems [format "%s: pin %s OpenSTA %.7g .. %.7g fF, Liberty read by RELIQ %.7g .. %.7g fF" \
                $net $pin [expr {$low * 1e15}] [expr {$high * 1e15}] \
                [expr {min($rise, $fall) * 1e15}] [expr {max($rise, $fall) * 1e15}]]
        }
    }

    # compare the net's sums, the worse edge for max and the better for min
    set wire [dict get [::reliq::netlist::totals $sp] cap]
    foreach min_max {min max} pins [edge_range [dict values $caps]] {
        foreach what {pin_capacitance capacitance} value [list $pins [expr {$wire + $pins}]] {
            if {[catch {figure $figures $net $what,$min_max} sta_value]} {
                lappend problems $sta_value
            } elseif {![agrees $sta_value $value]} {
                lappend problems [format "%s: OpenSTA %s %s %.7g fF, RELIQ %.7g fF" \
                    $net $what $min_max [expr {$sta_value * 1e15}] [expr {$value * 1e15}]]
            }
        }
    }
    return $problems
}

# OpenSTA's Elmore delay to each load against NET.sp with the loads' Liberty capacitance
proc check_elmore {figures net sp} {
    set problems {}
    set caps [pin_caps $sp]
    foreach rf {rise fall} column {0 1} {
        set loads {}
        foreach port [lrange [dict get $sp ports] 1 end] pin [lrange [dict get $sp pins] 1 end] {
            dict set loads $port [lindex [dict get $caps $pin] $column]
        }
        set delays [::reliq::netlist::elmore $sp $loads]
        foreach port [lrange [dict get $sp ports] 1 end] pin [lrange [dict get $sp pins] 1 end] {
            set key [string map {: /} $pin],$rf
            if {![dict exists $figures $net elmore $key]} {
                lappend problems "$net: OpenSTA gives no $rf Elmore delay to $pin"
                continue
            }
            set value [dict get $figures $net elmore $key]
            if {![agrees $value [dict get $delays $port]]} {
                lappend problems [format "%s: %s Elmore delay to %s OpenSTA %.7g ps, %s.sp %.7g ps" \
                    $net $rf $pin [expr {$value * 1e12}] $net [expr {[dict get $delays $port] * 1e12}]]
            }
        }
    }
    return $problems
}

# designs of the committed cases, one a SPEF file
set designs {}
foreach spef [lsort -unique [dict values $files]] {
    set design_nets {}
    dict for {net file} $files {
        if {$file eq $spef} {
            lappend design_nets $net
        }
    }
    set design [file rootname [file tail $spef]]
    lappend designs [list $design [file rootname $spef].v $spef $design_nets]
}

test sta-reads {sta reads each case's Verilog and SPEF with the Liberty, with no warning} -body {
    set output [run_sta cases $designs]
    set ::sta_output $output
    set problems {}
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }

    # check each design section
    set sections {}
    set current {}
    foreach line [split $output \n] {
        if {[regexp {^== (\S+)$} $line whole current]} {
            dict set sections $current {}
        } elseif {$current ne {}} {
            dict append sections $current $line\n
        }
    }
    foreach entry $designs {
        lassign $entry design verilog spef design_nets
        if {![dict exists $sections $design]} {
            lappend problems "$design: no report"
            continue
        }
        set section \n[dict get $sections $design]
        foreach net $design_nets {
            set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
            set driver [string map {: /} [lindex [dict get $sp pins] 0]]
            if {[string first "\n $driver\n" $section] >= 0} {
                lappend problems "$net: driver $driver is not annotated"
            }
        }
    }
    set problems
} -result {}

set figures {}
if {[info exists sta_output] && [catch {sta_figures $sta_output} figures]} {
    puts "nets: sta output not understood: $figures"
    set figures {}
}

puts "nets: OpenSTA capacitance against NET.sp, the SPEF reader and the Liberty"
foreach net $nets {
    test sta-wire-$net "OpenSTA's wire capacitance of $net against $net.sp" -body {
        set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
        set total [dict get [::reliq::netlist::totals $sp] cap]
        if {[dict exists $figures $net figure]} {
            puts [format "nets: %-10s OpenSTA wire %.6f fF, pin %.6f .. %.6f fF, total %.6f .. %.6f fF; %s.sp %.6f fF" $net \
                [expr {[dict get $figures $net figure wire_capacitance,max] * 1e15}] \
                [expr {[dict get $figures $net figure pin_capacitance,min] * 1e15}] \
                [expr {[dict get $figures $net figure pin_capacitance,max] * 1e15}] \
                [expr {[dict get $figures $net figure capacitance,min] * 1e15}] \
                [expr {[dict get $figures $net figure capacitance,max] * 1e15}] $net [expr {$total * 1e15}]]
        }
        check_wire $figures $net $total "$net.sp holds"
    } -result {}
    test sta-reader-$net "OpenSTA's wire capacitance of $net against the SPEF reader" -body {
        set description [read_spef [dict get $files $net] $net]
        check_wire $figures $net [dict get [::reliq::netlist::totals $description] cap] "the SPEF reader gives"
    } -result {}
    test sta-pins-$net "OpenSTA's pin capacitance of $net against the Liberty read by RELIQ" -body {
        check_pins $figures $net [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
    } -result {}
    test sta-elmore-$net "OpenSTA's Elmore delays of $net against $net.sp" -body {
        check_elmore $figures $net [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
    } -result {}
}

# copy a SPEF with every coupling value scaled, the *D_NET totals following
proc scale_coupling {from to factor} {
    set channel [open $from r]
    set lines [split [read $channel] \n]
    close $channel
    set section {}
    set dnet -1
    set added {}
    set k -1
    foreach text $lines {
        incr k
        set fields [regexp -all -inline {\S+} $text]
        set key [lindex $fields 0]
        if {$key eq "*D_NET"} {
            set dnet $k
            dict set added $k 0.0
        }
        if {[string match {\**} $key]} {
            set section $key
            continue
        }
        if {$section eq "*CAP" && [llength $fields] == 4} {
            lassign $fields id first second value
            set scaled [format %.10g [expr {$value * $factor}]]
            dict set added $dnet [expr {[dict get $added $dnet] + $scaled - $value}]
            lset lines $k "$id $first $second $scaled"
        }
    }
    dict for {k extra} $added {
        lassign [lindex $lines $k] key name total
        lset lines $k [format "*D_NET %s %.10g" $name [expr {$total + $extra}]]
    }
    set channel [open $to w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# every comparison of the coupled pair on a copy of coupled.spef with the coupling scaled
proc coupled_copy {factor} {
    global cases work kit_name
    set copy [file join $work coupled_x$factor.spef]
    scale_coupling [file join $cases coupled.spef] $copy $factor
    set figures [sta_figures [run_sta coupled_x$factor [list [list coupled [file join $cases coupled.v] $copy {coupled_a coupled_b}]]]]
    set result {}
    foreach net {coupled_a coupled_b} {
        set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
        set total [dict get [::reliq::netlist::totals $sp] cap]
        set problems [check_wire $figures $net $total "$net.sp holds"]
        if {[catch {read_spef $copy $net} description]} {
            lappend problems "$net: the SPEF reader fails: $description"
        } else {
            set read [dict get [::reliq::netlist::totals $description] cap]
            if {![agrees $read $total]} {
                lappend problems [format "%s: the SPEF reader gives %.7g fF, %s.sp holds %.7g fF" \
                    $net [expr {$read * 1e15}] $net [expr {$total * 1e15}]]
            }
        }
        lappend problems {*}[check_elmore $figures $net $sp]
        foreach problem $problems {
            puts "nets: coupling x$factor: $problem"
        }
        dict set result $net [llength $problems]
    }
    return $result
}

test sta-coupling-copy {a copy of coupled.spef with the coupling unchanged passes} -body {
    coupled_copy 1
} -result {coupled_a 0 coupled_b 0}

# Doubled coupling must break the wire capacitance (min and max), the reader's total and the
# Elmore delays (two loads and two edges on coupled_a, one load on coupled_b).
test sta-coupling-doubled {a copy of coupled.spef with every coupling value doubled fails} -body {
    coupled_copy 2
} -result {coupled_a 7 coupled_b 5}

test sta-netlist-disagrees {a SPEF run against the netlist of another case is refused before sta runs} -body {
    run_sta mismatch [list [list two_pin [file join $cases two_pin.v] [file join $cases fork.spef] fork]]
} -returnCodes error -match glob -result {*/fork.spef:22: pin u2:A of net fork names instance u2, which module two_pin of */two_pin.v does not hold}

puts "nets: comparison limits and bad input"
test agrees-limit {1e-6 relative, just inside and just past, in both orders} -body {
    list [agrees 1.0 1.00000099] [agrees 1.00000099 1.0] [agrees 1.0 1.00000101] [agrees 1.00000101 1.0] [agrees 0.0 0.0]
} -result {1 1 0 0 1}
test edge-range-order {the worse edge is found with rise and with fall the larger} -body {
    list [edge_range {{1.0 2.0} {1.0 2.0}}] [edge_range {{2.0 1.0} {2.0 1.0}}] [edge_range {{2.0 1.0} {1.0 3.0}}]
} -result {{2.0 4.0} {2.0 4.0} {3.0 4.0}}
test check-wire-missing {a net OpenSTA gives no figure for} -body {
    check_wire {} nonet 1e-15 "nonet.sp holds"
} -result {{nonet: OpenSTA gives no wire_capacitance min} {nonet: OpenSTA gives no wire_capacitance max}}
test check-wire-both-orders {a wire capacitance above and below the total} -body {
    set low [dict create n [dict create figure {wire_capacitance,min 1.0e-15 wire_capacitance,max 1.0e-15}]]
    list [llength [check_wire $low n 1.00000101e-15 x]] [llength [check_wire $low n 0.99999899e-15 x]] \
        [llength [check_wire $low n 1.00000099e-15 x]]
} -result {2 2 0}
test sta-figures-garbled {a figure line with a field missing} -body {
    sta_figures "figure coupled_a wire_capacitance max"
} -returnCodes error -result {sta output line 1 not understood: figure coupled_a wire_capacitance max}
test sta-figures-number {a figure that is not a number} -body {
    sta_figures "== coupled\nelmore coupled_a a1/A rise {}"
} -returnCodes error -match glob -result {sta output line 2: '' is not a number*}
test check-pins-missing {a net OpenSTA lists no pin of} -body {
    check_pins {} nonet [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name fork]]
} -result {{nonet: OpenSTA lists no pin}}

file delete -force $temporary
finish
