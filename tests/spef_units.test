# SPEF header units against OpenSTA

source [file join [file dirname [info script]] helpers.tcl]

set kit_name sky130hd
set cases [::reliq::paths::file cases $kit_name]

# the two_pin net of every case, in SI units
set farads {u0:Y 20e-15 u1:A 30e-15}
set ohms 2000.0

# Units that OpenSTA 3.1.0 reads without a warning, as keyword, header text and SI value. Every
# unit word is taken in any case, and the factor is any positive decimal number.
set accepted {
    T_UNIT {1 NS} 1e-9
    T_UNIT {1 ns} 1e-9
    T_UNIT {1 PS} 1e-12
    T_UNIT {1 ps} 1e-12
    T_UNIT {10 Ps} 1e-11
    C_UNIT {1 FF} 1e-15
    C_UNIT {1 ff} 1e-15
    C_UNIT {1 PF} 1e-12
    C_UNIT {1 pf} 1e-12
    C_UNIT {1 pF} 1e-12
    C_UNIT {10 FF} 1e-14
    C_UNIT {0.5 PF} 5e-13
    C_UNIT {1e3 fF} 1e-12
    C_UNIT {.5 pf} 5e-13
    C_UNIT {010 FF} 1e-14
    R_UNIT {1 OHM} 1.0
    R_UNIT {1 ohm} 1.0
    R_UNIT {1 KOHM} 1e3
    R_UNIT {1 kohm} 1e3
    R_UNIT {1 kOhm} 1e3
    R_UNIT {0.5 KOHM} 500.0
    R_UNIT {100 OHM} 100.0
    R_UNIT {1e-3 KOHM} 1.0
    L_UNIT {1 HENRY} 1.0
    L_UNIT {1 henry} 1.0
    L_UNIT {1 MH} 1e-3
    L_UNIT {1 mh} 1e-3
    L_UNIT {1 UH} 1e-6
    L_UNIT {1 uh} 1e-6
}

set accepted_scales {}
foreach {keyword text scale} $accepted {
    dict set accepted_scales $keyword $text $scale
}

# units on which OpenSTA 3.1.0 warns or stops, with RELIQ's refusal
set refused {
    T_UNIT {1 US} {*T_UNIT unit 'US' is not NS or PS, the units that OpenSTA reads}
    T_UNIT {1 us} {*T_UNIT unit 'us' is not NS or PS, the units that OpenSTA reads}
    T_UNIT {1 MS} {*T_UNIT unit 'MS' is not NS or PS, the units that OpenSTA reads}
    T_UNIT {1 S} {*T_UNIT unit 'S' is not NS or PS, the units that OpenSTA reads}
    T_UNIT {1 FS} {*T_UNIT unit 'FS' is not NS or PS, the units that OpenSTA reads}
    T_UNIT {-1 NS} {*T_UNIT factor -1 is not positive}
    C_UNIT {1 NF} {*C_UNIT unit 'NF' is not FF or PF, the units that OpenSTA reads}
    C_UNIT {1 nf} {*C_UNIT unit 'nf' is not FF or PF, the units that OpenSTA reads}
    C_UNIT {1 UF} {*C_UNIT unit 'UF' is not FF or PF, the units that OpenSTA reads}
    C_UNIT {1 F} {*C_UNIT unit 'F' is not FF or PF, the units that OpenSTA reads}
    C_UNIT {1 AF} {*C_UNIT unit 'AF' is not FF or PF, the units that OpenSTA reads}
    C_UNIT {-1 FF} {*C_UNIT factor -1 is not positive}
    C_UNIT {0x10 FF} {*C_UNIT factor '0x10' is not a decimal number}
    C_UNIT {1 FF extra} {*C_UNIT needs a number and a unit}
    C_UNIT {1} {*C_UNIT needs a number and a unit}
    R_UNIT {1 MOHM} {*R_UNIT unit 'MOHM' is not OHM or KOHM, the units that OpenSTA reads}
    R_UNIT {1 mohm} {*R_UNIT unit 'mohm' is not OHM or KOHM, the units that OpenSTA reads}
    R_UNIT {1 OHMS} {*R_UNIT unit 'OHMS' is not OHM or KOHM, the units that OpenSTA reads}
    R_UNIT {1 GOHM} {*R_UNIT unit 'GOHM' is not OHM or KOHM, the units that OpenSTA reads}
    R_UNIT {-0.5 OHM} {*R_UNIT factor -0.5 is not positive}
    L_UNIT {1 NH} {*L_UNIT unit 'NH' is not HENRY, MH or UH, the units that OpenSTA reads}
    L_UNIT {1 H} {*L_UNIT unit 'H' is not HENRY, MH or UH, the units that OpenSTA reads}
}

# Units that OpenSTA 3.1.0 reads without a warning but RELIQ refuses. A zero factor makes every
# value of its kind zero in OpenSTA, and 1e400 makes them infinite or zero.
set refused_silent {
    T_UNIT {0 NS} {*T_UNIT factor 0 is not positive}
    C_UNIT {0 FF} {*C_UNIT factor 0 is not positive}
    C_UNIT {1e400 FF} {*C_UNIT factor '1e400' is not finite}
    R_UNIT {0 OHM} {*R_UNIT factor 0 is not positive}
    L_UNIT {0 HENRY} {*L_UNIT factor 0 is not positive}
}

# header lines of every case, the one under test replaced
set header_lines {
    {*SPEF "IEEE 1481-1998"} {*DESIGN "two_pin"} {*DATE ""} {*VENDOR "RELIQ"} {*PROGRAM "tests/spef_units.test"}
    {*VERSION "0.1"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}
    {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY}
}

# line of a keyword in the header
proc unit_line {keyword} {
    global header_lines
    expr {[lsearch -glob $header_lines "\\*$keyword *"] + 1}
}

# the two_pin net with one header line replaced, its values written in that unit when the unit
# has a scale, else in FF and OHM
proc unit_spef {keyword text scale} {
    global header_lines farads ohms
    set lines $header_lines
    lset lines [expr {[unit_line $keyword] - 1}] "*$keyword $text"
    set c_scale [expr {$keyword eq "C_UNIT" && $scale ne "-" ? $scale : 1e-15}]
    set r_scale [expr {$keyword eq "R_UNIT" && $scale ne "-" ? $scale : 1.0}]
    set caps {}
    set total 0.0
    dict for {node farad} $farads {
        set value [format %.10g [expr {$farad / $c_scale}]]
        lappend caps "[expr {[llength $caps] + 1}] $node $value"
        set total [expr {$total + $value}]
    }
    lappend lines {} "*D_NET two_pin [format %.10g $total]" *CONN \
        {*I u0:Y O *D sky130_fd_sc_hd__mux2i_1} {*I u1:A I *D sky130_fd_sc_hd__inv_1} *CAP {*}$caps \
        *RES "1 u0:Y u1:A [format %.10g [expr {$ohms / $r_scale}]]" *END
    return [join $lines \n]\n
}

# a file name for a case
proc case_file {keyword text} {
    return units_[string map {" " _ - m . p} ${keyword}_$text].spef
}

# equal to rounding
proc same {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# RELIQ's reading of a case: {ok caps res} or {refused message}
proc reliq_read {keyword text scale} {
    set file [scratch [case_file $keyword $text] [unit_spef $keyword $text $scale]]
    if {[catch {::reliq::spef::read $file} result]} {
        if {![regexp "^[string map {. \\.} $file]:(\[0-9\]+): (.*)$" $result -> line message]} {
            return [list refused "message without file and line: $result"]
        }
        return [list refused "$line: $message"]
    }
    set net [lindex $result 0]
    set caps {}
    foreach entry [dict get $net cap] {
        dict set caps [lindex $entry 0] [lindex $entry 1]
    }
    return [list ok $caps [lindex [dict get $net res] 0 2]]
}

puts "spef_units: units that OpenSTA reads without a warning are read in SI"
foreach {keyword text scale} $accepted {
    test accept-$keyword-$text "*$keyword $text is read with the scale $scale" -body {
        lassign [reliq_read $keyword $text $scale] status caps res
        if {$status ne "ok"} {
            return "refused: $caps"
        }
        puts [format "spef_units: *%s %s: u0:Y %.6g F, u1:A %.6g F, R %.6g ohm" $keyword $text \
            [dict get $caps u0:Y] [dict get $caps u1:A] $res]
        list [same [dict get $caps u0:Y] [dict get $farads u0:Y]] [same [dict get $caps u1:A] [dict get $farads u1:A]] \
            [same $res $ohms]
    } -result {1 1 1}
}

puts "spef_units: units that OpenSTA warns on or stops at are refused on their line"
foreach {keyword text message} [concat $refused $refused_silent] {
    test refuse-$keyword-$text "*$keyword $text is refused" -body {
        lassign [reliq_read $keyword $text -] status found
        puts "spef_units: *$keyword $text: $status $found"
        list $status $found
    } -result [list refused "[unit_line $keyword]: $message"]
}

puts "spef_units: OpenSTA on every case (runs sta)"

# RELIQ's Liberty capacitance of inv_1 pin A, {rise fall} in farads
proc receiver_pin_cap {} {
    global kit_name
    set liberty [dict get [::reliq::kit::load $kit_name] liberty]
    set unit [dict get [::reliq::liberty::header $liberty] cap_unit]
    set pin [dict get [::reliq::liberty::cell $liberty sky130_fd_sc_hd__inv_1] pins A]
    lmap edge {rise fall} {
        expr {[dict exists $pin ${edge}_capacitance] ? [dict get $pin ${edge}_capacitance] * $unit : [dict get $pin capacitance] * $unit}
    }
}

# sta on every case in one run: case -> {problems {...} wire W rise R fall F}
proc sta_cases {list} {
    global kit_name cases
    set script [list [list read_liberty [dict get [::reliq::kit::load $kit_name] liberty]] \
        [list read_verilog [file join $cases two_pin.v]] {link_design two_pin}]
    set names {}
    set k 0
    foreach {keyword text expected} $list {
        set name case_[incr k]
        set file [scratch $name.spef [unit_spef $keyword $text [expr {[string is double -strict $expected] ? $expected : "-"}]]]
        dict set names $name [list $keyword $text]
        lappend script "puts {== $name}" \
            "if {\[catch {read_spef $file} message\]} { puts \"caught \$message\" }" \
            "puts \[list figures $name \[\[get_nets two_pin\] wire_capacitance \[sta::cmd_scene\] max\]\
                \[sta::find_elmore \[get_pins u0/Y\] \[get_pins u1/A\] rise max\]\
                \[sta::find_elmore \[get_pins u0/Y\] \[get_pins u1/A\] fall max\]\]"
    }
    set file [scratch units_sta.tcl [join $script \n]\n]
    if {[catch {exec sta -no_init -no_splash -exit $file 2>@1} output]} {
        error "sta failed on $file: $output"
    }

    # sort every warning and error by the case file it names
    set result [dict create]
    dict for {name unit} $names {
        dict set result $name [dict create unit $unit problems {}]
    }
    foreach line [split $output \n] {
        if {[regexp {^figures (case_[0-9]+) (\S+) (\S+) (\S+)$} $line -> name wire rise fall]} {
            dict set result $name wire $wire
            dict set result $name rise $rise
            dict set result $name fall $fall
        } elseif {[regexp -nocase {warning|error} $line]} {
            if {![regexp {(case_[0-9]+)\.spef line ([0-9]+)} $line -> name at]} {
                error "sta printed a problem that names no case: $line"
            }
            dict with result $name {
                lappend problems "line $at: [string trim $line]"
            }
        }
    }
    return $result
}

test sta-tie "OpenSTA reads every accepted unit without a warning and to the same values, and warns on or stops at every refused one" -body {
    set mismatches {}

    # accepted units: no warning, and sta's values equal RELIQ's
    lassign [receiver_pin_cap] pin_rise pin_fall
    set found [sta_cases $accepted]
    foreach name [dict keys $found] {
        lassign [dict get $found $name unit] keyword text
        set scale [dict get $accepted_scales $keyword $text]
        lassign [reliq_read $keyword $text $scale] status caps res
        set problems [dict get $found $name problems]
        if {$status ne "ok" || [llength $problems] > 0 || ![dict exists $found $name wire]} {
            lappend mismatches "*$keyword $text: RELIQ $status, OpenSTA [expr {[llength $problems] ? $problems : {no figures}}]"
            continue
        }
        set wire [dict get $found $name wire]
        set rise [dict get $found $name rise]
        set fall [dict get $found $name fall]
        set reliq_wire [expr {[dict get $caps u0:Y] + [dict get $caps u1:A]}]
        set reliq_rise [expr {$res * ([dict get $caps u1:A] + $pin_rise)}]
        set reliq_fall [expr {$res * ([dict get $caps u1:A] + $pin_fall)}]
        puts [format "spef_units: sta: *%s %s: wire %.7g fF (RELIQ %.7g), Elmore rise %.7g ps (RELIQ %.7g), fall %.7g ps (RELIQ %.7g)" \
            $keyword $text [expr {$wire * 1e15}] [expr {$reliq_wire * 1e15}] [expr {$rise * 1e12}] [expr {$reliq_rise * 1e12}] \
            [expr {$fall * 1e12}] [expr {$reliq_fall * 1e12}]]
        if {![same $wire $reliq_wire 1e-5] || ![same $rise $reliq_rise 1e-5] || ![same $fall $reliq_fall 1e-5]} {
            lappend mismatches "*$keyword $text: OpenSTA and RELIQ read different values"
        }
    }

    # refused units: sta warns or stops, at the unit's line or, when the unit is missing, the next
    foreach {list silent} [list $refused 0 $refused_silent 1] {
        set found [sta_cases $list]
        foreach name [dict keys $found] {
            lassign [dict get $found $name unit] keyword text
            set problems [dict get $found $name problems]
            set status [lindex [reliq_read $keyword $text -] 0]
            puts "spef_units: sta: *$keyword $text: [expr {[llength $problems] ? [join $problems {; }] : {no warning}}]; RELIQ $status"
            set warned [expr {[llength $problems] > 0}]
            if {$status ne "refused" || $warned == $silent} {
                lappend mismatches "*$keyword $text: OpenSTA [expr {$warned ? "warns" : "is silent"}], RELIQ $status"
            }
        }
    }
    set mismatches
} -result {}

finish
