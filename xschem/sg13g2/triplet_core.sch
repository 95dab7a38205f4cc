v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Triplet core on SG13G2: three source-coupled pairs, neutralisers and tail mirrors} 0 -520 0 0 0.5 0.5 {}
T {Finger counts and sizes come from design/triplet_sg13g2.toml at netlist time (make netlists); one instance a finger group} 0 -480 0 0 0.3 0.3 {}
T {Outer pairs: M1A and M3B are ratio x Wu wide, M1B and M3A Wu} 0 -120 0 0 0.25 0.25 {}
T {Inner pair, cross-coupled: M2A drives OUTN, M2B drives OUTP} 480 -120 0 0 0.25 0.25 {}
T {Neutralisers, held off: gate on one input, drain and source on the opposite output} 480 -360 0 0 0.25 0.25 {}
T {Tail mirrors: I1 and I3 from the IB13 diode, I2 from the IB2 diode} 0 200 0 0 0.25 0.25 {}
T {Guard rings: every bulk and the p-tap ring on VSS; the n-well ring alone on VDD} 0 560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -220 -330 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -220 -300 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=IB13}
C {devices/ipin.sym} -200 -230 0 0 {name=p6 lab=IB2}
C {devices/iopin.sym} -220 -190 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -220 -160 0 0 {name=p8 lab=VSS}
C {devices/code_shown.sym} -240 40 0 0 {name=PARAMS only_toplevel=false value="* set from the parameter file at netlist time"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A
l=\{l\}
w=\{wf*go\}
ng=\{go\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1A_d lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1A_g lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1A_s lab=S1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1A_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1B
l=\{l\}
w=\{wf*go\}
ng=\{go\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_M1B_d lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_M1B_g lab=INN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_M1B_s lab=S1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_M1B_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M2A
l=\{l\}
w=\{wf*gi\}
ng=\{gi\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l_M2A_d lab=OUTN}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_M2A_g lab=INP}
C {devices/lab_pin.sym} 500 30 0 1 {name=l_M2A_s lab=S2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_M2A_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M2B
l=\{l\}
w=\{wf*gi\}
ng=\{gi\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l_M2B_d lab=OUTP}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_M2B_g lab=INN}
C {devices/lab_pin.sym} 700 30 0 1 {name=l_M2B_s lab=S2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l_M2B_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3A
l=\{l\}
w=\{wf*go\}
ng=\{go\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l_M3A_d lab=OUTP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_M3A_g lab=INP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l_M3A_s lab=S3}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_M3A_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M3B
l=\{l\}
w=\{wf*go\}
ng=\{go\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l_M3B_d lab=OUTN}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_M3B_g lab=INN}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l_M3B_s lab=S3}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l_M3B_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=MNA
l=\{l\}
w=\{wf*gn\}
ng=\{gn\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l_MNA_d lab=OUTN}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l_MNA_g lab=INP}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l_MNA_s lab=OUTN}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l_MNA_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=MNB
l=\{l\}
w=\{wf*gn\}
ng=\{gn\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l_MNB_d lab=OUTP}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l_MNB_g lab=INN}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l_MNB_s lab=OUTP}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l_MNB_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MT1
l=\{lt\}
w=\{wt*g13\}
ng=\{g13\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_MT1_d lab=S1}
C {devices/lab_pin.sym} 80 320 0 0 {name=l_MT1_g lab=IB13}
C {devices/lab_pin.sym} 120 350 0 1 {name=l_MT1_s lab=VSS}
C {devices/lab_pin.sym} 120 320 0 1 {name=l_MT1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=MT2
l=\{lt\}
w=\{wt*g2\}
ng=\{g2\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 1 {name=l_MT2_d lab=S2}
C {devices/lab_pin.sym} 560 320 0 0 {name=l_MT2_g lab=IB2}
C {devices/lab_pin.sym} 600 350 0 1 {name=l_MT2_s lab=VSS}
C {devices/lab_pin.sym} 600 320 0 1 {name=l_MT2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 320 0 0 {name=MT3
l=\{lt\}
w=\{wt*g13\}
ng=\{g13\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l_MT3_d lab=S3}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l_MT3_g lab=IB13}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l_MT3_s lab=VSS}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l_MT3_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MD13
l=\{lt\}
w=\{wt*gd\}
ng=\{gd\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l_MD13_d lab=IB13}
C {devices/lab_pin.sym} 80 460 0 0 {name=l_MD13_g lab=IB13}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_MD13_s lab=VSS}
C {devices/lab_pin.sym} 120 460 0 1 {name=l_MD13_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 460 0 0 {name=MD2
l=\{lt\}
w=\{wt*gd\}
ng=\{gd\}
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 600 430 0 1 {name=l_MD2_d lab=IB2}
C {devices/lab_pin.sym} 560 460 0 0 {name=l_MD2_g lab=IB2}
C {devices/lab_pin.sym} 600 490 0 1 {name=l_MD2_s lab=VSS}
C {devices/lab_pin.sym} 600 460 0 1 {name=l_MD2_b lab=VSS}
