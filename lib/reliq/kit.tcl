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
