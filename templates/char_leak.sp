* RELIQ leakage of @CELL@ in every input state

* models, corner and cell
@HEADER@
.include @NETLIST@

* supply and one source per input, set for each state by alterparam
.param @PARAMS@
Vsupply vdd 0 {vdd}
@SOURCES@
@INSTANCE@
Cload out 0 1f

.control
@STATES@
.endc
.end
