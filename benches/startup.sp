* Start-up bench of the triplet core
* After a plain operating point, VDD, the input common mode, the held outputs and both references rise together
* from zero over tramp, and the transient runs on to tstop. IB13 is then swept from zero to nominal and back with
* IB2 scaled along with it, and IB2 from zero to nominal and back with IB13 at nominal. The operating point is
* solved again from every bias node set near 0 V and near VDD. The deck echoes every figure as "name = value",
* and tisane_tiles.startup judges them.

* Stop at about 2.3 times the slowest settling that tests/test_startup.py found (4.4 us on SKY130 at ss_hot_low)
.param tramp=1u
.param tstop=10u
.param tmax=20n
.param ib2_nom={ib2_min + code_default * ib2_step}

* Drive each reference as a current source scaled by a level. IB2's level is IB13's plus an offset source at 0 V,
* because the I2 cascodes take their bias from IB13 and IB2 alone has no path to VSS. A sweep of vlevel13 from 0 to
* 1 then scales both references, and a sweep of vlevel2 from -1 to 0 steps IB2 alone, each in twentieths.
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vground vss 0 0
vcm cm 0 dc {vcm} pwl(0 0 {tramp} {vcm})
rsp cm inp 50
rsn cm inn 50
vout vo 0 dc {vdd - vout_drop} pwl(0 0 {tramp} {vdd - vout_drop})
vap vo outp 0
van vo outn 0
vlevel13 level13 0 dc 1 pwl(0 0 {tramp} 1)
vlevel2 level2 level13 dc 0
vref13 vdd r13 0
gref13 r13 ib13 level13 0 {ib13_nom}
vref2 vdd r2 0
gref2 r2 ib2 level2 0 {ib2_nom}
xdut inp inn outp outn ib13 ib2 vdd vss triplet_core

* Carry the mirror ratios, the nominal references and the stop time into the results as node voltages
vratio13 pr13 0 {ratio13}
vratio2 pr2 0 {ratio2}
vnom13 pn13 0 {ib13_nom}
vnom2 pn2 0 {ib2_nom}
vstop pstop 0 {tstop}
vmax pmax 0 {tmax}

* Give every bias node a helper node near 0 V and one near VDD, each behind 1e12 ohm that the control block
* lowers to 1 ohm for the operating point started from that level. A .nodeset stays until a reset, and a .if
* around it makes ngspice keep every unused model, which fails on the SKY130 library.
rlow_ib13 nlow_ib13 ib13 1e12
rlow_vb13 nlow_vb13 xdut.vb13 1e12
rlow_x13 nlow_x13 xdut.x13 1e12
rlow_t1 nlow_t1 xdut.t1 1e12
rlow_t3 nlow_t3 xdut.t3 1e12
rlow_s1 nlow_s1 xdut.s1 1e12
rlow_s3 nlow_s3 xdut.s3 1e12
rlow_ib2 nlow_ib2 ib2 1e12
rlow_x2 nlow_x2 xdut.x2 1e12
rlow_t2 nlow_t2 xdut.t2 1e12
rlow_s2 nlow_s2 xdut.s2 1e12
rhigh_ib13 nhigh_ib13 ib13 1e12
rhigh_vb13 nhigh_vb13 xdut.vb13 1e12
rhigh_x13 nhigh_x13 xdut.x13 1e12
rhigh_t1 nhigh_t1 xdut.t1 1e12
rhigh_t3 nhigh_t3 xdut.t3 1e12
rhigh_s1 nhigh_s1 xdut.s1 1e12
rhigh_s3 nhigh_s3 xdut.s3 1e12
rhigh_ib2 nhigh_ib2 ib2 1e12
rhigh_x2 nhigh_x2 xdut.x2 1e12
rhigh_t2 nhigh_t2 xdut.t2 1e12
rhigh_s2 nhigh_s2 xdut.s2 1e12
.nodeset v(nlow_ib13)=0.02 v(nlow_vb13)=0.02 v(nlow_x13)=0.02 v(nlow_t1)=0.02 v(nlow_t3)=0.02 v(nlow_s1)=0.02
+ v(nlow_s3)=0.02 v(nlow_ib2)=0.02 v(nlow_x2)=0.02 v(nlow_t2)=0.02 v(nlow_s2)=0.02
.nodeset v(nhigh_ib13)={vdd - 0.02} v(nhigh_vb13)={vdd - 0.02} v(nhigh_x13)={vdd - 0.02}
+ v(nhigh_t1)={vdd - 0.02} v(nhigh_t3)={vdd - 0.02} v(nhigh_s1)={vdd - 0.02} v(nhigh_s3)={vdd - 0.02}
+ v(nhigh_ib2)={vdd - 0.02} v(nhigh_x2)={vdd - 0.02} v(nhigh_t2)={vdd - 0.02} v(nhigh_s2)={vdd - 0.02}

.control
set wr_singlescale
set wr_vecnames

* Solve the DC analyses to a relative 1e-6. At the default 1e-3 two solutions of the same state lie up to
* 0.5 mV and 0.07 % apart, which is as much as the checks allow.
option reltol=1e-6

* Report the plain operating point and the probes
op
let ratio13 = v(pr13)
let ratio2 = v(pr2)
let expect_ua = (ratio13 * v(pn13) + ratio2 * v(pn2)) * 1e6
let vdd_level = v(vdd)
let stop = v(pstop)
let step_max = v(pmax)
set stop = "$&stop"
set step_max = "$&step_max"
set vdd_level = "$&vdd_level"
echo "expect_ua = $&expect_ua"
echo "ratio13 = $&ratio13"
echo "ratio2 = $&ratio2"
echo "vdd = $vdd_level"
let total_ua = (i(vap) + i(van)) * 1e6
let ref13_ua = i(vref13) * 1e6
let ref2_ua = i(vref2) * 1e6
echo "op_total_ua = $&total_ua"
echo "op_ref13_ua = $&ref13_ua"
echo "op_ref2_ua = $&ref2_ua"
let level = v(ib13)
echo "op_ib13 = $&level"
let level = v(ib2)
echo "op_ib2 = $&level"
foreach node vb13 x13 t1 t3 s1 s3 x2 t2 s2
  let level = v(xdut.$node)
  echo "op_$node = $&level"
end

* Start from cold, with every node and capacitor at zero as the sources are at time zero. Gear integration
* avoids the trapezoidal rule's ringing of the output current, 0.01 % from step to step at ff_cold_high.
option reltol=1e-3 method=gear
tran $step_max $stop 0 $step_max uic
let total = i(vap) + i(van)
let last = length(time) - 1
let total_ua = total[last] * 1e6
let ref13_ua = i(vref13)[last] * 1e6
let ref2_ua = i(vref2)[last] * 1e6
echo "tran_total_ua = $&total_ua"
echo "tran_ref13_ua = $&ref13_ua"
echo "tran_ref2_ua = $&ref2_ua"
let level = v(ib13)[last]
echo "tran_ib13 = $&level"
let level = v(ib2)[last]
echo "tran_ib2 = $&level"
foreach node vb13 x13 t1 t3 s1 s3 x2 t2 s2
  let level = v(xdut.$node)[last]
  echo "tran_$node = $&level"
end
wrdata startup_tran total v(ib13) v(xdut.vb13) v(xdut.t1) v(xdut.s1) v(ib2) v(xdut.t2) v(xdut.s2)

* Take the spread of the total current over the last tenth of the transient, against its final value
let late = time ge 0.9 * $stop
let high = vecmax(total * late - (1 - late))
let low = -vecmax(-total * late - (1 - late))
let settle_pct = 100 * (high - low) / abs(total[last])
echo "tran_settle_pct = $&settle_pct"

* Find the last time that the total is 0.1 % or any bias node 1 mV off its final value
let off = abs(total - total[last]) gt 1e-3 * abs(total[last])
let off = off + (abs(v(ib13) - v(ib13)[last]) gt 1e-3) + (abs(v(ib2) - v(ib2)[last]) gt 1e-3)
foreach node vb13 x13 t1 t3 s1 s3 x2 t2 s2
  let off = off + (abs(v(xdut.$node) - v(xdut.$node)[last]) gt 1e-3)
end
let settle_us = vecmax(time * (off gt 0)) * 1e6
let stop_us = $stop * 1e6
echo "tran_settle_us = $&settle_us"
echo "tran_stop_us = $&stop_us"

* Sweep IB13 up from zero and down from nominal with IB2 scaled along, then IB2 alone with IB13 at nominal. Take
* steps of a twentieth: with tenths, the SKY130 core at ff_cold_high found no solution at the last step down to
* both references off, and the sweep kept the on state there
option reltol=1e-6
foreach ref 13 2
  if $ref = 13
    set from = 0
    set to = 1
  else
    set from = -1
    set to = 0
  end
  foreach way 1 -1
    if $way > 0
      set sweep = "up$ref"
      dc vlevel$ref $from $to 0.05
    else
      set sweep = "down$ref"
      dc vlevel$ref $to $from -0.05
    end
    let total_ua = (i(vap) + i(van)) * 1e6
    let ref_ua = i(vref$ref) * 1e6
    let index = 0
    while index < length(total_ua)
      set at = "_$&index"
      let value = total_ua[index]
      echo "total_$sweep$at = $&value"
      let value = ref_ua[index]
      echo "ref_$sweep$at = $&value"
      let index = index + 1
    end
  end
end

* Report the operating point from every bias node set near 0 V, then near VDD
foreach node ib13 vb13 x13 t1 t3 s1 s3 ib2 x2 t2 s2
  alter rlow_$node = 1
end
op
let total_ua = (i(vap) + i(van)) * 1e6
echo "low_total_ua = $&total_ua"
let level = v(ib13)
echo "low_ib13 = $&level"
let level = v(ib2)
echo "low_ib2 = $&level"
foreach node vb13 x13 t1 t3 s1 s3 x2 t2 s2
  let level = v(xdut.$node)
  echo "low_$node = $&level"
end
foreach node ib13 vb13 x13 t1 t3 s1 s3 ib2 x2 t2 s2
  alter rlow_$node = 1e12
  alter rhigh_$node = 1
end
op
let total_ua = (i(vap) + i(van)) * 1e6
echo "high_total_ua = $&total_ua"
let level = v(ib13)
echo "high_ib13 = $&level"
let level = v(ib2)
echo "high_ib2 = $&level"
foreach node vb13 x13 t1 t3 s1 s3 x2 t2 s2
  let level = v(xdut.$node)
  echo "high_$node = $&level"
end
.endc
.end
