# Proof benches of the macromodels

namespace eval ::reliq::bench {
    variable error_fraction 0.05
    variable error_floor 2e-12
    variable drive_frequency 1e8
    variable stop_factor 5
}

# write a whole file
proc ::reliq::bench::put {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# print one figure
proc ::reliq::bench::figure {name value} {
    puts "$name = [format %.4g $value]"
}

# one number as picoseconds for messages
proc ::reliq::bench::ps {seconds} {
    return "[format %.2f [expr {$seconds * 1e12}]] ps"
}

# fill a deck template; every placeholder must be used
proc ::reliq::bench::fill {template mapping} {
    set file [file join [::reliq::paths::file templates] $template]
    if {![file exists $file]} {
        error "bench: no template $file"
    }
    set channel [open $file r]
    set text [string map $mapping [read $channel]]
    close $channel
    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        error "bench: $file: placeholder $placeholder is not filled"
    }
    return $text
}

# lines of a file that must exist
proc ::reliq::bench::lines {file} {
    if {![file exists $file]} {
        error "bench: no such file $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# ports of a .subckt in a SPICE file, and the line that gives them
proc ::reliq::bench::subckt_ports {file name} {
    set number 0
    foreach line [lines $file] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [list [lrange $words 2 end] $number]
        }
    }
    error "bench: $file has no .subckt $name"
}

# Read the max of a [[spec]] row from a signoff limits file, so the bench gates on the
# number that signoff judges.
proc ::reliq::bench::spec_limit {file row} {
    set lines [lines $file]
    lappend lines {[[end]]}
    set block {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $block name] && [dict get $block name] eq "\"$row\""} {
                if {![dict exists $block max]} {
                    error "bench: $file: row $row has no max"
                }
                lassign [dict get $block max] value at
                if {![string is double -strict $value]} {
                    error "bench: $file:$at: max '$value' of row $row is not a number"
                }
                return $value
            }
            set block {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            if {$key eq "max"} {
                dict set block max [list $value $number]
            } else {
                dict set block $key $value
            }
        }
    }
    error "bench: $file has no \[\[spec\]\] row $row"
}

# Settings shared by both benches. Under signoff the bench works in $SIGNOFF_DIR with its
# header and cells; elsewhere it writes its own header from the kit and the Liberty.
proc ::reliq::bench::context {kitname bench options} {
    set options [dict merge {-nets {} -dir {} -macro_dir {}} $options]
    foreach key [dict keys $options] {
        if {$key ni {-nets -dir -macro_dir}} {
            error "$bench: unknown option $key (known: -nets -dir -macro_dir)"
        }
    }
    set kit [::reliq::kit::load $kitname]
    set ctx [dict create bench $bench kitname $kitname kit $kit]
    set under_signoff [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""}]
    dict set ctx signoff $under_signoff

    # pick the run folder
    if {[dict get $options -dir] ne ""} {
        dict set ctx root [file normalize [dict get $options -dir]]
    } elseif {$under_signoff} {
        dict set ctx root [file normalize $::env(SIGNOFF_DIR)]
    } else {
        dict set ctx root [::reliq::paths::file run_dir $kitname $bench]
    }
    file mkdir [dict get $ctx root]

    # list the nets
    set nets [dict get $options -nets]
    if {[llength $nets] == 0} {
        set nets [::reliq::paths::nets $kitname]
    }
    if {[llength $nets] == 0} {
        error "$bench: kit $kitname has no committed nets in [::reliq::paths::file cases $kitname]"
    }
    dict set ctx nets $nets

    # the macromodels, from make macro unless a folder is given
    dict set ctx macro_dir [dict get $options -macro_dir]
    if {[dict get $ctx macro_dir] eq ""} {
        dict set ctx macro_dir [::reliq::paths::file macro_dir $kitname]
    }

    # GNU nproc follows OMP_NUM_THREADS, which is 1 for every ngspice run, so it is asked
    # without it.
    dict set ctx jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    return $ctx
}

# Add what a transient needs: units and thresholds from the Liberty header, supply, header
# and cell netlists, the driver and its receivers.
proc ::reliq::bench::transient_context {ctx} {
    set kit [dict get $ctx kit]
    set bench [dict get $ctx bench]
    set liberty [::reliq::liberty::header [dict get $kit liberty]]
    set names {time_unit}
    foreach kind {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        lappend names ${kind}_rise ${kind}_fall
    }
    foreach name $names {
        if {![dict exists $liberty $name]} {
            error "$bench: [dict get $kit liberty] gives no $name"
        }
        dict set ctx $name [dict get $liberty $name]
    }
    dict set ctx derate 1.0
    if {[dict exists $liberty slew_derate_from_library]} {
        dict set ctx derate [dict get $liberty slew_derate_from_library]
    }

    # read the input slews
    set slews {}
    foreach slew [dict get $kit bench_slews] {
        lappend slews [expr {$slew * [dict get $ctx time_unit]}]
    }
    dict set ctx slews $slews

    # pick header and cells
    set driver [dict get $kit driver]
    set receiver [dict get $kit receiver]
    if {[dict get $ctx signoff]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                error "$bench: \$SIGNOFF_DIR is set but \$$name is not"
            }
        }
        dict set ctx vdd $::env(SIGNOFF_VDD)
        dict set ctx header ".include $::env(SIGNOFF_HEADER)"
        dict set ctx cell_files [list $::env(SIGNOFF_NETLIST)]
    } else {
        foreach name {nom_voltage nom_temperature} {
            if {![dict exists $liberty $name]} {
                error "$bench: [dict get $kit liberty] gives no $name"
            }
        }
        dict set ctx vdd [dict get $liberty nom_voltage]
        dict set ctx spiceinit [::reliq::kit::spiceinit $kit]
        dict set ctx header [join [list \
            [::reliq::kit::model_header $kit] \
            ".temp [dict get $liberty nom_temperature]" \
            ".param vdd=[dict get $liberty nom_voltage]" \
            ".option seed=1"] \n]
        dict set ctx cell_files [list [::reliq::paths::file extracted $driver] [::reliq::paths::file extracted $receiver]]
    }
    set includes {}
    foreach file [dict get $ctx cell_files] {
        if {![file exists $file]} {
            error "$bench: no cell netlist $file"
        }
        lappend includes ".include $file"
    }
    dict set ctx cells [join $includes \n]

    # find the pins of both cells
    set arc [dict get $kit driver_arc]
    dict set ctx driver [dict create cell $driver \
        input [dict get $arc from] output [dict get $arc to] \
        sense [dict get $arc sense] side [dict get $arc side] \
        pins [cell_pins $ctx $driver]]
    dict set ctx receiver [dict create cell $receiver \
        input [dict get $kit receiver_pins in] output [dict get $kit receiver_pins out] \
        pins [cell_pins $ctx $receiver]]
    dict set ctx supplies [dict get $kit supplies]
    return $ctx
}

# pins of a cell from the first netlist that has it
proc ::reliq::bench::cell_pins {ctx cell} {
    foreach file [dict get $ctx cell_files] {
        if {![catch {subckt_ports $file $cell} found]} {
            return [lindex $found 0]
        }
    }
    error "[dict get $ctx bench]: no .subckt $cell in [join [dict get $ctx cell_files] {, }]"
}

# Instance line of a cell: every pin is a signal from `nodes`, a supply, or a side input
# (0 or 1) of the driver arc.
proc ::reliq::bench::instance {ctx name cell nodes} {
    set line [list $name]
    foreach pin [dict get $cell pins] {
        if {[dict exists $nodes $pin]} {
            lappend line [dict get $nodes $pin]
        } elseif {[dict exists $ctx supplies $pin]} {
            lappend line [dict get $ctx supplies $pin]
        } elseif {[dict exists $cell side] && [dict exists $cell side $pin]} {
            lappend line [expr {[dict get $cell side $pin] ? "vdd" : "0"}]
        } else {
            error "[dict get $ctx bench]: pin $pin of [dict get $cell cell] has no connection"
        }
    }
    lappend line [dict get $cell cell]
    return [join $line]
}

# Everything a bench needs of one net: its description, both model files, the largest Elmore
# delay to a sink, and the total capacitance.
proc ::reliq::bench::net_info {ctx net} {
    set kitname [dict get $ctx kitname]
    set bench [dict get $ctx bench]
    set files [dict create \
        full [::reliq::paths::file spice $kitname $net] \
        macro [file join [dict get $ctx macro_dir] $net.sub]]
    dict for {model file} $files {
        if {![file exists $file]} {
            error "$bench: net $net has no $model model $file"
        }
    }
    set desc [::reliq::netlist::read_sp [dict get $files full]]
    set ports [dict get $desc ports]
    if {[llength $ports] < 2} {
        error "$bench: [dict get $files full]: net $net has [llength $ports] ports, needs a driver and a sink"
    }

    # check the port order of both models
    dict for {model file} $files {
        lassign [subckt_ports $file $net] found line
        if {$found ne $ports} {
            error "$bench: $file:$line: ports of $net are {$found}, expected {$ports}"
        }
    }

    # find the largest Elmore delay to a sink
    set elmore [::reliq::netlist::elmore $desc]
    set tau 0.0
    foreach sink [lrange $ports 1 end] {
        if {![dict exists $elmore $sink]} {
            error "$bench: Elmore delays of $net give no value for sink $sink"
        }
        set tau [expr {max($tau, [dict get $elmore $sink])}]
    }

    # add up the capacitance
    set total 0.0
    foreach cap [dict get $desc cap] {
        set total [expr {$total + [lindex $cap 1]}]
    }
    return [dict create name $net desc $desc files $files tau $tau cap $total]
}

# Run job folders in parallel, each holding deck.sp, through one job list read by xargs.
# Each job records its exit code and its start and end times in its own folder.
proc ::reliq::bench::run_jobs {ctx listname folders} {
    if {[llength $folders] == 0} {
        return
    }
    foreach folder $folders {
        if {[regexp {\s} $folder]} {
            error "[dict get $ctx bench]: job folder '$folder' contains white space"
        }
    }
    set list [file join [dict get $ctx root] $listname]
    put $list [join $folders \n]\n

    # outside signoff each run folder gets the kit's start-up file; signoff gives its own
    if {[dict exists $ctx spiceinit]} {
        foreach folder $folders {
            put [file join $folder .spiceinit] [dict get $ctx spiceinit]
        }
    }
    set parallel [expr {min([dict get $ctx jobs], [llength $folders])}]
    set script {cd "$1" || exit 0
start=$(date +%s.%N)
OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1
echo $? > ngspice.rc
echo "$start $(date +%s.%N)" > ngspice.time}
    if {[catch {exec xargs -d \n -P $parallel -n 1 sh -c $script sh < $list 2>@1} message]} {
        error "[dict get $ctx bench]: job list $list failed: $message"
    }
}

# Check that one job ran: exit code 0, no error in the log, and every data file written.
proc ::reliq::bench::check_job {ctx folder what files} {
    set bench [dict get $ctx bench]
    set log [file join $folder ngspice.log]
    set rcfile [file join $folder ngspice.rc]
    if {![file exists $rcfile] || ![file exists $log]} {
        error "$bench: ngspice did not run for $what in $folder"
    }
    set channel [open $rcfile r]
    set rc [string trim [read $channel]]
    close $channel
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    # A deck may echo "reliq: POINT" before each run, so that an error names its point.
    set number 0
    set at ""
    foreach line $lines {
        incr number
        if {[regexp {^reliq: (.*)$} $line -> point]} {
            set at ", $point"
        }
        if {[regexp -nocase {^\s*error|timestep too small|aborted|simulation interrupted} $line]} {
            error "$bench: ngspice failed for $what$at: $log:$number: [string trim $line]"
        }
    }
    if {$rc ne "0"} {
        error "$bench: ngspice failed for $what: exit code $rc (see $log)"
    }
    foreach file $files {
        if {![file exists [file join $folder $file]]} {
            error "$bench: ngspice wrote no [file join $folder $file] for $what (see $log)"
        }
    }
}

# seconds that the job took
proc ::reliq::bench::job_seconds {folder} {
    set channel [open [file join $folder ngspice.time] r]
    lassign [read $channel] start end
    close $channel
    return [expr {$end - $start}]
}

# a fresh job folder
proc ::reliq::bench::job_folder {ctx name} {
    set folder [file join [dict get $ctx root] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The five frequencies of the AC comparison, two a decade from 0.01/tau to 1/tau (in Hz).
proc ::reliq::bench::frequencies {tau} {
    set list {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend list [expr {0.01 / $tau * pow(10.0, $k / 2.0)}]
    }
    return $list
}

# Write the AC deck of one net and model. Port j's copy of the net is Xdj, its sources Vdjpk.
proc ::reliq::bench::yparam_job {ctx info model} {
    set net [dict get $info name]
    set ports [dict get $info desc ports]
    set count [llength $ports]
    if {[dict get $info tau] <= 0} {
        error "[dict get $ctx bench]: net $net has no Elmore delay to a sink, so no frequency range"
    }
    set frequencies [frequencies [dict get $info tau]]

    # build one copy per driven port
    set copies {}
    set writes {}
    for {set j 1} {$j <= $count} {incr j} {
        set nodes {}
        set vectors {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend nodes d${j}p$k
            lappend copies "Vd${j}p$k d${j}p$k 0 dc 0 ac [expr {$j == $k ? 1 : 0}]"
            lappend vectors i(vd${j}p$k)
        }
        lappend copies "Xd$j [join $nodes] $net"
        lappend writes "wrdata y$j.txt [join $vectors]"
    }

    # A dec sweep of ngspice spreads its points from the start to the stop frequency and can
    # drop one for some start values, so every frequency is an analysis of its own.
    set analyses {}
    foreach frequency $frequencies {
        set f [format %.9e $frequency]
        lappend analyses "ac lin 1 $f $f" {*}$writes
    }
    set deck [fill yparam.sp [list \
        @NET@ $net @MODEL@ $model \
        @NET_FILE@ [dict get $info files $model] \
        @COPIES@ [join $copies \n] \
        @ANALYSES@ [join $analyses \n]]]
    set folder [job_folder $ctx $net.$model.ac]
    put [file join $folder deck.sp] $deck
    return $folder
}

# Read Y of one AC job: a dict j -> p -> list over frequencies of {re im}, y_pj = -i(Vd<j>p<p>).
proc ::reliq::bench::yparam_read {ctx info model folder} {
    set net [dict get $info name]
    set count [llength [dict get $info desc ports]]
    set files {}
    for {set j 1} {$j <= $count} {incr j} {
        lappend files y$j.txt
    }
    check_job $ctx $folder "net $net, $model model, AC" $files
    set expected [frequencies [dict get $info tau]]
    set y [dict create]
    for {set j 1} {$j <= $count} {incr j} {
        set file [file join $folder y$j.txt]
        set data [::reliq::measure::read_wrdata $file -count $count -complex 1]

        # check the frequencies
        set scale [dict get $data scale]
        if {[llength $scale] != [llength $expected]} {
            error "[dict get $ctx bench]: $file: [llength $scale] frequencies, expected [llength $expected]"
        }
        foreach f $scale e $expected {
            if {abs($f - $e) > 1e-6 * $e} {
                error "[dict get $ctx bench]: $file: frequency $f, expected $e"
            }
        }

        # keep the currents into the net
        set p 0
        foreach column [dict get $data vectors] {
            incr p
            set values {}
            foreach value $column {
                lassign $value re im
                lappend values [list [expr {-$re}] [expr {-$im}]]
            }
            dict set y $j $p $values
        }
    }
    return $y
}

# Error of every pair and frequency, |y_macro - y_full| / sqrt(|y_pp_full| |y_jj_full|).
# Returns the worst as {percent p j frequency_index}.
proc ::reliq::bench::yparam_error {full macro} {
    set worst {-1 {} {} {}}
    dict for {j column} $full {
        dict for {p values} $column {
            set i 0
            foreach value $values {
                lassign $value fr fi
                lassign [lindex [dict get $macro $j $p] $i] mr mi
                lassign [lindex [dict get $full $p $p] $i] ar ai
                lassign [lindex [dict get $full $j $j] $i] br bi
                set scale [expr {sqrt(hypot($ar, $ai) * hypot($br, $bi))}]
                if {$scale == 0} {
                    error "bench: y-parameters: y${p}${p} or y${j}${j} of the full net is zero at frequency [expr {$i + 1}]"
                }
                set pct [expr {100.0 * hypot($mr - $fr, $mi - $fi) / $scale}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $p $j $i]
                }
                incr i
            }
        }
    }
    return $worst
}

# the gate of the transients: the worst y-parameter error may reach the limit, not pass it
proc ::reliq::bench::yparam_passes {pct limit} {
    return [expr {$pct <= $limit}]
}

# compare both models of one net after their AC jobs ran
proc ::reliq::bench::yparam_compare {ctx info folders} {
    set y [dict create]
    foreach model {full macro} {
        dict set y $model [yparam_read $ctx $info $model [dict get $folders $model]]
    }
    return [yparam_error [dict get $y full] [dict get $y macro]]
}

# text that names the worst pair
proc ::reliq::bench::yparam_where {info worst} {
    lassign $worst pct p j i
    set ports [dict get $info desc ports]
    set frequency [lindex [frequencies [dict get $info tau]] $i]
    return "y([lindex $ports $p-1],[lindex $ports $j-1]) at [format %.4g $frequency] Hz"
}

# The AC bench: every y_pj of the macromodel against the full net, for every committed net.
proc ::reliq::bench::yparam {kitname args} {
    set ctx [context $kitname yparam $args]

    # read the nets
    set infos {}
    foreach net [dict get $ctx nets] {
        lappend infos [net_info $ctx $net]
    }

    # run both models of every net
    set folders {}
    set jobs {}
    foreach info $infos {
        set net [dict get $info name]
        foreach model {full macro} {
            set folder [yparam_job $ctx $info $model]
            dict set folders $net $model $folder
            lappend jobs $folder
        }
    }
    run_jobs $ctx jobs.txt $jobs

    # compare and print
    set overall 0.0
    foreach info $infos {
        set net [dict get $info name]
        set worst [yparam_compare $ctx $info [dict get $folders $net]]
        puts "$net: worst y-parameter error [format %.4g [lindex $worst 0]] % at [yparam_where $info $worst]"
        figure yparam_${net}_pct [lindex $worst 0]
        set overall [expr {max($overall, [lindex $worst 0])}]
    }
    figure macro_yparam_pct $overall
    return 0
}

# Write the deck that estimates the drive resistance and the pin capacitances.
proc ::reliq::bench::drive_job {ctx} {
    variable drive_frequency
    set driver [dict get $ctx driver]
    set receiver [dict get $ctx receiver]
    set input [dict get $driver input]
    set output [dict get $driver output]
    set lines [list \
        [instance $ctx Xlo $driver [list $input inlo $output outlo]] \
        [instance $ctx Xhi $driver [list $input inhi $output outhi]] \
        [instance $ctx Xrecv $receiver [list [dict get $receiver input] recv [dict get $receiver output] recv_out]]]
    set deck [fill drive.sp [list \
        @DRIVER@ [dict get $driver cell] \
        @RECEIVER@ [dict get $receiver cell] \
        @HEADER@ [dict get $ctx header] \
        @CELLS@ [dict get $ctx cells] \
        @INSTANCES@ [join $lines \n] \
        @FREQUENCY@ [format %.6e $drive_frequency] \
        @DC_DATA@ dc.txt \
        @AC_DATA@ ac.txt]]
    set folder [job_folder $ctx drive]
    put [file join $folder deck.sp] $deck
    return $folder
}

# Read the drive run: the driver's resistance with its input low and with it high, (vdd/2)
# over the current at vdd/2, the larger driver output capacitance and the receiver input
# capacitance.
proc ::reliq::bench::drive_read {ctx folder} {
    variable drive_frequency
    set bench [dict get $ctx bench]
    check_job $ctx $folder "drive run of [dict get $ctx driver cell]" {dc.txt ac.txt}
    set dc [::reliq::measure::read_wrdata [file join $folder dc.txt] -count 2]
    set result [dict create]
    foreach column [dict get $dc vectors] level {low high} {
        set current [expr {abs([lindex $column 0])}]
        if {$current == 0} {
            error "$bench: [file join $folder dc.txt]: the driver gives no current at vdd/2 with its input $level"
        }
        dict set result r_$level [expr {[dict get $ctx vdd] / 2.0 / $current}]
    }
    set ac [::reliq::measure::read_wrdata [file join $folder ac.txt] -count 3 -complex 1]
    set caps {}
    foreach column [dict get $ac vectors] {
        lappend caps [expr {abs([lindex $column 0 1]) / (2 * acos(-1) * $drive_frequency)}]
    }
    lassign $caps low high receiver
    return [dict merge $result [dict create c_driver [expr {max($low, $high)}] c_receiver $receiver]]
}

# Points of one net: each output edge at each input slew. The ramp's 0-100 % time is the
# slew over the slew threshold span. The end time is
#   start + ramp + 5 (R_drive (C_net + C_driver + sinks C_receiver) + tau),
# with start = ramp/10, R_drive (at the input's final level) and the pin capacitances from
# the drive run, and tau the net's largest Elmore delay.
proc ::reliq::bench::points {ctx info} {
    variable stop_factor
    set sense [dict get $ctx driver sense]
    set sinks [expr {[llength [dict get $info desc ports]] - 1}]
    set load [expr {[dict get $info cap] + [dict get $ctx c_driver] + $sinks * [dict get $ctx c_receiver]}]
    set list {}
    set index 0
    foreach edge {rise fall} {
        if {$sense eq "negative_unate"} {
            set input [expr {$edge eq "rise" ? "fall" : "rise"}]
        } elseif {$sense eq "positive_unate"} {
            set input $edge
        } else {
            error "[dict get $ctx bench]: arc sense '$sense' is not unate"
        }
        set resistance [dict get $ctx [expr {$input eq "rise" ? "r_high" : "r_low"}]]
        set rc [expr {$resistance * $load + [dict get $info tau]}]
        set span [expr {([dict get $ctx slew_upper_threshold_pct_$input] \
            - [dict get $ctx slew_lower_threshold_pct_$input]) / 100.0}]
        foreach slew [dict get $ctx slews] {
            set ramp [expr {$slew * [dict get $ctx derate] / $span}]
            set start [expr {$ramp / 10.0}]
            set stop [expr {$start + $ramp + $stop_factor * $rc}]
            lappend list [dict create index [incr index] edge $edge input $input slew $slew \
                ramp $ramp start $start stop $stop step [expr {$ramp / 50.0}]]
        }
    }
    return $list
}

# text that names a point
proc ::reliq::bench::point_name {point} {
    return "point [dict get $point index] (output [dict get $point edge], input slew [ps [dict get $point slew]])"
}

# Write the transient deck of one net and model: one run per point, set by alterparam.
proc ::reliq::bench::transient_job {ctx info model points} {
    set net [dict get $info name]
    set ports [dict get $info desc ports]

    # connect driver and receivers
    set driver [dict get $ctx driver]
    if {[dict exists $driver cell]} {
        set lines [list [instance $ctx Xdriver $driver \
            [list [dict get $driver input] in [dict get $driver output] [lindex $ports 0]]]]
    } else {
        set lines [list "Vdriver in [lindex $ports 0] dc 0"]
    }
    set receiver [dict get $ctx receiver]
    if {[dict size $receiver] > 0} {
        set k 0
        foreach sink [lrange $ports 1 end] {
            incr k
            lappend lines [instance $ctx Xreceiver$k $receiver \
                [list [dict get $receiver input] $sink [dict get $receiver output] receiver${k}_out]]
        }
    }

    # write the run of every point
    set vectors [list v(in)]
    foreach port $ports {
        lappend vectors v($port)
    }
    set runs {}
    foreach point $points {
        set hi [expr {[dict get $point input] eq "rise" ? 1 : 0}]
        lappend runs "* [point_name $point]" \
            "echo reliq: [point_name $point]" \
            "alterparam in_lo=[expr {1 - $hi}]" \
            "alterparam in_hi=$hi" \
            "alterparam in_start=[format %.6e [dict get $point start]]" \
            "alterparam in_ramp=[format %.6e [dict get $point ramp]]" \
            reset \
            [format "tran %.6e %.6e 0 %.6e" [dict get $point step] [dict get $point stop] [dict get $point step]] \
            "wrdata point[dict get $point index].txt [join $vectors]" \
            "destroy all"
    }

    set deck [fill macromodel.sp [list \
        @DRIVER@ [expr {[dict exists $driver cell] ? [dict get $driver cell] : "an ideal ramp"}] \
        @NET@ $net @MODEL@ $model \
        @HEADER@ [dict get $ctx header] \
        @CELLS@ [dict get $ctx cells] \
        @NET_FILE@ [dict get $info files $model] \
        @INSTANCES@ [join $lines \n] \
        @PORTS@ [join $ports] \
        @POINTS@ [join $runs \n]]]
    set folder [job_folder $ctx $net.$model.tran]
    put [file join $folder deck.sp] $deck
    return $folder
}

# Measure one point of one model. Returns a dict with the input crossing `input`, and per
# port its threshold crossing in `cross` and its slew in `slew` (either may be a never result).
proc ::reliq::bench::transient_measure {ctx info model point folder} {
    set ports [dict get $info desc ports]
    set file [file join $folder point[dict get $point index].txt]
    set data [::reliq::measure::read_wrdata $file -count [expr {[llength $ports] + 1}]]
    set times [dict get $data scale]
    set vectors [dict get $data vectors]
    set vdd [dict get $ctx vdd]
    set edge [dict get $point edge]
    set input [dict get $point input]

    # check the end time
    if {[lindex $times end] < [dict get $point stop] * (1 - 1e-6)} {
        error "[dict get $ctx bench]: $file: net [dict get $info name], $model model, [point_name $point]: run ends at [lindex $times end] s, before [dict get $point stop] s"
    }

    # find the input crossing
    set level [expr {[dict get $ctx input_threshold_pct_$input] / 100.0 * $vdd}]
    set t_input [::reliq::measure::cross $times [lindex $vectors 0] $level $input]
    if {[::reliq::measure::never $t_input]} {
        error "[dict get $ctx bench]: $file: the input ramp never crosses [format %.4g $level] V"
    }

    # measure every port
    set result [dict create input $t_input end [lindex $times end]]
    set lower [expr {[dict get $ctx slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $ctx slew_upper_threshold_pct_$edge] / 100.0}]
    set k 0
    foreach port $ports values [lrange $vectors 1 end] {
        set kind [expr {$k == 0 ? "output" : "input"}]
        set level [expr {[dict get $ctx ${kind}_threshold_pct_$edge] / 100.0 * $vdd}]
        dict set result cross $port [::reliq::measure::cross $times $values $level $edge]
        dict set result slew $port [::reliq::measure::slew $times $values $edge $lower $upper $vdd]
        incr k
    }
    return $result
}

# Bound of one comparison: the larger of 5 % of the full-net value and 2 ps.
proc ::reliq::bench::bound {full} {
    variable error_fraction
    variable error_floor
    return [expr {max($error_fraction * abs($full), $error_floor)}]
}

# error over bound
proc ::reliq::bench::ratio {macro full} {
    return [expr {abs($macro - $full) / [bound $full]}]
}

# the record with the largest ratio; the first one wins a tie
proc ::reliq::bench::worst {records} {
    set found {}
    foreach record $records {
        if {$found eq "" || [dict get $record ratio] > [dict get $found ratio]} {
            set found $record
        }
    }
    return $found
}

# Compare the full net and the macromodel at one point. Returns records of kind delay, wire
# and slew, each with its node, values, error, bound and ratio. A macromodel value that never
# crosses is replaced by its lower bound, the time left to the end of the run.
proc ::reliq::bench::transient_compare {ctx info point full macro} {
    set net [dict get $info name]
    set ports [dict get $info desc ports]
    set driver [lindex $ports 0]
    set where "net $net, [point_name $point]"
    set end [dict get $macro end]

    # check the full net
    foreach port $ports {
        foreach kind {cross slew} {
            if {[::reliq::measure::never [dict get $full $kind $port]]} {
                error "[dict get $ctx bench]: $where: the full net never completes its [expr {$kind eq "cross" ? "threshold crossing" : "slew"}] at $port before [ps [dict get $full end]]"
            }
        }
    }

    # read the macromodel values, or their lower bounds
    set records {}
    foreach port $ports {
        set t [dict get $macro cross $port]
        set bounded [::reliq::measure::never $t]
        set full_delay [expr {[dict get $full cross $port] - [dict get $full input]}]
        set macro_delay [expr {($bounded ? $end : $t) - [dict get $macro input]}]
        lappend records [record delay $port $full_delay $macro_delay $bounded]

        if {$port ne $driver} {
            set t_driver [dict get $macro cross $driver]
            set full_wire [expr {[dict get $full cross $port] - [dict get $full cross $driver]}]
            if {[::reliq::measure::never $t_driver]} {
                set macro_wire 0.0
                set bounded 1
            } else {
                set macro_wire [expr {($bounded ? $end : $t) - $t_driver}]
            }
            lappend records [record wire $port $full_wire $macro_wire $bounded]
        }

        set s [dict get $macro slew $port]
        set bounded [::reliq::measure::never $s]
        if {$bounded} {
            set first [lindex $s 2]
            set s [expr {$first eq "" ? 0.0 : $end - $first}]
        }
        lappend records [record slew $port [dict get $full slew $port] $s $bounded]
    }

    # report lower bounds
    foreach record $records {
        if {[dict get $record bounded]} {
            puts "$where: the macromodel never brings [dict get $record node] across its thresholds before [ps $end], so its [dict get $record kind] is at least [ps [dict get $record macro]] (full net [ps [dict get $record full]]) and the error at least [ps [dict get $record error]]"
        }
    }
    return $records
}

# the records of one kind
proc ::reliq::bench::of_kind {records kind} {
    set list {}
    foreach record $records {
        if {[dict get $record kind] eq $kind} {
            lappend list $record
        }
    }
    return $list
}

# one comparison; a lower bound that lies below the full value counts as no error
proc ::reliq::bench::record {kind node full macro bounded} {
    if {$bounded} {
        set error [expr {max(0.0, $macro - $full)}]
    } else {
        set error [expr {abs($macro - $full)}]
    }
    return [dict create kind $kind node $node full $full macro $macro bounded $bounded \
        error $error bound [bound $full] ratio [expr {$error / [bound $full]}]]
}

# check both transient runs of a net and compare them at every point
proc ::reliq::bench::net_records {ctx info folders} {
    set net [dict get $info name]
    foreach model {full macro} {
        set files {}
        foreach point [dict get $info points] {
            lappend files point[dict get $point index].txt
        }
        check_job $ctx [dict get $folders $model] "net $net, $model model, transient" $files
    }
    set records {}
    foreach point [dict get $info points] {
        set full [transient_measure $ctx $info full $point [dict get $folders full]]
        set macro [transient_measure $ctx $info macro $point [dict get $folders macro]]
        foreach record [transient_compare $ctx $info $point $full $macro] {
            lappend records [dict set record point $point]
        }
    }
    return $records
}

# The transient bench: the driver cell into every net as full net and as macromodel.
proc ::reliq::bench::macromodel {kitname args} {
    set ctx [transient_context [context $kitname macromodel $args]]
    set bench [dict get $ctx bench]
    set limit [spec_limit [::reliq::paths::file limits [dict get $ctx kit signoff_kit]] macro_yparam_pct]

    # read the nets
    set infos {}
    foreach net [dict get $ctx nets] {
        lappend infos [net_info $ctx $net]
    }

    # run the drive resistance and the AC comparison of every net
    set folders {}
    set drive [drive_job $ctx]
    set jobs [list $drive]
    foreach info $infos {
        foreach model {full macro} {
            set folder [yparam_job $ctx $info $model]
            dict set folders [dict get $info name] $model $folder
            lappend jobs $folder
        }
    }
    run_jobs $ctx jobs.ac.txt $jobs
    set ctx [dict merge $ctx [drive_read $ctx $drive]]
    puts "drive run: [dict get $ctx driver cell] [format %.4g [dict get $ctx r_low]] ohm\
        with its input low and [format %.4g [dict get $ctx r_high]] ohm with it high,\
        [format %.3g [expr {[dict get $ctx c_driver] * 1e15}]] fF at its output,\
        [dict get $ctx receiver cell] [format %.3g [expr {[dict get $ctx c_receiver] * 1e15}]] fF at its input"

    # gate every net on its y-parameters
    set passed {}
    set failed {}
    foreach info $infos {
        set net [dict get $info name]
        set worst [yparam_compare $ctx $info [dict get $folders $net]]
        if {![yparam_passes [lindex $worst 0] $limit]} {
            puts "$net: no transient: y-parameter error [format %.4g [lindex $worst 0]] % at [yparam_where $info $worst] exceeds the $limit % limit; its delay, wire and slew ratios fail"
            lappend failed $net
        } else {
            puts "$net: y-parameter error [format %.4g [lindex $worst 0]] % (limit $limit %)"
            lappend passed $info
        }
    }

    # run the transients
    set jobs {}
    set count 0
    set runs {}
    foreach info $passed {
        set net [dict get $info name]
        dict set info points [points $ctx $info]
        lappend runs $info
        foreach model {full macro} {
            set folder [transient_job $ctx $info $model [dict get $info points]]
            dict set folders $net $model $folder
            lappend jobs $folder
            incr count [llength [dict get $info points]]
        }
    }
    set started [clock milliseconds]
    run_jobs $ctx jobs.tran.txt $jobs
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # compare every point; a net whose runs failed is reported and the others go on
    set everything {}
    set broken {}
    foreach info $runs {
        set net [dict get $info name]
        if {[catch {net_records $ctx $info [dict get $folders $net]} records]} {
            puts $records
            lappend broken $net
            continue
        }
        foreach kind {delay wire slew} {
            set found [worst [of_kind $records $kind]]
            puts "$net: worst $kind at [dict get $found node], [point_name [dict get $found point]]: full [ps [dict get $found full]], macromodel [ps [dict get $found macro]], ratio [format %.4g [dict get $found ratio]]"
            figure ${kind}_ratio_$net [dict get $found ratio]
        }
        lappend everything {*}$records
    }

    # report the cost
    set seconds 0.0
    foreach folder $jobs {
        set seconds [expr {$seconds + [job_seconds $folder]}]
    }
    if {$count > 0} {
        puts "cost: $count ngspice points in [llength $jobs] runs, [format %.1f $seconds] s of ngspice time ([format %.1f $wall] s wall), [format %.2f [expr {$seconds / $count}]] s per point"
        figure ngspice_points $count
        figure ngspice_seconds_per_point [expr {$seconds / $count}]
    }

    # A net that failed the gate or whose runs failed has no transient figures, so the
    # overall ratios are not printed and the bench fails.
    if {[llength $failed] > 0} {
        puts "$bench: FAILED: no transient for [join $failed {, }] (y-parameter error above $limit %), so macro_delay_ratio, macro_wire_ratio and macro_slew_ratio fail"
    }
    if {[llength $broken] > 0} {
        error "$bench: simulation failed for [join $broken {, }]"
    }
    if {[llength $failed] > 0} {
        return 1
    }
    foreach kind {delay wire slew} {
        figure macro_${kind}_ratio [dict get [worst [of_kind $everything $kind]] ratio]
    }
    return 0
}
