# Sizing study of the triplet core

The sizing study chooses every size and current of the triplet core on both kits, the cascode tails and the input capacitors Cx among them, and puts its smallest candidates on the project's own benches before it writes anything. It writes the parameter file `design/triplet_KIT.toml` that the schematics and the layout generator read. You run it for one kit at a time:

```
make sizing KIT=sky130
make sizing KIT=sg13g2
```

A run takes about 70 minutes on 8 cores for SKY130 and longer for SG13G2, most of it in the bench runs of the candidates. It writes the parameter file, its own block of tables at the end of this guide, and `build/sizing/KIT/report.json` with every figure. The tables below were made by those two commands and are replaced each time you run them. Set `SIZING_JOBS` to limit the number of ngspice processes. The search of each length is kept in `build/sizing/KIT/search_N.pickle` and read back by a later run with the same inputs.

## How the core is modelled

One unit finger of the core device (nfet_01v8 on SKY130, sg13_lv_nmos on SG13G2, 5 um wide) is swept in ngspice at each length the search considers, at each corner and at each output voltage of the window. Its drain is held at the output voltage, its body at VSS, and the gate and source voltages are swept in 5 mV steps over the whole common-mode window. The drain current is kept as a table, and the study interpolates log ID bicubically, so the table model is smooth in both voltages and includes the body effect of the raised source.

A pair is solved from that table by bisection on its source voltage until its fingers carry the tail. The outer pairs have A = 8 fingers on the wide side for each narrow finger, and the inner pair is an equal pair. Because every finger of a device sees the same voltages, a pair's output depends on its tail only through the current per finger, so the study tabulates each pair over 261 current densities and 201 inputs (-100 to 100 mV in 1 mV steps) at each common mode it tries. The triplet is then pair 1, minus pair 1 mirrored for pair 3, minus the inner pair. The gm curve is the derivative of that sum, as in the dc bench.

The model is checked against a direct ngspice DC sweep of the pairs with ideal tails at every corner of the chosen point (tables below). The test `tests/test_sizing_models.py` repeats that comparison at tt for both committed parameter files and fails beyond 3 %.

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

Each tail is a self-biased wide-swing cascode mirror (the schematic guide, `doc/benches.md`, shows the circuit). The mirror finger is 10 um by 4 um at 10 uA, long for the matching of I1 against I3. The study tries four cascode fingers and four drops of the bias resistor at the reference current, and runs each mirror with an output of 20 fingers over its drain voltage at every corner, with the kit's own resistor at the corner's resistance. The output current less its leakage (the same sweep with the reference off) is judged against the finger ratio. The need of a mirror is the lowest output voltage from which its current stays within 1 % of its saturated line. For I1 and I3 the study keeps the narrowest cascode finger whose error holds 4 % over the 0.3 V above its need plus 0.15 V, because the cascode's drain is on S1 and S3. For I2, whose drain on S2 does not end the band, it keeps the one with the smallest error. The I2 reference of the default code is only known after the search, so I2 is chosen at 3/7 of the top code's reference and checked again over the output range of the chosen point, at the default code and at k = 7.

The resistor's length comes from two ngspice runs of the kit resistor at tt, and the MIM plate's side from two runs of the kit capacitor. Nothing about either is retyped from the kits.

## The search

For each length the search walks a grid of Wu (8 to 192 fingers), W2 (8 to 256 fingers), I1 = I3 (0.8 to 1.8 mA) and the default I2 (0.05 to 1.2 mA), and keeps the points that hold gm, expansion and both headrooms at the default code at every corner. It then walks the code step, which sets I2 at the eight codes in equal steps around the default, and judges tuning, supply, tails, headroom at every code and the offset budget. A point counts as met when it keeps 1 % of margin on every target, and the smallest pair area is taken among those.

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

`src/tisane_tiles/sizing/squarelaw.py` holds the square-law pair for equal and ratioed widths and the closed forms of a1 and a3 of the triplet. Its tests check gm of an equal pair against sqrt(2 K Iss), the series of the equal pair term by term against "Realization of an analog predistortion circuit for RF optical fiber links" (Section 2, Eq. 4 and Eq. 6), and a3/a1 at one point against a hand calculation. The fitted devices run in weak and moderate inversion, so the square law misses a3/a1 by a large factor. The tables show both.

## Faults

The study predicts the two planted faults of the core. With A = 1 the expansion falls below 1.1 at every corner, and with the inner pair un-crossed the tuning figure falls. `tests/test_sizing_models.py` checks both at tt for each committed parameter file: the expansion below 1.1 and the tuning below the 10 dB row. It also asks that the un-crossed tuning turn negative at tt. That holds on SKY130, but the re-sized SG13G2 core keeps +3.6 dB there, so the case is kept as a listed miss (a strict expected failure).

## What the study leaves out

The study does not extract any layout, and it carries the layout's wiring only as the allowance on S1 and S3 and the 30 % margin of the band target. It checks the I2 mirror at the default code and at k = 7 only. Below the default code the I2 reference is small and so is its bias resistor's drop, so the I2 mirror devices may leave saturation there. No row judges I2 below the default code, and neither the study nor a bench has measured its error there. The input pins carry the pairs' gate capacitance and Cx, so with the 50 ohm sources the drive at the pins falls well before 700 MHz; no row bounds it, and the results below give the pin capacitance that the ac bench measured. The study sizes at the five corners of the table only; `make crossings` checks the sized core's dc and ac rows on the full grid of processes, supplies and temperatures (doc/benches.md).

## Results

Both kits found their point in the first attempt, with a static tuning target of 13 dB, and every figure below that names no other run comes from `make sizing KIT=sky130` and `make sizing KIT=sg13g2` on this commit's code.

On SKY130 only L = 0.25 and 0.35 um met the search's targets. The 0.35 um point is the smaller in gate area, and on the benches it holds every target at every corner with 0.9 % to spare; the tuning at 700 MHz at ff_hot_low (12.47 dB against 12) is the closest. The 0.25 um point needs 7.1 pF of Cx and loses 6 dB of its static tuning at 700 MHz, so it missed by 42 %. The shorter lengths meet the offset and the expansion only with wide pairs deep in weak inversion, which gives less gm per width, so their C_S is larger and their f_S lower (the trade-off table of each kit, below).

On SG13G2 every length met the search's targets. The three smallest went on the benches, and the 0.2 um point, the smallest, holds every target with 0.9 % to spare (the gm band at ff_hot_low, 3.46 GHz against 3.2). The 0.15 um point has 8.4 % margin but 1.7 times the gate area, and the 0.3 um point misses the band by 14 %.

These weaknesses are known and are not judged by any row:

- The input pins carry the gate capacitance of the pairs and of the neutralisers. The ac bench in the signoff runs read 7.9 to 8.2 pF at each SKY130 pin and 3.3 to 3.5 pF at each SG13G2 pin. With the benches' 50 ohm sources the SKY130 pins form a pole near 400 MHz, so at 700 MHz the pins see about half of the source's voltage. The rows are judged at the pins (gm) or as ratios (tuning), so none of them sees this. The noise referred to the source does, and it is 12.2 nV/rtHz at tt on SKY130 (signoff run), three times the figure of the first core. Whatever drives the core must drive this capacitance.
- gm at k = 7 falls to 3.62 mS on SKY130 and 3.51 mS on SG13G2, both at ff_hot_low (stretch row gm_zero_top_code, signoff runs), against 5.50 and 4.77 mS for the first core, because the I2 span grew for the tuning.
- The SG13G2 Monte Carlo of the pairs at k = 7 gives 1.640 mV, 2.5 % over the budget's 1.6 mV target, while the budget itself gives 1.559 mV. The row's limit is 2.0 mV, and the signoff run's 40 samples of the whole core gave 1.380 mV.
- The band estimate does not see the dip of |gm| that ends the SG13G2 band by a fall at ff_hot_low. The estimate there is 27.6 GHz and the ac bench gives 3.46 GHz, so the Cx edge of the estimate (1.51 pF) is too high by more than the 1.25 margin. At tt the estimate is within 11 % of the ac bench on both kits.

<!-- sizing sg13g2 begin: Generated by the sizing run (make sizing KIT=sg13g2); do not edit by hand -->
### SG13G2

The chosen point, written to design/triplet_sg13g2.toml by `make sizing KIT=sg13g2`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.2 um |
| Finger width | 5.0 um |
| Wu (M1B, M3A) | 32 fingers, 160 um |
| A x Wu (M1A, M3B) | 256 fingers, 1280 um |
| W2 (M2A, M2B) | 80 fingers, 400 um |
| Neutraliser (each) | 113 fingers, 565 um |
| I1 = I3 | 1.050 mA |
| I2, k = 0 to 7 | 0.045, 0.105, 0.165, 0.225, 0.285, 0.345, 0.405, 0.465 mA |
| Mirror finger | W = 10 um, L = 4 um, 10 uA |
| I1 and I3 cascode finger | W = 2.5 um, L = 0.25 um |
| I2 cascode finger | W = 10 um, L = 1 um |
| I1 and I3 outputs, IB13 reference | 105 fingers each, 2 fingers at 20 uA |
| I2 output, IB2 reference | 47 fingers, 2 fingers at 1.91 to 19.79 uA |
| Bias resistors (RB13, RB2) | 15.00 and 15.67 kohm, 0.5 um wide, 29.25 and 30.6 um long |
| Cx (CX1, CX3) | 1.210 pF, 28.35 by 28.35 um |
| Input common mode | 0.85 V |
| Outputs | VDD - 0.2 V |

Attempt 1, static tuning target 13 dB: each row is that length's smallest point with 1 % margin on every target of the search, or its best point when none has, at the input common mode of its window that gives the smallest one and the largest output drop that keeps it (`make sizing KIT=sg13g2`):

| L (um) | met | Wu | W2 | I1 (mA) | I2 (mA) | VCM (V) | drop (V) | gm(0) | exp | static tuning | offset k=7 | tails k=7 | tail room | pair room | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | yes | 144 | 224 | 1.050 | 0.035 to 0.595 | 0.85 | 0.2 | 5.96 | 1.255 | 14.0 | 1.583 | 2.695 | 0.152 | 0.052 | 1.0 |
| 0.15 | yes | 76 | 176 | 1.050 | 0.040 to 0.530 | 0.85 | 0.2 | 6.12 | 1.214 | 13.2 | 1.495 | 2.630 | 0.152 | 0.051 | 1.1 |
| 0.2 | yes | 32 | 80 | 1.050 | 0.045 to 0.465 | 0.85 | 0.2 | 5.80 | 1.131 | 13.4 | 1.559 | 2.565 | 0.161 | 0.055 | 1.0 |
| 0.3 | yes | 28 | 144 | 1.300 | 0.145 to 0.565 | 0.85 | 0.2 | 5.61 | 1.133 | 13.4 | 1.504 | 3.165 | 0.182 | 0.051 | 1.2 |

The smallest of them on the benches at every corner, with their tails and Cx (`make sizing KIT=sg13g2`):

| Candidate | L (um) | Cx (pF) | gm(0) (mS) | exp +40 | exp -40 | tuning (dB) | gm band (GHz) | I1 + I3 error (%) | I2 error (%) | supply (mA) | least margin (%) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a1_l0.2 | 0.2 | 1.21 | 5.9 (ff_hot_low) | 1.13 (ss_hot_low) | 1.13 (ss_hot_low) | 13.9 (ff_hot_low) | 3.46 (ff_hot_low) | 2.04 (ff_hot_low) | 1.37 (ff_hot_low) | 2.68 (ff_hot_low) | 0.9 | chosen |
| a1_l0.3 | 0.3 | 1.39 | 5.65 (ss_hot_low) | 1.13 (ff_hot_low) | 1.13 (ff_hot_low) | 14.7 (ff_hot_low) | 2.76 (ff_hot_low) | 2.03 (ff_hot_low) | 1.28 (ff_hot_low) | 3.29 (ff_hot_low) | -13.9 |  |
| a1_l0.15 | 0.15 | 1.22 | 6.24 (ff_hot_low) | 1.21 (ff_hot_low) | 1.21 (ff_hot_low) | 13.5 (ss_hot_low) | 36.5 (ss_hot_low) | 2.05 (ff_hot_low) | 1.37 (ff_hot_low) | 2.75 (ff_hot_low) | 8.4 |  |

The chosen point on the benches against the schematic-level targets, worst corner (`make sizing KIT=sg13g2`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 5.899 | ff_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| tuning at 700 MHz (dB) | min 12 | 13.934 | ff_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 2.677 | ff_hot_low | met |
| I1 + I3 error (%) | magnitude 4 | 2.037 | ff_hot_low | met |
| I2 error (%) | magnitude 4 | 1.366 | ff_hot_low | met |
| gm band (GHz) | min 3.2 | 3.465 | ff_hot_low | met |

The search's targets at the chosen point, worst corner of the fitted curves (`make sizing KIT=sg13g2`):

| Figure | Target | Worst | Status |
|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 5.802 | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.131 | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.131 | met |
| static tuning, k = 0 to 7 (dB) | min 13 | 13.355 | met |
| supply, k = 7 (mA) | max 3.8 | 2.605 | met |
| tails, k = 7 (mA) | max 3.55 | 2.565 | met |
| source nodes over the tails' need (V) | min 0.15 | 0.161 | met |
| pair drain-source over saturation (V) | min 0.05 | 0.055 | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.559 | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sg13g2`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.94 | 9.06 | 8.23 | 7.42 | 6.65 | 5.90 | 5.17 | 4.47 | 1.182 | 1.182 | -46.9 | -32.5 | 14.4 | 0.470 |
| ss_hot_low | 8.02 | 7.32 | 6.65 | 6.00 | 5.37 | 4.77 | 4.18 | 3.61 | 1.131 | 1.131 | -49.2 | -35.2 | 14.0 | 0.483 |
| ff_cold_high | 11.83 | 10.78 | 9.77 | 8.80 | 7.87 | 6.98 | 6.13 | 5.30 | 1.223 | 1.223 | -46.1 | -30.7 | 15.4 | 0.476 |
| ss_cold_low | 12.04 | 10.92 | 9.87 | 8.87 | 7.93 | 7.03 | 6.18 | 5.36 | 1.224 | 1.224 | -46.9 | -30.8 | 16.1 | 0.373 |
| ff_hot_low | 7.74 | 7.07 | 6.43 | 5.80 | 5.20 | 4.62 | 4.05 | 3.50 | 1.131 | 1.131 | -48.7 | -35.3 | 13.4 | 0.577 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sg13g2`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 7.42 | -0.00 | 1.182 | 1.182 | 14.4 | 0.470 |
| ss_hot_low | 6.00 | 0.00 | 1.131 | 1.131 | 14.0 | 0.483 |
| ff_cold_high | 8.80 | -0.00 | 1.223 | 1.223 | 15.4 | 0.476 |
| ss_cold_low | 8.87 | 0.01 | 1.224 | 1.224 | 16.1 | 0.373 |
| ff_hot_low | 5.80 | 0.00 | 1.131 | 1.131 | 13.4 | 0.577 |

Cascode mirrors tried for I1 and I3 at 20 uA, error judged over 0.3 V above each corner's need plus 0.15 V; the chosen one has the narrowest cascode finger of those within 4 % (`make sizing KIT=sg13g2`):

| Cascode W/L (um) | resistor drop (V) | worst error (%) | at | largest need (V) |  |
|---|---|---|---|---|---|
| 2.5/0.25 | 0.15 | 12.62 | ff_cold_high | 0.496 |  |
| 2.5/0.25 | 0.2 | 6.04 | ss_hot_low | 0.440 |  |
| 2.5/0.25 | 0.25 | 3.11 | ss_hot_low | 0.329 | kept |
| 2.5/0.25 | 0.3 | 2.45 | ff_hot_low | 0.305 | kept |
| 5/0.5 | 0.15 | 3.14 | ss_hot_low | 0.309 | kept |
| 5/0.5 | 0.2 | 1.69 | ff_hot_low | 0.300 | kept |
| 5/0.5 | 0.25 | 1.82 | ff_hot_low | 0.308 | kept |
| 5/0.5 | 0.3 | 2.51 | ff_hot_low | 0.339 | kept |
| 5/1 | 0.15 | 3.74 | ff_hot_low | 0.318 | kept |
| 5/1 | 0.2 | 2.81 | ff_hot_low | 0.322 | kept |
| 5/1 | 0.25 | 2.44 | ff_hot_low | 0.323 | kept |
| 5/1 | 0.3 | 2.81 | ff_hot_low | 0.348 | kept |
| 10/1 | 0.15 | 1.20 | ff_hot_low | 0.298 | kept |
| 10/1 | 0.2 | 1.30 | ff_hot_low | 0.306 | kept |
| 10/1 | 0.25 | 1.99 | ff_hot_low | 0.338 | kept |
| 10/1 | 0.3 | 2.89 | ff_hot_low | 0.375 | kept |

Each tail's need (the output voltage below which it loses 1 % against its saturated line) and its worst error over the output range that the chosen point gives it (`make sizing KIT=sg13g2`):

| Corner | I1, I3 need (V) | I2 need (V) | S1 range (V) | S2 range (V) |
|---|---|---|---|---|
| tt | 0.245 | 0.195 | 0.470 to 0.496 | 0.489 to 0.564 |
| ss_hot_low | 0.305 | 0.247 | 0.483 to 0.509 | 0.504 to 0.592 |
| ff_cold_high | 0.210 | 0.165 | 0.476 to 0.503 | 0.494 to 0.559 |
| ss_cold_low | 0.212 | 0.170 | 0.373 to 0.399 | 0.391 to 0.452 |
| ff_hot_low | 0.302 | 0.245 | 0.577 to 0.602 | 0.597 to 0.688 |

The worst tail errors over those ranges are +2.20 % for I1 and I3 (ff_hot_low, 0.602 V), +1.51 % for I2 at the default code (ff_hot_low, 0.688 V) and +3.00 % for I2 at k = 7 (ff_hot_low, 0.688 V), against 4 %.

Source node of one outer pair at each corner, with the wiring allowance, and the band estimate with the chosen Cx against the ac bench (`make sizing KIT=sg13g2`):

| Corner | pairs (pF) | cascodes (pF) | wiring (pF) | C_S (pF) | f_S (GHz) | band estimate (GHz) | ac bench (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.284 | 0.317 | 0.120 | 0.721 | 5.93 | 37.62 (rise) | 33.97 |
| ss_hot_low | 0.316 | 0.380 | 0.139 | 0.835 | 4.13 | 30.68 (rise) | 30.32 |
| ff_cold_high | 0.259 | 0.291 | 0.110 | 0.660 | 7.74 | 37.11 (rise) | 39.84 |
| ss_cold_low | 0.313 | 0.312 | 0.125 | 0.750 | 6.94 | 28.55 (rise) | 48.21 |
| ff_hot_low | 0.265 | 0.321 | 0.117 | 0.703 | 4.72 | 27.55 (rise) | 3.46 |

Cx is 1.21 pF by the estimate, against (A - 1)/2 C_S = 2.52 pF at tt. Its worst-corner band estimate is 27.55 GHz (ff_hot_low), and the band first falls short by a fall at 1.51 pF. The drawn plate is 28.35 um square, 1.210 pF at tt.

Each length's point at tt: inversion, gm per width, offset and the source node without Cx (`make sizing KIT=sg13g2`):

| L (um) | met | Wu | W2 | I1 (mA) | VCM (V) | gm/ID (1/V) | gm(0) per pair width (mS/mm) | exp | offset k=7 (mV) | C_S (pF) | f_S (GHz) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | yes | 144 | 224 | 1.050 | 0.85 | 27.8 | 0.39 | 1.255 | 1.583 | 1.848 | 2.52 |  |
| 0.15 | yes | 76 | 176 | 1.050 | 0.85 | 27.6 | 0.71 | 1.214 | 1.495 | 1.163 | 3.97 |  |
| 0.2 | yes | 32 | 80 | 1.050 | 0.85 | 25.6 | 1.58 | 1.131 | 1.559 | 0.721 | 5.93 | chosen |
| 0.3 | yes | 28 | 144 | 1.300 | 0.85 | 23.1 | 1.42 | 1.133 | 1.504 | 0.793 | 6.02 |  |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sg13g2`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.767 | 1.274 |  |
| inner pair (M2A, M2B) | 0.275 | 0.880 |  |
| all pairs | 0.815 | 1.548 | 1.3 |
| I1 against I3 | 0.109 | 0.181 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.822 | 1.559 | 1.6 |

The terms of one pair finger (5 um by 0.2 um) as read from the kit by `make sizing KIT=sg13g2`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 3.900 mV | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm` |
| factuo_rel | 0.500 % | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_factuo_mm` |
| dw_um | 4.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dw_mm` |
| dl_um | 2.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dl_mm` |

One mirror finger against another has a current sigma of 0.72 % at gm/ID = 11.5 /V, so each tail of 105 fingers has 0.070 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sg13g2`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 0.821 | 1.640 | 0.141 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sg13g2`):

| Quantity | Value |
|---|---|
| Outer finger, on | 3.183 fF |
| Inner finger, on | 3.064 fF |
| Neutraliser finger, off | 5.958 fF |
| Net feedthrough of one input without neutralisers | 671.5 fF |
| Residual with the neutralisers | -1.73 fF (-0.3 %) |

The two planted faults, from the fitted curves (`make sizing KIT=sg13g2`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.965 | 0.965 | 3.6 |
| ss_hot_low | 0.973 | 0.973 | 0.9 |
| ff_cold_high | 0.965 | 0.965 | 9.8 |
| ss_cold_low | 0.972 | 0.972 | 18.6 |
| ff_hot_low | 0.967 | 0.967 | -3.2 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sg13g2`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.043 | 15.31 | 54.28 |
| 1 | 0.100 | 22.00 | 36.78 |
| 2 | 0.157 | 29.29 | 30.28 |
| 3 | 0.214 | 37.37 | 26.75 |
| 4 | 0.271 | 46.53 | 24.56 |
| 5 | 0.329 | 57.15 | 23.12 |
| 6 | 0.386 | 69.82 | 22.16 |
| 7 | 0.443 | 85.42 | 21.56 |
<!-- sizing sg13g2 end -->

<!-- sizing sky130 begin: Generated by the sizing run (make sizing KIT=sky130); do not edit by hand -->
### SKY130

The chosen point, written to design/triplet_sky130.toml by `make sizing KIT=sky130`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.35 um |
| Finger width | 5.0 um |
| Wu (M1B, M3A) | 52 fingers, 260 um |
| A x Wu (M1A, M3B) | 416 fingers, 2080 um |
| W2 (M2A, M2B) | 152 fingers, 760 um |
| Neutraliser (each) | 472 fingers, 2360 um |
| I1 = I3 | 1.250 mA |
| I2, k = 0 to 7 | 0.010, 0.090, 0.170, 0.250, 0.330, 0.410, 0.490, 0.570 mA |
| Mirror finger | W = 10 um, L = 4 um, 10 uA |
| I1 and I3 cascode finger | W = 2.5 um, L = 0.25 um |
| I2 cascode finger | W = 5 um, L = 1 um |
| I1 and I3 outputs, IB13 reference | 125 fingers each, 2 fingers at 20 uA |
| I2 output, IB2 reference | 57 fingers, 2 fingers at 0.35 to 20.00 uA |
| Bias resistors (RB13, RB2) | 12.50 and 34.20 kohm, 0.69 um wide, 25.4 and 71.5 um long |
| Cx (CX1, CX3) | 3.952 pF, 44.3 by 44.3 um |
| Input common mode | 1.2 V |
| Outputs | VDD - 0.2 V |

Attempt 1, static tuning target 13 dB: each row is that length's smallest point with 1 % margin on every target of the search, or its best point when none has, at the input common mode of its window that gives the smallest one and the largest output drop that keeps it (`make sizing KIT=sky130`):

| L (um) | met | Wu | W2 | I1 (mA) | I2 (mA) | VCM (V) | drop (V) | gm(0) | exp | static tuning | offset k=7 | tails k=7 | tail room | pair room | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | no | 180 | 256 | 1.350 | 0.005 to 0.635 | 1.3 | 0.2 | 7.21 | 1.155 | 11.7 | 1.755 | 3.335 | 0.326 | 0.313 | -9.9 |
| 0.18 | no | 180 | 256 | 1.300 | 0.005 to 0.635 | 1.3 | 0.2 | 6.84 | 1.159 | 12.4 | 1.666 | 3.235 | 0.312 | 0.382 | -4.9 |
| 0.25 | yes | 136 | 232 | 1.250 | 0.005 to 0.635 | 1.3 | 0.5 | 6.68 | 1.177 | 13.2 | 1.577 | 3.135 | 0.289 | 0.123 | 1.4 |
| 0.35 | yes | 52 | 152 | 1.250 | 0.010 to 0.570 | 1.2 | 0.2 | 6.41 | 1.131 | 13.1 | 1.541 | 3.070 | 0.194 | 0.530 | 1.0 |

The smallest of them on the benches at every corner, with their tails and Cx (`make sizing KIT=sky130`):

| Candidate | L (um) | Cx (pF) | gm(0) (mS) | exp +40 | exp -40 | tuning (dB) | gm band (GHz) | I1 + I3 error (%) | I2 error (%) | supply (mA) | least margin (%) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a1_l0.35 | 0.35 | 3.95 | 6.42 (ss_hot_low) | 1.13 (ss_hot_low) | 1.13 (ss_hot_low) | 12.5 (ff_hot_low) | 1.79 (ff_hot_low) | -1.11 (ff_cold_high) | -0.485 (ff_cold_high) | 3.11 (ss_hot_low) | 0.9 | chosen |
| a1_l0.25 | 0.25 | 7.13 | 6.67 (ff_hot_low) | 1.18 (ss_hot_low) | 1.18 (ss_hot_low) | 6.96 (ff_hot_low) | 0.914 (ff_hot_low) | -0.898 (ff_cold_high) | -0.626 (ff_cold_high) | 3.18 (ss_hot_low) | -42.0 |  |

The chosen point on the benches against the schematic-level targets, worst corner (`make sizing KIT=sky130`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.424 | ss_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.130 | ss_hot_low | met |
| tuning at 700 MHz (dB) | min 12 | 12.465 | ff_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 3.113 | ss_hot_low | met |
| I1 + I3 error (%) | magnitude 4 | -1.109 | ff_cold_high | met |
| I2 error (%) | magnitude 4 | -0.485 | ff_cold_high | met |
| gm band (GHz) | min 1.3 | 1.792 | ff_hot_low | met |

The search's targets at the chosen point, worst corner of the fitted curves (`make sizing KIT=sky130`):

| Figure | Target | Worst | Status |
|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.408 | met |
| gm(+40 mV)/gm(0) | min 1.12 | 1.131 | met |
| gm(-40 mV)/gm(0) | min 1.12 | 1.131 | met |
| static tuning, k = 0 to 7 (dB) | min 13 | 13.136 | met |
| supply, k = 7 (mA) | max 3.8 | 3.110 | met |
| tails, k = 7 (mA) | max 3.55 | 3.070 | met |
| source nodes over the tails' need (V) | min 0.15 | 0.194 | met |
| pair drain-source over saturation (V) | min 0.05 | 0.530 | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.541 | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sky130`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.73 | 9.73 | 8.79 | 7.88 | 6.99 | 6.12 | 5.26 | 4.41 | 1.186 | 1.186 | -45.4 | -31.8 | 13.6 | 0.481 |
| ss_hot_low | 8.66 | 7.88 | 7.14 | 6.41 | 5.69 | 4.98 | 4.28 | 3.60 | 1.131 | 1.131 | -47.9 | -34.6 | 13.3 | 0.519 |
| ff_cold_high | 12.40 | 11.20 | 10.10 | 9.04 | 8.02 | 7.02 | 6.04 | 5.07 | 1.242 | 1.242 | -43.3 | -29.9 | 13.4 | 0.455 |
| ss_cold_low | 12.26 | 11.07 | 9.98 | 8.94 | 7.93 | 6.94 | 5.97 | 5.01 | 1.233 | 1.233 | -43.7 | -30.1 | 13.6 | 0.422 |
| ff_hot_low | 8.73 | 7.95 | 7.20 | 6.46 | 5.74 | 5.03 | 4.33 | 3.63 | 1.136 | 1.136 | -47.5 | -34.4 | 13.1 | 0.550 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sky130`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 7.88 | -0.01 | 1.186 | 1.186 | 13.6 | 0.481 |
| ss_hot_low | 6.41 | -0.01 | 1.131 | 1.131 | 13.3 | 0.519 |
| ff_cold_high | 9.05 | -0.00 | 1.242 | 1.242 | 13.4 | 0.455 |
| ss_cold_low | 8.94 | -0.01 | 1.233 | 1.233 | 13.6 | 0.422 |
| ff_hot_low | 6.46 | -0.00 | 1.136 | 1.136 | 13.1 | 0.550 |

Cascode mirrors tried for I1 and I3 at 20 uA, error judged over 0.3 V above each corner's need plus 0.15 V; the chosen one has the narrowest cascode finger of those within 4 % (`make sizing KIT=sky130`):

| Cascode W/L (um) | resistor drop (V) | worst error (%) | at | largest need (V) |  |
|---|---|---|---|---|---|
| 2.5/0.25 | 0.15 | -1.39 | ss_cold_low | 0.407 | kept |
| 2.5/0.25 | 0.2 | -0.97 | ff_cold_high | 0.350 | kept |
| 2.5/0.25 | 0.25 | -0.63 | ff_cold_high | 0.333 | kept |
| 2.5/0.25 | 0.3 | -0.32 | ff_cold_high | 0.330 | kept |
| 2.5/0.5 | 0.15 | -0.94 | ff_cold_high | 0.386 | kept |
| 2.5/0.5 | 0.2 | -0.68 | ff_cold_high | 0.372 | kept |
| 2.5/0.5 | 0.25 | -0.38 | ff_cold_high | 0.363 | kept |
| 2.5/0.5 | 0.3 | -0.19 | ff_cold_high | 0.359 | kept |
| 5/0.5 | 0.15 | -0.73 | ff_cold_high | 0.326 | kept |
| 5/0.5 | 0.2 | -0.36 | ff_cold_high | 0.325 | kept |
| 5/0.5 | 0.25 | -0.18 | ff_cold_high | 0.328 | kept |
| 5/0.5 | 0.3 | -0.10 | ff_cold_high | 0.335 | kept |
| 5/1 | 0.15 | -0.60 | ff_cold_high | 0.345 | kept |
| 5/1 | 0.2 | -0.30 | ff_cold_high | 0.349 | kept |
| 5/1 | 0.25 | -0.14 | ff_cold_high | 0.350 | kept |
| 5/1 | 0.3 | -0.08 | ff_cold_high | 0.354 | kept |

Each tail's need (the output voltage below which it loses 1 % against its saturated line) and its worst error over the output range that the chosen point gives it (`make sizing KIT=sky130`):

| Corner | I1, I3 need (V) | I2 need (V) | S1 range (V) | S2 range (V) |
|---|---|---|---|---|
| tt | 0.278 | 0.228 | 0.481 to 0.506 | 0.505 to 0.644 |
| ss_hot_low | 0.333 | 0.277 | 0.519 to 0.544 | 0.547 to 0.722 |
| ff_cold_high | 0.247 | 0.193 | 0.455 to 0.481 | 0.478 to 0.595 |
| ss_cold_low | 0.227 | 0.216 | 0.422 to 0.447 | 0.444 to 0.562 |
| ff_hot_low | 0.326 | 0.279 | 0.550 to 0.576 | 0.578 to 0.752 |

The worst tail errors over those ranges are -0.49 % for I1 and I3 (ff_cold_high, 0.455 V), -0.02 % for I2 at the default code (ff_cold_high, 0.478 V) and -1.03 % for I2 at k = 7 (ss_cold_low, 0.444 V), against 4 %.

Source node of one outer pair at each corner, with the wiring allowance, and the band estimate with the chosen Cx against the ac bench (`make sizing KIT=sky130`):

| Corner | pairs (pF) | cascodes (pF) | wiring (pF) | C_S (pF) | f_S (GHz) | band estimate (GHz) | ac bench (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 1.096 | 0.329 | 0.285 | 1.710 | 2.56 | 2.22 (rise) | 2.28 |
| ss_hot_low | 1.210 | 0.354 | 0.313 | 1.876 | 1.88 | 1.89 (rise) | 1.88 |
| ff_cold_high | 0.977 | 0.316 | 0.259 | 1.552 | 3.26 | 2.42 (rise) | 2.54 |
| ss_cold_low | 1.235 | 0.335 | 0.314 | 1.884 | 2.65 | 2.35 (rise) | 2.69 |
| ff_hot_low | 0.956 | 0.297 | 0.251 | 1.504 | 2.37 | 1.96 (rise) | 1.79 |

Cx is 3.95 pF by the estimate, against (A - 1)/2 C_S = 5.98 pF at tt. Its worst-corner band estimate is 1.89 GHz (ss_hot_low), and the band first falls short by a fall at 5.03 pF. The drawn plate is 44.3 um square, 3.952 pF at tt.

Each length's point at tt: inversion, gm per width, offset and the source node without Cx (`make sizing KIT=sky130`):

| L (um) | met | Wu | W2 | I1 (mA) | VCM (V) | gm/ID (1/V) | gm(0) per pair width (mS/mm) | exp | offset k=7 (mV) | C_S (pF) | f_S (GHz) |  |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | no | 180 | 256 | 1.350 | 1.3 | 24.1 | 0.38 | 1.155 | 1.755 | 3.570 | 1.45 |  |
| 0.18 | no | 180 | 256 | 1.300 | 1.3 | 23.9 | 0.36 | 1.159 | 1.666 | 3.814 | 1.30 |  |
| 0.25 | yes | 136 | 232 | 1.250 | 1.3 | 24.1 | 0.46 | 1.177 | 1.577 | 3.285 | 1.46 |  |
| 0.35 | yes | 52 | 152 | 1.250 | 1.2 | 22.0 | 1.03 | 1.131 | 1.541 | 1.710 | 2.56 | chosen |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sky130`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.710 | 1.267 |  |
| inner pair (M2A, M2B) | 0.231 | 0.851 |  |
| all pairs | 0.746 | 1.526 | 1.3 |
| I1 against I3 | 0.121 | 0.216 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.756 | 1.541 | 1.6 |

The terms of one pair finger (5 um by 0.35 um) as read from the kit by `make sizing KIT=sky130`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 3.116 mV | `sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8` |
| voff_v | 5.292 mV | `sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice: sky130_fd_pr__nfet_01v8__voff_slope` |

One mirror finger against another has a current sigma of 0.78 % at gm/ID = 10.9 /V, so each tail of 125 fingers has 0.069 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sky130`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 0.448 | 0.945 | -0.002 |
| per-bin library (threshold and voff) | 40 | 0.751 | 1.531 | 0.315 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sky130`):

| Quantity | Value |
|---|---|
| Outer finger, on | 3.532 fF |
| Inner finger, on | 3.215 fF |
| Neutraliser finger, off | 2.464 fF |
| Net feedthrough of one input without neutralisers | 1164.6 fF |
| Residual with the neutralisers | 1.78 fF (0.2 %) |

The two planted faults, from the fitted curves (`make sizing KIT=sky130`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.922 | 0.922 | -18.3 |
| ss_hot_low | 0.943 | 0.943 | -25.9 |
| ff_cold_high | 0.895 | 0.895 | -17.6 |
| ss_cold_low | 0.902 | 0.902 | -16.2 |
| ff_hot_low | 0.939 | 0.939 | -32.3 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sky130`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.008 | 18.21 | 116.72 |
| 1 | 0.072 | 24.33 | 43.19 |
| 2 | 0.136 | 30.83 | 33.98 |
| 3 | 0.200 | 38.36 | 30.22 |
| 4 | 0.264 | 47.41 | 28.43 |
| 5 | 0.328 | 58.65 | 27.71 |
| 6 | 0.392 | 73.13 | 27.76 |
| 7 | 0.456 | 92.63 | 28.49 |
<!-- sizing sky130 end -->
