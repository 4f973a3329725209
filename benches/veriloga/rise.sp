rectifier3 model rising from 0 V into 100 pF in parallel with 100 kOhm

* The model comes from the osdi line of the .spiceinit that python -m alevolt.veriloga writes beside the run.

* drive, corner, load, precharge of the level run, windows and limits
.param amplitude = 0.3
.param frequency = 900e6
.param corner = 0
.param rload = 100k
.param cload = 100p
.param precharge = 1.8
.param precharge_ns = 2
.param step = 50p
.param level_cycles = 1350
.param window = 60
.param settle_mv = 2
.param fraction = 0.9
.param stop_us = 60
.csparam frequency = {frequency}
.csparam cload = {cload}
.csparam step = {step}
.csparam level_cycles = {level_cycles}
.csparam window = {window}
.csparam settle_mv = {settle_mv}
.csparam fraction = {fraction}
.csparam stop_us = {stop_us}

.model rectifier3_model rectifier3
Ndut rfp rfn out vss rectifier3_model corner={corner}
Vss vss 0 0
Vp rfp vss sin(0 {amplitude} {frequency} 0 0 0)
Vn rfn vss sin(0 {amplitude} {frequency} 0 0 180)
Rload out vss {rload}
* 1 fF in the level run, cload in the rise run
Cload out vss 1f

* The level run starts above any steady output, so an unsettled level reads high and t90 long.
Vcharge charge 0 pwl(0 1 {precharge_ns*1n} 1 {precharge_ns*1n+10p} 0)
Vout_pre out_pre 0 {precharge}
Sout out out_pre charge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
set num_threads = 1
let period = 1/frequency

* level run
let stop = level_cycles*period
tran $&step $&stop 0 $&step
let t3 = stop
let t2 = stop - window*period
let t1 = stop - 2*window*period
meas tran level_last avg v(out) from=$&t2 to=$&t3
meas tran level_before avg v(out) from=$&t1 to=$&t2
let level = level_last
let level_change = 1000*abs(level_last - level_before)
print level level_change
if level_change > settle_mv
  echo "level run not settled: no t90"
else
  * Shell variables outlive the level run's plot, which vectors do not.
  let threshold = fraction*level
  set threshold = $&threshold

  * rise run from all nodes at 0 V
  reset
  alter cload = $&cload
  alter @vout_pre[dc] = 0
  let limit = stop_us*1u
  stop when v(out) > $threshold
  tran $&step $&limit 0 $&step
  meas tran t90_seconds when v(out)=$threshold rise=1
  let t90 = 1e6*t90_seconds
  print t90
end
.endc
.end
