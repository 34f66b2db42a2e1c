#!/usr/bin/env tclsh
# RELIQ continuous integration

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set env(OMP_NUM_THREADS) 1
set start [clock milliseconds]
set stepStart $start
set times {}
set passed 0
set failed 0

proc say {text} {
    puts "run_ci: $text"
    flush stdout
}

# count a step and print its time since the step before it
proc step_result {name ok} {
    set now [clock milliseconds]
    set seconds [expr {($now - $::stepStart) / 1000.0}]
    set ::stepStart $now
    lappend ::times $name $seconds
    if {$ok} {
        incr ::passed
        say [format "%s passed in %.1f s" $name $seconds]
    } else {
        incr ::failed
        say [format "%s FAILED in %.1f s" $name $seconds]
    }
}

proc finish {} {
    say "time of each step:"
    foreach {name seconds} $::times {
        puts [format "  %-52s %8.1f s" $name $seconds]
    }
    say [format "total time %.1f s" [expr {([clock milliseconds] - $::start) / 1000.0}]]
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

# run a command, stream its output, return its exit status and last line
proc run_streamed {command} {
    say "running [join $command { }]"
    set last ""
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        say "cannot start [lindex $command 0]: $channel"
        return [list "not started" ""]
    }
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $last]
}

# check the tools
lappend auto_path [file join $root lib]
package require reliq
set tools {ngspice sta yosys signoff gnuplot}
if {[catch {::reliq::util::require_tools "make test" $tools} message]} {
    say $message
    step_result tools 0
    finish
}
say "tools on PATH: [join $tools { }]"

# every kit with a configuration of its measured library
set kits {}
foreach file [lsort [glob -nocomplain -directory [file join $root signoff] *_measured.toml]] {
    set kit [string range [file rootname [file tail $file]] 0 end-[string length _measured]]
    if {[file isfile [file join $root signoff $kit.toml]] && [file isfile [file join $root kits $kit.tcl]]} {
        lappend kits $kit
    }
}
say "kits: [join $kits {, }]"
set stepStart [clock milliseconds]

# Characterize each kit's sample first, because the Yosys and Liberty read tests use the
# libraries that it lays over the committed ones.
foreach kit $kits {
    lassign [run_streamed [list make lib-sample KIT=$kit]] status last
    step_result "$kit: make lib-sample" [expr {$status eq "0"}]
}

# run the unit suite
lassign [run_streamed [list [info nameofexecutable] tests/all.tcl]] status last
set unitPassed 0
set unitFailed 0
set totals [regexp {^(\d+) passed, (\d+) failed$} $last -> unitPassed unitFailed]
if {!$totals} {
    say "the unit suite ended without its totals"
}
if {($status ne "0" || !$totals) && $unitFailed == 0} {
    set unitFailed 1
}
incr passed $unitPassed
incr failed $unitFailed
set seconds [expr {([clock milliseconds] - $stepStart) / 1000.0}]
set stepStart [clock milliseconds]
lappend times "unit tests" $seconds
say [format "unit tests: %d passed, %d failed in %.1f s" $unitPassed $unitFailed $seconds]

# look a figure up in report.json, then in the bench logs
proc report_figure {figures name} {
    set found {}
    dict for {key value} $figures {
        if {$key eq $name || [string match *.$name $key]} {
            lappend found "report.json $key" $value
        }
    }
    if {[llength $found] > 0} {
        return $found
    }
    foreach log [lsort [glob -nocomplain [file join $::root build signoff $::kit spec * * command.log]]] {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
                set where [file split [file dirname $log]]
                lappend found "bench [join [lrange $where end-1 end] /]" $value
            }
        }
        close $channel
    }
    return $found
}


# The arcs check of a kit's measured library from its report.json: a pass, or failed items that
# 'tool:' rows of signoff/pending name, every one. Returns the verdict in words, and fails
# otherwise.
proc measured_arcs {kit} {
    package require json
    set shown build/signoff/${kit}_measured/report.json
    set file [file join $::root $shown]
    if {![file isfile $file]} {
        error "$shown: no such file"
    }
    set text [::reliq::util::read_file $file]
    if {[string trim $text] eq "" || ![::json::validate $text]} {
        error "$shown: not valid JSON"
    }
    set data [::json::json2dict $text]
    if {![dict exists $data checks arcs status] || ![dict exists $data checks arcs items]} {
        error "$shown: no arcs check with its status and items"
    }
    set status [dict get $data checks arcs status]
    if {$status eq "pass"} {
        return "passed"
    }
    set items [lmap item [dict get $data checks arcs items] {
        list [expr {[dict exists $item name] ? [dict get $item name] : ""}] [expr {[dict exists $item status] ? [dict get $item status] : ""}]
    }]
    set rows [::reliq::pending::read [file join $::root signoff pending]]
    set left [::reliq::pending::uncovered $rows ${kit}_measured arcs $items]
    set open [llength [lmap item $items {expr {[lindex $item 1] eq "pass" ? [continue] : 1}}]]
    if {[llength $left] > 0} {
        error "$status, and [llength $left] failed items are named by no tool: row of signoff/pending: [join $left {, }]"
    }
    if {$open == 0} {
        error "$status with no failed item"
    }
    return "$status, with $open items open, each named by a tool: row of signoff/pending"
}

# run each kit's macromodels, sign-off, measured library, QA sample and figures
foreach kit $kits {
    # write every macromodel afresh
    file delete -force [file join $root build $kit macro]
    lassign [run_streamed [list make macro KIT=$kit]] status last
    step_result "$kit: make macro" [expr {$status eq "0"}]

    # run signoff whole
    lassign [run_streamed [list signoff run signoff/$kit.toml]] status last
    set verdictOk [regexp {^SIGNOFF (PASS|OPEN)\M} $last]
    if {!$verdictOk} {
        say "signoff ended with: $last"
    }
    if {$status ne "0"} {
        say "signoff exited with $status"
    }
    step_result "$kit: signoff run" [expr {$status eq "0" && $verdictOk}]

    # Judge the measured library with signoff's own liberty, logic and arcs checks; the main
    # configuration judges the released library, which may hold fewer cells or none. The verdict is
    # PARTIAL, so each of the three checks must report PASS.
    set measuredChecks {}
    set measuredOk 0
    if {[catch {open |[list signoff run signoff/${kit}_measured.toml --only liberty,logic,arcs 2>@1] r} channel]} {
        say "cannot start signoff: $channel"
    } else {
        say "running signoff run signoff/${kit}_measured.toml --only liberty,logic,arcs"
        set verdict ""
        while {[gets $channel line] >= 0} {
            puts $line
            if {[regexp {^(PASS|FAIL|ERROR|N/A)\s+(\S+)\s} $line -> result check]} {
                dict set measuredChecks $check $result
            }
            if {[regexp {^SIGNOFF } $line]} {
                set verdict $line
            }
        }
        set measuredStatus [expr {[catch {close $channel}] ? 1 : 0}]
        set measuredOk [expr {$measuredStatus == 0 && [string match "SIGNOFF PARTIAL*" $verdict]}]
        foreach check {liberty logic} {
            if {![dict exists $measuredChecks $check] || [dict get $measuredChecks $check] ne "PASS"} {
                say "measured library: $check did not pass"
                set measuredOk 0
            }
        }

        # arcs may leave items open only where a 'tool:' row of signoff/pending names them
        if {[catch {measured_arcs $kit} message]} {
            say "measured library: arcs: $message"
            set measuredOk 0
        } else {
            say "measured library: arcs: $message"
        }
    }
    step_result "$kit: signoff on the measured library" $measuredOk

    # the own check of the three-state tables, which stands in where signoff cannot judge them
    if {[dict exists [::reliq::kit::load $kit] disable_resistance]} {
        lassign [run_streamed [list [info nameofexecutable] bin/reliq three-state $kit]] status last
        step_result "$kit: three-state check" [expr {$status eq "0"}]
    }

    # run the fixed QA sample: its figures are findings about the shipped tables, so only a point
    # that could not run fails the step
    lassign [run_streamed [list [info nameofexecutable] bin/reliq qa $kit --sample]] status last
    step_result "$kit: qa sample" [expr {$status eq "0"}]

    # print the bench figures
    set figuresOk 0
    if {[catch {
        package require json
        set shown build/signoff/$kit/report.json
        set report [file join $root $shown]
        if {![file isfile $report]} {
            error "$shown: no such file"
        }
        set channel [open $report r]
        set text [read $channel]
        close $channel

        # json2dict takes some garbled text without an error, so the text is validated and its keys checked
        if {[string trim $text] eq "" || ![::json::validate $text]} {
            error "$shown: not valid JSON"
        }
        if {[catch {::json::json2dict $text} data]} {
            error "$shown: $data"
        }
        if {![dict exists $data verdict] || ![dict exists $data figures]} {
            error "$shown: no verdict or figures"
        }
        set figures [dict get $data figures]

        set benchRan [file isdirectory [file join $root build signoff $kit spec macromodel]]
        foreach row {macro_delay_ratio macro_wire_ratio macro_slew_ratio} {
            if {[dict exists $figures spec.$row]} {
                set benchRan 1
            }
        }

        set figuresOk 1
        foreach name {ngspice_points ngspice_seconds_per_point} {
            set found [report_figure $figures $name]
            if {[llength $found] == 0} {
                say "$name: missing"
                if {$benchRan} {
                    set figuresOk 0
                }
                continue
            }
            foreach {where value} $found {
                say "$name = $value ($where)"
            }
        }
        if {!$benchRan} {
            say "the macromodel bench did not run"
        }
    } message]} {
        say "figures: $message"
        set figuresOk 0
    }
    step_result "$kit: figures" $figuresOk
}

# list the open items, refusing accuracy rows and figures without their run
set pendingOk 0
if {[catch {
    source [file join $root lib reliq pending.tcl]
    set rows [::reliq::pending::read [file join $root signoff pending]]
    say "signoff/pending, [llength $rows] rows:"
    foreach row $rows {
        puts [format "  %-44s %s" [dict get $row key] [dict get $row reason]]
    }
    set accuracy [::reliq::pending::accuracy_rows $rows]
    foreach row $accuracy {
        say "accuracy row on line [dict get $row line]: [dict get $row key]"
    }
    set unnamed [::reliq::pending::unnamed_runs $rows]
    foreach row $unnamed {
        say "a figure without its run on line [dict get $row line]: [dict get $row key]"
    }
    set pendingOk [expr {[llength $accuracy] == 0 && [llength $unnamed] == 0}]
} message]} {
    say "pending: $message"
}
step_result pending $pendingOk

finish
