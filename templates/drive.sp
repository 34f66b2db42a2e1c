* RELIQ drive resistance and pin capacitances of @DRIVER@ and @RECEIVER@

* models, corner and cells
@HEADER@
@CELLS@

* one driver with its input low and one with it high, each output held at vdd/2, and one
* receiver with its input at vdd/2; the AC currents give the pin capacitances
Vsupply vdd 0 {vdd}
Vinlo inlo 0 0
Vinhi inhi 0 {vdd}
Voutlo outlo 0 dc {vdd/2} ac 1
Vouthi outhi 0 dc {vdd/2} ac 1
Vrecv recv 0 dc {vdd/2} ac 1
@INSTANCES@

.control
op
wrdata @DC_DATA@ i(voutlo) i(vouthi)
ac lin 1 @FREQUENCY@ @FREQUENCY@
wrdata @AC_DATA@ i(voutlo) i(vouthi) i(vrecv)
.endc
.end
