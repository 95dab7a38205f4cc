# Schematics and benches of the triplet core

The core is drawn once for each kit in xschem, as xschem/sky130/triplet_core.sch and xschem/sg13g2/triplet_core.sch. Both hold the same circuit: the three source-coupled pairs, the two neutralising devices, a cascode mirror for each tail, one capacitor Cx from each input to the source node of the opposite outer pair, and dummy fingers at every row end. Every bulk and the p-tap guard ring sit on VSS. VDD feeds the n-well ring alone, so it is a port with no device on it.

| Port | Net of the schematic |
|---|---|
| INP, INN | gates of the pairs and of the neutralisers, top plates of CX1 and CX3 |
| OUTP, OUTN | drains of the pairs; drain and source of the neutralisers |
| IB13 | top of RB13, gates of MR13, MC1, MC3, MR2 and MC2 (the cascode gate line of every tail) |
| IB2 | drain of MR2, gates of MD2 and MT2 (the mirror gate line of I2) |
| VDD | no device (n-well guard ring) |
| VSS | sources of the mirrors, bulks, resistor bodies, dummies |

Each tail is a wide-swing cascode mirror. The IB13 reference current flows from its pin through the bias resistor RB13 into node VB13, which is the gate line of the I1 and I3 mirror devices, then through the reference cascode (MR13) and the reference mirror device (MD13) to VSS. Every cascode gate sits on the IB13 pin, one resistor drop above VB13, so the I1 and I3 cascodes run at the same current density as MR13 and their mirror devices see the same drain voltage as MD13 (X13 in the reference, T1 and T3 in the outputs). The resistor's value does not set the ratio. It only sets how far the mirror drains sit above their saturation voltage, and it must stay below the cascode's threshold so that MR13 stays saturated. A diode-connected NMOS in its place drops a whole gate-source voltage (about 0.78 V on SKY130 with its body effect) and puts every cascode into triode, which is why a resistor is used.

The I2 cascodes (MR2 and MC2) take their gate from the same IB13 pin, so their bias does not move with the I2 code. The IB2 reference flows from its pin through MR2 and MD2 to VSS, and the pin itself is the gate line of MD2 and MT2. I2 therefore depends on IB13 as well as on IB2, and the I2 tail carries no current while IB13 is off. The cascode bias scaled with the code when it came from a resistor in the IB2 branch, and at the lowest codes its drop left the I2 mirror devices in triode. The source nodes S1, S2 and S3 see only the cascodes' drains.

| Net | Devices |
|---|---|
| VB13 | bottom of RB13, drain of MR13, gates of MD13, MT1 and MT3 |
| X13, X2 | source of MR, drain of MD |
| T1, T3, T2 | source of each cascode (MC1, MC3, MC2), drain of its mirror device (MT1, MT3, MT2) |
| S1, S3 | sources of the outer pairs, drains of MC1 and MC3, bottom plates of CX1 and CX3 |
| S2 | sources of the inner pair, drain of MC2 |

Each reference branch has two fingers of MR and two of MD, so a lost finger doubles the tail. The pair devices put their drains at the ends of each finger group and the cascodes put their sources there, so the source nodes carry the smaller share of diffusion. On SG13G2, where every finger is its own instance, each pair finger and each cascode finger carries its share of a row of `groups.row` fingers as explicit junction areas. The capacitors are the kits' MIM devices (sky130_fd_pr__cap_mim_m3_1 and cap_cmim). On SKY130 the top plate (c0) is on the source node and the metal 3 bottom plate (c1) on the input, as the layout draws them, so that the bottom plate's capacitance to the substrate loads the driven input; the kit's model is a plain capacitor with the plate's series resistance, so the turn changes no simulated figure beyond that resistance's side. The SG13G2 schematic still has its bottom plate on the source node; its layout issue turns it.

## Netlists

You make the netlists with `make netlists KIT=sky130` (or `KIT=sg13g2`). The target reads design/triplet_KIT.toml and runs `xschem -n -s -q -x` with the kit's xschemrc on the schematic. It writes two files:

| File | Contents |
|---|---|
| build/KIT/spice/triplet_core.spice | the subcircuit triplet_core, ports INP INN OUTP OUTN IB13 IB2 VDD VSS |
| build/KIT/triplet_bench.spice | the bench conditions as .param lines (input common mode, output drop, references, codes, mirror ratios) |

Nothing is sized by hand in a schematic. Each device group is one symbol whose W, L and finger count are parameters. At netlist time xschem/netlist.tcl turns each group into a vector of instances (M1A[87:0], for example) from the finger counts of the parameter file, and fills the PARAMS block with a .param line of lengths, widths and finger groups. It refuses a device that has no count. The same target netlists the SKY130 primitives from xschem/sky130/pair.sch, the mirror schematics (mirror_n.sch, mirror_p.sch, cascode_n.sch, cascode_p.sch), mim.sch and the guard ring schematics into build/sky130/xschem/, and the tests compare those netlists device for device with the ones that the primitive classes write.

A finger group is one instance of the netlist. The parameter file gives the group of every device role in its [groups] table. SKY130 groups up to 8 fingers in a multi-finger instance (nf), because its model library copies every model bin into each instance and ngspice's load time grows with the square of the instance count (70 s to load the 2071 one-finger instances in an operating-point run at tt, against 9 s for the 423 grouped ones). That measurement predates the KLU option of the decks: with KLU, 74 copies of the extracted pair_r8_large, 2812 one-finger instances with their wiring, loaded and solved their operating point in 7.2 s (README, "Projection of the full CI"). The grouping stays until a run of the SKY130 core at one instance a finger shows that it can go. Its mismatch scales with the whole area of an instance, so a group draws what its fingers would. SG13G2 draws length and width errors once for each instance, so it keeps one finger of each pair an instance. Its tail mirrors, their cascodes and the neutralisers are one instance each, whose m repeats one finger: the neutralisers carry no current, and a 2 nm length error is 0.05 % of the mirrors' 4 um, so drawing it once changes little. The kit device takes m, and tests/test_repeat.py checks at tt that m = 4 gives the drain current and the gate's admittance at 1 GHz of four one-finger instances. These devices are not made multi-finger instances (ng): in that test one ng = 4 instance shows 13 % less gate capacitance than four one-finger ones. This halves the SG13G2 netlist, from 1500 instances to 768, and the time of each run. The reference diodes keep one finger an instance on both kits.

## Benches

The benches are plain ngspice decks under benches/. signoff supplies the models, corner, temperature, seed and VDD, and includes the bench conditions file through the [spice] include of signoff/triplet_KIT.toml. Every deck drives INP and INN around the input common mode through 50 ohm each, holds both outputs at VDD minus the output drop through 0 V ammeters (vap, van), and feeds IB13 and IB2 from ideal sources at VDD. The output current is i(vap) minus i(van). The dc, ramp, ac, offset and two-tone decks solve with KLU (`.option klu`). This ngspice takes Sparse 1.3 by default, and on the SG13G2 core at ff_hot_low its pivot order left 186772 fill-ins against 70 at tt, so a one-off run of the two-tone deck cut to 30 ns, outside any make target, took 167 s against 21 s with KLU, to within 7 pA of the same output current. The noise deck keeps Sparse, because this ngspice runs no noise analysis with KLU, and so does the laser deck, whose B-sources overflowed with KLU on SG13G2 at tt. The start-up deck keeps Sparse too, as it was tested.

| Bench | Analysis | Figures |
|---|---|---|
| dc | sweep of -200 to 200 mV in 4 mV steps at the default code, +-5 mV at every code, +-50 mV in 5 mV steps at k = 7, operating points at -40, 0 and +40 mV, and one at zero input for every code | gm0_ms, gm0_k0_ms to gm0_k7_ms, expansion_p40, expansion_m40, offset_mv, offset_k7_mv, supply_ma, tail13_error_pct, tail2_error_pct, tail2_error_code, tail2_error_k0_pct to tail2_error_k7_pct, source_min_v, a1_ms, a3 |
| ramp | transient ramp from -60 to 60 mV in 6 us, 20 ns steps (0.4 mV of input), default code | gm0_ms, expansion_p40, expansion_m40 |
| ac | 10 MHz to 50 GHz, 50 points a decade, default code | gm_10mhz_ms, gm_bw_ghz, gm_bw_rise, cin_ff |
| offset | a servo loop that drives the input until the output current difference is zero, one operating point at the default code and one at k = 7 | offset_mv, offset_k7_mv |
| twotone | two tones at 700 and 705 MHz, 20 mV peak each, 20 ns settling and a 200 ns window, at k = 0 and k = 7 | imd3_k0_dbc, imd3_k7_dbc, imd3_tuning_db, the phase of each product at both codes |
| laser | the two tones through the laser model, behind the core at the stored best code and behind a linear gm | imd3_cancel_db, imd3_laser_core_dbc, imd3_laser_linear_dbc, imd3_core_dbc, laser_carrier_db, drive_peak_ma |
| noise | .noise at 700 MHz, default code, noiseless 50 ohm sources | vn_nv_rthz |

The decks write their sweeps with wrdata into the run folder. The post script, `python3 -m tisane_tiles.post dc|ramp|ac|twotone|laser`, turns them into figures. gm is the central difference over +-1 mV in the dc bench, read from the 4 mV sweep by linear interpolation, and a straight-line fit over +-1 mV in the ramp bench. The odd fit takes a1 and a3 of (I(v) - I(-v)) / 2 over |v| <= 50 mV, with a1 in mS and a3 in A/V^3. gm_bw_ghz is the lowest frequency where |gm| leaves +-3 dB of its 10 MHz value, interpolated in log frequency, and gm_bw_rise is 1 when the band ends by a rise. cin_ff is the capacitance of the INP pin under differential drive, from the imaginary part of its admittance at 10 MHz. A sweep that is missing, garbled or too short stops the post script with an error, so the run fails.

The dc bench reads both tails at -40, 0 and +40 mV, once with both references on and once with IB2 turned off. I2 is the drop in output current that turning IB2 off gives, and I1 + I3 is the output current that is left, each against the schematic's mirror ratio times its own reference current. The worst of the three inputs, with its sign, is the figure. IB13 stays on, because the I2 cascodes (MR2 and MC2) take their gates from the IB13 branch, so if you turned IB13 off, I2 would go with it. What the I2 mirror still leaks with IB2 off is counted in I1 + I3. It is 13 uA (0.55 % of I1 + I3) on SG13G2 at ff_hot_low and 0.01 uA on SKY130. I2 is also measured at zero input at every code, one operating point a code with both references on and one with IB2 off, and tail2_error_pct is the worst of the three inputs at the default code and the eight codes, with the code of the worst in tail2_error_code. Each tail is the difference of two output currents of about 2.7 mA, so the bench solves these readings to a relative 1e-6 in place of ngspice's 1e-3: I2 at code 0 on SKY130 is 5 uA, and at 1e-3 two RC extractions of one layout read it as +0.21 and -9.92 % at ff_cold_high (one-off reruns of two `.ci/run` run folders), against +0.14 and +0.15 % at 1e-6. `tests/test_benches.py` holds the widest wander that the deck's tolerance allows I2 at code 0 to a tenth of the study's 4 % on both kits. The lowest code is the hardest. The IB2 pin is the top of the IB2 diode, and at a small reference MD2's gate lies below the cascode gate that IB13 sets, so MR2 runs in its linear region with a few millivolts across it and MD2's drain sits at its own gate voltage, while the output cascode holds MT2's drain higher. On the SKY130 schematic MR2 keeps 1.5 to 2.7 mV at code 0 at the hot corners, MD2's gate is 0.34 V or more, and I2 reads at most +1.15 % (ss_hot_low, code 0); I1 + I3 stays within -0.57 to +0.09 % over the five corners. On the SG13G2 schematic the 25 um I2 finger carries 1.4 uA at code 0 at a gate voltage of 0.05 to 0.23 V, MR2 keeps 1 to 7 mV, and MT2's drain sits 0.1 to 0.35 V above MD2's, which the kit's lv NMOS at L = 4 um turns into about 10 % of drain current: I2 reads +3.72 to +9.64 % at code 0 over the corners, and I1 + I3 up to +4.67 % (ff_hot_low). The errors come from the schematic runs of "Results at schematic level"; the node voltages were read with one-off operating points of the dc bench's netlist that are not in the repository (doc/sizing.md, "Results").

The ramp is the second path to the expansion, so it runs on every netlist that is signed off, and its time points set its cost, which on the RC netlist is about 2 s a step. It runs from -60 to +60 mV at 20 mV/us, with a step of 0.4 mV of input. That is the widest step that still leaves five points in every +-1 mV window of the post script's line fit, so no ramp with fewer points could be read, and `tests/test_post.py` holds the deck to it. The post script refuses a record whose time points repeat or run back, and one that does not reach +-41 mV. The table compares the ramp with one of four times as many points (5 ns steps) on the same netlist, each a one-off ngspice run of a signoff run folder with the ramp's two lines changed (not in the repository), on the C-extracted SKY130 core of `signoff run signoff/triplet_sky130.toml` and on the SG13G2 schematic of `signoff run signoff/triplet_sg13g2.toml`:

| Netlist and corner | 300 steps, +40 / -40 mV | 1200 steps, +40 / -40 mV | difference (%) | time, 300 and 1200 steps (s) |
|---|---|---|---|---|
| SKY130, C-extracted, tt | 1.18807 / 1.18636 | 1.18699 / 1.18744 | +0.091 / -0.091 | 6.7, 18.6 |
| SKY130, C-extracted, ss_hot_low | 1.13186 / 1.13060 | 1.13107 / 1.13140 | +0.070 / -0.071 | 6.6, 17.6 |
| SG13G2, schematic, tt | 1.25011 / 1.24788 | 1.24878 / 1.24921 | +0.107 / -0.106 | 2.9, 7.3 |

Every difference is within the 0.2 % that the bench allows. The two sides move by the same amount in opposite senses, because the coarser grid places the ends of the fit windows differently at +40 and -40 mV. The ramp still tells a wrong design apart: `signoff sim signoff/triplet_sky130.toml ramp` on a copy with the patch of the fault outer_ratio_one (A = 1), laid out and extracted, read expansion_ramp_pos at 0.896 to 0.944 and expansion_ramp_neg at 0.897 to 0.945 over the five corners, against the row's 1.1.

Note that offset_mv of the dc bench is the systematic offset. It is the zero crossing of the default-code sweep, and offset_k7_mv is that of the +-5 mV sweep at k = 7, or of the +-50 mV sweep in 5 mV steps at k = 7 where the fine one does not cross zero. The offset bench gives the same figures with mismatch on, once for each of the 40 samples that signoff draws. A current-controlled source sets the input to -10 Mohm times the output current difference, so that with gm near 6 mS the loop gain is about 6e4 and each code takes one operating point instead of a sweep. The bench also prints what is left of the output current difference (servo_residual_ua, servo_residual_k7_ua), which no row judges. `tests/test_offset_servo.py` runs it on one mismatch sample (seed 3) at tt of both kits beside the former bench, a sweep of +-20 mV in 0.5 mV steps and its zero crossing (`tests/cases/offset_sweep.sp`), and holds the two within 5 uV at both codes on a sample whose offsets lie well above that, so that a factor of 2 or a wrong sign would fail. In its runs on the committed parameter files the two paths agreed within 0.1 uV (SKY130 +0.3424 and +0.6431 mV, SG13G2 +0.4230 and +0.9585 mV at the default code and k = 7).

## Two-tone, laser and noise benches

The two-tone bench drives the differential source with two sines of 20 mV peak, at 700 and 705 MHz. The .tran card takes no internal step over 200 ns / 2048 and writes the output current at ngspice's own time points from four such steps before 20 ns to 220 ns. The post script lays a grid of 2048 samples at that step back from the last time point, so the window holds exactly 140 and 141 periods of the tones, and resamples the record onto it with a polynomial through the six time points around each sample. It takes the FFT and reads the tones at bins 140 and 141 and the third-order products at bins 139 (695 MHz) and 142 (710 MHz). IMD3 is the mean magnitude of the two products over the mean magnitude of the two tones. ngspice's `linearize` is not used. It interpolates linearly, and ngspice's time points lie up to half a step off the grid, by an offset that changes wherever ngspice cuts its step (25 times in the window of one RC run). The interpolation error, about 2 % of the signal at 14.6 samples a period, then changes along the window and spreads the tones into the neighbouring bins, where the products lie. On the RC-extracted SKY130 core at tt, the bins beside the products read -50 to -75 dBc with `linearize`, and two extractions of one layout gave a tuning of 11.32 and 3.94 dB. The same record of the first extraction, written at ngspice's time points and resampled, read those bins at -88 to -99 dBc, and the deck as it now stands gave a tuning of 12.17 and 11.76 dB on the two extractions (IMD3 -63.90 and -63.40 dBc at k = 0, -51.73 and -51.64 dBc at k = 7). These were one-off ngspice runs of the signoff run folders, each on its own core with signoff's start-up file, with scripts that are not in the repository. tests/test_post_twotone.py writes a cubic stage at time points 0.48 of a step off the grid, with 25 steps cut to 1/16, 1/4 or 1/2 of a step. The resampled IMD3 lies within 0.03 dB of the hand number at -50.5 and -70.5 dBc, where linear interpolation of the same points misses by 1.9 and 11.8 dB. It also reports the phase of the 695 MHz product against 2 phi1 - phi2 of the output tones, and of the 710 MHz product against 2 phi2 - phi1. An expansive memoryless core gives 0 deg and a compressive one 180 deg. The script refuses a record whose time points run backwards, that does not cover the window, whose step inside the window exceeds the grid's, whose window does not hold whole periods of the frequencies that the deck wrote, whose tones differ by more than 6 dB, or whose products lie under -160 dBc. The deck runs codes 0 and 7 in CI. It sets each code by `alter` on the I2 reference source and runs the .tran again. The dc and offset benches set their codes and turn the references off the same way. `alterparam` would need a `reset`, which sets up every device again: 2.6 s a time on the SKY130 core and 1.6 s on the SG13G2 one, twelve times in the dc bench. One-off runs at tt of both kits (and at ff_hot_low of the SKY130 two-tone bench) gave the same figures both ways to four significant digits, and the SKY130 dc bench took 11 s against 39 s. The window held 4096 samples before; on the SG13G2 core at tt, one-off runs of the deck with 4096 and with 2048 samples gave the same IMD3 within 0.002 dB at k = 0 and 0.08 dB at k = 7, and the shorter run took 101 s against 184 s. `make codes` runs each code on its own (doc/codes.md).

The laser bench is the two-tone bench with two copies of the laser model, and its records are written and resampled the same way. It keeps a window of 4096 samples and the post script reads it so, because the drive peak is read from the samples themselves: behind an ideal core (tests/test_benches.py) 2048 samples read it 2.4 % low. The model is the polynomial of "Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems" (Section 2.2.1, Table 2.2), a B-source that turns the RF drive current into photodetected current into 50 ohm. The core's output current i(vap) - i(van) drives one copy through an ideal current gain. A linear transconductor at the input pins, whose gm the deck sets to the core's own from a +-1 mV sweep at the same code, drives the other copy through the same gain. The gain gives 25 mA peak into the laser behind a linear gm equal to the core's default-code gm(0) at tt, at the 40 mV two-tone peak. `make codes` stores it in the [laser] table of design/triplet_KIT.toml with the best code, and `make netlists` writes both into the bench conditions. The polynomial is written in Horner form, because ngspice's power operator takes the magnitude of a negative base outside its HSPICE mode, so a cubic written with ^ turned even in the SG13G2 runs, which do not use that mode. imd3_cancel_db is the laser's IMD3 behind the linear transconductor minus its IMD3 behind the core. laser_carrier_db is the laser's tone level behind the core over that behind the linear transconductor.

The noise bench refers the noise of v(no), which two 1 ohm transresistances make from i(vap) - i(van), to the differential source at 700 MHz. The two 50 ohm resistors are noiseless (noisy=0), so vn_nv_rthz is the core's own input-referred density, referred to the source and not to the pins. At 700 MHz the pin capacitance and Cx carry noise back into the 50 ohm sources and the pins see only part of the source's voltage, which a hand estimate cannot follow, so the hand check runs the same deck at 70 MHz. It sums 4kT gamma gm of the pair devices and of the I1 and I3 mirror devices (these through the outer pairs' unbalance), refers the sum to the pins by gm(0) and to the source through the 50 ohm and the pin capacitance that the ac bench measured. It overstates the unequal outer pairs and leaves out the cascodes and the kits' excess noise of short channels. The errors partly cancel, so the check catches a bench that is off by a factor of 2, not by 30 %. tests/test_noise.py printed a ratio of simulated over hand of 1.20 on SKY130 (4.49 against 3.75 nV/rtHz) and 0.76 on SG13G2 (2.93 against 3.86 nV/rtHz) at tt and 70 MHz.

These figures are checked against a second path in the tests:

| Figure | Second path | Test |
|---|---|---|
| two-tone IMD3 | the same deck with the tones at 7.00 and 7.05 MHz and a 20 us window, against 3/4 a3 A^3 over a1 A + 9/4 a3 A^3 from the dc bench's odd fit, within 3 dB | tests/test_benches.py |
| post script | synthetic cubics of both signs with a known IMD3 and phase, products of unequal size in both orders, and damaged records | tests/test_post_twotone.py |
| laser IMD3 | the laser bench behind an ideal 10 mS core, against the laser's own IMD3 from k1 and k3, within 0.1 dB | tests/test_benches.py |
| vn_nv_rthz | at 70 MHz, the square root of 4kT gamma times the summed channel gm of the pair and I1, I3 mirror devices at the operating point, over gm(0) and the pin divider, with a ratio inside 0.65 to 1.5 | tests/test_noise.py |

## Start-up bench

benches/startup.sp shows that the tail bias starts from a cold supply and has one state. After a plain operating point, VDD, the input common mode, the held outputs and both references rise together from zero over 1 us, and the transient runs on to 10 us. IB13 is then swept from zero to nominal and back with IB2 scaled along with it. Note that you cannot sweep IB13 alone, because with IB13 off the I2 cascodes lose their bias and the IB2 reference has no path to VSS. The deck drives IB2 from the level of IB13 plus an offset source at 0 V, so one sweep of the IB13 level scales both references, and a sweep of the offset steps IB2 from zero to nominal and back with IB13 at nominal. The operating point is then solved again with every bias node started near 0 V and near VDD. `tisane_tiles.startup` judges the figures that the deck prints. The total current at the end of the transient must be within 2 % of the operating point and within 5 % of the mirror ratios times the references. The four solutions must lie within 1 mV at every bias node and 0.1 % in total, the transient must come within those bounds before 90 % of its length and move less than 0.1 % over its last tenth, and the sweeps up and down must part by less than 0.1 % of the total. The script also reads I1 + I3 and I2 from the IB2 sweep as the dc bench does, and no check judges them.

`tests/test_startup.py` runs the bench at every corner of both kits, and CI runs it in `make test`. On the committed cores every corner passes. The bias settled at 1.82 to 2.13 us on SKY130 and 1.41 to 1.81 us on SG13G2 (`tests/test_startup.py` on the 25 um tails), and every bias node's four solutions lay within 0.001 mV. The test also feeds the judge damaged logs and a toy bias with a second state, each of which must fail.

## Results at schematic level

The SKY130 figures come from `signoff sim signoff/triplet_sky130.toml dc ramp ac twotone laser noise offset --schematic` on the netlists of the committed parameter file (10.5 um pair fingers, 70 + 70 inner fingers, 25 um tail fingers with the I2 cascodes biased from IB13), with the two-tone records resampled and the I2 tail judged at every code. The SG13G2 figures come from `signoff run signoff/triplet_sg13g2.toml` at schematic level on its committed parameter file (13 um pair fingers, 25 um tail fingers, tails and neutralisers repeated by m). Both runs are of the issue that brought the 25 um tail fingers. Every row is the worst over the five corners, with its corner, and the offset sigma rows are over 40 samples at tt. Every binding row is met on SKY130. On SG13G2 the tail2 row misses at code 0 at three corners and stays on `signoff/pending` with the core's other rows until its layout. The architecture's budgets are gm(0) 5.5 mS, expansion 1.12, tuning 12 dB, band 1.3 and 3.2 GHz, supply 3.8 mA, tail errors 4 % and offset sigma at k = 7 1.6 mV. On SKY130 every figure below is within its budget; the offset sigma at k = 7 that the per-bin Monte Carlo gives is in "The extracted core". On SG13G2 the I2 error is over its budget at four corners and the I1 + I3 error at ff_hot_low (4.67 %).

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.454 (ss_cold_low) | 3.121 (ff_hot_low) |
| gm_zero (mS) | min 5.0 | 6.978 (ss_hot_low) | 6.814 (ff_hot_low) |
| expansion_pos, expansion_neg | min 1.1 | 1.130 (ss_hot_low) | 1.176 (ff_hot_low) |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.130 (ss_hot_low) | 1.174 (ff_hot_low) |
| tuning (dB) | min 10 | 13.88 (ss_hot_low) | 13.77 (ff_hot_low) |
| gm_bandwidth (GHz) | min 1.0 (SKY130), 2.5 (SG13G2) | 1.882 (ff_hot_low) | 3.268 (ff_hot_low) |
| offset_sigma (mV) | max 2.0 | 0.423 | 0.682 |
| offset_sigma_top_code (mV) | max 2.0 | 0.962 | 1.456 |
| offset_systematic, offset_systematic_top_code (mV) | -1 to 1 | below 1e-7 | -0.0114 (ff_cold_high) |
| tail13_error (%) | -5 to 5 | -0.57 (ff_cold_high) | +4.67 (ff_hot_low) |
| tail2_error (%), every code | -5 to 5 | +1.15 (ss_hot_low, code 0) | +9.64 (tt, code 0), missed |
| gm_zero_top_code (mS), stretch | min 5.0 | 3.82 (ss_hot_low), missed | 3.86 (ff_hot_low), missed |
| laser_cancellation (dB), stretch, tt only | min 10 | 9.64 at code 1, missed | 13.54 at code 1 |

The tuning, the band and the noise density (the stretch row input_noise, which has no limit) at each corner, from the same runs:

| Corner | tuning, SKY130 (dB) | tuning, SG13G2 (dB) | gm band, SKY130 (GHz) | gm band, SG13G2 (GHz) | noise, SKY130 (nV/rtHz) | noise, SG13G2 (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 14.99 | 14.06 | 2.44 | 43.58 | 11.76 | 5.15 |
| ss_hot_low | 13.88 | 14.08 | 1.98 | 40.32 | 16.39 | 6.73 |
| ff_cold_high | 14.94 | 14.20 | 2.73 | above 50 | 8.86 | 4.04 |
| ss_cold_low | 15.65 | 14.72 | 2.89 | above 50 | 9.47 | 3.96 |
| ff_hot_low | 13.89 | 13.77 | 1.88 | 3.27 | 17.53 | 7.62 |

The I2 error at each corner, worst of the codes (code 0 at every corner but SKY130's ff_cold_high), from the same runs: SKY130 +0.08 (tt), +1.15 (ss_hot_low), -0.30 (ff_cold_high), +0.33 (ss_cold_low) and +1.10 % (ff_hot_low); SG13G2 +9.64, +8.64, +7.06, +3.72 and +4.31 %.

The SG13G2 band ends far above the row at four corners; at ff_cold_high and ss_cold_low |gm| stays within 3 dB up to the ac sweep's end at 50 GHz. At ff_hot_low it ends at 3.27 GHz by the dip that follows the capacitors' wcs corner, as the 5 um point's did (3.46 GHz).

The ac bench also reads the pin capacitance: 8.02 to 8.30 pF at each SKY130 pin and 5.34 to 5.62 pF at each SG13G2 pin over the corners (the runs above). The SG13G2 pins carried 3.3 to 3.5 pF with the 5 um point; the chosen point's pairs and neutralisers are 1.6 times as wide. With the 50 ohm sources the pins make a pole near 400 MHz on SKY130 and 600 MHz on SG13G2. The gm and tuning rows are judged at the pins or as ratios, so they do not see it, but the noise referred to the source does. No row of the specification bounds the pin capacitance or the noise.

The SKY130 offset sigma rows read low, because signoff draws SKY130 mismatch from the combined library, which varies the threshold only. The sizing study's Monte Carlo of the pairs with the per-bin library, which also draws the subthreshold offset, gave 1.602 mV at k = 7 (doc/sizing.md), under the 2.0 mV row but 0.1 % over the budget's 1.6 mV. The same draw on the whole extracted core is in "The extracted core".

## The extracted core

`signoff run signoff/triplet_sky130.toml` judges the SKY130 core on the netlist that it extracts from `build/sky130/gds/triplet_core.gds` (`make core KIT=sky130`, README, "Triplet core layout"), with capacitance only (`parasitics = "c"`, 1426 MOS fingers, 1 resistor, 2 MIM devices and 87 wiring capacitors). The dc bench's rows are judged again on the RC netlist (16 740 resistors and 333 capacitors) in `signoff/triplet_sky130_rc.toml`, whose limits `make rc-limits` copies from the locked table, and `make signoff-rc KIT=sky130` runs every bench on the RC netlist outside CI. The README's "CI time" says why CI takes capacitance only.

The layout is the one with 25 um tail fingers and the I2 cascodes biased from IB13. The table puts each row's worst figure over the five corners, with its corner, from these runs on it:

| Column | Run |
|---|---|
| Schematic | `signoff sim signoff/triplet_sky130.toml dc ramp ac twotone laser noise offset --schematic` ("Results at schematic level") |
| Extracted, C | `signoff run signoff/triplet_sky130.toml`: SIGNOFF PASS, drc, lvs and pex passed, 15 of 15 spec items, 7 of 7 faults caught |
| Extracted, RC | `make signoff-rc KIT=sky130`, the configuration `triplet_sky130-rc`, with the ramp of 300 steps: every row with RC at every corner, 15 of 15 binding spec items met (its verdict was FAIL only because the two ramp rows still stood on `signoff/pending`, which this run then cleared); the dc rows also in `signoff run signoff/triplet_sky130_rc.toml` (SIGNOFF PASS, 9 of 9), with the same figures within 0.01 % |
| Per-bin Monte Carlo | `make offset-mc KIT=sky130 CELLS=...` on the C-extracted core of the `signoff run` above (its offset run folder at tt), 40 samples, seeds 1 to 40, with the per-bin library (`tt_mm`) |

`make signoff-rc KIT=sky130` runs every row on the RC netlist. On the layout with 10 um tail fingers and the 2000-step ramp it left the two ramp rows open, because 4 of 5 ramp runs did not end within 90 minutes. With the ramp of 300 steps ("Benches") every ramp run ended, and every binding row is met with RC at every corner.

| Row | Limit | Schematic | Extracted, C | Extracted, RC | Per-bin Monte Carlo |
|---|---|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.454 (ss_cold_low) | 3.450 (ff_hot_low) | 3.471 (ss_cold_low) | |
| gm_zero (mS) | min 5.0 | 6.978 (ss_hot_low) | 6.973 (ss_hot_low) | 7.002 (ss_hot_low) | |
| expansion_pos, expansion_neg | min 1.1 | 1.130 (ss_hot_low) | 1.131 (ss_hot_low) | 1.129 (ss_hot_low) | |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.130 (ss_hot_low) | 1.131 (ss_hot_low) | 1.131 (ss_hot_low, -40 mV) | |
| tuning (dB) | min 10 | 13.88 (ss_hot_low) | 13.04 (ff_hot_low) | 11.89 (ff_hot_low) | |
| gm_bandwidth (GHz) | min 1.0 | 1.882 (ff_hot_low) | 2.418 (ff_hot_low) | 2.002 (ss_hot_low) | |
| offset_sigma (mV), 40 samples at tt | max 2.0 | 0.423 | 0.461 | 0.460 | 0.843 |
| offset_sigma_top_code (mV), 40 samples at tt | max 2.0 | 0.962 | 0.955 | 0.944 | 1.854 |
| offset_systematic (mV) | -1 to 1 | below 1e-7 | below 1e-6 at every corner | -0.095 (ss_cold_low) | |
| offset_systematic_top_code (mV) | -1 to 1 | below 1e-7 | 0 at every corner | -0.151 (ss_cold_low) | |
| tail13_error (%) | -5 to 5 | -0.57 (ff_cold_high) | -0.32 (ff_cold_high) | +0.74 (ss_cold_low) | |
| tail2_error (%), every code | -5 to 5 | +1.15 (ss_hot_low, code 0) | +1.29 (ff_hot_low, code 0) | +1.43 (ff_hot_low, code 0) | |
| gm_zero_top_code (mS), stretch | min 5.0 | 3.82 (ss_hot_low), missed | 3.81 (ss_hot_low), missed | 3.85 (ss_hot_low), missed | |
| laser_cancellation (dB), stretch, tt only | min 10 | 9.64 at code 1, missed | 3.33, missed | 2.34, missed | |

Every binding row holds on the schematic, with capacitance only and with RC at every corner. The layout costs 0.5 to 1.7 dB of tuning against the schematic with capacitance only, to 13.04 dB at ff_hot_low, and the RC wiring a further 0.8 to 1.3 dB, to 11.89 dB, still within the row's 10 dB but under the 12 dB that the budget keeps at schematic level. The band gains 0.5 GHz with capacitance only and keeps 2.00 GHz with RC. The laser trim was chosen on the schematic (code 1, `make codes`), and at the same code and current gain the extracted core cancels 3.33 dB (C) and 2.34 dB (RC); the stretch row stays missed until the trim is chosen on the extracted netlist.

The tuning and the ramp's expansion at +40 mV at each corner, schematic, C and RC, from the runs above:

| Corner | tuning, schematic (dB) | tuning, C (dB) | tuning, RC (dB) | ramp +40 mV, C | ramp +40 mV, RC |
|---|---|---|---|---|---|
| tt | 14.99 | 13.50 | 12.40 | 1.188 | 1.182 |
| ss_hot_low | 13.88 | 13.17 | 11.91 | 1.132 | 1.134 |
| ff_cold_high | 14.94 | 13.37 | 12.40 | 1.245 | 1.238 |
| ss_cold_low | 15.65 | 13.91 | 13.15 | 1.237 | 1.232 |
| ff_hot_low | 13.89 | 13.04 | 11.89 | 1.136 | 1.134 |

Both ramp columns come from the ramp of 300 steps, the C column from a `signoff run signoff/triplet_sky130.toml` made after the ramp changed, whose other figures were those of the table above.

### Where the layout costs margin

The layout costs tuning and leaves the other rows with their margins. The study below was made on the layout with 10 um tail fingers, before the present sizing point, and was not repeated on this layout; its figures are that layout's. There the tuning fell by 0.7 to 1.8 dB from the schematic, to 12.51 dB at ff_hot_low against the 12 dB that the budget keeps at schematic level. To find where, the C-extracted run folders at ff_hot_low were run again with groups of the 98 wiring capacitors taken out of the netlist (one-off ngspice runs, each on its own core, scripts not in the repository):

| Netlist at ff_hot_low | tuning (dB) | IMD3 at k = 0 and 7 (dBc) | gm band (GHz) | pin capacitance (pF) |
|---|---|---|---|---|
| schematic | 13.37 | -58.6, -45.3 | 1.876 | 8.22 |
| extracted, every wiring capacitor out | 12.64 | -59.9, -47.2 | 1.834 | 8.22 |
| extracted, outputs to S1, S2, S3 out (1.67 pF) | 11.49 | -63.5, -52.0 | 1.562 | 9.19 |
| extracted, inputs to S1 and S3 out (0.50 pF) | 12.39 | -65.3, -52.9 | 2.278 | 9.09 |
| extracted, as signed off | 12.51 | -65.2, -52.7 | 2.322 | 9.19 |

So 0.73 dB of the loss comes with the devices as extracted, before any wiring: the layout's diffusions and their junction areas differ from the schematic's. The wiring takes only 0.14 dB more, from two couplings that pull against each other. The outputs' wiring over the source nodes (OUTP to S1 592 fF, OUTN to S3 567 fF, and 283 and 230 fF to S2) lowers IMD3 at both codes by 5 to 6 dB and adds 1.0 dB of tuning and 0.76 GHz of band, as a second feedthrough path beside Cx. The metal over the Cx plates (249 and 248 fF from each input to its source node, about 6 % of Cx) adds 0.12 dB. The 836 fF between OUTP and OUTN loads no figure, because the benches hold both outputs. The band gained 0.45 GHz over the schematic. The wiring costs 0.14 dB of tuning and no other row's margin, and every row holds after extraction, so the layout and the sizing were left as they are.

The tails' source wiring shows only with RC. On this layout it moves the systematic offset to -0.095 mV at the default code and -0.151 mV at k = 7, and I1 + I3 to 0.74 % high at ss_cold_low, against below 1e-6 mV and -0.32 % with capacitance only (the runs of the table above). Both keep most of their margin.

### The I2 tail at code 0

The tail2 row judges I2 at every code, and the worst is at code 0 (I2 = 5 uA) at every corner but one. Before this sizing point the I2 cascode took its gate from an IR drop in the I2 reference branch, which scaled with the code, and at code 0 it left the I2 mirror near triode: +4.73 % on the schematic, and on the RC netlist at ff_cold_high -5.05 % with signoff's start-up file against +1.86 % without it, so that the reading moved by 7 % with the model's evaluation. The I2 cascodes now take their gate from the IB13 branch, whose bias does not follow the code (doc/sizing.md, "Results"), and I2 at code 0 reads +1.15 % on the schematic (ss_hot_low), +1.29 % with capacitance only and +1.43 % with RC (both ff_hot_low), from the runs of the table above.

The RC dc run folder at ff_cold_high of `signoff run signoff/triplet_sky130_rc.toml` was run again twice with ngspice, each on a core of its own (one-off, not in the repository): once with signoff's start-up file (`SPICE_USERINIT_DIR` at the run's `spice/` folder) and once with an empty start-up folder. I2 at code 0 read +0.169 % with the file and +0.149 % without it, 0.02 points apart against the 0.5 % that the issue allowed, and the other dc figures moved by less than 0.02 % (gm(0) 9.937 against 9.939 mS, I1 + I3 +0.519 against +0.532 %). The run took 82 s with the file and 119 s without it.

### The offset with the per-bin library

signoff draws SKY130 mismatch from the combined library, which varies the threshold only, so its offset rows read 0.461 and 0.955 mV on this layout. `make offset-mc` runs the same offset bench on the same extracted core with the kit's per-bin library, which also draws the subthreshold offset (voff). Over 40 samples at tt it gave 0.843 mV at the default code and 1.854 mV at k = 7 (means -0.010 and -0.172 mV, worst sample 5.43 mV at k = 7, seed 38), under the 2.0 mV row but over the budget's 1.6 mV. The margin at k = 7 is 7.3 %, inside the spread of a sigma from 40 samples (about 1.52 to 2.38 mV at 95 %), so another set of seeds can read over the row. With the combined library (`LIBRARY=combined`) the tool gave 0.461 and 0.955 mV on the same cells, signoff's own figures, and `tests/test_montecarlo.py` holds its first two samples to signoff's at every printed digit. The sizing study's Monte Carlo of the pairs alone on ideal tails gave 1.602 mV at k = 7; the tails and the wiring add the rest. Since signoff's rows pass, the per-bin figure stands here and the rows carry no pending entry.

### Convergence on the RC netlist

The RC configurations set `abstol=1e-10` in their `[spice]` options. The figures of this subsection were read on the layout with 10 um tail fingers and were not read again on this one. With the default 1 pA, the dc bench's +-200 mV sweep on the RC netlist fell back to dynamic gmin stepping at 74 of its 101 points at ff_cold_high and took 307 s; with 100 pA it took 28 s without gmin stepping, and its output current moved by at most 31 nA of 2.3 mA (one-off ngspice runs of the signoff run folder, each pinned to one core). Both whole runs of the dc configuration, before and after the option, met every row with the same worst figures within 0.001 mV of offset and 0.01 % of tail error.

A time step of the RC netlist costs about 2 s against 0.1 s with capacitance only: a 250 ns slice of the former ramp bench at tt took 105 s with RC (193 s with `method=gear`) and 5.7 s with capacitance only, model load included (one-off runs on one core each, on the layout with 10 um tail fingers). The former ramp's 2000 steps took over an hour a corner. The ramp of 300 steps took 139 to 363 s a corner with RC on the present layout (the run folders of `make signoff-rc`, timed again one to a core, one-off), and `make signoff-rc` still gives signoff three times its time-outs.

## The gm band, the tails and Cx

The first core had simple long tails, and the band missed on both kits: the mirrors' drain capacitance sat on the source nodes S1 and S3, and because the outer pairs are unequal their source nodes follow the input, so the current into that capacitance was steered mostly through the wide device and gm rose. Now the source nodes see only the cascodes' drains, and Cx from each input to the source node of the opposite outer pair feeds that current from the other side. The band is met on both kits at every corner, and on SKY130 it still ends by a rise at every corner. The sizing study chose Cx below the value at which the band ends by a fall (doc/sizing.md).

The tables below come from `make variants KIT=...`, which runs the ac bench at tt and ss_hot_low, the two-tone bench at tt and the dc bench at every corner on variants of the drawn netlist, with the resampled two-tone post script and the I2 row at every code. The last runs were made on the 25 um tail fingers with the I2 cascodes biased from IB13.

On SKY130 the cascodes hide the mirror devices: mirror and diode fingers at half or a quarter of the length and width move the band by less than 1 %, and only the tail errors grow (I2 to +2.70 % at a quarter). Ideal tails give 2.45 GHz and 15.66 dB at tt, so the cascode tails cost 0.4 % of the band and 0.7 dB of tuning there. Without the neutralisers the band widens to 3.85 GHz at tt, but the tuning at tt falls by 1.2 dB to 13.79 dB. The tuning is the closer row, so the neutralisers stay.

On SG13G2 too the tails' length moves the band by less than 0.3 %. Shorter tails lower the I1 + I3 error from +4.67 % to +3.22 % at a quarter, but raise the I2 error at code 0 from +9.64 % to +23.74 %, because the I2 mirror's drain step then costs more current (doc/sizing.md, "Results"). Without the neutralisers the band ends at 1.03 GHz at tt, from the gate-drain feedthrough, so they are needed there. Ideal tails end the band at 4.51 GHz at tt and 2.05 GHz at ss_hot_low and give 14.50 dB: Cx was sized against the cascodes' drain capacitance on the source nodes, and without it Cx over-compensates. The ideal-tail variant's I2 sink is the parameter file's mirror2_ratio times the current of the bench's I2 reference, so it follows the code as the decks set it (by `alter` on the reference source).

SKY130:

<!-- variants sky130 begin: generated by make variants KIT=sky130; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 2.44 | 1.98 | 14.99 | -0.57 (ff_cold_high) | +1.15 (ss_hot_low) |
| tails L/2 | mirror and diode fingers at half the length and width | 2.43 | 1.97 | 14.93 | -0.71 (ff_cold_high) | +2.17 (ss_hot_low) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 2.42 | 1.97 | 14.94 | -1.07 (ff_cold_high) | +2.70 (ss_hot_low) |
| no neutralisers | the parameter file's core without MNA and MNB | 3.85 | 3.33 | 13.79 | -0.57 (ff_cold_high) | +1.15 (ss_hot_low) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 2.45 | 1.98 | 15.66 | not run | not run |
<!-- variants sky130 end -->

SG13G2:

<!-- variants sg13g2 begin: generated by make variants KIT=sg13g2; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 43.58 | 40.32 | 14.06 | +4.67 (ff_hot_low) | +9.64 (tt) |
| tails L/2 | mirror and diode fingers at half the length and width | 43.49 | 39.99 | 14.11 | +3.49 (ff_hot_low) | +15.74 (ss_hot_low) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 43.46 | 39.91 | 14.13 | +3.22 (ff_hot_low) | +23.74 (ff_hot_low) |
| no neutralisers | the parameter file's core without MNA and MNB | 1.03 | 0.83 | 11.39 | +4.67 (ff_hot_low) | +9.64 (tt) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 4.51 | 2.05 | 14.50 | not run | not run |
<!-- variants sg13g2 end -->

## Corner crossings

The five corners of the specification are the crossings that the ranges allow. `make crossings KIT=sky130` (or `KIT=sg13g2`) runs the dc and ac benches once at every point of the full grid, outside CI: tt, ss and ff, against the supply at 90, 100 and 110 % of nominal, against -40, 27 and 125 C, with typical passives. At the four transistor extremes (ss at low supply and -40 C, ss at low supply and 125 C, ff at low supply and 125 C, ff at high supply and -40 C) it runs the passives at both of their corners too, 35 points in all. It runs the points in parallel, one ngspice thread a run (`SIZING_JOBS` sets how many at once), and judges each point against the binding rows of the locked table that a dc or ac run decides. A point whose run fails, or that prints no figure for a row, shows as failing. The command ends with exit status 1 when a point fails. The two-tone, ramp, offset, laser and noise benches are not run on the grid, so the tuning, the ramp expansion and the offset sigma rows are judged at the five corners only.

On SKY130 every point meets every one of those rows (`make crossings KIT=sky130` on the committed parameter file, table below). Some of the worst figures lie off the five corners: gm(0) is lowest, 6.963 mS, at ss, high supply and 125 C (6.978 mS at ss_hot_low), and the band is narrowest, 1.871 GHz, at ff, low supply and 125 C with the passives low (1.882 GHz at ff_hot_low). On SG13G2 (`make crossings KIT=sg13g2`) 26 of 35 points fail. The I2 row misses at 25 of them, at code 0, worst +10.84 % at ff, high supply and 27 C, for the reason that `doc/sizing.md` ("Results") gives. I1 + I3 reads +5.26 % at ff, low supply and 125 C with the capacitors at bcs, past the row, against +4.67 % at ff_hot_low, where the capacitors sit at wcs; both are on signoff/pending. The other SG13G2 rows hold at every point: gm(0) is lowest, 6.814 mS, and the band narrowest, 3.268 GHz, at ff, low supply and 125 C with the capacitors at wcs, which is ff_hot_low. At tt, nominal supply and 27 C the tables give the same figures as the signoff runs at their tt corner, for example gm(0) 8.584 and 8.705 mS and a band of 2.437 and 43.58 GHz.

SKY130:

<!-- crossings sky130 begin: generated by make crossings KIT=sky130; do not edit by hand -->
35 points, 0 failing (`make crossings KIT=sky130`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 1, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.62 | -40 | typical | 3.445 | 9.849 | 1.237 | 1.237 | 2.814 | 8.632e-09 | 1.76e-08 | -0.195 | -0.03062 | met |
| tt_low_27 | tt | 1.62 | 27 | typical | 3.446 | 8.595 | 1.185 | 1.185 | 2.433 | -2.721e-08 | -4.846e-08 | -0.1745 | 0.07828 | met |
| tt_low_125 | tt | 1.62 | 125 | typical | 3.448 | 6.998 | 1.132 | 1.132 | 1.922 | 8.771e-09 | 1.61e-08 | -0.09153 | 0.8644 | met |
| tt_nominal_-40 | tt | 1.8 | -40 | typical | 3.445 | 9.834 | 1.238 | 1.238 | 2.809 | -2.145e-10 | -2.75e-10 | -0.1932 | -0.03029 | met |
| tt_nominal_27 | tt | 1.8 | 27 | typical | 3.446 | 8.584 | 1.186 | 1.186 | 2.437 | -4.284e-08 | -8.024e-08 | -0.1722 | 0.07843 | met |
| tt_nominal_125 | tt | 1.8 | 125 | typical | 3.448 | 6.99 | 1.133 | 1.133 | 1.961 | -3.772e-08 | -6.659e-08 | -0.08853 | 0.8645 | met |
| tt_high_-40 | tt | 1.98 | -40 | typical | 3.445 | 9.819 | 1.238 | 1.238 | 2.803 | -1.444e-08 | -2.569e-08 | -0.1912 | -0.02977 | met |
| tt_high_27 | tt | 1.98 | 27 | typical | 3.446 | 8.572 | 1.186 | 1.186 | 2.434 | 4.011e-09 | 8.072e-09 | -0.1699 | 0.07857 | met |
| tt_high_125 | tt | 1.98 | 125 | typical | 3.448 | 6.98 | 1.133 | 1.133 | 1.97 | 2.587e-08 | 4.598e-08 | -0.08568 | 0.8646 | met |
| ss_low_-40 | ss | 1.62 | -40 | typical | 3.451 | 9.811 | 1.233 | 1.233 | 2.883 | -9.428e-09 | -1.875e-08 | 0.005736 | 0.3318 | met |
| ss_low_27 | ss | 1.62 | 27 | typical | 3.451 | 8.565 | 1.182 | 1.182 | 2.49 | -2.234e-08 | -4.075e-08 | -0.003117 | 0.3049 | met |
| ss_low_125 | ss | 1.62 | 125 | typical | 3.453 | 6.981 | 1.13 | 1.13 | 1.967 | -1.509e-08 | -2.928e-08 | 0.05896 | 0.9021 | met |
| ss_nominal_-40 | ss | 1.8 | -40 | typical | 3.451 | 9.796 | 1.234 | 1.234 | 2.877 | 3.101e-09 | 6.226e-09 | 0.007601 | 0.332 | met |
| ss_nominal_27 | ss | 1.8 | 27 | typical | 3.451 | 8.555 | 1.182 | 1.182 | 2.493 | 9.21e-09 | 1.579e-08 | 0.00104 | 0.3051 | met |
| ss_nominal_125 | ss | 1.8 | 125 | typical | 3.453 | 6.973 | 1.13 | 1.13 | 2.006 | 2.559e-08 | 4.449e-08 | 0.06211 | 0.9022 | met |
| ss_high_-40 | ss | 1.98 | -40 | typical | 3.451 | 9.781 | 1.234 | 1.234 | 2.871 | 1.648e-08 | 2.896e-08 | 0.009656 | 0.3322 | met |
| ss_high_27 | ss | 1.98 | 27 | typical | 3.451 | 8.543 | 1.183 | 1.183 | 2.49 | 3.403e-08 | 5.974e-08 | 0.003461 | 0.3052 | met |
| ss_high_125 | ss | 1.98 | 125 | typical | 3.453 | 6.963 | 1.131 | 1.131 | 2.015 | 2.817e-09 | 9.633e-09 | 0.06511 | 0.9023 | met |
| ff_low_-40 | ff | 1.62 | -40 | typical | 3.439 | 9.888 | 1.241 | 1.241 | 2.75 | 1.472e-09 | 1.72e-09 | -0.3798 | -0.2946 | met |
| ff_low_27 | ff | 1.62 | 27 | typical | 3.441 | 8.626 | 1.188 | 1.188 | 2.38 | -1.417e-08 | -2.559e-08 | -0.3297 | -0.2016 | met |
| ff_low_125 | ff | 1.62 | 125 | typical | 3.444 | 7.017 | 1.134 | 1.134 | 1.88 | 6.614e-09 | 1.12e-08 | -0.2225 | 0.8277 | met |
| ff_nominal_-40 | ff | 1.8 | -40 | typical | 3.439 | 9.874 | 1.241 | 1.241 | 2.745 | 1.93e-08 | 3.165e-08 | -0.378 | -0.2944 | met |
| ff_nominal_27 | ff | 1.8 | 27 | typical | 3.441 | 8.615 | 1.189 | 1.189 | 2.384 | -2.267e-08 | -4.219e-08 | -0.3275 | -0.2015 | met |
| ff_nominal_125 | ff | 1.8 | 125 | typical | 3.444 | 7.008 | 1.135 | 1.135 | 1.919 | 1.355e-09 | 3.03e-10 | -0.2196 | 0.8282 | met |
| ff_high_-40 | ff | 1.98 | -40 | typical | 3.439 | 9.859 | 1.241 | 1.241 | 2.741 | -2.619e-08 | -5.018e-08 | -0.3761 | -0.2942 | met |
| ff_high_27 | ff | 1.98 | 27 | typical | 3.441 | 8.603 | 1.189 | 1.189 | 2.382 | 2.207e-10 | 7.193e-10 | -0.3253 | -0.2014 | met |
| ff_high_125 | ff | 1.98 | 125 | typical | 3.444 | 6.998 | 1.135 | 1.135 | 1.929 | -2.092e-08 | -4.081e-08 | -0.2169 | 0.8283 | met |
| ss_low_-40_low | ss | 1.62 | -40 | low | 3.446 | 9.798 | 1.234 | 1.234 | 2.86 | 1.833e-08 | 3.329e-08 | -0.1694 | 0.3312 | met |
| ss_low_-40_high | ss | 1.62 | -40 | high | 3.453 | 9.817 | 1.233 | 1.233 | 2.892 | -2.429e-08 | 3.417e-08 | 0.08024 | 0.3329 | met |
| ss_low_125_low | ss | 1.62 | 125 | low | 3.451 | 6.984 | 1.13 | 1.13 | 1.948 | -2.241e-08 | -4.401e-08 | 0.01268 | 0.6652 | met |
| ss_low_125_high | ss | 1.62 | 125 | high | 3.453 | 6.978 | 1.13 | 1.13 | 1.977 | -2.069e-08 | -3.61e-08 | 0.08576 | 1.148 | met |
| ff_low_125_low | ff | 1.62 | 125 | low | 3.441 | 7.017 | 1.134 | 1.134 | 1.871 | 1.544e-08 | 2.929e-08 | -0.309 | 0.5572 | met |
| ff_low_125_high | ff | 1.62 | 125 | high | 3.445 | 7.017 | 1.134 | 1.134 | 1.882 | 1.568e-08 | 2.823e-08 | -0.1787 | 1.097 | met |
| ff_high_-40_low | ff | 1.98 | -40 | low | 3.434 | 9.842 | 1.242 | 1.242 | 2.729 | -1.115e-08 | 3.02e-08 | -0.5731 | -0.2959 | met |
| ff_high_-40_high | ff | 1.98 | -40 | high | 3.442 | 9.866 | 1.241 | 1.241 | 2.741 | 1.385e-08 | 2.533e-08 | -0.2965 | -0.2911 | met |
<!-- crossings sky130 end -->

SG13G2:

<!-- crossings sg13g2 begin: generated by make crossings KIT=sg13g2; do not edit by hand -->
35 points, 26 failing (`make crossings KIT=sg13g2`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 2.5, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.08 | -40 | typical | 3.019 | 10.3 | 1.293 | 1.303 | 50 | -0.01029 | 5.711e-12 | 0.275 | 5.486, missed | missed: tail2_error |
| tt_low_27 | tt | 1.08 | 27 | typical | 3.028 | 8.619 | 1.24 | 1.24 | 46.43 | -0.007739 | 1.49e-11 | 0.6114 | 9.612, missed | missed: tail2_error |
| tt_low_125 | tt | 1.08 | 125 | typical | 3.083 | 6.876 | 1.173 | 1.173 | 39.53 | -0.005386 | -0.0001632 | 2.93 | 5.992, missed | missed: tail2_error |
| tt_nominal_-40 | tt | 1.2 | -40 | typical | 3.019 | 10.45 | 1.301 | 1.302 | 50 | -0.01086 | -0.0003238 | 0.2872 | 5.505, missed | missed: tail2_error |
| tt_nominal_27 | tt | 1.2 | 27 | typical | 3.028 | 8.705 | 1.251 | 1.252 | 43.58 | -0.008508 | -0.0002587 | 0.6281 | 9.638, missed | missed: tail2_error |
| tt_nominal_125 | tt | 1.2 | 125 | typical | 3.084 | 6.955 | 1.178 | 1.171 | 36.5 | -0.005606 | -1.623e-11 | 2.96 | 6.026, missed | missed: tail2_error |
| tt_high_-40 | tt | 1.32 | -40 | typical | 3.019 | 10.58 | 1.312 | 1.302 | 50 | -0.01152 | 6.338e-11 | 0.2974 | 5.521, missed | missed: tail2_error |
| tt_high_27 | tt | 1.32 | 27 | typical | 3.029 | 8.803 | 1.261 | 1.261 | 41.92 | -0.008951 | -0.000274 | 0.6419 | 9.66, missed | missed: tail2_error |
| tt_high_125 | tt | 1.32 | 125 | typical | 3.084 | 7.03 | 1.185 | 1.185 | 34.78 | -0.005864 | -0.0001799 | 2.985 | 6.053, missed | missed: tail2_error |
| ss_low_-40 | ss | 1.08 | -40 | typical | 3.012 | 10.8 | 1.3 | 1.301 | 50 | -0.01067 | -0.0003118 | 0.04323 | 2.417 | met |
| ss_low_27 | ss | 1.08 | 27 | typical | 3.02 | 8.967 | 1.249 | 1.249 | 48.65 | -1.887e-11 | 6.067e-12 | 0.3407 | 7.054, missed | missed: tail2_error |
| ss_low_125 | ss | 1.08 | 125 | typical | 3.058 | 7.1 | 1.176 | 1.176 | 40.42 | -0.005538 | -0.0001678 | 1.861 | 7.487, missed | missed: tail2_error |
| ss_nominal_-40 | ss | 1.2 | -40 | typical | 3.012 | 10.97 | 1.308 | 1.309 | 50 | 2.911e-09 | -0.0003337 | 0.0558 | 2.434 | met |
| ss_nominal_27 | ss | 1.2 | 27 | typical | 3.021 | 9.079 | 1.258 | 1.258 | 45.8 | -0.008856 | -2.404e-11 | 0.3608 | 7.079, missed | missed: tail2_error |
| ss_nominal_125 | ss | 1.2 | 125 | typical | 3.06 | 7.186 | 1.182 | 1.182 | 37.57 | -0.00579 | -0.0001766 | 1.902 | 7.522, missed | missed: tail2_error |
| ss_high_-40 | ss | 1.32 | -40 | typical | 3.012 | 11.11 | 1.33 | 1.321 | 50 | -0.01201 | -0.0003582 | 0.06629 | 2.449 | met |
| ss_high_27 | ss | 1.32 | 27 | typical | 3.021 | 9.188 | 1.267 | 1.278 | 44.09 | -0.009341 | 3.762e-11 | 0.3774 | 7.1, missed | missed: tail2_error |
| ss_high_125 | ss | 1.32 | 125 | typical | 3.061 | 7.265 | 1.189 | 1.189 | 35.89 | -0.006072 | -0.0001864 | 1.936 | 7.55, missed | missed: tail2_error |
| ff_low_-40 | ff | 1.08 | -40 | typical | 3.025 | 10.16 | 1.295 | 1.295 | 50 | -0.01032 | -0.000305 | 0.5056 | 8.665, missed | missed: tail2_error |
| ff_low_27 | ff | 1.08 | 27 | typical | 3.038 | 8.491 | 1.245 | 1.245 | 46.42 | -0.008122 | -0.0002444 | 0.9765 | 10.79, missed | missed: tail2_error |
| ff_low_125 | ff | 1.08 | 125 | typical | 3.125 | 6.855 | 1.166 | 1.173 | 40.21 | -0.005189 | -0.0001625 | 4.807 | 3.392 | met |
| ff_nominal_-40 | ff | 1.2 | -40 | typical | 3.026 | 10.31 | 1.313 | 1.303 | 50 | -0.01083 | -2.317e-11 | 0.5175 | 8.685, missed | missed: tail2_error |
| ff_nominal_27 | ff | 1.2 | 27 | typical | 3.038 | 8.591 | 1.252 | 1.252 | 43.31 | -0.008471 | -0.0002567 | 0.9915 | 10.82, missed | missed: tail2_error |
| ff_nominal_125 | ff | 1.2 | 125 | typical | 3.126 | 6.891 | 1.185 | 1.182 | 36.8 | -0.01036 | -0.0001832 | 4.831 | 3.422 | met |
| ff_high_-40 | ff | 1.32 | -40 | typical | 3.026 | 10.44 | 1.313 | 1.314 | 50 | -0.01145 | -0.0003444 | 0.5274 | 8.701, missed | missed: tail2_error |
| ff_high_27 | ff | 1.32 | 27 | typical | 3.038 | 8.686 | 1.261 | 1.262 | 41.55 | 1.193e-11 | -0.0002711 | 1.004 | 10.84, missed | missed: tail2_error |
| ff_high_125 | ff | 1.32 | 125 | typical | 3.126 | 6.99 | 1.185 | 1.186 | 34.89 | -0.005831 | -0.0001774 | 4.85 | 3.446 | met |
| ss_low_-40_bcs | ss | 1.08 | -40 | bcs | 3.012 | 10.82 | 1.299 | 1.31 | 50 | -0.01064 | -0.0003108 | 0.06435 | 1.511 | met |
| ss_low_-40_wcs | ss | 1.08 | -40 | wcs | 3.012 | 10.8 | 1.3 | 1.301 | 50 | -0.01067 | -0.000312 | 0.04098 | 3.723 | met |
| ss_low_125_bcs | ss | 1.08 | 125 | bcs | 3.074 | 7.178 | 1.173 | 1.174 | 40.57 | 2.541e-09 | -8.862e-12 | 2.398 | 6.383, missed | missed: tail2_error |
| ss_low_125_wcs | ss | 1.08 | 125 | wcs | 3.048 | 7.045 | 1.185 | 1.178 | 40.32 | 1.094e-09 | 6.953e-12 | 1.5 | 8.64, missed | missed: tail2_error |
| ff_low_125_bcs | ff | 1.08 | 125 | bcs | 3.138 | 6.903 | 1.173 | 1.173 | 40.46 | -0.005355 | -0.0001615 | 5.263, missed | 2.496 | missed: tail13_error |
| ff_low_125_wcs | ff | 1.08 | 125 | wcs | 3.121 | 6.814 | 1.175 | 1.176 | 3.268 | -0.005428 | -0.0001766 | 4.667 | 4.312 | met |
| ff_high_-40_bcs | ff | 1.32 | -40 | bcs | 3.026 | 10.46 | 1.311 | 1.312 | 50 | -0.01143 | -0.0003442 | 0.5394 | 7.062, missed | missed: tail2_error |
| ff_high_-40_wcs | ff | 1.32 | -40 | wcs | 3.028 | 10.43 | 1.313 | 1.314 | 50 | -0.01147 | 2.317e-12 | 0.5887 | 10.35, missed | missed: tail2_error |
<!-- crossings sg13g2 end -->

## Faults

The fault outer_ratio_one sets A = 1 in design/triplet_KIT.toml (tests/faults/outer_ratio_one_KIT.patch). signoff applies it to a copy, runs `make netlists KIT=...` there, and requires spec:expansion_pos to fail. It is caught on both kits, with the expansion at 0.90 to 0.94 on SKY130 and 0.97 on SG13G2 at every corner.

The fault inner_uncrossed swaps the drains of the inner pair in the schematic (tests/faults/inner_uncrossed_KIT.patch), so the inner pair adds to the outer pairs in place of being subtracted. signoff requires spec:tuning to fail, and the fault inner_uncrossed_expansion requires spec:expansion_pos to fail under the same patch. Both are caught on both kits. Under the patch the tuning falls to -26.2 to -18.3 dB on SKY130 and to -5.4 dB at ff_hot_low on SG13G2, where it stays above 10 dB at one corner, and the expansion falls to 1.02 to 1.03 on SKY130 and 0.94 to 1.00 on SG13G2. These figures come from the signoff runs of the results above.

On SKY130 the faults now run on the extracted core: signoff applies each patch to a copy, runs `make netlists core KIT=sky130` there, and extracts the copy's layout. In the last `signoff run signoff/triplet_sky130.toml` ("The extracted core", on the layout with 25 um tail fingers) all four were caught: outer_ratio_one with the expansion at 0.896 to 0.944, inner_uncrossed with the tuning at -23.1 to -14.2 dB and inner_uncrossed_expansion with the expansion at 1.022 to 1.028, each at all five corners. The patch of inner_uncrossed turns the inner pair's drains in the layout generator too (`PAIR_NETS` in `src/tisane_tiles/core/triplet.py`), so that the copy's layout still matches its schematic.

The fault tail_finger_lvs (tests/faults/tail_finger_lvs_sky130.patch) leaves out one column of the IB13 reference branch in the layout alone, one of the diode's two fingers and the cascode finger above it, and must fail lvs. It was caught in the same run: netgen reported XMR13 at W = 6.25 um in the layout against 12.5 um in the schematic and XMD13 at 25 um against 50 um.

The fault tail_finger_current runs the same patch through the dc bench and must fail spec:tail13_error; it read +98.6 to +99.5 % over the corners. The fault tail_output_finger leaves out one column of the I1 output (55 fingers against I3's 56) and must fail spec:offset_systematic_top_code; it read 3.55 to 5.04 mV over the corners, against a hand number at tt of 7/9 x 24.29 uA over gm at k = 7 (4.593 mS), 4.11 mV, where the run read 4.094 mV. At ss_hot_low the offset lay past the +-5 mV sweep of the top code; the dc bench sweeps the top code again over +-50 mV in 5 mV steps, and the post script reads the offset there when the fine sweep does not cross zero (`tests/test_post.py` holds both sweeps to hand-made lines). Before that sweep the run at ss_hot_low gave no value, and signoff did not count the fault as caught.
