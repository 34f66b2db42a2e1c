#!/usr/bin/env tclsh
# Cell netlists of a kit

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require reliq

proc usage {} {
    puts stderr "usage: tclsh tools/extract.tcl KIT"
    exit 2
}

# write build/extracted/CELL.spice of every cell of the kit's measured library
proc main {arguments} {
    if {[llength $arguments] != 1} {
        usage
    }
    set name [lindex $arguments 0]
    set kit [::reliq::kit::load $name]
    cd $::reliq::home
    set kind [expr {[dict exists $kit cell_netlists] ? [dict get $kit cell_netlists] : "extracted"}]
    switch -- $kind {
        extracted {
            puts "extract: signoff extract signoff/$name.toml"
            exec signoff extract [file join signoff $name.toml] >@ stdout 2>@ stderr
        }
        plain {
            set cells [dict get $kit lib_cells]
            set dir [file dirname [::reliq::paths::file extracted x]]
            puts "extract: preparing [join $cells {, }] from [dict get $kit netlist] into $dir"
            foreach file [::reliq::kit::prepare_cells $kit $cells $dir] {
                puts "wrote $file"
            }
        }
        default {
            error "kit $name: cell_netlists is '$kind', neither extracted nor plain"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "extract: $message"
    exit 1
}
