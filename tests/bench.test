# Tests of the proof benches

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require reliq
file mkdir [file join $::reliq::home build tests]
configure -tmpdir [file join $::reliq::home build tests]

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

# comparisons built by hand for the lower bound of a macromodel that never crosses
set hand_point [dict create index 1 edge rise input rise slew 1e-10]
set hand_full [dict create input 1e-10 end 1e-9 \
    cross {u0_Y 1.5e-10 u1_A 3e-10} slew {u0_Y 1e-10 u1_A 2e-10}]

test never-bound {a sink that never crosses is bounded by the end time} -body {
    set macro [dict create input 1e-10 end 1e-9 \
        cross {u0_Y 1.5e-10 u1_A {never 1e-9}} slew {u0_Y 1e-10 u1_A {never 1e-9 4e-10}}]
    set records [::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $hand_full $macro]
    set list {}
    foreach record $records {
        lappend list [dict get $record kind] [dict get $record node] [dict get $record bounded] \
            [format %.3e [dict get $record error]]
    }
    set list
} -output {*never brings u1_A*} -match glob -result {delay u0_Y 0 0.000e+00 slew u0_Y 0 0.000e+00 delay u1_A 1 7.000e-10 wire u1_A 1 7.000e-10 slew u1_A 1 4.000e-10}

test never-full {a full net that never crosses is an error naming net and point} -body {
    set full [dict replace $hand_full cross {u0_Y 1.5e-10 u1_A {never 1e-9}}]
    ::reliq::bench::transient_compare $rc_ctx $rc_info $hand_point $full $hand_full
} -returnCodes error -match glob -result {test: net rc1, point 1 *: the full net never completes its threshold crossing at u1_A before 1000.00 ps}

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
    ::reliq::bench::net_info [dict create bench test kitname nokit macro_dir [file join $::scratch nokit_macro]] nonet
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

set failed $::tcltest::numTests(Failed)
removeDirectory bench.scratch

# Finding R11: a net whose macromodel fails the y-parameter gate gets no transient, and the
# bench reports it as failed
puts "running the gate of the macromodel bench on a wrong two_pin model"
test gate-no-transient {a model that fails the y-parameter gate starts no transient and fails the bench} -body {
    cd $::reliq::home
    exec signoff extract signoff/sky130hd.toml
    set macroDir [file join $::scratch wrong_macro]
    set runDir [file join $::scratch gate_run]
    file mkdir $macroDir
    # twice the resistance of the full two_pin net
    set full [::reliq::netlist::read_sp [::reliq::paths::file spice sky130hd two_pin]]
    set ohm [lindex [dict get $full res] 0 2]
    set channel [open [file join $macroDir two_pin.sub] w]
    puts $channel "* deliberately wrong two_pin for the gate test\n.subckt two_pin u0_Y u1_A\nR1 u0_Y u1_A [expr {2 * $ohm}]\n.ends two_pin"
    close $channel
    set code [::reliq::bench::macromodel sky130hd -nets two_pin -dir $runDir -macro_dir $macroDir]
    list $code [llength [glob -nocomplain -directory $runDir *.tran]]
} -match glob -result {1 0} -output {*two_pin: no transient: y-parameter error*}

cleanupTests
exit [expr {$failed > 0}]
