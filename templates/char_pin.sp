* RELIQ input capacitance of @CELL@, charge over swing at each input pin

* models, corner and cell
@HEADER@
.include @NETLIST@

* Gear integration under a tight truncation-error tolerance, so an output edge that is short
* against the input ramp is resolved by ngspice's step control rather than by the step ceiling
.option method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16

* supply and side inputs; one run per input pin and edge, each with its own instance
.param in_start=1e-11 in_ramp=1e-10
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
@INSTANCES@

.control
@RUNS@
.endc
.end
