* Laser bench of the triplet core
* The two tones of the two-tone bench drive the core at the stored best code. Its differential output
* current, scaled by an ideal current gain, modulates a polynomial model of a DFB laser. A linear
* transconductor of the core's own small-signal gm, scaled by the same gain, drives a second copy of the
* laser. Both photodetected currents are written at the simulator's own time points over the two-tone
* window; the post script (tisane_tiles.post laser) resamples them onto the fixed step and reads the IMD3
* of each and the cancellation.

.param code={laser_code}
.param f1=700meg
.param f2=705meg
.param tone=20m
.param tsettle=20n
.param twindow=200n
.param samples=4096
.param gm_linear=1m

* Transfer coefficients of the laser at 35 mA bias, photodetected current against the RF drive current
* ("Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems", Section 2.2.1, Table 2.2)
.param k0=0.0002
.param k1=0.0098
.param k2=0.0013
.param k3=-0.5655
.param k4=0.3445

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

* Scale the core's differential output current into the laser drive
fcorep 0 drive vap {laser_gain}
fcoren drive 0 van {laser_gain}
vdrive drive 0 0
* Write the polynomial in Horner form, because outside its HSPICE mode ngspice's ^ and ** raise the magnitude
* of a negative base, which would make the cubic term even
* Hold its drive within +-1 A, far outside the tens of mA that the window reaches, so that a wild Newton
* step of an operating point cannot overflow it (SG13G2 at code 0 printed "out of range" errors before)
.func laser(x) {k0 + x * (k1 + x * (k2 + x * (k3 + x * k4)))}
bpd 0 pd i = laser(min(max(i(vdrive), -1), 1))
rpd pd 0 50 noisy=0

* Drive the second laser from a linear transconductor at the input pins
glinear 0 out_linear inp inn {gm_linear}
vlinear out_linear 0 0
flinear 0 drive_linear vlinear {laser_gain}
vdrive_linear drive_linear 0 0
bpd_linear 0 pd_linear i = laser(min(max(i(vdrive_linear), -1), 1))
rpd_linear pd_linear 0 50 noisy=0

* Carry the tone frequencies into the results as node voltages
vf1 pf1 0 {f1}
vf2 pf2 0 {f2}

* Take no step over the window's fixed step, and write from four steps before the window, so that the
* post script's resampling has points on both sides of the window's first sample
.tran {twindow / samples} {tsettle + twindow} {tsettle - 4 * twindow / samples} {twindow / samples}

* Keep the default Sparse solver: with KLU the laser model's B-sources overflowed on SG13G2 at tt

.control
set wr_singlescale
set wr_vecnames

* Write the tone frequencies
op
wrdata laser_tones v(pf1) v(pf2)

* Take the core's small-signal gm at the code from a +-1 mV sweep, and give it to the linear transconductor
dc vtone1 -0.001 0.001 0.001
let iout = i(vap) - i(van)
let vpin = v(inp) - v(inn)
let gm = (iout[2] - iout[0]) / (vpin[2] - vpin[0])
let gm_linear_ms = gm * 1e3
echo "gm_linear_ms = $&gm_linear_ms"
set gm = "$&gm"
alterparam gm_linear = $gm
reset

* Run the two tones through both lasers and write the records at the simulator's time points; linearize
* is left out, as in the two-tone bench
run
let iout = i(vap) - i(van)
let pd = v(pd) / 50
let pd_linear = v(pd_linear) / 50
let drive = i(vdrive_linear)
wrdata laser_records iout pd pd_linear drive
.endc
.end
