* RELIQ macromodel bench, @DRIVER@ into net @NET@, @MODEL@ model

* models, corner and cells
@HEADER@
@CELLS@
.include @NET_FILE@

* supply and input ramp, set for each point by alterparam
.param in_lo=0 in_hi=1 in_start=1e-11 in_ramp=1e-10
Vsupply vdd 0 {vdd}
Vin in 0 pwl(0 {in_lo*vdd} {in_start} {in_lo*vdd} {in_start+in_ramp} {in_hi*vdd})

* driver, net and receivers
@INSTANCES@
Xnet @PORTS@ @NET@

.control
@POINTS@
.endc
.end
