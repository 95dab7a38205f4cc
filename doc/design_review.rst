Design review table
===================

The triplet core and its primitives are built to the plan "tisane-tiles
architecture". The plan was checked in "Design review of the architecture",
which reports ten findings, two more from a second reading, four from a
third review of the cascode tails, the input capacitors and the margins,
five from a fourth review of the core layout and the CI budget after
extraction, and six from a fifth review of the I2 mirror, the tail fingers,
the SG13G2 extractor and the matched wiring. This
table gives each finding as a failing case, with its severity, the fix in the
plan and the test or run that covers it.

Only these parts of the plan exist today:

* the SKY130 kit adapter, which calls Magic's device generator, and the
  SG13G2 kit adapter, which calls the kit's SG13_dev PCells in KLayout
* placement and wiring in klayout.db
* the primitives on both kits (the ratioed differential pair, the simple and
  cascode current mirrors, the guard rings and the MIM capacitor, at three
  sizes each), with the centroid and guard ring checks and the kit's KLayout
  LVS on SG13G2 (``make klayout-lvs KIT=sg13g2``)
* the sizing study of the core on both kits (``make sizing KIT=sky130`` and
  ``make sizing KIT=sg13g2``), its parameter files ``design/triplet_KIT.toml``
  and its guide ``doc/sizing.md``
* the xschem schematics of the core on both kits, with cascode tails and the
  input capacitors Cx, and of the primitives on both kits, netlisted by
  ``make netlists KIT=...``
* the start-up bench of the tail bias, run at every corner of both kits by
  ``tests/test_startup.py``
* the dc, ramp, ac, offset, twotone and laser benches, judged on the
  extracted SKY130 core by ``signoff run signoff/triplet_sky130.toml`` and at
  schematic level by ``signoff run signoff/triplet_sg13g2.toml`` in CI
  (guide: ``doc/benches.md``), and the faults outer_ratio_one and
  inner_uncrossed
* the noise bench, printed by signoff at every corner as the stretch row
  input_noise and checked against a hand estimate by ``tests/test_noise.py``
* the search over the eight I2 codes and the laser trim, ``make codes
  KIT=...`` (report: ``doc/codes.md``)
* the corner crossings of the dc and ac benches, ``make crossings KIT=...``
  (tables in ``doc/benches.md``)

The SKY130 core is laid out (``make core KIT=sky130``) and judged on its
extracted netlist; the SG13G2 core has no layout yet, so its rows are judged
on the schematic only. A row whose test or run is not built yet, or that misses,
names its key in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 24 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Pending key
   * - 1
     - With the SKY130 starting sizes, 40 Monte Carlo samples of the pairs
       alone give an offset sigma of about 4 mV, twice the 2.0 mV row. The
       subthreshold-offset (voff) term outweighs the threshold term, and 1 %
       of I1 against I3 adds 1.7 mV.
     - high
     - Offset is the first constraint of the sizing study. The narrow halves
       (M1B, M3A) and the inner pair are enlarged, both mismatch terms enter
       the budget, and the target is 1.6 mV. Each finger group is its own
       instance, so that the SG13G2 mismatch model averages as the layout
       does.
     - Built: the pair's netlist has one instance for each unit finger, and
       the pair is signed off for DRC and LVS in CI. The offset budget of the
       sizing study, with both SKY130 terms and its 40-sample Monte Carlo of
       the pairs, is made by ``make sizing KIT=sky130`` and tabled in
       ``doc/sizing.md``. ``tests/test_sizing_study.py`` compares its
       arithmetic with a hand calculation. The offset bench runs 40 mismatch
       samples at tt in CI on both kits, at the default code and at k = 7.
       On SKY130 signoff draws the threshold term only. Run: ``signoff run
       signoff/triplet_sky130.toml`` on the extracted core, 0.424 mV, and
       ``make offset-mc KIT=sky130`` on the same extracted core with the
       per-bin library, 0.884 mV at the default code over 40 samples
       (``doc/benches.md``, "The extracted core").
     - ``triplet_sg13g2:spec:offset_sigma`` (no layout)
   * - 2
     - With a one-finger reference diode, a lost I1 output finger moves
       I1 + I3 by only 2.5 %. That is inside the 5 % window, and a lower
       current cannot fail the supply maximum, so the fault passes.
     - high
     - Every reference diode has at least two unit fingers. One fault removes
       a diode finger, which doubles I1 and I3. A second fault removes one I1
       output finger and must fail offset_systematic.
     - Faults tail_finger_lvs, tail_finger_current and tail_output_finger.
       Not built yet, because they patch the layout. Both reference diodes
       have two fingers in the schematic.
     - ``fault:tail_finger_lvs``, ``fault:tail_finger_current``
   * - 3
     - At ss_hot_low the SKY130 starting sizes give gm(0) of 4.95 mS, under
       the 5.0 mS row. The tails at k = 7 need 3.8 mA against a budget of
       3.7 mA.
     - high
     - A new SKY130 point (Wu about 160 um, W2 about 120 um, I1 about
       1.45 mA, I2 about 0.4 mA) gives about 6.2 mS and an expansion of about
       1.12 at ss_hot_low with 3.7 mA of tails. Sizing starts at 125 C.
     - Run: ``make sizing KIT=sky130``, whose tables in ``doc/sizing.md`` give
       gm(0), expansion and supply at the five corners with ideal tails, from
       the fitted curves and from direct ngspice sweeps. The dc bench holds
       gm_zero and supply_current at the five corners on both kits in CI, with
       the cascode tails (worst 7.00 mS and 3.41 mA on SKY130, 6.82 mS and
       3.04 mA on SG13G2, signoff runs).
     - ``triplet_sg13g2:spec:gm_zero`` and ``supply_current`` (no layout)
   * - 4
     - The first SG13G2 targets were wrong. The stated point gives 10.1 mS,
       an expansion of 1.064 and 5.8 dB of tuning at tt. Wider devices reach
       the expansion, but gate-drain feedthrough then ends the gm band between
       1.8 and 2.5 GHz.
     - high
     - The targets are corrected, with W2 at least Wu. Two cross-coupled
       neutralising devices cancel the net feedthrough. The sizing study finds
       a point that meets every row or reports the best one.
     - Run: ``make sizing KIT=sg13g2``, which sizes the core and the
       neutralising devices and prints the net gate-drain feedthrough at tt
       with and without them (``doc/sizing.md``). The ac bench judges the band in CI,
       and ``make variants KIT=...`` runs it with and without the
       neutralisers (``doc/benches.md``). With the cascode tails and Cx the
       band is met at schematic level on both kits (worst 1.89 GHz on SKY130
       against 1.0 GHz, 3.40 GHz on SG13G2 against 2.5 GHz, signoff runs).
     - ``triplet_sg13g2:spec:gm_bandwidth`` (no layout)
   * - 5
     - With the SG13G2 input common mode at 0.65 V, the source nodes sit only
       0.09 to 0.13 V above VSS at ss_cold_low, and a 1.5 mA tail mirror runs
       14 to 27 % low.
     - high
     - The SG13G2 input common mode is 0.8 V. In both kits the source nodes
       must stay at least 0.15 V above VSS at Vin = 0 and +-40 mV.
     - Run: ``make sizing KIT=sg13g2`` and ``make sizing KIT=sky130`` hold the
       source nodes to 0.15 V at every corner and code and check the tail
       mirrors at each corner's lowest source voltage (``doc/sizing.md``).
       The dc bench prints source_min_v and judges both tail rows at every
       corner in CI. With the cascode tails the worst errors of I1 + I3 and
       of I2 are -1.11 % and -0.49 % on SKY130 and +2.04 % and +1.37 % on
       SG13G2 (signoff runs).
     - ``triplet_sg13g2:spec:tail13_error`` and ``tail2_error`` (no layout)
   * - 6
     - At a large input (+500 mV) the source nodes sit 0.11 to 0.21 V higher
       than at zero input. A tail measured there passes even if it falls into
       triode near the edge of the expansion region.
     - medium
     - Each tail is measured at Vin = -40, 0 and +40 mV with the other
       reference off, and the error of largest magnitude is judged.
     - Rows tail13_error and tail2_error of the dc bench, and
       ``tests/test_post.py``, which tests the worst-of-three pick in both
       orders. I2 is the drop in output current when IB2 is turned off, and
       I1 + I3 is the current left with IB2 off, because the I2 cascodes take
       their bias from the IB13 branch (finding 22, ``doc/benches.md``).
     - none
   * - 7
     - A two-tone transient of the bare SKY130 core takes about 80 s and a
       model load about 13 s. The 70 transients of the first plan cost about
       93 CPU-minutes for each kit, past the 60-minute limit on 2 cores.
     - high
     - Tuning uses two codes and a 200 ns window. The laser row runs at tt
       with the stored best code, each fault is rerun with the fewest runs
       that show it, and the primitive libraries are signed off once. The
       budget is counted as runs times measured time per run.
     - CI time table in the README, renewed by every change that adds runs.
     - none
   * - 8
     - At tt, gm(0) falls from 9.6 mS at k = 0 to 3.2 mS at k = 7, so a gm row
       over all codes cannot hold. Over the codes that keep 5 mS, IMD3 moves
       only 6.9 dB.
     - medium
     - gm_zero is judged at the default code, which is the operating point.
       gm at k = 7 is printed as the stretch row gm_zero_top_code, so the gap
       stays in view.
     - Run: ``make sizing KIT=sky130`` and ``make sizing KIT=sg13g2`` table
       gm(0) at every code and corner (``doc/sizing.md``). The dc bench prints
       gm0 at every code, and signoff prints the stretch row gm_zero_top_code
       (worst 3.83 mS on SKY130 and 3.72 mS on SG13G2, both at ff_hot_low,
       which miss; the wider I2 span that the tuning needs costs gm at
       k = 7).
     - none
   * - 9
     - A 50 fF load behind a 0 V ammeter to an ideal source carries no
       current. A .noise analysis at a pinned output returns 0/0.
     - low
     - The load capacitor is dropped from the operating conditions. The noise
       bench turns the output current into a voltage with a current-controlled
       voltage source.
     - Built: the noise bench turns i(vap) - i(van) into a voltage with two
       current-controlled voltage sources and refers its noise to the source
       at 700 MHz. ``tests/test_noise.py`` runs it at tt on both kits and
       compares it with 4kT gamma times the summed channel gm of the pair
       devices over gm(0) squared. signoff prints the figure at every corner
       as the stretch row input_noise.
     - none
   * - 10
     - At the pins, the SKY130 gm leaves the +-3 dB band at 5.4 GHz by a rise
       from feedthrough. Referred to the source, the response is flat to
       20 GHz.
     - low
     - The neutralising devices of finding 4 remove the feedthrough. A rise
       past +3 dB still ends the band, as a fall does.
     - ac bench, whose band ends by a rise or a fall.
       ``tests/test_post.py`` checks the edge against a hand calculation on an
       ideal transconductor with a known feedthrough capacitor.
     - ``triplet_sg13g2:spec:gm_bandwidth`` (no layout)

Second review of the plan
-------------------------

A second review adds two cases against the plan. Both were found by reading the plan,
and nothing was simulated. Each case gives the rule that the part must follow
when it is built.

.. list-table::
   :header-rows: 1
   :widths: 40 36 10 14

   * - Failing case
     - Rule
     - Status
     - Pending key
   * - The plan ("tisane-tiles architecture", section Benches) places the
       third-order products of the 700 and 705 MHz tones at 692.5 and
       707.5 MHz. They lie at 2 x 700 - 705 = 695 MHz and
       2 x 705 - 700 = 710 MHz, which are bins 139 and 142 of the 200 ns
       window (5 MHz bins). Read at 692.5 and 707.5 MHz, the post script
       picks up tone leakage, or after rounding bins 138 and 142. Bin 138
       (690 MHz) holds a fifth-order product, so IMD3 reads up to 6 dB low.
     - The two-tone bench and the laser bench both read the products at 695
       and 710 MHz (bins 139 and 142). The post script is tested on a
       synthetic cubic with a known IMD3.
     - Built: ``tests/test_post_twotone.py`` feeds the post script synthetic
       cubics of both signs, products of unequal size in both orders and
       damaged records. ``tests/test_benches.py`` compares the bench at
       7.00 and 7.05 MHz with the dc bench's odd fit, and the laser bench
       behind an ideal core with a hand number. signoff judges the tuning row
       at every corner in CI.
     - ``triplet_sg13g2:spec:tuning`` (no layout)
   * - Offset is judged only at the default code k = 3, but the input-referred
       offset grows at high I2 codes. In the first sizes gm(0) falls from
       about 5.5 mS at k = 3 to about 3.2 mS at k = 7. The I1 against I3 part
       of the offset therefore grows by about 1.7 times, and the share of the
       inner pair grows more.
     - The offset bench and the dc bench measure offset_mv at k = 7 as well,
       against the same limits, and print the default-code value beside it.
       The sizing study budgets the offset at k = 7.
     - The sizing study's budget at k = 7 is built (``make sizing``,
       ``doc/sizing.md``). The dc bench judges offset_systematic_top_code and
       the offset bench offset_sigma_top_code in CI on both kits. On the
       extracted SKY130 core signoff reads 0.871 mV at k = 7 and the per-bin
       Monte Carlo (``make offset-mc KIT=sky130``) 1.890 mV, under the row
       with 5.5 % of margin.
     - ``triplet_sg13g2:spec:offset_sigma_top_code`` (no layout)

Third review of the plan
------------------------

The third review worked the cascode tails, the input capacitors and the
schematic-level margins with the kits' models in small decks. Each row names
the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 24 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Pending key
   * - 13
     - On SG13G2 no input common mode met the tail headroom with the outputs
       at VDD - 0.4 V. At VCM = 0.9 V the source node sat 0.07 to 0.15 V
       short of the margin at ss_cold_low, and at VCM = 0.95 V the pairs kept
       less drain-source voltage than their saturation voltage at ff_hot_low.
     - high
     - The sizing study chooses the input common mode and the output voltage
       inside their windows, against the tails' need at ss_cold_low and the
       pairs' saturation at every corner.
     - Run: ``make sizing KIT=sg13g2`` walks the common-mode window in 50 mV
       steps and chose 0.85 V with the outputs at VDD - 0.2 V; its tables in
       ``doc/sizing.md`` give each tail's need and the source nodes' and the
       pairs' margins. The dc bench prints source_min_v and judges both tail
       rows at every corner in CI. ``make crossings KIT=...`` runs the dc and
       ac benches on the 27-point grid and at the passives' extremes, outside
       CI, and every point meets those rows (``doc/benches.md``).
     - none
   * - 14
     - On SKY130 cascode tails alone could not reach the band budget, and too
       large a Cx over-compensates and ends the band by a fall.
     - medium
     - Cx is part of the design on both kits, the kits' MIM capacitor, held at
       least 1.25 times below the Cx at which a corner's band ends short by a
       fall.
     - Run: ``make sizing`` models C_S and Cx at every corner and chooses Cx
       (SKY130 4.19 pF against an edge of 5.29 pF; SG13G2 1.71 pF against 2.14 pF). The ac
       bench judges the band at every corner in CI (worst SKY130 1.89 GHz,
       SG13G2 3.40 GHz, signoff runs), and ``tests/test_sizing_models.py``
       compares the study's band estimate with the ac bench at tt within
       25 % on both kits.
     - ``triplet_sg13g2:spec:gm_bandwidth`` (no layout)
   * - 15
     - The 12 dB tuning budget was out of reach with the first I2 span, and a
       wider span lowers gm at k = 7, which raises the offset there.
     - medium
     - The search holds a static tuning of 13 dB, and the candidates are run
       on the two-tone bench at every corner before one is chosen. The offset
       budget at k = 7 is closed at the chosen span.
     - Run: ``make sizing`` (candidates on the benches, offset budget and
       40-sample Monte Carlo at k = 7 in ``doc/sizing.md``). The two-tone
       bench judges the tuning row at every corner in CI (worst SKY130
       12.51 dB on the extracted core, signoff run, and 11.44 dB with RC,
       ``make signoff-rc``; SG13G2 13.89 dB at schematic level), and the
       offset bench the offset rows at k = 7.
     - ``triplet_sg13g2:spec:tuning``, ``offset_sigma_top_code`` (no
       layout)
   * - 16
     - Nominal tails of 3.67 mA at k = 7 with a +4 % tail error exceed the
       3.7 mA tails line, and with IB13 the 3.8 mA supply line.
     - low
     - Nominal tails at k = 7 are held to 3.55 mA or less.
     - Run: ``make sizing`` holds the tails at k = 7 as a target (SKY130
       3.36 mA, SG13G2 2.91 mA). The dc bench judges supply_current at every
       corner in CI (worst SKY130 3.41 mA, SG13G2 3.04 mA).
     - ``triplet_sg13g2:spec:supply_current`` (no layout)
   * - 17
     - With 125 + 125 + 2 fingers, the I1, I3 and IB13 diode array has no
       finger position at its centroid, so the clean core would fail the
       centroid check by about 36 nm against 5 nm. SG13G2 (105 + 105 + 2) is
       the same.
     - high
     - Finger counts that allow an exact common centroid (126 + 126 + 2, or a
       centre dummy in an array of odd rows and columns).
     - ``tests/test_layout.py``: the count rule refuses 125 + 125 + 2 and
       105 + 105 + 2 and takes 126 + 126 + 2. The sizing study walks I1 in
       steps of four 10 uA fingers and refuses a count without an exact
       centroid (``tests/test_sizing_tails.py``), and its runs gave
       136 + 136 + 2 on SKY130 and 116 + 116 + 2 on SG13G2, which
       ``tests/test_parameters.py`` holds. The study now holds W2 and the
       neutralisers to even counts too, and the same test holds both inner
       pairs (70 + 70 on SKY130, from ``make sizing KIT=sky130 POINT=...``,
       the check of one given point). Run: ``make check-layout KIT=sky130``
       (in CI) on the SKY130 core: ``centroid triplet_core PASS (worst 0.000
       um, M1A/M1B, limit 0.005 um)`` over the eight matched sets that the core
       declares, the I1 and I3 outputs with the IB13 diode among them;
       ``tests/test_core.py`` runs the same check and fails a core drawn with
       69 + 69 inner fingers. The SG13G2 core is not laid out yet.
     - ``triplet_sg13g2:*`` (no layout)
   * - 18
     - tail_output_finger is caught at two corners of five only, by 19 to
       25 %, on offset_systematic at the default code.
     - medium
     - The fault must fail offset_systematic_top_code, where it reads 1.52 to
       2.23 mV at every corner.
     - Run: ``signoff run signoff/triplet_sky130.toml`` (SIGNOFF PASS, 7 of
       7 faults caught), on the layout with 25 um tail fingers. Its fault
       tail_output_finger, one column of the I1 output left out of the
       layout (55 fingers against I3's 56), reads offset_systematic_top_code
       at 3.55 to 5.04 mV over the five corners, so it fails at every corner;
       at ss_hot_low the offset lies past the +-5 mV sweep and is read from
       the top code's +-50 mV sweep, which the dc bench gained for it. The
       hand number at tt, 7/9 x 24.29 uA over gm at k = 7 (4.593 mS), is
       4.11 mV, and the run read 4.094 mV. The same run's fault
       tail_finger_current, the tail_finger_lvs patch through the dc bench,
       reads tail13_error at +98.6 to +99.5 %. The SG13G2 core is not laid out
       yet.
     - ``fault:tail_finger_current`` (SG13G2, no layout)
   * - 19
     - Wider fingers do not shrink the RC network, so CI signs off with
       capacitance only, which reads zero for the tails' source wiring that
       moves the offset at k = 7 by 1 mV at ss_hot_low.
     - medium
     - The dc bench's rows are signed off on the RC netlist as a
       configuration of their own, and ``make signoff-rc`` runs every row with
       RC outside CI.
     - Run: ``signoff run signoff/triplet_sky130_rc.toml`` (in CI), the dc
       bench on the RC netlist of the SKY130 core, SIGNOFF PASS: the
       systematic offset reads -0.095 mV at the default code and -0.151 mV at
       k = 7 (ss_cold_low), where capacitance only reads below 1e-6 mV, and
       I1 + I3 reads 0.74 % high at ss_cold_low (``doc/benches.md``, "The
       extracted core"), on the layout with 25 um tail fingers. Run:
       ``make signoff-rc KIT=sky130`` (outside CI) with the ramp of 300
       steps, on the same layout: every binding row met with RC at every
       corner, the ramp rows at 1.131 (ss_hot_low), the tuning at 11.89 dB
       (ff_hot_low) and the band at 2.00 GHz (ss_hot_low); each RC ramp run
       took 139 to 363 s (``doc/benches.md``, "The extracted core"). On the
       former layout the 2000-step ramp outran 90 minutes at four corners.
       The SG13G2 core is not laid out yet.
     - ``triplet_sg13g2:*`` (no layout)
   * - 20
     - The kits' current limits hold for 90 C, while the specification runs
       to 125 C, and SKY130 gives no limit for li1 and licon.
     - medium
     - Limits derated to 125 C by Black's equation, layers without a kit
       limit listed as unchecked.
     - ``tests/test_straps.py``: the derating against the hand calculation
       (0.2825), one strap just past its derated limit fails, and each kit
       names its unchecked layers (licon and li on SKY130, Cont on SG13G2).
       ``tests/test_primitives.py`` judges a large cascode mirror's record,
       whose SG13G2 T jumper was widened to meet its derated limit and whose
       SKY130 rail lands on the ring with two cuts a side.
       ``tests/test_core.py`` judges the SKY130 core's record: every strap,
       trunk and via2 array within its derated limit, the most loaded a tail
       row's VSS strap at 0.999, and each VSS trunk sized for the 3.40 mA of
       the tails and references. The SG13G2 core is not laid out yet.
     - ``triplet_sg13g2:*`` (no layout)
   * - 21
     - The guard ring check merged the metal over the tap into the ring, so a
       strap tied to the ring on two sides gave it two holes.
     - low
     - The check takes each ring's tap diffusion alone.
     - ``tests/test_checks.py``: a strap tied to the ring on two sides
       passes, a tap strip is not taken for a ring, and a tap gap that metal
       closes fails. The fault ring_open fails the check on both primitive
       libraries (signoff runs). Run: ``make check-layout KIT=sky130`` (in CI)
       on the SKY130 core: ``guard_ring triplet_core PASS (2 rings with one
       hole, 1858 device shapes inside, 28 tap strips apart)``, the p-tap
       strips under the rows' VSS straps left aside as strips. The fault
       ring_open of ``signoff/triplet_sky130.toml`` opens every ring, the
       core's own among them, and ``make check-layout`` then reports
       ``guard_ring triplet_core FAIL`` (signoff run, 7 of 7 faults caught).
     - ``fault:ring_open`` (SG13G2, no layout)
   * - 22
     - A code-independent I2 cascode bias can only come from the IB13
       branch, and then the dc bench's tail readings break: IB13 off also
       removes the I2 cascode's bias (I2 reads -100 %), the I1 + I3 reading
       with IB2 off keeps part of I2, and the start-up bench's IB13 sweep
       leaves IB2 no path.
     - high
     - The I2 cascodes (MR2, MC2) take their gate from the IB13 pin, RB2 goes,
       I2 is read as the drop with IB2 off and I1 + I3 as the current left
       with IB2 off, and the start-up bench sweeps IB13 with IB2 scaled along.
     - ``tests/test_post.py``: both readings against a hand-made record, and
       a record with a missing file or column fails. ``tests/test_startup.py``
       (in CI) runs the new start-up bench at every corner of both kits.
       ``tests/test_benches.py`` holds the committed I2 tail within 4 % at
       every code at tt. Run: ``make sizing KIT=sky130 POINT=...``: the
       SKY130 I2 error within 1.15 % at every code and corner at schematic
       level (ss_hot_low, code 0), I1 + I3 within 0.57 %. Run:
       ``signoff run signoff/triplet_sky130.toml`` and
       ``signoff run signoff/triplet_sky130_rc.toml``: both SIGNOFF PASS
       on the 25 um tails, I2 at code 0 +1.29 % with capacitance only and
       +1.43 % with RC (both ff_hot_low); at ff_cold_high on the RC netlist
       +0.169 % with signoff's start-up file and +0.149 % without it, in a
       one-off run of that run folder (``doc/benches.md``, "The I2 tail at
       code 0"). On SG13G2
       the row still misses at schematic level, +9.64 % at code 0 at tt,
       because its mirror finger at 1.4 uA sits at a gate voltage of 0.05 to
       0.23 V (``doc/sizing.md``, "Results", with three attempts).
     - ``triplet_sg13g2:spec:tail2_error/schematic``
   * - 23
     - Raising I2,min until the I2 branch's own IR drop suffices costs 3.5 dB
       of tuning on SG13G2 and 2.2 dB on SKY130.
     - high
     - That option is out of the plan. I2,min stays at 5 uA (SKY130) and
       35 uA (SG13G2).
     - Run: the two ``make sizing ... POINT=...`` checks keep I2,min and hold
       the tuning at 700 MHz at schematic level at every corner, 13.88 dB on
       SKY130 and 13.77 dB on SG13G2 (worst corner), against the 12 dB
       budget. Run: ``signoff run signoff/triplet_sky130.toml``: 13.04 dB at
       ff_hot_low on the C-extracted core (13.04 to 13.91 dB over the
       corners).
     - none
   * - 24
     - Lumped SG13G2 pair fingers written as one instance with m would draw
       their length and width errors once, and overstate the mismatch of M1B
       by about two.
     - high
     - m stands only on the tails at L = 4 um and the held-off neutralisers;
       the pair fingers stay one instance each.
     - ``tests/test_schematics.py`` holds the SG13G2 netlist's pair fingers
       to one instance each and lets only the tails and neutralisers repeat
       by m. The extractor that must keep the rule, and its 40-sample
       Monte Carlo of one pair, are not built yet.
     - ``extract:sg13g2_rc``
   * - 25
     - Bounding the extractor's lumping by a finger's own resistance lets 1
       to 2 ohm segments be lumped, three to seven times the 0.3 ohm that
       moves the offset at k = 7 by 1 mV.
     - high
     - The bound is the segment's resistance times the current it gathers,
       under 10 uV, compared on the whole tail array with a 0.3 ohm case.
     - Not built yet: the SG13G2 extractor comes with the SG13G2 core's
       layout.
     - ``extract:sg13g2_rc``
   * - 26
     - With the unit current following the finger width, the references cap
       the tail finger near 25 um; there the SKY130 tails drop from 680 to
       about 272 extracted devices.
     - medium
     - The cap is stated, and the RC-or-C rule applies on SG13G2 as on
       SKY130.
     - Run: the two ``make sizing ... POINT=...`` checks size the tails at
       25 um by 4 um (SKY130 56 + 56 + 2 and 27 + 2 fingers at 24.29 uA,
       SG13G2 48 + 48 + 2 and 25 + 2 at 24.17 uA), with the references at
       95.6 and 95.9 uA at k = 7 and every matched set's gate area kept.
       Run: ``make core KIT=sky130``: the core falls from 1856 to 1426 MOS
       fingers (286 tail fingers against 680) and from 1860 to 1429
       extracted devices. The CI count in the README ("CI time") is renewed
       from the runs on the 25 um tails: triplet_sky130 877 s, triplet_sg13g2
       287 s and triplet_sky130_rc 432 s on 2 cores, 26.6 minutes for the
       three against the two core configurations' 40; with the ramp of 300
       steps that followed, triplet_sky130 counts 815 s and the three 25.6
       minutes.
     - none
   * - 27
     - Pairs 1 and 3 are mirror images as devices but not as wiring: every
       SKY130 row has one strap order, so INN and OUTN always lie beside a
       VSS strap (333 against 204 fF, 328 against 175 fF), and the second
       order products at tt rose to -64.5 dBc.
     - medium
     - Matched nets see matched wiring within 5 %, the two-tone bench prints
       imd2_dbc, and the stretch row even_order holds it to -80 dBc.
     - Not built yet: the re-layout with matched wiring, the imbalance
       script and imd2_dbc. The extracted SKY130 core fails the row (figures
       in its pending row).
     - ``stretch:triplet_sky130:even_order``,
       ``stretch:triplet_sg13g2:even_order``

The review did not work the cascode bias over corners or its start-up.
``tests/test_startup.py`` ramps VDD and both references from zero at every
corner of both kits, solves the operating point from every bias node near
0 V and near VDD, and sweeps each reference up and down. It finds one state
at every corner.
