# sg13g2_stdcell kit

dict set kit name sg13g2
dict set kit library sg13g2_stdcell
dict set kit signoff_kit ihp-sg13g2
dict set kit corner slow_1p08V_125C
dict set kit operating_conditions sg13g2_stdcell_slow_1p08V_125C

# the flow's copy of the Liberty, which signoff reads
dict set kit liberty {$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib}
dict set kit netlist {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}
dict set kit cell_netlists extracted
dict set kit setrc {$FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl}

# device models, section mos_ss of the low-voltage MOS corners
dict set kit models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
dict set kit models_section mos_ss

# The kit's start-up file loads its OSDI models from $PDK_ROOT/$PDK, so every deck runs with
# these variables set, whatever PDK the user's own environment names.
dict set kit spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
dict set kit deck_env {PDK ihp-sg13g2 PDK_ROOT $PDK_ROOT}

# supply pins and their nets
dict set kit supplies {VDD vdd VSS 0}

# Wire layers of the nets, from setRC.tcl: the signal wire of set_wire_rc, and Metal2 for the
# resistive nets. Metal1 is left out, because its capacitance there is a 1e-10 placeholder.
dict set kit signal_layer signal
dict set kit resistive_layer Metal2

# drivers of the case nets and the arc of each that the proof benches time
dict set kit drivers {
    sg13g2_a221oi_1 {from A1 to Y sense negative_unate side {A2 1 B1 0 B2 0 C1 0}}
    sg13g2_buf_8 {from A to X sense positive_unate side {}}
}

# Sizes of each driver's case nets: a suffix for its net names, and factors on the wire
# lengths of the case shapes on the signal and the resistive layer.
dict set kit net_sizes {
    sg13g2_a221oi_1 {suffix a221oi signal 4.0 resistive 8.0}
    sg13g2_buf_8 {suffix buf8 signal 4.0 resistive 2.0}
}

# receiver at every sink of the case nets, and every receiver of the kit
dict set kit receiver sg13g2_inv_1
dict set kit receiver_pins {in A out Y}
dict set kit receivers {
    sg13g2_inv_1 {in A out Y side {}}
    sg13g2_nand2_1 {in A out Y side {B 1}}
}

# receivers that the sinks of comb_mixed take in turn, on a221oi_1's nets only
dict set kit mixed_receivers {sg13g2_inv_1 sg13g2_nand2_1}
dict set kit mixed_drivers {sg13g2_a221oi_1}

# order of the macromodels
dict set kit q_max 4

# input slews of the proof benches, in the Liberty's time unit, between grid points
dict set kit bench_slews {0.129649 0.899587}

# Cells of the measured library: the drivers and the receivers. buf_8 and inv_1 are the
# buffer and the inverter that Yosys's abc needs to map, so no other cell is added.
dict set kit lib_cells {sg13g2_a221oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}

# cell outlines for the area, and the supply pins of every cell as Liberty pg_pin groups
dict set kit lef {$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef}
dict set kit pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}

# cells left out of the released library, each with the reason
dict set kit withheld {}

# cells whose shipped tables QA judges on the case nets, the benches' driver first
dict set kit qa_cells {sg13g2_a221oi_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}

# The driver whose case nets each QA cell drives. inv_1 and nand2_1 share a221oi_1's load index
# (1 fF to 0.3 pF), so they drive its nets; buf_8 drives its own.
dict set kit qa_drives {
    sg13g2_a221oi_1 sg13g2_a221oi_1
    sg13g2_buf_8 sg13g2_buf_8
    sg13g2_inv_1 sg13g2_a221oi_1
    sg13g2_nand2_1 sg13g2_a221oi_1
}

# nets of the QA sample that CI runs: a resistive line of a221oi_1 and a net of four sinks of buf_8
dict set kit qa_sample_nets {line_long_a221oi comb_buf8}

# cells that CI characterizes again, the cheapest brief cell and one receiver
dict set kit lib_sample {sg13g2_buf_8 sg13g2_inv_1}

# warnings that OpenSTA prints on reading each shipped Liberty file, by number and count
dict set kit sta_warnings {}
