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

# the driver of this slice and its arc
dict set kit driver sky130_fd_sc_hd__mux2i_1
dict set kit driver_arc {from A0 to Y sense negative_unate side {S 0 A1 0}}
dict set kit receiver sky130_fd_sc_hd__inv_1
dict set kit receiver_pins {in A out Y}

# order of the macromodels
dict set kit q_max 4

# input slews of the proof benches, in the Liberty's time unit
dict set kit bench_slews {0.0793701 0.629961}
