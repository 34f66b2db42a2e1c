# File names of every step

namespace eval ::reliq::paths {}

# every name that one step writes and another reads
proc ::reliq::paths::file {what args} {
    set home $::reliq::home
    switch -- $what {
        kit        { lassign $args kit; return [::file join $home kits $kit.tcl] }
        cases      { lassign $args kit; return [::file join $home tests cases $kit] }
        spef       { lassign $args kit net; return [spef_of $kit $net] }
        verilog    { lassign $args kit net; return [verilog_of [spef_of $kit $net]] }
        spice      { lassign $args kit net; return [::file join $home tests cases $kit [::reliq::util::file_name $net].sp] }
        macro_dir  { lassign $args kit; return [::file join $home build $kit macro] }
        macro      { lassign $args kit net; return [::file join $home build $kit macro [::reliq::util::file_name $net].sub] }
        macro_run  { lassign $args kit; return [::file join $home build $kit macro run.done] }
        run_dir    { lassign $args kit bench; return [::file join $home build $kit runs $bench] }
        bench_dir  { lassign $args kit; return [::file join $home build $kit bench] }
        jobs       { lassign $args kit; return [::file join $home build $kit jobs.txt] }
        templates  { return [::file join $home templates] }
        extracted  { lassign $args cell; return [::file join $home build extracted $cell.spice] }
        lib_dir    { lassign $args kit; return [::file join $home build lib $kit] }
        measured_lib { lassign $args kit; return [::file join $home build lib $kit measured [library_name $kit].lib] }
        released_lib { lassign $args kit; return [::file join $home build lib $kit [library_name $kit].lib] }
        committed_lib { lassign $args kit; return [::file join $home liberty [library_name $kit].lib] }
        sample_dir { lassign $args kit; return [::file join $home build lib $kit sample] }
        char_dir   { lassign $args kit; return [::file join $home build $kit runs char] }
        limits     { lassign $args kit; return [::file join $home signoff $kit.limits.toml] }
        default    { error "paths: no file kind '$what'" }
    }
}

# the name of a kit's measured library, reliq_KIT_CORNER
proc ::reliq::paths::library_name {kit} {
    return reliq_${kit}_[dict get [::reliq::kit::load $kit] corner]
}

# the committed SPEF files of a kit
proc ::reliq::paths::spef_files {kit} {
    lsort [glob -nocomplain -directory [file cases $kit] *.spef]
}

# net name -> SPEF file of every net in a list of files, refusing a name that two nets share
proc ::reliq::paths::net_index {files} {
    set result [dict create]
    set where [dict create]
    foreach spef $files {
        foreach net [::reliq::spef::read $spef] {
            set name [dict get $net name]
            set at $spef:[dict get $net line]
            if {[dict exists $result $name]} {
                error "$at: net $name is also defined at [dict get $where $name]"
            }
            dict set result $name $spef
            dict set where $name $at
        }
    }
    return $result
}

# net name -> SPEF file of every committed net of a kit
proc ::reliq::paths::net_files {kit} {
    net_index [spef_files $kit]
}

# the committed nets of a kit, in file order
proc ::reliq::paths::nets {kit} {
    dict keys [net_files $kit]
}

# the committed SPEF file that holds a net
proc ::reliq::paths::spef_of {kit net} {
    set files [net_files $kit]
    if {![dict exists $files $net]} {
        error "no committed SPEF of kit $kit in [file cases $kit] holds net $net"
    }
    dict get $files $net
}

# the Verilog case netlist beside a SPEF file
proc ::reliq::paths::verilog_of {spef} {
    return [::file rootname $spef].v
}

# the driver cell of a committed net: the one of the kit's drivers that its NET.v instantiates
proc ::reliq::paths::driver_of {kit net} {
    verilog_driver [file verilog $kit $net] [dict keys [::reliq::kit::drivers [::reliq::kit::load $kit]]]
}

# the one cell of a list of drivers that a Verilog file instantiates
proc ::reliq::paths::verilog_driver {verilog drivers} {
    set channel [open $verilog r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+\S+\s*\(} $line -> cell] && $cell in $drivers && $cell ni $found} {
            lappend found $cell
        }
    }
    if {[llength $found] != 1} {
        error "$verilog: instantiates [llength $found] of the drivers [join $drivers {, }], not one"
    }
    return [lindex $found 0]
}

# the committed nets of a kit that were sized for one of its drivers, in file order
proc ::reliq::paths::driver_nets {kit driver} {
    lmap net [nets $kit] {expr {[driver_of $kit $net] eq $driver ? $net : [continue]}}
}
