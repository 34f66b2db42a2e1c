# Model header tests

source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::home tests fixtures models]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-header-[pid]]
file mkdir $work
proc kit_of {section} {
    dict create models [file join $::fixtures sections.lib] models_section $section
}

# Model files that signoff's header loads and RELIQ's does not, per kit, as the .lib sections
# and files of signoff's header. The kits' cells instantiate only low-voltage MOS devices, so
# the sections of other devices and the bondpad model are not needed; a test below checks that
# every device of the cells is defined in the files that RELIQ's own header loads.
set not_needed {
    sky130hd {}
    sg13g2 {
        {cornerMOShv.lib mos_ss} "high-voltage MOS devices"
        {cornerRES.lib res_typ} "resistors of the PDK, which no cell contains"
        {cornerCAP.lib cap_typ} "MIM and other capacitors, which no cell contains"
        {cornerHBT.lib hbt_typ} "SiGe bipolar transistors, which no cell contains"
        {cornerDIO.lib dio_ss} "diodes of the PDK, which no cell contains"
        {sg13g2_bondpad.lib} "the bondpad, which belongs to the IO cells"
    }
    asap7 {}
}

# the folder where the probe of a kit keeps signoff's header, netlist and start-up file
proc probe {kit} {
    set config [expr {$kit eq "sky130hd" ? "header_probe.toml" : "header_probe_$kit.toml"}]
    set folder [file join $::home build header_probe $kit]
    file delete -force $folder
    cd $::home
    exec signoff sim [file join tests fixtures signoff $config] header 2>@1
    return $folder
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# files and sections that the .include and .lib lines of a text load, and what those load in
# turn: a list of entries {FILE} and {FILE SECTION}, with absolute file names
proc loaded_models {text directory {seen {}}} {
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword ni {.include .inc .lib}} {
            continue
        }
        if {$keyword eq ".lib" && [llength $fields] != 3} {
            continue
        }
        set path [string trim [lindex $fields 1] {"'}]
        if {[file pathtype $path] ne "absolute"} {
            set path [file normalize [file join $directory $path]]
        }
        set entry [expr {$keyword eq ".lib" ? [list $path [lindex $fields 2]] : [list $path]}]
        if {$entry in $seen} {
            continue
        }
        lappend seen $entry
        set inner [read_text $path]
        if {$keyword eq ".lib"} {
            set inner [section_text $path [lindex $fields 2]]
        }
        set seen [loaded_models $inner [file dirname $path] $seen]
    }
    return $seen
}

# the lines of one .lib section of a file
proc section_text {file section} {
    set lines {}
    set inside 0
    foreach line [split [read_text $file] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside && $keyword eq ".lib" && [llength $fields] == 2 && [lindex $fields 1] eq $section} {
            set inside 1
        } elseif {$inside && $keyword eq ".endl"} {
            return [join $lines \n]
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "$file: no section .lib $section"
}

# entries with file names cut to their tails, sorted
proc tails {entries} {
    lsort [lmap entry $entries {lreplace $entry 0 0 [file tail [lindex $entry 0]]}]
}

# device and subcircuit models that the element lines of cell netlists use, lower case; the cells'
# own parasitic subcircuits count as defined by their netlists
proc used_models {files} {
    set used {}
    foreach file $files {
        foreach line [split [read_text $file] \n] {
            set fields [regexp -all -inline {\S+} $line]
            set words [lmap field $fields {expr {[string first = $field] >= 0 || [string index $field 0] eq "\$" ? [continue] : $field}}]
            switch -glob -- [string tolower [lindex $fields 0]] {
                x* { lappend used [string tolower [lindex $words end]] }
                m* - n* { lappend used [string tolower [lindex $words 5]] }
            }
        }
    }
    return [lsort -unique $used]
}

# models and subcircuits defined by files, lower case
proc defined_models {files} {
    set defined {}
    foreach file $files {
        foreach line [split [read_text $file] \n] {
            if {[regexp -nocase {^\s*\.(?:model|subckt)\s+(\S+)} $line -> name]} {
                lappend defined [string tolower $name]
            }
        }
    }
    return [lsort -unique $defined]
}

# OSDI libraries that a start-up file loads, with the environment's variables put in
proc osdi_files {text environment} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*osdi\s+(\S+)} $line -> path]} {
            continue
        }
        set path [string trim $path {"'}]
        foreach name [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $path] {
            set variable [string range $name 1 end]
            if {![dict exists $environment $variable]} {
                error "start-up file names $name, which the deck's environment does not set"
            }
            set path [string map [list $name [dict get $environment $variable]] $path]
        }
        lappend result [file normalize $path]
    }
    return [lsort $result]
}

# the cell netlists of a kit's measured library, written first by make extract's script
proc cell_netlists {name} {
    set kit [::reliq::kit::load $name]
    set files [lmap cell [dict get $kit lib_cells] {::reliq::paths::file extracted $cell}]
    set missing [lmap file $files {expr {[file exists $file] ? [continue] : $file}}]
    if {[llength $missing]} {
        cd $::home
        exec [info nameofexecutable] [file join tools extract.tcl] $name 2>@1
    }
    return $files
}

puts "header: RELIQ's own header against the one signoff gives a bench"

set probes {}
foreach name {sky130hd sg13g2 asap7} {
    if {[catch {probe $name} folder]} {
        puts "header: the probe of $name failed: $folder"
        continue
    }
    dict set probes $name $folder
}

test same-files-as-signoff "sky130hd: the kit's own header includes the same model files as signoff's, in the same order" -body {
    set theirs [::reliq::kit::included_files [read_text [file join [dict get $probes sky130hd] header.spice]]]
    set ours [::reliq::kit::included_files [::reliq::kit::model_header [::reliq::kit::load sky130hd]]]
    list [expr {[llength $ours] > 5}] [expr {$ours eq $theirs}]
} -result {1 1}

foreach name {sky130hd sg13g2 asap7} {
    test model-files-$name "$name: every model file that RELIQ's header loads, signoff's loads, and the rest is listed" -body {
        set kit [::reliq::kit::load $name]
        set theirs [loaded_models [read_text [file join [dict get $probes $name] header.spice]] /]
        set ours [loaded_models [::reliq::kit::model_header $kit] /]

        # RELIQ writes the kit's own section in place of its .lib line
        set own {}
        if {[dict exists $kit models_section]} {
            set own [list [list [dict get $kit models] [dict get $kit models_section]]]
        }
        set extra [lmap entry $ours {expr {$entry in $theirs || $entry in $own ? [continue] : $entry}}]
        set missing [lmap entry $theirs {expr {$entry in $ours || $entry in $own ? [continue] : $entry}}]

        # the listed entries of signoff's header, with what each loads in turn
        set listed {}
        set keys [dict keys [dict get $not_needed $name]]
        foreach entry $theirs {
            set key [lreplace $entry 0 0 [file tail [lindex $entry 0]]]
            if {$key in $keys} {
                lappend listed $entry {*}[loaded_models ".[expr {[llength $entry] == 2 ? "lib" : "include"}] $entry" /]
                set keys [lsearch -all -inline -not -exact $keys $key]
            }
        }
        set unlisted [lmap entry $missing {expr {$entry in $listed ? [continue] : $entry}}]
        puts "header: $name loads [llength $ours] model files, signoff's header [llength $theirs]; not needed: [tails $missing]"
        list [expr {[llength $ours] > 0}] [tails $extra] [tails $unlisted] $keys
    } -result {1 {} {} {}}

    test devices-$name "$name: every device of the measured cells is defined in the files that RELIQ's header loads" -body {
        set kit [::reliq::kit::load $name]
        set files [lmap entry [loaded_models [::reliq::kit::model_header $kit] /] {lindex $entry 0}]
        set netlists [cell_netlists $name]
        set used [used_models $netlists]
        set defined [defined_models [concat $files $netlists]]
        list [expr {[llength $used] > 0}] [lmap model $used {expr {$model in $defined ? [continue] : $model}}]
    } -result {1 {}}

    test osdi-$name "$name: RELIQ's start-up file loads the OSDI libraries that signoff's does" -body {
        set kit [::reliq::kit::load $name]
        set setup [::reliq::kit::run_setup $kit]
        set file [file join [dict get $probes $name] spiceinit]
        if {![file exists $file]} {
            error "the probe kept no start-up file of signoff's ($file)"
        }
        set ours [osdi_files [dict get $setup spiceinit] [dict get $setup env]]
        set theirs [osdi_files [read_text $file] {}]
        puts "header: $name OSDI [lmap file $ours {file tail $file}]"
        list [expr {$ours eq $theirs}] [lmap file $ours {file exists $file}]
    } -result [list 1 [dict get {sky130hd {} sg13g2 {1 1 1 1} asap7 1} $name]]
}

puts "header: one inverter step per kit with RELIQ's own header"

# a deck that steps the kit's receiver inverter at a grid point of its shipped table, and the
# table's delay there: {deck delay} in seconds
proc step_deck {kit liberty} {
    set cell [dict get $kit receiver]
    set in [dict get $kit receiver_pins in]
    set out [dict get $kit receiver_pins out]
    set netlist [::reliq::paths::file extracted $cell]
    lassign [::reliq::bench::subckt_ports $netlist $cell] ports

    # take the table point
    set shipped [::reliq::liberty::cell [dict get $kit liberty] $cell]
    set timing [lindex [dict get $shipped timing] 0]
    set table [dict get $timing cell_fall]
    set time [dict get $liberty time_unit]
    set slew [expr {[lindex [dict get $table index_1] 1] * $time}]
    set load [expr {[lindex [dict get $table index_2] 1] * [dict get $liberty cap_unit]}]
    set delay [expr {[lindex [dict get $table values] 1 1] * $time}]
    set span [expr {([dict get $liberty slew_upper_threshold_pct_rise] - [dict get $liberty slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {$slew * [dict get $liberty slew_derate_from_library] / $span}]
    set start [expr {$ramp / 10.0}]

    set nodes [lmap port $ports {
        expr {$port eq $in ? "in" : $port eq $out ? "out" : [dict get $kit supplies $port]}
    }]
    set deck [list "* inverter step of $cell" [::reliq::kit::deck_header $kit $liberty] \
        ".include $netlist" \
        "vsupply vdd 0 {vdd}" \
        [format "vin in 0 pwl(0 0 %.6g 0 %.6g {vdd})" $start [expr {$start + $ramp}]] \
        "xcell [join $nodes] $cell" \
        [format "cload out 0 %.6g" $load] \
        [format ".tran %.6g %.6g" [expr {$ramp / 50.0}] [expr {$start + $ramp + 20.0 * $delay}]] \
        ".measure tran tpd trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1" \
        ".end"]
    return [list [join $deck \n]\n $delay]
}

# run a deck in a folder with the kit's start-up file and an environment; returns the log
proc run_step {name kit deck environment} {
    set folder [file join $::work step_$name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [::reliq::kit::spiceinit $kit]
    close $channel
    set command [list env OMP_NUM_THREADS=1]
    dict for {variable value} $environment {
        lappend command $variable=$value
    }
    cd $folder
    catch {exec {*}$command ngspice -b deck.sp 2>@1} log
    cd $::home
    return $log
}

foreach name {sky130hd sg13g2 asap7} {
    test step-$name "$name: an inverter step with RELIQ's header runs, its delay within a factor of 2 of the kit's table" -body {
        set kit [::reliq::kit::load $name]
        set liberty [::reliq::liberty::header [dict get $kit liberty]]
        cell_netlists $name
        lassign [step_deck $kit $liberty] deck table
        set log [run_step $name $kit $deck [::reliq::kit::deck_env $kit]]
        set errors [regexp -all -line -nocase {^\s*error.*$} $log]
        if {![regexp -line {^tpd\s*=\s*(\S+)} $log -> delay] || ![string is double -strict $delay]} {
            error "ngspice gave no delay for $name:\n$log"
        }
        set ratio [expr {$delay / $table}]
        puts [format "header: %s inverter step %.4g ps, the kit's table %.4g ps, ratio %.3f" $name \
            [expr {$delay * 1e12}] [expr {$table * 1e12}] $ratio]
        list $errors [expr {$ratio > 0.5 && $ratio < 2.0}]
    } -result {0 1}
}

test step-env-needed {sg13g2: the same deck fails in an environment that names another PDK, as a sky130 user's does} -body {
    set kit [::reliq::kit::load sg13g2]
    lassign [step_deck $kit [::reliq::liberty::header [dict get $kit liberty]]] deck
    set log [run_step sg13g2_other $kit $deck [dict create PDK sky130A PDK_ROOT [dict get [::reliq::kit::deck_env $kit] PDK_ROOT]]]
    expr {[regexp -line -nocase {^\s*error.*osdi} $log] > 0}
} -result 1

test ngspice-command {the command of a kit's decks carries its environment and one thread} -body {
    list [::reliq::kit::ngspice_command [::reliq::kit::load sg13g2] deck.sp] \
        [::reliq::kit::ngspice_command [::reliq::kit::load asap7] deck.sp]
} -result [list [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 PDK_ROOT=$env(PDK_ROOT) ngspice -b deck.sp] \
    {env OMP_NUM_THREADS=1 ngspice -b deck.sp}]
test deck-env-garbled {a deck environment that names no variable} -body {
    ::reliq::kit::deck_env {name nokit deck_env {PDK-ROOT /x}}
} -returnCodes error -result {kit nokit: deck_env names 'PDK-ROOT', which is no environment variable}
test spiceinit-osdi {a kit without a start-up file gets its OSDI libraries and one thread} -body {
    ::reliq::kit::spiceinit {osdi {/a/one.osdi /b/two.osdi}}
} -result "osdi /a/one.osdi\nosdi /b/two.osdi\nset num_threads=1\n"
test section-none {a kit with no section includes its model file whole} -body {
    ::reliq::kit::model_header [dict create models [file join $fixtures sections.lib]]
} -result ".include [file join $fixtures sections.lib]"
test section-none-missing {a model file that is not there} -body {
    ::reliq::kit::model_header [dict create models [file join $fixtures none.pm]]
} -returnCodes error -result "[file join $fixtures none.pm]: cannot read the device models"

puts "header: sections of a model library"

test section-read "a section's lines are kept and its includes made absolute" -body {
    ::reliq::kit::model_header [kit_of good]
} -result ".param a=1\n.include [file join $fixtures sub one.spice]"

test section-missing "a section that is not in the file fails" -body {
    catch {::reliq::kit::model_header [kit_of nokit]} message
    set message
} -result "[file join $fixtures sections.lib]: no section .lib nokit"

test section-nested "a nested .lib fails with the file and line" -body {
    catch {::reliq::kit::model_header [kit_of nested]} message
    set message
} -result "[file join $fixtures sections.lib]:7: a nested .lib in section nested is not supported"

test section-absent-include "an include that does not exist fails with the file and line" -body {
    catch {::reliq::kit::model_header [kit_of missing]} message
    set message
} -result "[file join $fixtures sections.lib]:10: section missing includes [file join $fixtures sub absent.spice], which does not exist"

test section-open "a section without .endl fails" -body {
    catch {::reliq::kit::model_header [kit_of open]} message
    set message
} -result "[file join $fixtures sections.lib]: section open has no .endl"

file delete -force $work
finish
