* RELIQ terminated AC run of net @NET@, @MODEL@ model

* One copy of the net for each output edge: an AC 1 V source behind the driver's resistance
* of that edge, a 0 V source that senses the current into the driver pin, and the receiver's
* pin capacitance at every sink.
.include @NET_FILE@
@COPIES@

.control
set appendwrite
@ANALYSES@
.endc
.end
