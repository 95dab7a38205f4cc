v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Ratioed pair on SG13G2: devices A and B share the source S, two dummies D sit on VSS} 0 -520 0 0 0.5 0.5 {}
T {Finger counts and sizes come from the primitive parameters at netlist time (make netlists), and each instance is expanded to one per finger} 0 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=GB}
C {devices/iopin.sym} -220 -340 0 0 {name=p3 lab=DA}
C {devices/iopin.sym} -220 -310 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} -220 -280 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -220 -250 0 0 {name=p6 lab=VSS}
C {devices/code_shown.sym} -240 -160 0 0 {name=PARAMS only_toplevel=false value="* set from the primitive parameters at netlist time"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=A
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_A_d lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_A_g lab=GA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_A_s lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_A_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=B
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_B_d lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_B_g lab=GB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_B_s lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_B_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=D
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_D_d lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_D_g lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_D_s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_D_b lab=VSS}
