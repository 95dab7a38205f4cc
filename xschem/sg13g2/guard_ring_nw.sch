v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Guard ring with n-well ring on SG13G2: p-tap ring on VSS, n-well ring on VDD, around one witness device W} 0 -520 0 0 0.5 0.5 {}
T {The rings are drawn in the layout only. W gives LVS a body terminal, and its bulk reaches VSS through the substrate} 0 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -220 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -220 -340 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -220 -310 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -220 -280 0 0 {name=p5 lab=VDD}
C {devices/code_shown.sym} -240 -160 0 0 {name=PARAMS only_toplevel=false value="* set from the primitive parameters at netlist time"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=W
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_W_d lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_W_g lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_W_s lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_W_b lab=VSS}
