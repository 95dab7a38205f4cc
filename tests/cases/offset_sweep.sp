* Offset of the triplet core by a zero-output search
* The second path of the offset bench: the input voltage at which the differential output current is zero,
* at the default code and at the top code, found by a DC sweep of +-20 mV in 0.5 mV steps and ngspice's
* crossing measure. tests/test_offset_servo.py runs it on one mismatch sample beside benches/offset.sp.

.param code={code_default}

vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {vcm}
vdif dif 0 dc 0
ep sp cm dif 0 0.5
en sn cm dif 0 -0.5
rsp sp inp 50
rsn sn inn 50
vout vo 0 {vdd - vout_drop}
vap vo outp 0
van vo outn 0
iib13 vdd ib13 {ib13_nom}
iib2 vdd ib2 {ib2_min + code * ib2_step}
xdut inp inn outp outn ib13 ib2 vdd vss triplet_core

* Carry the top code's I2 reference into the results as a node voltage
vib2top pib2top 0 {ib2_min + 7 * ib2_step}

* Use the KLU solver: this ngspice takes Sparse 1.3 by default, whose pivot order on the SG13G2 core at
* ff_hot_low left 186772 fill-ins and made a two-tone run eight times slower, to the same currents
.option klu

.control
* Find the zero of the output current at the default code
dc vdif -0.02 0.02 0.0005
let iout = i(vap) - i(van)
meas dc vos when iout=0
let offset_mv = vos * 1e3
echo "offset_mv = $&offset_mv"

* Find it again at the top code, set by alter on the I2 reference, which keeps the circuit as it was set
* up; alterparam would need a reset, which sets up every device again (the run keeps its sample either way)
let ib2top = v(pib2top)[0]
alter iib2 dc = ib2top
dc vdif -0.02 0.02 0.0005
let iout = i(vap) - i(van)
meas dc vos_top when iout=0
let offset_k7_mv = vos_top * 1e3
echo "offset_k7_mv = $&offset_k7_mv"
.endc
.end
