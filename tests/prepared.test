# Plain cell netlists prepared for ngspice

source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::home tests fixtures netlists]
set plain [file join $fixtures plain.sp]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reliq-prepared-[pid]]
file mkdir $work

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {name text} {
    set file [file join $::work $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

puts "prepared: rules of one line"
test resistor-under {a resistor just under 0.05 Ohm is raised to 0.05 Ohm} -body {
    ::reliq::kit::prepared_line f 1 {r3 5 3 0.0499999 $l=2e-09}
} -result {r3 5 3 0.05 $l=2e-09}
test resistor-at {a resistor of 0.05 Ohm stays} -body {
    ::reliq::kit::prepared_line f 1 {r4 3 vss 0.05}
} -result {r4 3 vss 0.05}
test resistor-above {a resistor just above 0.05 Ohm stays as written} -body {
    ::reliq::kit::prepared_line f 1 {R5 3 vss 0.0500001}
} -result {R5 3 vss 0.0500001}
test resistor-micro {a resistor of 1e-05 Ohm and one of 49.9m are raised} -body {
    list [::reliq::kit::prepared_line f 1 {r59 10 20 1e-05 $l=1.36473e-08}] [::reliq::kit::prepared_line f 1 {r6 a b 49.9m}]
} -result {{r59 10 20 0.05 $l=1.36473e-08} {r6 a b 0.05}}
test device-m {an M device is renamed to start with N and loses W=, its annotations kept} -body {
    ::reliq::kit::prepared_line f 1 {M0 N_M0_d N_M0_g VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027}
} -result {NM0 N_M0_d N_M0_g VSS VSS nmos_slvt L=2e-08 nfin=3 $X=0.071 $Y=0.027}
test device-w-lower {w= in lower case is dropped and a $w= annotation is kept} -body {
    ::reliq::kit::prepared_line f 1 {m1 d g s b pmos_slvt w=8.1e-08 l=2e-08 nfin=2 $w=1e-08}
} -result {Nm1 d g s b pmos_slvt l=2e-08 nfin=2 $w=1e-08}
test other-lines {capacitors, instances, comments and dot lines stay} -body {
    lmap line {{c1 3 vss 0.01f $X=0.1} {x1 a b PM_x%A} {* VSS VSS} {.ends} {}} {::reliq::kit::prepared_line f 1 $line}
} -result {{c1 3 vss 0.01f $X=0.1} {x1 a b PM_x%A} {* VSS VSS} .ends {}}

puts "prepared: garbled lines name the file and line"
foreach {name line result} {
    resistor-value {r1 a b 0.0x5} {f:7: resistor value '0.0x5' is not a positive number}
    resistor-zero {r1 a b 0} {f:7: resistor value '0' is not a positive number}
    resistor-short {r1 a 0.05} {f:7: resistor line 'r1 a 0.05' has fewer than four fields}
    device-short {M0 d g s nmos_slvt} {f:7: device line 'M0 d g s nmos_slvt' has fewer than six fields}
    capacitor-value {c1 a b 1.0.0f} {f:7: capacitor value '1.0.0f' is not a number}
    unknown {L1 a b 1n} {f:7: 'L1 a b 1n' is no element that a cell netlist holds (M, R, C or X)}
} {
    test garbled-$name "a garbled line: $name" -body {
        ::reliq::kit::prepared_line f 7 $line
    } -returnCodes error -result $result
}
foreach {name text result} {
    continuation-first "+ r1 a b 1\n" {*first.sp:1: continuation line with no line before it}
    no-ends ".subckt a x y\nr1 x y 1\n" {*no-ends.sp:1: .subckt a has no .ends}
    nested ".subckt a x y\n.subckt b x y\n.ends\n.ends\n" {*nested.sp:2: .subckt inside .subckt a}
    twice ".subckt a x y\n.ends\n.subckt A x y\n.ends\n" {*twice.sp:3: .subckt A is defined again (first on line 1)}
    stray-ends ".ends\n" {*stray-ends.sp:1: .ends outside a .subckt}
} {
    test garbled-file-$name "a garbled netlist: $name" -body {
        ::reliq::kit::read_subckts [write_text [expr {$name eq "continuation-first" ? "first.sp" : "$name.sp"}] $text]
    } -returnCodes error -match glob -result $result
}
test garbled-instance {an instance of a subcircuit that the file does not define} -body {
    set file [write_text missing.sp ".subckt a x y\nx1 x y nothere\n.ends\n"]
    ::reliq::kit::prepared_cell $file [::reliq::kit::read_subckts $file] a
} -returnCodes error -match glob -result {*missing.sp: no .subckt nothere, which a uses}
test garbled-loop {a subcircuit that instantiates itself} -body {
    set file [write_text loop.sp ".subckt a x y\nx1 x y b\n.ends\n.subckt b x y\nx1 x y a\n.ends\n"]
    ::reliq::kit::prepared_cell $file [::reliq::kit::read_subckts $file] a
} -returnCodes error -match glob -result {*loop.sp: .subckt a instantiates itself}
test garbled-in-cell {a garbled line inside a cell names its line in the file} -body {
    set file [write_text bad.sp ".subckt a x y\n* ok\nr1 x y 1\nr2 x\n+ y q\n.ends\n"]
    ::reliq::kit::prepared_cell $file [::reliq::kit::read_subckts $file] a
} -returnCodes error -match glob -result {*bad.sp:4: resistor value 'q' is not a positive number}
test cell-missing {a cell that the netlist does not hold} -body {
    ::reliq::kit::prepare_cells [dict create netlist $plain] nocell_1 $work
} -returnCodes error -result "$plain: no .subckt nocell_1"

puts "prepared: cells of a small plain netlist"
test fixture-cell {cell_b gets cell_a and its parasitic subcircuit once each, in order, and nothing lost} -body {
    set file [lindex [::reliq::kit::prepare_cells [dict create netlist $plain] cell_b $work] 0]
    set text [read_text $file]
    set subckts [regexp -all -inline -line {^\.subckt \S+} $text]
    list [file tail $file] $subckts [regexp -all -line {^NM[01] } $text] [regexp -all -line {^[^*].*\mW=} $text] \
        [regexp -all -line {^r[234] \S+ \S+ 0\.05\M} $text] [regexp -all -line {^\+} $text] \
        [string match "* cell_b, prepared from plain.sp by lib/reliq/kit.tcl*" [lindex [split $text \n] 0]]
} -result {cell_b.spice {{.subckt PM_cell_a%A} {.subckt cell_a} {.subckt cell_b}} 2 0 3 0 1}
test fixture-joined {continuation lines are joined onto their element} -body {
    set text [read_text [file join $work cell_b.spice]]
    list [regexp -line {^r1 3 4 10\.5 \$w=1e-08 \$l=5e-08 \$layer=M1 \$X=0\.027 \$Y=0\.036$} $text] \
        [regexp -line {^x_PM_cell_a%A vss A N_A_g PM_cell_a%A$} $text]
} -result {1 1}

puts "prepared: the kit's cells against signoff's bench netlist"

# elements of every subcircuit of a netlist: subckt -> element -> {kind nodes model parameters value},
# names, nodes and parameter keys in lower case, numbers as doubles, $ annotations left out
proc elements {file} {
    set result {}
    foreach {key subckt} [::reliq::kit::read_subckts $file] {
        set body {}
        foreach entry [lrange [dict get $subckt lines] 1 end-1] {
            lassign $entry number text
            set fields [regexp -all -inline {\S+} [string tolower $text]]
            set first [string index [lindex $fields 0] 0]
            if {$first in {{} * .}} {
                continue
            }
            set words {}
            set parameters {}
            foreach field [lrange $fields 1 end] {
                if {[string index $field 0] eq "\$"} {
                    continue
                }
                if {[regexp {^([^=]+)=(.*)$} $field -> name value]} {
                    dict set parameters $name [::reliq::netlist::spice_number $value]
                } else {
                    lappend words $field
                }
            }
            switch -- $first {
                r - c { set element [list $first [lrange $words 0 1] {} $parameters [::reliq::netlist::spice_number [lindex $words 2]]] }
                m - n { set element [list m [lrange $words 0 3] [lindex $words 4] $parameters {}] }
                x { set element [list x [lrange $words 0 end-1] [lindex $words end] $parameters {}] }
                default { error "$file:$number: element '$text' not understood" }
            }
            set name [lindex $fields 0]
            if {$first eq "n"} {
                set name [string range $name 1 end]
            }
            dict set body $name $element
        }
        dict set result $key $body
    }
    return $result
}

# differences between RELIQ's prepared elements and signoff's, and how many resistors RELIQ raised
proc compare_elements {ours theirs} {
    set differ {}
    set raised 0
    foreach key [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $key] || ![dict exists $theirs $key]} {
            lappend differ "subckt $key is in [expr {[dict exists $ours $key] ? "RELIQ's" : "signoff's"}] netlist only"
            continue
        }
        set a [dict get $ours $key]
        set b [dict get $theirs $key]
        foreach name [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
            if {![dict exists $a $name] || ![dict exists $b $name]} {
                lappend differ "$key: element $name is in one netlist only"
                continue
            }
            lassign [dict get $a $name] kind nodes model parameters value
            lassign [dict get $b $name] kind2 nodes2 model2 parameters2 value2
            if {$kind ne $kind2 || $nodes ne $nodes2 || $model ne $model2 || [lsort -stride 2 $parameters] ne [lsort -stride 2 $parameters2]} {
                lappend differ "$key: element $name differs: [dict get $a $name] against [dict get $b $name]"
                continue
            }
            if {$kind eq "r" && $value2 < 0.05 && $value == 0.05} {
                incr raised
            } elseif {$value ne $value2 && abs($value - $value2) > 1e-12 * abs($value2)} {
                lappend differ "$key: element $name has value $value against $value2"
            }
        }
    }
    return [list $differ $raised]
}

test compare-both-orders {an element changed in either netlist is found} -body {
    set base {cell {r1 {r {a b} {} {} 1.0} m0 {m {d g s b} nmos {l 2e-08} {}}}}
    set resized {cell {r1 {r {a b} {} {} 1.5} m0 {m {d g s b} nmos {l 2e-08} {}}}}
    set moved {cell {r1 {r {a b} {} {} 1.0} m0 {m {d g s b} nmos {l 3e-08} {}}}}
    list [llength [lindex [compare_elements $base $resized] 0]] [llength [lindex [compare_elements $resized $base] 0]] \
        [llength [lindex [compare_elements $base $moved] 0]] [llength [lindex [compare_elements $moved $base] 0]] \
        [compare_elements $base $base]
} -result {1 1 1 1 {{} 0}}
test compare-raised {a resistor under 0.05 Ohm in signoff's netlist and at 0.05 Ohm in RELIQ's counts as raised} -body {
    compare_elements {c {r1 {r {a b} {} {} 0.05}}} {c {r1 {r {a b} {} {} 1e-05}}}
} -result {{} 1}

set probe [file join $::home build header_probe asap7]
if {[catch {
    file delete -force $probe
    cd $::home
    exec signoff sim [file join tests fixtures signoff header_probe_asap7.toml] header 2>@1
} message]} {
    puts "prepared: the signoff probe failed: $message"
}
set kit [::reliq::kit::load asap7]
set theirs {}
catch {set theirs [elements [file join $probe netlist.spice]]}

foreach cell [dict get $kit lib_cells] {
    test signoff-$cell "$cell: RELIQ's prepared netlist holds signoff's devices and values, resistors under 0.05 Ohm raised" -body {
        set file [lindex [::reliq::kit::prepare_cells $kit [list $cell] [file join $work kit]] 0]
        set ours [elements $file]
        set keys [dict keys $ours]
        if {[llength $theirs] == 0} {
            error "no netlist of signoff's probe in $probe"
        }
        lassign [compare_elements $ours [dict filter $theirs script {key value} {expr {$key in $keys}}]] differ raised
        set count 0
        dict for {key body} $ours {
            incr count [dict size $body]
        }
        puts "prepared: $cell: [llength $keys] subcircuits, $count elements, $raised resistors raised to 0.05 Ohm"
        list [expr {$count > 20}] [string tolower $cell] [expr {[string tolower $cell] in $keys}] $differ
    } -result [list 1 [string tolower $cell] 1 {}]
}
test signoff-keeps-micro-ohms {signoff's bench netlist keeps resistors under 0.05 Ohm, which its arcs check raises} -body {
    set small 0
    dict for {key body} $theirs {
        dict for {name element} $body {
            if {[lindex $element 0] eq "r" && [lindex $element 4] < 0.05} {
                incr small
            }
        }
    }
    expr {$small > 0}
} -result 1

file delete -force $work
finish
