# Kit settings

namespace eval ::reliq::kit {}

# read a kit file and expand its paths
proc ::reliq::kit::load {name} {
    set file [::file join $::reliq::home kits $name.tcl]
    if {![::file exists $file]} {
        error "kit $name: no kit file $file"
    }
    return [load_file $name $file]
}

# read the kit file of a name from a given file
proc ::reliq::kit::load_file {name file} {
    # source the kit in this proc's scope so its dict stays local
    if {[catch {source $file} message]} {
        error "kit $name: $file failed to load: $message"
    }
    if {![info exists kit]} {
        error "kit $name: $file does not fill a dict named kit"
    }
    if {[catch {dict size $kit}]} {
        error "kit $name: kit in $file is not a dict"
    }

    set result {}
    dict for {key value} $kit {
        dict set result $key [expand $name $file $key $value]
    }

    # the first of several drivers is the one of the single-driver keys
    if {[dict exists $result drivers]} {
        if {[catch {dict size [dict get $result drivers]}] || [dict size [dict get $result drivers]] == 0} {
            error "kit $name: drivers in $file is not a dict of cells and their arcs"
        }
        set first [lindex [dict keys [dict get $result drivers]] 0]
        set arc [dict get $result drivers $first]
        foreach {key value} [list driver $first driver_arc $arc] {
            if {![dict exists $result $key]} {
                dict set result $key $value
            } elseif {[dict get $result $key] ne $value} {
                error "kit $name: $key in $file is [dict get $result $key], but the first of drivers gives $value"
            }
        }
    }
    return $result
}

# driver cell -> arc {from to sense side} of every driver that the nets are sized for
proc ::reliq::kit::drivers {kit} {
    if {[dict exists $kit drivers]} {
        return [dict get $kit drivers]
    }
    return [dict create [dict get $kit driver] [dict get $kit driver_arc]]
}

# expand environment variables in one value
#
# A value is a list, and each element that names a variable is a path that must exist, so a
# kit may give its Liberty as several files or an environment beside plain words.
proc ::reliq::kit::expand {name file key value} {
    if {![regexp {\$\{?[A-Za-z_]} $value]} {
        return $value
    }
    if {[catch {llength $value}]} {
        error "kit $name: $key in $file is not a Tcl list"
    }
    set result {}
    foreach element $value {
        set names [regexp -all -inline {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $element]
        if {$names eq {}} {
            lappend result $element
            continue
        }
        set map {}
        foreach {whole variable} $names {
            if {![info exists ::env($variable)] || $::env($variable) eq {}} {
                error "kit $name: $key in $file uses \$$variable, which is not set in the environment"
            }
            lappend map $whole $::env($variable)
        }
        set expanded [string map $map $element]
        if {![::file exists $expanded]} {
            error "kit $name: $key in $file names $expanded, which does not exist"
        }
        lappend result $expanded
    }
    return $result
}

# the kit's model section with every path made absolute
#
# ngspice reads `.lib FILE SECTION` by scanning the whole combined library (about 8 s a process
# on sky130), so the deck gets the section's own lines instead, which load the same files.
#
# A kit whose model file has no sections (ASAP7) sets no models_section and gets the file whole.
proc ::reliq::kit::model_header {kit} {
    set file [dict get $kit models]
    if {![dict exists $kit models_section] || [dict get $kit models_section] eq {}} {
        if {![::file readable $file]} {
            error "$file: cannot read the device models"
        }
        return ".include $file"
    }
    set section [dict get $kit models_section]
    set directory [::file dirname $file]
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $fields] == 2 && [lindex $fields 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            return [join $header \n]
        }
        switch -- $keyword {
            .include - .inc {
                set path [string trim [lindex $fields 1] {"'}]
                if {[::file pathtype $path] ne "absolute"} {
                    set path [::file normalize [::file join $directory $path]]
                }
                if {![::file exists $path]} {
                    error "$file:$number: section $section includes $path, which does not exist"
                }
                lappend header ".include $path"
            }
            .lib {
                error "$file:$number: a nested .lib in section $section is not supported"
            }
            default {
                lappend header $line
            }
        }
    }
    if {!$found} {
        error "$file: no section .lib $section"
    }
    error "$file: section $section has no .endl"
}

# model files that a deck header includes, in order
proc ::reliq::kit::included_files {text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> path]} {
            lappend files [::file normalize $path]
        }
    }
    return $files
}

# the .spiceinit of a run folder: the kit's start-up file, its OSDI models and one thread
proc ::reliq::kit::spiceinit {kit} {
    set lines {}
    if {[dict exists $kit spiceinit]} {
        set channel [open [dict get $kit spiceinit] r]
        lappend lines [string trimright [read $channel]]
        close $channel
    }
    if {[dict exists $kit osdi]} {
        foreach library [dict get $kit osdi] {
            lappend lines "osdi $library"
        }
    }
    lappend lines "set num_threads=1"
    return "[join $lines \n]\n"
}

# environment that the kit's decks need, name -> value, whatever the user's environment holds
proc ::reliq::kit::deck_env {kit} {
    if {![dict exists $kit deck_env]} {
        return {}
    }
    set result [dict get $kit deck_env]
    if {[catch {dict size $result}]} {
        error "kit [dict get $kit name]: deck_env is not a dict of names and values"
    }
    dict for {variable value} $result {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $variable]} {
            error "kit [dict get $kit name]: deck_env names '$variable', which is no environment variable"
        }
    }
    return $result
}

# what a run folder needs besides its deck: the .spiceinit text and the environment of ngspice
proc ::reliq::kit::run_setup {kit} {
    return [dict create spiceinit [spiceinit $kit] env [deck_env $kit]]
}

# the command that runs ngspice on a deck in a run folder, with the kit's environment
proc ::reliq::kit::ngspice_command {kit deck} {
    set command [list env OMP_NUM_THREADS=1]
    dict for {variable value} [deck_env $kit] {
        lappend command $variable=$value
    }
    return [concat $command [list ngspice -b $deck]]
}

# the header of a deck run outside signoff: the kit's model section, the corner's temperature,
# the supply as parameter vdd, and a fixed seed
proc ::reliq::kit::deck_header {kit liberty} {
    foreach name {nom_voltage nom_temperature} {
        if {![dict exists $liberty $name]} {
            error "[dict get $kit liberty] gives no $name"
        }
    }
    join [list [model_header $kit] \
        ".temp [dict get $liberty nom_temperature]" \
        ".param vdd=[dict get $liberty nom_voltage]" \
        ".option seed=1"] \n
}

namespace eval ::reliq::kit {
    # Resistors of the plain ASAP7 netlist go down to 1e-5 Ohm. They are raised to this value,
    # as signoff's arcs check does, because resistors of micro-ohms stall ngspice.
    variable least_resistance 0.05
}

# one element line of a plain netlist made ready for ngspice: an M device renamed to start with N
# (the OSDI BSIM-CMG model takes only N devices) without its W=, a resistor under the least value
# raised to it
proc ::reliq::kit::prepared_line {file number line} {
    variable least_resistance
    set fields [regexp -all -inline {\S+} $line]
    set first [string index [lindex $fields 0] 0]
    switch -glob -- $first {
        {} - {\*} - . {
            return $line
        }
        [Mm] {
            if {[llength $fields] < 6} {
                error "$file:$number: device line '$line' has fewer than six fields"
            }
            set kept [list N[lindex $fields 0]]
            foreach field [lrange $fields 1 end] {
                if {![regexp -nocase {^w=} $field]} {
                    lappend kept $field
                }
            }
            return [join $kept]
        }
        [Rr] {
            if {[llength $fields] < 4} {
                error "$file:$number: resistor line '$line' has fewer than four fields"
            }
            set value [::reliq::netlist::spice_number [lindex $fields 3]]
            if {$value eq {} || $value <= 0} {
                error "$file:$number: resistor value '[lindex $fields 3]' is not a positive number"
            }
            if {$value < $least_resistance} {
                lset fields 3 $least_resistance
            }
            return [join $fields]
        }
        [Cc] {
            if {[llength $fields] < 4} {
                error "$file:$number: capacitor line '$line' has fewer than four fields"
            }
            if {[::reliq::netlist::spice_number [lindex $fields 3]] eq {}} {
                error "$file:$number: capacitor value '[lindex $fields 3]' is not a number"
            }
            return [join $fields]
        }
        [Xx] {
            if {[llength $fields] < 2} {
                error "$file:$number: instance line '$line' names no subcircuit"
            }
            return [join $fields]
        }
        default {
            error "$file:$number: '$line' is no element that a cell netlist holds (M, R, C or X)"
        }
    }
}

# subcircuits of a netlist: lower-case name -> {name line lines}, each line {number text} with
# continuations joined
proc ::reliq::kit::read_subckts {file} {
    set raw [::reliq::util::read_lines $file "the netlist"]

    # join continuation lines
    set joined {}
    set number 0
    foreach text $raw {
        incr number
        if {[string index $text 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$file:$number: continuation line with no line before it"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $text 1 end]"
        } else {
            lappend joined [list $number $text]
        }
    }

    # cut the subcircuits
    set result [dict create]
    set current {}
    foreach entry $joined {
        lassign $entry number text
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne {}} {
                error "$file:$number: .subckt inside .subckt [dict get $current name]"
            }
            if {[llength $fields] < 2} {
                error "$file:$number: .subckt has no name"
            }
            set current [dict create name [lindex $fields 1] line $number lines [list $entry]]
        } elseif {$keyword eq ".ends"} {
            if {$current eq {}} {
                error "$file:$number: .ends outside a .subckt"
            }
            dict lappend current lines $entry
            set key [string tolower [dict get $current name]]
            if {[dict exists $result $key]} {
                error "$file:[dict get $current line]: .subckt [dict get $current name] is defined again (first on line [dict get $result $key line])"
            }
            dict set result $key $current
            set current {}
        } elseif {$current ne {}} {
            dict lappend current lines $entry
        }
    }
    if {$current ne {}} {
        error "$file:[dict get $current line]: .subckt [dict get $current name] has no .ends"
    }
    return $result
}

# names of the subcircuits that a cell needs, each once, every one after those it instantiates
proc ::reliq::kit::needed_subckts {file subckts cell {above {}} {done {}}} {
    set key [string tolower $cell]
    if {$key in $done} {
        return $done
    }
    if {![dict exists $subckts $key]} {
        error "$file: no .subckt $cell[expr {[llength $above] ? ", which [lindex $above end] uses" : ""}]"
    }
    if {$key in $above} {
        error "$file: .subckt $cell instantiates itself"
    }
    foreach entry [dict get $subckts $key lines] {
        lassign $entry number text
        set fields [regexp -all -inline {\S+} $text]
        if {![string match {[Xx]*} [lindex $fields 0]]} {
            continue
        }
        set words [lmap field [lrange $fields 1 end] {
            expr {[string first = $field] >= 0 || [string index $field 0] eq "\$" ? [continue] : $field}
        }]
        if {[llength $words] == 0} {
            error "$file:$number: instance line '$text' names no subcircuit"
        }
        set done [needed_subckts $file $subckts [lindex $words end] [concat $above [list [dict get $subckts $key name]]] $done]
    }
    return [concat $done [list $key]]
}

# the prepared text of one cell: the subcircuits it instantiates, then its own
proc ::reliq::kit::prepared_cell {file subckts cell} {
    set text {}
    foreach key [needed_subckts $file $subckts $cell] {
        set lines {}
        foreach entry [dict get $subckts $key lines] {
            lassign $entry number line
            lappend lines [prepared_line $file $number $line]
        }
        append text [join $lines \n] \n\n
    }
    return $text
}

# write CELL.spice of every cell into a folder, prepared from the kit's plain netlist
proc ::reliq::kit::prepare_cells {kit cells dir} {
    variable least_resistance
    set file [dict get $kit netlist]
    set subckts [read_subckts $file]
    ::file mkdir $dir
    set written {}
    foreach cell $cells {
        set text "* $cell, prepared from [::file tail $file] by lib/reliq/kit.tcl: M devices renamed to start with N,\n"
        append text "* W= dropped, resistors under $least_resistance Ohm raised to $least_resistance Ohm\n"
        append text [prepared_cell $file $subckts $cell]
        set target [::file join $dir $cell.spice]
        ::reliq::util::write_atomic $target $text
        lappend written $target
    }
    return $written
}
