# tisane-tiles

tisane-tiles is a Python library of analog layout primitives for SKY130 and SG13G2, and the tuneable third-order distortion generator built from them, the triplet-core multi-tanh transconductor of "Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems" (Section 2.3.3). The generator predistorts the drive of a directly modulated laser in a radio-over-fibre remote unit.

Today the library holds the SKY130 and SG13G2 kit adapters, the placement and wiring code, and the primitives on both kits (the ratioed differential pair, the simple and cascode current mirrors, the guard rings and the MIM capacitor). It also holds the sizing study that sizes the triplet core on both kits, and the core's xschem schematics, with cascode tail mirrors and the source-node capacitors Cx, and their dc, ramp, ac, offset, two-tone, laser, noise and start-up benches. The core's layout is not built yet. What is missing or unmet is listed in `signoff/pending`.

## Commands

You need two commands.

| Command | What it does |
|---|---|
| `make` | installs the package, builds every primitive on the default kit (SKY130) and runs `signoff run signoff/primitives_sky130.toml` |
| `make test` | installs the package, runs the unit tests, builds every primitive at three sizes on both kits and signs both libraries off with `signoff` |

`make KIT=sg13g2` builds and signs off the SG13G2 library instead. A kit that is not on this machine is refused with a clear error. These commands take the same `KIT`:

| Command | What it does |
|---|---|
| `make primitives KIT=...` | draws every primitive of the kit into `build/KIT/` |
| `make check-layout KIT=...` | runs the centroid and guard ring checks on the built primitives |
| `make klayout-lvs KIT=sg13g2` | runs the kit's own KLayout LVS deck on every built SG13G2 primitive |
| `make pictures KIT=...` | draws the pair and mirror pictures of this guide into `doc/` |

`make netlists KIT=sky130` (or `KIT=sg13g2`) netlists the core's schematic with xschem from its parameter file, and the primitives' schematics too. `signoff run signoff/triplet_KIT.toml` then judges the core at schematic level. The schematics and benches are described in `doc/benches.md`. `make variants KIT=...` writes that guide's table of the gm band, the tuning and the tail errors of core variants, outside CI. `make codes KIT=...` runs the two-tone and laser benches at all eight I2 codes at tt, outside CI. It writes `doc/codes.md` and the laser trim (current gain and best code) into the [laser] table of `design/triplet_KIT.toml`, which the laser bench in CI reads. Run it again after every sizing run, which drops that table. `make crossings KIT=...` runs the dc and ac benches on the full grid of processes, supplies and temperatures and at the passives' extremes, outside CI, and writes its table into `doc/benches.md`; it ends with exit status 1 when a point fails.

`make sizing KIT=sky130` (or `KIT=sg13g2`) runs the sizing study of the triplet core. It writes the parameter file `design/triplet_KIT.toml` and that kit's tables in `doc/sizing.md`, which is its guide. It keeps its device sweeps in build/sizing/KIT/sweeps and sweeps again only when you run `python3 -m tisane_tiles.sizing --kit KIT --resweep`. It reads back the search and each candidate's bench runs when their inputs are unchanged. The last runs swept their devices afresh for the wider pair fingers (10.5 um on SKY130, 13 um on SG13G2, by the gate RC rule of `doc/sizing.md`), each pinned to 3 cores with `SIZING_JOBS=3`: SKY130 took about 14 minutes of sweeps and 26 minutes of search and bench runs, and the last SG13G2 run 22 minutes after its sweeps, so CI does not run it. `make sizing KIT=... POINT=L,WU,W2,I1_MA,I2_LOW_MA,I2_HIGH_MA,VCM,DROP` checks one point in place of the search; the SKY130 parameter file comes from such a check (`doc/sizing.md`, "Results"), which took about 13 minutes on 3 cores with its sweeps read back. The tests check the committed parameter files against ngspice instead.

## Tools

The project needs these tools on the PATH, with the kits under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches; only a last line of `SIGNOFF PASS` is signed off |
| Magic | SKY130 device generator, called in batch by the kit adapter |
| KLayout (Python module `klayout`) | placement, wiring and GDS output, the SG13G2 device PCells, and the SG13G2 kit's LVS deck |
| xschem | netlists the schematics with the kit's xschemrc |
| ngspice, Netgen | run by `signoff`, and ngspice by the tests |

Python 3.11 with numpy, sympy, klayout and pytest is installed by `make`.

## Primitives

Every primitive is a Python class that takes a kit and a size. Its `build()` writes the GDS to `build/KIT/gds/`, the SPICE subcircuit to `build/KIT/spice/` and a placement record (units with their positions, diffusion boxes and nets, labels and straps, as JSON) to `build/KIT/place/`. The subcircuit is written from the parameters, never from the layout, so LVS compares two independent views. Each unit finger is its own instance, and no instance carries `m=`.

Unit devices come from the kit's own generator, and each distinct unit is drawn once and cached in `build/KIT/units/`. On SKY130 the adapter runs Magic's device generator. On SG13G2 it runs the kit's SG13_dev PCells (`nmos`, `pmos`, `rppd`, `cmim`) with `klayout -zz -r`, with `KLAYOUT_PATH` set to the kit's KLayout folder and string parameters. The `nmos` and `pmos` PCells draw no gate contact, so the adapter adds a poly head, a contact and a Metal1 pad below each finger and stretches the implant and well over them. The SG13G2 layer map is read from the kit's `sg13g2.lyp`, the rules from the rule values of its DRC deck (`sg13g2_tech_default.json`) and the current limits from its technology LEF, so no rule is typed into the library.

A width of zero or less, a width or length under the kit's minimum, a size off the 5 nm grid or a finger count that is not a whole number is refused before anything is written. On SG13G2 a finger under 0.3 um must also be a whole number of 10 nm, because the PCell draws a narrower finger off that step without contacts.

Everything above the adapters is the same on both kits. SG13G2 draws diffusion and taps on one layer (Activ), and the adapter tells a tap from device diffusion by its implant and well (a p-tap carries pSD outside the n-well, an n-tap lies in the n-well without pSD).

### Ratioed differential pair

Two NMOS devices with a width ratio A:1 share the source S. The units are placed in one row in a mirror-symmetric order, so both devices have one centroid, with one dummy at each end. Drains and source are strapped on metal 2 above the row, gates below. A p-tap guard ring to VSS closes around the pair.

| Port | Function |
|---|---|
| GA, DA | gate and drain of the wide device (A units) |
| GB, DB | gate and drain of the narrow device (1 unit) |
| S | common source |
| VSS | guard ring, body and dummies |

| Cell | Ratio | Finger width | Units (A, B, dummies) |
|---|---|---|---|
| pair_r8_small | 8:1 | 1.0 um | 8, 1, 2 |
| pair_r8_medium | 8:1 | 2.5 um | 16, 2, 2 |
| pair_r8_large | 8:1 | 5.0 um | 32, 4, 2 |
| pair_r1_small | 1:1 | 1.0 um | 2, 2, 2 |
| pair_r1_medium | 1:1 | 2.5 um | 4, 4, 2 |
| pair_r1_large | 1:1 | 5.0 um | 8, 8, 2 |

Every pair has the kit's shortest gate, L = 0.15 um on SKY130 and 0.13 um on SG13G2. The pair bench holds each pair's drain current ratio within 1 % of A:1 on the extracted netlist with wiring resistance, at every corner. On SKY130 (`benches/pair_ratio.sp`) the gates sit at 1.0 V and the drains at VDD - 0.5 V. On SG13G2 (`benches/pair_ratio_sg13g2.sp`) they sit at 0.8 V and VDD - 0.4 V, for the kit's 1.2 V supply. In the last `signoff run signoff/primitives_sg13g2.toml` every SG13G2 pair read within 0.15 % (pair_r1_large, -0.14 % at ff_cold_high).

Pictures of `pair_r8_medium`, drawn from its GDS with the kit's layer properties by `make pictures`:

![pair_r8_medium on SKY130](doc/pair_r8_medium_sky130.png)

![pair_r8_medium on SG13G2](doc/pair_r8_medium_sg13g2.png)

### Current mirrors

A simple mirror has its reference fingers diode-connected on IN and its output fingers on OUT, in one row in the same mirror-symmetric order as the pair, with one dummy at each end. The cascode mirror is the wide-swing form of the core's tails. Its cascode fingers, one on each mirror finger, sit in a second row above the first and take their gate from IN. The mirror fingers take theirs from VB, which the bias resistor holds one IR drop from IN in the reference branch. On SKY130 it is a `sky130_fd_pr__res_high_po_0p69` 25.4 um long (about 12.5 kohm), the core's IB13 resistor. On SG13G2 it is an `rppd` 0.5 um wide and 20 um long. The NMOS mirrors close a p-tap ring to VSS around them. The PMOS mirrors sit in one n-well with an n-tap ring to VDD.

| Port | Function |
|---|---|
| IN | reference current, into the NMOS cells and out of the PMOS cells |
| OUT | output current |
| VSS (NMOS) or VDD (PMOS) | sources, bodies, dummies and the guard ring |

| Cell | Ratio | Mirror finger W / L | Cascode finger W / L | Fingers (reference, output, dummies a row) |
|---|---|---|---|---|
| mirror_n_small, cascode_n_small | 1:1 | 2.5 / 1 um | 2.5 / 0.25 um | 2, 2, 2 |
| mirror_n_medium, cascode_n_medium | 1:2 | 5 / 2 um | 2.5 / 0.25 um | 2, 4, 2 |
| mirror_n_large, cascode_n_large | 1:4 | 10 / 4 um | 2.5 / 0.25 um | 2, 8, 2 |
| mirror_p_small, cascode_p_small | 1:1 | 3 / 0.3 um | 5 / 0.25 um | 2, 2, 2 |
| mirror_p_medium, cascode_p_medium | 1:2 | 5 / 0.5 um | 5 / 0.25 um | 2, 4, 2 |
| mirror_p_large, cascode_p_large | 1:4 | 10 / 1 um | 5 / 0.25 um | 2, 8, 2 |

The cascode fingers are only in the `cascode_` cells. Every size of one kind has one W/L, so each finger carries 10 uA at every size and the reference takes 20 uA. On SKY130 the NMOS large mirror finger and the NMOS cascode finger are those of the core's I1 and I3 tails. The PMOS fingers are shorter, because the SKY130 `pfet_01v8` needs a gate drive near 1.2 V for 10 uA at 10 / 4 um.

SG13G2 takes the same sizes except for the NMOS mirror fingers, which are 1 / 1, 2 / 2 and 4 / 4 um. At W/L = 2.5 the gate-source voltage of a 10 uA finger at ff and 125 C (about 0.32 V) left too little for the mirror's and the cascode's drain-source voltages together. The cascode_n cells then read up to +3.0 % at ff_hot_low with the core's 29.25 um resistor, and none of the resistor lengths tried from 14 to 29.25 um brought them under +2.4 % there. At W/L = 1 and a 20 um resistor the schematic reads within 1.2 % at every corner (ngspice runs of `cascode_n_small` over the resistor length, outside CI).

The mirror bench (`benches/mirror_ratio.sp`) holds each output current within 2 % of the ratio times the reference on the extracted netlist with wiring resistance, at every corner. A simple mirror's output is held at its own IN voltage. A cascode mirror's output is swept from 0.4 to 0.8 V away from its rail, which holds the 0.42 to 0.75 V that the core's tail outputs see over the corners (doc/sizing.md). The PMOS cells take the same range below VDD. In the last `signoff run signoff/primitives_sky130.toml`, the simple mirrors read within 0.03 % and the worst cascode errors were -0.74 % (cascode_n_large, ff_cold_high) and -1.26 % (cascode_p_medium, ff_hot_low). In the last `signoff run signoff/primitives_sg13g2.toml`, the simple mirrors read within 0.011 % and the worst cascode errors were +1.21 % (cascode_n_large, ff_hot_low), -1.16 % (cascode_n_small, ss_hot_low) and +0.54 % (cascode_p_small, ff_hot_low).

The straps and jumpers are sized for their current against the kit's DC limit, 0.5 um at the least for a metal 2 strap. The limits are read from each kit's technology LEF (2.8 mA per um of metal 1 and metal 2 on SKY130, 1 and 2 mA per um on SG13G2). SKY130 gives them for a 90 C junction and SG13G2 for no stated temperature, so both are derated to the specification's 125 C by Black's equation (current exponent 2, 0.9 eV), a factor of 0.2825 for the same lifetime. The placement record lists each strap and jumper under `straps` with its net, metal, width, current, current density, derated limit and rated limit, and under `current_limits` the derating and the layers that carry current with no kit limit (licon and li on SKY130, Cont on SG13G2), which nothing checks. A strap's current is its net's whole DC current, which is an upper bound for a strap that carries only part of it. `tisane_tiles.checks.straps.check_straps` judges a record and names every strap over its derated limit. In the large cascode mirrors the most loaded entry is the T jumper (0.08 mA), through its one cut at 0.98 of the via limit on SKY130 and on its metal 1 at 0.98 of the wire limit on SG13G2. A mirror of 2 reference and 126 output fingers of 10 uA, near the core's I1 tail of 125, puts 1.28 mA on its rail strap, which widens to 1.62 um on SKY130 and 2.27 um on SG13G2. Ten times that current widens it to 16.185 um and 22.655 um (`tests/test_primitives.py`). The record lists under `vias` each column of cuts where a rail strap lands on the ring and at each end of a jumper, with its cuts, current and derated limit per cut. Each column takes the cuts that its net's whole current needs, so the rail of a large SKY130 mirror (0.1 mA against 0.082 mA a cut) lands with two cuts on each side. The vias that tie each finger to its strap carry one finger's 10 uA and are not listed.

![cascode_n_medium on SKY130](doc/cascode_n_medium_sky130.png)

![cascode_n_medium on SG13G2](doc/cascode_n_medium_sg13g2.png)

### Guard ring

A closed p-tap ring to VSS and, in the `_nw` cells, an n-well ring to VDD outside it. On SG13G2 the p-tap is Activ under pSD and the n-tap Activ in the n-well. The stand-alone cells enclose one NMOS unit (W = 1 um, ports D, G, S), whose body reaches VSS only through the substrate and the ring, so LVS checks the tie.

| Cell | Opening | Rings |
|---|---|---|
| guard_ring_small, guard_ring_nw_small | 4 x 4 um | p-tap; p-tap and n-well |
| guard_ring_medium, guard_ring_nw_medium | 12 x 8 um | p-tap; p-tap and n-well |
| guard_ring_large, guard_ring_nw_large | 30 x 16 um | p-tap; p-tap and n-well |

### MIM capacitor

On SKY130, one `sky130_fd_pr__cap_mim_m3_1` from Magic's generator, with its metal 3 bottom plate and its top plate both brought out on metal 4. The top plate is contacted all over, as the generator draws it. On SG13G2, one `cap_cmim` from the kit's `cmim` PCell, with its top plate on TopMetal1 through Vmim and its Metal5 bottom plate labelled on the margin left of the plate. Neither kit asks a guard ring around it.

| Port | Function |
|---|---|
| TOP | top plate |
| BOT | bottom plate (metal 3 on SKY130, Metal5 on SG13G2) |

| Cell | Plate |
|---|---|
| mim_small | 5 x 5 um |
| mim_medium | 12 x 8 um |
| mim_large | 20 x 20 um |
| mim_cx | the core's Cx, from [cx] of `design/triplet_KIT.toml` (45.6 x 45.6 um on SKY130, 33.75 x 33.75 um on SG13G2) |

The MIM bench (`benches/mim_cap.sp`) prints each cell's capacitance from an AC run at 1 MHz, against the value that the corner's area and perimeter coefficients give for the drawn plate. The rows allow 5 %. Magic's extraction adds the metal 4 over the plate as capacitance between the plates, so the extracted cells read 2.7 to 4.4 % high at the typical and high cap corners and 5.2 to 7.8 % high at ff_cold_high, whose low cap coefficients Magic does not follow. Those rows stay on `signoff/pending` as a fault of the tool. On the cells' own netlists the bench reads -2.3 to +1.0 % at tt, cap high and cap low, which `tests/test_mim.py` holds.

The SG13G2 bench (`benches/mim_cap_sg13g2.sp`) compares each cell with one kit `cap_cmim` of the drawn plate at the corner's cap setting and temperature, since the kit's model is the area and perimeter formula. The kit's model leaves the plates' parasitic capacitance to extraction. In the last `signoff run signoff/primitives_sg13g2.toml` the extracted cells read +0.35 % (mim_cx) to +3.27 % (mim_small, ff_cold_high) against it.

### Layout checks

`make check-layout KIT=...` runs two checks on every built primitive GDS and prints one line a cell and check, ending with exit status 1 when one fails. `make test` runs both on the whole library, and CI runs the command on the build that the tests leave.

| Check | Method | Fails when |
|---|---|---|
| centroid | extracts the MOS fingers with klayout.db and gives each the unit kind of the placement record whose diffusion holds its gate (A3 is of kind A). It compares the gate centroids of every two kinds of each matched set that the cell declares (A and B for a pair, MR and MO, and CR and CO, for a mirror), and nothing else. A cell that declares no set has every two groups of one size that share a gate or diffusion net compared | two centroids lie more than one grid step (5 nm) apart, a declared kind has no finger, the record is missing or garbled, or the cell holds no such pair of groups |
| guard_ring | takes each ring's tap diffusion alone, so that metal tied to a ring on two sides neither opens nor closes it, and leaves a tap that is one plain rectangle aside as a strip | a ring's tap is not one polygon with one hole, a device shape lies outside a hole, or the cell has no ring |

A cell says which checks apply to it. The stand-alone guard rings hold one device and skip the centroid check, and the MIM capacitors skip both, each with a printed reason.

## Sign-off

Each library and block has its configuration in `signoff/`. It includes a locked copy of the specification (`*.limits.toml`), which you refresh with `make lock` and never edit. `signoff/pending` lists every figure, cell, check and fault that is not met or not built yet, and CI prints it. A release is cut only when it is empty.

`make test` keeps three known misses of the tests as strict expected failures, which its summary lists with their reasons (XFAIL). The SKY130 resistor symbol's formula reads the bias resistors 3 to 4 % above the kit's ngspice model. On the committed SG13G2 core the dc bench's 4 mV sweep puts the systematic offset 8.5 uV from a 1 mV sweep's, past the test's 5 uV (0.85 % of the row's 1 mV), while gm(0), the expansion and the odd fit stay within 2 % (`tests/test_benches.py`). On the same core gm(0) from the 4 mV sweep reads 0.19 % below the default code's +-5 mV sweep in 1 mV steps (8.719 against 8.736 mS at tt), past that test's 0.1 %. Each fails CI the day it closes, so that it is taken off the list. The SKY130 inner pair's 69 + 69 fingers, which no array centres, closed with the check of a SKY130 point at 70 + 70 (`doc/sizing.md`). Three misses closed with the sizing runs before: the un-crossed SG13G2 core now turns the static tuning negative, the study's band estimate of the SG13G2 core meets the ac bench at tt within 25 % (38.6 against 43.6 GHz), and the parameter files' I1, I3 and IB13 counts, no longer 125 + 125 + 2 and 105 + 105 + 2, keep the count rule of `tisane_tiles.layout.rows.common_centroid_counts` (136 + 136 + 2 and 116 + 116 + 2, `tests/test_parameters.py`).

### LVS on SG13G2

signoff's LVS check (Magic's extraction and Netgen) signs off both libraries, and only its `SIGNOFF PASS` counts. On SG13G2 the kit's own KLayout LVS deck runs beside it. `make klayout-lvs KIT=sg13g2` writes each built cell's netlist as the element lines that the deck reads (`build/sg13g2/klayout_lvs/CELL/CELL.cdl`), runs the deck's `run_lvs.py` with `--run_mode=deep` on the cell's GDS in a folder of its own, two cells at a time, and prints one line a cell. A cell passes only when the deck's cross-reference (`CELL.lvsdb`) matches every net, device and pin of the top cell and the deck's log says that the netlists match. A missing GDS or database, a deck that exits with an error, or a log that does not say so fails the cell, and the command ends with exit status 1. The deck merges parallel fingers, so a pair reads 3 devices. CI runs the command on the build that the tests leave. In its last run all 28 SG13G2 primitives passed in 59 s, pinned to 2 cores.

`.ci/run` installs what it uses, runs `make test`, runs the layout checks on both kits and the kit's KLayout LVS on SG13G2, netlists the core on both kits, runs `signoff run` on both core configurations at once, and prints the pending list.

### CI time

CI must end within 60 minutes on 2 cores, and the two core configurations may take 30 of them, so that the layouts, the extraction and the SG13G2 primitives fit in the rest. A configuration is counted as its runs times the time per run, over 2 cores.

The time per run below is the mean ngspice time of one run with its own core. Each core configuration ran with `signoff run signoff/triplet_KIT.toml` on this machine, on the netlists of this commit (276 instances on SKY130, 492 on SG13G2), while other jobs used other cores. Every run folder of its benches was then run again with ngspice, four at a time on four cores of their own, and timed (one-off script, not in the repository; 132 runs, none failed; the SKY130 runs again after the inner pair went to 70 + 70, 66 runs, none failed). The faults' run folders could not be run again, because signoff removes the patched copies that they include, so each fault is counted at the time of the bench that it runs. The post scripts add 0.3 s a run.

| Configuration | Bench or fault | Runs | Time per run | Runs times time, on 2 cores |
|---|---|---|---|---|
| primitives_sky130 | DRC, LVS and extraction of 28 cells, pair, mirror and MIM benches at 5 corners, 2 layout faults | 1 | 66 s | 66 s, in `make test` (measured in an earlier pinned `make test`) |
| primitives_sg13g2 | the same on SG13G2 | 1 | 25 s | 25 s, in `make test` (measured in an earlier pinned `make test`) |
| triplet_sky130 | dc, 5 corners | 5 | 3.4 s | 9 s |
| triplet_sky130 | ramp, 5 corners | 5 | 4.8 s | 13 s |
| triplet_sky130 | ac, 5 corners | 5 | 2.0 s | 6 s |
| triplet_sky130 | twotone, codes 0 and 7, 5 corners | 5 | 9.6 s | 25 s |
| triplet_sky130 | laser, tt | 1 | 10.1 s | 5 s |
| triplet_sky130 | noise, 5 corners | 5 | 2.0 s | 6 s |
| triplet_sky130 | offset, 40 samples at tt | 40 | 2.3 s | 52 s |
| triplet_sky130 | fault outer_ratio_one (dc, 5 corners) | 5 | 3.4 s | 9 s |
| triplet_sky130 | fault inner_uncrossed (twotone, 5 corners) | 5 | 9.6 s | 25 s |
| triplet_sky130 | fault inner_uncrossed_expansion (dc, 5 corners) | 5 | 3.4 s | 9 s |
| triplet_sg13g2 | dc, 5 corners | 5 | 7.2 s | 19 s |
| triplet_sg13g2 | ramp, 5 corners | 5 | 13.6 s | 35 s |
| triplet_sg13g2 | ac, 5 corners | 5 | 1.6 s | 5 s |
| triplet_sg13g2 | twotone, codes 0 and 7, 5 corners | 5 | 31.1 s | 78 s |
| triplet_sg13g2 | laser, tt | 1 | 32.0 s | 16 s |
| triplet_sg13g2 | noise, 5 corners | 5 | 1.5 s | 4 s |
| triplet_sg13g2 | offset, 40 samples at tt | 40 | 1.7 s | 39 s |
| triplet_sg13g2 | fault outer_ratio_one (dc, 5 corners) | 5 | 7.2 s | 19 s |
| triplet_sg13g2 | fault inner_uncrossed (twotone, 5 corners) | 5 | 31.1 s | 78 s |
| triplet_sg13g2 | fault inner_uncrossed_expansion (dc, 5 corners) | 5 | 7.2 s | 19 s |

Counted this way, triplet_sky130 takes 159 s and triplet_sg13g2 312 s: 471 s, 7.9 minutes for both, against the 30 minutes that they may take (13.4 minutes in the table that this one replaces).

What changed since that table, and what each change did:

- The pair and neutraliser fingers are as wide as the gate RC rule allows (10.5 um on SKY130 and 13 um on SG13G2 against 5 um; `doc/sizing.md`, "The pair finger"), and the sizing study chose both points again. The SKY130 netlist fell from 552 to 302 instances, and one two-tone run at tt from 20.7 s to 8.5 s (276 instances and 8.5 s again with the 70 + 70 inner pair). The SG13G2 netlist fell from 768 to 492 instances, and its two-tone run at tt from 55.4 s to 29.4 s. The runs before the change were one-off ngspice runs of the previous commit's netlists (`signoff sim ... twotone --corner tt --schematic`, then the run folder again by hand, each pinned to one core, while other jobs ran on the other cores); those after are the tt runs of the table.
- The offset bench finds each sample's offset from one operating point a code, with a servo loop in the bench, instead of a sweep of 81 points (doc/benches.md): 2.0 s a run against 5.6 s on SKY130, and 1.7 s against 3.5 s on SG13G2, on netlists of different size.
- The dc bench sweeps its default-code input in 4 mV steps instead of 1 mV, the coarsest step tried whose gm(0), expansion and odd fit stay within 2 % of the 1 mV sweep on both kits at tt (`tests/test_benches.py`; 5 mV moved the SG13G2 a3 by 2.7 %). The dc runs went from 10.7 s to 3.8 s (SKY130) and from 13.4 s to 7.2 s (SG13G2).
- Each fault already ran only the bench that shows it (its `fails` names one row, and signoff simulates that row alone).

Earlier changes stand: the SG13G2 tail mirrors, their cascodes and the neutralisers are one instance each whose m repeats one finger (doc/benches.md, "Netlists"), the decks set their codes with `alter` on the reference sources, and the two-tone window holds 2048 samples. The two-tone settling time (20 ns of each 220 ns transient) was not shortened, because it is under a tenth of a run. Decks do not share one model load, because signoff runs every bench at every corner and sample as an ngspice run of its own.

A `.ci/run` of the commit before this one, on a clean clone with an empty HOME and pinned to 2 cores with `taskset -c 0,1 .ci/run`, took 1664 s (27.7 minutes) of wall time, with `make test` at 586 s (747 passed, 4 expected failures) and the two core configurations, run at once, at 1007 s. The same run of commit 39f5fec, with the sizes, benches and time table of this guide, took 1092 s (18.2 minutes), with `make test` at 496 s (785 passed, 4 expected failures) and the two core configurations, run at once, at 536 s.

### Projection of the full CI

Once the core is laid out, signoff judges every row on the extracted netlist alone, one instance a finger, and the SG13G2 primitives and the extractor come in too. What follows projects that CI from measured parts; nothing of it is measured on a core layout, which does not exist yet.

The measured parts, each run once with its own core on this machine:

| Part | Measured |
|---|---|
| 74 copies of the SKY130 `pair_r8_large`, RC-extracted by `signoff run signoff/primitives_sky130.toml` (2812 one-finger instances, 413 000 resistors, 160 000 capacitors) | operating point 7.2 s; dc sweep of 101 points 41.2 s; one two-tone window (2253 steps) 283.3 s; ac sweep of 186 points 19.6 s |
| the same 74 copies from the schematic, without parasitics | dc sweep 11.7 s; two-tone window 53.2 s |
| the same 74 copies extracted with signoff's default `parasitics = "c"` (15 capacitors a copy, no resistors) | operating point 7.4 s; dc sweep 17.3 s; two-tone window 67.7 s |
| the SG13G2 core of this commit at one instance a finger (1240 instances), at tt, four runs at a time on four cores of their own (one-off script, not in the repository) | dc 18.5 s, ramp 38.1 s, two-tone 101.3 s, laser 114.0 s, offset 4.2 s, ac 3.4 s, noise 3.4 s |
| `signoff run signoff/primitives_sky130.toml` | DRC 5.4 s, LVS 1.9 s, extraction 3.7 s, benches 4.6 s for 12 cells of 109 fingers |

The extracted SKY130 core will have about 1742 fingers (588 in the pairs, 464 in the neutralisers, 340 mirror and 340 cascode fingers in the tails, 10 dummies), against 2816 with the 5 um fingers. A run of it is taken as the proxy's operating point plus its time per sweep point (0.34 s with RC, 0.098 s with C only) or per transient step (0.123 s and 0.027 s), times the points and steps of the deck, scaled by 1742 / 2812 fingers: dc 206 points, ramp 2000 steps, two-tone 2 x 2253 steps, laser 4507 steps, offset two operating points, ac and noise as the proxy's ac sweep. An extracted SG13G2 run is taken as its one-instance-a-finger schematic run above times the proxy's ratio of extracted to schematic time (5.3 for a transient and 3.5 for a dc sweep with RC; 1.27 and 1.48 with C only; the dc ratio for ac, noise and offset), since its extractor is not built. The extracted configurations add two layout faults that run the dc bench at 5 corners (tail_finger_current, tail_output_finger).

| Configuration, after extraction | Runs | With RC, on 2 cores | With C only, on 2 cores |
|---|---|---|---|
| triplet_sky130 | 25 dc, 5 ramp, 5 ac, 5 noise, 40 offset, 10 two-tone, 1 laser | 3129 s (52 min) | 988 s (16.5 min) |
| triplet_sg13g2 | the same | 4654 s (78 min) | 1328 s (22 min) |
| DRC, LVS and extraction of both cores | 2 | about 150 s (300 s of one core, scaled by fingers from the primitives; a flat core may grow faster) | about 150 s |
| primitives_sky130 and primitives_sg13g2 | 2 | 91 s (66 s and 25 s measured in a pinned `make test`) | 91 s |

With capacitance only, the two core configurations count 38.6 minutes on 2 cores against the 40 that the plan allows them after extraction, and the RC rows of the dc bench in configurations of their own (triplet_KIT_rc, 5 dc runs each, 118 s and 162 s) bring that to 43.3 minutes. With `make test` (about 10 minutes) and the rest on top, the full CI would count about 57 minutes with capacitance only and 2.4 hours with RC, against 60 (the same sum as the table that this one replaces, which counted 76 minutes and 3.7 hours). The SKY130 part has come down from 35 to 16.5 minutes and the SG13G2 part from 26 to 22 minutes with capacitance only; the two-tone runs (10 a configuration) weigh most, 48 % of the SG13G2 count with C only and 58 % with RC. These figures are projections of the SKY130 layout issues' first measurement, which replaces them.
