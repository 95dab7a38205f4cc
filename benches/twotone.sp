* Two-tone bench of the triplet core
* Two tones of 20 mV peak differential each, at 700 and 705 MHz, drive the inputs around the input common
* mode through 50 ohm on each side; both outputs are held at VDD - vout_drop through 0 V ammeters. After
* a settling time the output current is written at the simulator's own time points, no step over the
* window's fixed step, over a window that holds a whole number of periods of each tone. The post script
* (tisane_tiles.post twotone) resamples the window onto the fixed step and takes the FFT.

.param code={code_default}
.param f1=700meg
.param f2=705meg
.param tone=20m
.param tsettle=20n
.param twindow=200n
.param samples=2048

vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {vcm}
vtone1 dif mid dc 0 sin(0 {tone} {f1})
vtone2 mid 0 dc 0 sin(0 {tone} {f2})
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

* Carry the tone frequencies and the I2 code step into the results as node voltages
vf1 pf1 0 {f1}
vf2 pf2 0 {f2}
vib2min pib2min 0 {ib2_min}
vib2step pib2step 0 {ib2_step}

* Take no step over the window's fixed step, and write from four steps before the window, so that the
* post script's resampling has points on both sides of the window's first sample
.tran {twindow / samples} {tsettle + twindow} {tsettle - 4 * twindow / samples} {twindow / samples}

* Use the KLU solver: this ngspice takes Sparse 1.3 by default, whose pivot order on the SG13G2 core at
* ff_hot_low left 186772 fill-ins and made a two-tone run eight times slower, to the same currents
.option klu

.control
set wr_singlescale
set wr_vecnames

* Write the tone frequencies, and keep the I2 code step as variables
op
wrdata twotone_tones v(pf1) v(pf2)
let ib2min = v(pib2min)
let ib2step = v(pib2step)
set i2min = "$&ib2min"
set i2step = "$&ib2step"

* Run the two tones at each code and write the record at the simulator's time points. linearize is left
* out, because its linear interpolation spread the tones into the products' bins wherever ngspice cut its
* step. The code is set by alter on the I2 reference, which keeps the circuit as it was set up; alterparam
* would need a reset
foreach k 0 7
  let ib2 = $i2min + $k * $i2step
  alter iib2 dc = ib2
  run
  let iout = i(vap) - i(van)
  wrdata twotone_k$k iout
end
.endc
.end
