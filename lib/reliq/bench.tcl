# Proof benches of the macromodels

namespace eval ::reliq::bench {
    variable error_fraction 0.05
    variable error_floor 2e-12
    variable drive_frequency 1e8
    variable stop_factor 5
    variable frequency_limit 40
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
    set options [dict merge {-nets {} -dir {} -macro_dir {} -spice_dir {}} $options]
    foreach key [dict keys $options] {
        if {$key ni {-nets -dir -macro_dir -spice_dir}} {
            error "$bench: unknown option $key (known: -nets -dir -macro_dir -spice_dir)"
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

    # the full nets, the committed cases unless a folder is given
    dict set ctx spice_dir [dict get $options -spice_dir]
    if {[dict get $ctx spice_dir] eq ""} {
        dict set ctx spice_dir [::reliq::paths::file cases $kitname]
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
    set receiverPins [receiver_pins $kit]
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
        if {[catch {::reliq::kit::deck_header $kit $liberty} header]} {
            error "$bench: $header"
        }
        dict set ctx header $header
        dict set ctx vdd [dict get $liberty nom_voltage]
        dict set ctx spiceinit [::reliq::kit::spiceinit $kit]
        set cells [list $driver $receiver]
        foreach cell [concat [dict keys [::reliq::kit::drivers $kit]] [dict keys $receiverPins]] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
        dict set ctx cell_files [lmap cell $cells {::reliq::paths::file extracted $cell}]
    }
    set includes {}
    foreach file [dict get $ctx cell_files] {
        if {![file exists $file]} {
            error "$bench: no cell netlist $file"
        }
        lappend includes ".include $file"
    }
    dict set ctx cells [join $includes \n]

    # find the pins of every driver and receiver; the first of each serves the old callers
    dict for {cell arc} [::reliq::kit::drivers $kit] {
        dict set ctx drivers $cell [dict create cell $cell \
            input [dict get $arc from] output [dict get $arc to] \
            sense [dict get $arc sense] side [dict get $arc side] \
            pins [cell_pins $ctx $cell]]
    }
    dict for {cell pins} $receiverPins {
        dict set ctx receivers $cell [dict create cell $cell \
            input [dict get $pins in] output [dict get $pins out] side [dict get $pins side] \
            pins [cell_pins $ctx $cell]]
    }
    dict set ctx driver [dict get $ctx drivers $driver]
    dict set ctx receiver [dict get $ctx receivers $receiver]
    dict set ctx supplies [dict get $kit supplies]
    return $ctx
}

# receiver cell -> {in PIN out PIN side STATE} of every receiver of a kit, the kit's receiver first
proc ::reliq::bench::receiver_pins {kit} {
    set result [dict create [dict get $kit receiver] [dict merge {side {}} [dict get $kit receiver_pins]]]
    if {[dict exists $kit receivers]} {
        dict for {cell pins} [dict get $kit receivers] {
            dict set result $cell [dict merge {side {}} $pins]
        }
    }
    return $result
}

# The driver cell of a committed net and the receiver at each of its sinks, as its NET.v places
# them. Returns {driver CELL receivers LIST}, one receiver dict of the context per sink, in the
# order of the net's ports.
proc ::reliq::bench::net_cells {ctx info} {
    set bench [dict get $ctx bench]
    set kitname [dict get $ctx kitname]
    set net [dict get $info name]
    if {![committed $kitname $net]} {
        set count [expr {[llength [dict get $info desc ports]] - 1}]
        return [dict create driver [dict get $ctx driver cell] receivers [lrepeat $count [dict get $ctx receiver]]]
    }
    set driver [::reliq::paths::driver_of $kitname $net]
    if {![dict exists $ctx drivers $driver]} {
        error "$bench: net $net is driven by $driver, which is not a driver of kit $kitname"
    }

    # read each sink's cell from the case netlist
    set spef [::reliq::paths::file spef $kitname $net]
    set verilog [::reliq::paths::verilog_of $spef]
    set cellOf [::reliq::qa::case_cells $verilog]
    set description {}
    foreach candidate [::reliq::spef::read $spef] {
        if {[dict get $candidate name] eq $net} {
            set description $candidate
        }
    }
    set sinks [lrange [dict get $description terminals] 1 end]
    set ports [lrange [dict get $info desc ports] 1 end]
    if {[llength $sinks] != [llength $ports]} {
        error "$bench: net $net has [llength $sinks] sinks in $spef and [llength $ports] in its NET.sp"
    }
    set receivers {}
    foreach sink $sinks {
        lassign [::reliq::qa::split_pin $sink] instance pin
        if {![dict exists $cellOf $instance]} {
            error "$bench: $verilog has no instance $instance, which sink $sink of net $net names"
        }
        set cell [dict get $cellOf $instance]
        if {![dict exists $ctx receivers $cell]} {
            error "$bench: $verilog: sink $sink of net $net is a $cell, which is not a receiver of kit $kitname"
        }
        set receiver [dict get $ctx receivers $cell]
        if {[dict get $receiver input] ne $pin} {
            error "$bench: $verilog: sink $sink of net $net is pin $pin of $cell, whose receiving pin is [dict get $receiver input]"
        }
        lappend receivers $receiver
    }
    return [dict create driver $driver receivers $receivers]
}

# Whether a net is one of the kit's committed case nets. A net of another folder (-spice_dir) has
# no NET.v, and the benches give it the kit's first driver and its receiver at every sink.
proc ::reliq::bench::committed {kitname net} {
    expr {$net in [::reliq::paths::nets $kitname]}
}

# the nets of each driver, in the order of the kit's drivers: driver -> infos
proc ::reliq::bench::driver_groups {ctx infos} {
    set groups [dict create]
    foreach cell [dict keys [dict get $ctx drivers]] {
        foreach info $infos {
            if {[dict get $info driver] eq $cell} {
                dict lappend groups $cell $info
            }
        }
    }
    return $groups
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
    set base [::reliq::util::file_name $net]
    set files [dict create \
        full [file join [dict get $ctx spice_dir] $base.sp] \
        macro [file join [dict get $ctx macro_dir] $base.sub]]
    dict for {model file} $files {
        if {![file exists $file]} {
            error "$bench: net $net has no $model model $file"
        }
    }

    # refuse a model of an older SPEF, other code or an unfinished run
    if {[catch {::reliq::macromodel::check_current [dict get $files macro] \
            [file join [dict get $ctx macro_dir] run.done]} message]} {
        error "$bench: net $net: $message"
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
proc ::reliq::bench::run_jobs {ctx listname folders {tool ngspice}} {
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
    # an sta job runs run.tcl and leaves sta.log and sta.rc
    set parallel [expr {min([dict get $ctx jobs], [llength $folders])}]
    switch -- $tool {
        ngspice {
            # The kit's deck environment is set on the command itself, because IHP's start-up
            # file finds its OSDI models through $PDK, which the user's shell may name otherwise.
            set kit [expr {[dict exists $ctx kit] ? [dict get $ctx kit] : {}}]
            set command [::reliq::kit::ngspice_command $kit deck.sp]
            set words [join [lmap word $command {string cat ' [string map {' '\\''} $word] '}]]
            set script "cd \"\$1\" || exit 0
start=\$(date +%s.%N)
$words > ngspice.log 2>&1
echo \$? > ngspice.rc
echo \"\$start \$(date +%s.%N)\" > ngspice.time"
        }
        sta {
            set script {cd "$1" || exit 0
OMP_NUM_THREADS=1 sta -no_init -no_splash -exit run.tcl > sta.log 2>&1
echo $? > sta.rc}
        }
        default {
            error "[dict get $ctx bench]: no job runner for $tool"
        }
    }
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
        error "$bench: ngspice did not run for $what (no $rcfile or $log)"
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

# positions (from 1) of the ports of a net that are not tied to another port
proc ::reliq::bench::electrical {info} {
    set desc [dict get $info desc]
    set aliases [expr {[dict exists $desc aliases] ? [dict get $desc aliases] : {}}]
    set positions {}
    set k 0
    foreach port [dict get $desc ports] {
        incr k
        if {![dict exists $aliases $port]} {
            lappend positions $k
        }
    }
    return $positions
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

    # build one copy per driven port; a pin tied to a port inside the net is left to its tie
    set electrical [electrical $info]
    set copies {}
    set writes {}
    foreach j $electrical {
        set nodes {}
        set vectors {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend nodes d${j}p$k
            if {$k in $electrical} {
                lappend copies "Vd${j}p$k d${j}p$k 0 dc 0 ac [expr {$j == $k ? 1 : 0}]"
                lappend vectors i(vd${j}p$k)
            }
        }
        lappend copies "Xd$j [join $nodes] $net"
        lappend writes "wrdata y$j.txt [join $vectors]"
    }

    return [ac_deck $ctx $info $model yparam.sp $net.$model.ac $frequencies $copies $writes]
}

# Write an AC deck from its template into a fresh job folder. A dec sweep of ngspice spreads its
# points from the start to the stop frequency and can drop one for some start values, so every
# frequency is an analysis of its own.
proc ::reliq::bench::ac_deck {ctx info model template name frequencies copies writes} {
    set analyses {}
    foreach frequency $frequencies {
        set f [format %.9e $frequency]
        lappend analyses "ac lin 1 $f $f" {*}$writes
    }
    set deck [fill $template [list \
        @NET@ [dict get $info name] @MODEL@ $model \
        @NET_FILE@ [dict get $info files $model] \
        @COPIES@ [join $copies \n] \
        @ANALYSES@ [join $analyses \n]]]
    set folder [job_folder $ctx $name]
    put [file join $folder deck.sp] $deck
    return $folder
}

# read one AC data file of `count` complex vectors, at exactly the expected frequencies
proc ::reliq::bench::read_ac {ctx file count expected} {
    set data [::reliq::measure::read_wrdata $file -count $count -complex 1]
    set scale [dict get $data scale]
    if {[llength $scale] != [llength $expected]} {
        error "[dict get $ctx bench]: $file: [llength $scale] frequencies, expected [llength $expected]"
    }
    foreach f $scale e $expected {
        if {abs($f - $e) > 1e-6 * $e} {
            error "[dict get $ctx bench]: $file: frequency $f, expected $e"
        }
    }
    return $data
}

# Read Y of one AC job: a dict j -> p -> list over frequencies of {re im}, y_pj = -i(Vd<j>p<p>).
proc ::reliq::bench::yparam_read {ctx info model folder} {
    set net [dict get $info name]
    set electrical [electrical $info]
    set count [llength $electrical]
    set files {}
    foreach j $electrical {
        lappend files y$j.txt
    }
    check_job $ctx $folder "net $net, $model model, AC" $files
    set expected [frequencies [dict get $info tau]]
    set y [dict create]
    foreach j $electrical {
        set file [file join $folder y$j.txt]
        set data [read_ac $ctx $file $count $expected]

        # keep the currents into the net
        foreach column [dict get $data vectors] p $electrical {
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

# Terminations of the gate, as the net generator derives them from the shipped Liberty: the
# driver resistance of each output edge (r_rise, r_fall) and the receiver's largest input pin
# capacitance (pin_cap). No simulation is needed, so the AC bench still runs without models.
proc ::reliq::bench::terminations {ctx {driver {}}} {
    set bench [dict get $ctx bench]

    # The generator is sourced at global level because it extends auto_path there; its main
    # runs only when it is the script that tclsh was started with.
    if {[info commands ::gen_nets::limits] eq ""} {
        set script [file join $::reliq::home tools gen_nets.tcl]
        if {![file exists $script]} {
            error "$bench: no net generator $script"
        }
        uplevel #0 [list source $script]
    }
    if {[catch {::gen_nets::limits [dict get $ctx kit] $driver} limits]} {
        error "$bench: driver and receiver limits of kit [dict get $ctx kitname]: $limits"
    }

    # check the values
    set result [dict create]
    foreach key {r_rise r_fall pin_cap} {
        if {![dict exists $limits $key]} {
            error "$bench: the net generator gives no $key for kit [dict get $ctx kitname]"
        }
        set value [dict get $limits $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$bench: the net generator gives $key = '$value' for kit [dict get $ctx kitname], not a positive number"
        }
        dict set result $key $value
    }
    return $result
}

# the terminations of a net: those of its driver, or the bench's own
proc ::reliq::bench::net_terminations {ctx info} {
    if {[dict exists $info terminations]} {
        return [dict get $info terminations]
    }
    return [dict get $ctx terminations]
}

# one line naming the terminations
proc ::reliq::bench::terminations_text {terminations} {
    return "driver [format %.4g [dict get $terminations r_rise]] ohm on the output rise and\
        [format %.4g [dict get $terminations r_fall]] ohm on the output fall,\
        receiver pin [format %.4g [expr {[dict get $terminations pin_cap] * 1e15}]] fF"
}

# Frequencies of the terminated comparison: the net's own five, and below them on the same
# grid, two a decade, down to 0.01 over the terminated net's time constant with the larger
# driver resistance, R_drive (C_net + sinks C_pin) + tau.
#
# The net's own band lies above the driver's corner, where the terminated net looks like one
# capacitance, so the comparison goes on down to near DC. In that band alone a 20 kOhm shunt
# at a sink of fork, which stops the sink switching, scores 1.6 %.
proc ::reliq::bench::terminated_frequencies {info terminations} {
    variable frequency_limit
    set tau [dict get $info tau]
    if {$tau <= 0} {
        error "bench: net [dict get $info name] has no Elmore delay to a sink, so no frequency range"
    }
    set sinks [expr {[llength [dict get $info desc ports]] - 1}]
    set resistance [expr {max([dict get $terminations r_rise], [dict get $terminations r_fall])}]
    set slow [expr {$resistance * ([dict get $info cap] + $sinks * [dict get $terminations pin_cap]) + $tau}]
    set lowest [expr {0.01 / $slow}]
    set list [frequencies $tau]
    for {set k -1} {[lindex $list 0] > $lowest * (1 + 1e-9)} {incr k -1} {
        if {[llength $list] >= $frequency_limit} {
            error "bench: net [dict get $info name]: the terminated comparison needs more than $frequency_limit frequencies to reach [format %.4g $lowest] Hz"
        }
        set list [linsert $list 0 [expr {0.01 / $tau * pow(10.0, $k / 2.0)}]]
    }
    return $list
}

# Write the terminated AC deck of one net and model. The copy of each output edge is X<edge>,
# with ports <edge>_p1 (the driver pin) to <edge>_pN.
proc ::reliq::bench::terminated_job {ctx info model} {
    set net [dict get $info name]
    set count [llength [dict get $info desc ports]]
    set terminations [net_terminations $ctx $info]

    # build one copy per edge
    set copies {}
    set writes {}
    foreach edge {rise fall} {
        set nodes {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend nodes ${edge}_p$k
        }
        lappend copies \
            "Vsource_$edge ${edge}_source 0 dc 0 ac 1" \
            "Rdrive_$edge ${edge}_source ${edge}_drive [format %.9e [dict get $terminations r_$edge]]" \
            "Vsense_$edge ${edge}_drive ${edge}_p1 dc 0" \
            "X$edge [join $nodes] $net"
        set vectors {}
        for {set k 2} {$k <= $count} {incr k} {
            lappend copies "Cpin_${edge}_$k ${edge}_p$k 0 [format %.9e [dict get $terminations pin_cap]]"
            lappend vectors v(${edge}_p$k)
        }
        lappend vectors i(vsense_$edge) v(${edge}_p1)
        lappend writes "wrdata $edge.txt [join $vectors]"
    }

    return [ac_deck $ctx $info $model terminated.sp $net.$model.terminated \
        [terminated_frequencies $info $terminations] $copies $writes]
}

# Read one terminated AC job: a dict edge -> quantity -> list over frequencies of {re im}.
# A quantity is {transfer SINK}, V(SINK) over the 1 V source, or {admittance DRIVER}, the
# current into the driver pin over its voltage.
proc ::reliq::bench::terminated_read {ctx info model folder} {
    set bench [dict get $ctx bench]
    set net [dict get $info name]
    set ports [dict get $info desc ports]
    set count [llength $ports]
    check_job $ctx $folder "net $net, $model model, terminated AC" {rise.txt fall.txt}
    set expected [terminated_frequencies $info [net_terminations $ctx $info]]
    set result [dict create]
    foreach edge {rise fall} {
        set file [file join $folder $edge.txt]
        set data [read_ac $ctx $file [expr {$count + 1}] $expected]

        # keep the transfers to the sinks
        set vectors [dict get $data vectors]
        foreach sink [lrange $ports 1 end] column [lrange $vectors 0 end-2] {
            dict set result $edge [list transfer $sink] $column
        }

        # divide the driver pin's current by its voltage
        set admittance {}
        set i 0
        foreach current [lindex $vectors end-1] voltage [lindex $vectors end] {
            incr i
            if {[::reliq::cx::abs $voltage] == 0} {
                error "$bench: $file: the driver pin [lindex $ports 0] has no voltage at frequency $i"
            }
            lappend admittance [::reliq::cx::div $current $voltage]
        }
        dict set result $edge [list admittance [lindex $ports 0]] $admittance
    }
    return $result
}

# Error of every quantity, edge and frequency, |macro - full| / |full|. Returns the worst as
# {percent edge quantity frequency_index}; the first one wins a tie.
proc ::reliq::bench::terminated_error {full macro} {
    set worst {-1 {} {} {}}
    dict for {edge quantities} $full {
        dict for {quantity values} $quantities {
            if {![dict exists $macro $edge $quantity]} {
                error "bench: terminated: the macromodel has no [join $quantity] on the $edge edge"
            }
            set others [dict get $macro $edge $quantity]
            if {[llength $others] != [llength $values]} {
                error "bench: terminated: [join $quantity] on the $edge edge has [llength $others] frequencies in the macromodel and [llength $values] in the full net"
            }
            set i 0
            foreach value $values other $others {
                set size [::reliq::cx::abs $value]
                if {$size == 0} {
                    error "bench: terminated: [join $quantity] of the full net is zero on the $edge edge at frequency [expr {$i + 1}]"
                }
                set pct [expr {100.0 * [::reliq::cx::abs [::reliq::cx::sub $other $value]] / $size}]
                if {$pct > [lindex $worst 0]} {
                    set worst [list $pct $edge $quantity $i]
                }
                incr i
            }
        }
    }
    return $worst
}

# compare both models of one net after their terminated AC jobs ran
proc ::reliq::bench::terminated_compare {ctx info folders} {
    set data [dict create]
    foreach model {full macro} {
        dict set data $model [terminated_read $ctx $info $model [dict get $folders $model]]
    }
    return [terminated_error [dict get $data full] [dict get $data macro]]
}

# text that names the worst quantity
proc ::reliq::bench::terminated_where {info terminations worst} {
    lassign $worst pct edge quantity i
    lassign $quantity kind node
    set frequency [lindex [terminated_frequencies $info $terminations] $i]
    set text [expr {$kind eq "transfer" ? "transfer to $node" : "driving-point admittance at $node"}]
    return "$text, output $edge ([format %.4g [dict get $terminations r_$edge]] ohm), at [format %.4g $frequency] Hz"
}

# Run the plain and the terminated AC jobs of both models of every net. Returns a dict
# net -> {plain {full FOLDER macro FOLDER} terminated {full FOLDER macro FOLDER}}.
proc ::reliq::bench::ac_jobs {ctx infos} {
    set folders {}
    foreach info $infos {
        set net [dict get $info name]
        foreach model {full macro} {
            dict set folders $net plain $model [yparam_job $ctx $info $model]
            dict set folders $net terminated $model [terminated_job $ctx $info $model]
        }
    }
    return $folders
}

# the job folders of ac_jobs as one list
proc ::reliq::bench::ac_folders {folders} {
    set list {}
    dict for {net kinds} $folders {
        dict for {kind models} $kinds {
            lappend list {*}[dict values $models]
        }
    }
    return $list
}

# Both comparisons of one net: {plain WORST terminated WORST}, each worst with the text of
# where it is.
proc ::reliq::bench::ac_compare {ctx info folders} {
    set plain [yparam_compare $ctx $info [dict get $folders plain]]
    set terminated [terminated_compare $ctx $info [dict get $folders terminated]]
    return [dict create \
        plain [dict create pct [lindex $plain 0] where [yparam_where $info $plain]] \
        terminated [dict create pct [lindex $terminated 0] \
            where [terminated_where $info [net_terminations $ctx $info] $terminated]]]
}

# The AC bench: every y_pj of the macromodel against the full net, and the net under its
# driver and receivers, for every committed net.
proc ::reliq::bench::yparam {kitname args} {
    set ctx [context $kitname yparam $args]
    set drivers [::reliq::kit::drivers [dict get $ctx kit]]

    # read the nets, each terminated by its own driver
    set infos {}
    set shown {}
    foreach net [dict get $ctx nets] {
        set info [net_info $ctx $net]
        set driver [dict get $ctx kit driver]
        if {[committed $kitname $net]} {
            set driver [::reliq::paths::driver_of $kitname $net]
        }
        if {![dict exists $shown $driver]} {
            dict set shown $driver [terminations $ctx $driver]
            puts "terminations of the nets of $driver: [terminations_text [dict get $shown $driver]]"
        }
        dict set info terminations [dict get $shown $driver]
        lappend infos $info
        puts [::reliq::macromodel::choice_text $net [dict get $info files]]
    }

    # run both models of every net
    set folders [ac_jobs $ctx $infos]
    run_jobs $ctx jobs.txt [ac_folders $folders]

    # The overall figure is the larger of the plain and the terminated worst over all nets,
    # so it is never looser than the plain y-parameter worst alone.
    set overall -1.0
    set overall_where ""
    foreach info $infos {
        set net [dict get $info name]
        set found [ac_compare $ctx $info [dict get $folders $net]]
        foreach kind {plain terminated} figure [list yparam_${net}_pct terminated_${net}_pct] {
            set pct [dict get $found $kind pct]
            set where [dict get $found $kind where]
            puts "$net: worst [expr {$kind eq "plain" ? "y-parameter" : "terminated"}] error [format %.4g $pct] % at $where"
            figure $figure $pct
            if {$pct > $overall} {
                set overall $pct
                set overall_where "$kind comparison of $net, $where"
            }
        }
    }
    puts "worst over all nets: [format %.4g $overall] % in the $overall_where"
    figure macro_yparam_pct $overall
    return 0
}

# Write the deck that estimates the drive resistance and the pin capacitances.
proc ::reliq::bench::drive_job {ctx {name drive}} {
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
    set folder [job_folder $ctx $name]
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

            # A driver of two stages, such as ebufn_4, has an inner delay that no RC of its
            # output shows, so the window also spans the delay and slew of its own shipped table.
            set expected [expr {max($rc, [table_window $ctx $edge $slew $load])}]
            set stop [expr {$start + $ramp + $stop_factor * $expected}]
            lappend list [dict create index [incr index] edge $edge input $input slew $slew \
                ramp $ramp start $start stop $stop step [expr {$ramp / 50.0}]]
        }
    }
    return $list
}

# The delay plus slew that the driver's shipped table gives for an output edge at an input slew
# and a load in SI units, both clamped into the table's index, in seconds. Only a window is
# sized from it.
proc ::reliq::bench::table_window {ctx edge slew load} {
    if {![dict exists $ctx kit liberty] || ![dict exists $ctx driver cell]} {
        return 0.0
    }
    set driver [dict get $ctx driver]
    set files [dict get $ctx kit liberty]
    set liberty [::reliq::liberty::header $files]
    set timeUnit [dict get $liberty time_unit]
    set capUnit [dict get $liberty cap_unit]
    set found 0.0
    foreach timing [dict get [::reliq::liberty::cell $files [dict get $driver cell]] timing] {
        set type [expr {[dict exists $timing timing_type] ? [dict get $timing timing_type] : "combinational"}]
        if {[dict get $timing related_pin] ne [dict get $driver input] || [dict get $timing pin] ne [dict get $driver output]
                || $type ne "combinational" || ![dict exists $timing cell_$edge index_2] || ![dict exists $timing ${edge}_transition index_2]} {
            continue
        }
        set value 0.0
        foreach table [list cell_$edge ${edge}_transition] {
            set data [dict get $timing $table]
            set x [::reliq::characterize::clamp $data index_1 [expr {$slew / $timeUnit}]]
            set y [::reliq::characterize::clamp $data index_2 [expr {$load / $capUnit}]]
            set value [expr {$value + abs([::reliq::characterize::lookup $data $x $y])}]
        }
        set found [expr {max($found, $value * $timeUnit)}]
    }
    return $found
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
            if {[dict exists $info receivers]} {
                set receiver [lindex [dict get $info receivers] $k-1]
            }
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
# and slew, each with its node, values, error, bound and ratio. A threshold that either model
# does not cross at any port fails the point.
proc ::reliq::bench::transient_compare {ctx info point full macro} {
    set ports [dict get $info desc ports]
    set driver [lindex $ports 0]
    set where "net [dict get $info name], [point_name $point]"

    # check every crossing of both models
    foreach model {full macro} result [list $full $macro] {
        foreach port $ports {
            check_crossings $ctx $where $model $point $result $port
        }
    }

    # compare delay, wire and slew
    set records {}
    foreach port $ports {
        set full_delay [expr {[dict get $full cross $port] - [dict get $full input]}]
        set macro_delay [expr {[dict get $macro cross $port] - [dict get $macro input]}]
        lappend records [record delay $port $full_delay $macro_delay]
        if {$port ne $driver} {
            set full_wire [expr {[dict get $full cross $port] - [dict get $full cross $driver]}]
            set macro_wire [expr {[dict get $macro cross $port] - [dict get $macro cross $driver]}]
            lappend records [record wire $port $full_wire $macro_wire]
        }
        lappend records [record slew $port [dict get $full slew $port] [dict get $macro slew $port]]
    }
    return $records
}

# Fail a point on the first crossing that a model does not make at a port: its threshold
# crossing, or either threshold of its slew.
proc ::reliq::bench::check_crossings {ctx where model point result port} {
    set bench [dict get $ctx bench]
    set name [expr {$model eq "full" ? "the full net" : "the macromodel"}]
    set edge [dict get $point edge]

    # check the threshold crossing
    set t [dict get $result cross $port]
    if {[::reliq::measure::never $t]} {
        error "$bench: $where: $name never completes its threshold crossing at $port before [ps [lindex $t 1]]"
    }

    # check both slew thresholds
    set slew [dict get $result slew $port]
    if {![::reliq::measure::never $slew]} {
        return
    }
    lassign $slew - end first
    set lower "[dict get $ctx slew_lower_threshold_pct_$edge] %"
    set upper "[dict get $ctx slew_upper_threshold_pct_$edge] %"
    if {$edge eq "fall"} {
        lassign [list $upper $lower] lower upper
    }
    if {$first eq ""} {
        error "$bench: $where: $name never completes its slew at $port: it does not cross the first slew threshold ($lower) before [ps $end]"
    }
    error "$bench: $where: $name never completes its slew at $port: it crosses the first slew threshold ($lower) at [ps $first] but not the second ($upper) before [ps $end]"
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

# one comparison of two measured values
proc ::reliq::bench::record {kind node full macro} {
    foreach value [list $full $macro] {
        if {![string is double -strict $value]} {
            error "bench: $kind at $node: '$value' is not a measured time"
        }
    }
    set error [expr {abs($macro - $full)}]
    return [dict create kind $kind node $node full $full macro $macro \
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

    # compare every point; a point that fails is listed and the net fails
    set records {}
    set failures {}
    foreach point [dict get $info points] {
        if {[catch {
            set full [transient_measure $ctx $info full $point [dict get $folders full]]
            set macro [transient_measure $ctx $info macro $point [dict get $folders macro]]
            transient_compare $ctx $info $point $full $macro
        } found]} {
            lappend failures "$found (logs [join [lmap model {full macro} {file join [dict get $folders $model] ngspice.log}] { and }])"
            continue
        }
        foreach record $found {
            lappend records [dict set record point $point]
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $records
}

# The transient bench: the driver cell into every net as full net and as macromodel.
proc ::reliq::bench::macromodel {kitname args} {
    set ctx [transient_context [context $kitname macromodel $args]]
    set bench [dict get $ctx bench]
    set limit [spec_limit [::reliq::paths::file limits [dict get $ctx kitname]] macro_yparam_pct]

    # read the nets with the driver and the receivers of each
    set infos {}
    foreach net [dict get $ctx nets] {
        set info [net_info $ctx $net]
        lappend infos [dict merge $info [net_cells $ctx $info]]
        puts [::reliq::macromodel::choice_text $net [dict get $info files]]
    }
    set groups [driver_groups $ctx $infos]

    # run the drive resistance of each driver and both AC comparisons of every net
    set contexts {}
    set drives {}
    dict for {driver members} $groups {
        set own [dict replace $ctx driver [dict get $ctx drivers $driver] terminations [terminations $ctx $driver]]
        dict set drives $driver [drive_job $own [expr {[dict size $groups] > 1 ? "drive.$driver" : "drive"}]]
        dict set contexts $driver $own
        dict set groups $driver [lmap info $members {dict set info terminations [dict get $own terminations]}]
    }
    set infos [concat {*}[dict values $groups]]
    set folders [ac_jobs $ctx $infos]
    run_jobs $ctx jobs.ac.txt [concat [dict values $drives] [ac_folders $folders]]
    dict for {driver own} $contexts {
        set own [dict merge $own [drive_read $own [dict get $drives $driver]]]
        dict set contexts $driver $own
        puts "drive run: [dict get $own driver cell] [format %.4g [dict get $own r_low]] ohm\
            with its input low and [format %.4g [dict get $own r_high]] ohm with it high,\
            [format %.3g [expr {[dict get $own c_driver] * 1e15}]] fF at its output,\
            [dict get $own receiver cell] [format %.3g [expr {[dict get $own c_receiver] * 1e15}]] fF at its input"
        puts "gate terminations of the nets of $driver: [terminations_text [dict get $own terminations]]"
    }

    # gate every net on its plain and terminated AC errors
    set passed {}
    set failed {}
    foreach info $infos {
        set net [dict get $info name]
        set found [ac_compare $ctx $info [dict get $folders $net]]
        set misses {}
        foreach kind {plain terminated} name {y-parameter terminated} {
            set pct [dict get $found $kind pct]
            if {![yparam_passes $pct $limit]} {
                lappend misses "$name error [format %.4g $pct] % at [dict get $found $kind where] exceeds the $limit % limit"
            }
        }
        if {[llength $misses] > 0} {
            puts "$net: no transient: [join $misses {; }]; its delay, wire and slew ratios fail"
            dict set failed $net "no transient, AC error above $limit %"
        } else {
            puts "$net: y-parameter error [format %.4g [dict get $found plain pct]] % at [dict get $found plain where];\
                terminated error [format %.4g [dict get $found terminated pct]] % at [dict get $found terminated where] (limit $limit %)"
            lappend passed $info
        }
    }

    # run the transients
    set jobs {}
    set count 0
    set runs {}
    set transients {}
    foreach info $passed {
        set net [dict get $info name]
        set own [dict get $contexts [dict get $info driver]]
        dict set info points [points $own $info]
        lappend runs $info
        foreach model {full macro} {
            set folder [transient_job $own $info $model [dict get $info points]]
            dict set transients $net $model $folder
            lappend jobs $folder
            incr count [llength [dict get $info points]]
        }
    }
    set started [clock milliseconds]
    run_jobs $ctx jobs.tran.txt $jobs
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # compare every point; a net that fails prints its reason and the others go on
    set everything {}
    foreach info $runs {
        set net [dict get $info name]
        if {[catch {net_records $ctx $info [dict get $transients $net]} records]} {
            puts $records
            dict set failed $net "its transient comparison failed, first: [lindex [split $records \n] 0]"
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

    # A net that failed the gate or a measurement has no transient figures, so the overall
    # ratios are not printed and the bench fails.
    if {[dict size $failed] > 0} {
        dict for {net reason} $failed {
            puts "$bench: FAILED: $net: $reason"
        }
        puts "$bench: FAILED: no macro_delay_ratio, macro_wire_ratio or macro_slew_ratio, because [dict size $failed] of [llength $infos] nets failed"
        return 1
    }
    foreach kind {delay wire slew} {
        figure macro_${kind}_ratio [dict get [worst [of_kind $everything $kind]] ratio]
    }
    return 0
}
