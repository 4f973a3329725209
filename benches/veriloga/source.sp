rectifier3 model at full drive through a source resistance into a load resistor

* The model comes from the osdi line of the .spiceinit that python -m alevolt.veriloga writes beside the run.

* drive, source resistance in total, corner, load and windows
.param amplitude = 0.3
.param rsource = 550
.param frequency = 900e6
.param corner = 0
.param rload = 100k
.param step = 50p
.param cycles = 2700
.param window = 60
.csparam frequency = {frequency}
.csparam rload = {rload}
.csparam step = {step}
.csparam cycles = {cycles}
.csparam window = {window}

.model rectifier3_model rectifier3
Ndut cell_p cell_n out vss rectifier3_model corner={corner}
Rsource_p rfp cell_p {rsource/2}
Rsource_n rfn cell_n {rsource/2}
Vss vss 0 0
Vp rfp vss sin(0 {amplitude} {frequency} 0 0 0)
Vn rfn vss sin(0 {amplitude} {frequency} 0 0 180)
Rload out vss {rload}

.control
set num_threads = 1
let period = 1/frequency
let stop = cycles*period
tran $&step $&stop 0 $&step

* windows of whole cycles at the end of the run
let t3 = stop
let t2 = stop - window*period
let t1 = stop - 2*window*period
let pload = v(out)*v(out)/rload
let psource = -v(rfp)*i(vp) - v(rfn)*i(vn)
meas tran vout_last avg v(out) from=$&t2 to=$&t3
meas tran vout_before avg v(out) from=$&t1 to=$&t2
meas tran pload_last avg pload from=$&t2 to=$&t3
meas tran pin avg psource from=$&t2 to=$&t3
let vout = vout_last
let vout_change = 1000*abs(vout_last - vout_before)
let pce = 100*pload_last/pin
print vout vout_change pin pce
.endc
.end
