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

Each reference branch has two fingers of MR and two of MD, so a lost finger doubles the tail. The pair devices put their drains at the ends of each finger group and the cascodes put their sources there, so the source nodes carry the smaller share of diffusion. On SG13G2, where every finger is its own instance, each pair finger and each cascode finger carries its share of a row of `groups.row` fingers as explicit junction areas. The capacitors are the kits' MIM devices (sky130_fd_pr__cap_mim_m3_1 and cap_cmim), each with its bottom plate on the source node.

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
| dc | sweep of -200 to 200 mV in 4 mV steps at the default code, +-5 mV at every code, operating points at -40, 0 and +40 mV | gm0_ms, gm0_k0_ms to gm0_k7_ms, expansion_p40, expansion_m40, offset_mv, offset_k7_mv, supply_ma, tail13_error_pct, tail2_error_pct, source_min_v, a1_ms, a3 |
| ramp | transient ramp from -100 to 100 mV in 10 us, 5 ns steps, default code | gm0_ms, expansion_p40, expansion_m40 |
| ac | 10 MHz to 50 GHz, 50 points a decade, default code | gm_10mhz_ms, gm_bw_ghz, gm_bw_rise, cin_ff |
| offset | sweep of +-20 mV in 0.5 mV steps and the zero crossing, at the default code and at k = 7 | offset_mv, offset_k7_mv |
| twotone | two tones at 700 and 705 MHz, 20 mV peak each, 20 ns settling and a 200 ns window, at k = 0 and k = 7 | imd3_k0_dbc, imd3_k7_dbc, imd3_tuning_db, the phase of each product at both codes |
| laser | the two tones through the laser model, behind the core at the stored best code and behind a linear gm | imd3_cancel_db, imd3_laser_core_dbc, imd3_laser_linear_dbc, imd3_core_dbc, laser_carrier_db, drive_peak_ma |
| noise | .noise at 700 MHz, default code, noiseless 50 ohm sources | vn_nv_rthz |

The decks write their sweeps with wrdata into the run folder. The post script, `python3 -m tisane_tiles.post dc|ramp|ac|twotone|laser`, turns them into figures. gm is the central difference over +-1 mV in the dc bench, read from the 4 mV sweep by linear interpolation, and a straight-line fit over +-1 mV in the ramp bench. The odd fit takes a1 and a3 of (I(v) - I(-v)) / 2 over |v| <= 50 mV, with a1 in mS and a3 in A/V^3. gm_bw_ghz is the lowest frequency where |gm| leaves +-3 dB of its 10 MHz value, interpolated in log frequency, and gm_bw_rise is 1 when the band ends by a rise. cin_ff is the capacitance of the INP pin under differential drive, from the imaginary part of its admittance at 10 MHz. A sweep that is missing, garbled or too short stops the post script with an error, so the run fails.

Each tail is measured as the drop in output current when its own reference is turned off, at -40, 0 and +40 mV, against the schematic's mirror ratio times the reference current. The worst of the three, with its sign, is the figure. The other way, turning the other reference off and reading what is left, counts the drain leakage of the tails that are turned off as part of the one that stays on. On SG13G2 at ff_hot_low that leakage is 43 uA into the outputs with both references off, which would have read I2 29 % high.

Note that offset_mv of the dc bench is the systematic offset. It is the zero crossing of the default-code sweep, and offset_k7_mv is that of the +-5 mV sweep at k = 7. The offset bench gives the same figures with mismatch on, once for each of the 40 samples that signoff draws.

## Two-tone, laser and noise benches

The two-tone bench drives the differential source with two sines of 20 mV peak, at 700 and 705 MHz. The .tran card samples at 200 ns / 2048 from 20 ns to 220 ns and takes no larger internal step, and `linearize` puts the output current on that grid. The window then holds exactly 140 and 141 periods of the tones. The post script takes the FFT of the first 2048 samples and reads the tones at bins 140 and 141 and the third-order products at bins 139 (695 MHz) and 142 (710 MHz). IMD3 is the mean magnitude of the two products over the mean magnitude of the two tones. It also reports the phase of the 695 MHz product against 2 phi1 - phi2 of the output tones, and of the 710 MHz product against 2 phi2 - phi1. An expansive memoryless core gives 0 deg and a compressive one 180 deg. The script refuses a record whose step is not fixed, whose length is not 2048 samples (or 2049 with the end point), whose window does not hold whole periods of the frequencies that the deck wrote, whose tones differ by more than 6 dB, or whose products lie under -160 dBc. The deck runs codes 0 and 7 in CI. It sets each code by `alter` on the I2 reference source and runs the .tran again. The dc and offset benches set their codes and turn the references off the same way. `alterparam` would need a `reset`, which sets up every device again: 2.6 s a time on the SKY130 core and 1.6 s on the SG13G2 one, twelve times in the dc bench. One-off runs at tt of both kits (and at ff_hot_low of the SKY130 two-tone bench) gave the same figures both ways to four significant digits, and the SKY130 dc bench took 11 s against 39 s. The window held 4096 samples before; on the SG13G2 core at tt, one-off runs of the deck with 4096 and with 2048 samples gave the same IMD3 within 0.002 dB at k = 0 and 0.08 dB at k = 7, and the shorter run took 101 s against 184 s. `make codes` runs each code on its own (doc/codes.md).

The laser bench is the two-tone bench with two copies of the laser model. It keeps a window of 4096 samples and the post script reads it so, because the drive peak is read from the samples themselves: behind an ideal core (tests/test_benches.py) 2048 samples read it 2.4 % low. The model is the polynomial of "Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems" (Section 2.2.1, Table 2.2), a B-source that turns the RF drive current into photodetected current into 50 ohm. The core's output current i(vap) - i(van) drives one copy through an ideal current gain. A linear transconductor at the input pins, whose gm the deck sets to the core's own from a +-1 mV sweep at the same code, drives the other copy through the same gain. The gain gives 25 mA peak into the laser behind a linear gm equal to the core's default-code gm(0) at tt, at the 40 mV two-tone peak. `make codes` stores it in the [laser] table of design/triplet_KIT.toml with the best code, and `make netlists` writes both into the bench conditions. The polynomial is written in Horner form, because ngspice's power operator takes the magnitude of a negative base outside its HSPICE mode, so a cubic written with ^ turned even in the SG13G2 runs, which do not use that mode. imd3_cancel_db is the laser's IMD3 behind the linear transconductor minus its IMD3 behind the core. laser_carrier_db is the laser's tone level behind the core over that behind the linear transconductor.

The noise bench refers the noise of v(no), which two 1 ohm transresistances make from i(vap) - i(van), to the differential source at 700 MHz. The two 50 ohm resistors are noiseless (noisy=0), so vn_nv_rthz is the core's own input-referred density, referred to the source and not to the pins. At 700 MHz the pin capacitance and Cx carry noise back into the 50 ohm sources and the pins see only part of the source's voltage, which a hand estimate cannot follow, so the hand check runs the same deck at 70 MHz. It sums 4kT gamma gm of the pair devices and of the I1 and I3 mirror devices (these through the outer pairs' unbalance), refers the sum to the pins by gm(0) and to the source through the 50 ohm and the pin capacitance that the ac bench measured. It overstates the unequal outer pairs and leaves out the cascodes and the kits' excess noise of short channels. The errors partly cancel, so the check catches a bench that is off by a factor of 2, not by 30 %. tests/test_noise.py printed a ratio of simulated over hand of 1.20 on SKY130 (4.49 against 3.75 nV/rtHz) and 0.76 on SG13G2 (2.93 against 3.86 nV/rtHz) at tt and 70 MHz.

These figures are checked against a second path in the tests:

| Figure | Second path | Test |
|---|---|---|
| two-tone IMD3 | the same deck with the tones at 7.00 and 7.05 MHz and a 20 us window, against 3/4 a3 A^3 over a1 A + 9/4 a3 A^3 from the dc bench's odd fit, within 3 dB | tests/test_benches.py |
| post script | synthetic cubics of both signs with a known IMD3 and phase, products of unequal size in both orders, and damaged records | tests/test_post_twotone.py |
| laser IMD3 | the laser bench behind an ideal 10 mS core, against the laser's own IMD3 from k1 and k3, within 0.1 dB | tests/test_benches.py |
| vn_nv_rthz | at 70 MHz, the square root of 4kT gamma times the summed channel gm of the pair and I1, I3 mirror devices at the operating point, over gm(0) and the pin divider, with a ratio inside 0.65 to 1.5 | tests/test_noise.py |

## Start-up bench

benches/startup.sp shows that the tail bias starts from a cold supply and has one state. After a plain operating point, VDD, the input common mode, the held outputs and both references rise together from zero over 1 us, and the transient runs on to 10 us. Each reference is then swept from zero to nominal and back with the other at nominal, and the operating point is solved again with every bias node started near 0 V and near VDD. `tisane_tiles.startup` judges the figures that the deck prints. The total current at the end of the transient must be within 2 % of the operating point and within 5 % of the mirror ratios times the references. The four solutions must lie within 1 mV at every bias node and 0.1 % in total, the transient must come within those bounds before 90 % of its length and move less than 0.1 % over its last tenth, and the sweeps up and down must part by less than 0.1 % of the total.

`tests/test_startup.py` runs the bench at every corner of both kits, and CI runs it in `make test`. On the committed cores every corner passes. The bias settled at 3.35 to 4.07 us on SKY130 and 2.32 to 3.28 us on SG13G2, and every bias node's four solutions lay within 0.001 mV. The test also feeds the judge damaged logs and a toy bias with a second state, each of which must fail.

## Results at schematic level

These figures come from `signoff run signoff/triplet_sky130.toml` and `signoff run signoff/triplet_sg13g2.toml` on the netlists of the committed parameter files, before any layout, with the two-tone window at 2048 samples (the tuning read 0.08 to 0.30 dB higher at 4096 samples) and the SG13G2 tails and neutralisers repeated by m, which draws other mismatch samples than one instance a finger did (offset sigma 0.764 and 1.380 mV before). Every row is the worst over the five corners, with its corner, and the offset sigma rows are over 40 samples at tt. Every binding row is met on both kits.

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.113 (ss_hot_low) | 2.677 (ff_hot_low) |
| gm_zero (mS) | min 5.0 | 6.424 (ss_hot_low) | 5.899 (ff_hot_low) |
| expansion_pos, expansion_neg | min 1.1 | 1.130 (ss_hot_low) | 1.130 (ss_hot_low) |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.130 (ss_hot_low) | 1.130 (ss_hot_low) |
| tuning (dB) | min 10 | 12.17 (ff_hot_low) | 13.93 (ff_hot_low) |
| gm_bandwidth (GHz) | min 1.0 (SKY130), 2.5 (SG13G2) | 1.792 (ff_hot_low) | 3.465 (ff_hot_low) |
| offset_sigma (mV) | max 2.0 | 0.435 | 0.733 |
| offset_sigma_top_code (mV) | max 2.0 | 0.850 | 1.334 |
| offset_systematic, offset_systematic_top_code (mV) | -1 to 1 | below 1e-6 | below 3e-4 |
| tail13_error (%) | -5 to 5 | -1.11 (ff_cold_high) | +2.04 (ff_hot_low) |
| tail2_error (%) | -5 to 5 | -0.49 (ff_cold_high) | +1.37 (ff_hot_low) |
| gm_zero_top_code (mS), stretch | min 5.0 | 3.62 (ff_hot_low), missed | 3.51 (ff_hot_low), missed |
| laser_cancellation (dB), stretch, tt only | min 10 | 9.09 at code 1, missed | 12.99 at code 2 |

The tuning, the band and the noise density (the stretch row input_noise, which has no limit) at each corner, from the same runs:

| Corner | tuning, SKY130 (dB) | tuning, SG13G2 (dB) | gm band, SKY130 (GHz) | gm band, SG13G2 (GHz) | noise, SKY130 (nV/rtHz) | noise, SG13G2 (nV/rtHz) |
|---|---|---|---|---|---|---|
| tt | 13.38 | 14.97 | 2.28 | 33.97 | 12.24 | 4.57 |
| ss_hot_low | 12.22 | 14.43 | 1.88 | 30.32 | 16.76 | 5.93 |
| ff_cold_high | 13.51 | 16.16 | 2.54 | 39.84 | 9.35 | 3.63 |
| ss_cold_low | 13.89 | 17.05 | 2.69 | 48.21 | 9.90 | 3.65 |
| ff_hot_low | 12.17 | 13.93 | 1.79 | 3.46 | 17.93 | 6.54 |

The SG13G2 band ends by a rise at four corners, far above the row. At ff_hot_low |gm| passes -3 dB at 3.46 GHz, bottoms out 3.5 dB down at 5.7 GHz and is back within 3 dB at 9.4 GHz, so the band ends there by a fall.

The ac bench also reads the pin capacitance: 7.9 to 8.2 pF at each SKY130 pin and 3.3 to 3.5 pF at each SG13G2 pin over the corners. With the 50 ohm sources the SKY130 pins make a pole near 400 MHz. The gm and tuning rows are judged at the pins or as ratios, so they do not see it, but the noise referred to the source does: the SKY130 density at tt is three times that of the first core (3.77 nV/rtHz). No row of the specification bounds the pin capacitance or the noise.

The SKY130 offset sigma rows read low, because signoff draws SKY130 mismatch from the combined library, which varies the threshold only. The sizing study's Monte Carlo of the pairs with the per-bin library, which also draws the subthreshold offset, gave 1.531 mV at k = 7 (doc/sizing.md).

## The gm band, the tails and Cx

The first core had simple long tails, and the band missed on both kits: the mirrors' drain capacitance sat on the source nodes S1 and S3, and because the outer pairs are unequal their source nodes follow the input, so the current into that capacitance was steered mostly through the wide device and gm rose. Now the source nodes see only the cascodes' drains, and Cx from each input to the source node of the opposite outer pair feeds that current from the other side. The band is met on both kits at every corner, and on SKY130 it still ends by a rise at every corner. The sizing study chose Cx below the value at which the band ends by a fall (doc/sizing.md).

The tables below come from `make variants KIT=...`, which runs the ac bench at tt and ss_hot_low, the two-tone bench at tt and the dc bench at every corner on variants of the drawn netlist. The ideal-tail variant's I2 sink follows the code, so its tuning is comparable.

On SKY130 the cascodes hide the mirror devices: mirror and diode fingers at half or a quarter of the length and width move the band by less than 1 %, and only the tail errors grow (to -2.30 % at a quarter). Ideal tails give 2.30 GHz and 14.82 dB at tt, so the cascode tails cost 1 % of the band and 1.2 dB of tuning there. Without the neutralisers the band widens to 3.76 GHz at tt, but the tuning at tt falls by 1.1 dB to 12.49 dB. The tuning is the closer row, so the neutralisers stay.

On SG13G2 too the tails' length moves the band by less than 0.3 %, and the tail errors stay within 2.2 %. Without the neutralisers the band ends by a rise at 1.78 GHz at tt, from the gate-drain feedthrough, so they are needed there. Ideal tails end the band by a fall at 3.16 GHz at tt and 2.02 GHz at ss_hot_low: Cx was sized against the cascodes' drain capacitance on the source nodes, and without it Cx over-compensates. The run folders of `make variants` gave the rise or fall of each band.

SKY130:

<!-- variants sky130 begin: generated by make variants KIT=sky130; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 2.28 | 1.88 | 13.61 | -1.11 (ff_cold_high) | -0.49 (ff_cold_high) |
| tails L/2 | mirror and diode fingers at half the length and width | 2.27 | 1.88 | 13.46 | -1.39 (ff_cold_high) | -1.01 (ff_cold_high) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 2.26 | 1.88 | 13.37 | -2.30 (ff_cold_high) | -2.12 (ff_cold_high) |
| no neutralisers | the parameter file's core without MNA and MNB | 3.76 | 3.26 | 12.49 | -1.11 (ff_cold_high) | -0.49 (ff_cold_high) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 2.30 | 1.89 | 14.82 | not run | not run |
<!-- variants sky130 end -->

SG13G2:

<!-- variants sg13g2 begin: generated by make variants KIT=sg13g2; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 33.97 | 30.32 | 15.05 | +2.04 (ff_hot_low) | +1.37 (ff_hot_low) |
| tails L/2 | mirror and diode fingers at half the length and width | 33.94 | 30.23 | 15.19 | +1.91 (ff_hot_low) | +1.50 (ff_hot_low) |
| tails L/4 | mirror and diode fingers at a quarter of the length and width | 33.93 | 30.23 | 15.23 | +2.12 (ff_hot_low) | +2.20 (ff_hot_low) |
| no neutralisers | the parameter file's core without MNA and MNB | 1.78 | 1.44 | 13.98 | +2.04 (ff_hot_low) | +1.37 (ff_hot_low) |
| ideal tails | ideal sinks in place of the tails (ac and two-tone only) | 3.16 | 2.02 | 15.54 | not run | not run |
<!-- variants sg13g2 end -->

## Corner crossings

The five corners of the specification are the crossings that the ranges allow. `make crossings KIT=sky130` (or `KIT=sg13g2`) runs the dc and ac benches once at every point of the full grid, outside CI: tt, ss and ff, against the supply at 90, 100 and 110 % of nominal, against -40, 27 and 125 C, with typical passives. At the four transistor extremes (ss at low supply and -40 C, ss at low supply and 125 C, ff at low supply and 125 C, ff at high supply and -40 C) it runs the passives at both of their corners too, 35 points in all. It runs the points in parallel, one ngspice thread a run (`SIZING_JOBS` sets how many at once), and judges each point against the binding rows of the locked table that a dc or ac run decides. A point whose run fails, or that prints no figure for a row, shows as failing. The command ends with exit status 1 when a point fails. The two-tone, ramp, offset, laser and noise benches are not run on the grid, so the tuning, the ramp expansion and the offset sigma rows are judged at the five corners only.

Every point meets every one of those rows on both kits (the runs of `make crossings` on the committed parameter files, tables below). Some of the worst figures lie off the five corners: on SKY130 gm(0) is lowest, 6.41 mS, at ff, high supply and 125 C, and the band is narrowest, 1.77 GHz, at ff, low supply and 125 C with the passives low. On SG13G2 the expansion is lowest, 1.128, at ss, low supply and 125 C with the passives at bcs, and I1 + I3 reads +2.46 % at ff, low supply and 125 C with bcs. The dip that ends the SG13G2 band at ff, low supply and 125 C follows the capacitors' corner: 3.47 GHz with wcs, 4.97 GHz typical and 29.9 GHz with bcs. At tt, nominal supply and 27 C the tables give the same figures as the signoff runs at their tt corner, for example gm(0) 7.85 and 7.465 mS and a band of 2.279 and 33.97 GHz.

SKY130:

<!-- crossings sky130 begin: generated by make crossings KIT=sky130; do not edit by hand -->
35 points, 0 failing (`make crossings KIT=sky130`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 1, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.62 | -40 | typical | 3.099 | 8.969 | 1.236 | 1.236 | 2.619 | 0 | 0 | -0.2998 | -0.01955 | met |
| tt_low_27 | tt | 1.62 | 27 | typical | 3.099 | 7.858 | 1.185 | 1.185 | 2.279 | 0 | 0 | -0.3382 | -0.01226 | met |
| tt_low_125 | tt | 1.62 | 125 | typical | 3.101 | 6.421 | 1.133 | 1.133 | 1.828 | 0 | 0 | -0.3024 | -0.005001 | met |
| tt_nominal_-40 | tt | 1.8 | -40 | typical | 3.099 | 8.957 | 1.237 | 1.237 | 2.615 | 0 | 0 | -0.2972 | -0.01916 | met |
| tt_nominal_27 | tt | 1.8 | 27 | typical | 3.099 | 7.85 | 1.185 | 1.185 | 2.279 | 0 | 0 | -0.3349 | -0.01197 | met |
| tt_nominal_125 | tt | 1.8 | 125 | typical | 3.101 | 6.415 | 1.133 | 1.133 | 1.848 | 2.023e-09 | 3.592e-09 | -0.2981 | -0.004741 | met |
| tt_high_-40 | tt | 1.98 | -40 | typical | 3.099 | 8.945 | 1.237 | 1.237 | 2.612 | 0 | 0 | -0.2924 | -0.01703 | met |
| tt_high_27 | tt | 1.98 | 27 | typical | 3.099 | 7.841 | 1.186 | 1.186 | 2.277 | 0 | 0 | -0.3305 | -0.01081 | met |
| tt_high_125 | tt | 1.98 | 125 | typical | 3.101 | 6.407 | 1.133 | 1.133 | 1.852 | 0 | 0 | -0.2934 | -0.004169 | met |
| ss_low_-40 | ss | 1.62 | -40 | typical | 3.113 | 8.952 | 1.232 | 1.232 | 2.685 | 0 | 0 | 0.1967 | 0.442 | met |
| ss_low_27 | ss | 1.62 | 27 | typical | 3.112 | 7.85 | 1.181 | 1.181 | 2.335 | 0 | 0 | 0.1273 | 0.3801 | met |
| ss_low_125 | ss | 1.62 | 125 | typical | 3.113 | 6.426 | 1.13 | 1.13 | 1.874 | 0 | 0 | 0.1514 | 0.315 | met |
| ss_nominal_-40 | ss | 1.8 | -40 | typical | 3.113 | 8.94 | 1.232 | 1.232 | 2.68 | 0 | 0 | 0.1996 | 0.4425 | met |
| ss_nominal_27 | ss | 1.8 | 27 | typical | 3.112 | 7.842 | 1.182 | 1.182 | 2.334 | 0 | 0 | 0.131 | 0.3804 | met |
| ss_nominal_125 | ss | 1.8 | 125 | typical | 3.113 | 6.42 | 1.13 | 1.13 | 1.894 | 2.022e-09 | 3.577e-09 | 0.1562 | 0.3153 | met |
| ss_high_-40 | ss | 1.98 | -40 | typical | 3.113 | 8.928 | 1.233 | 1.233 | 2.676 | 0 | 0 | 0.205 | 0.4449 | met |
| ss_high_27 | ss | 1.98 | 27 | typical | 3.112 | 7.834 | 1.182 | 1.182 | 2.332 | 0 | 0 | 0.1362 | 0.3818 | met |
| ss_high_125 | ss | 1.98 | 125 | typical | 3.113 | 6.413 | 1.13 | 1.13 | 1.897 | 0 | 0 | 0.1614 | 0.3159 | met |
| ff_low_-40 | ff | 1.62 | -40 | typical | 3.085 | 8.99 | 1.241 | 1.241 | 2.559 | 0 | 0 | -0.7593 | -0.4819 | met |
| ff_low_27 | ff | 1.62 | 27 | typical | 3.087 | 7.872 | 1.189 | 1.189 | 2.229 | 0 | 0 | -0.7393 | -0.4053 | met |
| ff_low_125 | ff | 1.62 | 125 | typical | 3.09 | 6.422 | 1.135 | 1.135 | 1.786 | 0 | 0 | -0.6699 | -0.3254 | met |
| ff_nominal_-40 | ff | 1.8 | -40 | typical | 3.086 | 8.978 | 1.241 | 1.241 | 2.555 | 0 | 0 | -0.7569 | -0.4816 | met |
| ff_nominal_27 | ff | 1.8 | 27 | typical | 3.087 | 7.864 | 1.189 | 1.189 | 2.229 | 0 | 0 | -0.7363 | -0.405 | met |
| ff_nominal_125 | ff | 1.8 | 125 | typical | 3.091 | 6.415 | 1.135 | 1.135 | 1.806 | 0 | 3.6e-09 | -0.6661 | -0.3251 | met |
| ff_high_-40 | ff | 1.98 | -40 | typical | 3.086 | 8.966 | 1.241 | 1.241 | 2.552 | 0 | 0 | -0.7527 | -0.4799 | met |
| ff_high_27 | ff | 1.98 | 27 | typical | 3.087 | 7.855 | 1.189 | 1.189 | 2.227 | 0 | 0 | -0.7325 | -0.4041 | met |
| ff_high_125 | ff | 1.98 | 125 | typical | 3.091 | 6.407 | 1.135 | 1.135 | 1.81 | 0 | 0 | -0.662 | -0.3247 | met |
| ss_low_-40_low | ss | 1.62 | -40 | low | 3.11 | 8.939 | 1.232 | 1.232 | 2.661 | 0 | 0 | 0.005366 | 0.4343 | met |
| ss_low_-40_high | ss | 1.62 | -40 | high | 3.113 | 8.958 | 1.232 | 1.232 | 2.695 | 0 | 0 | 0.2843 | 0.445 | met |
| ss_low_125_low | ss | 1.62 | 125 | low | 3.112 | 6.43 | 1.13 | 1.13 | 1.856 | 0 | 0 | 0.09588 | 0.3134 | met |
| ss_low_125_high | ss | 1.62 | 125 | high | 3.113 | 6.424 | 1.13 | 1.13 | 1.884 | 0 | 0 | 0.1915 | 0.3156 | met |
| ff_low_125_low | ff | 1.62 | 125 | low | 3.084 | 6.408 | 1.135 | 1.135 | 1.773 | 0 | 0 | -0.9478 | -0.3252 | met |
| ff_low_125_high | ff | 1.62 | 125 | high | 3.094 | 6.431 | 1.135 | 1.135 | 1.792 | 0 | 0 | -0.5064 | -0.3255 | met |
| ff_high_-40_low | ff | 1.98 | -40 | low | 3.079 | 8.933 | 1.242 | 1.242 | 2.536 | 0 | 0 | -1.109 | -0.4851 | met |
| ff_high_-40_high | ff | 1.98 | -40 | high | 3.088 | 8.98 | 1.241 | 1.241 | 2.555 | 0 | 0 | -0.6072 | -0.4779 | met |
<!-- crossings sky130 end -->

SG13G2:

<!-- crossings sg13g2 begin: generated by make crossings KIT=sg13g2; do not edit by hand -->
35 points, 0 failing (`make crossings KIT=sg13g2`). Limits: supply_current max 4, gm_zero min 5, expansion_pos min 1.1, expansion_neg min 1.1, gm_bandwidth min 2.5, offset_systematic -1 to 1, offset_systematic_top_code -1 to 1, tail13_error -5 to 5, tail2_error -5 to 5.

| Point | Process | VDD (V) | T (C) | Passives | supply_current | gm_zero | expansion_pos | expansion_neg | gm_bandwidth | offset_systematic | offset_systematic_top_code | tail13_error | tail2_error | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_low_-40 | tt | 1.08 | -40 | typical | 2.611 | 8.559 | 1.218 | 1.218 | 44.54 | -9.603e-05 | -0.000186 | 0.2093 | 0.2948 | met |
| tt_low_27 | tt | 1.08 | 27 | typical | 2.619 | 7.328 | 1.179 | 1.179 | 35.7 | -8.131e-05 | -0.0001559 | 0.4521 | 0.4636 | met |
| tt_low_125 | tt | 1.08 | 125 | typical | 2.652 | 5.923 | 1.13 | 1.127 | 29.52 | -5.711e-05 | -0.000108 | 1.536 | 1.073 | met |
| tt_nominal_-40 | tt | 1.2 | -40 | typical | 2.611 | 8.743 | 1.215 | 1.219 | 42.13 | -9.785e-05 | -0.0001918 | 0.2226 | 0.304 | met |
| tt_nominal_27 | tt | 1.2 | 27 | typical | 2.62 | 7.465 | 1.181 | 1.183 | 33.97 | 4.525e-11 | -2.027e-11 | 0.4698 | 0.4758 | met |
| tt_nominal_125 | tt | 1.2 | 125 | typical | 2.652 | 6.019 | 1.13 | 1.13 | 27.87 | -5.887e-05 | -2.576e-11 | 1.565 | 1.092 | met |
| tt_high_-40 | tt | 1.32 | -40 | typical | 2.612 | 8.929 | 1.22 | 1.22 | 40.85 | 2.211e-11 | 3.375e-11 | 0.2337 | 0.3116 | met |
| tt_high_27 | tt | 1.32 | 27 | typical | 2.62 | 7.601 | 1.186 | 1.186 | 33.05 | -8.915e-05 | -0.0001716 | 0.4845 | 0.4857 | met |
| tt_high_125 | tt | 1.32 | 125 | typical | 2.653 | 6.121 | 1.136 | 1.136 | 26.97 | 2.518e-11 | -1.239e-10 | 1.589 | 1.106 | met |
| ss_low_-40 | ss | 1.08 | -40 | typical | 2.604 | 8.883 | 1.224 | 1.226 | 48.05 | -9.567e-05 | -0.0001867 | -0.02038 | 0.1421 | met |
| ss_low_27 | ss | 1.08 | 27 | typical | 2.611 | 7.566 | 1.182 | 1.182 | 37.39 | 8.565e-12 | 1.184e-11 | 0.2108 | 0.3349 | met |
| ss_low_125 | ss | 1.08 | 125 | typical | 2.636 | 6.078 | 1.129 | 1.129 | 30.27 | 3.066e-11 | 2.732e-11 | 1.114 | 0.8519 | met |
| ss_nominal_-40 | ss | 1.2 | -40 | typical | 2.605 | 9.082 | 1.22 | 1.222 | 45.4 | -9.721e-05 | -0.0001925 | -0.0069 | 0.151 | met |
| ss_nominal_27 | ss | 1.2 | 27 | typical | 2.611 | 7.716 | 1.182 | 1.182 | 35.64 | 1.683e-11 | 1.893e-12 | 0.2319 | 0.3475 | met |
| ss_nominal_125 | ss | 1.2 | 125 | typical | 2.637 | 6.185 | 1.132 | 1.132 | 28.71 | -4.414e-12 | 2.145e-11 | 1.156 | 0.8743 | met |
| ss_high_-40 | ss | 1.32 | -40 | typical | 2.605 | 9.279 | 1.226 | 1.224 | 43.92 | -0.0001022 | -0.0002034 | 0.009018 | 0.1584 | met |
| ss_high_27 | ss | 1.32 | 27 | typical | 2.612 | 7.863 | 1.189 | 1.191 | 34.69 | 1.584e-11 | 5.199e-11 | 0.2492 | 0.3579 | met |
| ss_high_125 | ss | 1.32 | 125 | typical | 2.637 | 6.293 | 1.136 | 1.138 | 27.83 | -6.276e-05 | -0.0001192 | 1.19 | 0.8932 | met |
| ff_low_-40 | ff | 1.08 | -40 | typical | 2.619 | 8.496 | 1.224 | 1.219 | 44.29 | -9.956e-05 | -0.0001925 | 0.4124 | 0.4201 | met |
| ff_low_27 | ff | 1.08 | 27 | typical | 2.629 | 7.282 | 1.181 | 1.181 | 35.72 | 1.175e-11 | -6.515e-11 | 0.6911 | 0.5961 | met |
| ff_low_125 | ff | 1.08 | 125 | typical | 2.675 | 5.903 | 1.131 | 1.131 | 4.968 | 1.364e-11 | -7.427e-12 | 2.08 | 1.405 | met |
| ff_nominal_-40 | ff | 1.2 | -40 | typical | 2.619 | 8.666 | 1.218 | 1.222 | 41.69 | -2.086e-11 | 7.267e-11 | 0.4254 | 0.4291 | met |
| ff_nominal_27 | ff | 1.2 | 27 | typical | 2.629 | 7.407 | 1.18 | 1.182 | 33.79 | -8.513e-05 | -0.0001648 | 0.7071 | 0.6074 | met |
| ff_nominal_125 | ff | 1.2 | 125 | typical | 2.676 | 5.988 | 1.132 | 1.133 | 27.93 | 1.467e-11 | 7.938e-12 | 2.101 | 1.419 | met |
| ff_high_-40 | ff | 1.32 | -40 | typical | 2.619 | 8.844 | 1.222 | 1.222 | 40.31 | -0.0001051 | -4.291e-11 | 0.4361 | 0.4365 | met |
| ff_high_27 | ff | 1.32 | 27 | typical | 2.63 | 7.538 | 1.187 | 1.187 | 32.78 | -8.951e-05 | -0.0001733 | 0.7202 | 0.6165 | met |
| ff_high_125 | ff | 1.32 | 125 | typical | 2.676 | 6.086 | 1.135 | 1.135 | 26.92 | -6.332e-05 | -0.0001175 | 2.118 | 1.43 | met |
| ss_low_-40_bcs | ss | 1.08 | -40 | bcs | 2.604 | 8.89 | 1.224 | 1.224 | 47.81 | -9.553e-05 | -0.0001864 | -0.03403 | 0.1543 | met |
| ss_low_-40_wcs | ss | 1.08 | -40 | wcs | 2.605 | 8.882 | 1.224 | 1.226 | 48.21 | -9.569e-05 | -0.0001867 | -0.01667 | 0.1382 | met |
| ss_low_125_bcs | ss | 1.08 | 125 | bcs | 2.643 | 6.121 | 1.128 | 1.128 | 30.26 | 2.332e-11 | 5.687e-11 | 1.561 | 1.062 | met |
| ss_low_125_wcs | ss | 1.08 | 125 | wcs | 2.632 | 6.051 | 1.13 | 1.13 | 30.32 | -1.28e-11 | -4.78e-11 | 0.8348 | 0.7274 | met |
| ff_low_125_bcs | ff | 1.08 | 125 | bcs | 2.681 | 5.931 | 1.13 | 1.13 | 29.86 | -5.794e-05 | -0.0001294 | 2.455 | 1.538 | met |
| ff_low_125_wcs | ff | 1.08 | 125 | wcs | 2.677 | 5.899 | 1.132 | 1.131 | 3.465 | -6.017e-05 | -0.0001329 | 2.037 | 1.366 | met |
| ff_high_-40_bcs | ff | 1.32 | -40 | bcs | 2.617 | 8.845 | 1.222 | 1.222 | 39.84 | -0.0001051 | -0.0002569 | 0.4478 | 0.4472 | met |
| ff_high_-40_wcs | ff | 1.32 | -40 | wcs | 2.623 | 8.847 | 1.222 | 1.222 | 40.7 | -0.000105 | -0.0002611 | 0.47 | 0.4357 | met |
<!-- crossings sg13g2 end -->

## Faults

The fault outer_ratio_one sets A = 1 in design/triplet_KIT.toml (tests/faults/outer_ratio_one_KIT.patch). signoff applies it to a copy, runs `make netlists KIT=...` there, and requires spec:expansion_pos to fail. It is caught on both kits, with the expansion at 0.90 to 0.94 on SKY130 and 0.97 on SG13G2 at every corner.

The fault inner_uncrossed swaps the drains of the inner pair in the schematic (tests/faults/inner_uncrossed_KIT.patch), so the inner pair adds to the outer pairs in place of being subtracted. signoff requires spec:tuning to fail, and the fault inner_uncrossed_expansion requires spec:expansion_pos to fail under the same patch. Both are caught on both kits. Under the patch the tuning falls to -26.2 to -18.3 dB on SKY130 and to -5.4 dB at ff_hot_low on SG13G2, where it stays above 10 dB at one corner, and the expansion falls to 1.02 to 1.03 on SKY130 and 0.94 to 1.00 on SG13G2. These figures come from the signoff runs of the results above.
