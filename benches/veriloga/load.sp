rectifier3 model at full drive into a load resistor

* The model comes from the osdi line of the .spiceinit that python -m alevolt.veriloga writes beside the run.

* drive, corner, load and windows
.param amplitude = 0.3
.param frequency = 900e6
.param corner = 0
.param rload = 100k
.param step = 50p
.param cycles = 2700
.param window = 60
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam rload = {rload}
.csparam step = {step}
.csparam cycles = {cycles}
.csparam window = {window}

.model rectifier3_model rectifier3
Ndut rfp rfn out vss rectifier3_model corner={corner}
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

* fundamental of the differential drive current, as in benches/dc.sp
let idrive = (i(vn) - i(vp))/2
let omega = 2*pi*frequency
let in_phase = idrive*sin(omega*time)
let quadrature = idrive*cos(omega*time)
meas tran conductance_part avg in_phase from=$&t2 to=$&t3
meas tran susceptance_part avg quadrature from=$&t2 to=$&t3
let rin = 1e-3*2*amplitude/(2*conductance_part)
let cin = 1e15*2*susceptance_part/(2*amplitude*omega)
print vout vout_change pin pce rin cin
.endc
.end
