rectifier3 at full drive into 100 kOhm

* drive, load, precharge and windows
.param amplitude = 0.3
.param frequency = 900e6
.param rload = 100k
.param precharge = 0.8
.param precharge_ns = 2
.param step = 50p
.param cycles = 990
.param window = 60
.param hold = 0
.param hold_on = 0
.param raw = 0
.csparam frequency = {frequency}
.csparam rload = {rload}
.csparam step = {step}
.csparam cycles = {cycles}
.csparam window = {window}
.csparam amplitude = {amplitude}
.csparam raw = {raw}

Xdut rfp rfn out vss rectifier3
Vss vss 0 0
Vp rfp vss sin(0 {amplitude} {frequency} 0 0 0)
Vn rfn vss sin(0 {amplitude} {frequency} 0 0 180)
Rload out vss {rload}

* fixed precharge, released after precharge_ns
Vcharge charge 0 pwl(0 1 {precharge_ns*1n} 1 {precharge_ns*1n+10p} 0)
Vout_pre out_pre 0 {precharge}
Vo2_pre o2_pre 0 {precharge*2/3}
Vo1_pre o1_pre 0 {precharge/3}
Sout out out_pre charge 0 precharge_switch
So2 xdut.o2 o2_pre charge 0 precharge_switch
So1 xdut.o1 o1_pre charge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* output held at a fixed voltage for the load line, off unless hold_on = 1
Vhold_on hold_switch 0 {hold_on}
Vhold held 0 {hold}
Shold out held hold_switch 0 precharge_switch

* Settling goals of every run: each of vout, o1 and o2 moves by at most settle_mv and settle_share
* of its value between the last two windows, and PCE by at most settle_points. A run that misses
* them runs again from the same start, retries times at most, each time with retry_factor times the
* cycles of the run before.
.param settle_mv = 2
.param settle_share = 0.005
.param settle_points = 0.5
.param retry_factor = 3
.param retries = 1
.csparam settle_mv = {settle_mv}
.csparam settle_share = {settle_share}
.csparam settle_points = {settle_points}
.csparam retry_factor = {retry_factor}
.csparam retries = {retries}

.control
set num_threads = 1
save all @rload[i]
setplot const
let period = 1/frequency
let omega = 2*pi*frequency
let state = vector(3)*0
let state[1] = cycles

* state[0] is 1 once a run has settled or no retry is left, state[1] the cycles of the next run and
* state[2] the runs made
dowhile const.state[0] eq 0
  let stop = const.state[1]*const.period
  tran $&step $&stop 0 $&step

  * windows of whole cycles at the end of the run
  let t3 = stop
  let t2 = stop - window*const.period
  let t1 = stop - 2*window*const.period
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
  meas tran ihold_last avg i(vhold) from=$&t2 to=$&t3

  let pce = 100*pload_last/psource_last
  let vout_change = 1000*abs(vout_last - vout_before)
  let o1_change = 1000*abs(o1_last - o1_before)
  let o2_change = 1000*abs(o2_last - o2_before)
  let pce_change = abs(pce - 100*pload_before/psource_before)

  * each node's move as a share of its goal, the smaller of settle_mv and settle_share of its value
  let share_mv = 1000*settle_share*abs(vout_last)
  let vout_settling = 100*vout_change/(settle_mv*(settle_mv le share_mv) + share_mv*(settle_mv gt share_mv) + 1e-12)
  let share_mv = 1000*settle_share*abs(o1_last)
  let o1_settling = 100*o1_change/(settle_mv*(settle_mv le share_mv) + share_mv*(settle_mv gt share_mv) + 1e-12)
  let share_mv = 1000*settle_share*abs(o2_last)
  let o2_settling = 100*o2_change/(settle_mv*(settle_mv le share_mv) + share_mv*(settle_mv gt share_mv) + 1e-12)
  let moved = (vout_settling gt 100) + (o1_settling gt 100) + (o2_settling gt 100) + (pce_change gt settle_points)
  let cycles_run = const.state[1]
  let state[2] = const.state[2] + 1
  if moved eq 0 or const.state[2] gt retries
    let state[0] = 1
  else
    let state[1] = retry_factor*const.state[1]
  end
end

* waveform for the checks beside signoff, off in sign-off runs
if raw > 0
  set filetype = ascii
  write dc.raw v(out) v(rfp) v(rfn) i(vp) i(vn) @rload[i]
end

* fundamental of the differential drive current
let idrive = (i(vn) - i(vp))/2
let in_phase = idrive*sin(const.omega*time)
let quadrature = idrive*cos(const.omega*time)
meas tran conductance_part avg in_phase from=$&t2 to=$&t3
meas tran susceptance_part avg quadrature from=$&t2 to=$&t3

let vout = vout_last
let o1 = o1_last
let o2 = o2_last
let pin = 1e6*psource_last
let rin = 1e-3*2*amplitude/(2*conductance_part)
let cin = 1e15*2*susceptance_part/(2*amplitude*const.omega)
let gain1 = o1_last
let gain2 = o2_last - o1_last
let gain3 = vout_last - o2_last
let iout = 1e6*(ihold_last + vout_last/rload)
print vout pce pin rin cin gain1 gain2 gain3 o1 o2 iout vout_change o1_change o2_change pce_change
print vout_settling o1_settling o2_settling cycles_run
.endc
.end
