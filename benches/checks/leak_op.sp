rectifier3 discharge current at an operating point from a given latch state

* state 1 starts every stage latched with a high, state 0 starts every stage symmetric
.param state = 1
.param o1 = {vdd/3}
.param o2 = {2*vdd/3}
.param a1 = {state > 0 ? o1 : o1/2}
.param b1 = {state > 0 ? 0 : o1/2}
.param a2 = {state > 0 ? o2 : (o1 + o2)/2}
.param b2 = {state > 0 ? o1 : (o1 + o2)/2}
.param a3 = {state > 0 ? vdd : (o2 + vdd)/2}
.param b3 = {state > 0 ? o2 : (o2 + vdd)/2}

Xdut rfp rfn out vss rectifier3
Vss vss 0 0
Vp rfp vss 0
Vn rfn vss 0
Vheld out vss {vdd}
.nodeset v(xdut.o1)={o1} v(xdut.o2)={o2} v(xdut.a1)={a1} v(xdut.b1)={b1}
+ v(xdut.a2)={a2} v(xdut.b2)={b2} v(xdut.a3)={a3} v(xdut.b3)={b3}

.control
set num_threads = 1
op
let idis = -1e9*i(vheld)
let ab1 = v(xdut.a1) - v(xdut.b1)
let ab2 = v(xdut.a2) - v(xdut.b2)
let ab3 = v(xdut.a3) - v(xdut.b3)
print idis ab1 ab2 ab3
.endc
.end
