rectifier3 leak deck run on through the switch-off, against which the restart is judged

* The test runs this control section on the circuit of benches/leak.sp as it stands.
.param after_us = 2
.csparam after_us = {after_us}
.control
set num_threads = 1
set filetype = ascii
let t_off = drive_cycles/frequency
let t_stop = t_off + after_us*1u
tran $&step $&t_stop $&t_off $&step
let current = -i(vheld)
write continuous.raw current v(xdut.o1) v(xdut.o2)
.endc
.end
