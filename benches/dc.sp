* DC bench of the triplet core
* The input is driven differentially around the input common mode through 50 ohm on each side, both
* outputs are held at VDD - vout_drop through 0 V ammeters, and ideal references feed IB13 and IB2
* from VDD. vcm, vout_drop, the codes and the mirror ratios come from the kit's bench conditions.
* The deck writes its sweeps into data files; the post script (tisane_tiles.post) turns them into figures.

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
vref13 vdd r13 0
iib13 r13 ib13 {ib13_nom}
vref2 vdd r2 0
iib2 r2 ib2 {ib2_min + code * ib2_step}
xdut inp inn outp outn ib13 ib2 vdd vss triplet_core

* Carry the mirror ratios, the default code and the I2 code step into the results as node voltages
vratio13 pr13 0 {ratio13}
vratio2 pr2 0 {ratio2}
vcode pcode 0 {code_default}
vib2min pib2min 0 {ib2_min}
vib2step pib2step 0 {ib2_step}

* Use the KLU solver: this ngspice takes Sparse 1.3 by default, whose pivot order on the SG13G2 core at
* ff_hot_low left 186772 fill-ins and made a two-tone run eight times slower, to the same currents
.option klu

.control
set wr_singlescale
set wr_vecnames

* Keep the default code and the I2 code step, read from their probes, as variables. The codes and the
* references are then set by alter on the two current sources, which keeps the circuit as it was set up;
* alterparam would need a reset, which sets up every device again (2.6 s a time on SKY130)
op
let kd = v(pcode)
let ib2min = v(pib2min)
let ib2step = v(pib2step)
set kdef = "$&kd"
set i2min = "$&ib2min"
set i2step = "$&ib2step"

* Sweep the input at the default code in 4 mV steps, the coarsest step tried whose gm(0), expansion and odd fit
* stay within 2 % of a 1 mV sweep on both kits at tt; 5 mV moved the SG13G2 a3 by 2.7 % (tests/test_benches.py)
dc vdif -0.2 0.2 0.004
let vpin = v(inp) - v(inn)
let iout = i(vap) - i(van)
wrdata dc_sweep vpin iout

* Sweep +-5 mV around zero at every code, for gm(0) and the systematic offset
foreach k 0 1 2 3 4 5 6 7
  let ib2 = $i2min + $k * $i2step
  alter iib2 dc = ib2
  dc vdif -0.005 0.005 0.001
  let vpin = v(inp) - v(inn)
  let iout = i(vap) - i(van)
  wrdata dc_code_$k vpin iout
end

* Sweep +-50 mV in 5 mV steps at the top code, still set, where its fine sweep ends on one side of zero, so that
* an offset past the fine sweep reads as a figure; on the RC netlist every wide point takes gmin stepping
let ends = iout[0] * iout[length(iout) - 1]
if ends > 0
  dc vdif -0.05 0.05 0.005
  let vpin = v(inp) - v(inn)
  let iout = i(vap) - i(van)
  wrdata dc_code_7_wide vpin iout
end

* Read the supply current at the top code and zero input
let ib2 = $i2min + 7 * $i2step
alter iib2 dc = ib2
op
let supply_ma = i(vground) * 1e3
echo "supply_ma = $&supply_ma"

* Read the source nodes at -40, 0 and +40 mV, at the top code and at the default code
dc vdif -0.04 0.04 0.04
wrdata dc_sources_top v(xdut.s1) v(xdut.s2) v(xdut.s3)
let ib2 = $i2min + $kdef * $i2step
alter iib2 dc = ib2
dc vdif -0.04 0.04 0.04
wrdata dc_sources_default v(xdut.s1) v(xdut.s2) v(xdut.s3)

* Solve the tail readings to a relative 1e-6: each is the difference of two output currents of about 2.7 mA, and
* I2 at code 0 on SKY130 is 5 uA (doc/benches.md, "Benches")
option reltol=1e-6

* Take one operating point at zero input for every code with both references on, into a plot of its own whose
* scale is the code. Each op makes a plot of its own, so the rows are put by plot name into that plot.
setplot new
set codeplot = $curplot
let code = vector(8)
let total = vector(8)
let iref2 = vector(8)
let ratio2 = vector(8)
let code_default = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let ib2 = $i2min + $k * $i2step
  alter iib2 dc = ib2
  op
  let {$codeplot}.total[$k] = i(vap) + i(van)
  let {$codeplot}.iref2[$k] = i(vref2)
  let {$codeplot}.ratio2[$k] = v(pr2)
  let {$codeplot}.code_default[$k] = v(pcode)
end

* Read the output current at zero input with IB2 off, the same for every code
alter iib2 dc = 0
op
let off = i(vap) + i(van)
set offplot = $curplot

* Write the codes and restore IB2 to the default code
setplot $codeplot
let total_ib2_off = 0 * code + {$offplot}.off
wrdata dc_tail2_codes total iref2 ratio2 total_ib2_off code_default
let ib2 = $i2min + $kdef * $i2step
alter iib2 dc = ib2

* Read the output current at -40, 0 and +40 mV with both references on and with IB2 off. I2 is the drop that
* turning IB2 off gives, and I1 + I3 is the current left with IB2 off. IB13 is never turned off, because the I2
* cascodes take their bias from it, so I2 would go as well. What the I2 mirror still leaks with IB2 off is read as
* part of I1 + I3 (13 uA or 0.55 % on SG13G2 at ff_hot_low, 0.01 uA on SKY130).
dc vdif -0.04 0.04 0.04
let total = i(vap) + i(van)
let iref2 = i(vref2)
let ratio2 = v(pr2)
wrdata dc_tails_on total iref2 ratio2
alter iib2 dc = 0
dc vdif -0.04 0.04 0.04
let total = i(vap) + i(van)
let iref13 = i(vref13)
let ratio13 = v(pr13)
wrdata dc_tails_ib2_off total iref13 ratio13
.endc
.end
