# sky130_fd_sc_hd kit

dict set kit name sky130hd
dict set kit library sky130_fd_sc_hd
dict set kit signoff_kit sky130hd
dict set kit corner ss_n40C_1v28
dict set kit liberty {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib}
dict set kit netlist {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
dict set kit setrc {$FLOW_HOME/platforms/sky130hd/setRC.tcl}

# device models, section ss of the combined library
dict set kit models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
dict set kit models_section ss

# ngspice start-up lines of the kit (compatibility mode hsa, no model check)
dict set kit spiceinit {$PDK_ROOT/sky130A/libs.tech/ngspice/spinit}

# supply pins and their nets
dict set kit supplies {VPWR vdd VPB vdd VGND 0 VNB 0}

# wire layers of the nets, from setRC.tcl
dict set kit signal_layer met1
dict set kit resistive_layer li1

# drivers of the case nets and the arc of each that the proof benches time; ebufn_4 drives Z
# with TE_B low
dict set kit drivers {
    sky130_fd_sc_hd__mux2i_1 {from A0 to Y sense negative_unate side {S 0 A1 0}}
    sky130_fd_sc_hd__ebufn_4 {from A to Z sense positive_unate side {TE_B 0}}
}

# Sizes of each driver's case nets: mux2i_1's keep their plain names, ebufn_4's end in _ebufn.
dict set kit net_sizes {
    sky130_fd_sc_hd__ebufn_4 {suffix ebufn signal 1.0 resistive 1.0}
}

# receiver at every sink of the case nets, and every receiver of the kit
dict set kit receiver sky130_fd_sc_hd__inv_1
dict set kit receiver_pins {in A out Y}
dict set kit receivers {
    sky130_fd_sc_hd__inv_1 {in A out Y side {}}
    sky130_fd_sc_hd__nand2_1 {in A out Y side {B 1}}
}

# receivers that the sinks of comb_mixed take in turn, on mux2i_1's nets only
dict set kit mixed_receivers {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}
dict set kit mixed_drivers {sky130_fd_sc_hd__mux2i_1}

# order of the macromodels
dict set kit q_max 4

# input slews of the proof benches, in the Liberty's time unit
dict set kit bench_slews {0.0793701 0.629961}

# Cells of the measured library: the kit's cells built so far, the receivers, and buf_1,
# without which Yosys's abc stops on the library (it maps through a buffer).
dict set kit lib_cells {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1}

# Resistor of the disable fixture of each three-state cell, to the rail opposite Z. The driver
# must hold Z within 10 % of its rail against it; ebufn_4 holds 7 mV and 1.234 V at 1.28 V.
dict set kit disable_resistance {sky130_fd_sc_hd__ebufn_4 200e3}

# cell outlines for the area, and the supply pins of every cell as Liberty pg_pin groups
dict set kit lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
dict set kit pg_pins {
    VPWR {pg_type primary_power bias VPB}
    VGND {pg_type primary_ground bias VNB}
    VPB {pg_type nwell}
    VNB {pg_type pwell}
}

# Cells left out of the released library, each with the reason. The corner misses its kit
# median against the shipped tables, and the measured figures stand in signoff/pending, each
# row with the run that measured it.
dict set kit withheld {
    sky130_fd_sc_hd__mux2i_1 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_mux2i_1)}
    sky130_fd_sc_hd__ebufn_4 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_ebufn_4)}
    sky130_fd_sc_hd__fa_1 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_fa_1)}
    sky130_fd_sc_hd__inv_1 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_inv_1)}
    sky130_fd_sc_hd__nand2_1 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_nand2_1)}
    sky130_fd_sc_hd__buf_1 {the shipped ss_n40C_1v28 tables miss the corner's kit median (reliq:withheld:sky130_fd_sc_hd_buf_1)}
}

# cells whose shipped tables QA judges on the case nets, the benches' driver first
dict set kit qa_cells {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}

# The driver whose case nets each QA cell drives. fa_1, inv_1 and nand2_1 share mux2i_1's nets,
# fa_1 from SUM and from COUT in turn; ebufn_4 drives its own, whose load counts its Z
# capacitance.
dict set kit qa_drives {
    sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__ebufn_4
    sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__mux2i_1
}

# nets of the QA sample that CI runs: a resistive line and a net of four sinks, and a
# resistive line of ebufn_4
dict set kit qa_sample_nets {line_long comb line_long_ebufn}

# cells that CI characterizes again, the cheapest brief cell and one receiver
dict set kit lib_sample {sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__inv_1}
