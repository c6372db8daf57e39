Design review table
===================

This is the pump's own table of the findings against the plan. For each finding it gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. So far the project has built the layout library's device generation and its mirror, differential pair, switch, guard-ring and capacitor-array cells, with the C(V) tables of the arrays' MOS parts, the first part of the pump's sizing (``doc/sizing.md``), and the ring's stage at schematic level (``doc/ring.md``). Seven benches run, the input pair's source voltage of finding M8 and the five capacitor arrays' capacitance and the ring with the rectifier as its load, and a rule of our own checks capm.10, which signoff cannot see. For every other finding the last column names what we still have to build.

Serious findings
----------------

These are items 1 to 11 of the Design review of the pump plan.

.. list-table:: Design review of the pump plan, serious findings
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -20 C, VIN 0.45 V and 5 uA, an output switch gated by the other flying node runs out of drive while its node is still well above VOUT. No width delivers the 0.31 pC per packet the load needs, so VOUT collapses while the linear model still shows headroom.
     - serious
     - Each output switch's gate is driven from the complementary boosted phase, referenced as item 11 describes. The sizing model carries the switch cut-off.
     - The sizing's packet model reproduces the failing case (``tests/test_sizing_model.py``): from 5 to 160 um the switch delivers 0.155 to 0.267 pC, and at 20 um the model's 0.200 pC agrees with ngspice's 0.210 pC. The design point's output switches are gated as the fix says. The droop bench of the rectifier core and the output row at ss_cold, 0.45 V are not built yet.
   * - 2
     - At VIN 0.6 V and 85 C a varactor with its well on the boosted phase pulls the well to -0.6 V, and the well diode conducts about 117 uA that neither the model nor extraction shows. Turned the other way round, the varactor loses most of its capacitance and the output row fails at ss_cold.
     - serious
     - Flying capacitors are pfet_01v8_lvt in inversion with well, source and drain on the flying node, under a MIM. No n-well or n+ diffusion in the substrate sits on a node that goes below ground, and a project goal holds ``junction_v`` at or above -0.3 V.
     - The capacitor array refuses a MOS part whose n-well or diffusion would sit on a net that the schematic marks as going below ground, and the flying-capacitor array ``caparray_plvt_w5_l5_c8x8`` has its pfet's well, source and drain on X with the phase on the gate (``tests/test_caparray.py``). ``junction_v`` from the regulation and start-up benches, and a unit test of the net list it reads, are not built yet.
   * - 3
     - Halving one of the 16 charge-path capacitors raises R_SSL by about 6%. Only at ss_cold, 0.45 V and 5 uA does this reach VOUT, and there it moves VOUT to about 0.926 V, still inside the output row.
     - serious
     - The sizing code predicts the fault's shift at that corner before the fault runs, and the margin there comes from mismatch and model error rather than from the fault. We do not weaken the design to catch it, and a missed fault goes on the pending list with both figures.
     - The sizing predicts the shift at the design point before the fault runs (``design/pump.toml``, ``doc/sizing.md``), and ``tests/test_sizing_point.py`` compares it with the slow-switching estimate. The margin comes from ``design/margin.toml``, the model's error against ngspice and the mismatch spread. The ``half_flying_cap`` fault's own run is not built yet.
   * - 4
     - Under ``swapped_amplifier`` at ss_cold, 0.45 V and 5 uA the ring stops and VOUT falls toward 0 V, so a window counted in ring periods has no value and the run is void. The correct pump meets the same gap at no load, where packets can be 0.6 ms apart.
     - serious
     - Every steady-state figure is a minimum, maximum or mean over a fixed window of simulated time after a fixed settling time, both long enough for the slowest no-load case. A start-up that never reaches 0.9 V reports a time above the limit.
     - A measurement test that feeds in a stopped ring and expects a failing figure, and the ``swapped_amplifier`` fault (not built yet).
   * - 5
     - A two-diode clamp small enough to leak 20 nA at 1.08 V, ff, 85 C sinks only about 1 uA at 1.8 V, ss, -20 C, while the pump at full speed pushes up to 3.4 uA. VOUT settles near 2 V, above the 1.98 V device limit, and a stack sized to hold 1.8 V leaks too much for the no-load row.
     - serious
     - An overvoltage detector lifts VDL above VIN once VOUT passes about 1.2 V and overrides the amplifier, so the ring stops even with the amplifier's inputs swapped. The forward diodes stay for fast overshoot, with 50 nA of leakage in the budget.
     - Line-step bench, the ``stress_v`` goal and the ``swapped_amplifier`` fault (not built yet).
   * - 6
     - The locked file first held seven corners and 30 samples. That makes 142 runs and about 78 minutes on two cores before any build or layout check.
     - serious
     - CI runs ``pump.limits.toml`` with tt, ss_cold, ff_hot and 8 samples, and ``pump_full.limits.toml`` runs before a release and at each design review. One regulation run may take 40 s and one start-up run 90 s, which leaves 20 minutes for builds and layout checks.
     - The timing of one run of each bench that comes with the first pump layout, and the CI duration (not built yet).
   * - 7
     - At ss, -20 C, VIN 0.45 V, 5 uA and 2 MHz each packet through a 1.25 pF bootstrap capacitor sags the boosted levels by about 0.25 V. The planned 2 um NMOS driver then gives only a fraction of the current it needs, and the ring runs about 15 times too slowly.
     - serious
     - The drivers are sized at the loaded boost, around 30 um of NMOS and 23 um of PMOS, and the bootstrap capacitors are several times the flying ones. The sizing code carries the sag and the area budget carries the larger capacitors.
     - The sizing code's ring model compared with a transistor-level run of one loaded stage, and the droop bench at ss_cold (not built yet).
   * - 8
     - At ff, 85 C, VIN 0.6 V and no load, a delay device with VDL at VIN passes more current than it does fully on at ss, -20 C. The ring runs near full speed and VOUT climbs to the clamp, and a mirror-loaded amplifier cannot swing high enough to stop it.
     - serious
     - VDL stops the ring at about VIN + 0.2 V and the amplifier's output reaches VOUT - 0.1 V. The sizing code checks the delay devices' on/off ratio between those two corners.
     - Regulation bench at ff_hot, 0.6 V, no load, through the output and noload_current rows (not built yet).
   * - 9
     - At ss, -20 C and no load the output pole sits near 370 rad/s, and with 10 pF on VDL the loop keeps under 3 degrees of phase margin. A packet-level model rings for tens of milliseconds, and with the divider's lag it settles into a limit cycle of several hundred millivolts.
     - serious
     - A MOS pseudo-resistor in series with the compensation capacitor gives the VDL network a zero. The sizing code holds the margin at 45 degrees or more at both ends of the load range and of the amplifier's bias range.
     - The sizing code's loop model, the regulation bench at no load (ripple row) and the load-step bench (not built yet).
   * - 10
     - At ss, -20 C and VIN 0.45 V a bootstrap capacitor changes sign every period and a flying capacitor goes slightly negative after each transfer, where a varactor keeps about a tenth of its capacitance. The boosted swing shrinks, and a rough estimate puts VOUT near 0.76 V at 5 uA.
     - serious
     - The sizing code takes each charge-path capacitor's voltage range from a C(V) table. It places a MOS part under the MIM only where that range stays in one high-capacitance region and no n-well goes below VSS, and elsewhere uses a MIM alone. The area budget shows both cases.
     - The C(V) tables of nfet_01v8_lvt, pfet_01v8_lvt and cap_var_lvt at tt, ss_cold and ff_hot are committed in ``pickup/tables`` with their generator and loader (``tests/test_capacitance.py``). At ss and -20 C the varactor keeps 0.67 fF/um2 at -1.0 V against 7.65 fF/um2 at +1.0 V. The sizing's capacitor study takes each capacitor's voltage range over the cycle from the packet model at every corner and input and chooses its kind (``design/pump.toml``, ``doc/sizing.md``), and ``tests/test_sizing_capacitors.py`` tests the rule for one high-capacitance region in both orders. The droop bench is not built yet.
   * - 11
     - With the fix for item 1, at ff, 85 C and VIN 0.45 V the output switch's gate reaches only about 0.81 V while its node recharges, which is below VOUT. A 20 um switch then leaks about 9 uA back from VOUT, and the output, efficiency and no-load rows fail.
     - serious
     - The gate is the complementary phase coupled through a small capacitor and clamped at VOUT by a cross-coupled pair, so it swings from VOUT down to about VOUT - 3·VIN. A pfet_01v8 at L 0.35 um then conducts well when on and leaks only femtoamperes when off.
     - The sizing's packet model (``tests/test_sizing_model.py``): a 1 um pfet_01v8_lvt at L 0.5 um gated at 0.81 V passes 0.460 uA/um back from VOUT at ff and 85 C against ngspice's 0.463 uA/um, and one recharge half-cycle of a 20 um switch returns 1.53 pC in the model and 1.44 pC in ngspice. A pfet_01v8 gated at VOUT passes under 1 pA/um, and over 1 uA/um when its gate is 1.35 V lower. The design point's reverse currents at every corner are in ``design/pump.toml``. The regulation bench at ff_hot, 0.45 V is not built yet.

Minor findings
--------------

The Design review of the pump plan leaves its minor findings unnumbered. We number them here in the order it lists them.

.. list-table:: Design review of the pump plan, minor findings
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The plan's 0.036 fF/um2 for a FET capacitor came from a probe with the drain on the driven node. An nfet_01v8_lvt in inversion gives 7.37 fF/um2.
     - minor
     - The probe is corrected, and the plan allows MOS capacitors in inversion.
     - The nfet's C(V) table averages 7.37 fF/um2 from 0.6 V to 1.1 V at tt, and the output-capacitor array ``caparray_nlvt_w10_l10_c49`` measures 1.037 times the hand figure from the probe's densities (project row ``output_cap_hand``).
   * - M2
     - The area budget left out the dummy rings of both capacitor arrays, about 9,700 um2 with wiring.
     - minor
     - The area budget now carries the dummy rings.
     - The capacitor arrays' densities over their drawn area, dummies included, and over their used units' pitch alone (README, from ``signoff run signoff/pump.toml``). The ring and dummies take 42% of the 49-unit nfet array and 60% of the 16-unit MIM array. The area row on the assembled pump layout is not built yet.
   * - M3
     - At a 0.4 V input a switch gated by the other flying node stops with its node near 1.35 V, close to the open-circuit voltage. The core alone then cannot carry the stretch start-up.
     - minor
     - The output switches get boosted gates, as in item 1.
     - Start-up bench at VIN 0.4 V for the startup_low_input row (not built yet).
   * - M4
     - Rows under the project's ``unbuilt:`` key do not stand for a specification row whose bench is missing.
     - minor
     - A missing bench appears as a ``pump:spec:ROW`` row, and ``unbuilt:`` rows only list parts not built.
     - The pending list as CI prints it on every run (not written yet).
   * - M5
     - A load step from 0 to 5 uA at ss_cold moves VDL by about 0.18 V. With a 10 nA amplifier that allows only about 44 fF on VDL for 80 mV of undershoot.
     - minor
     - The plan reports load steps in the datasheet and leaves the compensation to the amplifier's design. Case 3 of the second review below replaces this with a fast undershoot path and a goal.
     - Load-step bench (not built yet).
   * - M6
     - At ss_cold the loop's load range is 170 to 500 times rather than 20 times, and the output pole falls to tens of hertz at no load.
     - minor
     - The plan states the range, and the regulation window is sized for it.
     - The sizing code's loop model and the regulation bench at no load (not built yet).
   * - M7
     - A divider of two NMOS diodes in the common substrate gives a ratio of 0.459 through body effect, which puts VOUT at 1.089 V.
     - minor
     - The divider uses PMOS diodes, each in its own well (ratio 0.500), or is capacitive. We record the choice here when the amplifier block is designed.
     - Output and output_mismatch rows of the regulation bench (not built yet).
   * - M8
     - A pfet_01v8_lvt input pair of W/L 1/1 at 5 nA puts its source at 0.948 V at ss, -20 C, above the lowest VOUT the output row allows.
     - minor
     - The input pair is sized for that corner, so that its source stays below 0.9 V. The amplifier's pair is ``diffpair_plvt_w3_l2_f8``, W/L 24/2 a side. The issue's example of W/L 8/2 (``diffpair_plvt_w2_l2_f4``) holds its source below 0.9 V with a 5 nA tail but not with the amplifier's least bias of 10 nA.
     - The ``diffpair_tail`` bench on the extracted pairs, whose ``tail_v`` a project goal holds at or below 0.9 V in every corner (figures in the README), and later the regulation bench at ss_cold, 0.45 V and 5 uA (not built yet).
   * - M9
     - A 2 um nfet_01v8_lvt drain on a node at -0.6 V draws 3.3 uA at ff, 85 C.
     - minor
     - No n+ diffusion sits on a node below ground, as in item 2.
     - ``junction_v`` from the regulation and start-up benches (not built yet).

Second review
-------------

These are cases 1 to 4 of the Second review of the plan. They come from reading the plan and the specification. Each fix is the rule that the part, which is not built yet, must follow. Only case 4 has had simulations so far, a density run of the stacked MIM's models and an AC run of the extracted stacked array.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1
     - The binding start-up row runs only at 0.5 V, and every 0.45 V regulation run starts from a charged output. At ss, -20 C the ring's NMOS start in weak inversion, so 50 mV less input may slow start-up about five times or stall it under 5 uA, and no binding row would notice.
     - serious (second review)
     - Start-up runs from 0 V at VIN 0.45 V and 5 uA in every corner. A project goal holds them to 2 ms, with a pending row while the goal is unmet.
     - Start-up bench at VIN 0.45 V and 5 uA in every corner (not built yet).
   * - Case 2
     - During start-up at VIN 0.5 V with VOUT near 0.1 V, an input NMOS gated by the other flying node conducts only once its own node is near -0.4 V. That node carries n+ diffusion in the substrate, which breaks the below-ground rule and the ``junction_v`` goal, and no sizing cures it because the gate follows VOUT.
     - serious (second review)
     - The input switches' gates are driven from capacitively coupled phases clamped at VIN, with the coupling ratio limited for device stress. ``junction_v`` is checked on the schematic core from VOUT = 0 V before the rectifier is laid out.
     - The sizing's gating study (``design/pump.toml``, ``doc/sizing.md``). At the design point's sizes the lowest flying node from a 0 V start is -0.283 V with the coupled gating and -0.297 V cross-coupled, both inside the -0.3 V goal, and the design point takes the coupled gating for its lower output impedance. The model's first dip from rest agrees with ngspice's within 0.03 V for both gatings (``tests/test_sizing_model.py``). ``junction_v`` on the schematic core and the start-up bench are not built yet.
   * - Case 3
     - In regulation at no load at ss, -20 C, a step to 5 uA drains the 50 pF output by 0.1 V per microsecond, while a 10 nA amplifier needs about 20 us to move VDL. VOUT leaves the output range within a microsecond and the amplifier loses its supply, so the pump has to start over, and no row limits the undershoot.
     - serious (second review)
     - A fast undershoot path pulls VDL low, and COUT is sized for that path's delay plus the ring's restart. A project goal holds load_step at or above 0.92 V in every corner.
     - Load-step bench in every corner (not built yet).
   * - Case 4
     - Under the plan's C(V) rule neither the flying nor the bootstrap capacitors may carry a MOS part, so the MIM-alone area column applies. It already exceeds the 50,000 um2 limit before the compensation capacitor and the eight gate-coupling capacitors are counted, and the stretch row loses the smaller column it relies on.
     - serious (second review)
     - The flying and bootstrap arrays may stack cap_mim_m3_2 over cap_mim_m3_1, which roughly doubles their density without a MOS part. The compensation and gate-coupling capacitors go into the area budget. At tt and 27 C, ``ngspice -b benches/mim_stack_density.sp`` gives 2.06 fF/um2 for cap_mim_m3_1 alone, 2.06 fF/um2 for cap_mim_m3_2 alone and 4.12 fF/um2 of footprint for the stack. Both models use the same area parameter in the PDK, so this confirms the model sum but not the via3 keep-out under cap2m or the extra wiring.
     - The sizing's area estimate counts every capacitor, the gate-coupling and compensation capacitors too, at the measured arrays' areas. For the least-area design point that meets the output, ripple and stress limits it gives 59,100 um2 with the plan's placeholders and 40% wiring allowance, over the 50,000 um2 row, and the flying and bootstrap capacitors take the stacked MIMs (``design/pump.toml``). That miss is listed in ``signoff/pending``. The area row on the assembled pump layout is not built yet. The stacked array ``caparray_stack_w5_l5_c16`` measures 1.84 times the MIM-only array of the same units in 4% more drawn area, and 2.74 fF/um2 over its units' pitch against the 4.12 fF/um2 of footprint that the budget counted, because no via3 may sit under the cap2m (README).

Review of the changes
---------------------

These are items 1 to 4 of the Review of the changes, which one reviewer wrote after reading the plan and the fixes for the second review's cases and running short ngspice checks of its own sizes.

.. list-table:: Review of the changes
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A step from no load to 5 uA at VIN 0.45 V, ss and -20 C. The full-speed pump has no spare current, so once the undershoot path trips, VOUT keeps falling at 0.1 V/us for the detector's delay. A 20 nA comparator then needs about 160 pF of COUT, which breaks the area row, and a bias that tracks the amplifier's breaks the no-load row at ff and 85 C.
     - serious
     - The detector draws no static current at no load, or a flat bias with its own line in the no-load budget, and its trip lies outside the amplifier's offset spread. COUT is sized from the detector's delay at ss_cold and carried in the area budget. The load-step bench runs at VIN 0.45 V and 0.5 V. We keep the least-area core without spare current, so that the half_flying_cap fault can still show.
     - Nothing yet. The sizing's first part sizes COUT for the no-load ripple only, 64 pF at ss/-20 C (``design/pump.toml``). The detector, the load-step estimate of the sizing's second part and the load-step bench are not built.
   * - R2
     - Every regulation run simulating the ss_cold no-load bursts, at least 3 ms, with a 48-device proxy taking 19 ms of one core per ring period, costs 16 to 55 core-minutes for the 29 runs at 5 uA before parasitics.
     - serious
     - Each load condition gets its own window. A 5 uA run starts from a stored operating point with a short window, and only the no-load runs keep the long one. One run of each bench is timed on a schematic proxy in the sizing issue and on the extracted pump with its first layout.
     - Partly. On the plan's sizes the rectifier proxy of ``pickup/sizing/spice.py`` (four cells, 48 transistors, ideal phases, no ring) takes 14.5 s of one core for 40 periods at 2 MHz, about 10 s of it loading the kit's library (``design/margin.toml``). Benches of the whole pump, and their timing, are not built.
   * - R3
     - At tt, 27 C, VIN 0.5 V, 1 MHz and 5 uA, input switches gated from the complementary phase and clamped at VIN recharge their flying nodes to 0.1 to 0.2 V under VIN, and VOUT falls from 1.28 V with cross-coupled switches to 1.03 V.
     - serious
     - The sizing models every gating and takes the one with the least output impedance whose lowest flying node stays at or above -0.3 V from a 0 V start.
     - The gating study in ``design/pump.toml`` (``python -m pickup.sizing.point``) and its test against ngspice (``tests/test_sizing_model.py``). On the plan's sizes the model gives 1.231 V cross-coupled against 1.077 V coupled at 5 uA, ss/-20 C and VIN 0.45 V, the same sense as the reviewer's run. At the design point the coupled gating has the lower output impedance, 102 kOhm against 116 kOhm, and both keep their nodes inside the goal. ``junction_v`` on the schematic core and in the start-up bench is not built.
   * - R4
     - A ring of four differential bootstrapped stages with the last crossed, ramped from 0 V at tt, 27 C and VIN 0.5 V, settles with each stage's two outputs equal and never oscillates, because the common-mode loop of an even crossed ring has an even number of inversions.
     - serious
     - The stage's common-mode loop gain must be below one and its boosted rails need a start path from a symmetric state, or a start-up circuit must force the differential mode. The ring bench checks anti-phase, boosted outputs from a 0 V start in every corner.
     - The ring bench (``benches/ring.sp``, ``python -m pickup.ring.bench``) checks from a 0 V start in every corner that each stage's outputs are in anti-phase and boosted. The chosen stage has a latch between its core nodes that sets them to full levels before anything is boosted, and from 0.45 V it starts in anti-phase at tt, ss_hot and ff_hot. At ss, -20 C one stage's outputs are 203 degrees apart, and at tt and ff with -20 C they fall out of anti-phase (S4 below, ``doc/ring.md``).

Review of the capacitor floorplan
---------------------------------

These are items 1 and 2 of the Review of the capacitor floorplan. Item 1 and the minor findings belong to the capacitor tiles, which are not built yet.

.. list-table:: Review of the capacitor floorplan
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - No load, VIN 0.6 V, tt. A phase on a stacked MIM's met3 plate couples 0.4 to 1.1 fF a 5 um unit into the VOUT gate of the MOS part below, and the drivers' unequal edges leave 0.5 to 1.4 mV on top of a 19.9 mV packet, which takes the ripple past its row.
     - serious
     - Met3 carries the low-swing net of each tile, the tile bench measures each plate's coupling to VOUT, and COUT is sized from a transient of a tile with unequal edges and a ripple margin.
     - Nothing yet. The tiles, their benches and the coupling study come with the tile issue.
   * - F2
     - The periphery rules forbid a capm that straddles nwell, diff, tap, poly, li1 or met1 (capm.10). Signoff's KLayout deck and Magic's rules do not hold it, and the kit's KLayout deck has it only in its front-end section, which is off by default. The three arrays with a MOS part broke it and passed signoff: 81 diff, 81 li1 and 333 met1 edges inside the capms of ``caparray_nlvt_w10_l10_c49``, 36 to 264 edges of every listed layer in ``caparray_plvt_w5_l5_c8x8``, and 81 tap, 162 poly, 243 li1 and 459 met1 edges in ``caparray_varlvt_w10_l10_c49`` (``make rules`` at commit 7ec7e9a).
     - serious
     - The MOS part's poly and diffusion (and a varactor's tap and a pfet's n-well) cover each capm with 50 nm to spare, and every contact, li1 and met1 piece lies in the gaps between units. The pfet part widens from 3.96 to 5.1 um and the varactor lengthens from 9.6 to 10.16 um, with neighbouring varactors sharing their tap contact. The array generator refuses a part that cannot cover its capm and says what size would. A ``rule:capm.10`` row in ``signoff/pending`` says that signoff cannot see the rule.
     - ``rules/capm.py``, run by ``make rules`` on every laid-out cell in CI, with its tests in ``tests/test_rule_capm.py``. ``tests/test_caparray.py`` draws each MOS part at its least and at a larger size and runs the rule on it. All 16 cells pass at commit 0686e00, and the three MOS arrays pass drc, lvs and pex in ``signoff run signoff/pump.toml``, the varactor's known licon.16 item aside. Their benches measure the capacitance again (README, Capacitor arrays).

Review of the ring stage change
-------------------------------

These are items 1 to 3 of the Review of the ring stage change, and S4, which we found while drawing the stage. The minor finding on the count of bootstrap capacitors is met in the schematic, which has one for H and one for L in each half, eight in the ring.

.. list-table:: Review of the ring stage change
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, -20 C, VIN 0.45 V, 5 uA and 2 MHz the stage's swing under the rectifier's packet is 0.78 to 0.91 V, where the sizing's phase model gives 1.04 to 1.12 V. On that swing the output switch's coupled gate gets 0.66 to 0.76 V of drive, and a pfet_01v8 passes at most 1.4 nA/um against the 280 nA/um the packet needs.
     - serious
     - The whole search runs again on the stage's measured model.
     - Confirmed, not fixed. The stage bench (``benches/ring_stage.sp``, ``design/stage.toml``) gives a swing of 0.87 V at ss, -20 C, 0.45 V and 2 MHz with its rectifier cell, and the plan's charge-sharing formula holds it within 4% at eleven of fourteen corner and input points and within 14% at all. On the stage's phases the packet model gives the design point 0.581 V at the worst point, under the output row, and on transistors the stage and its cells supply at most 2.56 uA there, so VOUT has no operating point at 5 uA (``design/real_phases.toml``, ``doc/sizing.md``). The search on the tiles runs again on these phases. The model's optimism at low VOUT at that corner is the listed miss ``miss:sizing:stage_model_ss_cold``.
   * - S2
     - Pull-downs fifteen times wider put about 1.3 pF of gate on each phase. At 0.5 V and 5 uA the ring then draws 8.5 to 23 uA and efficiency falls to 21 to 29%, and at no load, ff, 85 C and 0.6 V the input current reaches 2.6 to 2.7 uA.
     - serious
     - The start has a path of its own that puts no gate on the phases and is off once the rails are boosted, and the main devices are sized for the boosted drive.
     - The chosen stage keeps its core pull-down at 10 um on the phase. Its start comes from a latch between the core nodes, whose gates are on the core nodes and not on a phase, and from diode-connected pfets on the rails that are off once H stays above VIN and L below VSS. The latch is not switched off once the ring runs, so it draws current at every edge, and the ring's current from VIN is in ``doc/ring_bench.md`` for every corner. It does not meet them. With its cells the ring delivers at most 2.6 uA into 1.0 V at VIN 0.5 V, at 2 to 3% efficiency, and at ff, 85 C and 0.6 V it draws 239 uA where it delivers the no-load current, with its start devices costing under 1% of that (``doc/ring_currents.md``). The start path is not the cause. As VDL rises the ring loses its boost, at ff, 85 C before it slows at all, which we read as VDL starving the core node that kicks the rails, and that stands in ``signoff/pending`` as ``ring:frequency_control``.
   * - S3
     - At ss and -20 C a pfet_01v8 passes 0.64 pA/um at 0.45 V of drive, so a regular-threshold pull-up moves a core node's 3.2 pC in 1 to 5 ms an edge.
     - serious
     - The option is struck from the plan.
     - No regular-threshold device is in the stage. The VDL pull-down is a stack of nfet_01v8, but it only holds VDL, not a core node.
   * - S4
     - At ss, -20 C and VIN 0.45 V, from a 0 V start with the rectifier as its load, eleven stages without a latch that sets their core nodes to full levels do not start; most rest with every node a few tenths of a volt above VSS, where nothing has gain. With that latch, one size starts there (attempt 12, 21 us, 0.81 MHz) but not at tt or ff_hot, and the chosen size starts at tt, ss_hot and ff_hot but at ss, -20 C runs with one stage's outputs 203 degrees apart, and at tt and ff with -20 C falls out of anti-phase.
     - serious
     - Not fixed. The out-of-phase mode at the cold corners has to be understood before the sizes move again. A forward-biased p-well under the core pull-down gives 17 times the current at ss, -20 C but passes 15.7 uA into the p-well at ff, 85 C and 0.6 V, and a native nfet_03v3_nvt is outside the plan's four transistors, so neither is built. A changed stage has a review of its own before it is built.
     - The ring bench and ``tests/test_ring_bench.py``, whose start at ss, -20 C and 0.45 V is a listed miss. ``signoff/pending`` carries the failed start in the output row's line, with attempt 12's start at ss, -20 C as the best figure reached there.

Review of the gated drive
-------------------------

These are the point of reading, items 1 to 4 and the minor findings of the Review of the gated drive. The gated drive itself is withdrawn, so its own items are closed by the withdrawal, and the rest belong to the ring's second stage (``doc/ring.md``), which we built at schematic level in this round. G8 is our own finding on that ring.

.. list-table:: Review of the gated drive
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G0
     - The gated drive's bottom-plate pair has a common gate on the phase and a common drain on the flying capacitor, so it is an inverter, a buffer between the ring and the rectifier, which the specification does not allow.
     - serious
     - The gated drive is withdrawn. The phases drive the flying capacitors directly, as before.
     - The ring bench and the stage bench run the phases straight into the design point's cells (``benches/ring.sp``, ``benches/ring_stage.sp``), and the schematics hold no device between a phase and a flying capacitor.
   * - G1
     - At ss, -20 C and 0.45 V a delay element with a VDL-starved nfet in series has at most VIN of drive, and slows the ring several times, so that the area row breaks at the frequency left.
     - serious
     - No nfet with an unboosted gate sits in series in the second stage's timing path. The footer's gate is a delay node that charges from a high rail, the core pull-down's gate is the boosted input, and VDL sits on a pfet that charges the delay node. The full-speed frequency at ss, -20 C is the first figure the ring bench gives.
     - Not met. The ring bench gives 0.128 MHz at ss, -20 C and 0.45 V with VDL at the fast end (``doc/ring_bench.md``), against the design point's 2 MHz. The delay node charges through a 1 um device from a rail that stands near 1.2·VIN, not 2·VIN, and a wider device (attempt 23) stalls the ring there. This is ``ring:full_speed_ss_cold`` in ``signoff/pending``.
   * - G2
     - At ff, 85 C, VIN 0.6 V and no load, a stopped or drooping ring leaves lvt pfets at zero gate-source voltage, each at about 175 nA/um, and the current from VIN passes the no-load row.
     - serious
     - Every device on a boosted rail is off with its gate past its source, long or of regular threshold, and the bench gives the current at the slowest boosted speed and with the ring stopped.
     - Partly met. The high rails' precharge is 1 um long, their start devices and the low rails' are regular-threshold, and each output's high side is stacked behind a device gated by the twin's phase. The low rails' nfets (precharge, output and permit) and several lvt pfets at VIN (header bypass, keeper, block) can still sit at zero gate-source voltage. Stopped at ff, 85 C, 0.6 V with VDL at 0.8 V the ring draws 2.25 uA from VIN (``doc/ring_bench.md``), over the 2 uA no-load row on its own. The sweeps of VDL give the ring's current at each point (``doc/ring.md``, Against VDL), but the run was stopped before it gave the frequencies and levels, so the slowest boosted point is not known (``ring:currents_table``). This is ``ring:boost_hold`` in ``signoff/pending``.
   * - G3
     - At ss, -20 C, 0.45 V and 5 uA a core sized on ideal phases falls far under the output row on the ring's held levels, because 1.30·VIN is only a peak on a light load.
     - serious
     - The sizing runs on the ring's measured levels and edges held over the period, under the real load.
     - Not yet on the second stage. The stage table (``design/stage.toml``) holds the levels and edges over the window, but it is still the first stage's, because the second stage does not follow the stage bench's 2 MHz drive in every corner (``ring:stage_table`` in ``signoff/pending``). On the second stage at tt the stage model parts from the stage bench by more than its tests allow, a listed miss, ``miss:sizing:stage_model_second_stage``.
   * - G4
     - At VIN 0.6 V and no load, two chains of 4.5 pF flying capacitors step VOUT by 31 mV against the 20 mV ripple row.
     - serious
     - Applies to the withdrawn drive. For any drive, COUT is sized from the packet of the chosen flying capacitors at VIN 0.6 V and no load.
     - The sizing issue on the tiles, which sizes COUT from that packet with the tiles' coupling residue.
   * - G5
     - Halving one of 4N equal flying capacitors raises R_SSL by 1/(4N), 12.5% for two chains, not 6%.
     - minor
     - Applies to the withdrawn drive. The half_flying_cap prediction comes from the sizing code.
     - ``unbuilt:fault:half_flying_cap`` in ``signoff/pending``.
   * - G6
     - 4/(36 pF × 2 MHz) used the whole 55 kOhm droop allowance and left nothing for R_FSL.
     - minor
     - Applies to the withdrawn drive.
     - Nothing further; the design point's R_FSL is in ``design/pump.toml``.
   * - G7
     - The bottom plates went to -0.18 to -0.26 V in every ss, -20 C run of the gated drive, on nodes with n+ junctions.
     - minor
     - Applies to the withdrawn drive. The junction_v check covers every net with an n-type junction.
     - ``unbuilt:check:junction_v`` in ``signoff/pending``.
   * - G8
     - With VOUT at 0 V, after VDL has stopped it, or from a slow ramp to 0.5 V at ff, 85 C, the ring does not run.
     - serious
     - None yet.
     - ``ring:start`` and ``ring:restart`` in ``signoff/pending``.
