rectifier3 discharge current at the operating point of a given latch state

* The check runs this on the circuit of benches/leak.sp with the drive off, out held at vdd
* (op_mode = 1) and the start_ parameters of its nodeset set to the state to begin from. It is
* one operating point of the leak deck's own loop.
.control
set num_threads = 1
op
let idis = -1e9*i(vheld)
print idis
.endc
.end
