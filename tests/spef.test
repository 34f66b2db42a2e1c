# SPEF reader tests

source [file join [file dirname [info script]] helpers.tcl]

# a small two-pin net in the given units, its total the sum of its *CAP entries
proc spef_text {cunit runit {body {}}} {
    if {$body eq ""} {
        set body "*CAP\n1 n:1 2.5\n*RES\n1 u0:Y n:1 3.5\n2 n:1 u1:A 1.5\n"
    }
    return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n$cunit$runit\n*D_NET n [cap_sum $body]\n*CONN\n*I u0:Y O *D drv\n*I u1:A I *D rcv\n$body*END\n"
}

# equal to rounding
proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# sum of the values of the *CAP entries of a net body
proc cap_sum {body} {
    set sum 0.0
    set inside 0
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {\**} [lindex $fields 0]]} {
            set inside [expr {[lindex $fields 0] eq "*CAP"}]
        } elseif {$inside && [llength $fields] >= 3 && [regexp {^[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]{1,2})?$} [lindex $fields end]]} {
            set sum [expr {$sum + [scan [lindex $fields end] %g]}]
        }
    }
    return [format %.10g $sum]
}

puts "spef: units"
foreach {c cscale} {FF 1e-15 PF 1e-12} {
    foreach {r rscale} {OHM 1.0 KOHM 1e3} {
        test units-$c-$r "C_UNIT 1 $c and R_UNIT 1 $r convert to SI" -body {
            set file [scratch units_$c$r.spef [spef_text "*C_UNIT 1 $c\n" "*R_UNIT 1 $r"]]
            set net [lindex [::reliq::spef::read $file] 0]
            set c1 [lindex [dict get $net cap] 0 1]
            set r1 [lindex [dict get $net res] 0 2]
            list [expr {abs($c1 / (2.5 * $cscale) - 1) < 1e-12}] [expr {abs($r1 / (3.5 * $rscale) - 1) < 1e-12}]
        } -result {1 1}
    }
}

test units-factor "a unit factor other than 1 multiplies" -body {
    set file [scratch factor.spef [spef_text "*C_UNIT 10 FF\n" "*R_UNIT 0.5 KOHM"]]
    set net [lindex [::reliq::spef::read $file] 0]
    list [expr {abs([lindex [dict get $net cap] 0 1] / 25e-15 - 1) < 1e-12}] \
        [expr {abs([lindex [dict get $net res] 0 2] / 1750.0 - 1) < 1e-12}]
} -result {1 1}

test name-map "a name map turns *N back into names" -body {
    set text "*SPEF \"IEEE 1481-1998\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*NAME_MAP\n*1 net7\n*2 u0\n*3 u1\n*D_NET *1 1\n*CONN\n*I *2:Y O\n*I *3:A I\n*CAP\n1 *1:1 1\n*RES\n1 *2:Y *1:1 10\n2 *1:1 *3:A 10\n*END\n"
    set net [lindex [::reliq::spef::read [scratch map.spef $text]] 0]
    list [dict get $net name] [dict get $net ports] [lindex [dict get $net cap] 0 0]
} -result {net7 {u0:Y u1:A} net7:1}

test driver-order "the driver is port 1 and sinks follow in *CONN order" -body {
    set body "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n3 n:1 u2:A 1\n"
    set text [string map {"*I u0:Y O *D drv" "*I u2:A I *D rcv\n*I u0:Y O *D drv"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" $body]]
    dict get [lindex [::reliq::spef::read [scratch order.spef $text]] 0] ports
} -result {u0:Y u2:A u1:A}

puts "spef: errors name the file and line"
proc spef_error {name text} {
    set file [scratch $name.spef $text]
    if {![catch {::reliq::spef::read $file} message]} {
        return "no error"
    }
    # report the line number that the message names
    if {![regexp "^[string map {. \\.} $file]:(\[0-9\]+): (.*)$" $message -> line rest]} {
        return "message without file and line: $message"
    }
    return "$line: $rest"
}

test error-missing-unit "a missing *C_UNIT fails at the first *D_NET" -body {
    spef_error nocunit [spef_text "" "*R_UNIT 1 OHM"]
} -match glob -result {7: header has no \*C_UNIT*}

test error-missing-runit "a missing *R_UNIT fails" -body {
    spef_error norunit [spef_text "*C_UNIT 1 FF\n" ""]
} -match glob -result {*header has no \*R_UNIT*}

test error-unknown-unit "an unknown unit fails on its line" -body {
    spef_error unknown [spef_text "*C_UNIT 1 XF\n" "*R_UNIT 1 OHM"]
} -result {6: *C_UNIT unit 'XF' is not FF or PF, the units that OpenSTA reads}

test error-negative-r "a negative resistor fails on its line" -body {
    spef_error negr [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 -2\n2 n:1 u1:A 1\n"]
} -result {15: resistance -2 is negative}

test error-negative-c "a negative capacitor fails on its line" -body {
    spef_error negc [string map {"*D_NET n -1" "*D_NET n 1"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 -1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]]
} -result {13: capacitance -1 is negative}

test error-dangling "a capacitor on a node no resistor reaches fails on its line" -body {
    spef_error dangling [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n2 n:9 1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {14: capacitor on node n:9, which no resistor reaches}

test error-island "a resistor island away from the driver fails" -body {
    spef_error island [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n3 n:7 n:8 1\n"]
} -match glob -result {*: node n:7 is not connected to the driver u0:Y}

test error-sink-unreached "a sink that no resistor reaches fails" -body {
    spef_error unreached [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 1\n"]
} -match glob -result {*node u1:A is not connected to the driver u0:Y}

test error-loop "a resistor loop fails on the resistor that closes it" -body {
    spef_error loop [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n3 u1:A u0:Y 1\n"]
} -result {17: resistor u1:A to u0:Y closes a loop}

test error-truncated "a net without *END fails naming the *D_NET line" -body {
    set text [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]
    spef_error truncated [string range $text 0 [string first "*END" $text]-1]
} -result {8: net n has no *END (file truncated?)}

test error-garbled "a garbled value fails on its line" -body {
    spef_error garbled [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1e\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {13: capacitance '1e' is not a decimal number}

test error-no-driver "a net without a driver fails" -body {
    spef_error nodriver [string map {"*I u0:Y O" "*I u0:Y I"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {8: net n has no driver in *CONN}

test error-missing-file "a missing file fails naming it" -body {
    catch {::reliq::spef::read /nonexistent/x.spef} message
    set message
} -result {/nonexistent/x.spef: SPEF file not found or not readable}

test error-nokit "a kit that does not exist fails with its name" -body {
    catch {exec tclsh [file join $::home bin reliq] macro nokit} message
    string match *nokit* $message
} -result 1

puts "spef: flow files (R15)"

# a file in the flow's own style: ports, coordinates, zero entries, coupling, a name map
set flow_text {*SPEF "ieee 1481-1999"
*DESIGN "top"
*DATE "today"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n2
*3 u1
*4 u2
*5 u3

*PORTS
clk I
a[0] I *C 1.5 2.0
y O

*PHYSICAL_PORTS
pad I

*D_NET *1 0.003
*CONN
*P a[0] I *C 1.0 2.0
*I *3:A I *D inv_1 *C 3.0 4.0
*I *4:A I *L 0.002
*N *1:2 *C 2.0 3.0
*CAP
1 a[0] 0.0005
2 *1:2 0.001
3 *3:A 0
4 *1:2 *2:5 0.0005
5 *2:7 *4:A 0.001
6 *1:2 *5:B 0
*RES
1 a[0] *1:2 10.5
2 *1:2 *3:A 20.25
3 *1:2 *4:A 5
*END

*D_NET *2 0.0015
*CONN
*I *5:Y O *D buf_1
*I *4:B I *D nand2_1
*CAP
1 *2:5 0
2 *1:2 *2:5 0.0005
3 *2:7 *4:A 0.001
*RES
1 *5:Y *2:5 7
2 *2:5 *2:7 3
3 *2:7 *4:B 4
*END
}

test flow-file-whole "a file with ports, coordinates, zero entries and coupling is read whole" -body {
    set nets [::reliq::spef::read [scratch flow.spef $flow_text]]
    lmap net $nets {list [dict get $net name] [dict get $net ports] [dict get $net zero_caps] [dict get $net coupling]}
} -result {{n1 {{a[0]} u1:A u2:A} 1 2} {n2 {u3:Y u2:B} 1 2}}

test coupling-own-first "a coupling capacitor is grounded at this net's node when it is the first field" -body {
    set net [lindex [::reliq::spef::read [scratch flow.spef $flow_text]] 0]
    set caps {}
    foreach entry [dict get $net cap] {
        lassign $entry node farad
        dict set caps $node [expr {([dict exists $caps $node] ? [dict get $caps $node] : 0.0) + $farad}]
    }
    list [same [dict get $caps n1:2] 1.5e-15] [same [dict get $caps u2:A] 1e-15] [same [dict get $caps {a[0]}] 5e-16]
} -result {1 1 1}

test coupling-own-second "a coupling capacitor is grounded at this net's node when it is the second field" -body {
    set net [lindex [::reliq::spef::read [scratch flow.spef $flow_text]] 1]
    lmap entry [dict get $net cap] {list [lindex $entry 0] [format %.4g [lindex $entry 1]]}
} -result {{n2:5 5e-16} {n2:7 1e-15}}

test coupling-total-si "the total of a coupled net is its ground and coupling entries, in farads" -body {
    set net [lindex [::reliq::spef::read [scratch flow.spef $flow_text]] 0]
    set sum 0.0
    foreach entry [dict get $net cap] {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    list [same $sum 3e-15] [same [dict get $net total] 3e-15]
} -result {1 1}

test coupling-no-own-node "a coupling capacitor with no node on the net fails on its line" -body {
    spef_error alien [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n2 other:3 far:2 0.5\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {14: coupling capacitor between other:3 and far:2 has no node on net n}

test coupling-both-own "a capacitor between two nodes of the net fails on its line" -body {
    spef_error within [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n2 n:1 u1:A 0.5\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {14: capacitor between n:1 and u1:A joins two nodes of net n, which is not supported}

test zero-cap-dropped "a zero capacitor is no element" -body {
    set net [lindex [::reliq::spef::read [scratch zero.spef [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 2\n2 u1:A 0\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]]] 0]
    list [llength [dict get $net cap]] [dict get $net zero_caps]
} -result {1 1}

test parallel-combined "parallel resistors between the same nodes are combined, not a loop" -body {
    set net [lindex [::reliq::spef::read [scratch parallel.spef [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 2\n*RES\n1 u0:Y n:1 6\n2 n:1 u0:Y 3\n3 n:1 u1:A 1\n"]]] 0]
    list [llength [dict get $net res]] [same [lindex [dict get $net res] 0 2] 2.0] [dict get $net parallel]
} -result {2 1 1}

test zero-r-merges "a zero-ohm resistor merges an internal node into its neighbour" -body {
    set net [lindex [::reliq::spef::read [scratch zeror.spef [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n2 n:2 1\n*RES\n1 u0:Y n:1 2\n2 n:1 n:2 0\n3 n:2 u1:A 1\n"]]] 0]
    list [dict get $net merged] [lmap entry [dict get $net res] {lrange $entry 0 1}] [lmap entry [dict get $net cap] {lindex $entry 0}]
} -result {1 {{u0:Y n:1} {n:1 u1:A}} {n:1 n:1}}

test other-delimiter "a declared delimiter other than ':' finds the net's own nodes" -body {
    set text [string map {"*DELIMITER :" "*DELIMITER ."} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n.1 1\n2 n.1 m.4 0.5\n*RES\n1 u0.Y n.1 1\n2 n.1 u1.A 1\n"]]
    set text [string map {u0:Y u0.Y u1:A u1.A} $text]
    set net [lindex [::reliq::spef::read [scratch delimiter.spef $text]] 0]
    list [dict get $net coupling] [lindex [dict get $net cap] 1 0]
} -result {1 n.1}

test error-unknown-keyword "an unknown keyword fails on its line" -body {
    spef_error keyword [string map {"*T_UNIT" "*VARIATION 1\n*T_UNIT"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {5: line not understood: *VARIATION 1}

test error-induc "an inductor fails on its line" -body {
    spef_error induc [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 2.5\n*RES\n1 u0:Y n:1 3.5\n2 n:1 u1:A 1.5\n*INDUC\n1 n:1 u1:A 1\n"]
} -result {17: *INDUC is not supported}

test error-reduced "a reduced net fails on its line" -body {
    spef_error rnet [string map {"*D_NET n" "*R_NET n"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -match glob -result {8: \*R_NET (reduced or physical nets) is not supported}

test error-port-direction "a port direction other than I, O or B fails" -body {
    spef_error portdir [string map {"*T_UNIT" "*PORTS\nclk X\n*T_UNIT"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {6: port direction 'X' is not I, O or B}

test error-attribute "a connection attribute that is not *C, *L, *S or *D fails" -body {
    spef_error attribute [string map {"*I u1:A I *D rcv" "*I u1:A I *Q 1"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {11: connection attribute '*Q' is not *C, *L, *S or *D}

test error-attribute-short "a coordinate attribute with one value fails" -body {
    spef_error short [string map {"*I u1:A I *D rcv" "*I u1:A I *C 1.0"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {11: connection attribute *C needs 2 value(s)}

test error-pin-twice "a pin listed twice in *CONN fails" -body {
    spef_error pintwice [string map {"*I u1:A I *D rcv" "*I u1:A I *D rcv\n*I u1:A I"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {12: pin u1:A is listed twice (first on line 11)}

test error-second-driver "a second driver fails" -body {
    spef_error drivers [string map {"*I u1:A I *D rcv" "*I u1:A I *D rcv\n*I u2:Y O"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {12: second driver u2:Y on net n}

test error-net-twice "two nets of one name fail, naming both lines" -body {
    set text [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]
    set net [string range $text [string first "*D_NET" $text] end]
    spef_error nettwice $text$net
} -result {18: net n is already defined on line 8}

test error-missing-delimiter "a header without *DELIMITER fails at the first *D_NET" -body {
    spef_error nodelimiter [string map {"*DELIMITER :\n" ""} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {7: header has no *DELIMITER line before the first *D_NET}

test error-missing-spef "a header without *SPEF fails at the first *D_NET" -body {
    spef_error nospef [string map {"*SPEF \"IEEE 1481-1998\"\n" ""} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
} -result {7: header has no *SPEF line before the first *D_NET}

puts "spef: numbers (R19)"

test octal-resistance "010 is read as ten, not as octal eight" -body {
    set net [lindex [::reliq::spef::read [scratch octal.spef [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 2\n*RES\n1 u0:Y n:1 010\n2 n:1 u1:A 1\n"]]] 0]
    lindex [dict get $net res] 0 2
} -result 10.0

test octal-unit "*C_UNIT 010 FF is ten femtofarads" -body {
    set net [lindex [::reliq::spef::read [scratch octalunit.spef [spef_text "*C_UNIT 010 FF\n" "*R_UNIT 1 OHM"]]] 0]
    same [lindex [dict get $net cap] 0 1] 25e-15
} -result 1

foreach {name value message} {
    hex 0x1A {'0x1A' is not a decimal number}
    inf Inf {'Inf' is not a decimal number}
    huge 1e400 {'1e400' is not finite}
    nan NaN {'NaN' is not a decimal number}
    triplet 1:2:3 {'1:2:3' is a triplet; RELIQ reads single values only}
} {
    test number-res-$name "resistance $value fails on its line" -body {
        spef_error res$name [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 2\n*RES\n1 u0:Y n:1 $value\n2 n:1 u1:A 1\n"]
    } -result "15: resistance $message"
    test number-cap-$name "capacitance $value fails on its line" -body {
        spef_error cap$name [string map {"*D_NET n 0" "*D_NET n 2"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 $value\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]]
    } -result "13: capacitance $message"
}

test number-unit-hex "*C_UNIT 0x10 FF fails on its line" -body {
    spef_error unithex [spef_text "*C_UNIT 0x10 FF\n" "*R_UNIT 1 OHM"]
} -result {6: *C_UNIT factor '0x10' is not a decimal number}

puts "spef: header, name map and totals (R20)"

test error-undefined-index "an undefined name map index fails on its line" -body {
    set text "*SPEF \"IEEE 1481-1998\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*NAME_MAP\n*1 net7\n*D_NET *1 1\n*CONN\n*I *4:Y O\n*I u1:A I\n*CAP\n1 *1:1 1\n*RES\n1 *4:Y *1:1 10\n2 *1:1 u1:A 10\n*END\n"
    spef_error undefined $text
} -result {11: name map index *4 is not defined}

test error-late-map "a *NAME_MAP after the first net fails on its line" -body {
    set text [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]
    spef_error latemap "$text*NAME_MAP\n*1 late\n"
} -result {18: *NAME_MAP after the first *D_NET would apply to nothing before it}

foreach {name total result} {
    wrong 999.0 {*total capacitance 999.0 of net n differs from the sum of its entries 2.5 *}
    garbage garbage {8: total capacitance 'garbage' is not a decimal number}
    missing {} {8: *D_NET needs a net name and its total capacitance}
} {
    test total-$name "a *D_NET total that is $name fails" -body {
        spef_error total$name [string map [list "*D_NET n 2.5" [string trimright "*D_NET n $total"]] [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]]
    } -match glob -result $result
}

# eight entries of 1.2345649 fF print as 1.23456 and sum to 9.87648; the flow prints 9.87652
proc rounded_net {total} {
    set body "*CAP\n"
    for {set k 1} {$k <= 8} {incr k} {
        append body "$k n:$k 1.23456\n"
    }
    append body "*RES\n1 u0:Y n:1 1\n"
    for {set k 2} {$k <= 8} {incr k} {
        append body "$k n:[expr {$k - 1}] n:$k 1\n"
    }
    append body "9 n:8 u1:A 1\n"
    string map [list "*D_NET n 9.87648" "*D_NET n $total"] [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" $body]
}

test total-rounded "a total the flow summed before rounding passes" -body {
    llength [::reliq::spef::read [scratch rounded.spef [rounded_net 9.87652]]]
} -result 1

test total-rounded-past "a total just past half a unit in the last place of each entry and the total fails" -body {
    spef_error roundedpast [rounded_net 9.87653]
} -match glob -result {8: total capacitance 9.87653 of net n differs *}

test total-rounded-below "the same bound holds below the sum" -body {
    list [llength [::reliq::spef::read [scratch below.spef [rounded_net 9.87644]]]] [spef_error roundedbelow [rounded_net 9.87643]]
} -match glob -result {1 {8: total capacitance 9.87643 of net n differs *}}

puts "spef: pins joined by a zero-ohm resistor (R21)"

set abutting "*CAP\n1 n:1 1\n2 u1:A 0.5\n3 u2:A 0.5\n*RES\n1 u0:Y n:1 10\n2 n:1 u1:A 20\n3 u1:A u2:A 0\n4 u2:A u1:A 3.5\n"
proc abutting_text {body} {
    string map {"*I u1:A I *D rcv" "*I u1:A I *D rcv\n*I u2:A I *D rcv"} [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" $body]
}

test abutting-alias "two pins joined by zero ohms become one port with an alias; a resistor beside it is dropped" -body {
    set net [lindex [::reliq::spef::read [scratch abut.spef [abutting_text $abutting]]] 0]
    list [dict get $net ports] [dict get $net terminals] [dict get $net aliases] [dict get $net self_loops] \
        [llength [dict get $net res]]
} -result {{u0:Y u1:A} {u0:Y u1:A u2:A} {u2:A u1:A} 1 2}

test abutting-driver "a sink joined to the driver pin is an alias of the driver" -body {
    set body "*CAP\n1 n:1 1\n2 u1:A 0.5\n3 u2:A 0.5\n*RES\n1 u0:Y n:1 10\n2 n:1 u1:A 20\n3 u0:Y u2:A 0\n"
    set net [lindex [::reliq::spef::read [scratch abutdriver.spef [abutting_text $body]]] 0]
    list [dict get $net ports] [dict get $net aliases]
} -result {{u0:Y u1:A} {u2:A u0:Y}}

finish
