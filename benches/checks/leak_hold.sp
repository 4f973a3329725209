rectifier3 drive-off hold restarted from the leak deck's state at the switch-off

* The check runs this on the circuit of benches/leak.sp with the drive off and out held at vdd
* (amplitude = 0, op_mode = 1). restart.sp, which the check writes into the run folder, gives
* every node of the switch-off state as .ic and a pacing source.
.param hold_ms = 128
.param drift_step_ns = 1000
.param pulse_step_ns = 2
.param pulse_us = 20
.param switch_step_ps = 50
.param switch_ns = 2
.csparam hold_ms = {hold_ms}
.csparam drift_step_ns = {drift_step_ns}
.include restart.sp

* The restart runs without uic. Its operating point holds every node at its .ic value and
* solves only the models' internal nodes, which .ic cannot reach and which would otherwise
* start at 0 V and disturb o1 and o2 by tens of millivolts.
.control
set num_threads = 1
set filetype = ascii
let hold_stop = hold_ms*1m
let drift_step = drift_step_ns*1n
tran $&drift_step $&hold_stop 0 $&drift_step
let current = -i(vheld)
write hold.raw current v(xdut.o1) v(xdut.o2) v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3)
.endc
.end
