sg13_lv_nmos and sg13_lv_pmos transfer curves in saturation for the device table

* One device of each kind, 1 um wide, with its bulk at 0 V, its source at vsb from the bulk
* (below it for the PMOS) and its drain vds beyond the source. The gate is swept from the source.
* The swept source also carries the small signal of the gate capacitance run and the ramp of the
* gate charge run.
.param length = 0.3
.param width = 1
.param vds = 1.2
.param vsb = 0
.param sweep = 0

Xn dn gn sn 0 sg13_lv_nmos w={width*1e-6} l={length*1e-6} ng=1
Vdn dn sn {vds}
Vsn sn 0 {vsb}
Egn gn sn sweep 0 1

Xp dp gp sp 0 sg13_lv_pmos w={width*1e-6} l={length*1e-6} ng=1
Vdp sp dp {vds}
Vsp 0 sp {vsb}
Egp sp gp sweep 0 1

Vsweep sweep 0 dc 0 ac 1 pwl(0 0 12n 1.2)

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 8
foreach source_bulk 0 0.3 0.6 0.9 1.2
  alterparam vsb = $source_bulk
  reset
  dc Vsweep 0 1.2 0.005
  let nmos = -i(vdn)
  let pmos = -i(vdp)
  wrdata curves_$source_bulk nmos pmos
  destroy all
end

* gate capacitance at 1 MHz with the gate at 1.2 V and the source on the bulk
alterparam vsb = 0
reset
alter vsweep dc = 1.2
ac lin 1 1meg 1meg
let gate_nmos = -imag(i(egn))/(2*pi*1e6)
let gate_pmos = -imag(i(egp))/(2*pi*1e6)
print gate_nmos gate_pmos
destroy all

* gate charge over a ramp of the gate with the source, drain and bulk at 0 V
* The model is quasi-static, so the charge does not depend on the ramp's rate, and the ramp is short so
* that the gates' tunnelling current adds under 0.1 % to the integrated charge.
alterparam vds = 0
alterparam vsb = 0
reset
tran 10p 12n 0 10p
let gate = v(sweep)
let nmos = -integ(i(egn))
let pmos = -integ(i(egp))
wrdata gate_charge gate nmos pmos
.endc
.end
