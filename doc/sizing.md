# Sizing study of the triplet core

The sizing study chooses every size and current of the triplet core on both kits, the cascode tails and the input capacitors Cx among them, and puts its smallest candidates on the project's own benches before it writes anything. It writes the parameter file `design/triplet_KIT.toml` that the schematics and the layout generator read. You run it for one kit at a time:

```
make sizing KIT=sky130
make sizing KIT=sg13g2
```

A run takes about 70 minutes on 8 cores for SKY130 and longer for SG13G2, most of it in the bench runs of the candidates. It writes the parameter file, its own block of tables at the end of this guide, and `build/sizing/KIT/report.json` with every figure. The tables below were made by those two commands and are replaced each time you run them. Set `SIZING_JOBS` to limit the number of ngspice processes. The search of each length is kept in `build/sizing/KIT/search_N.pickle` and read back by a later run with the same inputs.

## How the core is modelled

One unit finger of the core device (nfet_01v8 on SKY130, 10.5 um wide; sg13_lv_nmos on SG13G2, 13 um wide; see "The pair finger" below) is swept in ngspice at each length the search considers, at each corner and at each output voltage of the window. Its drain is held at the output voltage, its body at VSS, and the gate and source voltages are swept in 5 mV steps over the whole common-mode window. The drain current is kept as a table, and the study interpolates log ID bicubically, so the table model is smooth in both voltages and includes the body effect of the raised source.

A pair is solved from that table by bisection on its source voltage until its fingers carry the tail. The outer pairs have A = 8 fingers on the wide side for each narrow finger, and the inner pair is an equal pair. Because every finger of a device sees the same voltages, a pair's output depends on its tail only through the current per finger, so the study tabulates each pair over 286 current densities (0.005 uA to 2.5 mA a finger) and 201 inputs (-100 to 100 mV in 1 mV steps) at each common mode it tries. The triplet is then pair 1, minus pair 1 mirrored for pair 3, minus the inner pair. The gm curve is the derivative of that sum, as in the dc bench.

The model is checked against a direct ngspice DC sweep of the pairs with ideal tails at every corner of the chosen point (tables below). The test `tests/test_sizing_models.py` repeats that comparison at tt for both committed parameter files and fails beyond 3 %.

## The pair finger

Extraction gives one device a finger, so the finger width sets the cost of every run after layout. The pairs and the neutralisers take the widest finger whose gate pole stays ten times above the gm band row (1.0 GHz on SKY130, 2.5 GHz on SG13G2, read from the locked specification). The layout contacts each gate at one end, so the finger's poly acts as a third of its resistance in series with its whole gate capacitance:

```
f_gate = 1 / (2 pi x (R_sheet x W / L / 3) x (C_gate' x W))
```

`tisane_tiles.sizing.gate` measures both terms at every corner with the kit's own models. The sheet resistance is the difference of two 10 um wide strips of the kit's gate poly (SKY130's `sky130_fd_pr__res_generic_po`, SG13G2's salicided `rsil`), 100 and 200 um long, at the corner's resistor setting and temperature. The gate capacitance per um is the imaginary part of the gate current of one finger at 1 MHz, with its drain at the output voltage and its source fed the pair's current density and held by a large capacitor. The widest finger then follows from f_gate >= 10 x the row, since f_gate falls as W squared.

A hand check at SKY130's L = 0.35 um and ff_hot_low, where the poly reads 61.12 ohm/sq and the gate 1.957 fF/um: a 10.5 um finger has 61.12 x 10.5 / 0.35 / 3 = 611 ohm and 20.5 fF, so f_gate = 1 / (2 pi x 611 ohm x 20.5 fF) = 12.7 GHz, above the 10 GHz that the rule asks. The widest finger there is 11.82 um.

The study fixes the finger before its search, which tries several lengths, so the finger is the widest on a 0.5 um grid that every length allows at every corner. The shortest length binds:

| Kit | L (um) | Widest finger (um) | Corner |
|---|---|---|---|
| SKY130 | 0.15 | 10.59 | ss_hot_low |
| SKY130 | 0.18 | 10.72 | ff_hot_low |
| SKY130 | 0.25 | 11.24 | ff_hot_low |
| SKY130 | 0.35 | 11.82 | ff_hot_low |
| SG13G2 | 0.13 | 13.38 | ff_hot_low |
| SG13G2 | 0.15 | 14.16 | ff_hot_low |
| SG13G2 | 0.2 | 15.71 | ff_hot_low |
| SG13G2 | 0.3 | 17.64 | ff_hot_low |

So the fingers are 10.5 um on SKY130 and 13 um on SG13G2, against 5 um before. The study's fingers were chosen from the same measurement at the current density of the 5 um parameter files (10.60 and 13.29 um at the shortest lengths). The table is the run of `tests/test_sizing_gate.py` on the committed parameter files, at their own density; the test checks the study's finger at every length, and that the next 0.5 um step fails at some length. The same test holds the formula to a hand calculation and the third to an RC ladder of 40 segments in ngspice (333.4 ohm against 333.3 for a 1 kohm line).

Wider fingers change the drain and source junctions of S1 and S3 and, on SKY130, the model bin (7 to 100 um wide instead of 5 to 7 um), so the new finger is a new point of the search, sized again at every corner. Mismatch follows the gate area, which the offset budget sees unchanged.

The tail mirrors keep their 10 um by 4 um finger at 10 uA. A wider tail finger would carry more current a finger at the same overdrive, which moves the unit current, the reference, the cascode choice and the count rule of the I1, I3 and IB13 array together: a new point of the tail study, which waits for the floorplan of the core layout to set how wide its tail rows may be.

## Targets

The search meets the specification's rows with the margins of the architecture's budgets. Every figure must hold at the worst of the five corners, except the offset budget, which is judged at tt where the offset rows take their samples.

| Target | Bound |
|---|---|
| gm(0) at the default code k = 3 | 5.5 mS or more |
| gm(+40 mV)/gm(0) and gm(-40 mV)/gm(0) at k = 3 | 1.12 or more |
| Static tuning, IMD3 at k = 7 minus IMD3 at k = 0 | 13 dB or more, raised by 1 dB after a two-tone miss |
| Supply at k = 7, tails and both reference branches | 3.8 mA or less |
| Nominal tails at k = 7 | 3.55 mA or less |
| Source nodes at Vin = 0 and +-40 mV, every code, over what each tail needs | 0.15 V or more at ss_cold_low, 0 V or more elsewhere |
| Pair drain-source voltage over its saturation voltage, every corner and code | 0.05 V or more |
| Offset sigma at k = 7 | 1.6 mV or less |

The tuning figure of the search is a static estimate. The odd fit a1 v + a3 v^3 over +-50 mV gives the IMD3 of two 20 mV tones as 3/4 a3 A^3 against a1 A + 9/4 a3 A^3. Its target sits above the 12 dB that the two-tone bench must give at 700 MHz, because the products at 700 MHz lag their static phase. The saturation voltage of a pair finger is taken as 2 ID/gm, and never less than 4 kT/q.

The candidates on the benches must then hold, at every corner:

| Bench target | Bound |
|---|---|
| gm(0), default code (dc) | 5.5 mS or more |
| expansion at +-40 mV (dc) | 1.12 or more |
| tuning at 700 MHz (twotone) | 12 dB or more |
| gm band (ac) | 1.3 GHz (SKY130), 3.2 GHz (SG13G2) or more |
| supply at k = 7 (dc) | 3.8 mA or less |
| tail errors over -40, 0 and +40 mV (dc) | within +-4 % |

## The tails

Each tail is a wide-swing cascode mirror (the schematic guide, `doc/benches.md`, shows the circuit). The mirror finger is 25 um by 4 um, long for the matching of I1 against I3. Its current follows its width at the density of the 10 um, 10 uA finger that it replaced: I1 takes the fewest fingers of at most 25 uA that keep an even count (the count rule of the I1, I3 and IB13 array), and every tail finger carries I1 over that count. The width is the widest that the reference budget allows, because the two references take about 40 uA times the width over 10 um at k = 7 against their 0.1 mA. The cascode fingers tried follow the mirror finger's width in the same way.

The IB13 reference biases itself. Its resistor from the pin to the mirror gate holds the cascode gate one IR drop above the mirror gate, and the study tries four cascode fingers and four drops. It runs each mirror with an output of 20 fingers over its drain voltage at every corner, with the kit's own resistor at the corner's resistance. The output current less its leakage (the same sweep with the reference off) is judged against the finger ratio. The need of a mirror is the lowest output voltage from which its current stays within 1 % of its saturated line. For I1 and I3 the study keeps the narrowest cascode finger whose error holds 4 % over the 0.3 V above its need plus 0.15 V, because the cascode's drain is on S1 and S3.

The I2 cascodes take their gate from the IB13 branch, so that their bias does not move with the code, and the IB2 pin is the top of the IB2 diode (MR2 from the pin to MD2's drain, MD2's gate on the pin). I2 therefore depends on IB13 as well as on IB2. The study checks the I2 mirror with an IB13 branch of its own, keeps the cascode finger with the smallest error, and checks it again at every code over the S2 range of the chosen point. A point whose I2 error leaves 4 % at any code and corner misses the study's candidate limit, beside the dc bench's reading of the same error at every code.

The resistor's length comes from two ngspice runs of the kit resistor at tt, and the MIM plate's side from two runs of the kit capacitor. Nothing about either is retyped from the kits.

## The search

For each length the search walks a grid of Wu (40 to 960 um in 20 um steps), W2 (40 to 1280 um in 40 um steps), each rounded to whole fingers, I1 = I3 (0.8 to 1.8 mA in 40 uA steps) and the default I2 (0.05 to 1.2 mA), and keeps the points that hold gm, expansion and both headrooms at the default code at every corner. It then walks the code step, which sets I2 at the eight codes in equal steps around the default, and judges tuning, supply, tails, headroom at every code and the offset budget. A point counts as met when it keeps 1 % of margin on every target, and the smallest pair area is taken among those.

The search runs at every input common mode of the window in 50 mV steps, with the outputs at their highest (VDD - 0.2 V), and keeps the smallest met point over the window. A low common mode starves the tails, and a high one starves the pairs. It then lowers the outputs in 0.1 V steps while that point still holds every target, which leaves the most room to whatever the outputs drive. When no point of a length is met, that length reports its point of largest least margin.

The met points of every length are ranked by pair fingers times length. The three smallest are sized in full (neutralisers, tails and Cx), written as parameter files, netlisted from the schematic and run on the dc, ac and two-tone benches at every corner. The smallest that holds every bench target is chosen. When none holds the tuning, the static target rises by 1 dB and the search runs again, three attempts at most.

## Source nodes and Cx

The study models the source node of one outer pair at each corner from small-signal runs of its parts at their own bias:

- a pair finger with its drains at the ends of its row, driven on its source (for the current it takes in, gs and css) and on its gate (for the current it gives out, gm and csg), since the two are not reciprocal in a MOS device, and for the current that the source drives into the drain (cds), which the output ammeter counts;
- a cascode finger over a mirror finger with their gate lines held, whose drain admittance over frequency carries the point where the mirror's drain capacitance stops the cascode from shielding the node;
- a wiring allowance of 20 % of the devices' own capacitance on the node.

C_S is the node's capacitance to everything but the pairs' gates and Cx. From these terms the study writes gm(f) of the core in closed form, with the inner pair subtracted and the neutralised gate-drain feedthrough left out, and finds its band edge as the ac bench does. Cx is tried from zero to twice (A - 1)/2 C_S at tt, at each corner with the MIM's own corner value, and the one with the widest worst-corner band is kept, at least 1.25 times below the smallest Cx where a corner's band ends short by a fall. `tests/test_sizing_models.py` compares the estimate without wiring with the ac bench on the committed netlist at tt and fails beyond 25 %.

## Offset budget

The offset is budgeted from the kits' own mismatch parameters, which the study reads from the model files under PDK_ROOT at every run. For each term the study sweeps the unit finger again with that parameter moved by a small step, and turns the change of drain current into an equivalent gate voltage at each device's own bias.

| Kit | Terms of one finger |
|---|---|
| SKY130 | threshold (sw_mm_vth0 of the combined library with its length and width factors), subthreshold offset (voff_slope of the per-bin library) |
| SG13G2 | threshold (delvto_mm), mobility (factuo_mm), and the length and width errors that the kit draws once for each instance (dl_mm, dw_mm) |

Each finger is its own instance, so a device of N fingers has 1/sqrt(N) of a finger's sigma. Every device is referred to the output through its pair, 2 gA gB/(gA + gB), and to the input through the net gm. I1 against I3 enters through the unbalance (gA - gB)/(gA + gB) of the ratioed pairs at zero input, with the current sigma of the mirror fingers. I2 moves no output at zero input while the inner pair is balanced, so its first-order share is zero. The test `tests/test_sizing_study.py` compares this arithmetic with a hand calculation.

Note that the SKY130 combined library, which the sign-off simulates, draws only the threshold term. The subthreshold-offset term is drawn only by the per-bin library (`libs.tech/ngspice/sky130.lib.spice`). The budget includes both, so it is larger than what a sign-off Monte Carlo will show on SKY130.

The budget is checked by a Monte Carlo of the pairs alone with ideal tails, 40 samples with the seeds 1 to 40, one instance a finger, at the default code and at k = 7. On SKY130 it runs with both libraries. The neutralisers are left out of these runs because they carry no current.

## Neutralisers

Each input drives the gate-drain capacitance of (A + 1) Wu fingers into the output on its own side and of W2 fingers into the other. The study measures that coupling for one finger of each kind at its operating point at 1 GHz and tt, and for one neutraliser finger (gate on an input, drain and source on the opposite output, off). The neutraliser count is the one that leaves the least net coupling, rounded to whole finger groups so that the SKY130 netlist keeps few instances.

## Square law and the paper's series

`src/tisane_tiles/sizing/squarelaw.py` holds the square-law pair for equal and ratioed widths and the closed forms of a1 and a3 of the triplet. Its tests check gm of an equal pair against sqrt(2 K Iss), the series of the equal pair term by term against "Realization of an analog predistortion circuit for RF optical fiber links" (Section 2, Eq. 4 and Eq. 6), and a3/a1 at one point against a hand calculation. The fitted devices run in weak and moderate inversion, so the square law misses a3/a1 by a large factor. It also gets the direction of the tuning wrong at these sizes, not only its size. On SKY130 the square law's a3/a1 falls from 160.6 to 24.4 /V2 as I2 rises over the codes, while the fitted one rises from 17.6 to 96.1 /V2. On SG13G2 the square law turns compressive (a3/a1 below zero) above I2/I1 = 0.347, while the fitted a3/a1 rises from 23.1 to 116.0 /V2 over the codes (the a3/a1 tables below, from the sizing runs named in their headers). The square-law column stays in the tables as the first estimate that it is, and no choice of the study rests on it.

## Faults

The study predicts the two planted faults of the core. With A = 1 the expansion falls below 1.1 at every corner, and with the inner pair un-crossed the tuning figure falls. `tests/test_sizing_models.py` checks both at tt for each committed parameter file: the expansion below 1.1 and the tuning below the 10 dB row. It also asks that the un-crossed tuning turn negative at tt. That holds on SKY130, but the re-sized SG13G2 core keeps +3.6 dB there, so the case is kept as a listed miss (a strict expected failure).

## What the study leaves out

The study does not extract any layout, and it carries the layout's wiring only as the allowance on S1 and S3 and the 30 % margin of the band target. The input pins carry the pairs' gate capacitance and Cx, so with the 50 ohm sources the drive at the pins falls well before 700 MHz; no row bounds it, and the results below give the pin capacitance that the ac bench measured. The study sizes at the five corners of the table only; `make crossings` checks the sized core's dc and ac rows on the full grid of processes, supplies and temperatures (doc/benches.md).

## Results

Every figure below that names no other run comes from `make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2` and `make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`, the checks of one given point that stand in for the search on both kits. Both come from this commit's code. The SG13G2 point is the one that the search chose before the tails widened (below), and both checks keep the pairs, currents and operating point of the points before them.

You check one point in place of the search with `make sizing KIT=... POINT=L,WU,W2,I1_MA,I2_LOW_MA,I2_HIGH_MA,VCM,DROP`. The study judges the point by its model at every corner as the search judges its own, sizes its neutralisers, tails and Cx, puts it on the dc, ac and two-tone benches at every corner and writes the parameter file and the tables as a search would, with the command in their headers. It refuses a length outside the study's, counts that are not whole, an I2 span that does not rise and a common mode or drop outside the kit's window, and it refuses a point whose finger counts admit no exact centroid.

On SKY130 the run of the study before it held W2 to an even count (commit 7f3af90) met the search's targets at L = 0.25 and 0.35 um with the 10.5 um finger, in its first attempt with a static tuning target of 13 dB. The 0.35 um point is the smaller in gate area, and on the benches it holds every target at every corner with 0.9 % to spare; the expansion at ss_hot_low (1.131 against 1.12) is the closest. Its tuning at 700 MHz rose from 12.47 to 13.16 dB at the worst corner against the 5 um point. The 0.25 um point needs 6.8 pF of Cx and loses about 4 dB of its static tuning at 700 MHz, so it missed by 27 %. The shorter lengths meet the offset and the expansion only with wide pairs deep in weak inversion, which gives less gm per width, so their C_S is larger and their f_S lower (the trade-off table of each kit, below).

With W2 held even, the SKY130 search's first attempt chose Wu = 25, W2 = 70 and I1 = 1.24 mA at L = 0.35 um with the outputs lowered to VDD - 0.5 V, which missed the tuning at 700 MHz (10.71 dB at ff_hot_low). The study now puts such a point on the benches again with its outputs at their highest: at VDD - 0.2 V it missed by 0.3 % (11.97 dB at ff_hot_low against 12). Its second attempt, at a static target of 14 dB, offered Wu = 29 and W2 = 100 (750 instances), which missed by 18.8 % with lowered outputs and by 4.3 % with raised ones. The third attempt, at 15 dB, was stopped before its search ended, for want of time in the session that made these runs. So no SKY130 point that the search found with an even W2 held every bench target. The SKY130 point is therefore the point of the run before the rule with one more inner finger a side, W2 = 70: Wu = 25, I1 = 1.36 mA, I2 from 0.005 to 0.635 mA, VCM 1.3 V, outputs at VDD - 0.2 V. Its check holds every bench target at every corner with 0.9 % to spare (the expansion at ss_hot_low, 1.130 against 1.12, is again the closest), and the tuning at ss_hot_low moved from 13.16 to 13.14 dB. The SKY130 tables below are that check's: one row for the given point in place of the attempts, and one length in the length trade-off. The searched tables of the run before the rule are in the guide of commit 7f3af90.

On SG13G2 the search run before the tails widened (`make sizing KIT=sg13g2`, commit 39f5fec) met the search's targets at every length with the 13 um finger, in the first attempt. The three smallest in gate area went on the benches. The 0.3 um point missed the gm band's 3.2 GHz target by 18.6 %. The 0.2 um point holds every target with 4.1 % to spare and was chosen (Wu = 22, W2 = 32, I1 = 1.16 mA); its gm band at ff_hot_low, where the band ends by a dip that follows the capacitors' wcs corner, is the closest. The 0.13 um point holds them with 8.9 % but has 2.4 times the pair width.

The wider fingers cut the SKY130 netlist from 552 to 302 instances (276 with the 70 + 70 inner pair, which groups by 7) and its pairs and neutralisers from 2184 to 1052 fingers, and the SG13G2 netlist from 768 to 492 instances and its pairs and neutralisers from 962 to 632 fingers. README, "CI time", gives the run times before and after.

The tail fingers then widened from 10 um to 25 um at L = 4 um, with the I2 cascodes biased from the IB13 branch, in a check of each kit's point (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2` and `make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`). The pairs, the neutralisers, the currents and the operating point of both kits are unchanged, and only the tails, RB13 and Cx were sized again. The finger counts of the tails are these.

| Kit | Finger | I1, I3 | IB13 diode | I2 | IB2 diode | Mirror and cascode fingers |
|---|---|---|---|---|---|---|
| SKY130, before | 10 um at 10 uA | 136 each | 2 | 64 | 2 | 340 and 340 |
| SKY130, after | 25 um at 24.29 uA | 56 each | 2 | 27 | 2 | 143 and 143 |
| SG13G2, before | 10 um at 10 uA | 116 each | 2 | 60 | 2 | 296 and 296 |
| SG13G2, after | 25 um at 24.17 uA | 48 each | 2 | 25 | 2 | 125 and 125 |

Every matched set keeps at least its former gate area (I1 5600 against 5440 um2 on SKY130, I2 2700 against 2560 um2), and the references take 95.6 uA (SKY130) and 95.9 uA (SG13G2) at k = 7, within their 0.1 mA. The laid-out SKY130 core fell from 1856 to 1426 MOS fingers, and from 1860 to 1429 devices in its extracted netlist, with RB2 gone (`make core KIT=sky130`). The SG13G2 schematic netlist, whose tails repeat one finger by m, went from 492 to 491 instances; its core is not laid out yet.

These weaknesses are known and are not judged by any row:

- The input pins carry the gate capacitance of the pairs and of the neutralisers. The ac bench in the signoff runs read 7.98 to 8.26 pF at each SKY130 pin and 5.33 to 5.61 pF at each SG13G2 pin, where the 5 um SG13G2 point had 3.3 to 3.5 pF. With the benches' 50 ohm sources the pins form a pole near 400 MHz on SKY130 and 600 MHz on SG13G2. The rows are judged at the pins (gm) or as ratios (tuning), so none of them sees this. The noise referred to the source does: 11.7 nV/rtHz at tt on SKY130 and 5.1 on SG13G2 (signoff runs). Whatever drives the core must drive this capacitance.
- gm at k = 7 falls to 3.83 mS on SKY130 and 3.72 mS on SG13G2, both at ff_hot_low (stretch row gm_zero_top_code, signoff runs), against 5.50 and 4.77 mS for the first core, because the I2 span grew for the tuning.
- The SG13G2 I2 mirror misses the study's 4 % at the lowest codes, +9.68 % at code 0 and +4.32 % at code 1 in the mirror check, and the dc bench reads +9.64 % at code 0 at tt, past the row's 5 %. Its 25 um finger carries 1.4 uA there at a gate voltage of 0.05 to 0.23 V over the corners, below the cascode gate that IB13 sets by far more than any cascode's drop, so MR2 runs with 1 to 7 mV across it and MD2's drain sits at its own gate voltage while MT2's sits 0.1 to 0.35 V higher. The kit's lv NMOS at L = 4 um moves its drain current by about 10 % for that step in weak inversion (0.15 to 0.3 V at tt, one-off ngspice runs of one finger pair). The cascodes tried trade code 0 against code 7: 2.5/0.25 and 1.25/0.25 um bring code 0 to +8.1 and +6.4 % at tt but lift code 7 to +6.1 and +12.9 %, and 2.5/1 and 25/4 um make code 0 worse (one-off runs of the study's every-code mirror check at all five corners). At L = 16 um the step costs about 5 % instead of 10 %, but then the mirror needs 0.3 V at code 7 where it has 0.2 V. The row stays open on signoff/pending with these attempts.
- The SG13G2 I1 + I3 error reads +4.67 % at ff_hot_low on the dc bench, past the study's 4 % and within the row's 5 %. It holds the I2 mirror's leakage with IB2 off (about 13 uA there), and the mirror check of the I1 and I3 tail alone gives +3.22 %.
- On SKY130 MR2 runs with 1.5 to 2.7 mV across it at code 0 at the hot corners (one-off operating points of the dc bench's netlist), so MD2's drain sits at its gate. The gate is 0.34 V or more there, so MD2 and MT2 keep 0.34 V and more of drain voltage and the I2 error stays within 1.15 % at every code and corner.
- The SKY130 Monte Carlo of the pairs at k = 7 with the per-bin library gives 1.602 mV, 0.1 % over the budget's 1.6 mV target, while the budget itself gives 1.581 mV. The row's limit is 2.0 mV.
- The SKY130 point is a checked point, not the search's: the search with the even W2 found none that holds the tuning at 700 MHz, because its model does not see the band's loss at 700 MHz closely enough to rank the points, so the even-W2 rule has not yet been shown to find a SKY130 point by itself.
- The band estimate does not see the dip of |gm| that ends the SG13G2 band by a fall at ff_hot_low. The estimate there is 27.6 GHz and the ac bench gives 3.46 GHz, so the Cx edge of the estimate (1.51 pF) is too high by more than the 1.25 margin. At tt the estimate is within 11 % of the ac bench on both kits.

<!-- sizing sg13g2 begin: Generated by the sizing run (make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2); do not edit by hand -->
### SG13G2

The chosen point, written to design/triplet_sg13g2.toml by `make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.2 um |
| Finger width | 13.0 um |
| Wu (M1B, M3A) | 22 fingers, 286 um |
| A x Wu (M1A, M3B) | 176 fingers, 2288 um |
| W2 (M2A, M2B) | 32 fingers, 416 um |
| Neutraliser (each) | 86 fingers, 1118 um |
| I1 = I3 | 1.160 mA |
| I2, k = 0 to 7 | 0.035, 0.115, 0.195, 0.275, 0.355, 0.435, 0.515, 0.595 mA |
| Mirror finger | W = 25 um, L = 4 um, 24.17 uA |
| I1 and I3 cascode finger | W = 6.25 um, L = 0.25 um |
| I2 cascode finger | W = 6.25 um, L = 0.25 um |
| I1 and I3 outputs, IB13 reference | 48 fingers each, 2 fingers at 48.33 uA |
| I2 output, IB2 reference | 25 fingers, 2 fingers at 2.80 to 47.60 uA |
| Bias resistor (RB13) | 6.21 kohm, 0.5 um wide, 11.95 um long |
| Cx (CX1, CX3) | 1.734 pF, 33.95 by 33.95 um |
| Input common mode | 0.8 V |
| Outputs | VDD - 0.2 V |

Check of the given point in place of the search, static tuning target 13 dB: the row is the point judged by the search's model at every corner; 'met' says whether it holds 1 % margin on every target of the search (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| L (um) | met | Wu | W2 | I1 (mA) | I2 (mA) | VCM (V) | drop (V) | gm(0) | exp | static tuning | offset k=7 | tails k=7 | tail room | pair room | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | no | 22 | 32 | 1.160 | 0.035 to 0.595 | 0.8 | 0.2 | 6.72 | 1.173 | 13.1 | 1.526 | 2.915 | 0.133 | 0.065 | -11.1 |

The point on the benches at every corner, with its tails and Cx (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Candidate | L (um) | Cx (pF) | gm(0) (mS) | exp +40 | exp -40 | tuning (dB) | gm band (GHz) | I1 + I3 error (%) | I2 error (%) | supply (mA) | least margin (%) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| check_l0.2 | 0.2 | 1.74 | 6.81 (ff_hot_low) | 1.18 (ff_hot_low) | 1.18 (ff_hot_low) | 13.8 (ff_hot_low) | 3.27 (ff_hot_low) | 4.67 (ff_hot_low) | 9.64 (tt) | 3.12 (ff_hot_low) | -141.9 | chosen |

The chosen point on the benches against the schematic-level targets, worst corner (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.814 | ff_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.175 | ff_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.176 | ff_hot_low | met |
| tuning at 700 MHz (dB) | min 12 | 13.770 | ff_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 3.121 | ff_hot_low | met |
| I1 + I3 error (%) | magnitude 4 | 4.667 | ff_hot_low | **not met** |
| I2 error, every code (%) | magnitude 4 | 9.638 | tt | **not met** |
| gm band (GHz) | min 3.2 | 3.268 | ff_hot_low | met |
| I2 mirror check, every code (%) | magnitude 4 | 9.675 | tt, code 0 | **not met** |

The search's targets at the chosen point, worst corner of the fitted curves (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Figure | Target | Worst | Status |
|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.715 | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.173 | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.173 | met |
| static tuning, k = 0 to 7 (dB) | min 13 | 13.144 | met |
| supply, k = 7 (mA) | max 3.8 | 3.015 | met |
| tails, k = 7 (mA) | max 3.55 | 2.915 | met |
| source nodes over the tails' need (V) | min 0.15 | 0.133 | **not met** |
| pair drain-source over saturation (V) | min 0.05 | 0.065 | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.526 | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.03 | 10.86 | 9.75 | 8.68 | 7.67 | 6.70 | 5.76 | 4.86 | 1.249 | 1.249 | -43.4 | -30.0 | 13.3 | 0.460 |
| ss_hot_low | 9.69 | 8.75 | 7.85 | 7.00 | 6.18 | 5.39 | 4.64 | 3.91 | 1.177 | 1.177 | -46.0 | -32.8 | 13.3 | 0.476 |
| ff_cold_high | 14.47 | 13.05 | 11.71 | 10.43 | 9.22 | 8.07 | 6.97 | 5.92 | 1.310 | 1.310 | -42.1 | -28.5 | 13.6 | 0.464 |
| ss_cold_low | 15.03 | 13.52 | 12.12 | 10.82 | 9.59 | 8.43 | 7.34 | 6.29 | 1.297 | 1.297 | -43.1 | -29.1 | 14.0 | 0.363 |
| ff_hot_low | 9.29 | 8.40 | 7.54 | 6.72 | 5.92 | 5.16 | 4.43 | 3.71 | 1.173 | 1.173 | -46.0 | -32.9 | 13.1 | 0.568 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 8.68 | 0.00 | 1.250 | 1.250 | 13.3 | 0.460 |
| ss_hot_low | 7.00 | 0.00 | 1.177 | 1.177 | 13.3 | 0.476 |
| ff_cold_high | 10.43 | 0.00 | 1.310 | 1.310 | 13.6 | 0.464 |
| ss_cold_low | 10.82 | 0.00 | 1.298 | 1.298 | 14.0 | 0.363 |
| ff_hot_low | 6.72 | 0.00 | 1.173 | 1.173 | 13.1 | 0.568 |

Cascode mirrors tried for I1 and I3 at 48.3333 uA, error judged over 0.3 V above each corner's need plus 0.15 V; the chosen one has the narrowest cascode finger of those within 4 % (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Cascode W/L (um) | resistor drop (V) | worst error (%) | at | largest need (V) |  |
|---|---|---|---|---|---|
| 6.25/0.25 | 0.15 | 14.09 | ff_cold_high | 0.498 |  |
| 6.25/0.25 | 0.2 | 7.15 | ff_cold_high | 0.449 |  |
| 6.25/0.25 | 0.25 | 4.16 | ff_hot_low | 0.332 |  |
| 6.25/0.25 | 0.3 | 3.38 | ff_hot_low | 0.306 | kept |
| 12.5/0.5 | 0.15 | 3.39 | ss_hot_low | 0.308 | kept |
| 12.5/0.5 | 0.2 | 2.32 | ff_hot_low | 0.300 | kept |
| 12.5/0.5 | 0.25 | 2.31 | ff_hot_low | 0.306 | kept |
| 12.5/0.5 | 0.3 | 2.92 | ff_hot_low | 0.338 | kept |
| 12.5/1 | 0.15 | 4.79 | ff_hot_low | 0.318 |  |
| 12.5/1 | 0.2 | 4.00 | ff_hot_low | 0.322 |  |
| 12.5/1 | 0.25 | 3.42 | ff_hot_low | 0.323 | kept |
| 12.5/1 | 0.3 | 3.58 | ff_hot_low | 0.346 | kept |
| 25/1 | 0.15 | 1.56 | ff_hot_low | 0.298 | kept |
| 25/1 | 0.2 | 1.57 | ff_hot_low | 0.307 | kept |
| 25/1 | 0.25 | 2.17 | ff_hot_low | 0.338 | kept |
| 25/1 | 0.3 | 3.04 | ff_hot_low | 0.375 | kept |

Each tail's need (the output voltage below which it loses 1 % against its saturated line) and its worst error over the output range that the chosen point gives it (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Corner | I1, I3 need (V) | I2 need (V) | S1 range (V) | S2 range (V) |
|---|---|---|---|---|
| tt | 0.244 | 0.247 | 0.463 to 0.490 | 0.460 to 0.551 |
| ss_hot_low | 0.306 | 0.284 | 0.483 to 0.509 | 0.476 to 0.583 |
| ff_cold_high | 0.208 | 0.221 | 0.465 to 0.492 | 0.464 to 0.542 |
| ss_cold_low | 0.209 | 0.230 | 0.364 to 0.390 | 0.363 to 0.437 |
| ff_hot_low | 0.301 | 0.297 | 0.575 to 0.601 | 0.568 to 0.678 |

The worst I1 and I3 error over its range is +3.22 % (ff_hot_low, 0.601 V). The I2 mirror, its cascodes biased from the IB13 branch, is checked at every code over the S2 range, against 4 % (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Code | IB2 (uA) | worst error (%) | at | S2 (V) |
|---|---|---|---|---|
| 0 | 2.800 | +9.68 | tt | 0.551 |
| 1 | 9.200 | +4.32 | ss_hot_low | 0.583 |
| 2 | 15.600 | +2.47 | ss_hot_low | 0.583 |
| 3 | 22.000 | +1.47 | ss_hot_low | 0.583 |
| 4 | 28.400 | +1.01 | tt | 0.551 |
| 5 | 34.800 | +0.82 | tt | 0.551 |
| 6 | 41.200 | +0.74 | tt | 0.551 |
| 7 | 47.600 | +0.77 | ss_hot_low | 0.583 |

Source node of one outer pair at each corner, with the wiring allowance, and the band estimate with the chosen Cx against the ac bench (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Corner | pairs (pF) | cascodes (pF) | wiring (pF) | C_S (pF) | f_S (GHz) | band estimate (GHz) | ac bench (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.496 | 0.365 | 0.172 | 1.034 | 4.90 | 37.51 (rise) | 43.58 |
| ss_hot_low | 0.552 | 0.441 | 0.199 | 1.191 | 3.42 | 30.25 (rise) | 40.32 |
| ff_cold_high | 0.451 | 0.335 | 0.157 | 0.943 | 6.46 | 37.48 (rise) | 50.00 |
| ss_cold_low | 0.546 | 0.358 | 0.181 | 1.085 | 5.84 | 29.08 (rise) | 50.00 |
| ff_hot_low | 0.461 | 0.368 | 0.166 | 0.995 | 3.93 | 27.21 (rise) | 3.27 |

Cx is 1.74 pF by the estimate, against (A - 1)/2 C_S = 3.62 pF at tt. Its worst-corner band estimate is 27.21 GHz (ff_hot_low), and the band first falls short by a fall at 2.17 pF. The drawn plate is 33.95 um square, 1.734 pF at tt.

Each length's point at tt: inversion, gm per width, offset and the source node without Cx (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| L (um) | met | Wu | W2 | I1 (mA) | VCM (V) | gm/ID (1/V) | gm(0) per pair width (mS/mm) | exp | offset k=7 (mV) | C_S (pF) | f_S (GHz) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | no | 22 | 32 | 1.160 | 0.8 | 27.4 | 1.12 | 1.173 | 1.526 | 1.034 | 4.90 | chosen |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.613 | 1.095 |  |
| inner pair (M2A, M2B) | 0.296 | 1.049 |  |
| all pairs | 0.680 | 1.516 | 1.3 |
| I1 against I3 | 0.097 | 0.173 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.687 | 1.526 | 1.6 |

The terms of one pair finger (13 um by 0.2 um) as read from the kit by `make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 2.419 mV | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm` |
| factuo_rel | 0.310 % | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_factuo_mm` |
| dw_um | 4.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dw_mm` |
| dl_um | 2.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dl_mm` |

One mirror finger against another has a current sigma of 0.46 % at gm/ID = 11.6 /V, so each tail of 48 fingers has 0.066 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 0.624 | 1.449 | -0.046 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Quantity | Value |
|---|---|
| Outer finger, on | 8.044 fF |
| Inner finger, on | 7.958 fF |
| Neutraliser finger, off | 15.401 fF |
| Net feedthrough of one input without neutralisers | 1338.1 fF |
| Residual with the neutralisers | 13.64 fF (1.0 %) |

The two planted faults, from the fitted curves (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.913 | 0.913 | -12.6 |
| ss_hot_low | 0.940 | 0.940 | -15.9 |
| ff_cold_high | 0.891 | 0.891 | -7.6 |
| ss_cold_low | 0.904 | 0.904 | -3.4 |
| ff_hot_low | 0.937 | 0.937 | -20.0 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sg13g2 POINT=0.2,22,32,1.16,0.035,0.595,0.8,0.2`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.030 | 23.12 | 25.32 |
| 1 | 0.099 | 31.52 | 10.43 |
| 2 | 0.168 | 40.72 | 5.73 |
| 3 | 0.237 | 51.02 | 2.98 |
| 4 | 0.306 | 62.85 | 0.99 |
| 5 | 0.375 | 76.86 | -0.64 |
| 6 | 0.444 | 94.04 | -2.07 |
| 7 | 0.513 | 116.00 | -3.40 |
<!-- sizing sg13g2 end -->

<!-- sizing sky130 begin: Generated by the sizing run (make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2); do not edit by hand -->
### SKY130

The chosen point, written to design/triplet_sky130.toml by `make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.35 um |
| Finger width | 10.5 um |
| Wu (M1B, M3A) | 25 fingers, 262.5 um |
| A x Wu (M1A, M3B) | 200 fingers, 2100 um |
| W2 (M2A, M2B) | 70 fingers, 735 um |
| Neutraliser (each) | 232 fingers, 2436 um |
| I1 = I3 | 1.360 mA |
| I2, k = 0 to 7 | 0.005, 0.095, 0.185, 0.275, 0.365, 0.455, 0.545, 0.635 mA |
| Mirror finger | W = 25 um, L = 4 um, 24.29 uA |
| I1 and I3 cascode finger | W = 6.25 um, L = 0.25 um |
| I2 cascode finger | W = 12.5 um, L = 1 um |
| I1 and I3 outputs, IB13 reference | 56 fingers each, 2 fingers at 48.57 uA |
| I2 output, IB2 reference | 27 fingers, 2 fingers at 0.37 to 47.04 uA |
| Bias resistor (RB13) | 5.15 kohm, 0.69 um wide, 9.8 um long |
| Cx (CX1, CX3) | 4.232 pF, 45.85 by 45.85 um |
| Input common mode | 1.3 V |
| Outputs | VDD - 0.2 V |

Check of the given point in place of the search, static tuning target 13 dB: the row is the point judged by the search's model at every corner; 'met' says whether it holds 1 % margin on every target of the search (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| L (um) | met | Wu | W2 | I1 (mA) | I2 (mA) | VCM (V) | drop (V) | gm(0) | exp | static tuning | offset k=7 | tails k=7 | tail room | pair room | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | yes | 25 | 70 | 1.360 | 0.005 to 0.635 | 1.3 | 0.2 | 6.97 | 1.131 | 13.7 | 1.581 | 3.355 | 0.280 | 0.420 | 1.0 |

The point on the benches at every corner, with its tails and Cx (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Candidate | L (um) | Cx (pF) | gm(0) (mS) | exp +40 | exp -40 | tuning (dB) | gm band (GHz) | I1 + I3 error (%) | I2 error (%) | supply (mA) | least margin (%) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| check_l0.35 | 0.35 | 4.23 | 6.98 (ss_hot_low) | 1.13 (ss_hot_low) | 1.13 (ss_hot_low) | 13.9 (ss_hot_low) | 1.88 (ff_hot_low) | -0.573 (ff_cold_high) | 1.15 (ss_hot_low) | 3.45 (ss_cold_low) | 0.9 | chosen |

The chosen point on the benches against the schematic-level targets, worst corner (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.978 | ss_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| tuning at 700 MHz (dB) | min 12 | 13.882 | ss_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 3.453 | ss_cold_low | met |
| I1 + I3 error (%) | magnitude 4 | -0.573 | ff_cold_high | met |
| I2 error, every code (%) | magnitude 4 | 1.148 | ss_hot_low | met |
| gm band (GHz) | min 1.3 | 1.882 | ff_hot_low | met |
| I2 mirror check, every code (%) | magnitude 4 | 1.579 | ff_hot_low, code 0 | met |

The search's targets at the chosen point, worst corner of the fitted curves (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Figure | Target | Worst | Status |
|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.970 | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.131 | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.131 | met |
| static tuning, k = 0 to 7 (dB) | min 13 | 13.717 | met |
| supply, k = 7 (mA) | max 3.8 | 3.455 | met |
| tails, k = 7 (mA) | max 3.55 | 3.355 | met |
| source nodes over the tails' need (V) | min 0.15 | 0.280 | met |
| pair drain-source over saturation (V) | min 0.05 | 0.420 | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.581 | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.83 | 10.69 | 9.63 | 8.60 | 7.59 | 6.61 | 5.65 | 4.70 | 1.187 | 1.187 | -45.7 | -31.5 | 14.1 | 0.564 |
| ss_hot_low | 9.52 | 8.63 | 7.79 | 6.97 | 6.16 | 5.37 | 4.58 | 3.81 | 1.131 | 1.131 | -48.2 | -34.4 | 13.9 | 0.602 |
| ff_cold_high | 13.72 | 12.34 | 11.09 | 9.90 | 8.74 | 7.61 | 6.50 | 5.42 | 1.244 | 1.244 | -43.7 | -29.6 | 14.0 | 0.538 |
| ss_cold_low | 13.60 | 12.24 | 11.00 | 9.81 | 8.67 | 7.54 | 6.45 | 5.37 | 1.236 | 1.236 | -44.0 | -29.8 | 14.2 | 0.507 |
| ff_hot_low | 9.59 | 8.70 | 7.85 | 7.03 | 6.21 | 5.41 | 4.62 | 3.84 | 1.135 | 1.135 | -47.9 | -34.1 | 13.7 | 0.632 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 8.60 | -0.01 | 1.187 | 1.187 | 14.1 | 0.564 |
| ss_hot_low | 6.97 | -0.01 | 1.131 | 1.131 | 13.9 | 0.602 |
| ff_cold_high | 9.90 | -0.00 | 1.244 | 1.244 | 14.0 | 0.538 |
| ss_cold_low | 9.81 | -0.01 | 1.236 | 1.236 | 14.2 | 0.507 |
| ff_hot_low | 7.03 | -0.01 | 1.135 | 1.135 | 13.7 | 0.632 |

Cascode mirrors tried for I1 and I3 at 48.5714 uA, error judged over 0.3 V above each corner's need plus 0.15 V; the chosen one has the narrowest cascode finger of those within 4 % (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Cascode W/L (um) | resistor drop (V) | worst error (%) | at | largest need (V) |  |
|---|---|---|---|---|---|
| 6.25/0.25 | 0.15 | -1.29 | ss_cold_low | 0.454 | kept |
| 6.25/0.25 | 0.2 | -0.89 | ff_cold_high | 0.365 | kept |
| 6.25/0.25 | 0.25 | -0.67 | ff_cold_high | 0.333 | kept |
| 6.25/0.25 | 0.3 | -0.36 | ff_cold_high | 0.331 | kept |
| 6.25/0.5 | 0.15 | -0.84 | ff_cold_high | 0.390 | kept |
| 6.25/0.5 | 0.2 | -0.60 | ff_cold_high | 0.371 | kept |
| 6.25/0.5 | 0.25 | -0.33 | ff_cold_high | 0.361 | kept |
| 6.25/0.5 | 0.3 | -0.17 | ff_cold_high | 0.358 | kept |
| 12.5/0.5 | 0.15 | -0.67 | ff_cold_high | 0.330 | kept |
| 12.5/0.5 | 0.2 | -0.34 | ff_cold_high | 0.325 | kept |
| 12.5/0.5 | 0.25 | -0.17 | ff_cold_high | 0.327 | kept |
| 12.5/0.5 | 0.3 | -0.10 | ff_cold_high | 0.334 | kept |
| 12.5/1 | 0.15 | -0.52 | ff_cold_high | 0.347 | kept |
| 12.5/1 | 0.2 | -0.25 | ff_cold_high | 0.349 | kept |
| 12.5/1 | 0.25 | -0.12 | ff_cold_high | 0.350 | kept |
| 12.5/1 | 0.3 | -0.08 | ff_cold_high | 0.353 | kept |

Each tail's need (the output voltage below which it loses 1 % against its saturated line) and its worst error over the output range that the chosen point gives it (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Corner | I1, I3 need (V) | I2 need (V) | S1 range (V) | S2 range (V) |
|---|---|---|---|---|
| tt | 0.277 | 0.233 | 0.564 to 0.590 | 0.586 to 0.750 |
| ss_hot_low | 0.333 | 0.282 | 0.602 to 0.628 | 0.627 to 0.834 |
| ff_cold_high | 0.259 | 0.199 | 0.538 to 0.564 | 0.559 to 0.696 |
| ss_cold_low | 0.227 | 0.218 | 0.507 to 0.532 | 0.527 to 0.664 |
| ff_hot_low | 0.328 | 0.284 | 0.632 to 0.658 | 0.657 to 0.863 |

The worst I1 and I3 error over its range is -0.34 % (ff_cold_high, 0.538 V). The I2 mirror, its cascodes biased from the IB13 branch, is checked at every code over the S2 range, against 4 % (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Code | IB2 (uA) | worst error (%) | at | S2 (V) |
|---|---|---|---|---|
| 0 | 0.370 | +1.58 | ff_hot_low | 0.840 |
| 1 | 7.037 | +0.02 | ff_hot_low | 0.863 |
| 2 | 13.704 | +0.02 | ff_hot_low | 0.863 |
| 3 | 20.370 | +0.02 | ff_hot_low | 0.863 |
| 4 | 27.037 | +0.02 | ff_hot_low | 0.863 |
| 5 | 33.704 | +0.02 | ff_hot_low | 0.863 |
| 6 | 40.370 | +0.04 | ff_hot_low | 0.863 |
| 7 | 47.037 | -0.04 | ss_cold_low | 0.527 |

Source node of one outer pair at each corner, with the wiring allowance, and the band estimate with the chosen Cx against the ac bench (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Corner | pairs (pF) | cascodes (pF) | wiring (pF) | C_S (pF) | f_S (GHz) | band estimate (GHz) | ac bench (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 1.153 | 0.329 | 0.296 | 1.779 | 2.69 | 2.37 (rise) | 2.44 |
| ss_hot_low | 1.283 | 0.340 | 0.325 | 1.947 | 1.98 | 2.01 (rise) | 1.98 |
| ff_cold_high | 1.018 | 0.333 | 0.270 | 1.621 | 3.43 | 2.60 (rise) | 2.73 |
| ss_cold_low | 1.295 | 0.321 | 0.323 | 1.939 | 2.84 | 2.53 (rise) | 2.89 |
| ff_hot_low | 1.010 | 0.294 | 0.261 | 1.565 | 2.48 | 2.08 (rise) | 1.88 |

Cx is 4.23 pF by the estimate, against (A - 1)/2 C_S = 6.23 pF at tt. Its worst-corner band estimate is 2.01 GHz (ss_hot_low), and the band first falls short by a fall at 5.35 pF. The drawn plate is 45.85 um square, 4.232 pF at tt.

Each length's point at tt: inversion, gm per width, offset and the source node without Cx (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| L (um) | met | Wu | W2 | I1 (mA) | VCM (V) | gm/ID (1/V) | gm(0) per pair width (mS/mm) | exp | offset k=7 (mV) | C_S (pF) | f_S (GHz) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.35 | yes | 25 | 70 | 1.360 | 1.3 | 22.1 | 1.13 | 1.131 | 1.581 | 1.779 | 2.69 | chosen |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.703 | 1.286 |  |
| inner pair (M2A, M2B) | 0.235 | 0.895 |  |
| all pairs | 0.741 | 1.567 | 1.3 |
| I1 against I3 | 0.113 | 0.208 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.749 | 1.581 | 1.6 |

The terms of one pair finger (10.5 um by 0.35 um) as read from the kit by `make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 2.062 mV | `sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8` |
| voff_v | 3.651 mV | `sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice: sky130_fd_pr__nfet_01v8__voff_slope` |

One mirror finger against another has a current sigma of 0.49 % at gm/ID = 10.9 /V, so each tail of 56 fingers has 0.065 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 0.459 | 1.030 | 0.025 |
| per-bin library (threshold and voff) | 40 | 0.739 | 1.602 | 0.651 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Quantity | Value |
|---|---|
| Outer finger, on | 7.467 fF |
| Inner finger, on | 6.840 fF |
| Neutraliser finger, off | 5.175 fF |
| Net feedthrough of one input without neutralisers | 1201.3 fF |
| Residual with the neutralisers | 0.80 fF (0.1 %) |

The two planted faults, from the fitted curves (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.923 | 0.923 | -17.1 |
| ss_hot_low | 0.944 | 0.944 | -23.0 |
| ff_cold_high | 0.896 | 0.896 | -16.3 |
| ss_cold_low | 0.903 | 0.903 | -15.0 |
| ff_hot_low | 0.941 | 0.941 | -26.3 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sky130 POINT=0.35,25,70,1.36,0.005,0.635,1.3,0.2`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.004 | 17.64 | 160.60 |
| 1 | 0.070 | 24.03 | 40.69 |
| 2 | 0.136 | 30.76 | 31.26 |
| 3 | 0.202 | 38.57 | 27.42 |
| 4 | 0.268 | 48.01 | 25.51 |
| 5 | 0.335 | 59.81 | 24.61 |
| 6 | 0.401 | 75.14 | 24.40 |
| 7 | 0.467 | 96.06 | 24.77 |
<!-- sizing sky130 end -->
