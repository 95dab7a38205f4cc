v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Simple PMOS current mirror on SG13G2: reference R diode-connected on IN, output O on OUT, two dummies D on VDD} 0 -520 0 0 0.5 0.5 {}
T {Finger counts and sizes come from the primitive parameters at netlist time (make netlists), and each instance is expanded to one per finger} 0 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -220 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -220 -370 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -220 -340 0 0 {name=p3 lab=VDD}
C {devices/code_shown.sym} -240 -160 0 0 {name=PARAMS only_toplevel=false value="* set from the primitive parameters at netlist time"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=R
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_R_d lab=IN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_R_g lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_R_s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_R_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=O
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_O_d lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_O_g lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_O_s lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_O_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=D
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_D_d lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_D_g lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_D_s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_D_b lab=VDD}
