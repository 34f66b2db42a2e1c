# Case nets, netlist writers and readers, sizing rules

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error skip}
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-nets-[pid]]
file mkdir $temporary
configure -tmpdir $temporary
source [file join $::home tools gen_nets.tcl]

set kit_name sky130hd
set cases [::reliq::paths::file cases $kit_name]
set nets [::reliq::paths::nets $kit_name]
set work [file join $temporary work]
file mkdir $work

# read a SPEF through the project reader, or a small local one
proc read_spef {file} {
    if {[info commands ::reliq::spef::read] ne {}} {
        return [lindex [::reliq::spef::read $file] 0]
    }
    set scale {FF 1e-15 PF 1e-12 OHM 1.0 KOHM 1e3}
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set map {}
    set section {}
    set net [dict create pins {} res {} cap {}]
    set line 0
    foreach text $lines {
        incr line
        set fields [regexp -all -inline {\S+} [regsub {//.*$} $text {}]]
        if {$fields eq {}} {
            continue
        }
        set key [lindex $fields 0]
        switch -- $key {
            *C_UNIT { set c_scale [expr {[lindex $fields 1] * [dict get $scale [lindex $fields 2]]}]; continue }
            *R_UNIT { set r_scale [expr {[lindex $fields 1] * [dict get $scale [lindex $fields 2]]}]; continue }
            *NAME_MAP - *CONN - *CAP - *RES { set section $key; continue }
            *D_NET { dict set net name [unmap $map [lindex $fields 1]]; set section {}; continue }
            *END { set section {}; continue }
        }
        switch -- $section {
            *NAME_MAP { dict set map [lindex $fields 0] [lindex $fields 1] }
            *CONN { dict lappend net pins [unmap $map [lindex $fields 1]] }
            *CAP {
                if {[llength $fields] != 3} {
                    error "$file:$line: capacitor entry not understood"
                }
                dict lappend net cap [list [unmap $map [lindex $fields 1]] [expr {[lindex $fields 2] * $c_scale}]]
            }
            *RES {
                if {[llength $fields] != 4} {
                    error "$file:$line: resistor entry not understood"
                }
                dict lappend net res [list [unmap $map [lindex $fields 1]] [unmap $map [lindex $fields 2]] \
                    [expr {[lindex $fields 3] * $r_scale}]]
            }
        }
    }
    return $net
}

proc unmap {map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name whole key rest] && [dict exists $map $key]} {
        return [dict get $map $key]$rest
    }
    return $name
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
} -result {comb fork inline line_long line_short near_far tree_r1 tree_r2 two_pin}

foreach net $nets {
    test totals-$net "$net.sp and $net.spef hold the same R and C" -body {
        set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]
        set spef [read_spef [::reliq::paths::file spef $kit_name $net]]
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

puts "nets: generator"
test generator-deterministic {two runs write equal files} -body {
    set one [file join $work one]
    set two [file join $work two]
    exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --out $one $kit_name
    exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --out $two $kit_name
    set a [folder $one]
    set b [folder $two]
    list [dict size $a] [expr {$a eq $b}]
} -result {27 1}

test generator-committed {committed cases match a fresh run} -body {
    set fresh [folder [file join $work one]]
    set committed {}
    foreach net $nets {
        foreach ext {sp spef v} {
            set channel [open [file join $cases $net.$ext] r]
            dict set committed $net.$ext [read $channel]
            close $channel
        }
    }
    set differ {}
    dict for {name text} $fresh {
        if {![dict exists $committed $name] || [dict get $committed $name] ne $text} {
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
test roundtrip-names {internal nodes without n numbers are renamed n1, n2} -body {
    set net [dict replace $fork_net res {{u0_Y mid 10.0} {mid u1_A 20.0} {mid u2_A 30.0}} \
        cap {{mid 1e-15} {u1_A 2e-15}}]
    set file [file join $work names.sp]
    ::reliq::netlist::write_sp $net $file "test net"
    set back [::reliq::netlist::read_sp $file]
    list [dict get $back ports] [dict get $back pins] [lmap e [dict get $back res] {lrange $e 0 2}] \
        [lmap e [dict get $back cap] {lrange $e 0 1}]
} -result {{u0_Y u1_A u2_A} {u0:Y u1:A u2:A} {{u0_Y n1 10.0} {n1 u1_A 20.0} {n1 u2_A 30.0}} {{n1 1e-15} {u1_A 2e-15}}}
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

set good "* t\n.subckt t u0_Y u1_A\nR1 u0_Y n1 10\nC1 n1 0 1f\nR2 n1 u1_A 5\n.ends t\n"
test read-sp-suffix {SPICE scale suffixes} -body {
    set back [::reliq::netlist::read_sp [scratch good.sp $good]]
    list [same [lindex [dict get $back cap] 0 1] 1e-15] [lindex [dict get $back res] 1 3]
} -result {1 5}
foreach {name text result} {
    garbled "* t\n.subckt t u0_Y u1_A\nR1 u0_Y u1_A 10\nL1 u0_Y u1_A 1n\n.ends t\n"
        {*garbled.sp:4: 'L1 u0_Y u1_A 1n' is not an R or C line of four fields}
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
        {*continuation.sp:3: 'R1 u0_Y u1_A' is not an R or C line of four fields}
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
test sta-reads {sta reads each NET.v and NET.spef with the Liberty, with no warning} -body {
    set sta [auto_execok sta]
    if {$sta eq {}} {
        error "sta is not on PATH"
    }
    set kit [::reliq::kit::load $kit_name]
    set script [list "read_liberty [dict get $kit liberty]"]
    foreach net $nets {
        lappend script "puts \"== $net\"" \
            "read_verilog [::reliq::paths::file verilog $kit_name $net]" \
            "link_design $net" \
            "read_spef [::reliq::paths::file spef $kit_name $net]" \
            "report_parasitic_annotation -report_unannotated" \
            "report_net -digits 7 $net"
    }
    set file [file join $work sta.tcl]
    set channel [open $file w]
    puts $channel [join $script \n]
    close $channel
    if {[catch {exec {*}$sta -no_init -no_splash -exit $file 2>@1} output]} {
        error "sta failed: $output"
    }

    # check each net section
    set problems {}
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }
    set sections {}
    set current {}
    foreach line [split $output \n] {
        if {[regexp {^== (\S+)$} $line whole current]} {
            dict set sections $current {}
        } elseif {$current ne {}} {
            dict append sections $current $line\n
        }
    }
    foreach net $nets {
        if {![dict exists $sections $net]} {
            lappend problems "$net: no report"
            continue
        }
        set section \n[dict get $sections $net]
        if {[regexp {\n u0/Y\n} $section]} {
            lappend problems "$net: driver u0/Y is not annotated"
        }
        if {![regexp {Wire capacitance: ([0-9.]+)} $section whole wire]} {
            lappend problems "$net: no wire capacitance"
            continue
        }
        set total [dict get [::reliq::netlist::totals [::reliq::netlist::read_sp [::reliq::paths::file spice $kit_name $net]]] cap]
        if {abs($wire * 1e-12 - $total) > 1e-19} {
            lappend problems "$net: sta wire capacitance $wire pF, the netlist holds $total F"
        }
    }
    set problems
} -result {}

file delete -force $temporary
finish
