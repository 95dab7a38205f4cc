# Schematics and benches of the triplet core

The core is drawn once for each kit in xschem, as xschem/sky130/triplet_core.sch and xschem/sg13g2/triplet_core.sch. Both hold the same circuit: the three source-coupled pairs, the two neutralising devices, a cascode mirror for each tail, one capacitor Cx from each input to the source node of the opposite outer pair, and dummy fingers at every row end. Every bulk and the p-tap guard ring sit on VSS. VDD feeds the n-well ring alone, so it is a port with no device on it.

| Port | Net of the schematic |
|---|---|
| INP, INN | gates of the pairs and of the neutralisers, top plates of CX1 and CX3 |
| OUTP, OUTN | drains of the pairs; drain and source of the neutralisers |
| IB13 | top of RB13, gates of MR13, MC1 and MC3 (the cascode gate line of I1 and I3) |
| IB2 | top of RB2, gates of MR2 and MC2 |
| VDD | no device (n-well guard ring) |
| VSS | sources of the mirrors, bulks, resistor bodies, dummies |

Each tail is a self-biased wide-swing cascode mirror. The reference current flows from its pin through the bias resistor (RB13, RB2) into node VB, which is the gate line of the mirror devices, then through the reference cascode (MR) and the reference mirror device (MD) to VSS. The cascode gates sit on the pin, one resistor drop above VB, so every cascode runs at the same current density as MR and the mirror devices see the same drain voltage (X in the reference, T1, T2 and T3 in the outputs). The source nodes S1, S2 and S3 see only the cascodes' drains. The resistor's value does not set the ratio. It only sets how far the mirror drains sit above their saturation voltage, and it must stay below the cascode's threshold so that MR stays saturated. A diode-connected NMOS in its place drops a whole gate-source voltage (about 0.78 V on SKY130 with its body effect) and puts every cascode into triode, which is why a resistor is used.

| Net | Devices |
|---|---|
| VB13, VB2 | bottom of RB, drain of MR, gates of MD and of the output mirror devices |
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
| dc | sweep of -200 to 200 mV in 4 mV steps at the default code, +-5 mV at every code, operating points at -40, 0 and +40 mV, and one at zero input for every code | gm0_ms, gm0_k0_ms to gm0_k7_ms, expansion_p40, expansion_m40, offset_mv, offset_k7_mv, supply_ma, tail13_error_pct, tail2_error_pct, tail2_error_code, tail2_error_k0_pct to tail2_error_k7_pct, source_min_v, a1_ms, a3 |
| ramp | transient ramp from -100 to 100 mV in 10 us, 5 ns steps, default code | gm0_ms, expansion_p40, expansion_m40 |
| ac | 10 MHz to 50 GHz, 50 points a decade, default code | gm_10mhz_ms, gm_bw_ghz, gm_bw_rise, cin_ff |
| offset | a servo loop that drives the input until the output current difference is zero, one operating point at the default code and one at k = 7 | offset_mv, offset_k7_mv |
| twotone | two tones at 700 and 705 MHz, 20 mV peak each, 20 ns settling and a 200 ns window, at k = 0 and k = 7 | imd3_k0_dbc, imd3_k7_dbc, imd3_tuning_db, the phase of each product at both codes |
| laser | the two tones through the laser model, behind the core at the stored best code and behind a linear gm | imd3_cancel_db, imd3_laser_core_dbc, imd3_laser_linear_dbc, imd3_core_dbc, laser_carrier_db, drive_peak_ma |
| noise | .noise at 700 MHz, default code, noiseless 50 ohm sources | vn_nv_rthz |

The decks write their sweeps with wrdata into the run folder. The post script, `python3 -m tisane_tiles.post dc|ramp|ac|twotone|laser`, turns them into figures. gm is the central difference over +-1 mV in the dc bench, read from the 4 mV sweep by linear interpolation, and a straight-line fit over +-1 mV in the ramp bench. The odd fit takes a1 and a3 of (I(v) - I(-v)) / 2 over |v| <= 50 mV, with a1 in mS and a3 in A/V^3. gm_bw_ghz is the lowest frequency where |gm| leaves +-3 dB of its 10 MHz value, interpolated in log frequency, and gm_bw_rise is 1 when the band ends by a rise. cin_ff is the capacitance of the INP pin under differential drive, from the imaginary part of its admittance at 10 MHz. A sweep that is missing, garbled or too short stops the post script with an error, so the run fails.

The dc bench reads both tails at -40, 0 and +40 mV, once with both references on and once with IB2 turned off. I2 is the drop in output current that turning IB2 off gives, and I1 + I3 is the output current that is left, each against the schematic's mirror ratio times its own reference current. The worst of the three inputs, with its sign, is the figure. IB13 stays on, because the I2 cascodes (MR2 and MC2) take their gates from the IB13 branch, so if you turned IB13 off, I2 would go with it. What the I2 mirror still leaks with IB2 off is counted in I1 + I3. It is 13 uA (0.55 % of I1 + I3) on SG13G2 at ff_hot_low and 0.01 uA on SKY130. I2 is also measured at zero input at every code, one operating point a code with both references on and one with IB2 off, and tail2_error_pct is the worst of the three inputs at the default code and the eight codes, with the code of the worst in tail2_error_code. The lowest code is the hardest. The IB2 pin sits at the gate voltage of MD2, which at a small reference lies close to X2, so MR2 runs in its linear region and the output cascode lifts T2 above X2. On the SKY130 schematic this happens at the hot corners, where MR2 keeps less than 3 mV of drain voltage at code 0 and T2 lies 130 to 170 mV above X2, and I2 reads at most 1.6 % high (ss_hot_low). I1 + I3 stays within -0.99 to +0.40 % over the five corners. On the SG13G2 schematic MR2 keeps less than 1 mV of drain voltage at code 0 and 7 to 22 mV at the default code at every corner. I2 then reads 10.1 to 16.7 % high at code 0 and up to 4.4 % high at the default code, and I1 + I3 reads up to 3.1 % high (ff_hot_low). These operating points were read with one-off decks at schematic level that are not in the repository.

Note that offset_mv of the dc bench is the systematic offset. It is the zero crossing of the default-code sweep, and offset_k7_mv is that of the +-5 mV sweep at k = 7. The offset bench gives the same figures with mismatch on, once for each of the 40 samples that signoff draws. A current-controlled source sets the input to -10 Mohm times the output current difference, so that with gm near 6 mS the loop gain is about 6e4 and each code takes one operating point instead of a sweep. The bench also prints what is left of the output current difference (servo_residual_ua, servo_residual_k7_ua), which no row judges. `tests/test_offset_servo.py` runs it on one mismatch sample (seed 3) at tt of both kits beside the former bench, a sweep of +-20 mV in 0.5 mV steps and its zero crossing (`tests/cases/offset_sweep.sp`), and holds the two within 5 uV at both codes on a sample whose offsets lie well above that, so that a factor of 2 or a wrong sign would fail. In its runs on the committed parameter files the two paths agreed within 0.1 uV (SKY130 +0.3424 and +0.6431 mV, SG13G2 +0.4230 and +0.9585 mV at the default code and k = 7).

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

`tests/test_startup.py` runs the bench at every corner of both kits, and CI runs it in `make test`. On the committed cores every corner passes. The bias settled at 3.35 to 4.07 us on SKY130 and 2.32 to 3.28 us on SG13G2, and every bias node's four solutions lay within 0.001 mV. The test also feeds the judge damaged logs and a toy bias with a second state, each of which must fail.

## Results at schematic level

The SKY130 figures come from `signoff sim signoff/triplet_sky130.toml dc ramp ac twotone laser noise offset --schematic` on the netlists of the committed parameter file (10.5 um pair fingers, 70 + 70 inner fingers), with the two-tone records resampled and the I2 tail judged at every code as described above. The SG13G2 figures come from `signoff run signoff/triplet_sg13g2.toml` at schematic level (13 um fingers, tails and neutralisers repeated by m), its tuning, tail2 and laser rows from the runs of this issue (`signoff sim signoff/triplet_sg13g2.toml dc twotone` and the signoff run), the others from the run before it, whose netlists and benches did not change for them. Every row is the worst over the five corners, with its corner, and the offset sigma rows are over 40 samples at tt. Every binding row is met on SKY130. On SG13G2 the tail2 row, now judged at every code, misses at code 0, and stays on `signoff/pending` with the core's other rows until its layout. The architecture's budgets are gm(0) 5.5 mS, expansion 1.12, tuning 12 dB, band 1.3 and 3.2 GHz, supply 3.8 mA, tail errors 4 % and offset sigma at k = 7 1.6 mV. The SKY130 tail2 figure at code 0 (4.73 %) is over its 4 % budget, and so is the SKY130 offset sigma at k = 7 as the per-bin Monte Carlo gives it (below and in "The extracted core").

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.406 (ss_hot_low) | 3.039 (ff_hot_low) |
| gm_zero (mS) | min 5.0 | 6.998 (ss_hot_low) | 6.824 (ff_hot_low) |
| expansion_pos, expansion_neg | min 1.1 | 1.130 (ss_hot_low) | 1.165 (ff_hot_low) |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.130 (ss_hot_low) | 1.172 (ff_hot_low) |
| tuning (dB) | min 10 | 13.37 (ss_hot_low) | 13.89 (ss_hot_low) |
| gm_bandwidth (GHz) | min 1.0 (SKY130), 2.5 (SG13G2) | 1.876 (ff_hot_low) | 3.404 (ff_hot_low) |
| offset_sigma (mV) | max 2.0 | 0.438 | 0.679 |
| offset_sigma_top_code (mV) | max 2.0 | 0.996 | 1.469 |
| offset_systematic, offset_systematic_top_code (mV) | -1 to 1 | below 1e-7 | -0.0114 (ff_cold_high) |
| tail13_error (%) | -5 to 5 | -0.99 (ff_cold_high) | +2.03 (ff_hot_low) |
| tail2_error (%), every code | -5 to 5 | +4.73 (ss_hot_low, code 0) | +9.64 (ss_hot_low, code 0), missed |
| gm_zero_top_code (mS), stretch | min 5.0 | 3.82 (ff_hot_low), missed | 3.72 (ff_hot_low), missed |
| laser_cancellation (dB), stretch, tt only | min 10 | 9.54 at code 1, missed | 13.30 at code 1 |

The tuning, the band and the noise density (the stretch row input_noise, which has no limit) at each corner, from the same runs (the SG13G2 band and noise from the run before this issue's):

| Corner | tuning, SKY130 (dB) | tuning, SG13G2 (dB) | gm band, SKY130 (GHz) | gm band, SG13G2 (GHz) | noise, SKY130 (nV/rtHz) | noise, SG13G2 (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 14.43 | 14.03 | 2.43 | 43.64 | 11.73 | 5.11 |
| ss_hot_low | 13.37 | 13.89 | 1.98 | 40.38 | 16.32 | 6.69 |
| ff_cold_high | 14.53 | 14.17 | 2.72 | above 50 | 8.86 | 4.01 |
| ss_cold_low | 14.95 | 14.11 | 2.90 | above 50 | 9.42 | 3.94 |
| ff_hot_low | 13.37 | 14.20 | 1.88 | 3.40 | 17.49 | 7.52 |

The SG13G2 band ends far above the row at four corners; at ff_cold_high and ss_cold_low |gm| stays within 3 dB up to the ac sweep's end at 50 GHz. At ff_hot_low it ends at 3.40 GHz by the dip that follows the capacitors' wcs corner, as the 5 um point's did (3.46 GHz).

The ac bench also reads the pin capacitance: 8.00 to 8.28 pF at each SKY130 pin and 5.33 to 5.61 pF at each SG13G2 pin over the corners. The SG13G2 pins carried 3.3 to 3.5 pF with the 5 um point; the chosen point's pairs and neutralisers are 1.6 times as wide. With the 50 ohm sources the pins make a pole near 400 MHz on SKY130 and 600 MHz on SG13G2. The gm and tuning rows are judged at the pins or as ratios, so they do not see it, but the noise referred to the source does. No row of the specification bounds the pin capacitance or the noise.

The SKY130 offset sigma rows read low, because signoff draws SKY130 mismatch from the combined library, which varies the threshold only. The sizing study's Monte Carlo of the pairs with the per-bin library, which also draws the subthreshold offset, gave 1.602 mV at k = 7 (doc/sizing.md), under the 2.0 mV row but 0.1 % over the budget's 1.6 mV. The same draw on the whole extracted core is in "The extracted core".

## The extracted core

`signoff run signoff/triplet_sky130.toml` judges the SKY130 core on the netlist that it extracts from `build/sky130/gds/triplet_core.gds` (`make core KIT=sky130`, README, "Triplet core layout"), with capacitance only (`parasitics = "c"`, 1856 MOS fingers, 2 resistors, 2 MIM devices and 98 wiring capacitors). The dc bench's rows are judged again on the RC netlist (about 24 000 resistors) in `signoff/triplet_sky130_rc.toml`, whose limits `make rc-limits` copies from the locked table, and `make signoff-rc KIT=sky130` runs every bench on the RC netlist outside CI. The README's "CI time" says why CI takes capacitance only.

The table puts each row's worst figure over the five corners, with its corner, from four runs on the layout of this issue:

| Column | Run |
|---|---|
| Schematic | `signoff sim signoff/triplet_sky130.toml dc ramp ac twotone laser noise offset --schematic` ("Results at schematic level") |
| Extracted, C | `signoff run signoff/triplet_sky130.toml`: SIGNOFF PASS, drc, lvs and pex passed, 15 of 15 spec items, 7 of 7 faults caught |
| Extracted, RC | `make signoff-rc KIT=sky130`, the configuration `triplet_sky130-rc` (SIGNOFF OPEN: 13 of 15 spec items met, the ramp rows open because 4 of 5 ramp runs did not end within 90 minutes) |
| Per-bin Monte Carlo | `make offset-mc KIT=sky130 CELLS=...` on the C-extracted core of a `signoff sim signoff/triplet_sky130.toml offset --corner tt` run, 40 samples, seeds 1 to 40, with the per-bin library (`tt_mm`) |

| Row | Limit | Schematic | Extracted, C | Extracted, RC | Per-bin Monte Carlo |
|---|---|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.406 (ss_hot_low) | 3.394 (ff_hot_low) | 3.377 (ff_hot_low) | |
| gm_zero (mS) | min 5.0 | 6.998 (ss_hot_low) | 6.973 (ss_hot_low) | 6.895 (ss_hot_low) | |
| expansion_pos, expansion_neg | min 1.1 | 1.130 (ss_hot_low) | 1.131 (ss_hot_low) | 1.130 (ss_hot_low) | |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.130 (ss_hot_low) | 1.131 (ss_hot_low) | 1.241 at ff_cold_high, the one corner that ended; open at the other four | |
| tuning (dB) | min 10 | 13.37 (ss_hot_low) | 12.51 (ff_hot_low) | 11.44 (ff_hot_low) | |
| gm_bandwidth (GHz) | min 1.0 | 1.876 (ff_hot_low) | 2.322 (ff_hot_low) | 1.912 (ss_hot_low) | |
| offset_sigma (mV), 40 samples at tt | max 2.0 | 0.438 | 0.424 | 0.426 | 0.884 |
| offset_sigma_top_code (mV), 40 samples at tt | max 2.0 | 0.996 | 0.871 | 0.884 | 1.890 |
| offset_systematic (mV) | -1 to 1 | below 1e-7 | 0 at every corner | -0.097 (ss_cold_low) | |
| offset_systematic_top_code (mV) | -1 to 1 | below 1e-7 | 0 at every corner | -0.153 (ss_cold_low) | |
| tail13_error (%) | -5 to 5 | -0.99 (ff_cold_high) | -0.29 (ff_cold_high) | -1.16 (ff_cold_high) | |
| tail2_error (%), every code | -5 to 5 | +4.73 (ss_hot_low, code 0) | +4.02 (ff_hot_low, code 0) | +3.94 (ff_hot_low, code 0) | |
| gm_zero_top_code (mS), stretch | min 5.0 | 3.82 (ff_hot_low), missed | 3.82 (ss_hot_low), missed | 3.75 (ss_hot_low), missed | |
| laser_cancellation (dB), stretch, tt only | min 10 | 9.54 at code 1, missed | 2.28, missed | 1.67, missed | |

Every binding row holds with capacitance only and with RC at every corner, except the ramp rows with RC, which gave a figure at ff_cold_high alone: a time step of the RC netlist costs about 2 s (below), and the ramp's 2000 steps outran signoff's 90 minutes at the other four corners. The dc bench reads the same expansion with RC at every corner (1.130 at ss_hot_low), so the ramp rows are open for their run time, not for a figure. The RC wiring costs a further 0.3 to 1.2 dB of tuning against capacitance only, to 11.44 dB at ff_hot_low, and the band falls to 1.91 GHz at ss_hot_low, both within their rows. With the records resampled, the two RC extractions of one layout gave 12.17 and 11.76 dB at tt in one-off runs and 12.19 dB in this run, where `linearize` had read 11.32 and 3.94 dB ("Two-tone, laser and noise benches"). The laser trim was chosen on the schematic, and at the same code and current gain the extracted core cancels 2.28 dB (C) and 1.67 dB (RC); the stretch row stays missed until `make codes` runs on the extracted netlist.

The tuning at each corner, schematic, C and RC:

| Corner | Schematic (dB) | C (dB) | RC (dB) |
|---|---|---|---|
| tt | 14.43 | 12.96 | 12.19 |
| ss_hot_low | 13.37 | 12.72 | 11.53 |
| ff_cold_high | 14.53 | 12.90 | 12.56 |
| ss_cold_low | 14.95 | 13.18 | 12.41 |
| ff_hot_low | 13.37 | 12.51 | 11.44 |

### Where the layout costs margin

The layout costs tuning and leaves the other rows with their margins. The tuning fell by 0.7 to 1.8 dB from the schematic, to 12.51 dB at ff_hot_low against the 12 dB that the budget keeps at schematic level. To find where, the C-extracted run folders at ff_hot_low were run again with groups of the 98 wiring capacitors taken out of the netlist (one-off ngspice runs, each on its own core, scripts not in the repository):

| Netlist at ff_hot_low | tuning (dB) | IMD3 at k = 0 and 7 (dBc) | gm band (GHz) | pin capacitance (pF) |
|---|---|---|---|---|
| schematic | 13.37 | -58.6, -45.3 | 1.876 | 8.22 |
| extracted, every wiring capacitor out | 12.64 | -59.9, -47.2 | 1.834 | 8.22 |
| extracted, outputs to S1, S2, S3 out (1.67 pF) | 11.49 | -63.5, -52.0 | 1.562 | 9.19 |
| extracted, inputs to S1 and S3 out (0.50 pF) | 12.39 | -65.3, -52.9 | 2.278 | 9.09 |
| extracted, as signed off | 12.51 | -65.2, -52.7 | 2.322 | 9.19 |

So 0.73 dB of the loss comes with the devices as extracted, before any wiring: the layout's diffusions and their junction areas differ from the schematic's. The wiring takes only 0.14 dB more, from two couplings that pull against each other. The outputs' wiring over the source nodes (OUTP to S1 592 fF, OUTN to S3 567 fF, and 283 and 230 fF to S2) lowers IMD3 at both codes by 5 to 6 dB and adds 1.0 dB of tuning and 0.76 GHz of band, as a second feedthrough path beside Cx. The metal over the Cx plates (249 and 248 fF from each input to its source node, about 6 % of Cx) adds 0.12 dB. The 836 fF between OUTP and OUTN loads no figure, because the benches hold both outputs. The band gained 0.45 GHz over the schematic. The wiring costs 0.14 dB of tuning and no other row's margin, and every row holds after extraction, so the layout and the sizing were left as they are.

The tails' source wiring shows only with RC. It moves the systematic offset to -0.097 mV at the default code and -0.153 mV at k = 7, and I1 + I3 to 1.16 % low at ff_cold_high, against 0 and -0.29 % with capacitance only. Both keep most of their margin.

### The I2 tail at code 0

The tail2 row now judges I2 at every code, and the worst is always code 0 (I2 = 5 uA): +4.73 % on the schematic, +4.02 % with capacitance only and +3.94 % with RC. The mirror leaves saturation there ("Benches" above). It is met at every corner, but it is the tail figure nearest its limit and over the 4 % budget on the schematic. Mending it means a larger I2 at code 0, which narrows the tuning span, so the sizing is left as it is and the figure is listed.

### The offset with the per-bin library

signoff draws SKY130 mismatch from the combined library, which varies the threshold only, so its offset rows read 0.424 and 0.871 mV. `make offset-mc` runs the same offset bench on the same extracted core with the kit's per-bin library, which also draws the subthreshold offset (voff). Over 40 samples at tt it gave 0.884 mV at the default code and 1.890 mV at k = 7 (means -0.035 and -0.091 mV, worst sample 4.48 mV at k = 7, seed 2), under the 2.0 mV row but over the budget's 1.6 mV. The margin at k = 7 is 5.5 %, well inside the spread of a sigma from 40 samples (about 1.55 to 2.43 mV at 95 %), so another set of seeds can read over the row. With the combined library (`LIBRARY=combined`) the tool gave 0.424 and 0.871 mV, signoff's own figures, and `tests/test_montecarlo.py` holds its first two samples to signoff's at every printed digit. The sizing study's Monte Carlo of the pairs alone on ideal tails gave 1.602 mV at k = 7; the tails and the wiring add the rest. Since signoff's rows pass, the per-bin figure stands here and the rows carry no pending entry.

### Convergence on the RC netlist

The RC configurations set `abstol=1e-10` in their `[spice]` options. With the default 1 pA, the dc bench's +-200 mV sweep on the RC netlist fell back to dynamic gmin stepping at 74 of its 101 points at ff_cold_high and took 307 s; with 100 pA it took 28 s without gmin stepping, and its output current moved by at most 31 nA of 2.3 mA (one-off ngspice runs of the signoff run folder, each pinned to one core). Both whole runs of the dc configuration, before and after the option, met every row with the same worst figures within 0.001 mV of offset and 0.01 % of tail error.

A time step of the RC netlist costs about 2 s against 0.1 s with capacitance only: a 250 ns slice of the ramp bench at tt took 105 s with RC (193 s with `method=gear`) and 5.7 s with capacitance only, model load included (one-off runs on one core each). The ramp's 2000 steps then take over an hour a corner, which is why `make signoff-rc` gives signoff three times its time-outs.

## The gm band, the tails and Cx

The first core had simple long tails, and the band missed on both kits: the mirrors' drain capacitance sat on the source nodes S1 and S3, and because the outer pairs are unequal their source nodes follow the input, so the current into that capacitance was steered mostly through the wide device and gm rose. Now the source nodes see only the cascodes' drains, and Cx from each input to the source node of the opposite outer pair feeds that current from the other side. The band is met on both kits at every corner, and on SKY130 it still ends by a rise at every corner. The sizing study chose Cx below the value at which the band ends by a fall (doc/sizing.md).

The tables below come from `make variants KIT=...`, which runs the ac bench at tt and ss_hot_low, the two-tone bench at tt and the dc bench at every corner on variants of the drawn netlist. Their last runs came before the two-tone records were resampled and before the I2 row judged every code, so their tuning reads up to 0.2 dB under, and their I2 error is the default code's (compare the schematic results above). The ideal-tail variant's I2 sink follows the code, so its tuning is comparable.

On SKY130 the cascodes hide the mirror devices: mirror and diode fingers at half or a quarter of the length and width move the band by less than 1 %, and only the tail errors grow (to -2.75 % at a quarter). Ideal tails give 2.45 GHz and 15.43 dB at tt, so the cascode tails cost 1 % of the band and 1.2 dB of tuning there. Without the neutralisers the band widens to 3.84 GHz at tt, but the tuning at tt falls by 1.2 dB to 13.08 dB. The tuning is the closer row, so the neutralisers stay.

On SG13G2 too the tails' length moves the band by less than 0.3 %, and the tail errors stay within 2.3 %. Without the neutralisers the band ends at 1.03 GHz at tt, from the gate-drain feedthrough, so they are needed there. Ideal tails end the band at 4.93 GHz at tt and 2.09 GHz at ss_hot_low and give 14.44 dB: Cx was sized against the cascodes' drain capacitance on the source nodes, and without it Cx over-compensates. The ideal-tail variant's I2 sink is its mirror ratio times the current of the bench's I2 reference, so it follows the code as the decks set it (by `alter` on the reference source); before that change it followed a code parameter that the decks no longer move, and a run of `make variants KIT=sky130` read 0.00 dB of tuning for it.

SKY130:

<!-- variants sky130 begin: generated by make variants KIT=sky130; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 2.43 | 1.98 | 14.25 | -0.99 (ff_cold_high) | -0.63 (ff_cold_high) |
| tails L/2 | mirror and diode fingers at half the length and width | 2.43 | 1.98 | 14.13 | -1.34 (ff_cold_high) | -1.32 (ff_cold_high) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 2.42 | 1.98 | 14.08 | -2.34 (ff_cold_high) | -2.75 (ff_cold_high) |
| no neutralisers | the parameter file's core without MNA and MNB | 3.84 | 3.33 | 13.08 | -0.99 (ff_cold_high) | -0.63 (ff_cold_high) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 2.45 | 1.98 | 15.43 | not run | not run |
<!-- variants sky130 end -->

SG13G2:

<!-- variants sg13g2 begin: generated by make variants KIT=sg13g2; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 43.64 | 40.38 | 13.97 | +2.03 (ff_hot_low) | +1.36 (ff_hot_low) |
| tails L/2 | mirror and diode fingers at half the length and width | 43.61 | 40.25 | 13.95 | +1.90 (ff_hot_low) | +1.49 (ff_hot_low) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 43.59 | 40.23 | 13.85 | +2.11 (ff_hot_low) | +2.21 (ff_hot_low) |
| no neutralisers | the parameter file's core without MNA and MNB | 1.03 | 0.83 | 11.23 | +2.03 (ff_hot_low) | +1.36 (ff_hot_low) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 4.93 | 2.09 | 14.44 | not run | not run |
<!-- variants sg13g2 end -->

## Corner crossings

The five corners of the specification are the crossings that the ranges allow. `make crossings KIT=sky130` (or `KIT=sg13g2`) runs the dc and ac benches once at every point of the full grid, outside CI: tt, ss and ff, against the supply at 90, 100 and 110 % of nominal, against -40, 27 and 125 C, with typical passives. At the four transistor extremes (ss at low supply and -40 C, ss at low supply and 125 C, ff at low supply and 125 C, ff at high supply and -40 C) it runs the passives at both of their corners too, 35 points in all. It runs the points in parallel, one ngspice thread a run (`SIZING_JOBS` sets how many at once), and judges each point against the binding rows of the locked table that a dc or ac run decides. A point whose run fails, or that prints no figure for a row, shows as failing. The command ends with exit status 1 when a point fails. The two-tone, ramp, offset, laser and noise benches are not run on the grid, so the tuning, the ramp expansion and the offset sigma rows are judged at the five corners only.

Every point meets every one of those rows on both kits (the runs of `make crossings` on the committed parameter files, tables below). Some of the worst figures lie off the five corners: on SKY130 gm(0) is lowest, 6.976 mS, at ff, high supply and 125 C (6.998 mS at ss_hot_low), and the band is narrowest, 1.859 GHz, at ff, low supply and 125 C with the passives low (1.876 GHz at ff_hot_low). On SG13G2 gm(0) is lowest, 6.824 mS, the expansion lowest, 1.165, and the band narrowest, 3.404 GHz, all at ff, low supply and 125 C with the capacitors at wcs, as at ff_hot_low; I1 + I3 reads +2.44 % at the same point with bcs (+2.03 % at ff_hot_low). The band's dip there follows the capacitors' corner: 3.40 GHz with wcs against 40.0 GHz typical and 40.1 GHz with bcs. At tt, nominal supply and 27 C the tables give the same figures as the signoff runs at their tt corner, for example gm(0) 8.583 and 8.719 mS and a band of 2.433 and 43.64 GHz.

SKY130:

<!-- crossings sky130 begin: generated by make crossings KIT=sky130; do not edit by hand -->
35 points, 0 failing (`make crossings KIT=sky130`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 1, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.62 | -40 | typical | 3.388 | 9.848 | 1.237 | 1.237 | 2.811 | -2.442e-08 | -4.455e-08 | -0.197 | -0.0105 | met |
| tt_low_27 | tt | 1.62 | 27 | typical | 3.388 | 8.593 | 1.185 | 1.185 | 2.43 | -1.122e-08 | -1.127e-08 | -0.1969 | -0.003362 | met |
| tt_low_125 | tt | 1.62 | 125 | typical | 3.391 | 6.998 | 1.132 | 1.132 | 1.919 | 3.653e-08 | 5.773e-08 | -0.1207 | 0.004276 | met |
| tt_nominal_-40 | tt | 1.8 | -40 | typical | 3.388 | 9.834 | 1.238 | 1.238 | 2.806 | 2.207e-08 | 3.992e-08 | -0.1952 | -0.01033 | met |
| tt_nominal_27 | tt | 1.8 | 27 | typical | 3.388 | 8.583 | 1.186 | 1.186 | 2.433 | -1.062e-08 | -2.66e-08 | -0.1944 | -0.003194 | met |
| tt_nominal_125 | tt | 1.8 | 125 | typical | 3.391 | 6.989 | 1.132 | 1.132 | 1.958 | 3.115e-08 | 5.283e-08 | -0.1173 | 0.00447 | met |
| tt_high_-40 | tt | 1.98 | -40 | typical | 3.388 | 9.818 | 1.238 | 1.238 | 2.8 | -1.704e-08 | -2.638e-08 | -0.1933 | -0.01001 | met |
| tt_high_27 | tt | 1.98 | 27 | typical | 3.388 | 8.571 | 1.186 | 1.186 | 2.43 | 2.557e-08 | 6.708e-08 | -0.192 | -0.002986 | met |
| tt_high_125 | tt | 1.98 | 125 | typical | 3.391 | 6.979 | 1.133 | 1.133 | 1.967 | -1.753e-08 | -2.043e-08 | -0.114 | 0.004666 | met |
| ss_low_-40 | ss | 1.62 | -40 | typical | 3.405 | 9.84 | 1.233 | 1.233 | 2.888 | 2.448e-08 | 5.122e-08 | 0.3616 | 0.6012 | met |
| ss_low_27 | ss | 1.62 | 27 | typical | 3.405 | 8.592 | 1.182 | 1.182 | 2.495 | -8.077e-09 | -2.915e-08 | 0.3426 | 0.5169 | met |
| ss_low_125 | ss | 1.62 | 125 | typical | 3.407 | 7.008 | 1.13 | 1.13 | 1.972 | 3.669e-08 | 5.076e-08 | 0.4125 | 0.4287 | met |
| ss_nominal_-40 | ss | 1.8 | -40 | typical | 3.405 | 9.825 | 1.234 | 1.234 | 2.882 | -2.8e-08 | -5.481e-08 | 0.3634 | 0.6014 | met |
| ss_nominal_27 | ss | 1.8 | 27 | typical | 3.405 | 8.582 | 1.182 | 1.182 | 2.498 | -2.438e-08 | -4.075e-08 | 0.3454 | 0.5171 | met |
| ss_nominal_125 | ss | 1.8 | 125 | typical | 3.407 | 7 | 1.13 | 1.13 | 2.011 | 3.734e-08 | 5.86e-08 | 0.4163 | 0.4289 | met |
| ss_high_-40 | ss | 1.98 | -40 | typical | 3.406 | 9.809 | 1.234 | 1.234 | 2.877 | -4.538e-09 | -4.033e-09 | 0.3655 | 0.6017 | met |
| ss_high_27 | ss | 1.98 | 27 | typical | 3.405 | 8.571 | 1.183 | 1.183 | 2.494 | 6.276e-09 | -9.65e-09 | 0.3481 | 0.5173 | met |
| ss_high_125 | ss | 1.98 | 125 | typical | 3.407 | 6.99 | 1.13 | 1.13 | 2.02 | -4.315e-09 | 3.51e-08 | 0.4199 | 0.4291 | met |
| ff_low_-40 | ff | 1.62 | -40 | typical | 3.371 | 9.862 | 1.241 | 1.241 | 2.74 | 1.305e-09 | 3.557e-09 | -0.7126 | -0.6227 | met |
| ff_low_27 | ff | 1.62 | 27 | typical | 3.373 | 8.601 | 1.188 | 1.188 | 2.371 | -1.197e-08 | -2.21e-08 | -0.6611 | -0.5241 | met |
| ff_low_125 | ff | 1.62 | 125 | typical | 3.378 | 6.996 | 1.134 | 1.134 | 1.872 | 4.037e-08 | 6.905e-08 | -0.556 | -0.4209 | met |
| ff_nominal_-40 | ff | 1.8 | -40 | typical | 3.371 | 9.848 | 1.241 | 1.241 | 2.735 | 1.382e-08 | 1.546e-08 | -0.7109 | -0.6225 | met |
| ff_nominal_27 | ff | 1.8 | 27 | typical | 3.373 | 8.591 | 1.189 | 1.189 | 2.375 | -9.085e-09 | -6.206e-09 | -0.6588 | -0.5239 | met |
| ff_nominal_125 | ff | 1.8 | 125 | typical | 3.378 | 6.987 | 1.135 | 1.135 | 1.911 | -2.017e-08 | -4.579e-08 | -0.5529 | -0.4207 | met |
| ff_high_-40 | ff | 1.98 | -40 | typical | 3.371 | 9.833 | 1.242 | 1.242 | 2.731 | 1.705e-08 | 3.97e-08 | -0.709 | -0.6222 | met |
| ff_high_27 | ff | 1.98 | 27 | typical | 3.373 | 8.579 | 1.189 | 1.189 | 2.372 | -2.309e-08 | -4.372e-08 | -0.6566 | -0.5237 | met |
| ff_high_125 | ff | 1.98 | 125 | typical | 3.378 | 6.976 | 1.135 | 1.135 | 1.92 | 1.146e-08 | -1.163e-09 | -0.55 | -0.4205 | met |
| ss_low_-40_low | ss | 1.62 | -40 | low | 3.405 | 9.839 | 1.233 | 1.233 | 2.867 | 2.189e-08 | 5.544e-08 | 0.2888 | 0.5968 | met |
| ss_low_-40_high | ss | 1.62 | -40 | high | 3.404 | 9.84 | 1.233 | 1.233 | 2.896 | 2.956e-08 | 4.086e-08 | 0.3951 | 0.6032 | met |
| ss_low_125_low | ss | 1.62 | 125 | low | 3.409 | 7.02 | 1.129 | 1.129 | 1.955 | -3.48e-08 | -5.493e-08 | 0.4653 | 0.4339 | met |
| ss_low_125_high | ss | 1.62 | 125 | high | 3.406 | 6.998 | 1.13 | 1.13 | 1.981 | -4.527e-08 | -8.401e-08 | 0.3682 | 0.4268 | met |
| ff_low_125_low | ff | 1.62 | 125 | low | 3.373 | 6.986 | 1.134 | 1.134 | 1.859 | 2.053e-08 | 2.647e-08 | -0.747 | -0.4164 | met |
| ff_low_125_high | ff | 1.62 | 125 | high | 3.381 | 7.001 | 1.134 | 1.134 | 1.876 | 1.724e-08 | 3.084e-08 | -0.4479 | -0.4226 | met |
| ff_high_-40_low | ff | 1.98 | -40 | low | 3.365 | 9.806 | 1.242 | 1.242 | 2.716 | -2.396e-08 | -6.59e-08 | -0.9854 | -0.6251 | met |
| ff_high_-40_high | ff | 1.98 | -40 | high | 3.372 | 9.844 | 1.241 | 1.241 | 2.733 | -2.499e-08 | -4.341e-08 | -0.5973 | -0.6211 | met |
<!-- crossings sky130 end -->

SG13G2:

<!-- crossings sg13g2 begin: generated by make crossings KIT=sg13g2; do not edit by hand -->
35 points, 0 failing (`make crossings KIT=sg13g2`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 2.5, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.08 | -40 | typical | 2.962 | 10.3 | 1.292 | 1.293 | 50 | -0.01028 | -2.204e-11 | 0.1852 | 0.2515 | met |
| tt_low_27 | tt | 1.08 | 27 | typical | 2.972 | 8.633 | 1.239 | 1.239 | 46.5 | 1.57e-09 | -0.0002481 | 0.4346 | 0.4203 | met |
| tt_low_125 | tt | 1.08 | 125 | typical | 3.009 | 6.87 | 1.179 | 1.172 | 39.44 | -0.00537 | -0.0001666 | 1.531 | 1.034 | met |
| tt_nominal_-40 | tt | 1.2 | -40 | typical | 2.962 | 10.45 | 1.301 | 1.302 | 50 | -0.01085 | -0.0003432 | 0.1975 | 0.2603 | met |
| tt_nominal_27 | tt | 1.2 | 27 | typical | 2.973 | 8.719 | 1.251 | 1.251 | 43.64 | -0.008485 | -0.0002622 | 0.4511 | 0.4319 | met |
| tt_nominal_125 | tt | 1.2 | 125 | typical | 3.01 | 6.948 | 1.177 | 1.17 | 36.43 | -0.005588 | -0.000189 | 1.558 | 1.052 | met |
| tt_high_-40 | tt | 1.32 | -40 | typical | 2.963 | 10.59 | 1.311 | 1.312 | 50 | -1.092e-11 | -0.0003483 | 0.2077 | 0.2677 | met |
| tt_high_27 | tt | 1.32 | 27 | typical | 2.973 | 8.817 | 1.26 | 1.26 | 41.98 | -3.65e-11 | -2.73e-11 | 0.4646 | 0.4414 | met |
| tt_high_125 | tt | 1.32 | 125 | typical | 3.011 | 7.023 | 1.184 | 1.184 | 34.7 | -0.005845 | -0.0001836 | 1.581 | 1.067 | met |
| ss_low_-40 | ss | 1.08 | -40 | typical | 2.953 | 10.83 | 1.296 | 1.297 | 50 | -0.01025 | 8.447e-13 | -0.04833 | 0.09488 | met |
| ss_low_27 | ss | 1.08 | 27 | typical | 2.961 | 8.98 | 1.237 | 1.236 | 48.6 | -0.008033 | 2.305e-11 | 0.1895 | 0.2847 | met |
| ss_low_125 | ss | 1.08 | 125 | typical | 2.991 | 7.09 | 1.175 | 1.175 | 40.32 | 1.544e-09 | -0.0001698 | 1.11 | 0.7937 | met |
| ss_nominal_-40 | ss | 1.2 | -40 | typical | 2.953 | 10.96 | 1.309 | 1.31 | 50 | -0.0113 | -0.0003336 | -0.03572 | 0.1035 | met |
| ss_nominal_27 | ss | 1.2 | 27 | typical | 2.962 | 9.073 | 1.258 | 1.268 | 45.75 | -0.008859 | -1.547e-11 | 0.2091 | 0.2968 | met |
| ss_nominal_125 | ss | 1.2 | 125 | typical | 2.992 | 7.175 | 1.181 | 1.182 | 37.47 | 1.639e-09 | -1.336e-12 | 1.149 | 0.8151 | met |
| ss_high_-40 | ss | 1.32 | -40 | typical | 2.954 | 11.11 | 1.331 | 1.32 | 50 | -0.01202 | -0.0003582 | -0.02541 | 0.1107 | met |
| ss_high_27 | ss | 1.32 | 27 | typical | 2.962 | 9.183 | 1.277 | 1.268 | 44.04 | -0.009343 | -1.99e-11 | 0.2252 | 0.3068 | met |
| ss_high_125 | ss | 1.32 | 125 | typical | 2.992 | 7.255 | 1.189 | 1.189 | 35.79 | -0.00607 | -0.0001886 | 1.181 | 0.8326 | met |
| ff_low_-40 | ff | 1.08 | -40 | typical | 2.972 | 10.18 | 1.294 | 1.295 | 50 | -0.01029 | -0.0003096 | 0.387 | 0.3789 | met |
| ff_low_27 | ff | 1.08 | 27 | typical | 2.984 | 8.534 | 1.242 | 1.243 | 46.66 | 1.276e-09 | -7.022e-12 | 0.6714 | 0.5594 | met |
| ff_low_125 | ff | 1.08 | 125 | typical | 3.036 | 6.829 | 1.173 | 1.173 | 40.04 | -0.005377 | -0.0001816 | 2.069 | 1.388 | met |
| ff_nominal_-40 | ff | 1.2 | -40 | typical | 2.972 | 10.32 | 1.301 | 1.302 | 50 | -1.208e-11 | -0.0003279 | 0.399 | 0.3875 | met |
| ff_nominal_27 | ff | 1.2 | 27 | typical | 2.985 | 8.635 | 1.249 | 1.25 | 43.53 | -0.008408 | -0.0002834 | 0.6862 | 0.5701 | met |
| ff_nominal_125 | ff | 1.2 | 125 | typical | 3.037 | 6.901 | 1.177 | 1.177 | 36.65 | -0.005564 | -0.0001739 | 2.088 | 1.401 | met |
| ff_high_-40 | ff | 1.32 | -40 | typical | 2.973 | 10.46 | 1.301 | 1.312 | 50 | -0.01142 | -0.0003497 | 0.4088 | 0.3946 | met |
| ff_high_27 | ff | 1.32 | 27 | typical | 2.985 | 8.731 | 1.268 | 1.259 | 41.75 | -0.00882 | -0.0002782 | 0.6983 | 0.5788 | met |
| ff_high_125 | ff | 1.32 | 125 | typical | 3.038 | 6.975 | 1.183 | 1.184 | 34.75 | -0.005802 | -0.0001825 | 2.104 | 1.411 | met |
| ss_low_-40_bcs | ss | 1.08 | -40 | bcs | 2.953 | 10.8 | 1.3 | 1.3 | 50 | -0.01066 | -0.0003116 | -0.07686 | 0.1027 | met |
| ss_low_-40_wcs | ss | 1.08 | -40 | wcs | 2.952 | 10.8 | 1.3 | 1.311 | 50 | -0.01067 | 5.582e-11 | -0.04219 | 0.09257 | met |
| ss_low_125_bcs | ss | 1.08 | 125 | bcs | 2.999 | 7.14 | 1.174 | 1.174 | 40.31 | -0.005489 | -0.0001663 | 1.555 | 0.9841 | met |
| ss_low_125_wcs | ss | 1.08 | 125 | wcs | 2.986 | 7.058 | 1.176 | 1.169 | 40.38 | 1.064e-09 | -0.0001723 | 0.8319 | 0.6837 | met |
| ff_low_125_bcs | ff | 1.08 | 125 | bcs | 3.042 | 6.864 | 1.172 | 1.172 | 40.13 | -0.005351 | -0.0001642 | 2.442 | 1.507 | met |
| ff_low_125_wcs | ff | 1.08 | 125 | wcs | 3.039 | 6.824 | 1.173 | 1.165 | 3.404 | -0.005381 | -0.0001687 | 2.026 | 1.361 | met |
| ff_high_-40_bcs | ff | 1.32 | -40 | bcs | 2.969 | 10.46 | 1.312 | 1.312 | 50 | -0.01142 | -0.0003467 | 0.4192 | 0.404 | met |
| ff_high_-40_wcs | ff | 1.32 | -40 | wcs | 2.978 | 10.46 | 1.311 | 1.311 | 50 | -0.01141 | -0.000353 | 0.443 | 0.3946 | met |
<!-- crossings sg13g2 end -->

## Faults

The fault outer_ratio_one sets A = 1 in design/triplet_KIT.toml (tests/faults/outer_ratio_one_KIT.patch). signoff applies it to a copy, runs `make netlists KIT=...` there, and requires spec:expansion_pos to fail. It is caught on both kits, with the expansion at 0.90 to 0.94 on SKY130 and 0.97 on SG13G2 at every corner.

The fault inner_uncrossed swaps the drains of the inner pair in the schematic (tests/faults/inner_uncrossed_KIT.patch), so the inner pair adds to the outer pairs in place of being subtracted. signoff requires spec:tuning to fail, and the fault inner_uncrossed_expansion requires spec:expansion_pos to fail under the same patch. Both are caught on both kits. Under the patch the tuning falls to -26.2 to -18.3 dB on SKY130 and to -5.4 dB at ff_hot_low on SG13G2, where it stays above 10 dB at one corner, and the expansion falls to 1.02 to 1.03 on SKY130 and 0.94 to 1.00 on SG13G2. These figures come from the signoff runs of the results above.

On SKY130 the faults now run on the extracted core: signoff applies each patch to a copy, runs `make netlists core KIT=sky130` there, and extracts the copy's layout. In the last `signoff run signoff/triplet_sky130.toml` ("The extracted core") all four were caught: outer_ratio_one with the expansion at 0.896 to 0.944, inner_uncrossed with the tuning at -20.1 to -14.7 dB and inner_uncrossed_expansion with the expansion at 1.022 to 1.028, each at all five corners. The patch of inner_uncrossed turns the inner pair's drains in the layout generator too (`PAIR_NETS` in `src/tisane_tiles/core/triplet.py`), so that the copy's layout still matches its schematic.

The fault tail_finger_lvs (tests/faults/tail_finger_lvs_sky130.patch) leaves out one column of the IB13 reference branch in the layout alone, one of the diode's two fingers and the cascode finger above it, and must fail lvs. It was caught: netgen reported XMR13 at W = 2.5 um in the layout against 5 um in the schematic and XMD13 at 10 um against 20 um.
