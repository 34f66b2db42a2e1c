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

puts "liberty: gzipped files, missing semicolons and kits of several files"
set pair_a [file join $fixtures pair_a.lib]
set pair_b [file join $fixtures pair_b.lib.gz]

# copy a text with lines edited by a regsub into a scratch file
proc edited {from name pattern replacement} {
    set text [::reliq::liberty::read_text $from]
    set lines {}
    foreach line [split $text \n] {
        lappend lines [regsub $pattern $line $replacement]
    }
    set file [file join $::work $name]
    set channel [open $file wb]
    if {[string match *.gz $name]} {
        puts -nonewline $channel [zlib gzip [encoding convertto iso8859-1 [join $lines \n]]]
    } else {
        puts -nonewline $channel [join $lines \n]
    }
    close $channel
    return $file
}

# raw bytes of a file
proc bytes {file} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_bytes {name data} {
    set file [file join $::work $name]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    return $file
}

test gzip-header {the header of a gzipped file, whose attribute lines lack their semicolons} -body {
    set h [::reliq::liberty::header $pair_b]
    list [dict get $h library] [dict get $h time_unit] [dict get $h cap_unit] [dict get $h res_unit] \
        [dict get $h slew_lower_threshold_pct_rise] [dict get $h slew_upper_threshold_pct_fall] \
        [dict get $h nom_voltage] [dict get $h temperature] [dict get $h default_operating_conditions] \
        [dict get $h lines time_unit]
} -result {pair_b 1e-12 1e-15 1000.0 10.0 90.0 0.63 100.0 PVT_0P63V_100C 8}
test gzip-cell {a cell of a gzipped file, with its line numbers in the text} -body {
    set c [::reliq::liberty::cell $pair_b pair_buf]
    set arc [lindex [dict get $c timing] 0]
    list [dict get $c file] [dict get $c line] [dict get $c pins A] [dict get $c pins Y function] \
        [dict get $arc timing_sense] [dict get $arc cell_fall index_2] [dict get $arc cell_fall values]
} -result [list $pair_b 34 {line 36 direction input capacitance 0.51} A positive_unate {0.72 5.76 46.08} {{12.5 16.0 38.4} {19.0 22.7 45.1}}]
test gzip-same-as-plain {a gzipped copy of the small fixture reads as the plain file does} -body {
    set copy [write_bytes small.lib.gz [zlib gzip [bytes $small]]]
    set plain [::reliq::liberty::header $small]
    set packed [::reliq::liberty::header $copy]
    list [expr {[dict remove $plain file] eq [dict remove $packed file]}] \
        [expr {[dict remove [::reliq::liberty::cell $small small_inv] file] eq [dict remove [::reliq::liberty::cell $copy small_inv] file]}]
} -result {1 1}

test semicolons-absent {every simple attribute of the small fixture without its semicolon reads the same} -body {
    set bare [variant bare {^(\s*[a-z_0-9]+\s*:\s*[^;]*);\s*$} {\1}]
    set lines 0
    set channel [open $bare r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*[a-z_0-9]+\s*:[^;]*$} $line]} {
            incr lines
        }
    }
    close $channel
    list [expr {$lines > 30}] \
        [expr {[dict remove [::reliq::liberty::header $small] file] eq [dict remove [::reliq::liberty::header $bare] file]}] \
        [expr {[dict remove [::reliq::liberty::cell $small small_inv] file] eq [dict remove [::reliq::liberty::cell $bare small_inv] file]}]
} -result {1 1 1}
test semicolons-complex {a complex attribute without its semicolon, then a group} -body {
    set h [::reliq::liberty::header [variant bare_complex {(capacitive_load_unit\(.*\));} {\1}]]
    dict get $h cap_unit
} -result 1e-12
test semicolons-two-on-a-line {two attributes on one line, the second without its semicolon} -body {
    set h [::reliq::liberty::header [variant two_on_line {leakage_power_unit : "1nW";} {leakage_power_unit : "1nW"}]]
    list [dict get $h current_unit] [dict get $h leakage_power_unit]
} -result {0.001 1e-9}

test kit-two-files-header {two files that agree give the first file's header and both names} -body {
    set h [::reliq::liberty::header [list $pair_a $pair_b]]
    list [dict get $h library] [dict get $h files] [dict get $h time_unit] [dict get $h nom_voltage]
} -result [list pair_a [list $pair_a $pair_b] 1e-12 0.63]
test kit-two-files-cells {each cell comes from the file that holds it} -body {
    set files [list $pair_a $pair_b]
    list [dict get [::reliq::liberty::cell $files pair_inv] file] [dict get [::reliq::liberty::cell $files pair_buf] file] \
        [dict get [::reliq::liberty::cell $files pair_nand] file] [::reliq::liberty::holder $files pair_buf] \
        [::reliq::liberty::holder [list $pair_b $pair_a] pair_inv]
} -result [list $pair_a $pair_b $pair_a $pair_b $pair_a]
test kit-one-file-list {a list of one file is the file itself} -body {
    list [expr {[::reliq::liberty::header [list $small]] eq [::reliq::liberty::header $small]}] \
        [dict exists [::reliq::liberty::header [list $small]] files]
} -result {1 0}
test kit-no-file {an empty list of files} -body {
    ::reliq::liberty::header {}
} -returnCodes error -result {no Liberty file given}
test kit-cell-in-none {a cell in no file names every file} -body {
    ::reliq::liberty::cell [list $pair_a $pair_b] pair_xor
} -returnCodes error -result "no cell pair_xor in any of $pair_a, $pair_b"
test kit-cell-in-both {a cell in two files names both, with the lines, in both orders} -body {
    set copy [edited $pair_a pair_c.lib {^library \(pair_a\)} {library (pair_c)}]
    list [catch {::reliq::liberty::cell [list $pair_a $pair_b $copy] pair_nand} one] $one \
        [catch {::reliq::liberty::cell [list $copy $pair_a] pair_nand} two] $two
} -result [list 1 "cell pair_nand is in more than one file: $pair_a:55, [file join $work pair_c.lib]:55" \
    1 "cell pair_nand is in more than one file: [file join $work pair_c.lib]:55, $pair_a:55"]

# one header attribute changed in a copy of the first file, and the line that holds it
set mismatches {
    time_unit {time_unit : "1ps";} {time_unit : "1ns";} 8 {time_unit 1e-9 disagrees with 1e-12}
    cap_unit {capacitive_load_unit \(1,ff\);} {capacitive_load_unit (1,pf);} 4 {cap_unit 1e-12 disagrees with 1e-15}
    threshold {slew_upper_threshold_pct_rise : 90;} {slew_upper_threshold_pct_rise : 80;} 21 {slew_upper_threshold_pct_rise 80.0 disagrees with 90.0}
    input {input_threshold_pct_fall : 50;} {input_threshold_pct_fall : 40;} 10 {input_threshold_pct_fall 40.0 disagrees with 50.0}
    voltage {^(\s*)voltage : 0.63;} {\1voltage : 0.7;} 25 {voltage 0.7 disagrees with 0.63}
    nom_voltage {nom_voltage : 0.63;} {nom_voltage : 0.7;} 14 {nom_voltage 0.7 disagrees with 0.63}
    temperature {^(\s*)temperature : 100;} {\1temperature : 25;} 24 {temperature 25.0 disagrees with 100.0}
    nom_temperature {nom_temperature : 100;} {nom_temperature : 25;} 13 {nom_temperature 25.0 disagrees with 100.0}
}
foreach {name pattern replacement line message} $mismatches {
    test kit-header-$name "files that disagree on $name name both files and lines" -body {
        set other [edited $pair_a mismatch_$name.lib.gz $pattern $replacement]
        ::reliq::liberty::header [list $pair_b $other]
    } -returnCodes error -match glob -result "*mismatch_$name.lib.gz:$line: $message in $pair_b:*"
}
test kit-header-both-orders {a mismatch is found with either file first} -body {
    set other [edited $pair_a mismatch_order.lib {time_unit : "1ps";} {time_unit : "1ns";}]
    list [catch {::reliq::liberty::header [list $other $pair_a]} one] $one [catch {::reliq::liberty::header [list $pair_a $other]} two] $two
} -result [list 1 "$pair_a:8: time_unit 1e-12 disagrees with 1e-9 in [file join $work mismatch_order.lib]:8" \
    1 "[file join $work mismatch_order.lib]:8: time_unit 1e-9 disagrees with 1e-12 in $pair_a:8"]
test kit-header-every-mismatch {every disagreeing attribute of a file is named} -body {
    set other [edited $pair_a mismatch_two.lib {(nom_voltage : 0.63|nom_temperature : 100);} {nom_voltage : 0.7; nom_temperature : 25;}]
    catch {::reliq::liberty::header [list $pair_a $other]} message
    llength [split $message \n]
} -result 2

test gzip-garbled {a gzipped file whose data is corrupt names the file and line} -body {
    ::reliq::liberty::header [file join $fixtures pair_garbled.lib.gz]
} -returnCodes error -result "[file join $fixtures pair_garbled.lib.gz]:1: gzip data is corrupt (zlib: data error)"
test gzip-garbled-late {corrupt data late in a larger file names the line its text had reached} -body {
    set text [::reliq::liberty::read_text $small]
    set long [string repeat "/* [string repeat x 60] */\n" 4000]$text
    set packed [zlib gzip [encoding convertto iso8859-1 $long]]
    set cut [expr {[string length $packed] - 300}]
    set bad [write_bytes late.lib.gz "[string range $packed 0 $cut][string repeat \x55 40][string range $packed [expr {$cut + 41}] end]"]
    catch {::reliq::liberty::header $bad} message
    list [regexp "^[string map {. \\.} $bad]:(\\d+): gzip data is corrupt" $message -> line] [expr {$line > 100}]
} -result {1 1}
test gzip-truncated {a gzipped file cut short} -body {
    set data [bytes $pair_b]
    ::reliq::liberty::header [write_bytes cut.lib.gz [string range $data 0 end-20]]
} -returnCodes error -match glob -result "*cut.lib.gz:*: gzip data ends early"
test gzip-trailing {data after the end of the gzip stream} -body {
    set data [bytes $pair_b]
    ::reliq::liberty::header [write_bytes trailing.lib.gz "$data[zlib gzip {/* more */}]"]
} -returnCodes error -match glob -result "*trailing.lib.gz:*: more data follows the end of the gzip stream"
test gzip-not-gzip {a file named .gz that holds plain text} -body {
    ::reliq::liberty::header [write_bytes plain.lib.gz [bytes $small]]
} -returnCodes error -match glob -result "*plain.lib.gz:1: gzip data is corrupt (zlib: *)"
test gzip-empty {an empty file named .gz} -body {
    ::reliq::liberty::header [write_bytes empty.lib.gz {}]
} -returnCodes error -match glob -result "*empty.lib.gz:1: gzip file is empty"
known_miss gzip-repeated-member {a gzip file whose one member is repeated unchanged, which the trailer check cannot tell from one member} {
    set data [bytes $pair_b]
    set file [write_bytes repeated.lib.gz $data$data]
    list [catch {::reliq::liberty::header $file} message] [string match "*: more data follows the end of the gzip stream" $message]
} {1 1}
test gzip-magic {a gzipped file without .gz in its name is read by its magic bytes} -body {
    dict get [::reliq::liberty::header [write_bytes packed.lib [bytes $pair_b]]] library
} -result pair_b

test cache-files {cells of several files read in turn, each file read again only after it was changed} -body {
    set a [edited $pair_a cache_a.lib {^$} {}]
    set b [edited $pair_a cache_b.lib {^library \(pair_a\)} {library (cache_b)}]
    set before [dict get [::reliq::liberty::cell $a pair_inv] pins A capacitance]
    ::reliq::liberty::cell $b pair_inv
    ::reliq::liberty::cell $pair_b pair_buf
    after 1100
    edited $pair_a cache_a.lib {capacitance : 0.62;} {capacitance : 0.72;}
    list $before [dict get [::reliq::liberty::cell $a pair_inv] pins A capacitance] \
        [dict get [::reliq::liberty::header $b] library] \
        [expr {[dict size $::reliq::liberty::cache] <= $::reliq::liberty::cache_files}]
} -result {0.62 0.72 cache_b 1}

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

test kit-liberty-list {a kit of two gzipped Liberty files expands both} -body {
    set kit [::reliq::kit::load asap7]
    list [llength [dict get $kit liberty]] [lmap file [dict get $kit liberty] {file exists $file}] \
        [lmap file [dict get $kit liberty] {string match {*$*} $file}]
} -result {2 {1 1} {0 0}}
test kit-list-missing {the one file of two that does not exist is named} -body {
    ::reliq::kit::expand nokit nokit.tcl liberty [list $pair_a {$FLOW_HOME/nofile.lib.gz}]
} -returnCodes error -result "kit nokit: liberty in nokit.tcl names $env(FLOW_HOME)/nofile.lib.gz, which does not exist"
test kit-expand-words {words that name no variable are kept beside expanded paths} -body {
    ::reliq::kit::expand nokit nokit.tcl deck_env {PDK ihp-sg13g2 PDK_ROOT $PDK_ROOT}
} -result [list PDK ihp-sg13g2 PDK_ROOT $env(PDK_ROOT)]
test kit-expand-unset {an unset variable in the second element} -setup {
    unset -nocomplain env(RELIQ_NO_SUCH_ROOT)
} -body {
    ::reliq::kit::expand nokit nokit.tcl liberty [list $pair_a {$RELIQ_NO_SUCH_ROOT/a.lib}]
} -returnCodes error -result {kit nokit: liberty in nokit.tcl uses $RELIQ_NO_SUCH_ROOT, which is not set in the environment}

# a scratch kit file with the given lines
proc kit_file {name lines} {
    set file [file join $::work $name.tcl]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}
test kit-drivers-derived {the first of drivers gives driver and driver_arc} -body {
    set kit [::reliq::kit::load_file nokit [kit_file derived {
        {dict set kit name nokit}
        {dict set kit drivers {c1 {from A to Y sense negative_unate side {}} c2 {from B to X sense positive_unate side {}}}}
    }]]
    list [dict get $kit driver] [dict get $kit driver_arc] [dict keys [::reliq::kit::drivers $kit]]
} -result {c1 {from A to Y sense negative_unate side {}} {c1 c2}}
test kit-drivers-single {a kit with driver and driver_arc alone gives them as its one driver} -body {
    ::reliq::kit::drivers [::reliq::kit::load_file nokit [kit_file single {
        {dict set kit name nokit}
        {dict set kit driver c1}
        {dict set kit driver_arc {from A to Y sense negative_unate side {B 0}}}
    }]]
} -result {c1 {from A to Y sense negative_unate side {B 0}}}
test kit-drivers-sky130hd {sky130hd's drivers are mux2i_1 and ebufn_4, the latter with TE_B low} -body {
    dict get [::reliq::kit::drivers [::reliq::kit::load sky130hd]]
} -result {sky130_fd_sc_hd__mux2i_1 {from A0 to Y sense negative_unate side {S 0 A1 0}} sky130_fd_sc_hd__ebufn_4 {from A to Z sense positive_unate side {TE_B 0}}}
test kit-drivers-conflict {a driver that is not the first of drivers} -body {
    ::reliq::kit::load_file nokit [kit_file conflict {
        {dict set kit name nokit}
        {dict set kit driver c2}
        {dict set kit drivers {c1 {from A to Y sense negative_unate side {}} c2 {from B to X sense positive_unate side {}}}}
    }]
} -returnCodes error -match glob -result {kit nokit: driver in */conflict.tcl is c2, but the first of drivers gives c1}
test kit-drivers-empty {an empty drivers key} -body {
    ::reliq::kit::load_file nokit [kit_file empty {{dict set kit name nokit} {dict set kit drivers {}}}]
} -returnCodes error -match glob -result {kit nokit: drivers in */empty.tcl is not a dict of cells and their arcs}

foreach name {sg13g2 asap7} {
    test kit-load-$name "the $name kit loads, its drivers, receivers and measured cells in the Liberty" -body {
        set kit [::reliq::kit::load $name]
        set missing {}
        foreach cell [concat [dict keys [::reliq::kit::drivers $kit]] [dict keys [dict get $kit receivers]] [dict get $kit lib_cells] [dict get $kit qa_cells]] {
            if {[catch {::reliq::liberty::holder [dict get $kit liberty] $cell} message]} {
                lappend missing $message
            }
        }
        list $missing [dict get $kit withheld] [expr {[dict get $kit receiver] in [dict keys [dict get $kit receivers]]}]
    } -result {{} {} 1}
}
test kit-corner-names {each kit's Liberty files hold the operating conditions that its kit file names} -body {
    set result {}
    foreach name {sky130hd sg13g2 asap7} {
        set kit [::reliq::kit::load $name]
        set expected [expr {[dict exists $kit operating_conditions] ? [dict get $kit operating_conditions] : [dict get $kit corner]}]
        foreach file [dict get $kit liberty] {
            lappend result [expr {[dict get [::reliq::liberty::header $file] default_operating_conditions] eq $expected}]
        }
    }
    set result
} -result {1 1 1 1}
test kit-asap7-header {the two ASAP7 files agree: ps, fF, 10-90 %, 0.63 V, 100 C} -body {
    set h [::reliq::liberty::header [dict get [::reliq::kit::load asap7] liberty]]
    list [dict get $h time_unit] [dict get $h cap_unit] [dict get $h slew_lower_threshold_pct_rise] \
        [dict get $h slew_upper_threshold_pct_fall] [dict get $h voltage] [dict get $h temperature] [llength [dict get $h files]]
} -result {1e-12 1e-15 10.0 90.0 0.63 100.0 2}
test kit-sg13g2-header {the sg13g2 file: ns, pF, 20-80 %, 1.08 V, 125 C} -body {
    set h [::reliq::liberty::header [dict get [::reliq::kit::load sg13g2] liberty]]
    list [dict get $h time_unit] [dict get $h cap_unit] [dict get $h slew_lower_threshold_pct_rise] \
        [dict get $h slew_upper_threshold_pct_fall] [dict get $h voltage] [dict get $h temperature]
} -result {1e-9 1e-12 20.0 80.0 1.08 125.0}
test kit-asap7-cells {BUFx4 and INVx1 come from INVBUF, NAND2xp5 from SIMPLE} -body {
    set files [dict get [::reliq::kit::load asap7] liberty]
    lmap cell {BUFx4_ASAP7_75t_SL INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL} {
        lindex [split [file tail [::reliq::liberty::holder $files $cell]] _] 1
    }
} -result {INVBUF INVBUF SIMPLE}

test kit-asap7-waveforms {every input pin of the ASAP7 cells names PreDriver20.5 for each edge} -body {
    set files [dict get [::reliq::kit::load asap7] liberty]
    set names {}
    foreach cell {BUFx4_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL} {
        dict for {pin data} [dict get [::reliq::liberty::cell $files $cell] pins] {
            if {[dict get $data direction] eq "input"} {
                lappend names $pin [dict get $data driver_waveform_rise] [dict get $data driver_waveform_fall]
            }
        }
    }
    set names
} -result {A PreDriver20.5:rise PreDriver20.5:fall A PreDriver20.5:rise PreDriver20.5:fall B PreDriver20.5:rise PreDriver20.5:fall}
test waveform-attributes {driver_waveform, driver_waveform_rise and driver_waveform_fall are read as given, and a pin without them has none} -body {
    set file [variant waveforms {^(\s*)capacitance : 0.0020000000;} \
        {\1capacitance : 0.0020000000; driver_waveform_rise : "up"; driver_waveform_fall : "down"; driver_waveform : "both";}]
    set cell [::reliq::liberty::file_cell $file small_inv]
    set pin [dict get $cell pins A]
    list [dict get $pin driver_waveform_rise] [dict get $pin driver_waveform_fall] [dict get $pin driver_waveform] \
        [dict exists $cell pins Y driver_waveform_rise]
} -result {up down both 0}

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
