# Tests of the proof benches

source [file join [file dirname [info script]] helpers.tcl]
configure -verbose {pass error}

set scratch [makeDirectory bench.scratch]

# write a file in the scratch folder
proc write_text {name text} {
    set channel [open [file join $::scratch $name] w]
    puts -nonewline $channel $text
    close $channel
    return [file join $::scratch $name]
}

# a bench context with an ideal ramp as driver, no receivers and no device models
proc ideal_context {folder} {
    file mkdir $folder
    set ctx [dict create bench test root $folder jobs 2 vdd 1.0 \
        header ".param vdd=1.0" cells "" \
        driver {sense positive_unate} receiver {} supplies {} \
        slews {7.93701e-11 6.29961e-10} derate 1.0 \
        r_low 0.0 r_high 0.0 c_driver 0.0 c_receiver 0.0]
    foreach edge {rise fall} {
        dict set ctx input_threshold_pct_$edge 50.0
        dict set ctx output_threshold_pct_$edge 50.0
        dict set ctx slew_lower_threshold_pct_$edge 20.0
        dict set ctx slew_upper_threshold_pct_$edge 80.0
    }
    return $ctx
}

# a net description and its file
proc two_port_net {name lines tau cap} {
    set file [write_text $name.sp [join [list "* $name" ".subckt $name u0_Y u1_A" {*}$lines ".ends $name"] \n]\n]
    set desc [dict create name $name ports {u0_Y u1_A} pins {u0:Y u1:A} file $file]
    return [dict create name $name desc $desc files [dict create full $file macro $file] tau $tau cap $cap]
}

# Response of R, C to a 0-1 ramp of time T from t = 0:
#   v = (t - tau (1 - exp(-t/tau))) / T              for t <= T
#   v = 1 - tau/T (exp(T/tau) - 1) exp(-t/tau)        for t > T
proc rc_ramp {t tau ramp} {
    if {$t <= $ramp} {
        return [expr {($t - $tau * (1 - exp(-$t / $tau))) / $ramp}]
    }
    return [expr {1 - $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$t / $tau)}]
}

# time at which the RC response reaches a level, by bisection
proc rc_time {level tau ramp} {
    set low 0.0
    set high [expr {$ramp + 50 * $tau}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[rc_ramp $middle $tau $ramp] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# One R, C section (10 kohm, 20 fF) driven by an ideal ramp: every point through the
# bench's own deck, job list and measurement.
set rc_ohm 10e3
set rc_farad 20e-15
set rc_tau [expr {$rc_ohm * $rc_farad}]
set rc_info [two_port_net rc1 [list "R1 u0_Y u1_A $rc_ohm" "C1 u1_A 0 $rc_farad"] $rc_tau $rc_farad]
set rc_ctx [ideal_context [file join $scratch rc]]
set rc_points [::reliq::bench::points $rc_ctx $rc_info]
set rc_folder [::reliq::bench::transient_job $rc_ctx $rc_info full $rc_points]
puts "running ngspice on the R, C section"
::reliq::bench::run_jobs $rc_ctx jobs.txt [list $rc_folder]

test rc-points {two edges at two slews, ramp = slew / 0.6} -body {
    set list {}
    foreach point $rc_points {
        lappend list [dict get $point edge] [dict get $point input] [format %.4e [dict get $point ramp]]
    }
    set list
} -result {rise rise 1.3228e-10 rise rise 1.0499e-09 fall fall 1.3228e-10 fall fall 1.0499e-09}

test rc-ran {the job wrote every point} -body {
    ::reliq::bench::check_job $rc_ctx $rc_folder "R, C section" {point1.txt point2.txt point3.txt point4.txt}
} -result {}

foreach point $rc_points {
    set index [dict get $point index]
    set ramp [dict get $point ramp]
    set result [::reliq::bench::transient_measure $rc_ctx $rc_info full $point $rc_folder]
    set records [::reliq::bench::transient_compare $rc_ctx $rc_info $point $result $result]
    set expected_delay [expr {[rc_time 0.5 $rc_tau $ramp] - $ramp / 2}]
    set expected_slew [expr {[rc_time 0.8 $rc_tau $ramp] - [rc_time 0.2 $rc_tau $ramp]}]
    puts [format "R, C point %d: sink delay %.4e s against %.4e s, slew %.4e s against %.4e s" \
        $index [dict get [lindex [::reliq::bench::of_kind $records delay] 1] full] $expected_delay \
        [dict get [lindex [::reliq::bench::of_kind $records slew] 1] full] $expected_slew]

    test rc-delay-$index "sink delay against the closed form, [::reliq::bench::point_name $point]" -body {
        set found [lindex [::reliq::bench::of_kind $records delay] 1]
        list [dict get $found node] [expr {abs([dict get $found full] / $expected_delay - 1) < 0.001}]
    } -result {u1_A 1}

    test rc-wire-$index "wire delay against the closed form, [::reliq::bench::point_name $point]" -body {
        set found [lindex [::reliq::bench::of_kind $records wire] 0]
        list [dict get $found node] [expr {abs([dict get $found full] / $expected_delay - 1) < 0.001}]
    } -result {u1_A 1}

    test rc-slew-$index "sink slew against the closed form, [::reliq::bench::point_name $point]" -body {
        set found [lindex [::reliq::bench::of_kind $records slew] 1]
        list [dict get $found node] [expr {abs([dict get $found full] / $expected_slew - 1) < 0.001}]
    } -result {u1_A 1}

    test rc-driver-$index "the driver pin follows the ramp, [::reliq::bench::point_name $point]" -body {
        set delay [lindex [::reliq::bench::of_kind $records delay] 0]
        set slew [lindex [::reliq::bench::of_kind $records slew] 0]
        list [expr {abs([dict get $delay full]) < 1e-15}] \
            [expr {abs([dict get $slew full] / [dict get $point slew] - 1) < 1e-3}]
    } -result {1 1}

    test rc-self-$index "a model against itself has ratio 0, [::reliq::bench::point_name $point]" -body {
        dict get [::reliq::bench::worst $records] ratio
    } -result 0.0
}

test rc-delay-closed-form {the closed form gives a delay between 0 and tau at a 50 % input} -body {
    set delay [expr {[rc_time 0.5 $rc_tau 1e-10] - 0.5e-10}]
    expr {$delay > 0.5 * $rc_tau && $delay < $rc_tau}
} -result 1

# points of an inverting driver: the output rise comes from a falling input and ends with
# the input low, so it takes the resistance with the input low
test points-negative {edges, ramps and end times of a negative unate arc} -body {
    set ctx [dict replace [ideal_context [file join $scratch points]] \
        driver {sense negative_unate} r_low 1e5 r_high 1e4 c_driver 2e-15 c_receiver 1e-15]
    set info [dict create desc {ports {u0_Y u1_A u2_A}} cap 10e-15 tau 1e-11]
    set list {}
    foreach point [::reliq::bench::points $ctx $info] {
        set load_rc [expr {([dict get $point edge] eq "rise" ? 1e5 : 1e4) * 14e-15 + 1e-11}]
        set stop [expr {[dict get $point ramp] * 1.1 + 5 * $load_rc}]
        lappend list [dict get $point edge] [dict get $point input] \
            [expr {abs([dict get $point stop] / $stop - 1) < 1e-9}] \
            [expr {abs([dict get $point step] / [dict get $point ramp] - 0.02) < 1e-9}]
    }
    set list
} -result {rise fall 1 1 rise fall 1 1 fall rise 1 1 fall rise 1 1}

test points-binate {an arc that is not unate is an error} -body {
    ::reliq::bench::points [dict replace $rc_ctx driver {sense non_unate}] $rc_info
} -returnCodes error -result {test: arc sense 'non_unate' is not unate}

# instance lines from the pin order of the cell netlist
set cell_ctx [dict create bench test supplies {VPWR vdd VPB vdd VGND 0 VNB 0}]
set mux [dict create cell sky130_fd_sc_hd__mux2i_1 side {S 0 A1 1} pins {A0 A1 S VGND VNB VPB VPWR Y}]

test instance-driver {signals, supplies and side inputs in the order of the .subckt} -body {
    ::reliq::bench::instance $cell_ctx Xdriver $mux {A0 in Y u0_Y}
} -result {Xdriver in vdd 0 0 0 vdd vdd u0_Y sky130_fd_sc_hd__mux2i_1}

test instance-open {a pin with no connection is an error} -body {
    ::reliq::bench::instance $cell_ctx Xdriver $mux {A0 in}
} -returnCodes error -result {test: pin Y of sky130_fd_sc_hd__mux2i_1 has no connection}

# Comparisons built by hand: a threshold that a model never crosses, at any port, fails the
# point with net, point and node named.
puts "bench: crossings that do not happen"
set hand_point [dict create index 1 edge rise input rise slew 1e-10]
set hand_full [dict create input 1e-10 end 1e-9 \
    cross {u0_Y 1.5e-10 u1_A 3e-10} slew {u0_Y 1e-10 u1_A 2e-10}]

test never-macro-sink {a macromodel sink that never crosses fails its point} -body {
    set macro [dict replace $hand_full cross {u0_Y 1.5e-10 u1_A {never 1e-9}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the macromodel never completes its threshold crossing at u1_A before 1000.00 ps}

test never-macro-driver {a macromodel driver pin that never crosses fails the point of its wire records} -body {
    set macro [dict replace $hand_full cross {u0_Y {never 1e-9} u1_A 3e-10}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the macromodel never completes its threshold crossing at u0_Y before 1000.00 ps}

test never-macro-slew-second {a macromodel slew that crosses its first threshold but not its second fails} -body {
    set macro [dict replace $hand_full slew {u0_Y 1e-10 u1_A {never 1e-9 4e-10}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the macromodel never completes its slew at u1_A: it crosses the first slew threshold (20.0 %) at 400.00 ps but not the second (80.0 %) before 1000.00 ps}

test never-full-slew-second {a full-net slew that crosses its first threshold but not its second fails} -body {
    set full [dict replace $hand_full slew {u0_Y 1e-10 u1_A {never 1e-9 4e-10}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $full $hand_full
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the full net never completes its slew at u1_A: it crosses the first slew threshold (20.0 %) at 400.00 ps but not the second (80.0 %) before 1000.00 ps}

test never-macro-slew-first {a macromodel slew that never starts fails} -body {
    set macro [dict replace $hand_full slew {u0_Y {never 1e-9 {}} u1_A 2e-10}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the macromodel never completes its slew at u0_Y: it does not cross the first slew threshold (20.0 %) before 1000.00 ps}

test never-fall-thresholds {on a falling edge the first slew threshold is the upper one} -body {
    set point [dict replace $hand_point edge fall input fall]
    set macro [dict replace $hand_full slew {u0_Y 1e-10 u1_A {never 1e-9 4e-10}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $point $hand_full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 (output fall*: it crosses the first slew threshold (80.0 %) at 400.00 ps but not the second (20.0 %) before 1000.00 ps}

test never-near-end {a macromodel that never crosses fails even when the full net crosses 0.5 ps before the end} -body {
    set full [dict replace $hand_full cross {u0_Y 1.5e-10 u1_A 9.995e-10}]
    set macro [dict replace $hand_full cross {u0_Y 1.5e-10 u1_A {never 1e-9}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $full $macro
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the macromodel never completes its threshold crossing at u1_A before 1000.00 ps}

test never-full {a full net that never crosses is an error naming net and point} -body {
    set full [dict replace $hand_full cross {u0_Y 1.5e-10 u1_A {never 1e-9}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $full $hand_full
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the full net never completes its threshold crossing at u1_A before 1000.00 ps}

test never-record {a record refuses a value that is not a measured time} -body {
    ::reliq::bench::record delay u1_A 3e-10 {never 1e-9}
} -returnCodes error -result {bench: delay at u1_A: 'never 1e-9' is not a measured time}

test crossings-compared {with every crossing made, each port gives its delay, wire and slew record} -body {
    set macro [dict replace $hand_full cross {u0_Y 1.6e-10 u1_A 3.2e-10}]
    set list {}
    foreach record [::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro] {
        lappend list [dict get $record kind] [dict get $record node] [format %.3e [dict get $record error]]
    }
    set list
} -result {delay u0_Y 1.000e-11 slew u0_Y 0.000e+00 delay u1_A 2.000e-11 wire u1_A 1.000e-11 slew u1_A 0.000e+00}

# bound and ratio around the switch at 40 ps
test bound-floor {below 40 ps the bound is 2 ps} -body {
    format %.4e [::reliq::bench::bound 39.9e-12]
} -result 2.0000e-12

test bound-share {above 40 ps the bound is 5 %} -body {
    format %.4e [::reliq::bench::bound 40.1e-12]
} -result 2.0050e-12

test ratio-floor-past {an error just over 2 ps on a short delay fails} -body {
    expr {[::reliq::bench::ratio [expr {39.9e-12 + 2.01e-12}] 39.9e-12] > 1}
} -result 1

test ratio-floor-within {an error just under 2 ps on a short delay passes} -body {
    expr {[::reliq::bench::ratio [expr {39.9e-12 - 1.99e-12}] 39.9e-12] < 1}
} -result 1

test ratio-share-past {an error just over 5 % on a long delay fails} -body {
    expr {[::reliq::bench::ratio 105.01e-12 100e-12] > 1}
} -result 1

test ratio-share-within {an error just under 5 % on a long delay passes} -body {
    expr {[::reliq::bench::ratio 95.01e-12 100e-12] < 1}
} -result 1

test ratio-value {ratio of 3 ps against 100 ps} -body {
    format %.4f [::reliq::bench::ratio 103e-12 100e-12]
} -result 0.6000

# worst pick
test worst-first-larger {the larger ratio wins when it comes first} -body {
    dict get [::reliq::bench::worst {{node a ratio 0.7} {node b ratio 0.3}}] node
} -result a

test worst-last-larger {the larger ratio wins when it comes last} -body {
    dict get [::reliq::bench::worst {{node a ratio 0.3} {node b ratio 0.7}}] node
} -result b

test yparam-worst-orders {the worst y-parameter error wins in either pair order} -body {
    set full {1 {1 {{1 0}} 2 {{-1 0}}} 2 {1 {{-1 0}} 2 {{1 0}}}}
    set first {1 {1 {{1.2 0}} 2 {{-1 0}}} 2 {1 {{-1 0}} 2 {{1.1 0}}}}
    set second {1 {1 {{1.1 0}} 2 {{-1 0}}} 2 {1 {{-1 0}} 2 {{1.2 0}}}}
    set a [::reliq::bench::yparam_error $full $first]
    set b [::reliq::bench::yparam_error $full $second]
    list [format %.1f [lindex $a 0]] [lrange $a 1 2] [format %.1f [lindex $b 0]] [lrange $b 1 2]
} -result {20.0 {1 1} 20.0 {2 2}}

test yparam-gate {the gate passes at the limit and fails just past it} -body {
    list [::reliq::bench::yparam_passes 4.99 5] [::reliq::bench::yparam_passes 5.0 5] \
        [::reliq::bench::yparam_passes 5.01 5]
} -result {1 1 0}

# A single resistor between two ports, y11 = y22 = 1/R and y12 = y21 = -1/R, through the
# bench's AC deck. The macromodels are resistors 4.9 % and 5.1 % more conductive.
set ohm 1000.0
set ac_ctx [dict create bench test root [file join $scratch ac] jobs 2]
file mkdir [dict get $ac_ctx root]
set resistor_infos {}
foreach {name value} [list res_full $ohm res_low [expr {$ohm / 1.049}] res_high [expr {$ohm / 1.051}]] {
    set info [two_port_net $name [list "R1 u0_Y u1_A $value"] 1e-9 0.0]
    dict set info files macro [dict get $info files full]
    lappend resistor_infos $info
}
set ac_folders {}
foreach info $resistor_infos {
    lappend ac_folders [::reliq::bench::yparam_job $ac_ctx $info full]
}
puts "running ngspice on three resistors"
::reliq::bench::run_jobs $ac_ctx jobs.txt $ac_folders
set ac_y {}
foreach info $resistor_infos folder $ac_folders {
    lappend ac_y [::reliq::bench::yparam_read $ac_ctx $info full $folder]
}

test yparam-resistor {ngspice gives y11 = y22 = 1/R, y12 = y21 = -1/R at five frequencies} -body {
    set y [lindex $ac_y 0]
    set list {}
    foreach {j p sign} {1 1 1 1 2 -1 2 1 -1 2 2 1} {
        set good 1
        foreach value [dict get $y $j $p] {
            lassign $value re im
            if {abs($re * $ohm - $sign) > 1e-6 || abs($im) > 1e-12} {
                set good 0
            }
        }
        lappend list [llength [dict get $y $j $p]] $good
    }
    set list
} -result {5 1 5 1 5 1 5 1}

test yparam-resistor-error {error of the 4.9 % and 5.1 % resistors} -body {
    set full [lindex $ac_y 0]
    list [format %.4f [lindex [::reliq::bench::yparam_error $full [lindex $ac_y 1]] 0]] \
        [format %.4f [lindex [::reliq::bench::yparam_error $full [lindex $ac_y 2]] 0]]
} -result {4.9000 5.1000}

test yparam-resistor-gate {the 4.9 % resistor passes the gate, the 5.1 % one fails} -body {
    set full [lindex $ac_y 0]
    list [::reliq::bench::yparam_passes [lindex [::reliq::bench::yparam_error $full [lindex $ac_y 1]] 0] 5] \
        [::reliq::bench::yparam_passes [lindex [::reliq::bench::yparam_error $full [lindex $ac_y 2]] 0] 5]
} -result {1 0}

test yparam-frequencies {five frequencies, two a decade, from 0.01/tau to 1/tau} -body {
    set list {}
    foreach f [::reliq::bench::frequencies 1e-9] {
        lappend list [format %.4e $f]
    }
    set list
} -result {1.0000e+07 3.1623e+07 1.0000e+08 3.1623e+08 1.0000e+09}

# failures
test ngspice-failure {an ngspice error is an error naming the net and the log line} -body {
    set info [two_port_net bad [list "Q1 u0_Y u1_A nosuch"] 1e-9 0.0]
    set folder [::reliq::bench::yparam_job $ac_ctx $info full]
    ::reliq::bench::run_jobs $ac_ctx jobs.bad.txt [list $folder]
    ::reliq::bench::yparam_read $ac_ctx $info full $folder
} -returnCodes error -match glob -result {test: ngspice failed for net bad, full model, AC: *ngspice.log:*}

test missing-net {a net with no full-net file is an error naming the file} -body {
    ::reliq::bench::net_info [dict create bench test kitname nokit macro_dir [file join $::scratch nokit_macro] \
        spice_dir [file join $::reliq::home tests cases nokit]] nonet
} -returnCodes error -match glob -result {test: net nonet has no full model */tests/cases/nokit/nonet.sp}

test no-elmore {a net with no Elmore delay has no frequency range} -body {
    set info [dict replace [lindex $resistor_infos 0] tau 0.0]
    ::reliq::bench::yparam_job $ac_ctx $info full
} -returnCodes error -result {test: net res_full has no Elmore delay to a sink, so no frequency range}

# the y-parameter limit from a limits file
set limits [write_text limits.toml [join {
    {kind = "models"}
    {[[spec]]}
    {name = "macro_slew_ratio"}
    {max = 1}
    {[[spec]]}
    {name = "macro_yparam_pct"}
    {max = 5}
    {unit = "%"}
    {[[spec]]}
    {name = "broken"}
    {max = five}
} \n]\n]

test limit-read {the max of the named row} -body {
    ::reliq::bench::spec_limit $limits macro_yparam_pct
} -result 5

test limit-missing-row {a row that is not there is an error} -body {
    ::reliq::bench::spec_limit $limits macro_delay_ratio
} -returnCodes error -match glob -result {bench: *limits.toml has no \[\[spec\]\] row macro_delay_ratio}

test limit-garbled {a max that is not a number is an error naming file and line} -body {
    ::reliq::bench::spec_limit $limits broken
} -returnCodes error -match glob -result {bench: *limits.toml:11: max 'five' of row broken is not a number}

test limit-missing-file {a missing limits file is an error} -body {
    ::reliq::bench::spec_limit [file join $scratch nokit.limits.toml] macro_yparam_pct
} -returnCodes error -match glob -result {bench: no such file *nokit.limits.toml}

test template-unfilled {a placeholder left in a deck is an error} -body {
    ::reliq::bench::fill yparam.sp {@NET@ x}
} -returnCodes error -match glob -result {bench: *yparam.sp: placeholder @*@ is not filled}

# Terminated comparison: frequencies, worst pick and limit
puts "bench: terminated comparison"
set hand_terminations {r_rise 1e5 r_fall 1e4 pin_cap 1e-12}

test terminated-frequencies {the net's five frequencies and on down, two a decade, to 0.01 over the terminated time constant} -body {
    set info [dict create name hand desc {ports {u0_Y u1_A}} tau 1e-9 cap 0.0]
    set list {}
    foreach f [::reliq::bench::terminated_frequencies $info $hand_terminations] {
        lappend list [format %.4e $f]
    }
    set list
} -result {3.1623e+04 1.0000e+05 3.1623e+05 1.0000e+06 3.1623e+06 1.0000e+07 3.1623e+07 1.0000e+08 3.1623e+08 1.0000e+09}

test terminated-frequencies-own {a negligible termination keeps the net's own five frequencies} -body {
    set info [dict create name hand desc {ports {u0_Y u1_A}} tau 1e-9 cap 1e-15]
    llength [::reliq::bench::terminated_frequencies $info {r_rise 1e-6 r_fall 1e-6 pin_cap 1e-15}]
} -result 5

test terminated-frequencies-one-more {a termination that only just slows the net adds one frequency below the five} -body {
    set info [dict create name hand desc {ports {u0_Y u1_A}} tau 1e-9 cap 1e-15]
    llength [::reliq::bench::terminated_frequencies $info {r_rise 1.0 r_fall 1.0 pin_cap 1e-15}]
} -result 6

test terminated-frequencies-limit {a range that needs more than 40 frequencies is an error} -body {
    set info [dict create name hand desc {ports {u0_Y u1_A}} tau 1e-15 cap 1e-2]
    ::reliq::bench::terminated_frequencies $info $hand_terminations
} -returnCodes error -match glob -result {bench: net hand: the terminated comparison needs more than 40 frequencies to reach *}

# full and macromodel data of one frequency: transfer to u1_A and admittance at u0_Y per edge
proc terminated_data {rise_transfer rise_admittance fall_transfer fall_admittance} {
    dict create \
        rise [dict create {transfer u1_A} [list [list $rise_transfer 0]] {admittance u0_Y} [list [list $rise_admittance 0]]] \
        fall [dict create {transfer u1_A} [list [list $fall_transfer 0]] {admittance u0_Y} [list [list $fall_admittance 0]]]
}
set hand_ones [terminated_data 1 1 1 1]

test terminated-worst-first {the larger error wins when it comes first} -body {
    set worst [::reliq::bench::terminated_error $hand_ones [terminated_data 1.04 1 1 1.03]]
    list [format %.2f [lindex $worst 0]] {*}[lrange $worst 1 end]
} -result {4.00 rise {transfer u1_A} 0}

test terminated-worst-last {the larger error wins when it comes last} -body {
    set worst [::reliq::bench::terminated_error $hand_ones [terminated_data 1.03 1 1 1.04]]
    list [format %.2f [lindex $worst 0]] {*}[lrange $worst 1 end]
} -result {4.00 fall {admittance u0_Y} 0}

test terminated-gate {an error just inside the limit passes the gate, one just past it fails} -body {
    set inside [lindex [::reliq::bench::terminated_error $hand_ones [terminated_data 1 1.0499 1 1]] 0]
    set past [lindex [::reliq::bench::terminated_error $hand_ones [terminated_data 1 1 0.9499 1]] 0]
    list [format %.2f $inside] [::reliq::bench::yparam_passes $inside 5] \
        [format %.2f $past] [::reliq::bench::yparam_passes $past 5]
} -result {4.99 1 5.01 0}

test terminated-missing-quantity {a quantity that the macromodel lacks is an error} -body {
    ::reliq::bench::terminated_error $hand_ones [dict remove $hand_ones fall]
} -returnCodes error -result {bench: terminated: the macromodel has no transfer u1_A on the fall edge}

test terminated-zero {a full-net value of zero is an error} -body {
    ::reliq::bench::terminated_error [terminated_data 0 1 1 1] $hand_ones
} -returnCodes error -result {bench: terminated: transfer u1_A of the full net is zero on the rise edge at frequency 1}

# A capacitance at the driver pin behind a 1 mOhm wire to the sink, through the bench's own
# terminated deck: the driving-point admittance is j w (C + C_pin), so macromodels whose
# total capacitance is 4.9 % and 5.1 % larger miss it by those shares.
set cap_ctx [dict create bench test root [file join $scratch terminated] jobs 2 \
    terminations {r_rise 1e3 r_fall 2e3 pin_cap 1e-15}]
file mkdir [dict get $cap_ctx root]
set cap_info [two_port_net capnet [list "R1 u0_Y u1_A 1e-3" "C1 u0_Y 0 9e-15"] 1e-9 9e-15]
set cap_runs {}

# both macromodels share the net name, so each run gets a folder of its own
foreach {name farad} {cap_low 9.49e-15 cap_high 9.51e-15} {
    set info [dict set cap_info files macro \
        [write_text $name.sp ".subckt capnet u0_Y u1_A\nR1 u0_Y u1_A 1e-3\nC1 u0_Y 0 $farad\n.ends capnet\n"]]
    set folders [dict create \
        full [::reliq::bench::terminated_job [dict set cap_ctx root [file join $scratch terminated $name.full]] $info full] \
        macro [::reliq::bench::terminated_job [dict set cap_ctx root [file join $scratch terminated $name.macro]] $info macro]]
    lappend cap_runs $info $folders
}
puts "running ngspice on two terminated capacitances"
set cap_folders {}
foreach {info folders} $cap_runs {
    lappend cap_folders {*}[dict values $folders]
}
::reliq::bench::run_jobs $cap_ctx jobs.txt $cap_folders

test terminated-cap-deck {the deck has a copy per edge with its driver resistance and the pin capacitance} -body {
    set channel [open [file join [dict get [lindex $cap_runs 1] full] deck.sp] r]
    set text [read $channel]
    close $channel
    list [regexp {Rdrive_rise rise_source rise_drive 1\.0+e\+03} $text] \
        [regexp {Rdrive_fall fall_source fall_drive 2\.0+e\+03} $text] \
        [regexp {Cpin_rise_2 rise_p2 0 1\.0+e-15} $text] \
        [regexp {wrdata fall.txt v\(fall_p2\) i\(vsense_fall\) v\(fall_p1\)} $text]
} -result {1 1 1 1}

test terminated-cap-admittance {the driving-point admittance of the full net is j w (C + C_pin)} -body {
    lassign $cap_runs info folders
    set data [::reliq::bench::terminated_read $cap_ctx $info full [dict get $folders full]]
    set frequencies [::reliq::bench::terminated_frequencies $info [dict get $cap_ctx terminations]]
    set good 1
    foreach edge {rise fall} {
        foreach value [dict get $data $edge {admittance u0_Y}] f $frequencies {
            set expected [expr {2 * acos(-1) * $f * 10e-15}]
            if {abs([lindex $value 1] / $expected - 1) > 1e-6 || abs([lindex $value 0]) > 1e-6 * $expected} {
                set good 0
            }
        }
    }
    list [llength $frequencies] $good
} -result {6 1}

test terminated-cap-limit {4.9 % more capacitance passes the terminated gate and 5.1 % fails it} -body {
    set list {}
    foreach {info folders} $cap_runs {
        set worst [::reliq::bench::terminated_compare $cap_ctx $info $folders]
        lappend list [format %.3f [lindex $worst 0]] [lindex $worst 2] [::reliq::bench::yparam_passes [lindex $worst 0] 5]
    }
    set list
} -result {4.900 {admittance u0_Y} 1 5.100 {admittance u0_Y} 0}

# A job folder that ran but whose data file is missing or garbled
proc terminated_folder {name rise fall} {
    set folder [file join $::scratch terminated $name]
    file mkdir $folder
    foreach {file text} [list ngspice.rc 0\n ngspice.log "" rise.txt $rise fall.txt $fall] {
        if {$text ne "-"} {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}
set channel [open [file join [dict get [lindex $cap_runs 1] full] rise.txt] r]
set cap_text [read $channel]
close $channel

test terminated-missing-file {a terminated job that wrote no data file is an error naming it} -body {
    ::reliq::bench::terminated_read $cap_ctx [lindex $cap_runs 0] full [terminated_folder missing $cap_text -]
} -returnCodes error -match glob -result {test: ngspice wrote no */missing/fall.txt for net capnet, full model, terminated AC (see *)}

test terminated-garbled-file {a garbled data file is an error naming file and line} -body {
    set lines [split $cap_text \n]
    set bad [string map {e+ x+} [lindex $lines 2]]
    ::reliq::bench::terminated_read $cap_ctx [lindex $cap_runs 0] full \
        [terminated_folder garbled $cap_text [join [lreplace $lines 2 2 $bad] \n]]
} -returnCodes error -match glob -result {*/garbled/fall.txt:3: '*x+*' is not a number}

test terminated-short-file {a data file with a frequency missing is an error} -body {
    set lines [lrange [split [string trim $cap_text] \n] 0 end-1]
    ::reliq::bench::terminated_read $cap_ctx [lindex $cap_runs 0] full \
        [terminated_folder short $cap_text [join $lines \n]\n]
} -returnCodes error -match glob -result {test: */short/fall.txt: 5 frequencies, expected 6}

test terminations-kit {the terminations are the net generator's, read from the shipped Liberty} -body {
    set ctx [::reliq::bench::context sky130hd yparam [list -nets fork -dir [file join $scratch terminations]]]
    source [file join $::reliq::home tools gen_nets.tcl]
    set limits [::gen_nets::limits [dict get $ctx kit]]
    set terminations [::reliq::bench::terminations $ctx]
    list [expr {[dict get $terminations r_rise] == [dict get $limits r_rise]}] \
        [expr {[dict get $terminations r_fall] == [dict get $limits r_fall]}] \
        [expr {[dict get $terminations pin_cap] == [dict get $limits pin_cap]}] \
        [expr {[dict get $terminations r_rise] > 2e4 && [dict get $terminations r_rise] < 2e5}] \
        [expr {[dict get $terminations pin_cap] > 1e-15 && [dict get $terminations pin_cap] < 1e-14}]
} -result {1 1 1 1 1}

test terminations-bad-kit {a kit whose limits cannot be read is an error} -body {
    ::reliq::bench::terminations [dict create bench test kitname nokit kit {liberty /nonexistent/nokit.lib}]
} -returnCodes error -match glob -result {test: driver and receiver limits of kit nokit: *}

# Finding R11: a net whose macromodel fails the y-parameter gate gets no transient, and the
# bench reports it as failed
puts "bench: building the macromodels and the cell netlists"
cd $::reliq::home
exec make macro 2>@1
exec make extract 2>@1

puts "running the gate of the macromodel bench on a wrong two_pin model"
test gate-no-transient {a model that fails the y-parameter gate starts no transient and fails the bench} -body {
    set macroDir [file join $::scratch wrong_macro]
    set runDir [file join $::scratch gate_run]
    # a model written through the normal path from a SPEF with twice the resistance
    set channel [open [::reliq::paths::file spef sky130hd two_pin] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^1 (\S+) (\S+) (\S+)$} [string range $text [string first *RES $text] end] line a b ohm]} {
        error "bench.test: two_pin.spef has no first resistor"
    }
    set text [string map [list $line "1 $a $b [expr {2 * $ohm}]"] $text]
    set spef [write_text two_pin_doubled.spef $text]
    ::reliq::macromodel::write_all $macroDir [file join $macroDir run.done] [list $spef] 4
    set code [::reliq::bench::macromodel sky130hd -nets two_pin -dir $runDir -macro_dir $macroDir]
    list $code [llength [glob -nocomplain -directory $runDir *.tran]]
} -match glob -result {1 0} -output {*two_pin: no transient: y-parameter error*}

# Finding R23: a 20 kOhm shunt from sink u1_A of the fork macromodel to ground is small
# against the wire but stops the sink switching behind the driver.
set shunt_dir [file join $scratch shunt_macro]
file mkdir $shunt_dir
set channel [open [::reliq::paths::file macro sky130hd fork] r]
set shunt_text [read $channel]
close $channel
if {![regsub {\n\.ends fork} $shunt_text "\nRshunt u1_A 0 20k\n.ends fork" shunt_text]} {
    error "bench.test: [::reliq::paths::file macro sky130hd fork] has no .ends fork"
}
set channel [open [file join $shunt_dir fork.sub] w]
puts -nonewline $channel $shunt_text
close $channel
file copy -force [::reliq::paths::file macro_run sky130hd] [file join $shunt_dir run.done]

puts "running both AC comparisons of the fork net with a 20 kOhm shunt"
set shunt_ctx [::reliq::bench::context sky130hd yparam [list -nets fork \
    -dir [file join $scratch shunt_ac] -macro_dir $shunt_dir]]
dict set shunt_ctx terminations [::reliq::bench::terminations $shunt_ctx]
set shunt_info [::reliq::bench::net_info $shunt_ctx fork]
set shunt_folders [::reliq::bench::ac_jobs $shunt_ctx [list $shunt_info]]
::reliq::bench::run_jobs $shunt_ctx jobs.txt [::reliq::bench::ac_folders $shunt_folders]
set shunt_found [::reliq::bench::ac_compare $shunt_ctx $shunt_info [dict get $shunt_folders fork]]
puts "shunt: plain [format %.4g [dict get $shunt_found plain pct]] % at [dict get $shunt_found plain where]"
puts "shunt: terminated [format %.4g [dict get $shunt_found terminated pct]] % at [dict get $shunt_found terminated where]"

test shunt-model {the shunt sits inside the .subckt of the macromodel copy} -body {
    regexp {\nRshunt u1_A 0 20k\n\.ends fork} $shunt_text
} -result 1

test shunt-plain {the plain y-parameter comparison passes the shunt at about 0.17 %} -body {
    set pct [dict get $shunt_found plain pct]
    list [expr {$pct > 0.1 && $pct < 0.3}] [::reliq::bench::yparam_passes $pct 5]
} -result {1 1}

test shunt-terminated {the terminated comparison fails the shunt} -body {
    set pct [dict get $shunt_found terminated pct]
    list [expr {$pct > 5}] [::reliq::bench::yparam_passes $pct 5]
} -result {1 0}

# The net's own five frequencies lie above the driver's corner, where the shunt hides, which
# is why the terminated comparison also runs below them.
test shunt-own-band {within the net's own five frequencies alone the terminated error stays under 5 %} -body {
    set data {}
    foreach model {full macro} {
        set all [::reliq::bench::terminated_read $shunt_ctx $shunt_info $model [dict get $shunt_folders fork terminated $model]]
        dict for {edge quantities} $all {
            dict for {quantity values} $quantities {
                dict set data $model $edge $quantity [lrange $values end-4 end]
            }
        }
    }
    set pct [lindex [::reliq::bench::terminated_error [dict get $data full] [dict get $data macro]] 0]
    list [expr {$pct > 0.5}] [expr {$pct < 5}]
} -result {1 1}

test shunt-yparam-bench {the AC bench prints both figures of the net and takes the larger as macro_yparam_pct} -body {
    ::reliq::bench::yparam sky130hd -nets fork -dir [file join $scratch shunt_yparam] -macro_dir $shunt_dir
} -result 0 -match regexp -output {yparam_fork_pct = 0\.1\d+\n.*terminated_fork_pct = (\S+)\n.*worst over all nets: \S+ % in the terminated comparison of fork, .* Hz\nmacro_yparam_pct = \1\n}

puts "running the gate of the macromodel bench on the fork net with a 20 kOhm shunt"
test shunt-gate {the gate refuses the shunt model on its terminated error and starts no transient} -body {
    set runDir [file join $scratch shunt_gate]
    set code [::reliq::bench::macromodel sky130hd -nets fork -dir $runDir -macro_dir $shunt_dir]
    list $code [llength [glob -nocomplain -directory $runDir *.tran]]
} -match glob -result {1 0} -output {*fork: no transient: terminated error * exceeds the 5 % limit*macromodel: FAILED: fork: *}

# Finding R22: past the gate, the shunt model brings no port across its thresholds, so
# every point fails and names its node.
puts "running the transients of the fork net with a 20 kOhm shunt, past the gate"
set tran_ctx [::reliq::bench::transient_context [::reliq::bench::context sky130hd macromodel \
    [list -nets fork -dir [file join $scratch shunt_tran] -macro_dir $shunt_dir]]]
set drive [::reliq::bench::drive_job $tran_ctx]
::reliq::bench::run_jobs $tran_ctx jobs.drive.txt [list $drive]
set tran_ctx [dict merge $tran_ctx [::reliq::bench::drive_read $tran_ctx $drive]]
set tran_info [::reliq::bench::net_info $tran_ctx fork]
dict set tran_info points [::reliq::bench::points $tran_ctx $tran_info]
set tran_folders {}
foreach model {full macro} {
    dict set tran_folders $model [::reliq::bench::transient_job $tran_ctx $tran_info $model [dict get $tran_info points]]
}
::reliq::bench::run_jobs $tran_ctx jobs.tran.txt [dict values $tran_folders]

test shunt-transient {every point of the shunt model fails with net, point and node named} -body {
    catch {::reliq::bench::net_records $tran_ctx $tran_info $tran_folders} message
    set lines [split $message \n]
    set list [llength $lines]
    foreach line $lines {
        lappend list [regexp {^macromodel: net fork, point \d \(output (rise|fall), input slew [0-9.]+ ps\): the macromodel never completes its (threshold crossing|slew) at u\d_[AY]} $line]
    }
    set list
} -result {4 1 1 1 1}

# A net that fails its transient comparison prints its reason, the other nets print their
# figures, and the bench prints no overall ratio and fails. The failure of two_pin is put in
# by a wrapper of net_records in a tclsh of its own.
puts "running the macromodel bench on two nets, one made to fail its comparison"
test failed-net-no-figure {a failed net prints its reason, the other net its figures, and no overall ratio is printed} -body {
    set script [write_text failed_net.tcl [string map [list @HOME@ $::reliq::home @DIR@ [file join $scratch failed_net]] {
        lappend auto_path @HOME@/lib
        package require reliq
        rename ::reliq::bench::net_records ::reliq::bench::net_records_real
        proc ::reliq::bench::net_records {ctx info folders} {
            if {[dict get $info name] eq "two_pin"} {
                error "macromodel: net two_pin, point 1 (output rise, input slew 79.37 ps): the macromodel never completes its threshold crossing at u1_A before 1000.00 ps"
            }
            return [::reliq::bench::net_records_real $ctx $info $folders]
        }
        exit [::reliq::bench::macromodel sky130hd -nets {line_short two_pin} -dir @DIR@]
    }]]
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $code \
        [regexp {never completes its threshold crossing at u1_A} $output] \
        [regexp {\ndelay_ratio_line_short = } $output] \
        [regexp {\n(delay|wire|slew)_ratio_two_pin = } $output] \
        [regexp {macromodel: FAILED: two_pin: its transient comparison failed} $output] \
        [regexp {macro_(delay|wire|slew)_ratio = } $output]
} -result {1 1 1 0 1 0}


# Finding R39: both proof benches print the matrix entries of the full net and of the model of
# every net, and which of the two a later step would simulate
puts "running the yparam bench on the fork net for its matrix-entry counts"
test counts-yparam-bench {the yparam bench prints both counts of each net and the choice} -body {
    set full [dict get [::reliq::macromodel::matrix_entries [::reliq::paths::file spice sky130hd fork] fork] entries]
    set macro [dict get [::reliq::macromodel::matrix_entries [::reliq::paths::file macro sky130hd fork] fork] entries]
    set channel [open [file join $scratch counts_yparam.tcl] w]
    puts $channel [list lappend auto_path [file join $::reliq::home lib]]
    puts $channel {package require reliq}
    puts $channel "exit \[[list ::reliq::bench::yparam sky130hd -nets fork -dir [file join $scratch counts_yparam]]\]"
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $scratch counts_yparam.tcl] 2>@1} output]
    list $code [expr {$macro > $full}] \
        [regexp -line "^fork: matrix entries $full in the full net and $macro in the macromodel, so a step that simulates the net for a figure of its own takes the full net$" $output]
} -result {0 1 1}

puts "running the gate of the macromodel bench on the wrong two_pin model for its matrix-entry counts"
test counts-macromodel-bench {the macromodel bench prints both counts of a net before its gate} -body {
    ::reliq::bench::macromodel sky130hd -nets two_pin -dir [file join $scratch counts_gate] \
        -macro_dir [file join $scratch wrong_macro]
} -result 1 -match glob -output {*two_pin: matrix entries 4 in the full net and 22 in the macromodel, so a step that simulates the net for a figure of its own takes the full net*two_pin: no transient:*}

finish
