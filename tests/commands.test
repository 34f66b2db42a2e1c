# Command checks and failed runs

source [file join [file dirname [info script]] helpers.tcl]

set scratch [file join [temporaryDirectory] commands]
file mkdir $scratch
set tclsh [info nameofexecutable]
set library [::reliq::paths::library_name sky130hd]

# write a file, making its folder
proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a bin/reliq with a PATH; returns its exit code and output. The command runs through env,
# so the PATH under test is the only one the child sees.
proc reliq {bin path args} {
    set code 0
    if {[catch {exec env PATH=$path $::tclsh $bin {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "not run: $output"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# A PATH without one tool: each folder that holds it is replaced by a folder of links to its
# other entries.
proc path_without {tool} {
    set parts {}
    set k 0
    foreach folder [split $::env(PATH) :] {
        if {$folder eq "" || ![file executable [file join $folder $tool]]} {
            lappend parts $folder
            continue
        }
        set copy [file join $::scratch without-$tool-[incr k]]
        file delete -force $copy
        file mkdir $copy
        foreach entry [glob -nocomplain -directory $folder *] {
            if {[file tail $entry] ne $tool} {
                file link -symbolic [file join $copy [file tail $entry]] $entry
            }
        }
        lappend parts $copy
    }
    return [join $parts :]
}

# path and md5 of every file under some folders, to compare a tree byte for byte
proc snapshot {root folders} {
    package require md5
    set result {}
    foreach folder $folders {
        set pending [list [file join $root $folder]]
        while {[llength $pending] > 0} {
            set pending [lassign $pending current]
            foreach entry [lsort [glob -nocomplain -directory $current *]] {
                if {[file isdirectory $entry]} {
                    lappend pending $entry
                } else {
                    lappend result [string range $entry [string length $root/] end] [::md5::md5 -hex -file $entry]
                }
            }
        }
    }
    return $result
}

set noNgspice [path_without ngspice]
set bin [file join $::home bin reliq]

puts "commands: the tool check of util"

test tools-present "tools on PATH pass" -body {
    ::reliq::util::require_tools demo {sh env}
} -result {}

test tools-one-missing "a missing tool is named" -body {
    ::reliq::util::require_tools demo {sh reliq-no-such-tool}
} -returnCodes error -result {demo needs reliq-no-such-tool, which is not on PATH}

test tools-two-missing "two missing tools are named in the order asked" -body {
    ::reliq::util::require_tools demo {reliq-missing-b sh reliq-missing-a}
} -returnCodes error -result {demo needs reliq-missing-b and reliq-missing-a, which are not on PATH}

test tools-path-changed "a tool found before is missing once PATH no longer holds it" -body {
    ::reliq::util::require_tools demo sh
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty-path]
    set code [catch {::reliq::util::require_tools demo sh} message]
    set ::env(PATH) $saved
    list $code $message
} -result {1 {demo needs sh, which is not on PATH}}

puts "commands: the kit check"

test kit-known "sky130hd is a known kit" -body {
    list [::reliq::util::require_kit sky130hd] [expr {"sky130hd" in [::reliq::util::known_kits]}]
} -result {{} 1}

test kit-unknown "an unknown kit is refused, listing the known ones" -body {
    ::reliq::util::require_kit nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': the known kits are *sky130hd* (the files kits/\*.tcl)}

test kit-path "a kit given as a path is refused" -body {
    ::reliq::util::require_kit ../kits/sky130hd
} -returnCodes error -match glob -result {unknown kit '../kits/sky130hd'*}

puts "commands: writing several files"

test write-files-both "two files are written and no temporary is left" -body {
    set folder [file join $scratch write-both]
    file delete -force $folder
    file mkdir $folder
    ::reliq::util::write_files [list [file join $folder a] "one\n" [file join $folder b] "two\n"]
    list [::reliq::util::read_file [file join $folder a]] [::reliq::util::read_file [file join $folder b]] \
        [llength [glob -nocomplain -directory $folder *.tmp]]
} -result [list "one\n" "two\n" 0]

test write-files-second-fails "when the second file cannot be written, the first keeps its old text" -body {
    set folder [file join $scratch write-fail]
    file delete -force $folder
    set first [write_file [file join $folder a] "old a\n"]
    set second [write_file [file join $folder b] "old b\n"]
    file mkdir $second.[pid].tmp
    set code [catch {::reliq::util::write_files [list $first "new a\n" $second "new b\n"]} message]
    file delete -force $second.[pid].tmp
    list $code [string match "$second: *" $message] [::reliq::util::read_file $first] \
        [::reliq::util::read_file $second] [llength [glob -nocomplain -directory $folder *.tmp]]
} -result [list 1 1 "old a\n" "old b\n" 0]

puts "commands: help, unknown commands and unknown kits"

test help-word "reliq help exits 0 and lists the commands" -body {
    lassign [reliq $bin $::env(PATH) help] code output
    list $code [regexp {reliq lib KIT} $output] [regexp {reliq bench yparam KIT} $output] [regexp {reliq qa KIT} $output]
} -result {0 1 1 1}

test help-option "reliq --help exits 0 and lists the commands" -body {
    lassign [reliq $bin $::env(PATH) --help] code output
    list $code [regexp {reliq macro KIT} $output]
} -result {0 1}

test unknown-command "an unknown command is named and exits 2" -body {
    lassign [reliq $bin $::env(PATH) frobnicate sky130hd] code output
    list $code [regexp {reliq: unknown command 'frobnicate'} $output]
} -result {2 1}

test unknown-kit-lib "reliq lib nokit fails in the kit check, listing the known kits" -body {
    lassign [reliq $bin $::env(PATH) lib nokit] code output
    list $code [regexp {unknown kit 'nokit': the known kits are [^\n]*sky130hd} $output]
} -result {1 1}

test unknown-kit-make "make qa KIT=nokit stops in the kit check before signoff runs" -body {
    set code 0
    if {[catch {exec make -C $::home qa KIT=nokit 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts "commands: make qa KIT=nokit exited $code:\n$output"
    list [expr {$code != 0}] [regexp {unknown kit 'nokit': the known kits are [^\n]*sky130hd} $output] \
        [regexp {signoff (extract|run)} $output]
} -result {1 1 0}

test unset-pdk-root "reliq check without PDK_ROOT fails naming it" -body {
    set code [catch {exec env -u PDK_ROOT $::tclsh $bin check sky130hd 2>@1} output]
    list $code [regexp {uses \$PDK_ROOT, which is not set in the environment} $output]
} -result {1 1}

test check-tools "reliq check passes a known kit with its tools on PATH and names them" -body {
    exec $::tclsh $bin check sky130hd ngspice sta
} -result {check: kit sky130hd, on PATH: ngspice, sta}

puts "commands: each command with a PATH that lacks ngspice keeps its earlier outputs"

# a scratch copy of the project's code, with earlier outputs of every command planted
set copy [file join $scratch project]
file delete -force $copy
file mkdir $copy
foreach folder {bin lib kits templates signoff} {
    file copy [file join $::home $folder] [file join $copy $folder]
}
foreach {path text} [list \
        build/lib/sky130hd/measured/$library.lib "library (\"measured, earlier run\") \{\n\}\n" \
        build/lib/sky130hd/$library.lib "library (\"released, earlier run\") \{\n\}\n" \
        build/sky130hd/runs/yparam/jobs.txt "earlier yparam job list\n" \
        build/sky130hd/runs/macromodel/jobs.ac.txt "earlier macromodel job list\n" \
        build/qa/sky130hd/points.csv "cell,arc,net\nearlier,row,1\n" \
        build/qa/sky130hd/hist_delay.png "\x89PNG earlier delay histogram" \
        build/qa/sky130hd/hist_slew.png "\x89PNG earlier slew histogram" \
        reports/qa_sky130hd.md "# QA of an earlier run\n"] {
    write_file [file join $copy $path] $text
}
set before [snapshot $copy {build reports}]
puts "commands: [expr {[llength $before] / 2}] earlier output files planted in $copy"

foreach {name arguments} {
    lib {lib sky130hd}
    lib-sample {lib sky130hd --sample}
    bench-yparam {bench yparam sky130hd}
    bench-macromodel {bench macromodel sky130hd}
    qa {qa sky130hd}
} {
    test no-ngspice-$name "reliq [join $arguments] without ngspice fails naming it and leaves every earlier output" -body {
        lassign [reliq [file join $copy bin reliq] $noNgspice {*}$arguments] code output
        puts "commands: reliq [join $arguments] exited $code: [string trim $output]"
        list $code [regexp {needs ngspice[ ,].*not on PATH} $output] [expr {[snapshot $copy {build reports}] eq $before}]
    } -result {1 1 1}
}

puts "commands: one ngspice job that exits non-zero fails its run and is named (runs ngspice)"

# Deliberate test failure: a wrapper named ngspice that runs the real one and then exits 3 in
# the one job folder whose name ends in the chosen text.
proc failing_ngspice {chosen} {
    set folder [file join $::scratch wrapper-[string map {. _} $chosen]]
    file delete -force $folder
    set script [write_file [file join $folder ngspice] [join [list \
        "#!/bin/sh" \
        "# Deliberate test failure: the real ngspice runs, and the job in *$chosen exits 3." \
        "[auto_execok ngspice] \"\$@\"" \
        "status=\$?" \
        "case \"\$PWD\" in *$chosen) exit 3 ;; esac" \
        "exit \$status"] \n]\n]
    file attributes $script -permissions 0755
    return $folder:$::env(PATH)
}

test failed-job-lib "a characterization whose rise job of inv_1 exits 3 fails, names that job and its log, and keeps both libraries" -body {
    set libraries [file join $scratch failed-lib]
    set measured [write_file [file join $libraries measured $library.lib] "measured, earlier run\n"]
    set released [write_file [file join $libraries $library.lib] "released, earlier run\n"]
    set run [file join $scratch failed-lib-run]
    lassign [reliq $bin [failing_ngspice sky130_fd_sc_hd__inv_1.A.Y..rise] lib sky130hd \
        -cells sky130_fd_sc_hd__inv_1 -dir $run -lib_dir $libraries] code output
    puts "commands: reliq lib exited $code; its last line: [lindex [split [string trim $output] \n] end]"
    set log [file join $run sky130_fd_sc_hd__inv_1.A.Y..rise ngspice.log]
    list $code [string match "*reliq: lib: 1 of the characterization's jobs and points failed, the first: *inv_1 A to Y*input rise*exit code 3 (see $log)*" $output] \
        [::reliq::util::read_file $measured] [::reliq::util::read_file $released]
} -result [list 1 1 "measured, earlier run\n" "released, earlier run\n"]

# models of two_pin for the benches, in a scratch folder
set macroDir [file join $scratch macro]
::reliq::macromodel::write_all $macroDir [file join $macroDir run.done] [list [::reliq::paths::file spef sky130hd two_pin]] 4

test failed-job-yparam "a y-parameter bench whose AC job of the two_pin macromodel exits 3 fails and names that job and its log" -body {
    set run [file join $scratch failed-yparam]
    lassign [reliq $bin [failing_ngspice two_pin.macro.ac] bench yparam sky130hd -nets two_pin -dir $run -macro_dir $macroDir] code output
    puts "commands: reliq bench yparam exited $code; its last line: [lindex [split [string trim $output] \n] end]"
    set log [file join $run two_pin.macro.ac ngspice.log]
    list $code [string match "*reliq: yparam: ngspice failed for net two_pin, macro model, AC: exit code 3 (see $log)*" $output] \
        [regexp {macro_yparam_pct} $output]
} -result {1 1 0}

test failed-job-macromodel "a transient bench whose full-net job of two_pin exits 3 fails and names that job and its log" -body {
    set run [file join $scratch failed-macromodel]
    lassign [reliq $bin [failing_ngspice two_pin.full.tran] bench macromodel sky130hd -nets two_pin -dir $run -macro_dir $macroDir] code output
    puts "commands: reliq bench macromodel exited $code; its last lines:\n[join [lrange [split [string trim $output] \n] end-1 end] \n]"
    set log [file join $run two_pin.full.tran ngspice.log]
    list $code [string match "*macromodel: FAILED: two_pin: its transient comparison failed, first: *net two_pin, full model, transient: exit code 3 (see $log)*" $output] \
        [regexp {macro_delay_ratio =} $output]
} -result {1 1 0}

finish
