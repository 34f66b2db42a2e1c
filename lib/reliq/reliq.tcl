# RELIQ package

namespace eval ::reliq {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
}

# load the parts
foreach part {util paths kit liberty lef sta logic spef rctree moments pade macromodel netlist measure bench benchmark pending characterize libwriter threestate qa report} {
    set file [file join [file dirname [info script]] $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}

package provide reliq 0.1
