* Offset bench of the triplet core
* A servo loop drives the differential input until the output current difference is zero, and the input
* that it settles at is the offset, at the default code and at the top code. Each is one operating point.
* signoff runs it once for each mismatch sample; the conditions are those of the dc bench.

.param code={code_default}

* Servo gain in ohms from the output current difference to the input; with gm near 6 mS the loop gain is
* about 6e4, so the input settles within 2e-5 of the offset
.param kservo=1e7

vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {vcm}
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

* Close the loop: the input is -kservo times i(vap) - i(van), which falls as the input falls
hservop dif mid vap {-kservo}
hservon mid 0 van {kservo}

* Carry the top code's I2 reference into the results as a node voltage
vib2top pib2top 0 {ib2_min + 7 * ib2_step}

* Use the KLU solver: this ngspice takes Sparse 1.3 by default, whose pivot order on the SG13G2 core at
* ff_hot_low left 186772 fill-ins and made a two-tone run eight times slower, to the same currents
.option klu

.control
* Settle the loop at the default code
op
let offset_mv = v(dif) * 1e3
let residual_ua = (i(vap) - i(van)) * 1e6
echo "offset_mv = $&offset_mv"
echo "servo_residual_ua = $&residual_ua"

* Settle it again at the top code, set by alter on the I2 reference, which keeps the circuit as it was set
* up; alterparam would need a reset, which sets up every device again (the run keeps its sample either way)
let ib2top = v(pib2top)
alter iib2 dc = ib2top
op
let offset_k7_mv = v(dif) * 1e3
let residual_k7_ua = (i(vap) - i(van)) * 1e6
echo "offset_k7_mv = $&offset_k7_mv"
echo "servo_residual_k7_ua = $&residual_k7_ua"
.endc
.end
