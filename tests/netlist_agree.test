# SPEF against its Verilog netlist

source [file join [file dirname [info script]] helpers.tcl]

set kit_name sky130hd
set cases [::reliq::paths::file cases $kit_name]
set liberty [dict get [::reliq::kit::load $kit_name] liberty]
set folder [file join [temporaryDirectory] reliq-tests]

# the text of a committed case file with some strings replaced
proc case_text {name {edits {}}} {
    global cases
    string map $edits [::reliq::util::read_file [file join $cases $name]]
}

# the message of a refusal with the scratch folder and the kit's Liberty cut short
proc refusal {body} {
    global folder liberty
    if {![catch {uplevel 1 $body} message]} {
        return "no error: $message"
    }
    set message [string map [list $folder/ {} $liberty LIB] $message]
    puts "netlist_agree: refused: $message"
    return $message
}

# a small Liberty of two cells
set tiny_liberty {library (tiny) {
  cell (drv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; }
  }
  cell ("rcv") {
    pin (A) { direction : input; }
  }
}
}

# a design with a port on each net and a bus, the SPEF of it and a net to vary
set port_verilog {module p (a, b, y);
  input a;
  input [1:0] b;
  output y;
  wire n1;
  drv u1 (.A(a), .Y(n1));
  rcv u2 (.A(n1));
  rcv u3 (.A(b[1]));
  drv u4 (.A(n1), .Y(y));
endmodule
}
proc port_spef {net conn} {
    set lines [list {*SPEF "IEEE 1481-1998"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} {*C_UNIT 1 FF} {*R_UNIT 1 OHM} {} "*D_NET $net 2" *CONN]
    lappend lines {*}$conn *CAP
    set k 0
    foreach entry $conn {
        lappend lines "[incr k] [lindex $entry 1] 1"
    }
    lappend lines *RES "1 [lindex $conn 0 1] [lindex $conn 1 1] 10" *END
    return [join $lines \n]\n
}

puts "netlist_agree: committed cases and their netlists"

test cases-agree "every committed case SPEF agrees with the NET.v beside it" -body {
    set result [::reliq::netlist::agree_beside [::reliq::paths::spef_files $kit_name] [list $liberty]]
    dict for {spef counts} $result {
        puts "netlist_agree: [file tail $spef] and [file rootname [file tail $spef]].v: [dict get $counts nets] nets, [dict get $counts pins] pins"
    }
    list [dict size $result] [dict get $result [file join $cases fork.spef]] [dict get $result [file join $cases comb_mixed.spef]]
} -result {21 {nets 1 pins 3 module fork} {nets 1 pins 5 module comb_mixed}}

puts "netlist_agree: a SPEF that the netlist does not hold is refused, naming both files"

test driver-absent "a driver pin on an instance that NET.v does not hold" -body {
    set spef [scratch driver_absent.spef [case_text fork.spef {u0:Y u9:Y}]]
    set verilog [scratch driver_absent.v [case_text fork.v]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {driver_absent.spef:20: pin u9:Y of net fork names instance u9, which module fork of driver_absent.v does not hold}

test sink-absent "a sink pin on an instance that NET.v does not hold" -body {
    set spef [scratch sink_absent.spef [case_text fork.spef {u2:A u7:A}]]
    set verilog [scratch sink_absent.v [case_text fork.v]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {sink_absent.spef:22: pin u7:A of net fork names instance u7, which module fork of sink_absent.v does not hold}

test pin-absent "a pin that the instance's cell lacks" -body {
    set spef [scratch pin_absent.spef [case_text fork.spef {u1:A u1:B}]]
    set verilog [scratch pin_absent.v [case_text fork.v]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {pin_absent.spef:21: pin u1:B of net fork: cell sky130_fd_sc_hd__inv_1 of instance u1 (pin_absent.v:11) has no pin B in LIB}

test driver-input "a driver that is an input of its cell" -body {
    set spef [scratch driver_input.spef [case_text fork.spef {"*I u0:Y O" "*I u0:Y I" "*I u1:A I" "*I u1:A O"}]]
    set verilog [scratch driver_input.v [case_text fork.v]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {driver_input.spef:21: the driver u1:A of net fork is pin A of sky130_fd_sc_hd__inv_1 (driver_input.v:11), an input pin in LIB, not an output}

test pin-other-net "a pin that NET.v connects to another net" -body {
    set spef [scratch other_net.spef [case_text fork.spef]]
    set verilog [scratch other_net.v [case_text fork.v {"u2 (.A(\\fork )" "u2 (.A(spare)"}]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {other_net.spef:22: pin u2:A of net fork is connected to net spare in other_net.v:12}

test pin-open "a pin that NET.v leaves open" -body {
    set spef [scratch open.spef [case_text fork.spef]]
    set verilog [scratch open.v [case_text fork.v {"u2 (.A(\\fork )" "u2 (.A()"}]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {open.spef:22: pin u2:A of net fork is connected to nothing in open.v:12}

test pin-unlisted "a pin that NET.v does not list" -body {
    set spef [scratch unlisted.spef [case_text fork.spef]]
    set verilog [scratch unlisted.v [case_text fork.v {"u2 (.A(\\fork ), " "u2 ("}]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {unlisted.spef:22: pin u2:A of net fork is not connected in unlisted.v:12}

test cell-absent "an instance of a cell that no Liberty file holds" -body {
    set spef [scratch cell_absent.spef [case_text fork.spef]]
    set verilog [scratch cell_absent.v [case_text fork.v {"sky130_fd_sc_hd__inv_1 u2" "nocell_1 u2"}]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {cell_absent.spef:22: pin u2:A of net fork is on instance u2 of cell nocell_1 (cell_absent.v:12), which none of LIB holds}

test pin-no-delimiter "an *I pin without the delimiter" -body {
    set spef [scratch no_delimiter.spef [case_text fork.spef {u2:A u2_A}]]
    set verilog [scratch no_delimiter.v [case_text fork.v]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {no_delimiter.spef:22: pin u2_A of net fork is not INSTANCE:PIN}

test verilog-missing "a missing netlist" -body {
    set spef [scratch missing.spef [case_text fork.spef]]
    refusal {::reliq::netlist::agree $spef [file join $folder none.v] [list $liberty]}
} -result {none.v: cannot read the Verilog netlist (the netlist of missing.spef)}

puts "netlist_agree: ports"

set tiny [scratch tiny.lib $tiny_liberty]

test port-driver "a net driven by an input port and a bus bit read by a cell agree" -body {
    set verilog [scratch ports.v $port_verilog]
    list [::reliq::netlist::agree [scratch port_a.spef [port_spef a {{*P a I} {*I u1:A I}}]] $verilog [list $tiny]] \
        [::reliq::netlist::agree [scratch port_b.spef [port_spef b\[1\] {{*P b[1] I} {*I u3:A I}}]] $verilog [list $tiny]] \
        [::reliq::netlist::agree [scratch port_y.spef [port_spef y {{*I u4:Y O} {*P y O}}]] $verilog [list $tiny]]
} -result {{nets 1 pins 2 module p} {nets 1 pins 2 module p} {nets 1 pins 2 module p}}

test port-absent "a *P pin that is not a port of the module" -body {
    set verilog [scratch ports.v $port_verilog]
    refusal {::reliq::netlist::agree [scratch port_c.spef [port_spef a {{*P c I} {*I u1:A I}}]] $verilog [list $tiny]}
} -result {port_c.spef:11: port c of net a is not a port of module p in ports.v}

test port-bit-outside "a *P bit outside its bus" -body {
    set verilog [scratch ports.v $port_verilog]
    refusal {::reliq::netlist::agree [scratch port_b2.spef [port_spef b\[2\] {{*P b[2] I} {*I u3:A I}}]] $verilog [list $tiny]}
} -result {port_b2.spef:11: port b[2] of net b[2] is not a port of module p in ports.v}

test port-driver-output "a driving *P pin that is an output of the module" -body {
    set verilog [scratch ports.v $port_verilog]
    refusal {::reliq::netlist::agree [scratch port_out.spef [port_spef y {{*P y I} {*I u4:Y I}}]] $verilog [list $tiny]}
} -result {port_out.spef:11: the driver y of net y is an output port of module p in ports.v, not an input}

test port-other-net "a *P pin listed on a net of another name" -body {
    set verilog [scratch ports.v $port_verilog]
    refusal {::reliq::netlist::agree [scratch port_n1.spef [port_spef n1 {{*P a I} {*I u1:A I}}]] $verilog [list $tiny]}
} -result {port_n1.spef:11: port a is listed on net n1, but in ports.v it is net a}

puts "netlist_agree: escaped names"

test escaped-names "an escaped instance and net in Verilog match their SPEF escapes" -body {
    set verilog [scratch escaped.v "module e (a);\n  input a;\n  wire \\n\[0\]\$x ;\n  drv \\u\[1\]/k  (.A(a), .Y(\\n\[0\]\$x ));\n  rcv u2 (.A(\\n\[0\]\$x ));\nendmodule\n"]
    set text [port_spef @net@ {{*I @driver@ O} {*I u2:A I}}]
    set spef [scratch escaped.spef [string map {@net@ {n\[0\]\$x} @driver@ {u\[1\]\/k:Y}} $text]]
    puts "netlist_agree: [lindex [split [::reliq::util::read_file $spef] \n] 8]"
    ::reliq::netlist::agree $spef $verilog [list $tiny]
} -result {nets 1 pins 2 module e}

puts "netlist_agree: Liberty files"

test liberty-list "a cell is taken from the first file of the list that holds it, a gzip file too" -body {
    set gzip [file join $folder tiny2.lib.gz]
    set channel [open $gzip wb]
    puts -nonewline $channel [zlib gzip [string map {"cell (drv)" "cell (drv2)" "direction : output" "direction : inout"} $tiny_liberty]]
    close $channel
    set pins [::reliq::netlist::cell_pins [list $tiny $gzip] {drv drv2 rcv none}]
    lmap cell {drv drv2 rcv} {list $cell [file tail [dict get $pins $cell library]] [dict get $pins $cell line] [dict get $pins $cell pins]}
} -result {{drv tiny.lib 2 {A input Y output}} {drv2 tiny2.lib.gz 2 {A input Y inout}} {rcv tiny.lib 6 {A input}}}

test liberty-no-direction "a Liberty pin without a direction" -body {
    set file [scratch nodirection.lib [string map {"pin (Y) { direction : output; }" "pin (Y) { function : \"!A\"; }"} $tiny_liberty]]
    refusal {::reliq::netlist::cell_pins [list $file] drv}
} -result {nodirection.lib:4: pin (Y) of cell drv has no direction}

test liberty-not-gzip "a .gz Liberty file that is not gzip" -body {
    set file [scratch plain.lib.gz $tiny_liberty]
    refusal {::reliq::netlist::cell_pins [list $file] drv}
} -match glob -result {plain.lib.gz: not a gzip file: *}

puts "netlist_agree: the Verilog reader"

test read-verilog "ports, buses, wires and connections of a small netlist" -body {
    set design [::reliq::netlist::read_verilog [scratch ports.v $port_verilog]]
    set module [dict get $design modules p]
    list [dict get $module ports] [::reliq::netlist::port_bits $module] \
        [dict get $module instances u3 pins] [dict get $module instances u4 pins]
} -result {{a b y} {a input {b[0]} input {b[1]} input y output} {A {b[1]}} {A n1 Y y}}

test read-verilog-range "a bus declared in either order, and a bit just outside it" -body {
    set reversed [string map {{[1:0]} {[0:1]}} $port_verilog]
    set module [dict get [::reliq::netlist::read_verilog [scratch reversed.v $reversed]] modules p]
    list [::reliq::netlist::port_bits $module] \
        [refusal {::reliq::netlist::read_verilog [scratch outside.v [string map {b[1] b[2]} $reversed]]}] \
        [refusal {::reliq::netlist::read_verilog [scratch below.v [string map {b[1] b[-1]} $port_verilog]]}]
} -result {{a input {b[0]} input {b[1]} input y output} {outside.v:8: bit 2 of b on pin A of instance u3 is outside its range [0:1]} {below.v:8: character '-' is not part of a structural netlist}}

test read-verilog-comments "comments of both kinds, on one line and across lines" -body {
    set text "// head\nmodule c (a); /* one\n two */ input a;\n  rcv u1 (.A(a)); // tail\nendmodule\n"
    set module [dict get [::reliq::netlist::read_verilog [scratch comments.v $text]] modules c]
    list [dict get $module instances u1 line] [dict get $module declared a line]
} -result {4 3}

test two-modules "a netlist of two modules needs the top named" -body {
    set text "$port_verilog\nmodule q (a);\n  input a;\n  rcv u1 (.A(a));\nendmodule\n"
    set verilog [scratch two.v $text]
    set spef [scratch two.spef [port_spef a {{*P a I} {*I u1:A I}}]]
    list [refusal {::reliq::netlist::agree $spef $verilog [list $tiny]}] \
        [::reliq::netlist::agree $spef $verilog [list $tiny] q]
} -result {{two.v: 2 modules and no top module named (the netlist of two.spef)} {nets 1 pins 2 module q}}

test tie-read "a side input tied to 1'b0 or 1'b1 is read as a tie, not a net, and the SPEF still agrees" -body {
    set spef [scratch tied.spef [case_text fork.spef]]
    set verilog [scratch tied.v [case_text fork.v {".S(S)" ".S(1'b1)" ".A1(A1)" ".A1(1'b0)"}]]
    set placed [dict get [::reliq::netlist::read_verilog $verilog] modules fork instances u0]
    list [dict get $placed ties] [dict exists $placed pins S] [dict get [::reliq::netlist::agree $spef $verilog [list $liberty]] pins]
} -result {{A1 0 S 1} 0 3}

test tie-on-net "a SPEF pin that the netlist ties to a constant is refused naming both lines" -body {
    set spef [scratch tied_net.spef [case_text fork.spef]]
    set verilog [scratch tied_net.v [case_text fork.v {".A(\\fork ), .Y(u1_Y)" ".A(1'b1), .Y(u1_Y)"}]]
    refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
} -result {tied_net.spef:21: pin u1:A of net fork is tied to 1'b1 in tied_net.v:11}

test tie-committed "the committed comb_mixed of ASAP7 ties B of each NAND2xp5 high" -body {
    set file [::reliq::paths::file verilog asap7 comb_mixed]
    set instances [dict get [::reliq::netlist::read_verilog $file] modules comb_mixed instances]
    lmap instance {u1 u2 u3 u4} {list [dict get $instances $instance cell] [dict get $instances $instance ties]}
} -result {{INVx1_ASAP7_75t_SL {}} {NAND2xp5_ASAP7_75t_SL {B 1}} {INVx1_ASAP7_75t_SL {}} {NAND2xp5_ASAP7_75t_SL {B 1}}}

test tie-committed-kits "the committed comb_mixed of sky130hd and comb_mixed_a221oi of sg13g2 tie B of each nand2_1 high" -body {
    set found {}
    foreach {kit net} {sky130hd comb_mixed sg13g2 comb_mixed_a221oi} {
        set instances [dict get [::reliq::netlist::read_verilog [::reliq::paths::file verilog $kit $net]] modules $net instances]
        lappend found [lmap instance {u0 u1 u2 u3 u4} {list [dict get $instances $instance cell] [dict get $instances $instance ties]}]
    }
    set found
} -result {{{sky130_fd_sc_hd__mux2i_1 {}} {sky130_fd_sc_hd__inv_1 {}} {sky130_fd_sc_hd__nand2_1 {B 1}} {sky130_fd_sc_hd__inv_1 {}} {sky130_fd_sc_hd__nand2_1 {B 1}}} {{sg13g2_a221oi_1 {}} {sg13g2_inv_1 {}} {sg13g2_nand2_1 {B 1}} {sg13g2_inv_1 {}} {sg13g2_nand2_1 {B 1}}}}

# garbled netlists, each refused on its line with the SPEF named
foreach {name edits message} {
    semicolon {"u1_Y));\n  sky130_fd_sc_hd__inv_1 u2" "u1_Y))\n  sky130_fd_sc_hd__inv_1 u2"}
        {garbled_semicolon.v:12: expected ';' after instance u1, found 'sky130_fd_sc_hd__inv_1'}
    endmodule {endmodule ""}
        {garbled_endmodule.v:12: the file ends before endmodule of module fork}
    comment {"// fork" "/* fork"}
        {garbled_comment.v:1: comment is not closed}
    character {"input A1;" "input A1#;"}
        {garbled_character.v:4: character '#' is not part of a structural netlist}
    positional {".A(\\fork ), .Y(u1_Y)" "\\fork , u1_Y"}
        {garbled_positional.v:11: connection 'fork' of instance u1 is not .PIN(NET); connections by position are not read}
    direction {"  input S;\n" ""}
        {garbled_direction.v:2: port S of module fork has no input, output or inout declaration}
    undeclared {".Y(u1_Y)" ".Y(u1_Y\[0\])"}
        {garbled_undeclared.v:11: u1_Y[0] on pin Y of instance u1 selects a bit of u1_Y, which is not declared as a bus}
    bus {"output u1_Y;" "output \[1:0\] u1_Y;"}
        {garbled_bus.v:11: bus u1_Y of 2 bits is connected to the single pin Y of instance u1}
    assign {"endmodule" "assign u1_Y = u2_Y;\nendmodule"}
        {garbled_assign.v:13: 'assign' is not read; the netlist must hold only ports, wires and cell instances}
    constant {".S(S)" ".S(2'b01)"}
        {garbled_constant.v:10: pin S of instance u0 is tied to the constant 2'b01, which is not read (only 1'b0 and 1'b1 are)}
    number {".S(S)" ".S(0)"}
        {garbled_number.v:10: pin S of instance u0 is tied to the constant 0, which is not read (only 1'b0 and 1'b1 are)}
    tied_twice {".S(S)" ".S(1'b0), .S(S)"}
        {garbled_tied_twice.v:10: pin S of instance u0 is connected twice}
    twice {".A1(A1)" ".A0(A1)"}
        {garbled_twice.v:10: pin A0 of instance u0 is connected twice}
    placed {"inv_1 u2" "inv_1 u1"}
        {garbled_placed.v:12: instance u1 is placed again (first on line 11)}
    port {"  input S;" "  input S;\n  input Z;"}
        {garbled_port.v:6: input Z is not in the port list of module fork}
} {
    test garbled-$name "garbled Verilog ($name) is refused on its line, naming the SPEF" -body {
        set spef [scratch garbled_$name.spef [case_text fork.spef]]
        set verilog [scratch garbled_$name.v [case_text fork.v $edits]]
        refusal {::reliq::netlist::agree $spef $verilog [list $liberty]}
    } -result "$message (the netlist of garbled_$name.spef)"
}

finish
