# Characterization tests

source [file join [file dirname [info script]] helpers.tcl]

set scratch [file join [temporaryDirectory] characterize]
file mkdir $scratch

# write a file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# run one deck in its folder, with an ngspice start-up file if given, and return the folder
proc run_deck {name deck {spiceinit {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    if {$spiceinit ne ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel $spiceinit
        close $channel
    }
    exec sh -c "cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1"
    return $folder
}

puts "characterize: grid and table lookup"

test geometric-ends "a geometric series starts and ends on the given values with a fixed ratio" -body {
    set series [::reliq::characterize::geometric 0.01 5.0 7]
    list [llength $series] [lindex $series 0] [lindex $series end] \
        [format %.6f [expr {[lindex $series 1] / [lindex $series 0]}]] [format %.6f [expr {[lindex $series 6] / [lindex $series 5]}]]
} -result {7 0.01 5.0 2.817269 2.817269}

test geometric-bad "a series that does not rise is refused" -body {
    ::reliq::characterize::geometric 5.0 0.01 7
} -returnCodes error -result {geometric series from 5.0 to 0.01 in 7 steps is not defined}

# a 3 by 3 table whose corners all differ and that no plane fits
set table [dict create index_1 {1.0 2.0 4.0} index_2 {10.0 20.0 40.0} \
    values {{1.0 3.0 7.0} {2.0 5.0 13.0} {4.0 11.0 29.0}}]

test lookup-on-grid "on a grid point the table value comes back" -body {
    list [::reliq::characterize::lookup $table 2.0 20.0] [::reliq::characterize::lookup $table 4.0 40.0] \
        [::reliq::characterize::lookup $table 1.0 40.0]
} -result {5.0 29.0 7.0}

test lookup-off-both "off the grid in both axes, bilinear by hand" -body {
    # x = 1.5 is halfway from 1 to 2, y = 15 halfway from 10 to 20: (1 + 3 + 2 + 5) / 4
    ::reliq::characterize::lookup $table 1.5 15.0
} -result 2.75

test lookup-last-interval "in the last interval of both axes, by hand" -body {
    # u = (3 - 2) / 2 = 0.5, v = (30 - 20) / 20 = 0.5: (5 + 13 + 11 + 29) / 4
    ::reliq::characterize::lookup $table 3.0 30.0
} -result 14.5

test lookup-uneven "at a quarter of one axis and three quarters of the other" -body {
    # u = 0.25 in 1..2, v = 0.75 in 20..40: rows 1 and 2 at v, then u
    set row1 [expr {3.0 + 0.75 * (7.0 - 3.0)}]
    set row2 [expr {5.0 + 0.75 * (13.0 - 5.0)}]
    expr {abs([::reliq::characterize::lookup $table 1.25 35.0] - ($row1 + 0.25 * ($row2 - $row1))) < 1e-12}
} -result 1

test lookup-outside "a point outside the index is refused" -body {
    ::reliq::characterize::lookup $table 4.5 20.0
} -returnCodes error -result {value 4.5 lies outside the index 1.0 .. 4.0}

puts "characterize: LEF outlines and Liberty text"

test lef-area "the area of a cell is width times height of its LEF SIZE" -body {
    set lef [write_file cells.lef "MACRO a\n  SIZE 1.380 BY 2.720 ;\nEND a\nMACRO b\n  SIZE 3.68 BY 2.72 ;\nEND b\n"]
    list [::reliq::lef::area $lef a] [::reliq::lef::area $lef b]
} -result {3.7536 10.0096}

test lef-no-size "a MACRO without SIZE fails naming its line" -body {
    ::reliq::lef::sizes [write_file nosize.lef "MACRO a\n  CLASS CORE ;\nEND a\n"]
} -returnCodes error -match glob -result {*nosize.lef:1: MACRO a has no SIZE}

test lef-garbled-size "a garbled SIZE fails naming its line" -body {
    ::reliq::lef::sizes [write_file garbled.lef "MACRO a\n  SIZE 1.38 X 2.72 ;\nEND a\n"]
} -returnCodes error -match glob -result {*garbled.lef:2: SIZE of a not understood: SIZE 1.38 X 2.72 ;}

test lef-missing "a missing LEF file or cell fails naming it" -body {
    list [catch {::reliq::lef::sizes [file join $scratch none.lef]} message] $message \
        [catch {::reliq::lef::area [file join $scratch cells.lef] c} other] $other
} -match glob -result {1 {*none.lef: LEF file not found or not readable} 1 {*cells.lef: no MACRO c}}

test writer-unit "a header unit without a text form is refused" -body {
    ::reliq::libwriter::unit_text $::reliq::libwriter::time_text 1e-6 time_unit
} -returnCodes error -result {libwriter: time_unit of 1e-06 has no text form here}

test writer-number "a table value that is not finite is refused" -body {
    ::reliq::libwriter::number NaN
} -returnCodes error -result {libwriter: 'NaN' is not a finite number}

test writer-table "a table is written in library units with its own index" -body {
    # the line continuation is shown as / so that it can stand in a braced result
    string map [list "\\\n" /] [::reliq::libwriter::table 0 cell_rise delay_x {0.01 0.1} {0.001 0.01} \
        {{1e-10 2e-10} {3e-10 4e-10}} 1e-9]
} -result {cell_rise ("delay_x") {
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
    values ("0.1, 0.2", /        "0.3, 0.4");
}}

puts "characterize: the slowest state point by point"

set slow [dict create delay {{2.0 1.0}} slew {{20.0 10.0}} energy {{200.0 100.0}}]
set fast [dict create delay {{1.0 3.0}} slew {{11.0 33.0}} energy {{110.0 330.0}}]

test slowest-first "the larger delay wins at each point with its own slew and energy, slowest batch first" -body {
    ::reliq::characterize::slowest [list $slow $fast]
} -result {delay {{2.0 3.0}} slew {{20.0 33.0}} energy {{200.0 330.0}}}

test slowest-last "the same with the batches in the other order" -body {
    ::reliq::characterize::slowest [list $fast $slow]
} -result {delay {{2.0 3.0}} slew {{20.0 33.0}} energy {{200.0 330.0}}}

test slowest-none "no batch is refused" -body {
    ::reliq::characterize::slowest {}
} -returnCodes error -result {characterize: no batch to take the slowest state of}

puts "characterize: which middles the written grid keeps"

# One batch on a grid of slews and loads: delay(slew, load) from a script of x and y, in
# seconds, with the slew 10 % of the delay. The arc is a plain positive one unless given.
proc grid_batch {slews loads script {arc {}} {output rise}} {
    if {$arc eq ""} {
        set arc [dict create pin A output Y state {} sense positive_unate type combinational]
    }
    set values {}
    foreach x $slews {
        foreach y $loads {
            set delay [apply [list {x y} $script] $x $y]
            dict set values [list $x $y] [dict create delay $delay slew [expr {0.1 * $delay}] energy 0.0]
        }
    }
    dict create job [dict create arc $arc input rise output $output] values $values
}

# a grid simulated at slews and loads, written at the given ones
proc grid_of {slews loads writtenSlews writtenLoads} {
    dict create slews $slews loads $loads written_slews $writtenSlews written_loads $writtenLoads
}

# a flat delay of 1 ns whose middle row at slew 2 lies `share` of the bound above it
proc middle_row {share} {
    return [list x y "expr {\$x == 2.0 ? 1e-9 * (1.0 + $share * 0.05) : 1e-9}"]
}

set plain [dict create cell test]

test refine-inside "a middle row missed by 0.39 of the bound is dropped, and nothing more is wanted" -body {
    set batch [grid_batch {1.0 2.0 3.0} {1.0 2.0 3.0} [lindex [middle_row 0.39] 2]]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0}] [list $batch]] grid wanted
    list [dict get $grid written_slews] [dict get $grid written_loads] $wanted
} -result {{1.0 3.0} {1.0 3.0} {slews {} loads {}}}

test refine-past "a middle row missed by 0.42 of the bound is kept, and both halves want their middles" -body {
    set batch [grid_batch {1.0 2.0 3.0} {1.0 2.0 3.0} [lindex [middle_row 0.42] 2]]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0}] [list $batch]] grid wanted
    list [dict get $grid written_slews] [dict get $grid written_loads] [lmap value [dict get $wanted slews] {format %.6f $value}] [dict get $wanted loads]
} -result {{1.0 2.0 3.0} {1.0 3.0} {1.414214 2.449490} {}}

test refine-half "the middle of a half beside a kept middle is judged too, and kept where it misses" -body {
    # the delay bends at 2.5: flat before it and rising by 10 % a unit after it
    set slews [list 1.0 [expr {sqrt(2.0)}] 2.0 [expr {sqrt(6.0)}] 3.0]
    set batch [grid_batch $slews {1.0 2.0 3.0} {expr {1e-9 * (1.0 + 0.1 * max(0.0, $x - 2.0) * max(0.0, $x - 2.0) * 4)}}]
    lassign [::reliq::characterize::judge_grid $plain [grid_of $slews {1.0 2.0 3.0} {1.0 2.0 3.0} {1.0 3.0}] [list $batch]] grid wanted
    list [lmap value [dict get $grid written_slews] {format %.4f $value}] [lmap value [dict get $wanted slews] {format %.4f $value}]
} -result {{1.0000 2.0000 2.4495 3.0000} {2.2134 2.7108}}

test refine-load-lines "a slew interval is judged along every written load, a kept middle load too" -body {
    # the middle row misses only at load 2, which is written
    set batch [grid_batch {1.0 2.0 3.0} {1.0 2.0 3.0} {expr {$x == 2.0 && $y == 2.0 ? 1.05e-9 : 1e-9}}]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 2.0 3.0} {1.0 3.0} {1.0 2.0 3.0}] [list $batch]] grid wanted
    dict get $grid written_slews
} -result {1.0 2.0 3.0}

# two states of one group that are linear in slew, falling and rising, so that the slowest of
# them bends at the middle
set falling {expr {1e-9 * (1.1 - 0.05 * $x)}}
set rising {expr {1e-9 * (0.9 + 0.05 * $x)}}

test refine-group-first "the slowest of a group's states is judged, with the falling state first" -body {
    set states [list [grid_batch {1.0 2.0 3.0} {1.0 3.0} $falling [dict create pin A output Y state {B 0} sense positive_unate type combinational]] \
        [grid_batch {1.0 2.0 3.0} {1.0 3.0} $rising [dict create pin A output Y state {B 1} sense positive_unate type combinational]]]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0} {1.0 3.0}] $states] grid wanted
    dict get $grid written_slews
} -result {1.0 2.0 3.0}

test refine-group-last "the same with the rising state first" -body {
    set states [list [grid_batch {1.0 2.0 3.0} {1.0 3.0} $rising [dict create pin A output Y state {B 1} sense positive_unate type combinational]] \
        [grid_batch {1.0 2.0 3.0} {1.0 3.0} $falling [dict create pin A output Y state {B 0} sense positive_unate type combinational]]]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0} {1.0 3.0}] $states] grid wanted
    dict get $grid written_slews
} -result {1.0 2.0 3.0}

test refine-group-apart "states of different senses form no group, so each alone is linear and the middle is dropped" -body {
    set states [list [grid_batch {1.0 2.0 3.0} {1.0 3.0} $rising [dict create pin A output Y state {B 1} sense positive_unate type combinational]] \
        [grid_batch {1.0 2.0 3.0} {1.0 3.0} $falling [dict create pin A output Y state {B 0} sense negative_unate type combinational]]]
    lassign [::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0} {1.0 3.0}] $states] grid wanted
    dict get $grid written_slews
} -result {1.0 3.0}

test slowest-series-orders "the slowest of two unequal states at a point is the same in both orders" -body {
    set a [grid_batch {1.0} {1.0} {expr {2e-9}} [dict create pin A output Y state {B 0} sense positive_unate type combinational]]
    set b [grid_batch {1.0} {1.0} {expr {3e-9}} [dict create pin A output Y state {B 1} sense positive_unate type combinational]]
    list [lindex [::reliq::characterize::judged_series [list $a $b]] end] [lindex [::reliq::characterize::judged_series [list $b $a]] end]
} -result {{{1.0 1.0} {delay 3e-9 slew 3e-10 energy 0.0}} {{1.0 1.0} {delay 3e-9 slew 3e-10 energy 0.0}}}

test refine-missing-point "a batch without a value at a point that the grid names fails, naming the point" -body {
    set batch [grid_batch {1.0 2.0 3.0} {1.0 3.0} {expr {1e-9}}]
    dict unset batch values {2.0 3.0}
    ::reliq::characterize::judge_grid $plain [grid_of {1.0 2.0 3.0} {1.0 3.0} {1.0 3.0} {1.0 3.0}] [list $batch]
} -returnCodes error -result {characterize: test was not simulated at slew 2.0, load 3.0}

test refine-two-inside "two simulated slews inside one written interval are refused" -body {
    set batch [grid_batch {1.0 1.5 2.0 3.0} {1.0 3.0} {expr {1e-9}}]
    ::reliq::characterize::judge_grid $plain [grid_of {1.0 1.5 2.0 3.0} {1.0 3.0} {1.0 3.0} {1.0 3.0}] [list $batch]
} -returnCodes error -result {characterize: test has 2 simulated slews between the written 1.0 and 3.0}

test middle-three-state "a load middle of a three-state output is geometric over the external load" -body {
    set plan [dict create loads {8.0 17.0} external {1.0 10.0}]
    list [format %.6f [::reliq::characterize::middle $plan loads 8.0 17.0]] [format %.6f [::reliq::characterize::middle $plan slews 1.0 4.0]]
} -result {10.162278 2.000000}

test cut-written "the batches are cut to the written grid, and a three-state plan keeps its external loads" -body {
    set batch [grid_batch {1.0 2.0 3.0} {8.0 10.0 17.0} {expr {$x * 1e-9 + $y * 1e-12}}]
    set plan [dict create slews {1.0 2.0 3.0} loads {8.0 10.0 17.0} external {1.0 3.0 10.0}]
    lassign [::reliq::characterize::cut $plan [grid_of {1.0 2.0 3.0} {8.0 10.0 17.0} {1.0 3.0} {8.0 17.0}] [list $batch]] plan measured
    list [dict get $plan slews] [dict get $plan loads] [dict get $plan external] [dict get $plan simulated] \
        [lmap row [dict get [lindex $measured 0] delay] {lmap value $row {format %.4g $value}}]
} -result {{1.0 3.0} {8.0 17.0} {1.0 10.0} {3 3} {{1.008e-09 1.017e-09} {3.008e-09 3.017e-09}}}

test refine-floor "below 40 ps the bound is 2 ps, so a 0.9 ps miss is 0.45 of it and a 0.7 ps miss 0.35" -body {
    lmap value [list [::reliq::characterize::miss 1.0 2.0 3.0 10e-12 10.9e-12 10e-12] \
        [::reliq::characterize::miss 1.0 2.0 3.0 10e-12 10.7e-12 10e-12]] {format %.6f $value}
} -result {0.450000 0.350000}

puts "characterize: measurements of one point"

set liberty_like [dict create input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
    output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
    slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
    slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0]
set point_ctx [dict create liberty $liberty_like vdd 1.0 derate 1.0]
set point [dict create i 0 j 0 slew 60e-12 load 1e-15 ramp 100e-12 start 0.0 stop 1e-9 ceiling 2e-12]
set job [dict create input rise output fall]

# wrdata rows of time, input, output and supply current
proc point_file {name rows} {
    set lines {}
    foreach row $rows {
        lassign $row t in out current
        lappend lines [format "%.6e %.6e %.6e %.6e %.6e %.6e" $t $in $t $out $t $current]
    }
    write_file $name [join $lines \n]\n
}

test point-hand "delay, slew and energy of straight ramps by hand" -body {
    # input rises 0..1 V over 0..100 ps (50 % at 50 ps); output falls 1..0 V over 100..300 ps
    # (50 % at 200 ps, 80 % to 20 % from 140 to 260 ps); 1 mA flows from the supply for 100 ps
    set file [point_file hand.txt {{0 0 1 0} {100e-12 1 1 -1e-3} {200e-12 1 0.5 -1e-3} {300e-12 1 0 0} {1e-9 1 0 0}}]
    set value [::reliq::characterize::measure_point $point_ctx $job $point $file]
    list [format %.1f [expr {[dict get $value delay] * 1e12}]] [format %.1f [expr {[dict get $value slew] * 1e12}]] \
        [format %.3f [expr {[dict get $value energy] * 1e15}]]
} -result {150.0 120.0 200.000}

test point-never "an output that never crosses its threshold fails the point, naming it" -body {
    set file [point_file never.txt {{0 0 1 0} {100e-12 1 0.9 0} {1e-9 1 0.6 0}}]
    ::reliq::characterize::measure_point $point_ctx $job $point $file
} -returnCodes error -match glob -result {*never.txt: point (0,0) (input slew 60 ps, load 1 fF): the output never crosses 0.5 V (fall) before 1.000000e-09 s}

test point-slew-unfinished "an output that stops between its slew thresholds fails the point" -body {
    set file [point_file half.txt {{0 0 1 0} {100e-12 1 0.4 0} {1e-9 1 0.3 0}}]
    ::reliq::characterize::measure_point $point_ctx $job $point $file
} -returnCodes error -match glob -result {*half.txt: point (0,0)*: the output never completes its fall between 20.0 % and 80.0 % of the supply}

test point-early-stop "a run that ends before its end time fails the point" -body {
    set file [point_file early.txt {{0 0 1 0} {100e-12 1 0 0} {500e-12 1 0 0}}]
    ::reliq::characterize::measure_point $point_ctx $job $point $file
} -returnCodes error -match glob -result {*early.txt: point (0,0)*: the run ends at 5.000000e-10 s, before 1e-9 s}

test point-garbled "a garbled data file fails naming file and line" -body {
    set file [write_file garbled.txt "0 0 0 1 0 0\n1e-10 1 1e-10 x 1e-10 0\n"]
    ::reliq::characterize::measure_point $point_ctx $job $point $file
} -returnCodes error -match glob -result {*garbled.txt:2: 'x' is not a number}

test point-missing "a missing data file fails naming it" -body {
    ::reliq::characterize::measure_point $point_ctx $job $point [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: no such file}

test job-waveforms "a job's measured waveforms are deleted and a failed point's waveform stays, named in its message" -body {
    set folder [file join $scratch job-waveforms]
    file mkdir $folder
    point_file job-waveforms/point0.txt {{0 0 1 0} {100e-12 1 1 -1e-3} {200e-12 1 0.5 -1e-3} {300e-12 1 0 0} {1e-9 1 0 0}}
    point_file job-waveforms/point1.txt {{0 0 1 0} {100e-12 1 0.9 0} {1e-9 1 0.6 0}}
    point_file job-waveforms/point2.txt {{0 0 1 0} {100e-12 1 1 -1e-3} {200e-12 1 0.5 -1e-3} {300e-12 1 0 0} {1e-9 1 0 0}}
    set twoJob [dict merge $job [dict create folder $folder points [list $point $point $point]]]
    lassign [::reliq::characterize::measure_job $point_ctx $twoJob "test arc"] values failures
    list [llength $values] [llength $failures] [string match "test arc: *point1.txt: *never crosses*(log *ngspice.log)" [lindex $failures 0]] \
        [lsort [lmap file [glob -directory $folder point*.txt] {file tail $file}]]
} -result {2 1 1 point1.txt}

test leak-garbled "a leakage file without a current fails naming it" -body {
    set folder [file join $scratch leak]
    write_file leak/leak0.txt "no current here\n"
    ::reliq::characterize::leak_read [dict create vdd 1.0] [dict create folder $folder states {{A 0}}]
} -returnCodes error -match glob -result {*leak0.txt: no supply current in 'no current here'}

test output-edges "a sense maps an input edge to an output edge, and only unate senses do" -body {
    list [::reliq::characterize::output_edge negative_unate rise] [::reliq::characterize::output_edge positive_unate fall] \
        [catch {::reliq::characterize::output_edge non_unate rise}]
} -result {fall fall 1}

puts "characterize: a cell of two outputs"

set adderPlan [dict create cell sky130_fd_sc_hd__fa_1 ports {A B CIN VGND VNB VPB VPWR COUT SUM} outputs {COUT SUM}]
set adderCtx [dict create kit [dict create supplies {VPWR vdd VPB vdd VGND 0 VNB 0}]]

test instance-other-output "the output that a run does not time gets an unloaded node named after the instance" -body {
    list [::reliq::characterize::instance $adderCtx $adderPlan Xcell {A in COUT out} {B 0 CIN 1}] \
        [::reliq::characterize::instance $adderCtx $adderPlan X_B_rise {B in_B_rise SUM out_B_rise} {A 1 CIN 1}]
} -result {{Xcell in 0 high 0 0 vdd vdd out xcell_sum sky130_fd_sc_hd__fa_1} {X_B_rise high in_B_rise high 0 0 vdd vdd x_b_rise_cout out_B_rise sky130_fd_sc_hd__fa_1}}

test instance-unconnected-input "an input that neither a node nor the side state names fails" -body {
    ::reliq::characterize::instance $adderCtx $adderPlan Xcell {A in COUT out} {B 0}
} -returnCodes error -result {characterize: port CIN of sky130_fd_sc_hd__fa_1 has no connection}

test adder-arcs "fa_1 has six arcs to COUT, each positive, and twelve to SUM, half of each sense" -body {
    set ctx [::reliq::characterize::context sky130hd [list -dir [file join $scratch adder] -cells sky130_fd_sc_hd__fa_1]]
    set arcs [dict get [::reliq::characterize::plan $ctx sky130_fd_sc_hd__fa_1] arcs]
    set counts {}
    foreach arc $arcs {
        dict incr counts [dict get $arc output]/[dict get $arc sense]
    }
    lsort -stride 2 $counts
} -result {COUT/positive_unate 6 SUM/negative_unate 6 SUM/positive_unate 6}

puts "characterize: hand calculations through ngspice"

test charge-capacitor "charge over swing of a plain 10 fF capacitor, by the characterizer's own code, is 10 fF" -body {
    set folder [run_deck capacitor [join {
        "* charge over swing of a 10 fF capacitor"
        "Vin in 0 pwl(0 0 10p 0 110p 1.28)"
        "C1 in 0 10f"
        ".option method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16"
        ".control"
        "tran 1p 300p 0 1p"
        "wrdata pin.txt v(in) i(vin)"
        ".endc"
        ".end"} \n]]
    set data [::reliq::measure::read_wrdata [file join $folder pin.txt] -count 2]
    lassign [dict get $data vectors] voltage current
    set capacitance [expr {abs([::reliq::characterize::charge [dict get $data scale] $current]) / ([lindex $voltage end] - [lindex $voltage 0])}]
    expr {abs($capacitance / 10e-15 - 1) < 1e-3}
} -result 1

test energy-capacitor "energy from the supply charging 10 fF from zero through 10 kOhm to 1.28 V is C V squared" -body {
    set folder [run_deck energy [join {
        "* energy to charge a capacitor through a resistor from zero"
        "Vsupply vdd 0 1.28"
        "R1 vdd out 10k"
        "C1 out 0 10f"
        ".ic v(out)=0"
        ".option method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16"
        ".control"
        "tran 1p 3n 0 2p uic"
        "wrdata supply.txt i(vsupply)"
        ".endc"
        ".end"} \n]]
    set data [::reliq::measure::read_wrdata [file join $folder supply.txt] -count 1]
    set energy [::reliq::characterize::energy [dict get $data scale] [lindex [dict get $data vectors] 0] 1.28]
    expr {abs($energy / (10e-15 * 1.28 * 1.28) - 1) < 5e-3}
} -result 1

puts "characterize: one point of inv_1 at two step ceilings (runs ngspice)"

test ceiling-quarter "one delay and slew of inv_1 agree within 0.5 % at the step ceiling and at a quarter of it" -body {
    set ctx [::reliq::characterize::context sky130hd [list -dir [file join $scratch ceiling] -cells sky130_fd_sc_hd__inv_1]]
    set plan [::reliq::characterize::plan $ctx sky130_fd_sc_hd__inv_1]
    set arc [lindex [dict get $plan arcs] 0]
    set job [::reliq::characterize::arc_job $ctx $plan $arc fall]
    set point [lindex [dict get $job points] [expr {6 * [llength [dict get $plan loads]] + 6}]]
    set values {}
    foreach {name share} {coarse 1.0 fine 0.25} {
        set single [dict replace $point ceiling [expr {[dict get $point ceiling] * $share}]]
        set deck [::reliq::bench::fill char_arc.sp [list @CELL@ inv_1 @PIN@ A @OUTPUT@ Y @STATE@ none @EDGE@ fall \
            @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $plan netlist] @IN_FROM@ 1 @IN_TO@ 0 \
            @INSTANCE@ [::reliq::characterize::instance $ctx $plan Xcell {A in Y out} {}] @FIXTURE@ {* no fixture} \
            @POINTS@ [join [list \
                "alterparam in_start=[dict get $single start]" "alterparam in_ramp=[dict get $single ramp]" \
                "alterparam c_load=[dict get $single load]" reset \
                [format "tran %.6e %.6e 0 %.6e" [dict get $single ceiling] [dict get $single stop] [dict get $single ceiling]] \
                "wrdata point.txt v(in) v(out) i(vsupply)"] \n]]]
        set folder [run_deck ceiling-$name $deck [dict get $ctx spiceinit]]
        lappend values [::reliq::characterize::measure_point $ctx [dict create input fall output rise] $single [file join $folder point.txt]]
    }
    lassign $values coarse fine
    puts [format "characterize: inv_1 rise at %s: delay %.3f / %.3f ps, slew %.3f / %.3f ps" \
        [::reliq::characterize::point_name $point] [expr {[dict get $coarse delay] * 1e12}] [expr {[dict get $fine delay] * 1e12}] \
        [expr {[dict get $coarse slew] * 1e12}] [expr {[dict get $fine slew] * 1e12}]]
    list [expr {abs([dict get $coarse delay] / [dict get $fine delay] - 1) < 5e-3}] \
        [expr {abs([dict get $coarse slew] / [dict get $fine slew] - 1) < 5e-3}]
} -result {1 1}

puts "characterize: a cell whose output never switches (runs ngspice)"

test failed-cell-fails-run "an inv_1 whose output is held low fails the run, naming its first point and log, and both earlier libraries stay" -body {
    set netlists [file join $scratch broken-netlists]
    file mkdir $netlists
    set channel [open [::reliq::paths::file extracted sky130_fd_sc_hd__inv_1] r]
    set text [read $channel]
    close $channel
    regsub {\n\.ends} $text "\nRhold Y VGND 100\n.ends" text
    write_file broken-netlists/sky130_fd_sc_hd__inv_1.spice $text
    set libraries [file join $scratch broken-lib]
    set files [list [file join $libraries measured [::reliq::paths::library_name sky130hd].lib] \
        [file join $libraries [::reliq::paths::library_name sky130hd].lib]]
    foreach file $files what {measured released} {
        write_file [string range $file [string length $scratch/] end] "$what library of an earlier run\n"
    }
    set code [catch {::reliq::libwriter::build sky130hd -cells sky130_fd_sc_hd__inv_1 -netlist_dir $netlists \
        -dir [file join $scratch broken-run] -lib_dir $libraries} message]
    puts "characterize: [string range $message 0 300]"
    set kept [lmap file $files {::reliq::util::read_file $file}]
    list $code [regexp {^lib: \d+ of the characterization's jobs and points failed, the first: sky130_fd_sc_hd__inv_1 A to Y \(no side input\), input \w+: \S+point0\.txt: point \(0,0\).*never crosses.*\(log \S+/ngspice\.log\)} $message] $kept
} -result [list 1 1 [list "measured library of an earlier run\n" "released library of an earlier run\n"]] -match glob -output {*lib: FAILED: sky130_fd_sc_hd__inv_1 A to Y*never crosses*}

puts "characterize: a grid that runs out of refinement rounds (runs ngspice)"

test rounds-exhausted "a 4-point series with no round of middles left fails the run, naming the cell and its wanted middles" -body {
    set libraries [file join $scratch rounds-lib]
    set file [file join $libraries measured [::reliq::paths::library_name sky130hd].lib]
    write_file [string range $file [string length $scratch/] end] "library of an earlier run\n"
    set saved [list $::reliq::characterize::grid_size $::reliq::characterize::refine_rounds]
    set ::reliq::characterize::grid_size 4
    set ::reliq::characterize::refine_rounds 0
    set code [catch {::reliq::libwriter::build sky130hd -cells sky130_fd_sc_hd__inv_1 \
        -dir [file join $scratch rounds-run] -lib_dir $libraries} message]
    lassign $saved ::reliq::characterize::grid_size ::reliq::characterize::refine_rounds
    puts "characterize: [string range $message 0 300]"
    list $code [regexp {the first: sky130_fd_sc_hd__inv_1: after 0 rounds of refinement the written grid still has intervals whose middles were not simulated \(slews [0-9.e-]+} $message] \
        [::reliq::util::read_file $file]
} -result [list 1 1 "library of an earlier run\n"] -match glob -output {*lib: FAILED: sky130_fd_sc_hd__inv_1: after 0 rounds*}

puts "characterize: withheld reasons hold no figure"

test withheld-reason-plain "a reason without a figure is taken" -body {
    ::reliq::libwriter::withheld_reasons [dict create name demo withheld {cell_a {the corner misses its kit median}}]
} -result {cell_a {the corner misses its kit median}}

test withheld-reason-figure "a reason that gives a percentage is refused, naming the cell and figure" -body {
    ::reliq::libwriter::withheld_reasons [dict create name demo withheld {cell_a {no figure} cell_b {median error 15.8 % against the kit}}]
} -returnCodes error -match glob -result {kit demo: the reason for withholding cell_b gives the figure '15.8 %'*}

test withheld-reason-kit "the kit file's own reasons hold no figure" -body {
    dict size [::reliq::libwriter::withheld_reasons [::reliq::kit::load sky130hd]]
} -result 6

finish
