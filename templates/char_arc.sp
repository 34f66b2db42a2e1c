* RELIQ characterization of @CELL@, @PIN@ to @OUTPUT@ with @STATE@, input @EDGE@

* models, corner and cell
@HEADER@
.include @NETLIST@

* Gear integration under a tight truncation-error tolerance, so an output edge that is short
* against the input ramp is resolved by ngspice's step control rather than by the step ceiling
.option method=gear trtol=0.15 reltol=1e-4 chgtol=1e-16

* supply, side inputs and input ramp; the ramp and the load are set for each point by alterparam
.param in_start=1e-11 in_ramp=1e-10 c_load=1e-15
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vin in 0 pwl(0 {@IN_FROM@*vdd} {in_start} {@IN_FROM@*vdd} {in_start+in_ramp} {@IN_TO@*vdd})
@INSTANCE@
Cload out 0 {c_load}

* fixture of a three-state arc
@FIXTURE@

.control
@POINTS@
.endc
.end
