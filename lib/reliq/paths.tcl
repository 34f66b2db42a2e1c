# File names of every step

namespace eval ::reliq::paths {}

# every name that one step writes and another reads
proc ::reliq::paths::file {what args} {
    set home $::reliq::home
    switch -- $what {
        kit        { lassign $args kit; return [::file join $home kits $kit.tcl] }
        cases      { lassign $args kit; return [::file join $home tests cases $kit] }
        spef       { lassign $args kit net; return [::file join $home tests cases $kit $net.spef] }
        spice      { lassign $args kit net; return [::file join $home tests cases $kit $net.sp] }
        verilog    { lassign $args kit net; return [::file join $home tests cases $kit $net.v] }
        macro_dir  { lassign $args kit; return [::file join $home build $kit macro] }
        macro      { lassign $args kit net; return [::file join $home build $kit macro $net.sub] }
        run_dir    { lassign $args kit bench; return [::file join $home build $kit runs $bench] }
        bench_dir  { lassign $args kit; return [::file join $home build $kit bench] }
        jobs       { lassign $args kit; return [::file join $home build $kit jobs.txt] }
        templates  { return [::file join $home templates] }
        extracted  { lassign $args cell; return [::file join $home build extracted $cell.spice] }
        limits     { lassign $args signoff_kit; return [::file join $home signoff $signoff_kit.limits.toml] }
        default    { error "paths: no file kind '$what'" }
    }
}

# list the committed nets of a kit
proc ::reliq::paths::nets {kit} {
    set names {}
    foreach spef [lsort [glob -nocomplain -directory [file cases $kit] *.spef]] {
        lappend names [::file rootname [::file tail $spef]]
    }
    return $names
}
