# Sizing study of the triplet core

The sizing study chooses every size and current of the triplet core on both kits before any schematic or layout is drawn. It works with ideal tails at the five corners of the specification table, and it writes the parameter file `design/triplet_KIT.toml` that the schematics and the layout generator read. You run it for one kit at a time:

```
make sizing KIT=sky130
make sizing KIT=sg13g2
```

A run takes 7 to 12 minutes on 8 cores. It writes the parameter file, its own block of tables at the end of this guide, and `build/sizing/KIT/report.json` with every figure. The tables below were made by those two commands and are replaced each time you run them. Set `SIZING_JOBS` to limit the number of ngspice processes.

## How the core is modelled

One unit finger of the core device (nfet_01v8 on SKY130, sg13_lv_nmos on SG13G2, 5 um wide) is swept in ngspice at each length the search considers and at each corner. Its drain is held at the output voltage of the operating conditions and its body at VSS, while the gate and source voltages are swept in 5 mV steps around the input common mode. The drain current is kept as a table, and the study interpolates log ID bicubically, so the table model is smooth in both voltages and includes the body effect of the raised source.

A pair is solved from that table by bisection on its source voltage until its fingers carry the tail. The outer pairs have A = 8 fingers on the wide side for each narrow finger, and the inner pair is an equal pair. Because every finger of a device sees the same voltages, a pair's output depends on its tail only through the current per finger, so the study tabulates each pair over 241 current densities and 201 inputs (-100 to 100 mV in 1 mV steps). The triplet is then pair 1, minus pair 1 mirrored for pair 3, minus the inner pair. The gm curve is the derivative of that sum, as in the dc bench.

The model is checked against a direct ngspice DC sweep of the whole triplet with ideal tails at every corner of the chosen point. In the tables below, made by `make sizing`, the two agree to better than 0.1 % in gm(0) on both kits. The test `tests/test_sizing_models.py` repeats that comparison at tt for both committed parameter files and fails beyond 3 %.

## Targets

The search meets the specification's rows with the margins of the architecture's budgets. Every figure must hold at the worst of the five corners, except the offset budget, which is judged at tt where the offset rows take their samples.

| Target | Bound |
|---|---|
| gm(0) at the default code k = 3 | 5.5 mS or more |
| gm(+40 mV)/gm(0) and gm(-40 mV)/gm(0) at k = 3 | 1.1 or more |
| Tuning, IMD3 at k = 7 minus IMD3 at k = 0 | 10 dB or more |
| Supply at k = 7, tails and both reference branches | 3.8 mA or less |
| Source nodes at Vin = 0 and +-40 mV, every code | 0.15 V or more |
| Offset sigma at k = 7 | 1.6 mV or less |
| Tail mirror error at each corner's lowest source voltage | 4.5 % or less in magnitude |

The tuning figure is a static estimate. The odd fit a1 v + a3 v^3 over +-50 mV gives the IMD3 of two 20 mV tones as 3/4 a3 A^3 against a1 A + 9/4 a3 A^3. The two-tone bench will measure it later.

## The search

For each length the search walks a grid of Wu (8 to 128 fingers), W2 (8 to 192 fingers), I1 = I3 (0.8 to 1.8 mA) and the default I2 (0.05 to 1.2 mA), and keeps the points that hold gm, expansion and headroom at the default code at every corner. It then walks the code step, which sets I2 at the eight codes in equal steps around the default, and judges tuning, supply, headroom at every code and the offset budget. A point counts as met when it keeps 1 % of margin on every target. Among those, the smallest pair area is taken, because a smaller core has less capacitance and a wider gm band. When no point of a length is met, that length reports its point of largest least margin.

I2 at k = 0 comes out small on both kits. This is the tuning target at work: the smallest code leaves the outer pairs almost alone, so IMD3 at k = 0 is low and the rise to k = 7 is large.

## Offset budget

The offset is budgeted from the kits' own mismatch parameters, which the study reads from the model files under PDK_ROOT at every run. For each term the study sweeps the unit finger again with that parameter moved by a small step, and turns the change of drain current into an equivalent gate voltage at each device's own bias.

| Kit | Terms of one finger |
|---|---|
| SKY130 | threshold (sw_mm_vth0 of the combined library with its length and width factors), subthreshold offset (voff_slope of the per-bin library) |
| SG13G2 | threshold (delvto_mm), mobility (factuo_mm), and the length and width errors that the kit draws once for each instance (dl_mm, dw_mm) |

Each finger is its own instance, so a device of N fingers has 1/sqrt(N) of a finger's sigma. Every device is referred to the output through its pair, 2 gA gB/(gA + gB), and to the input through the net gm. I1 against I3 enters through the unbalance (gA - gB)/(gA + gB) of the ratioed pairs at zero input, with the current sigma of the tail fingers. I2 moves no output at zero input while the inner pair is balanced, so its first-order share is zero. The test `tests/test_sizing_study.py` compares this arithmetic with a hand calculation.

Note that the SKY130 combined library, which the sign-off simulates, draws only the threshold term. The subthreshold-offset term is drawn only by the per-bin library (`libs.tech/ngspice/sky130.lib.spice`). The budget includes both, so it is larger than what a sign-off Monte Carlo will show on SKY130.

The budget is checked by a Monte Carlo of the pairs alone with ideal tails, 40 samples with the seeds 1 to 40, one instance a finger, at the default code and at k = 7. On SKY130 it runs with both libraries. The neutralisers are left out of these runs because they carry no current.

## Neutralisers and tails

Each input drives the gate-drain capacitance of (A + 1) Wu fingers into the output on its own side and of W2 fingers into the other. The study measures that coupling for one finger of each kind at its operating point at 1 GHz and tt, and for one neutraliser finger (gate on an input, drain and source on the opposite output, off). The neutraliser count is the one that leaves the least net coupling. The AC response of the core at tt is printed with and without the neutralisers.

Every tail and reference diode is built from one unit finger at 10 uA. Each reference diode has two fingers, so that a lost diode finger doubles its tails. The reference currents at k = 7 are therefore 20 uA each. A simple mirror whose output sits at the source node voltage (about 0.25 V) and whose diode sits near 0.6 V loses several percent to drain-induced barrier lowering, so the tail finger is long. The run checks each candidate finger at the lowest source voltage of every corner and takes the shortest, from 4 um up, whose worst error stays within 4.5 %, inside the 5 % of the tail rows. It prints the worst error of every candidate beside it. When no candidate holds 4.5 %, the longest is taken and the target table shows the miss.

## Square law and the paper's series

`src/tisane_tiles/sizing/squarelaw.py` holds the square-law pair for equal and ratioed widths and the closed forms of a1 and a3 of the triplet. Its tests check gm of an equal pair against sqrt(2 K Iss), the series of the equal pair term by term against "Realization of an analog predistortion circuit for RF optical fiber links" (Section 2, Eq. 4 and Eq. 6), and a3/a1 at one point against a hand calculation. The fitted devices run in weak and moderate inversion, so the square law misses a3/a1 by a large factor. The tables show both.

## Faults

The study predicts the two planted faults of the core. With A = 1 the expansion falls below 1.1 at every corner, and with the inner pair un-crossed the tuning figure turns negative. `tests/test_sizing_models.py` checks both at tt for each committed parameter file.

## What the study leaves out

The study uses ideal tails for the pair figures and simple mirrors for the tail check. It does not extract any layout, and it does not judge the gm band, which is the ac bench's row. The full grid of processes, supplies and temperatures has not been run.

## Results

Both kits meet every target at every corner with the ideal-tail model, by the tables that `make sizing` wrote below. The margins are small by construction, because the search takes the smallest point with 1 % of margin. Four results need your attention.

- The 40-sample Monte Carlo of the pairs at k = 7 gives a sigma slightly above the 1.6 mV target on both kits (the per-bin library on SKY130), while the budget is below it. The two agree within the spread of a 40-sample estimate, and both stay under the 2.0 mV row.
- On SKY130 the gm band ends by a rise near 3 GHz with or without the neutralisers. The rise comes from the pairs themselves, so the neutralisers do not widen that band. On SG13G2 they move the band edge from below 2.5 GHz to well above it.
- With the inner pair un-crossed, SG13G2 still shows a positive tuning figure at the two cold corners, because IMD3 in dBc ignores the phase. The figure is far under 10 dB at tt, so the tuning row still fails under that fault.
- Every tail finger is 4 um long or more, so the tails take most of the core's gate area. Shorter fingers miss the 5 % of the tail rows at the lowest source voltage.

<!-- sizing sg13g2 begin: Generated by the sizing run (make sizing KIT=sg13g2); do not edit by hand -->
### SG13G2

The chosen point, written to design/triplet_sg13g2.toml by `make sizing KIT=sg13g2`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.13 um |
| Finger width | 5.0 um |
| Wu (M1B, M3A) | 28 fingers, 140 um |
| A x Wu (M1A, M3B) | 224 fingers, 1120 um |
| W2 (M2A, M2B) | 72 fingers, 360 um |
| Neutraliser (each) | 94 fingers, 470 um |
| I1 = I3 | 1.100 mA |
| I2, k = 0 to 7 | 0.025, 0.075, 0.125, 0.175, 0.225, 0.275, 0.325, 0.375 mA |
| Tail finger | W = 10.0 um, L = 6.0 um, 10 uA |
| I1 and I3 outputs, IB13 diode | 110 fingers each, 2 fingers at 20 uA |
| I2 output, IB2 diode | 38 fingers, 2 fingers at 1.32 to 19.74 uA |
| Input common mode | 0.8 V |

The search walks every length; each row is that length's smallest point with 1 % margin on every target, or its best point when none has (`make sizing KIT=sg13g2`):

| L (um) | Wu | W2 | I1 (mA) | I2 (mA) | gm(0) | exp | tuning | offset k=7 | supply | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 28 | 72 | 1.100 | 0.025 to 0.375 | 6.53 | 1.111 | 10.6 | 1.556 | 2.615 | 1.0 |
| 0.15 | 24 | 96 | 1.000 | 0.055 to 0.335 | 5.69 | 1.115 | 10.2 | 1.580 | 2.375 | 1.3 |
| 0.2 | 24 | 80 | 1.100 | 0.075 to 0.425 | 5.71 | 1.113 | 11.7 | 1.569 | 2.665 | 1.2 |
| 0.3 | 24 | 88 | 1.450 | 0.195 to 0.615 | 5.78 | 1.111 | 10.2 | 1.524 | 3.555 | 1.0 |

Design targets against the worst corner, from the fitted curves (`make sizing KIT=sg13g2`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 6.529 | ff_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.1 | 1.111 | ff_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.1 | 1.111 | ff_hot_low | met |
| tuning, k = 0 to 7 (dB) | min 10 | 10.629 | ff_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 2.615 | all | met |
| source nodes (V) | min 0.15 | 0.265 | ss_cold_low | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.553 | tt | met |
| tail mirror error, either tail (%) | magnitude 4.5 | -3.898 | ss_cold_low | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sg13g2`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.07 | 9.38 | 8.71 | 8.05 | 7.42 | 6.81 | 6.21 | 5.63 | 1.134 | 1.134 | -48.6 | -36.0 | 12.5 | 0.361 |
| ss_hot_low | 8.68 | 8.10 | 7.53 | 6.97 | 6.43 | 5.90 | 5.39 | 4.88 | 1.115 | 1.115 | -48.9 | -37.5 | 11.4 | 0.363 |
| ff_cold_high | 11.39 | 10.57 | 9.79 | 9.04 | 8.31 | 7.61 | 6.93 | 6.28 | 1.141 | 1.141 | -50.2 | -35.2 | 15.0 | 0.375 |
| ss_cold_low | 12.00 | 11.08 | 10.22 | 9.40 | 8.63 | 7.89 | 7.19 | 6.52 | 1.162 | 1.162 | -49.7 | -34.4 | 15.3 | 0.265 |
| ff_hot_low | 8.10 | 7.56 | 7.04 | 6.53 | 6.03 | 5.54 | 5.06 | 4.58 | 1.111 | 1.111 | -48.7 | -38.0 | 10.6 | 0.461 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sg13g2`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 8.05 | -0.00 | 1.134 | 1.134 | 12.6 | 0.361 |
| ss_hot_low | 6.97 | -0.00 | 1.115 | 1.115 | 11.4 | 0.363 |
| ff_cold_high | 9.04 | -0.00 | 1.141 | 1.141 | 15.0 | 0.375 |
| ss_cold_low | 9.40 | 0.02 | 1.162 | 1.162 | 15.3 | 0.265 |
| ff_hot_low | 6.53 | 0.00 | 1.111 | 1.111 | 10.6 | 0.461 |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sg13g2`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.952 | 1.363 |  |
| inner pair (M2A, M2B) | 0.252 | 0.735 |  |
| all pairs | 0.985 | 1.549 | 1.3 |
| I1 against I3 | 0.072 | 0.103 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.988 | 1.553 | 1.6 |

The terms of one pair finger (5 um by 0.13 um) as read from the kit by `make sizing KIT=sg13g2`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 4.837 mV | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm` |
| factuo_rel | 0.620 % | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_factuo_mm` |
| dw_um | 4.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dw_mm` |
| dl_um | 2.000 nm | `ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_dl_mm` |

One tail finger against another has a current sigma of 0.50 % at gm/ID = 9.8 /V, so each tail of 110 fingers has 0.048 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sg13g2`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 1.086 | 1.633 | 0.329 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sg13g2`):

| Quantity | Value |
|---|---|
| Outer finger, on | 3.129 fF |
| Inner finger, on | 3.058 fF |
| Neutraliser finger, off | 6.050 fF |
| Net feedthrough of one input without neutralisers | 568.2 fF |
| Residual with the neutralisers | -0.46 fF (-0.1 %) |
| gm band edge with neutralisers | 7.63 GHz (rise) |
| gm band edge without neutralisers | 2.43 GHz (rise) |

Tail mirror error against its finger ratio, with the output at the corner's lowest source voltage (`make sizing KIT=sg13g2`):

| Corner | Drain (V) | I1, I3 error (%) | I2 error (%) |
|---|---|---|---|
| tt | 0.361 | -0.01 | 0.00 |
| ss_hot_low | 0.363 | -0.33 | -0.32 |
| ff_cold_high | 0.375 | 1.01 | 1.03 |
| ss_cold_low | 0.265 | -3.90 | -3.90 |
| ff_hot_low | 0.461 | 2.88 | 2.94 |

Worst mirror error over the corners for other tail fingers at 10 uA (`make sizing KIT=sg13g2`):

| W/L (um) | Worst error (%) |  |
|---|---|---|
| 5/1 | 11.03 |  |
| 10/2 | 10.48 |  |
| 10/4 | 5.05 |  |
| 10/6 | -3.89 | chosen |
| 10/8 | -3.68 |  |

The two planted faults, from the fitted curves (`make sizing KIT=sg13g2`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.956 | 0.956 | -2.0 |
| ss_hot_low | 0.957 | 0.957 | -8.6 |
| ff_cold_high | 0.966 | 0.966 | 7.9 |
| ss_cold_low | 0.962 | 0.962 | 11.2 |
| ff_hot_low | 0.953 | 0.953 | -16.6 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sg13g2`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.023 | 12.59 | 67.91 |
| 1 | 0.068 | 17.31 | 40.72 |
| 2 | 0.114 | 22.31 | 32.57 |
| 3 | 0.159 | 27.69 | 28.37 |
| 4 | 0.205 | 33.53 | 25.80 |
| 5 | 0.250 | 39.98 | 24.08 |
| 6 | 0.295 | 47.21 | 22.88 |
| 7 | 0.341 | 55.43 | 22.05 |
<!-- sizing sg13g2 end -->

<!-- sizing sky130 begin: Generated by the sizing run (make sizing KIT=sky130); do not edit by hand -->
### SKY130

The chosen point, written to design/triplet_sky130.toml by `make sizing KIT=sky130`:

| Quantity | Value |
|---|---|
| L of the pairs and neutralisers | 0.25 um |
| Finger width | 5.0 um |
| Wu (M1B, M3A) | 44 fingers, 220 um |
| A x Wu (M1A, M3B) | 352 fingers, 1760 um |
| W2 (M2A, M2B) | 136 fingers, 680 um |
| Neutraliser (each) | 318 fingers, 1590 um |
| I1 = I3 | 1.550 mA |
| I2, k = 0 to 7 | 0.010, 0.090, 0.170, 0.250, 0.330, 0.410, 0.490, 0.570 mA |
| Tail finger | W = 10.0 um, L = 4.0 um, 10 uA |
| I1 and I3 outputs, IB13 diode | 155 fingers each, 2 fingers at 20 uA |
| I2 output, IB2 diode | 57 fingers, 2 fingers at 0.35 to 20.00 uA |
| Input common mode | 1.0 V |

The search walks every length; each row is that length's smallest point with 1 % margin on every target, or its best point when none has (`make sizing KIT=sky130`):

| L (um) | Wu | W2 | I1 (mA) | I2 (mA) | gm(0) | exp | tuning | offset k=7 | supply | least margin (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 120 | 192 | 1.450 | 0.010 to 0.570 | 7.79 | 1.129 | 9.8 | 1.611 | 3.510 | -1.8 |
| 0.18 | 96 | 184 | 1.450 | 0.010 to 0.570 | 7.67 | 1.128 | 10.1 | 1.571 | 3.510 | 1.1 |
| 0.25 | 44 | 136 | 1.550 | 0.010 to 0.570 | 8.32 | 1.113 | 10.4 | 1.582 | 3.710 | 1.1 |
| 0.35 | 36 | 72 | 1.150 | 0.045 to 0.465 | 5.77 | 1.111 | 10.3 | 1.551 | 2.805 | 1.0 |

Design targets against the worst corner, from the fitted curves (`make sizing KIT=sky130`):

| Figure | Target | Worst | Corner | Status |
|---|---|---|---|---|
| gm(0), k = 3 (mS) | min 5.5 | 8.325 | ss_hot_low | met |
| gm(+40 mV)/gm(0) | min 1.1 | 1.113 | ss_hot_low | met |
| gm(-40 mV)/gm(0) | min 1.1 | 1.113 | ss_hot_low | met |
| tuning, k = 0 to 7 (dB) | min 10 | 10.394 | ff_hot_low | met |
| supply, k = 7 (mA) | max 3.8 | 3.710 | all | met |
| source nodes (V) | min 0.15 | 0.226 | ss_cold_low | met |
| offset sigma budget, k = 7 (mV) | max 1.6 | 1.582 | tt | met |
| tail mirror error, either tail (%) | magnitude 4.5 | -3.625 | ss_cold_low | met |

Figures at each corner from the fitted curves, ideal tails (`make sizing KIT=sky130`):

| Corner | gm(0) k=0 | gm(0) k=1 | gm(0) k=2 | gm(0) k=3 | gm(0) k=4 | gm(0) k=5 | gm(0) k=6 | gm(0) k=7 | exp +40 | exp -40 | IMD3 k=0 | IMD3 k=7 | tuning | source min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.21 | 12.23 | 11.29 | 10.38 | 9.48 | 8.60 | 7.73 | 6.87 | 1.163 | 1.163 | -45.4 | -34.4 | 11.0 | 0.282 |
| ss_hot_low | 10.54 | 9.78 | 9.05 | 8.32 | 7.61 | 6.91 | 6.22 | 5.53 | 1.113 | 1.113 | -48.1 | -37.5 | 10.6 | 0.321 |
| ff_cold_high | 15.59 | 14.38 | 13.25 | 12.17 | 11.10 | 10.06 | 9.04 | 8.03 | 1.214 | 1.214 | -43.4 | -32.2 | 11.1 | 0.257 |
| ss_cold_low | 15.36 | 14.16 | 13.05 | 11.97 | 10.92 | 9.90 | 8.89 | 7.89 | 1.202 | 1.202 | -44.0 | -32.6 | 11.4 | 0.226 |
| ff_hot_low | 10.60 | 9.84 | 9.10 | 8.38 | 7.67 | 6.96 | 6.26 | 5.57 | 1.117 | 1.117 | -47.6 | -37.2 | 10.4 | 0.347 |

gm is in mS, IMD3 in dBc for two 20 mV tones from the odd fit over +-50 mV, tuning in dB and the source minimum in V over every code at Vin = 0 and +-40 mV.

The same point swept directly in ngspice with ideal tails (`make sizing KIT=sky130`, without the neutralisers):

| Corner | gm(0) k=3 (mS) | fitted minus direct (%) | exp +40 | exp -40 | tuning (dB) | source min (V) |
|---|---|---|---|---|---|---|
| tt | 10.38 | -0.01 | 1.163 | 1.163 | 11.0 | 0.282 |
| ss_hot_low | 8.33 | -0.00 | 1.113 | 1.113 | 10.6 | 0.321 |
| ff_cold_high | 12.17 | -0.01 | 1.214 | 1.214 | 11.1 | 0.257 |
| ss_cold_low | 11.97 | -0.01 | 1.202 | 1.202 | 11.4 | 0.226 |
| ff_hot_low | 8.38 | -0.00 | 1.117 | 1.117 | 10.4 | 0.347 |

Offset sigma budget at tt by contribution, in mV (`make sizing KIT=sky130`):

| Contribution | k = 3 | k = 7 | Budget at k = 7 |
|---|---|---|---|
| outer pairs (M1A, M1B, M3A, M3B) | 0.918 | 1.388 |  |
| inner pair (M2A, M2B) | 0.232 | 0.744 |  |
| all pairs | 0.947 | 1.575 | 1.3 |
| I1 against I3 | 0.102 | 0.155 | 0.8 |
| I2 | 0.000 | 0.000 | 0.3 |
| total | 0.952 | 1.582 | 1.6 |

The terms of one pair finger (5 um by 0.25 um) as read from the kit by `make sizing KIT=sky130`:

| Term | Sigma | Read from |
|---|---|---|
| vth_v | 3.965 mV | `sky130A/libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8` |
| voff_v | 6.261 mV | `sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice: sky130_fd_pr__nfet_01v8__voff_slope` |

One tail finger against another has a current sigma of 0.78 % at gm/ID = 10.9 /V, so each tail of 155 fingers has 0.062 %.

Monte Carlo of the pairs alone with ideal tails, seeds 1 to 40, at tt (`make sizing KIT=sky130`):

| Models | Samples | sigma k=3 (mV) | sigma k=7 (mV) | mean k=7 (mV) |
|---|---|---|---|---|
| combined library (threshold only) | 40 | 0.694 | 1.152 | 0.087 |
| per-bin library (threshold and voff) | 40 | 0.966 | 1.628 | 0.112 |

Gate-drain coupling at 1 GHz, tt, default code (`make sizing KIT=sky130`):

| Quantity | Value |
|---|---|
| Outer finger, on | 2.880 fF |
| Inner finger, on | 2.615 fF |
| Neutraliser finger, off | 2.464 fF |
| Net feedthrough of one input without neutralisers | 784.7 fF |
| Residual with the neutralisers | 1.10 fF (0.1 %) |
| gm band edge with neutralisers | 2.84 GHz (rise) |
| gm band edge without neutralisers | 3.45 GHz (rise) |

Tail mirror error against its finger ratio, with the output at the corner's lowest source voltage (`make sizing KIT=sky130`):

| Corner | Drain (V) | I1, I3 error (%) | I2 error (%) |
|---|---|---|---|
| tt | 0.282 | -2.60 | -2.60 |
| ss_hot_low | 0.321 | -2.33 | -2.33 |
| ff_cold_high | 0.257 | -3.00 | -3.00 |
| ss_cold_low | 0.226 | -3.63 | -3.63 |
| ff_hot_low | 0.347 | -1.86 | -1.86 |

Worst mirror error over the corners for other tail fingers at 10 uA (`make sizing KIT=sky130`):

| W/L (um) | Worst error (%) |  |
|---|---|---|
| 5/1 | -6.58 |  |
| 10/2 | -5.66 |  |
| 10/4 | -3.62 | chosen |
| 10/6 | -3.07 |  |
| 10/8 | -3.16 |  |

The two planted faults, from the fitted curves (`make sizing KIT=sky130`):

| Corner | A = 1: exp +40 | A = 1: exp -40 | inner un-crossed: tuning (dB) |
|---|---|---|---|
| tt | 0.918 | 0.918 | -35.0 |
| ss_hot_low | 0.942 | 0.942 | -21.3 |
| ff_cold_high | 0.892 | 0.892 | -30.4 |
| ss_cold_low | 0.903 | 0.903 | -22.2 |
| ff_hot_low | 0.937 | 0.937 | -18.5 |

a3/a1 at tt against I2/I1 (`make sizing KIT=sky130`):

| Code | I2/I1 | fitted, odd fit (1/V2) | square law (1/V2) |
|---|---|---|---|
| 0 | 0.006 | 18.24 | 139.03 |
| 1 | 0.058 | 23.01 | 51.56 |
| 2 | 0.110 | 27.97 | 40.51 |
| 3 | 0.161 | 33.51 | 35.89 |
| 4 | 0.213 | 39.88 | 33.56 |
| 5 | 0.265 | 47.35 | 32.43 |
| 6 | 0.316 | 56.29 | 32.08 |
| 7 | 0.368 | 67.23 | 32.35 |
<!-- sizing sky130 end -->
