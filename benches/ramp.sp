* Ramp bench of the triplet core
* A slow transient ramp of the differential input from -60 to +60 mV in 6 us, at the default code,
* under the conditions of the dc bench. The deck writes the ramp; the post script (tisane_tiles.post) takes its derivative.

.param code={code_default}

vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {vcm}
vdif dif 0 pwl(0 -0.06 6u 0.06)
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

* Use the KLU solver: this ngspice takes Sparse 1.3 by default, whose pivot order on the SG13G2 core at
* ff_hot_low left 186772 fill-ins and made a two-tone run eight times slower, to the same currents
.option klu

.control
set wr_singlescale
set wr_vecnames

* Ramp the input with a step of 20 ns, 0.4 mV of input a step. It is the widest step that leaves five points in
* every 2 mV window of the post script's fit, and its expansion agreed within 0.11 % with a step of 5 ns
tran 20n 6u 0 20n
let vpin = v(inp) - v(inn)
let iout = i(vap) - i(van)
wrdata ramp vpin iout
.endc
.end
