rectifier3 at half drive into 100 kOhm

* drive, load, precharge and windows
.param amplitude = 0.15
.param frequency = 900e6
.param rload = 100k
.param precharge = 0
.param precharge_ns = 2
.param step = 50p
.param cycles = 990
.param window = 60
.csparam frequency = {frequency}
.csparam rload = {rload}
.csparam step = {step}
.csparam cycles = {cycles}
.csparam window = {window}

Xdut rfp rfn out vss rectifier3
Vss vss 0 0
Vp rfp vss sin(0 {amplitude} {frequency} 0 0 0)
Vn rfn vss sin(0 {amplitude} {frequency} 0 0 180)
Rload out vss {rload}

* all nodes start at 0 V, below the steady output, held there until precharge_ns
Vcharge charge 0 pwl(0 1 {precharge_ns*1n} 1 {precharge_ns*1n+10p} 0)
Vout_pre out_pre 0 {precharge}
Vo2_pre o2_pre 0 {precharge*2/3}
Vo1_pre o1_pre 0 {precharge/3}
Sout out out_pre charge 0 precharge_switch
So2 xdut.o2 o2_pre charge 0 precharge_switch
So1 xdut.o1 o1_pre charge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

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
meas tran pload_before avg pload from=$&t1 to=$&t2
meas tran psource_last avg psource from=$&t2 to=$&t3
meas tran psource_before avg psource from=$&t1 to=$&t2
meas tran o1_last avg v(xdut.o1) from=$&t2 to=$&t3
meas tran o1_before avg v(xdut.o1) from=$&t1 to=$&t2
meas tran o2_last avg v(xdut.o2) from=$&t2 to=$&t3
meas tran o2_before avg v(xdut.o2) from=$&t1 to=$&t2

let vout = vout_last
let pce = 100*pload_last/psource_last
let pin = 1e6*psource_last
let o1 = o1_last
let o2 = o2_last
let vout_change = 1000*abs(vout_last - vout_before)
let o1_change = 1000*abs(o1_last - o1_before)
let o2_change = 1000*abs(o2_last - o2_before)
let pce_change = abs(pce - 100*pload_before/psource_before)
print vout pce pin o1 o2 vout_change o1_change o2_change pce_change
.endc
.end
