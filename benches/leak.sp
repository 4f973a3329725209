rectifier3 discharge current with the drive switched off and out held at vdd

* drive, precharge, switch-off and the window that reads the latch direction
.param amplitude = 0.3
.param frequency = 900e6
.param rload = 100k
.param precharge = 0.8
.param precharge_ns = 2
.param step = 50p
.param drive_cycles = 450
.param wait_ns = 1000
.param window_ns = 100
.csparam frequency = {frequency}
.csparam step = {step}
.csparam drive_cycles = {drive_cycles}
.csparam wait_ns = {wait_ns}
.csparam window_ns = {window_ns}
.csparam supply = {vdd}

* set by the control section for the final operating point
.param op_mode = 0
.param start_o1 = 0
.param start_o2 = 0
.param start_a1 = 0
.param start_b1 = 0
.param start_a2 = 0
.param start_b2 = 0
.param start_a3 = 0
.param start_b3 = 0

* Kick and bounds of the resting test, which only the last part of the control section sets.
* Stages 1 and 2 of most points sit near balance at ff_hot and regenerate over hundreds of
* microseconds, moving less than 10 mV in rest_us, while a saddle's stages reach the rails
* within a few microseconds. rest_mv lies between the two.
.param kick_on = 0
.param kick_mv = 1
.param kick_ns = 1
.param rest_us = 20
.param rest_step_ns = 10
.param rest_mv = 50
.param rest_share = 0.25
.param rest_tries = 4
.csparam kick_ns = {kick_ns}
.csparam rest_us = {rest_us}
.csparam rest_step_ns = {rest_step_ns}
.csparam rest_mv = {rest_mv}
.csparam rest_share = {rest_share}
.csparam rest_tries = {rest_tries}

Xdut rfp rfn out vss rectifier3
Vss vss 0 0

* The drive stops after a whole count of cycles, where the sinusoid is at zero. The kick is a
* step of the drive terminals in opposite senses, which only the resting test sets.
Vkick kick 0 pwl(0 0 {kick_ns*1n} 0 {kick_ns*1n+100p} {kick_on*kick_mv*1m})
Bp rfp vss v = {amplitude}*sin(2*pi*{frequency}*time)*(time < {drive_cycles/frequency} ? 1 : 0) + v(kick)
Bn rfn vss v = -{amplitude}*sin(2*pi*{frequency}*time)*(time < {drive_cycles/frequency} ? 1 : 0) - v(kick)

* load while running, out held at vdd once the drive is off
Voff_time off_time 0 pwl(0 0 {drive_cycles/frequency} 0 {drive_cycles/frequency+10p} 1)
Boff off 0 v = {op_mode} > 0 ? 1 : v(off_time)
Brun run 0 v = 1 - v(off)
Rload out loaded {rload}
Sload loaded vss run 0 bench_switch
Vheld held vss {vdd}
Shold out held off 0 bench_switch

* fixed precharge, released after precharge_ns
Vcharge_time charge_time 0 pwl(0 1 {precharge_ns*1n} 1 {precharge_ns*1n+10p} 0)
Bcharge charge 0 v = {op_mode} > 0 ? 0 : v(charge_time)
Vout_pre out_pre 0 {precharge}
Vo2_pre o2_pre 0 {precharge*2/3}
Vo1_pre o1_pre 0 {precharge/3}
Sout out out_pre charge 0 bench_switch
So2 xdut.o2 o2_pre charge 0 bench_switch
So1 xdut.o1 o1_pre charge 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* the latched state that the running rectifier fell into, for the final operating point
.nodeset v(xdut.o1)={start_o1} v(xdut.o2)={start_o2} v(xdut.a1)={start_a1} v(xdut.b1)={start_b1}
+ v(xdut.a2)={start_a2} v(xdut.b2)={start_b2} v(xdut.a3)={start_a3} v(xdut.b3)={start_b3}

.control
set num_threads = 1
setplot const
let ab = vector(3)*0
let found = vector(2)*0
let t_off = drive_cycles/frequency
let t2 = t_off + wait_ns*1n
let t1 = t2 - window_ns*1n

* running rectifier, then the drive switched off
tran $&step $&t2 0 $&step
let difference1 = v(xdut.a1) - v(xdut.b1)
let difference2 = v(xdut.a2) - v(xdut.b2)
let difference3 = v(xdut.a3) - v(xdut.b3)
meas tran ab1 avg difference1 from=$&t1 to=$&t2
meas tran ab2 avg difference2 from=$&t1 to=$&t2
meas tran ab3 avg difference3 from=$&t1 to=$&t2
meas tran o1_end avg v(xdut.o1) from=$&t1 to=$&t2
meas tran o2_end avg v(xdut.o2) from=$&t1 to=$&t2
let ab[0] = ab1
let ab[1] = ab2
let ab[2] = ab3
let found[0] = o1_end
let found[1] = o2_end

* weakest and strongest stage
let ab_min = vecmin(abs(const.ab))
let ab_max = vecmax(abs(const.ab))
print ab_min ab_max

* The stages regenerate over microseconds with a current peak that the 50 ps step
* cannot follow to its end, so operating points finish the latched state. The
* direction of a weak stage is read from a few millivolts, and the operating point
* depends on where o1 and o2 start, so the deck solves an operating point from each
* of the eight directions, from o1 and o2 at their end values (start 1) and at thirds
* of vdd (start 2). Points and their states live in the const plot, which destroy
* keeps, and each operating point starts with no other plot left, so one that fails
* leaves no current and is not counted as solved.
setplot const
let supply_value = supply

* i(vheld) flows into the held source, so the discharge is its negative, in nA
let nanoamps = -1e9
let point_current = vector(16)*0
let point_tests = vector(16)*0
let point_resting = vector(16)*0
let solved = 0
let found_index = -1
foreach node o1 o2 a1 b1 a2 b2 a3 b3
  let start_$node = vector(16)*0
  let op_$node = vector(16)*0
end

* starts of the 16 points
let index = 0
foreach start 1 2
  foreach d1 1 -1
    foreach d2 1 -1
      foreach d3 1 -1
        if $start = 1
          let o1_value = found[0]
          let o2_value = found[1]
          if ($d1*ab[0] > 0) & ($d2*ab[1] > 0) & ($d3*ab[2] > 0)
            let found_index = index
          end
        else
          let o1_value = supply_value/3
          let o2_value = 2*supply_value/3
        end
        let start_o1[index] = o1_value
        let start_o2[index] = o2_value
        if $d1 > 0
          let start_a1[index] = o1_value
        else
          let start_b1[index] = o1_value
        end
        if $d2 > 0
          let start_a2[index] = o2_value
          let start_b2[index] = o1_value
        else
          let start_a2[index] = o1_value
          let start_b2[index] = o2_value
        end
        if $d3 > 0
          let start_a3[index] = supply_value
          let start_b3[index] = o2_value
        else
          let start_a3[index] = o2_value
          let start_b3[index] = supply_value
        end
        let index = index + 1
      end
    end
  end
end

* A start reaches alterparam as text, which holds six digits, so each one is passed
* as whole steps of 10 uV and the fraction of a step.
alterparam op_mode = 1
alterparam amplitude = 0
set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach point $points
  foreach node o1 o2 a1 b1 a2 b2 a3 b3
    let whole = floor(1e5*const.start_{$node}[$point])
    let part = 1e5*const.start_{$node}[$point] - whole
    alterparam start_$node = {($&whole + $&part)*1e-5}
  end
  destroy all
  reset
  op
  let current = nanoamps*i(vheld)
  let const.point_current[$point] = current
  let const.solved[0] = const.solved + 1 + 0*current
  foreach node o1 o2 a1 b1 a2 b2 a3 b3
    let const.op_{$node}[$point] = v(xdut.$node)
  end
end

* Only a resting state counts. From the point of greatest current down, a transient of rest_us
* with the drive terminals stepped apart by kick_mv must leave every latch node within rest_mv
* and the current within rest_share of the point. A saddle between latched states passes the
* op but leaves it, and the point is then solved again from where the transient went. idis is
* printed only when every point was solved and the greatest rests within rest_tries transients
* of its own.
setplot const
alterparam kick_on = 1
let rest_stop = rest_us*1u
let rest_step = rest_step_ns*1n
let tests = 0
let moves = 0
let top = -1
let resting = 0
let exhausted = 0
dowhile (resting = 0) & (exhausted = 0)
  setplot const
  let greatest = vecmax(point_current)
  foreach point $points
    if point_current[$point] = greatest
      let top = $point
    end
  end
  set top_point = "$&top"
  if point_resting[$top_point] > 0
    let resting = 1
  else
    if point_tests[$top_point] >= rest_tries
      let exhausted = 1
    else
      foreach node o1 o2 a1 b1 a2 b2 a3 b3
        let whole = floor(1e5*start_{$node}[$top_point])
        let part = 1e5*start_{$node}[$top_point] - whole
        alterparam start_$node = {($&whole + $&part)*1e-5}
      end
      destroy all
      reset
      tran $&rest_step $&rest_stop 0 $&rest_step
      let last = length(time) - 1
      let end_current = nanoamps*i(vheld)[last]
      let point_value = const.point_current[$top_point]
      let largest_move = 0
      foreach node o1 o2 a1 b1 a2 b2 a3 b3
        let end_$node = v(xdut.$node)[last]
        let node_move = abs(end_$node - const.op_{$node}[$top_point])
        let largest_move = largest_move + (node_move - largest_move)*(node_move gt largest_move)
      end
      let moved = (abs(end_current - point_value) gt rest_share*abs(point_value)) + (largest_move gt rest_mv*1m)
      let move_mv = 1e3*largest_move
      echo "rest test of point $top_point: $&point_value nA to $&end_current nA, largest move $&move_mv mV"
      let const.tests[0] = const.tests + 1
      let const.point_tests[$top_point] = const.point_tests[$top_point] + 1
      if moved > 0
        let const.moves[0] = const.moves + 1
        foreach node o1 o2 a1 b1 a2 b2 a3 b3
          let const.start_{$node}[$top_point] = end_$node
        end
        foreach node o1 o2 a1 b1 a2 b2 a3 b3
          let whole = floor(1e5*end_$node)
          let part = 1e5*end_$node - whole
          alterparam start_$node = {($&whole + $&part)*1e-5}
        end
        destroy all
        reset
        op
        let const.point_current[$top_point] = nanoamps*i(vheld)
        foreach node o1 o2 a1 b1 a2 b2 a3 b3
          let const.op_{$node}[$top_point] = v(xdut.$node)
        end
      else
        let const.point_resting[$top_point] = 1
      end
    end
  end
end

setplot const
let rest_tests = tests
let rest_moves = moves
print rest_tests rest_moves
if (resting = 1) & (solved = 16)
  let idis = vecmax(point_current)
  let idis_least = vecmin(point_current)
  print idis idis_least
else
  echo no idis: solved $&solved of 16 points, resting $&resting
end
if found_index >= 0
  let idis_found = point_current[found_index]
  print idis_found
end
.endc
.end
