v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 740 -320 700 -320 {lab=rfp}
N 740 -280 700 -280 {lab=rfn}
N 900 -300 1100 -300 {lab=out}
N 820 -240 820 -200 {lab=vss}
N 820 -200 1100 -200 {lab=vss}
N 980 -240 980 -200 {lab=vss}
N 1060 -240 1060 -200 {lab=vss}
C {rectifier3.sym} 820 -300 0 0 {name=x1}
C {devices/vsource.sym} 0 -290 0 0 {name=Vss value=0}
C {devices/vsource.sym} 160 -290 0 0 {name=Vp value="sin(0 0.3 900meg 0 0 0)"}
C {devices/vsource.sym} 400 -290 0 0 {name=Vn value="sin(0 0.3 900meg 0 0 180)"}
C {devices/res.sym} 980 -270 0 0 {name=Rload value=100k m=1}
C {devices/capa.sym} 1060 -270 0 0 {name=Cload value=100p m=1}
C {devices/gnd.sym} 0 -260 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 0 -320 0 0 {name=p1 lab=vss}
C {devices/lab_pin.sym} 160 -320 0 0 {name=p2 lab=rfp}
C {devices/lab_pin.sym} 160 -260 0 0 {name=p3 lab=vss}
C {devices/lab_pin.sym} 400 -320 0 0 {name=p4 lab=rfn}
C {devices/lab_pin.sym} 400 -260 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} 700 -320 0 0 {name=p6 lab=rfp}
C {devices/lab_pin.sym} 700 -280 0 0 {name=p7 lab=rfn}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=p8 lab=out}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=p9 lab=vss}
C {devices/code_shown.sym} 0 -140 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.temp 27
.include $::RECTIFIER3_NETLIST
"}
C {devices/code_shown.sym} 700 -140 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads = 1
tran 50p 500n
meas tran vout find v(out) at=500n
print vout
.endc
"}
