# tisane-tiles

tisane-tiles is a Python library of analog layout primitives for SKY130 and SG13G2, and the tuneable third-order distortion generator built from them, the triplet-core multi-tanh transconductor of "Amplifier-Based Tuneable RF Predistortion for Radio-over-Fibre Systems" (Section 2.3.3). The generator predistorts the drive of a directly modulated laser in a radio-over-fibre remote unit.

Today the library holds the SKY130 and SG13G2 kit adapters, the placement and wiring code, and the primitives on both kits (the ratioed differential pair, the simple and cascode current mirrors, the guard rings and the MIM capacitor). It also holds the sizing study that sizes the triplet core on both kits, and the core's xschem schematics, with cascode tail mirrors and the source-node capacitors Cx, and their dc, ramp, ac, offset, two-tone, laser, noise and start-up benches. The SKY130 core is laid out, clean in DRC and LVS and signed off on its extracted netlist; the SG13G2 core is signed off at schematic level until its layout is drawn. What is missing or unmet is listed in `signoff/pending`.

## Commands

You need two commands.

| Command | What it does |
|---|---|
| `make` | installs the package, builds every primitive on the default kit (SKY130), netlists and lays out the core, and runs `signoff run signoff/primitives_sky130.toml` and `signoff run signoff/triplet_sky130.toml` |
| `make test` | installs the package, runs the unit tests, builds every primitive at three sizes on both kits and signs both libraries off with `signoff` |

`make KIT=sg13g2` builds and signs off the SG13G2 library and its core, at schematic level, instead. A kit that is not on this machine is refused with a clear error. These commands take the same `KIT`:

| Command | What it does |
|---|---|
| `make primitives KIT=...` | draws every primitive of the kit into `build/KIT/` |
| `make core KIT=sky130` | lays out the triplet core from its parameter file into `build/sky130/gds/triplet_core.gds` |
| `make rc-limits KIT=sky130` | writes `signoff/triplet_sky130_rc.limits.toml`, the dc bench's rows of the locked table, for the RC configuration; run it after `make lock` |
| `make signoff-rc KIT=sky130` | writes the core's configuration with `parasitics = "rc"` into `build/signoff_rc/` and runs it whole, every bench at every corner, outside CI (hours: `doc/benches.md`) |
| `make offset-mc KIT=sky130` | runs benches/offset.sp on the extracted core of signoff's last offset run with the kit's per-bin mismatch library, 40 samples at tt, and writes `build/offset_mc/per_bin/report.json`; `LIBRARY=combined` draws as signoff does, `CELLS=...` takes another extracted core, `JOBS=N` runs N samples at once |
| `make check-layout KIT=...` | runs the centroid and guard ring checks on the built primitives, and on SKY130 on the core |
| `make klayout-lvs KIT=sg13g2` | runs the kit's own KLayout LVS deck on every built SG13G2 primitive |
| `make pictures KIT=...` | draws the pair, mirror and, on SKY130, core pictures of this guide into `doc/` |

`make netlists KIT=sky130` (or `KIT=sg13g2`) netlists the core's schematic with xschem from its parameter file, and the primitives' schematics too. `signoff run signoff/triplet_KIT.toml` then judges the core: on SKY130 on the netlist that it extracts from the layout (run `make core KIT=sky130` first), on SG13G2 at schematic level. The schematics and benches are described in `doc/benches.md`. `make variants KIT=...` writes that guide's table of the gm band, the tuning and the tail errors of core variants, outside CI. `make codes KIT=...` runs the two-tone and laser benches at all eight I2 codes at tt, outside CI. It writes `doc/codes.md` and the laser trim (current gain and best code) into the [laser] table of `design/triplet_KIT.toml`, which the laser bench in CI reads. Run it again after every sizing run, which drops that table. `make crossings KIT=...` runs the dc and ac benches on the full grid of processes, supplies and temperatures and at the passives' extremes, outside CI, and writes its table into `doc/benches.md`; it ends with exit status 1 when a point fails.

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

The cascode fingers are only in the `cascode_` cells. Every size of one kind has one W/L, so each finger carries 10 uA at every size and the reference takes 20 uA. The core's tails use the same NMOS mirror finger 2.5 times as wide (25 um by 4 um at about 24 uA) with a cascode 2.5 times as wide, and a single bias resistor (below). The PMOS fingers are shorter, because the SKY130 `pfet_01v8` needs a gate drive near 1.2 V for 10 uA at 10 / 4 um.

SG13G2 takes the same sizes except for the NMOS mirror fingers, which are 1 / 1, 2 / 2 and 4 / 4 um. At W/L = 2.5 the gate-source voltage of a 10 uA finger at ff and 125 C (about 0.32 V) left too little for the mirror's and the cascode's drain-source voltages together. The cascode_n cells then read up to +3.0 % at ff_hot_low with the core's 29.25 um resistor, and none of the resistor lengths tried from 14 to 29.25 um brought them under +2.4 % there. At W/L = 1 and a 20 um resistor the schematic reads within 1.2 % at every corner (ngspice runs of `cascode_n_small` over the resistor length, outside CI).

The mirror bench (`benches/mirror_ratio.sp`) holds each output current within 2 % of the ratio times the reference on the extracted netlist with wiring resistance, at every corner. A simple mirror's output is held at its own IN voltage. A cascode mirror's output is swept from 0.4 to 0.8 V away from its rail, which holds the 0.42 to 0.75 V that the core's tail outputs see over the corners (doc/sizing.md). The PMOS cells take the same range below VDD. In the last `signoff run signoff/primitives_sky130.toml`, the simple mirrors read within 0.03 % and the worst cascode errors were -0.74 % (cascode_n_large, ff_cold_high) and -1.26 % (cascode_p_medium, ff_hot_low). In the last `signoff run signoff/primitives_sg13g2.toml`, the simple mirrors read within 0.011 % and the worst cascode errors were +1.21 % (cascode_n_large, ff_hot_low), -1.16 % (cascode_n_small, ss_hot_low) and +0.54 % (cascode_p_small, ff_hot_low).

The straps and jumpers are sized for their current against the kit's DC limit, 0.5 um at the least for a metal 2 strap. The limits are read from each kit's technology LEF (2.8 mA per um of metal 1 and metal 2 on SKY130, 1 and 2 mA per um on SG13G2). SKY130 gives them for a 90 C junction and SG13G2 for no stated temperature, so both are derated to the specification's 125 C by Black's equation (current exponent 2, 0.9 eV), a factor of 0.2825 for the same lifetime. The placement record lists each strap and jumper under `straps` with its net, metal, width, current, current density, derated limit and rated limit, and under `current_limits` the derating and the layers that carry current with no kit limit (licon and li on SKY130, Cont on SG13G2), which nothing checks. A strap's current is its net's whole DC current, which is an upper bound for a strap that carries only part of it. `tisane_tiles.checks.straps.check_straps` judges a record and names every strap over its derated limit. In the large cascode mirrors the most loaded entry is the T jumper (0.08 mA), through its one cut at 0.98 of the via limit on SKY130 and on its metal 1 at 0.98 of the wire limit on SG13G2. A mirror of 2 reference and 126 output fingers of 10 uA puts 1.28 mA on its rail strap, which widens to 1.62 um on SKY130 and 2.27 um on SG13G2. Ten times that current widens it to 16.185 um and 22.655 um (`tests/test_primitives.py`). The record lists under `vias` each column of cuts where a rail strap lands on the ring and at each end of a jumper, with its cuts, current and derated limit per cut. Each column takes the cuts that its net's whole current needs, so the rail of a large SKY130 mirror (0.1 mA against 0.082 mA a cut) lands with two cuts on each side. The vias that tie each finger to its strap carry one finger's 10 uA and are not listed.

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

`make check-layout KIT=...` runs two checks on every built primitive GDS, and on SKY130 on the core too (it draws the core first), and prints one line a cell and check, ending with exit status 1 when one fails. `make test` runs both on the whole library and the core, and CI runs the command on the build that the tests leave.

| Check | Method | Fails when |
|---|---|---|
| centroid | extracts the MOS fingers with klayout.db and gives each the unit kind of the placement record whose diffusion holds its gate (A3 is of kind A). It compares the gate centroids of every two kinds of each matched set that the cell declares (A and B for a pair, MR and MO, and CR and CO, for a mirror), and nothing else. A cell that declares no set has every two groups of one size that share a gate or diffusion net compared | two centroids lie more than one grid step (5 nm) apart, a declared kind has no finger, the record is missing or garbled, or the cell holds no such pair of groups |
| guard_ring | takes each ring's tap diffusion alone, so that metal tied to a ring on two sides neither opens nor closes it, and leaves a tap that is one plain rectangle aside as a strip | a ring's tap is not one polygon with one hole, a device shape lies outside a hole, or the cell has no ring |

A cell says which checks apply to it. The stand-alone guard rings hold one device and skip the centroid check, and the MIM capacitors skip both, each with a printed reason.

## Triplet core layout

`make core KIT=sky130` draws the core, `triplet_core`, from `design/triplet_sky130.toml` into `build/sky130/gds/triplet_core.gds`, with its placement record in `build/sky130/place/triplet_core.json`. The generator (`src/tisane_tiles/core/triplet.py`) uses the library's unit devices, rows, guard ring and MIM plate through the kit adapter, so nothing above the adapter names a kit; the SG13G2 core is not laid out yet, and `make core KIT=sg13g2` says so. `make` and CI run it, and `make pictures` draws it into `doc/triplet_core_sky130.png`.

![The SKY130 triplet core](doc/triplet_core_sky130.png)

The floorplan, from the top:

- The pair section: five rows of the 10.5 um by 0.35 um pair finger. Each row has three regions. Pair 1 (M1A and M1B) sits on the left and pair 3 (M3B and M3A) on the right, its mirror image about the vertical axis; the inner pair and the neutralisers share the centre region on the axis. `tisane_tiles.layout.arrays.plan` lays each region out: every row reads the same from both ends, and rows that mirror each other about the middle hold the same counts, so every matched set has one exact centroid. A dummy on VSS ends each region's row.
- The I1, I3 and IB13 tail array: double rows of the 25 um by 4 um mirror finger under a turned row of the 6.25 um by 0.25 um cascode finger, one cascode over each mirror finger. The I1 and I3 outputs and the two-finger IB13 diode share the one array. P-tap islands lie along both inner edges of every double row, between the wires that cross there, so that the far end of every 25 um finger stays within the 15 um of a substrate tap.
- The I2 and IB2 tail array, the same with the 12.5 um by 1 um cascode, on the axis. Its cascodes take their gate strap from the IB13 trunk, and the IB2 trunk carries the gates of the I2 mirror and the drain of its reference cascode.
- The bias resistor RB13, laid flat along the bottom.
- Cx1 beside pair 1 and Cx3 beside pair 3, each a MIM plate of the library. Its metal 3 bottom plate runs on metal 3 to its input, so that its substrate capacitance loads the driven input; its metal 4 top plate rises over the bottom plate's contact strip and drops through a via3 onto the source node.

Every row's drains, sources and gates reach horizontal metal 2 straps above and below it on metal 1. Each net's straps are joined by one vertical metal 3 trunk in its own column, with via2 arrays where it crosses them: S1 and S3 run on their pair's straps and on one trunk each down to the cascode drains of their tail, S2 likewise on the axis. The INP and INN trunks, and the OUTP and OUTN trunks, are mirror images about the axis and of equal length. A p-tap strip lies under the outermost VSS strap of every row, so that every device lies within the 15 um of a substrate tap that Magic's rules ask (LU.2). A p-tap ring to VSS and an n-well ring to VDD close around the whole. The ports are labelled on their trunks on metal 3 (VSS on one of the two VSS trunks) and VDD on the n-well ring; the inner nets that the benches probe (S1, S2, S3, T1, T2, T3, VB13, X13, X2) carry a text on their trunks, so that a patched copy's extraction still names them.

The placement record lists every strap, trunk and via2 array with its current, width or cuts and derated limit. A row's strap carries what its fingers would carry at most, each finger taking its whole tail (the narrow outer finger takes I1 / Wu), held to the net's whole current; each VSS trunk is sized for the tails' and references' 3.45 mA. In the last build the most loaded entry was a tail row's VSS strap at 0.9996 of its limit, which its width is sized to. `tests/test_core.py` judges the record, counts every kind of finger against the parameter file, checks the ports, the mirror image of pairs 1 and 3 and the matched trunks, and runs both layout checks on the core; counts that admit no exact centroid (an odd inner pair, or A = 1 with an odd Wu) are still drawn, with one finger of each odd kind at the ends of the middle row, and the centroid check fails them.

The last `make core KIT=sky130` drew a block of 375.7 um by 299.9 um, 112 649 um2 (signoff's area figure), with 1426 MOS fingers (1054 pair and neutraliser fingers, 143 mirror and 143 cascode fingers in the tails, 86 dummies), 1 bias resistor and 2 MIM plates, 1429 devices in the extracted netlist, where the 10 um tail fingers had given 1856 MOS fingers in 375.2 um by 331.5 um. `make check-layout KIT=sky130` gave `centroid triplet_core PASS (worst 0.000 um, M1A/M1B, limit 0.005 um)` and `guard_ring triplet_core PASS (2 rings with one hole, 1427 device shapes inside, 348 tap strips apart)`.

`signoff run signoff/triplet_sky130.toml` extracts the core with capacitance only and runs every bench on it. Its last run ended in SIGNOFF PASS, with DRC (the KLayout deck and Magic's full rules), LVS and every binding row met at every corner and all seven faults caught: outer_ratio_one, inner_uncrossed, inner_uncrossed_expansion, tail_finger_lvs, tail_finger_current, tail_output_finger and ring_open. `signoff run signoff/triplet_sky130_rc.toml` judges the dc bench's rows on the RC netlist in CI. `make signoff-rc KIT=sky130` runs every row with RC outside CI. With the ramp of 300 steps it met every binding row with RC at every corner on this layout, the ramp rows among them (1.131 at ss_hot_low), where the 2000-step ramp had outrun 90 minutes at four corners on the former layout. `make offset-mc KIT=sky130` gives the offset sigma with the kit's per-bin mismatch library on the extracted core (1.854 mV at k = 7 against 2.0, on this layout). `doc/benches.md` ("The extracted core") puts the schematic, extracted and Monte Carlo figures side by side and shows where the layout costs margin. On this layout the layout took 0.5 to 1.7 dB of the tuning (13.04 dB at ff_hot_low with capacitance only, 11.89 dB with RC), and I2 at code 0 reads +1.29 % with capacitance only and +1.43 % with RC (both at ff_hot_low).

## Sign-off

Each library and block has its configuration in `signoff/`. It includes a locked copy of the specification (`*.limits.toml`), which you refresh with `make lock` and never edit. `signoff/pending` lists every figure, cell, check and fault that is not met or not built yet, and CI prints it. A release is cut only when it is empty.

`make test` keeps three known misses of the tests as strict expected failures, which its summary lists with their reasons (XFAIL). On the committed SG13G2 core the dc bench's 4 mV sweep puts the systematic offset 8.4 uV from a 1 mV sweep's, past the test's 5 uV (0.84 % of the row's 1 mV), while gm(0), the expansion and the odd fit stay within 2 % (`tests/test_benches.py`). On the same core gm(0) from the 4 mV sweep reads 0.19 % below the default code's +-5 mV sweep in 1 mV steps (8.705 against 8.721 mS at tt), past that test's 0.1 %. On the same core the I2 tail reads +9.64 % at code 0 at tt, past the study's 4 % (`signoff/pending`, tail2_error/schematic). Each fails CI the day it closes, so that it is taken off the list. The SKY130 resistor symbol's formula, which read the bias resistors 3 to 4 % above the kit's ngspice model, closed with the bias resistor of the present point (+1.2 %), and the SKY130 inner pair's 69 + 69 fingers, which no array centres, closed with the check of a SKY130 point at 70 + 70 (`doc/sizing.md`). Three misses closed with the sizing runs before: the un-crossed SG13G2 core now turns the static tuning negative, the study's band estimate of the SG13G2 core meets the ac bench at tt within 25 % (38.6 against 43.6 GHz), and the parameter files' I1, I3 and IB13 counts, no longer 125 + 125 + 2 and 105 + 105 + 2, keep the count rule of `tisane_tiles.layout.rows.common_centroid_counts` (136 + 136 + 2 and 116 + 116 + 2, `tests/test_parameters.py`).

### LVS on SG13G2

signoff's LVS check (Magic's extraction and Netgen) signs off both libraries, and only its `SIGNOFF PASS` counts. On SG13G2 the kit's own KLayout LVS deck runs beside it. `make klayout-lvs KIT=sg13g2` writes each built cell's netlist as the element lines that the deck reads (`build/sg13g2/klayout_lvs/CELL/CELL.cdl`), runs the deck's `run_lvs.py` with `--run_mode=deep` on the cell's GDS in a folder of its own, two cells at a time, and prints one line a cell. A cell passes only when the deck's cross-reference (`CELL.lvsdb`) matches every net, device and pin of the top cell and the deck's log says that the netlists match. A missing GDS or database, a deck that exits with an error, or a log that does not say so fails the cell, and the command ends with exit status 1. The deck merges parallel fingers, so a pair reads 3 devices. CI runs the command on the build that the tests leave. In its last run all 28 SG13G2 primitives passed in 59 s, pinned to 2 cores.

`.ci/run` installs what it uses, runs `make test`, runs the layout checks on both kits and the kit's KLayout LVS on SG13G2, netlists the core on both kits, lays out the SKY130 core, runs `signoff run` on the three core configurations at once (triplet_sky130, triplet_sky130_rc and triplet_sg13g2), and prints the pending list.

### CI time

CI must end within 60 minutes on 2 cores. The plan gives the two core configurations after extraction 40 minutes of it and `make test` 10. A configuration is counted as its runs times the time per run, over 2 cores.

The SKY130 core is signed off on its extracted netlist with capacitance only, and the dc bench's rows again on the RC netlist in `signoff/triplet_sky130_rc.toml`; `make signoff-rc KIT=sky130` runs every row with RC outside CI. By the plan's rule RC would be taken where the two core configurations count 40 minutes or less with it. They do not. The run folders of `make signoff-rc KIT=sky130` on this layout, with the ramp of 300 steps, were timed again with signoff's start-up file, one run to a core (one-off, not in the repository): with RC a dc run took 133.5 s on average, a ramp run 250.0 s (139 to 363 s), a two-tone run 289.1 s (188 to 472 s), the laser run 383.9 s, an ac run 8.5 s, a noise run 6.5 s and an offset sample 4.5 s, and RC extraction took 89 s. Counted as in the table below, with each fault's bench on its own RC netlist, triplet_sky130 would take 4396 s with RC, 73 minutes on 2 cores on its own, against 815 s with capacitance only.

The time per run below is the ngspice time of one run with a core of its own, on the layout of this commit (1426 MOS fingers). The SKY130 configurations ran with `signoff run signoff/triplet_sky130.toml` and `signoff run signoff/triplet_sky130_rc.toml`. Every run folder of triplet_sky130's benches was then run again with ngspice and signoff's start-up file, six at a time on six cores of their own, and timed (one-off script, not in the repository; 66 runs, none failed); the five dc folders were timed again, five at a time, after the top code's wide sweep became conditional, and so were the five dc folders of the RC run. The dc bench of triplet_sky130_rc is the RC run's dc bench, with the same deck, options and limits. The faults' run folders include the patched copies, which signoff removes, so each fault is counted at the time of the bench that it runs plus 4 s for its build (`make core`, timed) and the extraction time that signoff printed. DRC, LVS and extraction are the times that signoff printed. triplet_sg13g2 is counted at the wall time of its whole `signoff run`, pinned to one core (573 s), because it has no layout yet; that run swept the top code's wide sweep at every corner, which the conditional sweep now skips, so it counts high. The post scripts add 0.3 s a run.

| Configuration | Bench, step or fault | Runs | Time per run | Runs times time, on 2 cores |
|---|---|---|---|---|
| primitives_sky130, primitives_sg13g2 | DRC, LVS and extraction of 28 cells a kit, pair, mirror and MIM benches at 5 corners, 2 layout faults a kit | 2 | | in `make test` (below) |
| triplet_sky130 | DRC, LVS and extraction with capacitance only | 3 | 70 s, 24 s, 22 s | 58 s |
| triplet_sky130 | dc, 5 corners | 5 | 17.8 s | 44 s |
| triplet_sky130 | ramp, 5 corners | 5 | 6.8 s | 17 s |
| triplet_sky130 | ac, 5 corners | 5 | 2.5 s | 6 s |
| triplet_sky130 | twotone, codes 0 and 7, 5 corners | 5 | 65.9 s | 165 s |
| triplet_sky130 | laser, tt | 1 | 73.9 s | 37 s |
| triplet_sky130 | noise, 5 corners | 5 | 2.9 s | 7 s |
| triplet_sky130 | offset, 40 samples at tt | 40 | 2.4 s | 48 s |
| triplet_sky130 | faults outer_ratio_one, inner_uncrossed_expansion, tail_finger_current and tail_output_finger (each build, extraction, dc at 5 corners) | 4 x (1 + 5) | 26 s + 17.8 s | 4 x 58 s |
| triplet_sky130 | fault inner_uncrossed (build, extraction, twotone at 5 corners) | 1 + 5 | 26 s + 65.9 s | 178 s |
| triplet_sky130 | fault tail_finger_lvs (build, lvs) | 1 | 4 s + 24 s | 14 s |
| triplet_sky130 | fault ring_open (build, `make check-layout` on the patched and on a clean copy) | 1 | 4 s + 2 x 6.8 s | 9 s |
| triplet_sky130_rc | DRC, LVS and RC extraction | 3 | 64 s, 26 s, 106 s | 98 s |
| triplet_sky130_rc | dc with RC, 5 corners | 5 | 133.5 s | 334 s |
| triplet_sg13g2 | every bench and its 3 faults at schematic level | 1 | 573 s | 287 s |

Counted this way, triplet_sky130 takes 815 s and triplet_sg13g2 287 s: 1102 s, 18.4 minutes for the two core configurations against their 40. triplet_sky130_rc adds 432 s, which brings the three to 1534 s, 25.6 minutes, and `make test` (below) about 5.5 minutes more. The ramp runs over +-60 mV in 300 steps since the RC ramp rows were taken up (`doc/benches.md`, "Benches"); its five run folders with capacitance only, rewritten to the new ramp and timed one at a time on one core (one-off), took 6.55 to 7.05 s a run against 31.4 s for the 2000-step ramp, and the SG13G2 run of `signoff run` above still ran the old ramp, so it counts high. The 25 um tail fingers took the C-extracted core from 1856 to 1426 MOS fingers, and its runs got faster with it: the two-tone runs from 103.6 to 65.9 s, the dc runs from 33.0 to 17.8 s and the offset samples from 5.0 to 2.4 s. The dc runs with RC read 59.5 to 250.8 s over the corners (ss_cold_low the slowest), against 177.8 s a run on the former layout. They depend on the extraction as well as on the layout: the ff_cold_high folder took 82 s on one RC extraction of this layout and 193 s on another, with the same deck, because the second took dynamic gmin stepping 36 times against 4 (one-off runs, "The I2 tail at code 0" in `doc/benches.md`).

One setting moved the RC count: the RC configurations take branch currents as converged within 100 pA (`abstol=1e-10`) in place of 1 pA. Without it the dc runs with RC took 247 to 710 s a run on the former layout (1972 s for the five), with dynamic gmin stepping at most points of the +-200 mV sweep at the cold corners; the figures did not move (`doc/benches.md`, "The extracted core").

`make test` runs its files as two pytest processes at once, one per core, each line of their output prefixed with its group (`[first]`, `[second]`), and fails when either group fails, collects nothing or crashes. The first group holds the two primitive sign-offs, the start-up benches and the other slow files that the Makefile names; the second runs every other file, so a new test file falls into it. A run of `make test` in a clean clone of this commit, pinned to 2 cores with `taskset -c 0,1` and an empty HOME while other jobs ran on the other cores, took 328 s (935 passed, 3 expected failures); before this issue two such runs took 450 and 491 s (823 passed), against 625 s for one pytest process in the same conditions. Tests that run two workers of their own now share the cores, so the saving is less than half.

A `.ci/run` of commit 36003bc, on a clean clone with an empty HOME and pinned to 2 cores with `taskset -c 0,1 .ci/run`, took 2350 s (39.2 minutes) of wall time, with `make test` at about 305 s (998 passed, 3 expected failures) and the three core configurations, run at once on the same 2 cores, at 1975 s (triplet_sky130), 1242 s (triplet_sky130_rc) and 1038 s (triplet_sg13g2). The run before the 25 um tail fingers took 3078 s.
