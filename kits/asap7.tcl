# ASAP7 kit

dict set kit name asap7
dict set kit library asap7sc7p5t_SL
dict set kit signoff_kit asap7
dict set kit corner ss_0p63V_100C
dict set kit operating_conditions PVT_0P63V_100C

# The SLVT SS Liberty comes in two gzipped files: INVBUF holds BUFx4 and INVx1, SIMPLE holds
# NAND2xp5.
dict set kit liberty {
    $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz
    $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz
}

# The cells have no layout to extract, so make extract prepares them from the plain netlist.
dict set kit netlist {$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_SL.sp}
dict set kit cell_netlists plain
dict set kit setrc {$FLOW_HOME/platforms/asap7/setRC.tcl}

# device models: one file with no .lib section, and the BSIM-CMG OSDI model
dict set kit models {$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm}
dict set kit osdi {$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi}

# supply pins and their nets
dict set kit supplies {VDD vdd VSS 0}

# Wire layers of the nets, from setRC.tcl: the signal wire of set_wire_rc, and M2 for the
# resistive nets. M1 is left out, because its capacitance there is a 1e-10 placeholder.
dict set kit signal_layer signal
dict set kit resistive_layer M2

# driver of the case nets and its arc that the proof benches time
dict set kit drivers {
    BUFx4_ASAP7_75t_SL {from A to Y sense positive_unate side {}}
}

# size of the driver's case nets: factors on the wire lengths of the case shapes on the signal
# and the resistive layer
dict set kit net_sizes {
    BUFx4_ASAP7_75t_SL {signal 1.0 resistive 2.0}
}

# receiver at every sink of the case nets, and every receiver of the kit
dict set kit receiver INVx1_ASAP7_75t_SL
dict set kit receiver_pins {in A out Y}
dict set kit receivers {
    INVx1_ASAP7_75t_SL {in A out Y side {}}
    NAND2xp5_ASAP7_75t_SL {in A out Y side {B 1}}
}

# receivers that the sinks of comb_mixed take in turn, so that NAND2xp5 receives a net as well
dict set kit mixed_receivers {INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL}

# order of the macromodels
dict set kit q_max 4

# input slews of the proof benches, in the Liberty's time unit (ps), between grid points
dict set kit bench_slews {14.1421 113.137}

# Cells of the measured library: the driver and the receivers. BUFx4 and INVx1 are the
# buffer and the inverter that Yosys's abc needs to map, so no other cell is added.
dict set kit lib_cells {BUFx4_ASAP7_75t_SL INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL}

# cell outlines for the area, and the supply pins of every cell as Liberty pg_pin groups
dict set kit lef {$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_SL_1x_220121a.lef}
dict set kit pg_pins {
    VDD {pg_type primary_power}
    VSS {pg_type primary_ground}
}

# cells left out of the released library, each with the reason
dict set kit withheld {}

# cells whose shipped tables QA judges on the case nets, the benches' driver first
dict set kit qa_cells {BUFx4_ASAP7_75t_SL INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL}

# nets of the QA sample that CI runs: a resistive line, and a net of four sinks whose receivers
# alternate INVx1 and NAND2xp5
dict set kit qa_sample_nets {line_long comb_mixed}

# cells that CI characterizes again, the cheapest brief cell and one receiver
dict set kit lib_sample {BUFx4_ASAP7_75t_SL INVx1_ASAP7_75t_SL}

# Warnings that OpenSTA prints on reading each shipped Liberty file, by number and count. SIMPLE
# has timing groups from the output port CON of FAx1 (seven) and from CON and SN of HAxp5 (three).
dict set kit sta_warnings {
    asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz {
        1212 {count 10 text "timing group from output port."}
    }
}
