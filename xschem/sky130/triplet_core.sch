v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Triplet core on SKY130: three source-coupled pairs, neutralisers and cascoded tail mirrors} 0 -520 0 0 0.5 0.5 {}
T {Finger counts and sizes come from design/triplet_sky130.toml at netlist time (make netlists); one instance a finger group, one a dummy finger} 0 -480 0 0 0.3 0.3 {}
T {Pair devices put their drains at the ends of each finger group; every other device its sources} 0 -450 0 0 0.25 0.25 {}
T {Outer pairs: M1A and M3B are ratio x Wu wide, M1B and M3A Wu} 0 -120 0 0 0.25 0.25 {}
T {Inner pair, cross-coupled: M2A drives OUTN, M2B drives OUTP} 480 -120 0 0 0.25 0.25 {}
T {Neutralisers, held off: gate on one input, drain and source on the opposite output} 480 -360 0 0 0.25 0.25 {}
T {Dummy fingers at the row ends, every terminal on VSS: MXO1, MXI, MXO3 (pair rows), MXN (neutraliser rows)} 0 80 0 0 0.25 0.25 {}
T {Tails: MT1 and MT3 mirror the IB13 reference, MT2 the IB2 one; the cascodes MC1, MC2, MC3 sit between each mirror and its source node, all three with their gates on IB13, so I2 depends on IB13 as well as on IB2} 0 220 0 0 0.25 0.25 {}
T {IB13 reference, self-biased wide-swing cascode: RB13 from the pin to VB13, MR13 (gate on the pin) from VB13 to X13, MD13 (gate on VB13) from X13 to VSS. IB2 reference: MR2 (gate on IB13) from the pin to X2, MD2 (gate on the pin) from X2 to VSS, so the I2 cascode bias does not move with the code} 1400 220 0 0 0.25 0.25 {}
T {Dummy fingers of the mirror rows: MXT13 (I1 and I3), MXT2 (I2)} 0 580 0 0 0.25 0.25 {}
T {Input capacitors (cap_mim_m3_1): pin c0 is the capm top plate, on S1 and S3; pin c1 is the metal3 bottom plate, on INP and INN, so that its substrate capacitance loads the driven input} 1400 -360 0 0 0.25 0.25 {}
T {Every bulk on VSS; VDD has no device} 0 680 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -220 -330 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -220 -300 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=IB13}
C {devices/ipin.sym} -200 -230 0 0 {name=p6 lab=IB2}
C {devices/iopin.sym} -220 -190 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -220 -160 0 0 {name=p8 lab=VSS}
C {devices/code_shown.sym} -240 40 0 0 {name=PARAMS only_toplevel=false value="* set from the parameter file at netlist time"}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A
L=\{l\}
W=\{wf*go\}
nf=\{go\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1A_d lab=OUTP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1A_g lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1A_s lab=S1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1A_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1B
L=\{l\}
W=\{wf*go\}
nf=\{go\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_M1B_d lab=OUTN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_M1B_g lab=INN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_M1B_s lab=S1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_M1B_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2A
L=\{l\}
W=\{wf*gi\}
nf=\{gi\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l_M2A_d lab=OUTN}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_M2A_g lab=INP}
C {devices/lab_pin.sym} 500 30 0 1 {name=l_M2A_s lab=S2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_M2A_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M2B
L=\{l\}
W=\{wf*gi\}
nf=\{gi\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l_M2B_d lab=OUTP}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_M2B_g lab=INN}
C {devices/lab_pin.sym} 700 30 0 1 {name=l_M2B_s lab=S2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l_M2B_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3A
L=\{l\}
W=\{wf*go\}
nf=\{go\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l_M3A_d lab=OUTP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_M3A_g lab=INP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l_M3A_s lab=S3}
C {devices/lab_pin.sym} 980 0 0 1 {name=l_M3A_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=M3B
L=\{l\}
W=\{wf*go\}
nf=\{go\}
mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'"
ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l_M3B_d lab=OUTN}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_M3B_g lab=INN}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l_M3B_s lab=S3}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l_M3B_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -240 0 0 {name=MNA
L=\{l\}
W=\{wf*gn\}
nf=\{gn\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l_MNA_d lab=OUTN}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l_MNA_g lab=INP}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l_MNA_s lab=OUTN}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l_MNA_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -240 0 0 {name=MNB
L=\{l\}
W=\{wf*gn\}
nf=\{gn\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l_MNB_d lab=OUTP}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l_MNB_g lab=INN}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l_MNB_s lab=OUTP}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l_MNB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MXO1
L=\{l\}
W=\{wf\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l_MXO1_d lab=VSS}
C {devices/lab_pin.sym} 80 140 0 0 {name=l_MXO1_g lab=VSS}
C {devices/lab_pin.sym} 120 170 0 1 {name=l_MXO1_s lab=VSS}
C {devices/lab_pin.sym} 120 140 0 1 {name=l_MXO1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 140 0 0 {name=MXI
L=\{l\}
W=\{wf\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 600 110 0 1 {name=l_MXI_d lab=VSS}
C {devices/lab_pin.sym} 560 140 0 0 {name=l_MXI_g lab=VSS}
C {devices/lab_pin.sym} 600 170 0 1 {name=l_MXI_s lab=VSS}
C {devices/lab_pin.sym} 600 140 0 1 {name=l_MXI_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 140 0 0 {name=MXO3
L=\{l\}
W=\{wf\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 110 0 1 {name=l_MXO3_d lab=VSS}
C {devices/lab_pin.sym} 1040 140 0 0 {name=l_MXO3_g lab=VSS}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l_MXO3_s lab=VSS}
C {devices/lab_pin.sym} 1080 140 0 1 {name=l_MXO3_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=MXN
L=\{l\}
W=\{wf\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l_MXN_d lab=VSS}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l_MXN_g lab=VSS}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l_MXN_s lab=VSS}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l_MXN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MC1
L=\{lc13\}
W=\{wc13*gc13\}
nf=\{gc13\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l_MC1_d lab=S1}
C {devices/lab_pin.sym} 80 320 0 0 {name=l_MC1_g lab=IB13}
C {devices/lab_pin.sym} 120 350 0 1 {name=l_MC1_s lab=T1}
C {devices/lab_pin.sym} 120 320 0 1 {name=l_MC1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MT1
L=\{lt\}
W=\{wt*g13\}
nf=\{g13\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l_MT1_d lab=T1}
C {devices/lab_pin.sym} 80 460 0 0 {name=l_MT1_g lab=VB13}
C {devices/lab_pin.sym} 120 490 0 1 {name=l_MT1_s lab=VSS}
C {devices/lab_pin.sym} 120 460 0 1 {name=l_MT1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 320 0 0 {name=MC2
L=\{lc2\}
W=\{wc2*gc2\}
nf=\{gc2\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 1 {name=l_MC2_d lab=S2}
C {devices/lab_pin.sym} 560 320 0 0 {name=l_MC2_g lab=IB13}
C {devices/lab_pin.sym} 600 350 0 1 {name=l_MC2_s lab=T2}
C {devices/lab_pin.sym} 600 320 0 1 {name=l_MC2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 460 0 0 {name=MT2
L=\{lt\}
W=\{wt*g2\}
nf=\{g2\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 600 430 0 1 {name=l_MT2_d lab=T2}
C {devices/lab_pin.sym} 560 460 0 0 {name=l_MT2_g lab=IB2}
C {devices/lab_pin.sym} 600 490 0 1 {name=l_MT2_s lab=VSS}
C {devices/lab_pin.sym} 600 460 0 1 {name=l_MT2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=MC3
L=\{lc13\}
W=\{wc13*gc13\}
nf=\{gc13\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l_MC3_d lab=S3}
C {devices/lab_pin.sym} 1040 320 0 0 {name=l_MC3_g lab=IB13}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l_MC3_s lab=T3}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l_MC3_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 460 0 0 {name=MT3
L=\{lt\}
W=\{wt*g13\}
nf=\{g13\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l_MT3_d lab=T3}
C {devices/lab_pin.sym} 1040 460 0 0 {name=l_MT3_g lab=VB13}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l_MT3_s lab=VSS}
C {devices/lab_pin.sym} 1080 460 0 1 {name=l_MT3_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MXT13
L=\{lt\}
W=\{wt\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 610 0 1 {name=l_MXT13_d lab=VSS}
C {devices/lab_pin.sym} 80 640 0 0 {name=l_MXT13_g lab=VSS}
C {devices/lab_pin.sym} 120 670 0 1 {name=l_MXT13_s lab=VSS}
C {devices/lab_pin.sym} 120 640 0 1 {name=l_MXT13_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 640 0 0 {name=MXT2
L=\{lt\}
W=\{wt\}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 600 610 0 1 {name=l_MXT2_d lab=VSS}
C {devices/lab_pin.sym} 560 640 0 0 {name=l_MXT2_g lab=VSS}
C {devices/lab_pin.sym} 600 670 0 1 {name=l_MXT2_s lab=VSS}
C {devices/lab_pin.sym} 600 640 0 1 {name=l_MXT2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 320 0 0 {name=RB13
L=\{lb13\}
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l_RB13_b lab=VSS}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l_RB13_p lab=IB13}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l_RB13_m lab=VB13}
C {sky130_fd_pr/nfet_01v8.sym} 1480 460 0 0 {name=MR13
L=\{lc13\}
W=\{wc13*gd\}
nf=\{gd\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l_MR13_d lab=VB13}
C {devices/lab_pin.sym} 1460 460 0 0 {name=l_MR13_g lab=IB13}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l_MR13_s lab=X13}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l_MR13_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 600 0 0 {name=MD13
L=\{lt\}
W=\{wt*gd\}
nf=\{gd\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l_MD13_d lab=X13}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l_MD13_g lab=VB13}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l_MD13_s lab=VSS}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l_MD13_b lab=VSS}
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=MR2
L=\{lc2\}
W=\{wc2*gd\}
nf=\{gd\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l_MR2_d lab=IB2}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l_MR2_g lab=IB13}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l_MR2_s lab=X2}
C {devices/lab_pin.sym} 1800 460 0 1 {name=l_MR2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 600 0 0 {name=MD2
L=\{lt\}
W=\{wt*gd\}
nf=\{gd\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l_MD2_d lab=X2}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l_MD2_g lab=IB2}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l_MD2_s lab=VSS}
C {devices/lab_pin.sym} 1800 600 0 1 {name=l_MD2_b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -240 0 0 {name=CX1
model=cap_mim_m3_1
W=\{wcx\}
L=\{lcx\}
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l_CX1_c0 lab=S1}
C {devices/lab_pin.sym} 1500 -210 0 1 {name=l_CX1_c1 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -240 0 0 {name=CX3
model=cap_mim_m3_1
W=\{wcx\}
L=\{lcx\}
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l_CX3_c0 lab=S3}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=l_CX3_c1 lab=INN}
