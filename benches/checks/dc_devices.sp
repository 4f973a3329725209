rectifier3 switches over the last cycle of the dc bench, for the lookup's check

* The check runs this on the circuit of benches/dc.sp. devices.sp, which the check writes into the
* run folder, saves the terminals and the channel current of every switch.
.include devices.sp

.control
set num_threads = 1
set filetype = ascii
* The bench's 50 ps step gives 22 points a cycle, too few to sample a switch's current at 32
* phases, so this run takes 128 points a cycle.
let period = 1/frequency
let stop = cycles*period
let fine = period/128
let start = stop - period - 2*fine
tran $&fine $&stop $&start $&fine
write devices.raw
.endc
.end
