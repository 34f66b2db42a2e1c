# Yosys mapping to the measured Liberty

source [file join [file dirname [info script]] helpers.tcl]
package require json

set fixtures [file join $::home tests fixtures yosys]
set design [file join $fixtures cmp4_sel.v]
set top cmp4_sel
set functions [file join $fixtures cell_functions.v]
set work [file join [temporaryDirectory] yosys]
file mkdir $work

# Each kit's measured library: the cells whose imported logic is proved, the cells that the
# mapping must use, the inverter of the planted faults, a cell the library does not hold, and
# the planted change that the proof must refuse.
set kits {
    sky130hd {
        cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__mux2i_1}
        mapping {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__mux2i_1}
        inverter sky130_fd_sc_hd__inv_1
        foreign sky130_fd_sc_hd__clkinv_1
        planted {swapped_mux sky130_fd_sc_hd__mux2i_1}
    }
    sg13g2 {
        cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a221oi_1 sg13g2_buf_8}
        mapping {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_a221oi_1}
        inverter sg13g2_inv_1
        foreign sg13g2_inv_2
        planted {inverter_as_buffer sg13g2_buf_8}
    }
    asap7 {
        cells {INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL BUFx4_ASAP7_75t_SL}
        mapping {INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL}
        inverter INVx1_ASAP7_75t_SL
        foreign INVx2_ASAP7_75t_SL
        planted {inverter_as_buffer BUFx4_ASAP7_75t_SL}
    }
}

# ABC's default script for a Liberty ends in &nf, which crashes (ABC status B) on a library
# without a buffer cell; the measured library holds buf_1 for that reason, and map-default-script
# runs that script. The main mapping runs the area mapper after dch, which picks mux2i where
# plain map does not.
set abc_script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map,-a}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# run a Yosys script in a folder of its own; returns {status log}
proc run_yosys {name lines} {
    if {[auto_execok yosys] eq {}} {
        error "yosys is not on PATH"
    }
    set directory [file join $::work $name]
    file mkdir $directory
    set script [file join $directory $name.ys]
    set log [file join $directory $name.log]
    write_text $script [join $lines \n]\n

    # ABC keeps its scratch files and a cache of each Liberty under TMPDIR. The cache is keyed on
    # the library's path and its time stamp in whole seconds, so a library rewritten in place could
    # be mapped from a stale cache; a TMPDIR of this run's own keeps both to it. ABC hangs when TERM
    # is unset, as it is in CI, and TMPDIR is long (36 characters hung), so the folder is short.
    set short /tmp/ry[pid]
    file mkdir $short
    set ::env(TMPDIR) $short
    set status 0
    if {[catch {exec yosys -q -l $log -s $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "yosys did not run $script: $output"
        }
        set status [lindex $code 2]
    }
    if {![file exists $log]} {
        error "yosys wrote no log for $script (exit $status): $output"
    }
    return [list $status $log]
}

# files that a run reads must be there
proc require {library args} {
    if {![file exists $library]} {
        error "no Liberty file $library"
    }
    foreach file $args {
        if {![file exists $file]} {
            error "no file $file"
        }
    }
}

# the lines of a Yosys log that report a failure
proc failure_lines {log} {
    set found {}
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {error|failed|not available|cannot} $line]} {
            lappend found [string trim $line]
        }
    }
    return [join $found "; "]
}

# cells of a Liberty file: name -> {line pins pg_pins timing}, each pin {direction function}
proc library_cells {file} {
    require $file
    set data [::reliq::liberty::contents $file]
    set tokens [::reliq::liberty::tokenize $file $data 1]
    lassign [::reliq::liberty::parse_group $file $tokens 0 0] library
    if {[lindex $library 1] ne "library"} {
        error "$file:[lindex $library 3]: expected a library group, found [lindex $library 1]"
    }
    set cells [dict create]
    foreach statement [lindex $library 4] {
        lassign $statement kind type arguments line body
        if {$kind ne "group" || $type ne "cell"} {
            continue
        }
        set cell [dict create line $line pins {} pg_pins {} timing 0]
        foreach inner $body {
            lassign $inner kind type names - pinBody
            if {$kind ne "group"} {
                continue
            }
            if {$type eq "pg_pin"} {
                dict lappend cell pg_pins {*}$names
            } elseif {$type eq "pin"} {
                set direction [lindex [::reliq::liberty::find $pinBody direction simple] 2]
                set function [lindex [::reliq::liberty::find $pinBody function simple] 2]
                foreach group $pinBody {
                    if {[lindex $group 0] eq "group" && [lindex $group 1] eq "timing"} {
                        dict incr cell timing
                    }
                }
                foreach pin $names {
                    dict set cell pins $pin [dict create direction $direction function $function]
                }
            }
        }
        dict set cells [lindex $arguments 0] $cell
    }
    return $cells
}

# copy a Liberty file without some of its cells
proc library_without {file cells copy} {
    require $file
    set text [read_text $file]
    foreach cell $cells {
        set at [::reliq::liberty::find_cell $text $cell]
        if {$at < 0} {
            error "$file: no cell $cell"
        }

        # cut from the start of the cell's line through its closing brace
        set depth 0
        set end -1
        foreach brace [regexp -all -inline -indices -start $at {[{}]} $text] {
            set i [lindex $brace 0]
            incr depth [expr {[string index $text $i] eq "\{" ? 1 : -1}]
            if {$depth == 0} {
                set end $i
                break
            }
        }
        if {$end < 0} {
            error "$file: cell $cell is not closed"
        }
        set start [expr {[string last \n $text $at] + 1}]
        set text [string replace $text $start $end]
    }
    write_text $copy $text
    return $copy
}

# synthesize the design and map it to a library; returns the written netlist
proc map_design {name library {script {}}} {
    global design top
    require $library
    set netlist [file join $::work $name mapped.v]
    set abc [list abc -liberty $library]
    if {$script ne {}} {
        lappend abc -script $script
    }
    lassign [run_yosys $name [list \
        [list read_verilog $design] \
        [list synth -top $top -flatten] \
        [join $abc] \
        opt_clean \
        [list write_verilog -noattr $netlist]]] status log
    if {$status != 0} {
        error "yosys mapping to $library failed (exit $status): [failure_lines $log]"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {warning} $line]} {
            puts "yosys: $name: [string trim $line]"
        }
    }
    return $netlist
}

# cell types of a written netlist and their counts, read back against the library
proc netlist_cells {name library netlist} {
    global top
    require $library $netlist
    set json [file join $::work $name cells.json]
    lassign [run_yosys $name [list \
        [list read_liberty -lib $library] \
        [list read_verilog $netlist] \
        [list hierarchy -top $top] \
        [list tee -q -o $json stat -json]]] status log
    if {$status != 0} {
        error "yosys could not read back $netlist (exit $status): [failure_lines $log]"
    }
    set statistics [json::json2dict [read_text $json]]
    foreach {module figures} [dict get $statistics modules] {
        if {[string trimleft $module \\] eq $top} {
            return [dict get $figures num_cells_by_type]
        }
    }
    error "$json: no statistics of module $top"
}

# cell types that are not cells of the library, internal gates included
proc foreign_cells {cells library} {
    set known [dict keys [library_cells $library]]
    set foreign {}
    dict for {type count} $cells {
        if {$type ni $known} {
            lappend foreign $type
        }
    }
    return [lsort $foreign]
}

# prove a netlist equivalent to the design, the library's cells imported as their functions
proc prove {name library netlist} {
    global design top
    require $library $netlist
    lassign [run_yosys $name [list \
        [list read_verilog $design] \
        proc \
        [list rename $top gold] \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list rename $top gate] \
        {hierarchy -check} \
        flatten \
        {miter -equiv -flatten -make_assert gold gate miter} \
        {hierarchy -top miter} \
        {sat -verify -prove-asserts -show-ports miter}]] status log
    return [proof_result $status $log]
}

# proved or disproved from a sat run; anything else is an error
proc proof_result {status log} {
    set text [read_text $log]
    if {[regexp {Imported (\d+) cells to SAT database} $text -> count]} {
        puts "yosys: [file tail $log]: $count cells in the SAT problem"
    }
    if {$status == 0 && [string match "*SAT proof finished - no model found: SUCCESS!*" $text]} {
        return proved
    }
    if {$status != 0 && [string match "*SAT proof finished - model found: FAIL!*" $text]} {
        return disproved
    }
    error "$log: the proof neither passed nor failed (exit $status): [failure_lines $log]"
}

# prove the imported module of one cell against its data-sheet logic
proc prove_cell {name library cell} {
    global functions
    require $library
    lassign [run_yosys $name [list \
        [list read_verilog $functions] \
        [list read_liberty $library] \
        [list miter -equiv -flatten -make_assert ${cell}_function $cell miter] \
        {hierarchy -top miter} \
        {sat -verify -prove-asserts miter}]] status log
    return [proof_result $status $log]
}

# modules that read_liberty makes of a library: name -> {blackbox ports cells}
proc imported_cells {name library} {
    require $library
    set json [file join $::work $name imported.json]
    lassign [run_yosys $name [list [list read_liberty $library] [list write_json $json]]] status log
    if {$status != 0} {
        error "yosys read_liberty failed on $library (exit $status): [failure_lines $log]"
    }
    set result [dict create]
    dict for {module body} [dict get [json::json2dict [read_text $json]] modules] {
        set ports [dict create]
        dict for {port entry} [dict get $body ports] {
            dict set ports $port [dict get $entry direction]
        }
        set attributes [dict get $body attributes]
        set blackbox [expr {[dict exists $attributes blackbox] || [dict exists $attributes whitebox]}]
        dict set result $module [dict create blackbox $blackbox ports $ports cells [dict size [dict get $body cells]]]
    }
    return $result
}

# the first instance of a cell type in a netlist: {start end text}
proc first_instance {netlist text type} {
    if {![regexp -indices "(?:^|\n)\[ \t\]*$type\[ \t\]+\[^ \t(\]+\[ \t\]*\\(\[^;\]*\\);" $text found]} {
        error "$netlist: no $type instance"
    }
    lassign $found start end
    return [list $start $end [string range $text $start $end]]
}

# copy a netlist with the data inputs of its first mux2i swapped
proc swapped_mux {netlist copy mux} {
    set text [read_text $netlist]
    lassign [first_instance $netlist $text $mux] start end instance
    set swapped [string map {.A0( .A1( .A1( .A0(} $instance]
    write_text $copy [string replace $text $start $end $swapped]
    return $copy
}

# copy a netlist with its first inverter retyped as a buffer, on the buffer's own output pin
proc inverter_as_buffer {netlist copy buffer} {
    set pins [dict get [library_cells $::measured] $buffer pins]
    set outputs [dict keys [dict filter $pins script {pin fields} {expr {[dict get $fields direction] eq "output"}}]]
    if {[llength $outputs] != 1} {
        error "$::measured: buffer $buffer has outputs {$outputs}, not one"
    }
    set text [read_text $netlist]
    lassign [first_instance $netlist $text $::inverter] start end instance
    regsub {^(\s*)\S+} $instance "\\1$buffer" instance
    write_text $copy [string replace $text $start $end [string map [list .Y( .[lindex $outputs 0](] $instance]]
    return $copy
}

# copy a netlist with its first inverter written as a Verilog expression
proc inverter_as_assign {netlist copy} {
    set text [read_text $netlist]
    lassign [first_instance $netlist $text $::inverter] start end instance
    if {![regexp {\.A\(([^)]*)\)} $instance -> input] || ![regexp {\.Y\(([^)]*)\)} $instance -> output]} {
        error "$netlist: inverter without both pins: $instance"
    }
    write_text $copy [string replace $text $start $end "\n  assign $output = ~$input;"]
    return $copy
}

# copy a netlist with its first inverter retyped as a cell the library does not hold
proc inverter_retyped {netlist copy} {
    set text [read_text $netlist]
    lassign [first_instance $netlist $text $::inverter] start end instance
    regsub $::inverter $instance $::foreign instance
    write_text $copy [string replace $text $start $end $instance]
    return $copy
}

foreach {kit settings} $kits {
    set measured [::reliq::paths::file measured_lib $kit]
    set proved_cells [dict get $settings cells]
    set mapping_cells [dict get $settings mapping]
    set inverter [dict get $settings inverter]
    set foreign [dict get $settings foreign]
    lassign [dict get $settings planted] planted_kind planted_cell
    set mapped [file join $work $kit-map mapped.v]

    puts "yosys: measured library $measured"

    test $kit-measured-library {the measured library exists and holds the mapping cells} -body {
        set cells [library_cells $measured]
        puts "yosys: measured library cells: [lsort [dict keys $cells]]"
        set missing {}
        foreach cell $mapping_cells {
            if {![dict exists $cells $cell]} {
                lappend missing $cell
            }
        }
        set missing
    } -result {}

    puts "yosys: the library's cell functions as read_liberty imports them"

    test $kit-cells-carry-groups {each mapping cell carries an output function, pg_pin groups and timing groups} -body {
        set cells [library_cells $measured]
        set short {}
        foreach cell $mapping_cells {
            set entry [dict get $cells $cell]
            set outputs {}
            dict for {pin fields} [dict get $entry pins] {
                if {[dict get $fields direction] eq "output"} {
                    lappend outputs $pin [dict get $fields function]
                }
            }
            puts "yosys: $cell: functions $outputs, pg_pin [dict get $entry pg_pins], timing groups [dict get $entry timing]"
            if {[llength $outputs] == 0 || "" in $outputs || [llength [dict get $entry pg_pins]] == 0
                    || [dict get $entry timing] == 0} {
                lappend short $cell
            }
        }
        set short
    } -result {}

    test $kit-import-modules {read_liberty makes each cell a module of its signal pins that holds logic} -body {
        set cells [library_cells $measured]
        set imported [imported_cells import $measured]
        set wrong {}
        dict for {cell entry} $cells {
            if {![dict exists $imported $cell]} {
                lappend wrong "$cell not imported"
                continue
            }
            set module [dict get $imported $cell]
            set expected [dict create]
            dict for {pin fields} [dict get $entry pins] {
                dict set expected $pin [dict get $fields direction]
            }
            puts "yosys: $cell imported with ports [dict get $module ports] and [dict get $module cells] cells"
            if {[lsort -stride 2 [dict get $module ports]] ne [lsort -stride 2 $expected]} {
                lappend wrong "$cell ports [dict get $module ports], Liberty pins $expected"
            }
            # a buffer's function is its input, which Yosys imports as a connection, not a cell
            set buffer [expr {[llength [dict get $module ports]] == 4}]
            if {[dict get $module blackbox] || ([dict get $module cells] == 0 && !$buffer)} {
                lappend wrong "$cell imported without logic"
            }
        }
        set wrong
    } -result {}

    foreach cell $proved_cells {
        test $kit-import-function-$cell "the imported $cell equals its data-sheet logic" -body {
            prove_cell function-$cell $measured $cell
        } -result proved
    }

    puts "yosys: mapping $design"

    test $kit-map-library-cells {the mapped netlist holds only cells of the measured library} -body {
        set netlist [map_design $kit-map $measured $abc_script]
        set cells [netlist_cells $kit-map-cells $measured $netlist]
        puts "yosys: mapped cells: $cells, [tcl::mathop::+ 0 {*}[dict values $cells]] in all"
        foreign_cells $cells $measured
    } -result {}

    test $kit-map-every-cell {the mapping uses every mapping cell} -body {
        set cells [netlist_cells $kit-map-used $measured $mapped]
        set unused {}
        foreach cell $mapping_cells {
            if {![dict exists $cells $cell]} {
                lappend unused $cell
            }
        }
        set unused
    } -result {}

    test $kit-map-proof {the mapped netlist is proved equivalent to the design} -body {
        prove $kit-proof $measured $mapped
    } -result proved

    test $kit-map-default-script {ABC's default script maps the design to the measured library} -body {
        set netlist [map_design $kit-default $measured]
        foreign_cells [netlist_cells $kit-default-cells $measured $netlist] $measured
    } -result {}

    puts "yosys: planted faults"

    test $kit-planted-$planted_kind "a netlist with the planted change $planted_kind fails the proof" -body {
        set copy [$planted_kind $mapped [file join $work $kit-planted.v] $planted_cell]
        prove $kit-planted $measured $copy
    } -result disproved

    test $kit-planted-internal-gate {an inverter written as an expression is reported as an internal gate} -body {
        set copy [inverter_as_assign $mapped [file join $work $kit-assign.v]]
        foreign_cells [netlist_cells $kit-assign-cells $measured $copy] $measured
    } -result [list {$not}]

    test $kit-planted-foreign-cell {a cell that the library does not hold is reported} -body {
        set copy [inverter_retyped $mapped [file join $work $kit-retyped.v]]
        foreign_cells [netlist_cells $kit-retyped-cells $measured $copy] $measured
    } -result $foreign

    # ABC rejects a library without an inverter rather than leaving unmapped cells
    # Without the inverter ABC either stops, or writes a netlist that the checks refuse: with buf_1
    # in the library it drops the inversions ("genlib library reader cannot detect the invertor
    # gate"), and the proof disproves the netlist.
    test $kit-planted-no-inverter {a library without the inverter fails the mapping or its checks} -body {
        set copy [library_without $measured $inverter [file join $work $kit-no_inverter.lib]]
        if {[catch {map_design $kit-no-inverter $copy $abc_script} netlist]} {
            puts "yosys: without the inverter ABC stops: $netlist"
            list [string match "yosys mapping to $copy failed*ABC*" $netlist]
        } else {
            set cells [netlist_cells $kit-no-inverter-cells $copy $netlist]
            set outside [foreign_cells $cells $copy]
            set proof [prove $kit-no-inverter-proof $copy $netlist]
            puts "yosys: without the inverter ABC maps to $cells; foreign cells {$outside}; proof $proof"
            list [expr {$outside ne {} || $proof ne "proved"}]
        }
    } -result 1

    test $kit-planted-missing-library {a missing library file fails with its name} -body {
        map_design $kit-missing [file join $work absent.lib] $abc_script
    } -returnCodes error -match glob -result "no Liberty file */absent.lib"

    test $kit-planted-missing-proof-library {the proof fails with the name of a missing library} -body {
        prove $kit-missing-proof [file join $work absent.lib] $design
    } -returnCodes error -match glob -result "no Liberty file */absent.lib"

    test $kit-planted-missing-netlist {the proof fails with the name of a missing netlist} -body {
        prove $kit-missing-netlist $measured [file join $work absent.v]
    } -returnCodes error -match glob -result "no file */absent.v"
}

file delete -force $work
finish
