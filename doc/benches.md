# Schematics and benches of the triplet core

The core is drawn once for each kit in xschem, as xschem/sky130/triplet_core.sch and xschem/sg13g2/triplet_core.sch. Both hold the same circuit: the three source-coupled pairs, the two neutralising devices, the I1 and I3 tails with the IB13 reference diode, and the I2 tail with the IB2 diode. Every bulk and the p-tap guard ring sit on VSS. VDD feeds the n-well ring alone, so it is a port with no device on it.

| Port | Net of the schematic |
|---|---|
| INP, INN | gates of the pairs and of the neutralisers |
| OUTP, OUTN | drains of the pairs; drain and source of the neutralisers |
| IB13 | drain and gate of MD13, gates of MT1 and MT3 |
| IB2 | drain and gate of MD2, gate of MT2 |
| VDD | no device (n-well guard ring) |
| VSS | sources of the tails and diodes, every bulk |

## Netlists

You make the netlists with `make netlists KIT=sky130` (or `KIT=sg13g2`). The target reads design/triplet_KIT.toml and runs `xschem -n -s -q -x` with the kit's xschemrc on the schematic. It writes two files:

| File | Contents |
|---|---|
| build/KIT/spice/triplet_core.spice | the subcircuit triplet_core, ports INP INN OUTP OUTN IB13 IB2 VDD VSS |
| build/KIT/triplet_bench.spice | the bench conditions as .param lines (input common mode, output drop, references, codes, mirror ratios) |

Nothing is sized by hand in a schematic. Each device group is one symbol whose W, L and finger count are parameters. At netlist time xschem/netlist.tcl turns each group into a vector of instances (M1A[87:0], for example) from the finger counts of the parameter file, and fills the PARAMS block with a .param line of lengths, widths and finger groups. It refuses a device that has no count. The same target netlists the SKY130 primitives from xschem/sky130/pair.sch and the guard ring schematics into build/sky130/xschem/, and the tests compare those netlists device for device with the ones that the primitive classes write.

A finger group is one multi-finger instance (nf on SKY130, ng on SG13G2). The parameter file gives the group of every device role in its [groups] table. SKY130 groups up to 8 fingers, because its model library copies every model bin into each instance and ngspice's load time grows with the square of the instance count (70 s to load the 2071 one-finger instances in an operating-point run at tt, against 9 s for the 423 grouped ones). Its mismatch scales with the whole area of an instance, so a group draws what its fingers would. SG13G2 draws length and width errors once for each instance, so it keeps one finger an instance. The reference diodes keep one finger an instance on both kits.

## Benches

The benches are plain ngspice decks under benches/. signoff supplies the models, corner, temperature, seed and VDD, and includes the bench conditions file through the [spice] include of signoff/triplet_KIT.toml. Every deck drives INP and INN around the input common mode through 50 ohm each, holds both outputs at VDD minus the output drop through 0 V ammeters (vap, van), and feeds IB13 and IB2 from ideal sources at VDD. The output current is i(vap) minus i(van).

| Bench | Analysis | Figures |
|---|---|---|
| dc | sweep of -200 to 200 mV in 1 mV steps at the default code, +-5 mV at every code, operating points at -40, 0 and +40 mV | gm0_ms, gm0_k0_ms to gm0_k7_ms, expansion_p40, expansion_m40, offset_mv, offset_k7_mv, supply_ma, tail13_error_pct, tail2_error_pct, source_min_v, a1_ms, a3 |
| ramp | transient ramp from -100 to 100 mV in 10 us, 5 ns steps, default code | gm0_ms, expansion_p40, expansion_m40 |
| ac | 10 MHz to 50 GHz, 50 points a decade, default code | gm_10mhz_ms, gm_bw_ghz, gm_bw_rise, cin_ff |
| offset | sweep of +-20 mV in 0.5 mV steps and the zero crossing, at the default code and at k = 7 | offset_mv, offset_k7_mv |
| twotone | two tones at 700 and 705 MHz, 20 mV peak each, 20 ns settling and a 200 ns window, at k = 0 and k = 7 | imd3_k0_dbc, imd3_k7_dbc, imd3_tuning_db, the phase of each product at both codes |
| laser | the two tones through the laser model, behind the core at the stored best code and behind a linear gm | imd3_cancel_db, imd3_laser_core_dbc, imd3_laser_linear_dbc, imd3_core_dbc, laser_carrier_db, drive_peak_ma |
| noise | .noise at 700 MHz, default code, noiseless 50 ohm sources | vn_nv_rthz |

The decks write their sweeps with wrdata into the run folder. The post script, `python3 -m tisane_tiles.post dc|ramp|ac|twotone|laser`, turns them into figures. gm is the central difference over +-1 mV in the dc bench and a straight-line fit over +-1 mV in the ramp bench. The odd fit takes a1 and a3 of (I(v) - I(-v)) / 2 over |v| <= 50 mV, with a1 in mS and a3 in A/V^3. gm_bw_ghz is the lowest frequency where |gm| leaves +-3 dB of its 10 MHz value, interpolated in log frequency, and gm_bw_rise is 1 when the band ends by a rise. cin_ff is the capacitance of the INP pin under differential drive, from the imaginary part of its admittance at 10 MHz. A sweep that is missing, garbled or too short stops the post script with an error, so the run fails.

Each tail is measured as the drop in output current when its own reference is turned off, at -40, 0 and +40 mV, against the schematic's mirror ratio times the reference current. The worst of the three, with its sign, is the figure. The other way, turning the other reference off and reading what is left, counts the drain leakage of the tails that are turned off as part of the one that stays on. On SG13G2 at ff_hot_low that leakage is 43 uA into the outputs with both references off, which would have read I2 29 % high.

Note that offset_mv of the dc bench is the systematic offset. It is the zero crossing of the default-code sweep, and offset_k7_mv is that of the +-5 mV sweep at k = 7. The offset bench gives the same figures with mismatch on, once for each of the 40 samples that signoff draws.

## Two-tone, laser and noise benches

The two-tone bench drives the differential source with two sines of 20 mV peak, at 700 and 705 MHz. The .tran card samples at 200 ns / 4096 from 20 ns to 220 ns and takes no larger internal step, and `linearize` puts the output current on that grid. The window then holds exactly 140 and 141 periods of the tones. The post script takes the FFT of the first 4096 samples and reads the tones at bins 140 and 141 and the third-order products at bins 139 (695 MHz) and 142 (710 MHz). IMD3 is the mean magnitude of the two products over the mean magnitude of the two tones. It also reports the phase of the 695 MHz product against 2 phi1 - phi2 of the output tones, and of the 710 MHz product against 2 phi2 - phi1. An expansive memoryless core gives 0 deg and a compressive one 180 deg. The script refuses a record whose step is not fixed, whose length is not 4096 samples (or 4097 with the end point), whose window does not hold whole periods of the frequencies that the deck wrote, whose tones differ by more than 6 dB, or whose products lie under -160 dBc. The deck runs codes 0 and 7 in CI. `make codes` runs each code on its own (doc/codes.md).

The laser bench is the two-tone bench with two copies of the laser model. The model is the polynomial of "Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems" (Section 2.2.1, Table 2.2), a B-source that turns the RF drive current into photodetected current into 50 ohm. The core's output current i(vap) - i(van) drives one copy through an ideal current gain. A linear transconductor at the input pins, whose gm the deck sets to the core's own from a +-1 mV sweep at the same code, drives the other copy through the same gain. The gain gives 25 mA peak into the laser behind a linear gm equal to the core's default-code gm(0) at tt, at the 40 mV two-tone peak. `make codes` stores it in the [laser] table of design/triplet_KIT.toml with the best code, and `make netlists` writes both into the bench conditions. The polynomial is written in Horner form, because ngspice's power operator takes the magnitude of a negative base outside its HSPICE mode, so a cubic written with ^ turned even in the SG13G2 runs, which do not use that mode. imd3_cancel_db is the laser's IMD3 behind the linear transconductor minus its IMD3 behind the core. laser_carrier_db is the laser's tone level behind the core over that behind the linear transconductor.

The noise bench refers the noise of v(no), which two 1 ohm transresistances make from i(vap) - i(van), to the differential source at 700 MHz. The two 50 ohm resistors are noiseless (noisy=0), so vn_nv_rthz is the core's own input-referred density. Its hand check leaves out the tails, which carry a large share of the noise at 700 MHz (on SG13G2 mostly the induced gate noise of the PSP model, far above the long tails' fT), and it overstates the unequal outer pairs. The errors partly cancel, so the check catches a bench that is off by a factor of 2, not by 30 %. tests/test_noise.py printed a ratio of simulated over hand of 1.37 on SKY130 and 1.13 on SG13G2 at tt.

These figures are checked against a second path in the tests:

| Figure | Second path | Test |
|---|---|---|
| two-tone IMD3 | the same deck with the tones at 7.00 and 7.05 MHz and a 20 us window, against 3/4 a3 A^3 over a1 A + 9/4 a3 A^3 from the dc bench's odd fit, within 3 dB | tests/test_benches.py |
| post script | synthetic cubics of both signs with a known IMD3 and phase, products of unequal size in both orders, and damaged records | tests/test_post_twotone.py |
| laser IMD3 | the laser bench behind an ideal 10 mS core, against the laser's own IMD3 from k1 and k3, within 0.1 dB | tests/test_benches.py |
| vn_nv_rthz | the square root of 4kT gamma times the summed channel gm of the pair devices at the operating point, over gm(0), with a ratio inside 0.65 to 1.5 | tests/test_noise.py |

## Results at schematic level

These figures come from `signoff run signoff/triplet_sky130.toml` and `signoff run signoff/triplet_sg13g2.toml` on the netlists of the committed parameter files, before any layout. Every row is the worst over the five corners, and the offset sigma rows are over 40 samples at tt.

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| supply_current (mA) | max 4.0 | 3.641 | 2.693 |
| gm_zero (mS) | min 5.0 | 8.249 | 6.702 |
| expansion_pos, expansion_neg | min 1.1 | 1.110 | 1.109 |
| expansion_ramp_pos, expansion_ramp_neg | min 1.1 | 1.110 | 1.109 |
| gm_bandwidth (GHz) | min 1.0 (SKY130), 2.5 (SG13G2) | 0.428, missed | 1.077, missed |
| offset_sigma (mV) | max 2.0 | 0.561 | 0.997 |
| offset_sigma_top_code (mV) | max 2.0 | 0.937 | 1.476 |
| offset_systematic, offset_systematic_top_code (mV) | -1 to 1 | below 1e-6 | below 2e-4 |
| tail13_error (%) | -5 to 5 | -3.16 | -3.51 |
| tail2_error (%) | -5 to 5 | -2.88 | +5.10, missed |
| gm_zero_top_code (mS), stretch | min 5.0 | 5.504 | 4.773, missed |
| tuning (dB) | min 10 | 6.37, missed | 9.74, missed |
| laser_cancellation (dB), stretch, tt only | min 10 | -5.40 at code 0, missed | +1.02 at code 3, missed |

The two-tone and noise figures at each corner are given below. Tuning comes from the same signoff runs. The noise density comes from `signoff sim signoff/triplet_KIT.toml noise`, because signoff runs no bench that no row uses, so its own run never measures the goal.

| Corner | tuning, SKY130 (dB) | tuning, SG13G2 (dB) | vn_nv_rthz, SKY130 | vn_nv_rthz, SG13G2 |
|---|---|---|---|---|
| tt | 8.31 | 12.04 | 3.77 | 3.51 |
| ss_hot_low | 6.37 | 10.53 | 4.40 | 4.02 |
| ff_cold_high | 9.10 | 15.34 | 3.32 | 3.06 |
| ss_cold_low | 8.32 | 15.73 | 2.86 | 2.93 |
| ff_hot_low | 7.61 | 9.74 | 4.97 | 4.48 |

The tuning row misses on both kits at 700 MHz, although the static shape holds it. The same tail capacitance on S1 and S3 that ends the gm band makes the products lag the expansive phase (doc/codes.md), and IMD3 rises less from k = 0 to k = 7. Against the sizing study's static estimate (doc/sizing.md) the loss is at most 0.9 dB on SG13G2 (10.63 dB at ff_hot_low), and 2 to 4 dB on SKY130, whose band ends below 700 MHz. The fault inner_uncrossed is therefore judged by signoff through its second entry, inner_uncrossed_expansion. Under the patch the expansion falls to about 1.03 on SKY130 and 0.96 to 1.00 on SG13G2, and the tuning figure turns negative at most corners.

The SKY130 offset sigma rows read low, because signoff draws SKY130 mismatch from the combined library, which varies the threshold only. The sizing study's Monte Carlo with the per-bin library, which also draws the subthreshold offset, gave 1.628 mV at k = 7.

## The gm band and the tail mirrors

The gm band misses on both kits once the tails are real mirrors. The sizing study sized the neutralisers and estimated the band with ideal tails (2.84 GHz on SKY130 and 7.63 GHz on SG13G2 at tt). With the mirrors in place, their drain capacitance sits on the source nodes S1 and S3. The outer pairs are unequal, so their source nodes follow the input (about 7/9 of half the differential input at zero input with A = 8), and the current into that capacitance is steered mostly through the wide device. The outer pairs' gm then rises from 2 gA gB / (gA + gB) toward (gA + gB) / 2 above a zero at about 4 gA gB / ((gA + gB) Cs), and the inner pair, whose source does not move, cannot take it back. The band therefore ends by a rise.

The tails are long (10/4 um on SKY130, 10/6 um on SG13G2) so that a simple mirror holds 5 % with its output near 0.25 V and its diode near 0.6 V. The table below comes from `make variants KIT=...`, which runs the ac bench at tt and ss_hot_low, the two-tone bench at tt and the dc bench at every corner on variants of the drawn netlist. The ideal-tail variant's I2 sink follows the code, so its tuning is comparable. Shorter tails at the same W/L widen the band but lose the tail rows. Removing the neutralisers helps a little on both kits. The ideal-tail row is lower on SKY130 than the sizing study's 2.84 GHz, because the schematic gives every finger its drain and source diffusion (ad, as, pd, ps), which the study's netlist left out. No variant meets both the band and the tail rows. The core needs a tail that is short and still accurate at a low output voltage, such as a reference whose diode drain is held at the tails' own drain voltage, and on SKY130 less capacitance on the source nodes than even ideal tails leave.

The tuning column records the attempts at the tuning row at tt. Every change that lowers the capacitance on the source nodes or at the inputs raises it a little, but on SKY130 even ideal tails give 9.44 dB at tt, against 11.0 dB from the sizing study's static estimate. The SKY130 core's own pair capacitance therefore costs tuning at 700 MHz as well, and the row needs a re-sizing with the two-tone figure in the search. On SG13G2 the tuning holds at tt in every variant, and misses only at ff_hot_low as drawn.

SKY130:

<!-- variants sky130 begin: generated by make variants KIT=sky130; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 0.59 | 0.43 | 8.31 | -3.16 (ff_cold_high) | -2.88 (ff_cold_high) |
| tails L/2 | tail and diode fingers at half the length and width | 1.00 | 0.74 | 8.84 | -5.16 (ff_cold_high) | -4.91 (ff_cold_high) |
| tails L/4 | tail and diode fingers at a quarter of the length and width | 1.32 | 0.98 | 9.04 | -8.66 (ff_cold_high) | -7.55 (ff_cold_high) |
| no neutralisers | the parameter file's core without MNA and MNB | 0.72 | 0.51 | 9.10 | -3.16 (ff_cold_high) | -2.88 (ff_cold_high) |
| ideal tails | ideal sinks in place of the mirrors (ac and two-tone only) | 1.66 | 1.19 | 9.44 | not run | not run |
<!-- variants sky130 end -->

SG13G2:

<!-- variants sg13g2 begin: generated by make variants KIT=sg13g2; do not edit by hand -->
| Variant | Change | gm band tt (GHz) | gm band ss_hot_low (GHz) | tuning tt (dB) | worst I1 + I3 error (%) | worst I2 error (%) |
|---|---|---|---|---|---|---|
| as drawn | the parameter file's core | 1.30 | 1.08 | 12.04 | -3.51 (ss_cold_low) | +5.10 (ff_cold_high) |
| tails L/2 | tail and diode fingers at half the length and width | 2.11 | 1.74 | 12.26 | -5.22 (ss_cold_low) | +6.43 (ff_hot_low) |
| tails L/4 | tail and diode fingers at a quarter of the length and width | 3.20 | 2.59 | 12.30 | -7.35 (ss_cold_low) | +8.12 (ff_hot_low) |
| no neutralisers | the parameter file's core without MNA and MNB | 1.57 | 1.32 | 12.49 | -3.51 (ss_cold_low) | +5.10 (ff_cold_high) |
| ideal tails | ideal sinks in place of the mirrors (ac and two-tone only) | 7.63 | 5.53 | 12.74 | not run | not run |
<!-- variants sg13g2 end -->

## Faults

The fault outer_ratio_one sets A = 1 in design/triplet_KIT.toml (tests/faults/outer_ratio_one_KIT.patch). signoff applies it to a copy, runs `make netlists KIT=...` there, and requires spec:expansion_pos to fail. It is caught on both kits.
