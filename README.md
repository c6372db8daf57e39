# Pickup

Pickup is a regulated switched-capacitor charge pump on SKY130 and the Python library of layout primitives it is drawn with. The pump takes 0.45 V to 0.6 V from a harvester and gives a regulated 1.0 V at up to 5 uA, with area pushed hardest. The library draws current mirrors, differential pairs, switch cells, common-centroid capacitor arrays with dummies and guard rings, and the pump will be built only from those.

So far the library has its device generation, drawing helpers, the mirror, the differential pair, the switches, the guard ring and the capacitor array, with committed C(V) tables of the array's MOS parts. The first part of the pump's sizing chooses the rectifier's sizes before anything is drawn (`doc/sizing.md`). The ring's stage, in its second design, exists at schematic level with its bench. At ss, -20 C it runs from a fast ramp at 0.128 MHz, far under the sizing's 2 MHz, and with device mismatch out of anti-phase. It does not start in every corner, and with its output at 0 V, as at power-up, it does not start even at tt (`doc/ring.md`). Everything else stands in `signoff/pending`.

## Set-up

On a fresh machine, from the repository's root:

    make
    make rules
    make test

`make` installs the Python packages that are missing into `build/venv`, netlists every schematic, draws every layout and runs `signoff run signoff/pump.toml`. `make rules` runs our own rule decks on the layouts, and `make test` runs the tests. CI runs all three through `.ci/run`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches and faults |
| Magic 8.3 | device generation with the kit's sky130 generators |
| xschem | schematics, netlisted with the kit's xschemrc |
| KLayout (Python module) | placing, wiring and labelling the cells |
| Netgen, ngspice 45 | LVS and simulation, run by `signoff` |
| `$PDK_ROOT/sky130A` | the process kit |

`signoff` is a tool the project needs and does not carry. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

The Python packages the specification names (numpy, scipy, klayout and pytest) are all served by PyPI, and `requirements.txt` pins them.

## Flow

1. `make netlist` netlists each schematic in `xschem/` into `build/netlist/CELL.spice`. xschem writes a real top-level `.subckt` only with `lvs_netlist` set, and it needs `$HOME/.xschem`.
2. `make layout` runs `python3 -m pickup`. It reads each cell's sizes from its netlist, draws every device the cells need in one Magic process into `build/devices/`, places and wires them with klayout.db and writes `build/gds/CELL.gds`. Each cell must then pass our own drawing checks (5 nm grid, least metal area, port labels on metal, a closed guard ring on each body port) before signoff sees it.
3. `signoff run signoff/pump.toml` judges DRC, LVS and extraction of every listed cell, and the specification's rows.
4. `make rules` runs our own rule decks in `rules/` on every laid-out cell's GDS (see Rules below). CI runs it after `make`.

Device sizes are written in one place, the schematic. A layout generator refuses a schematic that is not the cell its name says.

## Cells

| Cell | Primitive | Devices |
|---|---|---|
| `mirror_nlvt_w2_l1_f4_r1x4` | NMOS mirror 1:4 | nfet_01v8_lvt, 2 um fingers, L 1 um, 4 input and 16 output fingers, 2 dummies |
| `mirror_plvt_w2_l1_f4_r1x4` | PMOS mirror 1:4 | pfet_01v8_lvt, same sizes |
| `mirror_n_w0p5_l0p35_f4_r1x1` | NMOS mirror 1:1 | nfet_01v8, 0.5 um fingers at the shortest allowed L of 0.35 um, 4 fingers a side, 2 dummies |
| `diffpair_plvt_w3_l2_f8` | PMOS input pair of the amplifier | pfet_01v8_lvt, 3 um fingers, L 2 um, 8 fingers a side (W 24 um), 4 dummies |
| `diffpair_plvt_w2_l2_f4` | smaller PMOS pair | pfet_01v8_lvt, 2 um fingers, L 2 um, 4 fingers a side (W 8 um), 4 dummies |
| `diffpair_n_w1_l1_f8` | NMOS pair | nfet_01v8, 1 um fingers, L 1 um, 8 fingers a side, 4 dummies |
| `switch_plvt_w2p5_l0p5_f8_i1000` | PMOS switch, as the rectifier's output switch | pfet_01v8_lvt, 8 fingers of 2.5 um (W 20 um), L 0.5 um, 1 mA |
| `switch_nlvt_w2_l0p35_f4_i500` | NMOS switch, as the rectifier's input switch | nfet_01v8_lvt, 4 fingers of 2 um (W 8 um), L 0.35 um, 0.5 mA |
| `switch_tg_n_p_w1_l0p35_f2_i100` | transmission gate | nfet_01v8 and pfet_01v8, each 2 fingers of 1 um, L 0.35 um, 0.1 mA |
| `guardring_ptap_w4_h4` | p-tap ring around a 4 um by 4 um box | none |
| `guardring_ntap_w4_h4` | n-tap ring in an n-well around a 4 um by 4 um box | none |
| `caparray_plvt_w5_l5_c8x8` | two capacitors 1:1, as a rectifier cell's flying capacitors | 8 units each of a 5 um by 5 um MIM over a pfet_01v8_lvt in inversion, W 5.1 um and L 5.55 um a unit |
| `caparray_nlvt_w10_l10_c49` | one capacitor of about 50 pF, as COUT | 49 units of a 10 um by 10 um MIM over an nfet_01v8_lvt in inversion, W 10.19 um and L 10.55 um a unit |
| `caparray_varlvt_w10_l10_c49` | the same with a varactor part | 49 units of a 10 um by 10 um MIM over a cap_var_lvt, W 10.18 um and L 10.16 um a unit |
| `caparray_mim_w5_l5_c16` | one capacitor, MIM alone | 16 units of a 5 um by 5 um MIM |
| `caparray_stack_w5_l5_c16` | one capacitor, two MIMs stacked | 16 units of a 5 um by 5 um cap_mim_m3_1 with a 4.72 um by 4.42 um cap_mim_m3_2 over each |
| `pump` | the assembled pump | not drawn yet |

A cell's name carries its sizes: the device, the finger width after `w`, L after `l` and the fingers after `f` (the input's for a mirror, a side's for a pair, each device's for a switch). A switch's name also carries, after `i`, the largest current it must carry in uA, because no schematic holds it. A capacitor array's name carries its unit's MOS part (`mim` for none, `stack` for a second MIM over the first), the capm's width and length, and each capacitor's unit count after `c`.

A mirror is one row of fingers on a shared diffusion. Fingers pair up on a shared drain, the input's pairs are spread evenly among the output's, and a dummy finger with its gate on the source sits at each end. The drains and the source run on metal2 rails below the row, the gates on a metal1 bus above it. Each primitive draws its own guard ring, a p-tap ring for NMOS and an n-tap ring in an n-well for PMOS.

A differential pair is drawn in two rows, ABBA over BAAB, counted in drain-sharing pairs of fingers. The second row is mirrored above the first, so the two rows' gate buses face each other across a channel, and each row has a dummy finger on the tail at both ends. Each row holds as many A pairs as B pairs, and the second row is the first with A and B exchanged, so the two devices share a centroid in both directions. We chose two rows over one row of ABBA at every finger count. In one row both of A's outer pairs sit beside the dummies and both of B's sit inside, while in two rows each device has as many pairs at the ends of a row as the other. At 8, 16, 24 and 32 fingers a side the second-order gradient terms cancel as well, and at the other counts only the cross term of x and y is left. A side therefore needs a multiple of 4 fingers, from 4 to 32, and the generator refuses any other count.

Each row's drains and tail run on metal2 rails below it and its gates on two metal2 buses above it, reached from each gate pad by a metal1 stub. The first row puts A's drain rail and gate bus nearest the devices, the second puts B's, so each side has the same length of wire and the same number of vias. Metal3 links at the sides join the two rows' rails and buses, the tail at both sides. Magic's extraction agrees. In `signoff extract signoff/pump.toml diffpair_plvt_w3_l2_f8`, DA and DB each have 2.42 fF of wiring capacitance to the well and 5.33 fF to the tail, and INA and INB each 5.44 fF to the well and 3.04 fF to the tail.

A switch is one row of fingers with source and drain contacts alternating, its gates on a metal1 bus and its source and drain on metal2 straps below the row. A strap is made as wide as the switch's current needs at 2.8 mA per um of metal width, and never narrower than a rail. A contact between two fingers carries two fingers' share through one via1, which may carry 0.29 mA, so a switch whose current needs more is refused and needs more fingers. Both limits are the kit's average-current figures at 90 C, stated once in `pickup/tech.py`, and we hold a switch's largest current to them, not its average. The transmission gate puts its PMOS, in its own n-tap ring, to the right of its NMOS in its p-tap ring, on the same two straps.

A capacitor array is a grid of unit capacitors in rows. Each used row holds units of one capacitor, and the rows run as a palindrome (ABBA for two equal capacitors), so each capacitor's centroid is the array's centre in both directions. A full ring of dummy units surrounds the used ones. The dummy rows at the top and bottom have every plate on VSS, and the end dummy at each end of a used row has both plates tied to the row's top net. A unit is a capm over its row's met3 bottom plate, with via3 over the capm up to its met4 top plate. The used units of a row share one bottom plate, and met4 bridges as tall as the plates join their top plates. An optional MOS part under each unit sits in parallel, its gate tied to the bottom plate and its other terminal to the row's metal1 strip. That part is an nfet_01v8_lvt or a cap_var_lvt with its lower terminal on VSS, or a pfet_01v8_lvt in its row's own n-well with well, source and drain on the top net. Its poly and diffusion (a varactor's tap, and a pfet's n-well) cover each capm with at least 50 nm to spare on every side, so that no edge of theirs lies under a capm (capm.10). A transistor part is one finger a unit, and the contact between two fingers lies in the gap between two capms, so the unit pitch along a row is the finger's L plus 0.29 um. Neighbouring varactors share one tap contact in that gap, which makes the pitch L plus 0.68 um. The row's tap strip lies below the capm and the gate pads above it, and the row pitch holds the whole diffusion, the gate pads and the next row's tap (for a pfet also the 1.27 um between two rows' n-wells). A stacked unit has a cap_mim_m3_2 over its met4 instead, with its met5 top plate on the bottom net. No via3 may sit under a cap2m, so the capm's via3 run in one row along its lower edge, and the cap2m is 0.14 um inside the capm at the other three sides. The dummy units carry no cap2m. A row's met5 plates are bridged like its met4 plates, and a met5 strip takes them over the end dummy to their capacitor's trunk, where a via stack brings them down to the met2 trunk. No via2 may sit under a capm, so the bottom plate reaches a met2 strip along the row through one via2 in each gap between units. Every row's strips run its full length. They meet a metal1 trunk (top) and a met2 trunk (bottom) at their capacitor's side of the array, the first capacitor's at the left and the second's at the right. Both trunks span all used rows, so every unit has the same wiring and each capacitor the same length of strip and trunk. A p-tap guard ring on VSS encloses the array.

The generator takes the row width nearest a square outline among those that keep every capacitor in whole rows about the middle. It refuses counts with no such width (two capacitors whose row counts are both odd, for example) and more than two capacitors. It refuses a MOS part that cannot cover its capm, narrower than the capm's length plus 0.1 um or shorter than its width plus 0.55 um (0.16 um for a varactor), and one so long that its diffusion comes within 0.27 um of the end dummy's, and says what size would fit. L goes in steps of 10 nm, because the generator rounds a finger's contacts to that step. It also refuses a MOS part whose n-well or diffusion would sit on a net that the schematic marks as going below ground. A schematic marks those nets in a code block with the comment `* below_ground NET ...`, which xschem writes into the netlist. Gates and MIM plates may sit on such a net, so a flying capacitor's pfet takes the phase on its gate.

## Capacitor arrays

Five benches run an AC analysis at 1 MHz on the extracted arrays, each at the bias its capacitors see in the pump. The flying pair has X at 0.5 V and the phases at -0.5 V, the recharge half of the cycle at VIN 0.5 V, and the output capacitors have VOUT at 1.0 V. `benches/capacitor_density.py` then gives each array's density over its drawn area, ring and dummies included, and over the used units' pitch alone, which a large array approaches.

| Cell | Unit | Capacitance at tt, ss_cold, ff_hot | Drawn area | Density over drawn area, tt | Density over the units' pitch, tt |
|---|---|---|---|---|---|
| `caparray_nlvt_w10_l10_c49` | MIM over nfet | 50.8, 49.6, 52.0 pF | 10,567 um2 | 4.80 fF/um2 | 8.32 fF/um2 |
| `caparray_varlvt_w10_l10_c49` | MIM over varactor | 52.4, 48.5, 56.1 pF | 10,598 um2 | 4.94 fF/um2 | 8.59 fF/um2 |
| `caparray_plvt_w5_l5_c8x8` | MIM over pfet | 2.136, 2.009, 2.227 pF each | 1,808 um2 | 2.36 fF/um2 | 6.01 fF/um2 |
| `caparray_mim_w5_l5_c16` | MIM alone | 0.903, 0.782, 1.036 pF | 1,510 um2 | 0.60 fF/um2 | 1.49 fF/um2 |
| `caparray_stack_w5_l5_c16` | two MIMs stacked | 1.658, 1.434, 1.905 pF | 1,574 um2 | 1.05 fF/um2 | 2.74 fF/um2 |

These figures come from `signoff run signoff/pump.toml` on the extracted cells at commit 0686e00. At these sizes the ring, the dummies and the trunks take 42% of the nfet array and 60% of the MIM-only one, so the sizing code must size from the drawn densities, not from the devices' own. The nfet array holds its capacitance better at ss_cold than the varactor array, so COUT takes the nfet.

Before the redraw for capm.10 the three MOS parts ran under their capms' edges. The same run at commit 7ec7e9a gave these densities at tt, and the redraw changed them as follows.

| Unit | Before, drawn area | After, drawn area | Before, units' pitch | After, units' pitch | What changed |
|---|---|---|---|---|---|
| MIM over nfet | 4.80 fF/um2 | 4.80 fF/um2 | 8.32 fF/um2 | 8.32 fF/um2 | the part moved up 0.395 um, same W, L and pitch |
| MIM over varactor | 4.76 fF/um2 | 4.94 fF/um2 | 8.22 fF/um2 | 8.59 fF/um2 | L from 9.6 to 10.16 um, shared tap contacts |
| MIM over pfet | 2.24 fF/um2 | 2.36 fF/um2 | 5.82 fF/um2 | 6.01 fF/um2 | W from 3.96 to 5.1 um, row pitch from 6.48 to 7.615 um |
| MIM alone, two MIMs stacked | unchanged | | | | no MOS part |

The pfet array gains 5.4% over its drawn area and 3.2% over the units' pitch, because its wider part holds 21% more capacitance a unit in a pitch 17.5% taller. The design point takes no pfet part, and the nfet unit that COUT uses changed by 0.04%, so the design point's area in `design/pump.toml` does not move. `design/arrays.toml` holds the new figures, and the design point was not searched again.

At tt the flying pair's two capacitors differ by 0.10%. The outer capacitor of an ABBA pair lies next to the dummy rows on VSS, so its plates see more capacitance to VSS than the inner one's: 58.5 fF against 51.1 fF from X, and 11.9 fF against 6.9 fF from the phase. The X figures leave out the n-well's junction to the substrate, because neither the kit's models nor Magic's extraction carry a well diode. With 0 V across it, the delivering half of the cycle, a flying capacitor falls to 0.958 pF. The MIM-only array has 30.5 fF to VSS from its top plate and 21.6 fF from its bottom plate, the stacked one 30.2 fF and 26.1 fF.

With 5 um units the stack gives 1.84 times the MIM alone in 4% more drawn area, not twice, because its cap2m is smaller than its capm by the via3 row and the cap2m's enclosure. Over the units' pitch it gives 2.74 fF/um2, where the plan's area budget counted 4.12 fF/um2 of footprint.

Each array's measured capacitance is also compared with a hand figure, the used units' capm area at 2.06 fF/um2 plus their gate area at 7.37 fF/um2 (nfet) or 8.15 fF/um2 (varactor), or their cap2m area at 2.06 fF/um2 (stack). The transistor, varactor and capm densities come from the charge-timing probe of the plan at tt and 27 C, which gives none for the pfet, and the cap2m's from `benches/mim_stack_density.sp`. The measured over hand ratio is 1.038 for the nfet array, 1.020 for the varactor array, 1.096 for the MIM-only one and 1.097 for the stack, whose wiring adds most of their 10%.

The rows `output_cap`, `output_cap_var` (at least 35 pF, the least COUT for 20 mV of ripple), `output_cap_hand`, `output_cap_var_hand`, `mim_array_hand`, `mim_stack_hand` (0.85 to 1.15 at tt), `flying_pair_match` (at most 0.5%), `mim_array` and `mim_stack` in `signoff/library.toml` are the project's own and not in the locked specification.

The fault `open_cap_plate` (`tests/faults/open_cap_plate.patch`) drops both met4 bridges of the first used unit of the first used row, which leaves that unit's top plate open. Signoff's faults check applies it to a copy, remakes the layouts and requires the LVS of `caparray_nlvt_w10_l10_c49` to fail. It does, with one cap_mim_m3_1 more in the layout and a net that holds a single top plate.

Magic's full rules flag every varactor's channel as a tap without a contact (licon.16). The kit generator's own varactor fails the same way when drawn alone with its default parameters, and KLayout's deck passes the cell, so the item stands open under a 'tool:' row in `signoff/pending`.

## Rules

The periphery rules forbid a capm that straddles nwell, diff, tap, poly, li1 or met1 (capm.10). The kit's KLayout deck holds the rule only in its front-end section, which is off by default, and neither the deck that signoff runs nor Magic's rules hold it, so signoff cannot see it. `rules/capm.py` checks it as the kit's deck states it: no edge of those six layers may lie inside a capm, so a layer under a capm either covers it completely or is absent. It reads each GDS with klayout.db, flattens the top cell, prints each cell's result with the layer and place of every edge it finds, and fails on a missing or unreadable file. `make rules` runs it on the GDS of every cell that has a schematic and a layout (all but the ring's two schematics, whose layout is not drawn yet), and a `rule:capm.10` row in `signoff/pending` says that it stands in for signoff.

Run on the arrays before the redraw (commit 7ec7e9a), it found 81 diff, 81 li1 and 333 met1 edges inside the capms of `caparray_nlvt_w10_l10_c49`, 36 to 264 edges of every listed layer in `caparray_plvt_w5_l5_c8x8`, and 81 tap, 162 poly, 243 li1 and 459 met1 edges in `caparray_varlvt_w10_l10_c49`. At commit 0686e00 all 16 cells pass, five of them with capms.

## C(V) tables

The sizing code reads each candidate MOS part's capacitance against the voltage across it from the tables in `pickup/tables/`, one file per part, through `pickup.capacitance.load`. `build/venv/bin/python -m pickup.tables.generate` writes them from the deck `pickup/tables/cv.sp`. The deck runs ngspice once per corner and measures each part's small-signal capacitance at 1 MHz, per um2 of drawn gate area, with W = L = 10 um, from -1.2 V to 1.8 V of gate minus the other terminal. The generator refuses a run in which 100 kHz and 1 MHz differ by more than 0.5%, and they differ by at most 0.15%. The loader interpolates linearly, gives the least and greatest density over a voltage range, and refuses a voltage outside the table. At tt the nfet's table averages 7.37 fF/um2 from 0.6 V to 1.1 V, the same as the charge-timing probe.

| Part | Corner | -1.0 V | 0 V | +1.0 V |
|---|---|---|---|---|
| nfet_01v8_lvt | tt, 27 C | 6.40 | 2.25 | 7.54 |
| nfet_01v8_lvt | ss, -20 C | 6.66 | 2.03 | 7.56 |
| nfet_01v8_lvt | ff, 85 C | 5.98 | 2.71 | 7.52 |
| pfet_01v8_lvt | tt, 27 C | 7.29 | 2.13 | 5.78 |
| pfet_01v8_lvt | ss, -20 C | 6.95 | 2.33 | 6.70 |
| pfet_01v8_lvt | ff, 85 C | 7.40 | 2.08 | 4.33 |
| cap_var_lvt | tt, 27 C | 0.74 | 1.00 | 8.17 |
| cap_var_lvt | ss, -20 C | 0.67 | 0.74 | 7.65 |
| cap_var_lvt | ff, 85 C | 0.81 | 1.73 | 8.63 |

The densities are in fF/um2. The transistors' corners do not change their oxide, so their density in strong inversion moves by under 0.5% across corners, and only the varactor moves with corner. At ss and -20 C the pfet gives 5.60 fF/um2 at -0.85 V, on the steep knee of its curve, where the plan quotes 5.9.

## Sizing

The first part of the pump's sizing picks the rectifier's sizes for the least area that meets the specification in our model, before anything is drawn. `doc/sizing.md` gives the model, the design point and every study behind it. The design point is a ×4 core of two cells, with stacked MIMs for the flying and bootstrap capacitors, input switches gated from the complementary phase and clamped at VIN, output switches gated the same way and clamped at VOUT, and a 64 pF output capacitor. At the worst point, ss/-20 C, VIN 0.45 V and 5 uA, the model gives 1.068 V on ideal phases against 1.025 V asked (the 0.92 V row plus a 0.105 V margin). It estimates 59,100 um2, over the area row. On the ring stage's real phases, whose swing at that point is 0.87 V instead of 1.35 V, the same sizes give 0.581 V, under the row, so the search runs again on the stage's model.

The sizing reads drain-current tables of the four transistors from `pickup/tables/iv_*.txt`, which `build/venv/bin/python -m pickup.tables.generate_iv` writes from `pickup/tables/iv.sp`, the C(V) tables above, and the measured arrays in `design/arrays.toml`. Five generators write its results, each a few minutes to ten minutes long, and none runs in `make`:

| Command | Writes |
|---|---|
| `build/venv/bin/python -m pickup.sizing.arrays` | `design/arrays.toml`, from the last `signoff run signoff/pump.toml` |
| `build/venv/bin/python -m pickup.sizing.margin` | `design/margin.toml`, the model against ngspice and the mismatch spread |
| `build/venv/bin/python -m pickup.sizing.point` | `design/pump.toml`, the design point |
| `build/venv/bin/python -m pickup.sizing.stage` | `design/stage.toml`, the ring stage's levels, edges and packet from `benches/ring_stage.sp`, after `make netlist` |
| `build/venv/bin/python -m pickup.sizing.real` | `design/real_phases.toml`, the design point on the stage's phases |

`make test` checks the committed design point and compares the model with ngspice at one point of each kind.

## Ring

The ring's stage is drawn at schematic level in `xschem/ring_stage.sch`, and the ring of two stages, with its phases P1, N1, P2 and N2 as ports, its start path and a weak pull-down on VDL, in `xschem/ring.sch`. This is the stage's second design. Its core and latch nfets sit in a p-well that a divider biases forward while the ring starts and a detector releases once a rail is boosted, and a delay element on VDL holds both core nodes until a small delay node has charged, so that VDL never starves the node that kicks the bootstrap capacitors. Its bootstrap capacitors are ideal until the capacitor tiles exist, and neither schematic is laid out yet. `benches/ring.sp` runs the ring with the design point's two rectifier cells as its load and VOUT held at 1.0 V, and `pickup/ring/measure.py` gives its frequency, levels, edges, current from VIN, the phase between each stage's outputs, its start time and the start path's release from the run's raw file. `build/venv/bin/python -m pickup.ring.bench` runs every corner and input and writes `doc/ring_bench.md` (about 17 minutes on 4 workers), and with `--attempts` it starts the stages we tried and writes `doc/ring_attempts.md` (or, for named attempts, the file given with `--out`). Neither runs in `make`.

From 0.45 V the second stage passes the bench's checks at tt, tt_hot, ss_hot and ff_cold, though at ff_cold its start path never releases. At ss, -20 C its full speed is 0.128 MHz against the design point's 2 MHz, and with device mismatch it runs there out of anti-phase. It fails at tt_cold and ff_hot, and at ss, -20 C, tt_cold and ff_hot from the slow ramp. With its cells it delivers at most 0.58 uA into 1.0 V at tt and 0.5 V, and once VDL has stopped it, it does not start again, so the output row stands unmet at tt as well as at ss, -20 C in `signoff/pending`. `doc/ring.md` gives the figures, the stages tried and what the stage still needs. `make test` starts the ring at ss, -20 C and 0.45 V from the fast ramp and keeps the start from the slow ramp as a listed miss.

`build/venv/bin/python -m pickup.ring.currents` runs the ring with its cells at the efficiency point, finding VDL by bisection on the delivered current, sweeps VDL over its range at tt and 0.5 V and at ff, 85 C and 0.6 V, with one point again at a four times finer step, and writes `doc/ring_currents.md`. That file still holds the first stage (`doc/ring.md`, Against VDL).

## Input pair

The amplifier's PMOS input pair must keep its source below 0.9 V at ss and -20 C, or the amplifier loses its headroom at the lowest regulated VOUT (design review, M8). The bench `benches/diffpair_tail.sp` holds both PMOS pairs' gates at VREF = 0.5 V, their drains at 0.2 V and their wells at 0.92 V, and runs 10 nA, the amplifier's least bias, through each tail. The project's own row `pair_source` in `signoff/library.toml` holds the amplifier pair's `tail_v` at or below 0.9 V in every corner. It is not a row of the locked specification.

| Corner | `diffpair_plvt_w3_l2_f8`, tail_v | `diffpair_plvt_w2_l2_f4`, small_tail_v |
|---|---|---|
| tt | 0.727 V | 0.761 V |
| ss_cold | 0.881 V | 0.912 V |
| ff_hot | 0.554 V | 0.591 V |

These figures come from `signoff run signoff/pump.toml` on the extracted cells. The smaller pair, W/L 8/2 a side, misses 0.9 V with a 10 nA tail, so the amplifier takes the pair of W/L 24/2.

## Layout

| Folder | Holds |
|---|---|
| `pickup/` | `tech.py`, `draw.py`, `magic.py`, `netlist.py`, `checks.py`, `cells.py`, `capacitance.py`, `primitives/`, `tables/` (the C(V) and drain-current tables and their generators), `sizing/` (the rectifier's sizing model and its ngspice decks) and `ring/` (the ring bench, its measurement and the currents bench) |
| `design/` | the sizing's generated inputs and design point: `arrays.toml`, `margin.toml`, `pump.toml`, `stage.toml` and `real_phases.toml` |
| `xschem/` | one schematic per cell |
| `signoff/` | configurations, the locked limits and `pending` |
| `rules/` | our own rule decks, run by `make rules`: `capm.py` for capm.10 |
| `benches/` | ngspice decks; `mim_stack_density.sp` measures the MIM alone and stacked, `diffpair_tail.sp` the input pairs' source voltage, the five `*_ac.sp` decks the capacitor arrays, `capacitor_density.py` their densities, `ring.sp` the ring with its load, `ring_currents.sp` the same with VDL moved after the start, `ring_stage.sp` one stage between two others with their cells, `ring_attempts/` the stages tried, and `start_devices_*.sp` two candidate start devices |
| `tests/` | pytest, with our own inputs in `tests/cases/` and the faults' patches in `tests/faults/` |
| `doc/` | `design_review.rst`, the project's table of the design review, `sizing.md`, the rectifier's sizing, `ring.md`, the ring's stage, and the generated tables `ring_bench.md`, `ring_attempts.md` and `ring_currents.md` |
