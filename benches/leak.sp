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

Xdut rfp rfn out vss rectifier3
Vss vss 0 0

* The drive stops after a whole count of cycles, where the sinusoid is at zero.
Bp rfp vss v = {amplitude}*sin(2*pi*{frequency}*time)*(time < {drive_cycles/frequency} ? 1 : 0)
Bn rfn vss v = -{amplitude}*sin(2*pi*{frequency}*time)*(time < {drive_cycles/frequency} ? 1 : 0)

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
compose ab values $&ab1 $&ab2 $&ab3
let ab_min = vecmin(abs(ab))
let ab_max = vecmax(abs(ab))
print ab_min ab_max

* The stages regenerate over microseconds with a current peak that the 50 ps step
* cannot follow to its end, so operating points finish the latched state. The
* direction of a weak stage is read from a few millivolts, and the operating point
* depends on where o1 and o2 start, so idis is the largest current over all eight
* directions, from o1 and o2 at their end values (start 1) and at thirds of vdd
* (start 2). Each operating point starts with no plot left, so one that fails leaves
* no current behind, and idis is printed only when all 16 have given one.
set o1_found = "$&o1_end"
set o2_found = "$&o2_end"
set sign1 = "$&ab1"
set sign2 = "$&ab2"
set sign3 = "$&ab3"
set supply_value = "$&supply"
set idis_value = -1e30
set idis_least_value = 1e30
set idis_found_value = -1e30
set points = 0
alterparam op_mode = 1
foreach start 1 2
  if $start = 1
    set o1_value = $o1_found
    set o2_value = $o2_found
  else
    let third = $supply_value/3
    let two_thirds = 2*$supply_value/3
    set o1_value = "$&third"
    set o2_value = "$&two_thirds"
  end
  alterparam start_o1 = $o1_value
  alterparam start_o2 = $o2_value
  foreach d1 1 -1
    foreach d2 1 -1
      foreach d3 1 -1
        if $d1 > 0
          alterparam start_a1 = $o1_value
          alterparam start_b1 = 0
        else
          alterparam start_a1 = 0
          alterparam start_b1 = $o1_value
        end
        if $d2 > 0
          alterparam start_a2 = $o2_value
          alterparam start_b2 = $o1_value
        else
          alterparam start_a2 = $o1_value
          alterparam start_b2 = $o2_value
        end
        if $d3 > 0
          alterparam start_a3 = $supply_value
          alterparam start_b3 = $o2_value
        else
          alterparam start_a3 = $o2_value
          alterparam start_b3 = $supply_value
        end
        destroy all
        reset
        op
        let current = -1e9*i(vheld)
        let counted = $points + 1 + 0*current
        set points = "$&counted"
        if current > $idis_value
          set idis_value = "$&current"
        end
        if current < $idis_least_value
          set idis_least_value = "$&current"
        end
        if $start = 1
          if ($d1*($sign1) > 0) & ($d2*($sign2) > 0) & ($d3*($sign3) > 0)
            set idis_found_value = "$&current"
          end
        end
      end
    end
  end
end
if $points = 16
  let idis = $idis_value
  let idis_least = $idis_least_value
  print idis idis_least
end
if $idis_found_value > -1e29
  let idis_found = $idis_found_value
  print idis_found
end
.endc
.end
