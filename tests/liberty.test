# Liberty reader and kit loader

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error skip}

set fixtures [file join $::home tests fixtures liberty]
set small [file join $fixtures small.lib]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-liberty-[pid]]
file mkdir $work

# copy a fixture with lines edited by a regsub
proc variant {name pattern replacement} {
    set channel [open $::small r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        lappend lines [regsub $pattern $line $replacement]
    }
    set file [file join $::work $name.lib]
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $file
}

# copy a fixture without the lines that match
proc without {name pattern} {
    set channel [open $::small r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {![regexp $pattern $line]} {
            lappend kept $line
        }
    }
    set file [file join $::work $name.lib]
    set channel [open $file w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $file
}

puts "liberty: header of the small fixture"
test header-fixture {every header value of the small fixture} -body {
    set h [::reliq::liberty::header $small]
    list [dict get $h time_unit] [dict get $h cap_unit] [dict get $h res_unit] [dict get $h voltage_unit] \
        [dict get $h input_threshold_pct_rise] [dict get $h slew_lower_threshold_pct_fall] \
        [dict get $h slew_upper_threshold_pct_rise] [dict get $h slew_derate_from_library] \
        [dict get $h nom_voltage] [dict get $h nom_temperature] [dict get $h nom_process] \
        [dict get $h default_operating_conditions] [dict get $h voltage] [dict get $h temperature]
} -result {1e-9 1e-12 1000.0 1.0 50.0 20.0 80.0 1.0 1.8 25.0 1.0 typ 1.8 25.0}

# drop each header attribute in turn
set attributes {
    time_unit voltage_unit pulling_resistance_unit capacitive_load_unit
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_voltage nom_temperature nom_process default_operating_conditions
}
foreach attribute $attributes {
    test header-missing-$attribute "no $attribute names the file and the library line" -body {
        ::reliq::liberty::header [without no_$attribute "^\\s*$attribute\\s*\[:(\]"]
    } -returnCodes error -match glob -result "*no_$attribute.lib:1: $attribute is missing*"
}
test header-missing-current_unit "no current_unit names the file and the library line" -body {
    ::reliq::liberty::header [variant no_current {current_unit : "1mA";} {}]
} -returnCodes error -match glob -result "*no_current.lib:1: current_unit is missing*"
test header-missing-leakage_power_unit "no leakage_power_unit names the file and the library line" -body {
    ::reliq::liberty::header [variant no_leakage {leakage_power_unit : "1nW";} {}]
} -returnCodes error -match glob -result "*no_leakage.lib:1: leakage_power_unit is missing*"
test unit-power {leakage power unit kW} -body {
    ::reliq::liberty::header [variant power_kw {"1nW"} {"1kW"}]
} -returnCodes error -match glob -result {*power_kw.lib:5: leakage_power_unit unit 'kW' is not one*}
test header-power-units {current and leakage power units in SI} -body {
    set h [::reliq::liberty::header $small]
    list [dict get $h current_unit] [dict get $h leakage_power_unit]
} -result {0.001 1e-9}
foreach attribute {voltage temperature} {
    test header-missing-op-$attribute "no operating_conditions $attribute names the group line" -body {
        ::reliq::liberty::header [without no_op_$attribute "^\\s*$attribute\\s*:"]
    } -returnCodes error -match glob -result "*no_op_$attribute.lib:9: $attribute is missing*"
}
test header-missing-op-group {default_operating_conditions naming no group} -body {
    ::reliq::liberty::header [variant other_op {"typ";} {"fast";}]
} -returnCodes error -match glob -result {*other_op.lib:8: default_operating_conditions names 'fast', which has no operating_conditions group}

puts "liberty: units and numbers"
test unit-time {time unit from the fixture} -body {
    ::reliq::liberty::header [file join $fixtures bad_unit.lib]
} -returnCodes error -match glob -result {*bad_unit.lib:3: time_unit unit 'fortnight' is not one this reader knows*}
test unit-cap {capacitance unit nf} -body {
    ::reliq::liberty::header [variant cap_nf {"pf"\)} {"nf")}]
} -returnCodes error -match glob -result {*cap_nf.lib:7: capacitive_load_unit unit 'nf' is not one*}
test unit-resistance {resistance unit Mohm} -body {
    ::reliq::liberty::header [variant res_mohm {"1kohm"} {"1Mohm"}]
} -returnCodes error -match glob -result {*res_mohm.lib:6: pulling_resistance_unit unit 'Mohm' is not one*}
test unit-voltage {voltage unit kV} -body {
    ::reliq::liberty::header [variant volt_kv {"1V"} {"1kV"}]
} -returnCodes error -match glob -result {*volt_kv.lib:4: voltage_unit unit 'kV' is not one*}
test unit-scale {time unit with a garbled scale} -body {
    ::reliq::liberty::header [variant time_scale {"1ns"} {"1.5.0ns"}]
} -returnCodes error -match glob -result {*time_scale.lib:3: time_unit '1.5.0' is not a number}
test unit-form {time unit that is not a number and a unit} -body {
    ::reliq::liberty::header [variant time_form {"1ns"} {"1 n s"}]
} -returnCodes error -match glob -result {*time_form.lib:3: time_unit '1 n s' is not a number and a unit}

test number-header {garbled nom_voltage from the fixture} -body {
    ::reliq::liberty::header [file join $fixtures bad_number.lib]
} -returnCodes error -match glob -result {*bad_number.lib:24: nom_voltage '1.8O00000000' is not a number}
test number-operating {garbled operating temperature} -body {
    ::reliq::liberty::header [variant op_temp {^(\s*)temperature : 25.0+} {\1temperature : 2.5.0}]
} -returnCodes error -match glob -result {*op_temp.lib:12: operating_conditions typ temperature '2.5.0' is not a number}
test number-percent {threshold above 100} -body {
    ::reliq::liberty::header [variant pct {input_threshold_pct_rise : 50} {input_threshold_pct_rise : 150}]
} -returnCodes error -match glob -result {*pct.lib:21: input_threshold_pct_rise 150.0 is not a percentage}
test number-slew-order {slew lower threshold not below the upper} -body {
    ::reliq::liberty::header [variant order {slew_lower_threshold_pct_rise : 20} {slew_lower_threshold_pct_rise : 80}]
} -returnCodes error -match glob -result {*order.lib:1: slew_lower_threshold_pct_rise 80.0 is not below slew_upper_threshold_pct_rise 80.0}
test number-table {garbled table value names the row line} -body {
    ::reliq::liberty::cell $small small_buf
} -returnCodes error -match glob -result {*small.lib:75: cell_rise values '0.07x0000000' is not a number}
test table-shape {a row short of the index} -body {
    ::reliq::liberty::cell [variant short_row {"0.0300000000, 0.0700000000, 0.2200000000"} {"0.03, 0.07"}] small_inv
} -returnCodes error -match glob -result {*short_row.lib:49: cell_fall has a row of 2 values, its index needs 3}
test syntax-string {string left open} -body {
    ::reliq::liberty::header [variant open_string {"1V";} {"1V;}]
} -returnCodes error -match glob -result {*open_string.lib:*: *}
test syntax-truncated {cell cut off before its end} -body {
    set file [file join $work truncated.lib]
    set channel [open $small r]
    set lines [lrange [split [read $channel] \n] 0 40]
    close $channel
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    ::reliq::liberty::cell $file small_inv
} -returnCodes error -match glob -result {*truncated.lib:33: group cell is not closed}
test file-missing {no such Liberty file} -body {
    ::reliq::liberty::header [file join $work none.lib]
} -returnCodes error -match glob -result {*none.lib: cannot read the Liberty file}

puts "liberty: cells"
test cell-missing {missing cell names the file and the cell} -body {
    ::reliq::liberty::cell $small small_nand
} -returnCodes error -result "$small: no cell small_nand"
test cell-fixture {pins, arc and a table index taken from its template} -body {
    set c [::reliq::liberty::cell $small small_inv]
    set arc [lindex [dict get $c timing] 0]
    list [dict get $c pins A] [dict get $c pins Y function] [dict get $arc related_pin] \
        [dict get $arc timing_sense] [dict exists $arc when] [dict get $arc cell_rise index_1] \
        [dict get $arc cell_fall values]
} -result {{line 35 direction input capacitance 0.002 rise_capacitance 0.0021 fall_capacitance 0.0019} (!A) A negative_unate 0 {1.0 2.0} {{0.01 0.05 0.2} {0.03 0.07 0.22}}}

puts "liberty: kit loader"
test kit-nokit {a kit that does not exist} -body {
    ::reliq::kit::load nokit
} -returnCodes error -match glob -result {kit nokit: no kit file */kits/nokit.tcl}
test kit-unset {kit path with PDK_ROOT unset} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::reliq::kit::load sky130hd
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit sky130hd: * uses $PDK_ROOT, which is not set*}
test kit-no-file {kit path naming a file that is not there} -setup {
    set saved $env(FLOW_HOME)
    set env(FLOW_HOME) $work
} -body {
    ::reliq::kit::load sky130hd
} -cleanup {
    set env(FLOW_HOME) $saved
} -returnCodes error -match glob -result "kit sky130hd: setrc in * names $work/platforms/sky130hd/setRC.tcl, which does not exist"
test kit-load {kit values expanded} -body {
    set kit [::reliq::kit::load sky130hd]
    list [file exists [dict get $kit liberty]] [string match {*$*} [dict get $kit liberty]] [dict get $kit driver]
} -result {1 0 sky130_fd_sc_hd__mux2i_1}

puts "liberty: shipped sky130 ss_n40C_1v28"
test sky130-header {ss_n40C_1v28 header values} -body {
    set kit [::reliq::kit::load sky130hd]
    set h [::reliq::liberty::header [dict get $kit liberty]]
    set values {}
    foreach key {time_unit cap_unit res_unit voltage_unit
            input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
            nom_voltage nom_temperature nom_process default_operating_conditions voltage temperature} {
        lappend values [dict get $h $key]
    }
    set values
} -result {1e-9 1e-12 1000.0 1.0 50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0 1.28 -40.0 1.0 ss_n40C_1v28 1.28 -40.0}
test sky130-driver {mux2i_1 A0 to Y arc tables} -body {
    set kit [::reliq::kit::load sky130hd]
    set c [::reliq::liberty::cell [dict get $kit liberty] sky130_fd_sc_hd__mux2i_1]
    set arc {}
    foreach timing [dict get $c timing] {
        if {[dict get $timing related_pin] eq "A0"} {
            set arc $timing
        }
    }
    list [lsort [dict keys [dict get $c pins]]] [dict get $arc timing_sense] \
        [llength [dict get $arc cell_rise values]] [llength [lindex [dict get $arc fall_transition values] 6]] \
        [lindex [dict get $arc cell_fall index_2] end] [lindex [dict get $arc cell_fall values] 0 0]
} -result {{A0 A1 S Y} negative_unate 7 7 0.025187 0.0822959}
test sky130-receiver {inv_1 input pin} -body {
    set kit [::reliq::kit::load sky130hd]
    set c [::reliq::liberty::cell [dict get $kit liberty] sky130_fd_sc_hd__inv_1]
    dict get $c pins A capacitance
} -result 0.001893
test sky130-missing-cell {missing cell in the shipped file} -body {
    set kit [::reliq::kit::load sky130hd]
    ::reliq::liberty::cell [dict get $kit liberty] sky130_fd_sc_hd__nocell_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__ss_n40C_1v28.lib: no cell sky130_fd_sc_hd__nocell_1}

file delete -force $work
finish
