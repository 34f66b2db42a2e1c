* RELIQ QA of @CELL@, @PIN@ to @OUTPUT@ with @STATE@, input @EDGE@, into @LOAD@

* models, corner and cells
@HEADER@
@INCLUDES@

* Gear integration under a tight truncation-error tolerance, as in the characterization
.option method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16

* supply, side inputs and input ramp; the ramp and the load are set for each point by alterparam
.param in_start=1e-11 in_ramp=1e-10 c_load=1e-15
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Vin in 0 pwl(0 {@IN_FROM@*vdd} {in_start} {@IN_FROM@*vdd} {in_start+in_ramp} {@IN_TO@*vdd})
@INSTANCES@

.control
@POINTS@
.endc
.end
