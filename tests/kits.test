# Case nets of sg13g2 and ASAP7

source [file join [file dirname [info script]] helpers.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-kits-[pid]]
file mkdir $work
configure -tmpdir $work
source [file join $::home tools gen_nets.tcl]

set kits {sg13g2 asap7}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# files of a folder as a dict name -> text
proc folder {dir} {
    set result {}
    foreach file [lsort [glob -nocomplain -directory $dir *]] {
        dict set result [file tail $file] [read_text $file]
    }
    return $result
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# limits of every driver of a kit, computed once
proc kit_limits {name} {
    global limits_cache
    if {![info exists limits_cache($name)]} {
        set kit [::reliq::kit::load $name]
        set limits_cache($name) {}
        foreach driver [dict keys [::reliq::kit::drivers $kit]] {
            dict set limits_cache($name) $driver [::gen_nets::limits $kit $driver]
        }
    }
    return $limits_cache($name)
}

puts "kits: the generator writes the committed nets"
foreach name $kits {
    test generator-$name "a fresh run of tools/gen_nets.tcl $name writes the committed files, file for file" -body {
        set fresh [file join $work fresh_$name]
        set output [exec [info nameofexecutable] [file join $::home tools gen_nets.tcl] --out $fresh $name]
        set new [folder $fresh]
        set committed [folder [::reliq::paths::file cases $name]]
        set differ {}
        foreach file [lsort -unique [concat [dict keys $new] [dict keys $committed]]] {
            if {![dict exists $committed $file] || ![dict exists $new $file]
                    || [dict get $committed $file] ne [dict get $new $file]} {
                lappend differ $file
            }
        }
        list [expr {[dict size $new] > 20}] $differ [regexp {NOT WRITTEN} $output]
    } -result {1 {} 0}
}

puts "kits: every net is sized for its driver"
foreach name $kits {
    set kit [::reliq::kit::load $name]
    set files [::reliq::paths::net_files $name]

    test driver-named-$name "$name: each NET.v names one of the kit's drivers, and its nets carry that driver's suffix" -body {
        set problems {}
        dict for {net spef} $files {
            set driver [::reliq::paths::driver_of $name $net]
            set sizes [expr {[dict exists $kit net_sizes $driver] ? [dict get $kit net_sizes $driver] : {}}]
            set suffix [expr {[dict exists $sizes suffix] ? "_[dict get $sizes suffix]" : ""}]
            if {![string match *$suffix $net]} {
                lappend problems "$net: driver $driver, suffix $suffix"
            }
        }
        set problems
    } -result {}

    test distinct-$name "$name: nets of different drivers are distinct nets" -body {
        set drivers {}
        foreach driver [dict keys [::reliq::kit::drivers $kit]] {
            dict set drivers $driver [::reliq::paths::driver_nets $name $driver]
        }
        set shared {}
        foreach {a nets_a} $drivers {
            foreach {b nets_b} $drivers {
                if {$a ne $b} {
                    lappend shared {*}[lmap net $nets_a {expr {$net in $nets_b ? $net : [continue]}}]
                }
            }
        }
        set counted 0
        foreach {driver nets} $drivers {
            incr counted [llength $nets]
        }
        list [expr {$counted == [dict size $files]}] [lmap {driver nets} $drivers {expr {[llength $nets] > 0}}] $shared
    } -result [list 1 [lrepeat [dict size [::reliq::kit::drivers $kit]] 1] {}]

    test rules-$name "$name: every committed net keeps its load and sink slews inside the indices, and each driver has a net of 20 % or more" -body {
        set problems {}
        set best {}
        dict for {net spef} $files {
            set driver [::reliq::paths::driver_of $name $net]
            set limits [dict get [kit_limits $name] $driver]
            set shape [expr {[string match comb_mixed* $net] ? "comb_mixed" : $net}]
            set figures [::gen_nets::figures [::reliq::netlist::read_sp [::reliq::paths::file spice $name $net]] \
                [::gen_nets::shape_limits $limits $shape] 0]
            foreach message [dict get $figures broken] {
                lappend problems "$net: $message"
            }
            if {![dict exists $best $driver] || [dict get $figures ratio] > [dict get $best $driver]} {
                dict set best $driver [dict get $figures ratio]
            }
        }
        dict for {driver ratio} $best {
            puts [format "kits: %s %s: most resistive net %.1f %% of the driver's stronger edge" $name $driver [expr {100.0 * $ratio}]]
            if {$ratio < 0.2} {
                lappend problems "$driver: no net of 20 % or more"
            }
        }
        list [dict size $best] $problems
    } -result [list [dict size [::reliq::kit::drivers $kit]] {}]
}

test driver-of {the driver of a net, of sky130hd's one driver and of each sg13g2 driver} -body {
    list [::reliq::paths::driver_of sky130hd coupled_b] [::reliq::paths::driver_of sg13g2 fork_a221oi] \
        [::reliq::paths::driver_of sg13g2 coupled_b_buf8] [llength [::reliq::paths::driver_nets sg13g2 sg13g2_buf_8]] \
        [::reliq::paths::driver_nets asap7 sg13g2_buf_8]
} -result {sky130_fd_sc_hd__mux2i_1 sg13g2_a221oi_1 sg13g2_buf_8 11 {}}
test driver-of-none {a NET.v that instantiates none of the drivers, or two of them} -body {
    set none [scratch none.v "module none (A, u1_Y);\n  sg13g2_inv_1 u1 (.A(A), .Y(u1_Y));\nendmodule\n"]
    set two [scratch two.v "module two (A, B);\n  sg13g2_buf_8 u0 (.A(A), .X(n));\n  sg13g2_a221oi_1 v0 (.A1(B), .Y(m));\nendmodule\n"]
    set drivers {sg13g2_a221oi_1 sg13g2_buf_8}
    list [catch {::reliq::paths::verilog_driver $none $drivers} one] $one [catch {::reliq::paths::verilog_driver $two $drivers} two] $two
} -result [list 1 "[file join $work reliq-tests none.v]: instantiates 0 of the drivers sg13g2_a221oi_1, sg13g2_buf_8, not one" \
    1 "[file join $work reliq-tests two.v]: instantiates 2 of the drivers sg13g2_a221oi_1, sg13g2_buf_8, not one"]

test units-sg13g2 {sg13g2 nets use both C_UNIT 1 PF and 1 FF, and both R units} -body {
    set found {}
    foreach file [::reliq::paths::spef_files sg13g2] {
        set text [read_text $file]
        regexp {\*C_UNIT 1 (\S+)} $text -> c
        regexp {\*R_UNIT 1 (\S+)} $text -> r
        dict incr found $c
        dict incr found $r
    }
    lsort [dict keys $found]
} -result {FF KOHM OHM PF}

test pins-buf8 {the nets of sg13g2_buf_8 connect its output X, the others Y} -body {
    list [regexp {sg13g2_buf_8 u0 \(\.A\(A\), \.X\(line_long_buf8\)\);} [read_text [::reliq::paths::file verilog sg13g2 line_long_buf8]]] \
        [regexp {\*I \*\d+:X O \*D sg13g2_buf_8} [read_text [::reliq::paths::file spef sg13g2 coupled_a_buf8]]] \
        [lindex [dict get [::reliq::netlist::read_sp [::reliq::paths::file spice sg13g2 line_long_a221oi]] ports] 0]
} -result {1 1 u0_Y}

puts "kits: units, thresholds and wire values of the new kits"
test limits-units {ASAP7 limits in ps, fF and 10-90 %; sg13g2 in ns, pF and 20-80 %} -body {
    set a [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    set s [dict get [kit_limits sg13g2] sg13g2_a221oi_1]
    list [dict get $a time] [dict get $a cap] [format %.4f [dict get $a factor]] [format %.4g [expr {[dict get $a slew_last] * 1e12}]] \
        [dict get $s time] [dict get $s cap] [format %.4f [dict get $s factor]] [format %.4g [expr {[dict get $s slew_last] * 1e9}]]
} -result {{1e-12 ps} {1e-15 fF} 2.1972 320 {1e-9 ns} {1e-12 pF} 1.3863 2.507}
test limits-receivers {the slew index is the span that both receivers cover} -body {
    lsort [dict get [dict get [kit_limits sg13g2] sg13g2_buf_8] receivers]
} -result {sg13g2_inv_1 sg13g2_nand2_1}
test limits-stronger-edge {the a221oi_1 and buf_8 resistances, rise above fall} -body {
    set a [dict get [kit_limits sg13g2] sg13g2_a221oi_1]
    set b [dict get [kit_limits sg13g2] sg13g2_buf_8]
    list [expr {[dict get $a r_rise] > [dict get $a r_fall]}] [expr {[dict get $b r_rise] > [dict get $b r_fall]}] \
        [expr {[dict get $a r_fall] > 10 * [dict get $b r_fall]}]
} -result {1 1 1}
test limits-unconditional {a221oi_1's arc is its unconditional group, not one of its when groups} -body {
    dict exists [dict get [kit_limits sg13g2] sg13g2_a221oi_1] timing when
} -result 0
test limits-not-a-driver {limits of a cell that is not one of the kit's drivers} -body {
    ::gen_nets::limits [::reliq::kit::load sg13g2] sg13g2_inv_1
} -returnCodes error -result {kit sg13g2: sg13g2_inv_1 is not one of its drivers}

test limits-mixed {comb_mixed of ASAP7 takes INVx1 and NAND2xp5 in turn, B of NAND2xp5 tied high} -body {
    set a [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    list [dict get $a mixed] [dict get $a mixed_receivers] [dict get $a receiver_ties]
} -result {1 {INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL} {NAND2xp5_ASAP7_75t_SL {B 1}}}
test limits-mixed-drivers {on sg13g2 only a221oi_1's nets mix inv_1 and nand2_1, and buf_8's keep inv_1} -body {
    set a [dict get [kit_limits sg13g2] sg13g2_a221oi_1]
    set b [dict get [kit_limits sg13g2] sg13g2_buf_8]
    list [dict get $a mixed] [dict get $a mixed_receivers] [dict get $a receiver_ties] \
        [dict get $b mixed] [dict get $b mixed_receivers] [dict get $b receiver_ties]
} -result {1 {sg13g2_inv_1 sg13g2_nand2_1} {sg13g2_nand2_1 {B 1}} 0 sg13g2_inv_1 {}}
test limits-mixed-sky130hd {on sky130hd only mux2i_1's nets mix inv_1 and nand2_1, and ebufn_4's keep inv_1} -body {
    set kit [::reliq::kit::load sky130hd]
    set m [::gen_nets::limits $kit sky130_fd_sc_hd__mux2i_1]
    set e [::gen_nets::limits $kit sky130_fd_sc_hd__ebufn_4]
    list [dict get $m mixed] [dict get $m mixed_receivers] [dict get $m receiver_ties] \
        [dict get $e mixed] [dict get $e mixed_receivers] [dict get $e receiver_ties]
} -result {1 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {sky130_fd_sc_hd__nand2_1 {B 1}} 0 sky130_fd_sc_hd__inv_1 {}}
test limits-mixed-pin-cap {comb_mixed counts the larger pin of nand2_1 on sky130hd and of INVx1 on ASAP7, and other shapes keep the receiver's} -body {
    set kit [::reliq::kit::load sky130hd]
    set m [::gen_nets::limits $kit sky130_fd_sc_hd__mux2i_1]
    set a [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    lmap value [list [dict get $m pin_cap] [dict get [::gen_nets::shape_limits $m comb_mixed] pin_cap] \
        [dict get [::gen_nets::shape_limits $m comb] pin_cap] [dict get [::gen_nets::shape_limits $a comb_mixed] pin_cap]] {
        format %.6g [expr {$value * 1e15}]
    }
} -result {1.955 1.967 1.955 0.618235}
test limits-mixed-unknown-driver {a mixed driver that is not one of the kit's drivers} -body {
    set kit [dict replace [::reliq::kit::load sg13g2] mixed_drivers {sg13g2_a221oi_1 sg13g2_inv_1}]
    ::gen_nets::limits $kit sg13g2_buf_8
} -returnCodes error -result {kit sg13g2: mixed driver sg13g2_inv_1 is not one of its drivers}
test limits-mixed-drivers-alone {mixed drivers without mixed receivers} -body {
    set kit [dict remove [::reliq::kit::load sg13g2] mixed_receivers]
    ::gen_nets::limits $kit
} -returnCodes error -result {kit sg13g2: mixed_drivers without mixed_receivers}
test limits-mixed-unknown {a mixed receiver that is not one of the kit's receivers} -body {
    set kit [dict replace [::reliq::kit::load asap7] mixed_receivers {INVx1_ASAP7_75t_SL INVx2_ASAP7_75t_SL}]
    ::gen_nets::limits $kit
} -returnCodes error -result {kit asap7: mixed receiver INVx2_ASAP7_75t_SL is not one of its receivers}
test limits-mixed-pins {a mixed receiver whose pins differ from the kit's receiver} -body {
    set kit [::reliq::kit::load asap7]
    dict set kit receivers NAND2xp5_ASAP7_75t_SL in B
    dict set kit receivers NAND2xp5_ASAP7_75t_SL side {A 1}
    ::gen_nets::limits $kit
} -returnCodes error -result {kit asap7: mixed receiver NAND2xp5_ASAP7_75t_SL has pins B and Y, not A and Y}

test layers-units {setRC values in each platform's Liberty units, and the set_wire_rc signal wire} -body {
    set a [::gen_nets::layers [dict get [::reliq::kit::load asap7] setrc] 1e-15 1e3]
    set s [::gen_nets::layers [dict get [::reliq::kit::load sg13g2] setrc] 1e-12 1e3]
    list [same [dict get $a M2 res] 46.2311] [same [dict get $a M2 cap] 1.84542e-16] \
        [same [dict get $a signal res] 32.3151] [same [dict get $a signal cap] 1.73323e-16] \
        [same [dict get $s Metal2 res] 2.53519] [same [dict get $s Metal2 cap] 1.69121e-16] \
        [same [dict get $s signal res] 2.07259] [dict get $s signal line]
} -result {1 1 1 1 1 1 1 8}
test layers-alias {set_wire_rc -signal -layer names a layer's values} -body {
    set s [::gen_nets::layers [dict get [::reliq::kit::load sky130hd] setrc]]
    list [same [dict get $s signal res] [dict get $s met1 res]] [same [dict get $s clock cap] [dict get $s met3 cap]]
} -result {1 1}
test layers-alias-unknown {set_wire_rc naming a layer that no set_layer_rc gives} -body {
    ::gen_nets::layers [scratch alias_rc.tcl "set_layer_rc -layer met1 -capacitance 1e-4 -resistance 1e-3\nset_wire_rc -signal -layer met9\n"]
} -returnCodes error -match glob -result {*alias_rc.tcl:2: set_wire_rc -signal names layer met9, which no set_layer_rc gives}
test layers-wire-both {set_wire_rc with a layer and values} -body {
    ::gen_nets::layers [scratch both_rc.tcl "set_wire_rc -signal -layer met1 -resistance 1e-3 -capacitance 1e-4\n"]
} -returnCodes error -match glob -result {*both_rc.tcl:1: set_wire_rc -signal gives a layer and values}
test layers-wire-garbled {set_wire_rc with a value that is not a number} -body {
    ::gen_nets::layers [scratch garbled_rc.tcl "set_wire_rc -clock -resistance 2.0x-3 -capacitance 1e-4\n"]
} -returnCodes error -match glob -result {*garbled_rc.tcl:1: set_wire_rc value '2.0x-3' is not a positive number}
test layers-wire-odd {set_wire_rc whose options do not pair up} -body {
    ::gen_nets::layers [scratch odd_rc.tcl "set_wire_rc -clock -resistance 2.0e-3 -capacitance\n"]
} -returnCodes error -match glob -result {*odd_rc.tcl:1: set_wire_rc options do not pair up}

puts "kits: nets that finding R5 names are refused"
set asap7_layers [::gen_nets::layers [dict get [::reliq::kit::load asap7] setrc] 1e-15 1e3]
set sg13g2_layers [::gen_nets::layers [dict get [::reliq::kit::load sg13g2] setrc] 1e-12 1e3]
test r5-a221oi {a221oi_1 at its 0.3 pF limit: its rise passes the receivers' 2.507 ns index} -body {
    set limits [dict get [kit_limits sg13g2] sg13g2_a221oi_1]
    set per_um [dict get $sg13g2_layers signal cap]
    set um [expr {(0.3e-12 - [dict get $limits pin_cap]) / $per_um * 0.9999}]
    set net [::gen_nets::build r5 1 [list [list drv s1 signal $um]] $sg13g2_layers]
    set figures [::gen_nets::figures $net $limits 0]
    puts [format "kits: a221oi_1 at %.4f pF: sink slew estimate up to %.3f ns" [expr {[dict get $figures total] * 1e12}] [expr {[dict get $figures slew_high] * 1e9}]]
    list [expr {[dict get $figures slew_high] > 5.0e-9}] [dict get $figures broken]
} -match glob -result {1 {{rule (b): estimated sink slew * ns is above the last slew index 2.507 ns}}}
test r5-bufx4 {BUFx4 on a 1,000 um signal line: its far-end slew passes the receivers' 320 ps index} -body {
    set limits [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    set net [::gen_nets::build r5 1 {{drv s1 signal 1000}} $asap7_layers]
    set figures [::gen_nets::figures $net $limits 0]
    puts [format "kits: BUFx4 on 1000 um: %.2f fF, far-end slew estimate %.0f ps" [expr {[dict get $figures total] * 1e15}] [expr {[dict get $figures slew_high] * 1e12}]]
    list [expr {[dict get $figures slew_high] > 3e-9}] [dict get $figures broken]
} -match glob -result {1 {{rule (b): estimated sink slew * ps is above the last slew index 320 ps}}}
test r5-bufx4-1060 {BUFx4 on a 1,060 um signal line is refused} -body {
    set limits [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    llength [dict get [::gen_nets::figures [::gen_nets::build r5 1 {{drv s1 signal 1060}} $asap7_layers] $limits 0] broken]
} -result 1
test ratio-bufx4 {BUFx4's own resistance: a wire just under 20 % and at 20 %} -body {
    set limits [dict get [kit_limits asap7] BUFx4_ASAP7_75t_SL]
    set r [expr {min([dict get $limits r_rise], [dict get $limits r_fall])}]
    list [::gen_nets::rule_ratio [expr {0.2 * $r * 0.999999}] $r 0.2] [::gen_nets::rule_ratio [expr {0.2 * $r}] $r 0.2]
} -match glob -result {{rule (c): * under 20 %} {}}
test rule-units {rule messages in the Liberty's units} -body {
    list [::gen_nets::rule_load 200e-15 2.88e-15 184.32e-15 {1e-15 fF}] [::gen_nets::rule_slew 4e-12 10e-12 5e-12 320e-12 {1e-12 ps}]
} -result {{rule (a): total C 200 fF is above the last load index 184.3 fF} {rule (b): estimated sink slew 4 ps is below the first slew index 5 ps}}

puts "kits: OpenSTA reads every new NET.v and NET.spef with the shipped Liberty"

# run sta on every case of a kit; the script prints the wire capacitance of each net
proc sta_cases {name} {
    set kit [::reliq::kit::load $name]
    set script {}
    foreach file [dict get $kit liberty] {
        lappend script "read_liberty $file"
    }
    foreach spef [::reliq::paths::spef_files $name] {
        set design [file rootname [file tail $spef]]
        lappend script "puts \"== $design\"" "read_verilog [::reliq::paths::verilog_of $spef]" "link_design $design" \
            "read_spef $spef" "report_parasitic_annotation -report_unannotated" {set scene [sta::cmd_scene]}
        foreach net [dict keys [::reliq::paths::net_index [list $spef]]] {
            lappend script "puts \[list wire $net \[\[sta::find_net $net\] wire_capacitance \$scene max\]\]"
        }
    }
    set file [file join $::work sta_$name.tcl]
    set channel [open $file w]
    puts $channel [join $script \n]
    close $channel
    set log [file join $::work sta_$name.log]
    catch {exec sta -no_init -no_splash -exit $file > $log 2>@1}
    return $log
}

foreach name $kits {
    set kit [::reliq::kit::load $name]
    set log [sta_cases $name]
    test sta-warnings-$name "$name: sta prints no warning or error but those the kit expects" -body {
        ::reliq::sta::check_log $log [::reliq::sta::expected $kit [dict get $kit liberty]]
    } -result [dict get {sg13g2 {} asap7 {{asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz 1212 10}}} $name]

    test sta-nets-$name "$name: every net's driver is annotated and its wire capacitance is its NET.sp total" -body {
        set problems {}
        set wires {}
        set design {}
        set unannotated {}
        foreach line [split [read_text $log] \n] {
            if {[regexp {^== (\S+)$} $line -> design]} {
                continue
            }
            if {[regexp {^wire (\S+) (\S+)$} $line -> net value]} {
                dict set wires $net $value
            } elseif {[regexp {^ (\S+)$} $line -> pin]} {
                dict lappend unannotated $design $pin
            }
        }
        dict for {net spef} [::reliq::paths::net_files $name] {
            set sp [::reliq::netlist::read_sp [::reliq::paths::file spice $name $net]]
            set driver [string map {: /} [lindex [dict get $sp pins] 0]]
            set design [file rootname [file tail $spef]]
            if {[dict exists $unannotated $design] && $driver in [dict get $unannotated $design]} {
                lappend problems "$net: driver $driver is not annotated"
            }
            if {![dict exists $wires $net]} {
                lappend problems "$net: sta printed no wire capacitance"
                continue
            }
            set total [dict get [::reliq::netlist::totals $sp] cap]
            if {abs([dict get $wires $net] - $total) > 1e-6 * $total} {
                lappend problems [format "%s: OpenSTA %.7g fF, %s.sp %.7g fF" $net [expr {[dict get $wires $net] * 1e15}] $net [expr {$total * 1e15}]]
            }
        }
        list [dict size $wires] $problems
    } -result [list [dict size [::reliq::paths::net_files $name]] {}]
}

file delete -force $work
finish
