# Kit settings

namespace eval ::reliq::kit {}

# read a kit file and expand its paths
proc ::reliq::kit::load {name} {
    set file [::file join $::reliq::home kits $name.tcl]
    if {![::file exists $file]} {
        error "kit $name: no kit file $file"
    }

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
    return $result
}

# expand environment variables in one value
proc ::reliq::kit::expand {name file key value} {
    set names [regexp -all -inline {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $value]
    if {$names eq {}} {
        return $value
    }
    set map {}
    foreach {whole variable} $names {
        if {![info exists ::env($variable)] || $::env($variable) eq {}} {
            error "kit $name: $key in $file uses \$$variable, which is not set in the environment"
        }
        lappend map $whole $::env($variable)
    }
    set expanded [string map $map $value]

    # a value that names a variable is a path, so it must exist
    if {![::file exists $expanded]} {
        error "kit $name: $key in $file names $expanded, which does not exist"
    }
    return $expanded
}

# the kit's model section with every path made absolute
#
# ngspice reads `.lib FILE SECTION` by scanning the whole combined library (about 8 s a process
# on sky130), so the deck gets the section's own lines instead, which load the same files.
proc ::reliq::kit::model_header {kit} {
    set file [dict get $kit models]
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

# the .spiceinit of a run folder: the kit's start-up file and one thread
proc ::reliq::kit::spiceinit {kit} {
    set channel [open [dict get $kit spiceinit] r]
    set text [string trimright [read $channel]]
    close $channel
    return "$text\nset num_threads=1\n"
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
