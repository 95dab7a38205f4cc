v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {Wide-swing cascode NMOS current mirror on SG13G2: cascodes CR and CO on gate IN, mirror devices MR and MO on gate VB, bias resistor RB from IN to VB in the reference branch, dummies MD and CD on VSS} 0 -520 0 0 0.5 0.5 {}
T {Finger counts and sizes come from the primitive parameters at netlist time (make netlists), and each instance is expanded to one per finger} 0 -480 0 0 0.3 0.3 {}
T {RB is one rppd segment at the kit's narrowest width, 0.5 um, with its body on VSS} 0 -450 0 0 0.25 0.25 {}
C {devices/iopin.sym} -220 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -220 -370 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -220 -340 0 0 {name=p3 lab=VSS}
C {devices/code_shown.sym} -240 -160 0 0 {name=PARAMS only_toplevel=false value="* set from the primitive parameters at netlist time"}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RB
w=0.5u
l=\{lr\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} -200 -30 0 1 {name=l_RB_p lab=VB}
C {devices/lab_pin.sym} -200 30 0 1 {name=l_RB_m lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=CR
l=\{lc\}
w=\{wc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_CR_d lab=VB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_CR_g lab=IN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_CR_s lab=X}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_CR_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=CO
l=\{lc\}
w=\{wc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_CO_d lab=OUT}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_CO_g lab=IN}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_CO_s lab=T}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_CO_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=CD
l=\{lc\}
w=\{wc\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l_CD_d lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l_CD_g lab=VSS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l_CD_s lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l_CD_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MR_d lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MR_g lab=VB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MR_s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MR_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MO
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MO_d lab=T}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MO_g lab=VB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MO_s lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MO_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD
l=\{l\}
w=\{w\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MD_d lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MD_g lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MD_s lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MD_b lab=VSS}
