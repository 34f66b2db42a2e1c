# Macromodel tests

source [file join [file dirname [info script]] helpers.tcl]

# worst relative error of the model against the exact net, every pair, judged on the port scale
proc worst_error {net model omegas} {
    set ports [llength [dict get $net ports]]
    set worst 0.0
    foreach omega $omegas {
        for {set p 0} {$p < $ports} {incr p} {
            for {set j 0} {$j < $ports} {incr j} {
                set scale [expr {sqrt([::reliq::cx::abs [exact_y $net $p $p $omega]] * [::reliq::cx::abs [exact_y $net $j $j $omega]])}]
                set error [cx_error [::reliq::macromodel::yparam $model $p $j $omega] [exact_y $net $p $j $omega] $scale]
                set worst [expr {max($worst, $error)}]
            }
        }
    }
    return $worst
}

# five frequencies from 0.01/tau to 1/tau
proc omegas {tau} {
    lmap i {0 1 2 3 4} {expr {0.01 * pow(100.0, $i / 4.0) / $tau}}
}

puts "macromodel: form of the subcircuit"

set line [line_net line 10 10000.0 50e-15 2e-15]
set lineModel [::reliq::macromodel::build $line 4]
set lineText [::reliq::macromodel::text $lineModel test]

test only-sources-and-unit-caps "the subcircuit holds only controlled sources, zero-volt senses and 1 F capacitors" -body {
    set bad {}
    foreach row [split $lineText \n] {
        if {$row eq "" || [string match {\**} $row] || [string match {.subckt *} $row] || [string match {.ends *} $row]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $row]
        switch -glob -- [string toupper [string index $row 0]] {
            G - E - F {}
            V { if {[lindex $fields end] ne "0"} { lappend bad $row } }
            C { if {[lindex $fields end] ne "1"} { lappend bad $row } }
            default { lappend bad $row }
        }
    }
    set bad
} -result {}

test line-accuracy "a 10-section line at q = 4 matches the exact y-parameters within 0.1 %" -body {
    expr {[worst_error $line $lineModel [omegas [expr {10000.0 * 50e-15 / 2}]]] < 1e-3}
} -result 1

puts "macromodel: ngspice AC of the subcircuit"

test ngspice-ac "ngspice's AC response of the subcircuit equals the fitted rational function at three frequencies" -body {
    set directory [file join [temporaryDirectory] macro-ac]
    file mkdir $directory
    set channel [open [file join $directory line.sub] w]
    puts -nonewline $channel $lineText
    close $channel
    set deck [join {
        "* ac of the macromodel"
        ".include line.sub"
        "X1 p0 p1 line"
        "V0 p0 0 dc 0 ac 1"
        "V1 p1 0 dc 0"
        ".control"
        "ac lin 3 1e8 2e9"
        "print real(-i(V0)) imag(-i(V0))"
        "print real(-i(V1)) imag(-i(V1))"
        ".endc"
        ".end"
    } \n]
    set channel [open [file join $directory ac.sp] w]
    puts $channel $deck
    close $channel
    set output [exec sh -c "cd $directory && OMP_NUM_THREADS=1 ngspice -b ac.sp 2>&1"]
    set worst 0.0
    set rows 0
    foreach row [split $output \n] {
        if {[regexp {^\s*\d+\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s*$} $row -> frequency re im]} {
            set column [expr {$rows < 3 ? 0 : 1}]
            set model [::reliq::macromodel::yparam $lineModel $column 0 [expr {2 * acos(-1) * $frequency}]]
            set worst [expr {max($worst, [cx_error [list $re $im] $model [::reliq::cx::abs $model]])}]
            incr rows
        }
    }
    file delete -force $directory
    list $rows [expr {$worst < 1e-5}]
} -result {6 1}

puts "macromodel: order rule (finding R8) and in-line sinks"

test single-section-exact "a single-section two-pin net gives q = 0 and equals the full net exactly" -body {
    set net [dict create name two_pin ports {u0:Y u1:A} pins {u0:Y u1:A} \
        res {{u0:Y u1:A 17.9}} cap {{u0:Y 1.72e-15} {u1:A 1.72e-15}}]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model {1e6 1e10 1e13}] < 1e-12}]
} -result {0 1}

test two-section-q1 "a two-section net has one internal capacitive node, so q = 1, exact" -body {
    set net [line_net two 2 1000.0 2e-15 1e-15]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model {1e8 1e10 1e12}] < 1e-9}]
} -result {1 1}

# driver, one resistor, sink A, then a 10-section line (10 kOhm, 50 fF) to sink B
proc inline_net {leadSections} {
    set net [line_net inline 10 10000.0 50e-15]
    set res [lmap r [dict get $net res] {string map {u0:Y a} $r}]
    set cap [dict get $net cap]
    if {$leadSections == 0} {
        set res [concat [list {u0:Y a 500.0}] $res]
    } else {
        # a lead line with a tenth of the second line's RC
        set previous u0:Y
        for {set i 1} {$i <= $leadSections} {incr i} {
            set node [expr {$i == $leadSections ? "a" : "lead$i"}]
            lappend res [list $previous $node [expr {1000.0 / $leadSections}]]
            if {$i < $leadSections} {
                lappend cap [list $node [expr {5e-15 / $leadSections}]]
            }
            set previous $node
        }
    }
    dict create name inline ports {u0:Y a u1:A} pins {u0:Y a u1:A} res $res cap [concat $cap {{a 1e-15} {u1:A 1e-15}}]
}

test inline-sink "a sink on the trunk keeps the line beyond it: y-parameters within 1 % up to 1/tau" -body {
    set net [inline_net 0]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    list $orders [expr {[worst_error $net $model [omegas 2.5e-10]] < 0.01}]
} -result {{4 0} 1}

test inline-lead "a distributed lead before the in-line sink gives a passive model within 1 %" -body {
    set net [inline_net 10]
    set model [::reliq::macromodel::build $net 4]
    set orders [lmap fit [dict get $model fits] {dict get $fit q}]
    set passive [lmap fit [dict get $model fits] {::reliq::pade::passivity_check $fit}]
    list $orders $passive [expr {[worst_error $net $model [omegas 2.5e-10]] < 0.01}]
} -result {{4 4} {{} {}} 1}

test driver-fit-only "fitting the in-line net at the driver alone would lose the line (the case the split fixes)" -body {
    # y11 with A shorted is only the lead resistor: every moment above m0 is zero
    set net [inline_net 0]
    set tree [::reliq::rctree::build $net]
    set driverPiece [lsearch -inline -index 0 [lmap piece [dict get $tree pieces] {list [dict get $piece ports] $piece}] {0 1}]
    set moments [::reliq::moments::piece [lindex $driverPiece 1] 4]
    lrange [dict get $moments 0,0] 1 end
} -result {0.0 0.0 0.0 0.0}

test plan-method-inline-lead "poles fitted at the driver alone give stable poles but a negative conductance at the far sink" -body {
    # the fit of the first plan: one piece over both lines, poles from y11 of the driver
    set net [inline_net 10]
    set tree [::reliq::rctree::build $net]
    set internal {}
    foreach piece [dict get $tree pieces] {
        lappend internal {*}[dict get $piece internal]
    }
    set merged [dict create ports {0 1 2} internal $internal links {}]
    set moments [::reliq::moments::piece $merged 4]
    lassign [::reliq::pade::poles_at [dict get $moments 0,0] 2] poles t0 reason
    set fit [dict create ports {0 1 2} poles $poles t0 $t0]
    foreach p {0 1 2} {
        foreach j {0 1 2} {
            lassign [::reliq::pade::residues [dict get $moments $p,$j] $poles $t0] k d
            dict set fit residues $p,$j $k
            dict set fit direct $p,$j $d
        }
    }
    set stable [expr {[lindex $poles 0 0] < 0 && [lindex $poles 1 0] < 0}]
    list $reason $stable [expr {[dict get $fit direct 2,2] < 0}] [string match "real part of Y*" [::reliq::pade::passivity_check $fit]]
} -result {{} 1 1 1}

finish
