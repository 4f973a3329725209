rectifier3 state of the leak deck at the switch-off

* The check runs this control section on the circuit of benches/leak.sp as it stands, so the
* drive phase is the leak deck's own. Only the last points are kept, and every node is written.
.control
set num_threads = 1
set filetype = ascii
let t_off = drive_cycles/frequency
let t_kept = t_off - 2*step
tran $&step $&t_off $&t_kept $&step
write switch_off.raw
.endc
.end
