* RELIQ y-parameters of net @NET@, @MODEL@ model

* One copy of the net for each driven port: that port has an AC 1 V source, every
* other port a 0 V source, and the source currents give one column of Y.
.include @NET_FILE@
@COPIES@

.control
set appendwrite
@ANALYSES@
.endc
.end
