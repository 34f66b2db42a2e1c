# Routed SPEF of the flow

source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::home tests fixtures]
set kits {sky130hd sg13g2 asap7}
set q_max 4

# nets that cannot be read or modelled yet, as kit/net -> start of the message
set known_misses {}

# model every net of one fixture file into a scratch folder
proc model_fixture {kit} {
    global fixtures q_max
    set spef [file join $fixtures $kit lfsr_acc.spef]
    set directory [file join [temporaryDirectory] fixture-$kit]
    file delete -force $directory
    file mkdir $directory
    set nets [::reliq::spef::read $spef]
    set result [dict create nets [llength $nets] modelled 0 multi 0 orders {} steps {} misses {} coupling 0]
    foreach net $nets {
        set name [dict get $net name]
        dict incr result coupling [dict get $net coupling]
        if {[llength [dict get $net ports]] > 2} {
            dict incr result multi
        }
        if {[catch {
            set model [::reliq::macromodel::build $net $q_max]
            ::reliq::util::write_atomic [file join $directory [::reliq::util::file_name $name].sub] \
                [::reliq::macromodel::text $model $spef]
        } message]} {
            dict lappend result misses $kit/$name $message
            continue
        }
        dict incr result modelled
        foreach fit [dict get $model fits] {
            dict set result orders [dict get $fit q] [expr {[dict exists $result orders [dict get $fit q]] ? [dict get $result orders [dict get $fit q]] + 1 : 1}]
            foreach step [dict get $fit steps] {
                dict lappend result steps "$name: $step"
            }
        }
    }
    return $result
}

puts "fixtures: every net of each flow file read and modelled"
set summaries [dict create]
foreach kit $kits {
    test read-$kit "the $kit flow file is read whole and every net is modelled or a listed miss" -body {
        set summary [model_fixture $kit]
        dict set summaries $kit $summary
        puts [format "fixtures: %s: %d nets read, %d modelled, %d with more than one sink, %d coupling capacitors grounded" \
            $kit [dict get $summary nets] [dict get $summary modelled] [dict get $summary multi] [dict get $summary coupling]]
        puts "fixtures: $kit: pieces per order q: [lsort -stride 2 -integer [dict get $summary orders]]"
        foreach step [dict get $summary steps] {
            puts "fixtures: $kit: stepped down: $step"
        }
        set unexpected {}
        foreach {key message} [dict get $summary misses] {
            puts "fixtures: $kit: miss: $message"
            if {![dict exists $known_misses $key] || ![string match "[dict get $known_misses $key]*" $message]} {
                lappend unexpected $key
            }
        }
        set fixed {}
        dict for {key message} $known_misses {
            if {[string match $kit/* $key] && ![dict exists [dict get $summary misses] $key]} {
                lappend fixed $key
            }
        }
        list $unexpected $fixed
    } -result {{} {}}
}

puts "fixtures: each net's capacitance against OpenSTA"

# the Liberty files that the flow read for each fixture
set liberties {
    sky130hd {$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}
    sg13g2 {$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib}
    asap7 {
        $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz
        $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz
        $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz
        $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib
        $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz
    }
}

# OpenSTA's wire capacitance of every net of a fixture, min and max, from its Tcl API
proc sta_wire {kit} {
    global fixtures liberties
    set script {}
    set libraries {}
    foreach library [dict get $liberties $kit] {
        set library [string map [list {$FLOW_HOME} $::env(FLOW_HOME)] $library]
        if {![file exists $library]} {
            error "no Liberty $library"
        }
        lappend script [list read_liberty $library]
        lappend libraries $library
    }

    # refuse a SPEF that its netlist does not hold
    set verilog [file join $fixtures $kit lfsr_acc.v]
    set spef [file join $fixtures $kit lfsr_acc.spef]
    set agreed [::reliq::netlist::agree $spef $verilog $libraries lfsr_acc]
    puts "fixtures: $kit: lfsr_acc.spef agrees with lfsr_acc.v: [dict get $agreed nets] nets, [dict get $agreed pins] pins"

    lappend script [list read_verilog $verilog] "link_design lfsr_acc" [list read_spef $spef] {
            set scene [sta::cmd_scene]
            foreach net [get_nets *] {
                puts [list wire [get_full_name $net] [$net wire_capacitance $scene min] [$net wire_capacitance $scene max]]
            }
        }
    set file [file join [temporaryDirectory] sta-$kit.tcl]
    set channel [open $file w]
    puts $channel [join $script \n]
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $file 2>@1} output]} {
        error "sta failed on $file: $output"
    }
    # a warning about the kit's own Liberty is printed; any other warning or error fails
    set kitFiles [lmap library [dict get $liberties $kit] {string map [list {$FLOW_HOME} $::env(FLOW_HOME)] $library}]
    set result [dict create]
    set number 0
    foreach line [split $output \n] {
        incr number
        if {![string match "wire *" $line]} {
            if {[regexp -nocase {warning|error} $line]} {
                set kitWarning 0
                foreach library $kitFiles {
                    if {[string match -nocase "*warning* $library line *" $line]} {
                        set kitWarning 1
                    }
                }
                if {!$kitWarning} {
                    error "sta line $number: $line"
                }
                puts "fixtures: $kit: OpenSTA on the kit's own Liberty: $line"
            }
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "sta line $number not understood: $line"
        }
        lassign $line - name low high
        foreach value [list $low $high] {
            if {![string is double -strict $value]} {
                error "sta line $number: '$value' is not a number"
            }
        }
        dict set result $name [list $low $high]
    }
    return $result
}

# the nets whose grounded capacitance disagrees with OpenSTA, the count compared, and the
# largest relative difference
#
# OpenSTA keeps parasitic values in single precision, and its min and max wire capacitance of
# one net differ by up to 2e-6 of the total on these files, so the bound is 1e-5 of the total:
# far inside a coupling factor of 2 or a unit read 1000 times off. The *D_NET total is printed
# to six digits and is checked against the entries by the reader itself.
proc compare_wire {kit} {
    global fixtures
    set sta [sta_wire $kit]
    set problems {}
    set compared 0
    set largest 0.0
    foreach net [::reliq::spef::read [file join $fixtures $kit lfsr_acc.spef]] {
        set name [dict get $net name]
        set sum 0.0
        foreach entry [dict get $net cap] {
            set sum [expr {$sum + [lindex $entry 1]}]
        }
        set key [string map {\\ {}} $name]
        if {![dict exists $sta $name] && ![dict exists $sta $key]} {
            lappend problems "$name: OpenSTA gives no wire capacitance"
            continue
        }
        set values [expr {[dict exists $sta $name] ? [dict get $sta $name] : [dict get $sta $key]}]
        foreach value $values {
            set relative [expr {abs($value - $sum) / max(abs($sum), 1e-30)}]
            set largest [expr {max($largest, $relative)}]
            if {$relative > 1e-5} {
                lappend problems [format "%s: OpenSTA %.8g fF, RELIQ %.8g fF" $name [expr {$value * 1e15}] [expr {$sum * 1e15}]]
            }
        }
        incr compared
    }
    return [list $compared $problems $largest]
}

foreach kit $kits {
    test sta-wire-$kit "every $kit net's grounded capacitance equals OpenSTA's wire capacitance" -body {
        lassign [compare_wire $kit] compared problems largest
        puts [format "fixtures: %s: %d nets compared with OpenSTA, largest relative difference %.3g, %d past 1e-5" \
            $kit $compared $largest [llength $problems]]
        foreach problem [lrange $problems 0 9] {
            puts "fixtures: $kit: $problem"
        }
        list [expr {$compared > 0}] $problems
    } -result {1 {}}
}

puts "fixtures: y-parameter bench on every sky130hd net with more than one sink"

test yparam-sky130hd "every multi-sink sky130hd net passes the plain and the terminated y-parameter comparison" -body {
    set directory [file join [temporaryDirectory] yparam-fixture]
    file delete -force $directory
    set macro [file join $directory macro]
    set spice [file join $directory spice]
    file mkdir $spice
    set spef [file join $fixtures sky130hd lfsr_acc.spef]
    set names {}
    foreach net [::reliq::spef::read $spef] {
        if {[llength [dict get $net ports]] > 2} {
            lappend names [dict get $net name]
            ::reliq::netlist::write_sp $net [file join $spice [::reliq::util::file_name [dict get $net name]].sp] \
                "written by tests/fixtures.test from [file tail $spef]"
        }
    }
    ::reliq::macromodel::write_all $macro [file join $macro run.done] [list $spef] $q_max
    set ctx [::reliq::bench::context sky130hd yparam [list -nets $names -dir [file join $directory runs] \
        -macro_dir $macro -spice_dir $spice]]
    dict set ctx terminations [::reliq::bench::terminations $ctx]
    set infos [lmap name $names {::reliq::bench::net_info $ctx $name}]
    set folders [::reliq::bench::ac_jobs $ctx $infos]
    ::reliq::bench::run_jobs $ctx jobs.txt [::reliq::bench::ac_folders $folders]
    set limit [::reliq::bench::spec_limit [::reliq::paths::file limits sky130hd] macro_yparam_pct]
    set failed {}
    set worst {0.0 {} 0.0 {}}
    foreach info $infos {
        set name [dict get $info name]
        set found [::reliq::bench::ac_compare $ctx $info [dict get $folders $name]]
        set plain [dict get $found plain pct]
        set terminated [dict get $found terminated pct]
        if {$plain > [lindex $worst 0]} {
            lset worst 0 $plain
            lset worst 1 "$name, [dict get $found plain where]"
        }
        if {$terminated > [lindex $worst 2]} {
            lset worst 2 $terminated
            lset worst 3 "$name, [dict get $found terminated where]"
        }
        if {![::reliq::bench::yparam_passes $plain $limit] || ![::reliq::bench::yparam_passes $terminated $limit]} {
            lappend failed $name
        }
    }
    puts [format "fixtures: sky130hd: %d nets, worst plain y-parameter error %.4g %% (%s), worst terminated %.4g %% (%s), limit %s %%" \
        [llength $infos] [lindex $worst 0] [lindex $worst 1] [lindex $worst 2] [lindex $worst 3] $limit]
    list [expr {[llength $infos] > 0}] $failed
} -result {1 {}}

finish
