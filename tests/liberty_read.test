# OpenSTA and Yosys reading RELIQ's Liberty files

source [file join [file dirname [info script]] helpers.tcl]
package require json

set kit sky130hd
set measured [::reliq::paths::file measured_lib $kit]
set released [::reliq::paths::file released_lib $kit]
set sample_dir [file join $::home liberty]
set work [file join [temporaryDirectory] liberty_read]
file mkdir $work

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

proc require {file} {
    if {![file exists $file]} {
        error "no Liberty file $file"
    }
}

# run a tool on a script; returns {status lines}
proc run_tool {tool arguments} {
    if {[auto_execok $tool] eq {}} {
        error "$tool is not on PATH"
    }
    set status 0
    if {[catch {exec $tool {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$tool did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [split $output \n]]
}

# sort tool output into problems and the values of expected lines
#
# A line that names a warning or an error, or that is not one of the expected forms, is a problem.
proc sort_output {tool status lines forms} {
    set problems {}
    set values [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems "$tool: $line"
            continue
        }
        set matched 0
        foreach form $forms {
            if {[regexp "^$form (.+)$" $line -> value]} {
                dict lappend values $form $value
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend problems "$tool: line not understood: $line"
        }
    }
    if {$status != 0} {
        lappend problems "$tool exited with $status"
    }
    return [list $problems $values]
}

# cells of a Liberty file: name -> pin -> direction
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
        set pins [dict create]
        foreach inner $body {
            lassign $inner kind type names - pinBody
            if {$kind ne "group" || $type ne "pin"} {
                continue
            }
            set direction [lindex [::reliq::liberty::find $pinBody direction simple] 2]
            foreach pin $names {
                dict set pins $pin $direction
            }
        }
        dict set cells [lindex $arguments 0] $pins
    }
    return $cells
}

# OpenSTA reads a Liberty file; returns {problems cells}
proc sta_read {name file} {
    set script [file join $::work $name.sta.tcl]
    write_text $script [join [list \
        [list read_liberty $file] \
        {foreach cell [get_lib_cells -quiet */*] { puts "cell [get_name $cell]" }}] \n]\n
    lassign [run_tool sta [list -no_init -no_splash -exit $script]] status lines
    lassign [sort_output sta $status $lines {cell}] problems values
    return [list $problems [lsort [expr {[dict exists $values cell] ? [dict get $values cell] : {}}]]]
}

# Yosys reads a Liberty file as blackboxes; returns {problems cells}
proc yosys_read {name file} {
    set json [file join $::work $name.json]
    file delete $json
    set script [file join $::work $name.ys]
    write_text $script [join [list [list read_liberty -lib $file] [list write_json $json]] \n]\n
    lassign [run_tool yosys [list -q -s $script]] status lines
    lassign [sort_output yosys $status $lines {}] problems
    set cells {}
    if {[file exists $json]} {
        set cells [lsort [dict keys [dict get [json::json2dict [read_text $json]] modules]]]
    } else {
        lappend problems "yosys wrote no $json"
    }
    return [list $problems $cells]
}

# every problem that OpenSTA and Yosys report on reading a Liberty file
proc read_check {name file} {
    require $file
    set problems {}
    if {[catch {lsort [dict keys [library_cells $file]]} expected]} {
        lappend problems "Liberty reader: $expected"
        set expected {}
    }
    puts "liberty_read: $name: [llength $expected] cells in the file: $expected"

    lassign [sta_read $name $file] found cells
    lappend problems {*}$found
    puts "liberty_read: $name: OpenSTA read [llength $cells] cells"
    if {$cells ne $expected && $found eq {}} {
        lappend problems "sta: read cells $cells, the file holds $expected"
    }

    lassign [yosys_read $name $file] found cells
    lappend problems {*}$found
    puts "liberty_read: $name: Yosys read [llength $cells] cells"
    if {$cells ne $expected && $found eq {}} {
        lappend problems "yosys: read cells $cells, the file holds $expected"
    }

    foreach problem $problems {
        puts "liberty_read: $name: $problem"
    }
    return $problems
}

# one-instance Verilog module of a cell
proc one_instance {cell pins} {
    set ports {}
    set declarations {}
    set connections {}
    dict for {pin direction} $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            error "pin $pin of $cell is not a plain Verilog name"
        }
        switch -- $direction {
            input - output - inout {}
            internal { continue }
            default { error "pin $pin of $cell has direction '$direction'" }
        }
        lappend ports $pin
        lappend declarations "  $direction $pin;"
        lappend connections ".$pin\($pin\)"
    }
    return "module one_$cell ([join $ports {, }]);\n[join $declarations \n]\n  $cell u0 ([join $connections {, }]);\nendmodule\n"
}

# OpenSTA links a one-instance design of each cell to the library cell; returns the problems
#
# link_design takes its modules from the Verilog read before it, so the file is read again for each.
proc link_check {name file cells} {
    require $file
    if {[dict size $cells] == 0} {
        puts "liberty_read: $name: no cell to link"
        return {}
    }
    set verilog [file join $::work $name.v]
    set text {}
    foreach cell [dict keys $cells] {
        append text [one_instance $cell [dict get $cells $cell]]
    }
    write_text $verilog $text
    set lines [list [list read_liberty $file]]
    foreach cell [dict keys $cells] {
        lappend lines [list read_verilog $verilog] [list link_design one_$cell] \
            [format {foreach instance [get_cells *] {
    set library_cell [get_property $instance liberty_cell]
    set library_cell [expr {$library_cell in {{} NULL} ? "none" : [get_name $library_cell]}]
    puts "linked %s [get_full_name $instance] [get_property $instance ref_name] $library_cell"
}} one_$cell]
    }
    set script [file join $::work $name.link.tcl]
    write_text $script [join $lines \n]\n
    lassign [run_tool sta [list -no_init -no_splash -exit $script]] status output
    lassign [sort_output sta $status $output {linked}] problems values
    set linked [expr {[dict exists $values linked] ? [dict get $values linked] : {}}]
    foreach cell [dict keys $cells] {
        if {"one_$cell u0 $cell $cell" ni $linked} {
            lappend problems "sta: one_$cell did not link one instance of $cell"
        }
    }
    puts "liberty_read: $name: OpenSTA linked [llength $linked] one-instance designs"
    foreach problem $problems {
        puts "liberty_read: $name: $problem"
    }
    return $problems
}

# copy a Liberty file with a line placed after the library line; returns {copy line}
proc with_line {file text copy} {
    require $file
    set lines [split [read_text $file] \n]
    set index [lsearch -regexp $lines {^\s*library\s*\(}]
    if {$index < 0} {
        error "$file: no library line"
    }
    write_text $copy [join [linsert $lines [expr {$index + 1}] $text] \n]
    return [list $copy [expr {$index + 2}]]
}

# copy a Liberty file with its first input pin given an unknown direction; returns {copy line}
proc with_bad_direction {file copy} {
    require $file
    set lines [split [read_text $file] \n]
    set index [lsearch -regexp $lines {^\s*direction\s*:\s*"?input"?\s*;}]
    if {$index < 0} {
        error "$file: no input pin"
    }
    lset lines $index [regsub {input} [lindex $lines $index] sideways]
    write_text $copy [join $lines \n]
    return [list $copy [expr {$index + 1}]]
}

# copy a Liberty file without its cells
proc without_cells {file copy} {
    require $file
    set text [read_text $file]
    foreach cell [dict keys [library_cells $file]] {
        set at [::reliq::liberty::find_cell $text $cell]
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
        set text [string replace $text [expr {[string last \n $text $at] + 1}] $end]
    }
    write_text $copy $text
    return $copy
}

# whether any problem of a tool names a line of a file
proc names_line {problems tool file line} {
    foreach problem $problems {
        if {[string match "$tool: *" $problem] && [string match "*$file*line $line*" $problem]} {
            return 1
        }
    }
    return 0
}

puts "liberty_read: files under test"
set files {}
foreach written {sky130hd sg13g2 asap7} {
    lappend files measured-$written [::reliq::paths::file measured_lib $written] \
        released-$written [::reliq::paths::file released_lib $written]
}
set samples [lsort [glob -nocomplain -directory $sample_dir -types f *.lib]]
foreach sample $samples {
    lappend files sample-[file rootname [file tail $sample]] $sample
}
foreach {label file} $files {
    puts "liberty_read: $label: $file"
}

test samples-present {the committed Liberty samples are there} -body {
    if {[llength $samples] == 0} {
        error "no Liberty sample *.lib in $sample_dir"
    }
    llength $samples
} -match regexp -result {^[1-9][0-9]*$}

foreach {label file} $files {
    test read-$label "OpenSTA and Yosys read the $label library with no warning" -body {
        read_check $label $file
    } -result {}

    test link-$label "OpenSTA links one instance of each cell of the $label library with no warning" -body {
        link_check $label $file [library_cells $file]
    } -result {}
}

puts "liberty_read: planted faults in copies of the measured library"

test planted-syntax {a syntax error fails the read in both tools, at its line} -body {
    lassign [with_line $measured {    time_unit "1ns";} [file join $work syntax.lib]] copy line
    set problems [read_check syntax $copy]
    list [names_line $problems sta $copy $line] [string match "*yosys: *line $line*" $problems]
} -result {1 1}

test planted-direction {an unknown pin direction is a warning of OpenSTA and an error of Yosys} -body {
    lassign [with_bad_direction $measured [file join $work direction.lib]] copy line
    set problems [read_check direction $copy]
    list [names_line $problems sta $copy $line] [string match "*yosys: *direction*" $problems]
} -result {1 1}

known_miss planted-unknown-attribute {an attribute that Liberty does not define fails the read} {
    lassign [with_line $measured {    reliq_probe_attribute : 1.0;} [file join $work attribute.lib]] copy line
    set problems [read_check attribute $copy]
    if {[llength $problems] == 0} {
        puts "liberty_read: attribute: neither OpenSTA nor Yosys reports the attribute on line $line"
    }
    expr {[llength $problems] > 0}
} 1

test planted-no-cell {a library without cells reads and links cleanly} -body {
    set copy [without_cells $measured [file join $work empty.lib]]
    list [read_check empty $copy] [link_check empty $copy [library_cells $copy]] [dict size [library_cells $copy]]
} -result {{} {} 0}

test planted-foreign-link {a design of a cell that the library does not hold fails the link} -body {
    set problems [link_check foreign $measured {sky130_fd_sc_hd__clkinv_1 {A input Y output}}]
    list [string match "*sta: Warning*sky130_fd_sc_hd__clkinv_1 not found*" $problems] \
        [string match "*did not link one instance of sky130_fd_sc_hd__clkinv_1*" $problems]
} -result {1 1}

test planted-garbled-output {tool output with a warning and an unknown line is two problems} -body {
    lindex [sort_output sta 0 {{cell a} {Warning 1: something} {cell b} {loaded}} {cell}] 0
} -result {{sta: Warning 1: something} {sta: line not understood: loaded}}

test planted-exit-status {a tool that exits non-zero is a problem} -body {
    lindex [sort_output yosys 1 {} {}] 0
} -result {{yosys exited with 1}}

test planted-missing-read {a missing Liberty file fails the read with its name} -body {
    read_check missing [file join $work absent.lib]
} -returnCodes error -match glob -result "no Liberty file */absent.lib"

test planted-missing-link {a missing Liberty file fails the link with its name} -body {
    link_check missing [file join $work absent.lib] {}
} -returnCodes error -match glob -result "no Liberty file */absent.lib"

file delete -force $work
finish
