# SPEF reader tests

source [file join [file dirname [info script]] helpers.tcl]

# a small two-pin net in the given units
proc spef_text {cunit runit {body {}}} {
    if {$body eq ""} {
        set body "*CAP\n1 n:1 2.5\n*RES\n1 u0:Y n:1 3.5\n2 n:1 u1:A 1.5\n"
    }
    return "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n$cunit$runit\n*D_NET n 2.5\n*CONN\n*I u0:Y O *D drv\n*I u1:A I *D rcv\n$body*END\n"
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
    set text "*SPEF \"IEEE 1481-1998\"\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*NAME_MAP\n*1 net7\n*2 u0\n*3 u1\n*D_NET *1 1\n*CONN\n*I *2:Y O\n*I *3:A I\n*CAP\n1 *1:1 1\n*RES\n1 *2:Y *1:1 10\n2 *1:1 *3:A 10\n*END\n"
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
} -match glob -result {6: *C_UNIT unit 'XF' is not known}

test error-zero-r "a zero resistor fails on its line" -body {
    spef_error zeror [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n*RES\n1 u0:Y n:1 0\n2 n:1 u1:A 1\n"]
} -result {15: resistance 0 is not positive}

test error-negative-c "a negative capacitor fails on its line" -body {
    spef_error negc [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 -1\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {13: capacitance -1 is not positive}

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

test error-coupling "a coupling capacitor fails, never grounded" -body {
    spef_error coupling [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1\n2 n:1 other:3 0.5\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {14: coupling capacitor between n:1 and other:3 is not supported yet}

test error-truncated "a net without *END fails naming the *D_NET line" -body {
    set text [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM"]
    spef_error truncated [string range $text 0 [string first "*END" $text]-1]
} -result {8: net n has no *END (file truncated?)}

test error-garbled "a garbled value fails on its line" -body {
    spef_error garbled [spef_text "*C_UNIT 1 FF\n" "*R_UNIT 1 OHM" "*CAP\n1 n:1 1e\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 1\n"]
} -result {13: capacitance '1e' is not a number}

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

finish
