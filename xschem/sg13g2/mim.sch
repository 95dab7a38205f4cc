v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {MIM capacitor on SG13G2: one cap_cmim plate C, top plate (c0) on TOP, Metal5 bottom plate (c1) on BOT} 0 -520 0 0 0.5 0.5 {}
T {The plate's width and length come from the primitive parameters at netlist time (make netlists)} 0 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -220 -400 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -220 -370 0 0 {name=p2 lab=BOT}
C {devices/code_shown.sym} -240 -160 0 0 {name=PARAMS only_toplevel=false value="* set from the primitive parameters at netlist time"}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C
model=cap_cmim
w=\{w\}
l=\{l\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_C_c0 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_C_c1 lab=BOT}
