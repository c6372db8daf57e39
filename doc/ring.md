# Ring oscillator stage

The ring is two differential bootstrapped stages with the second crossed into the first, so its four phases P1, N1, P2 and N2 are 90 degrees apart and each drives one side of a rectifier cell. This document describes the second design of the stage, drawn at schematic level in `xschem/ring_stage.sch`, and the ring in `xschem/ring.sch`, what they do with the design point's rectifier as their load, and every stage we tried on the way. The second design adds three parts to the first: a start path through forward body bias, a delay element on VDL that waits before either core node moves, and devices that hold the boost while the ring is slow.

From VIN ramped to 0.45 V in 100 ns the stage passes every check of the ring bench at tt, tt_hot, ss_hot and ff_cold, though at ff_cold the start path never releases. At ss, -20 C the bench's one nominal run passes at only 0.128 MHz, but there the latch resolves on numerical noise, and with device mismatch the ring runs out of anti-phase. At tt_cold one stage's outputs are 148 degrees apart, and at ff_hot the lowest high level is 0.494 V against 0.495 V asked. From the slow ramp it fails at ss, -20 C, tt_cold and ff_hot. With its output at 0 V, as at power-up, the ring does not start at tt, and once VDL has stopped it, it stays stopped when VDL returns to 0 V. The output and start-up rows therefore stay unmet in `signoff/pending`, and the figures below say where else the stage falls short.

## The stage

Each half of a stage has a core node A that kicks its two bootstrap capacitors, which lift a high rail H to about 2·VIN and push a low rail L to about -VIN. An output inverter gated by the twin's core node connects the phase to H or to L. Half P switches when its input INP falls and half N's input INN rises (event A), and back when they return (event B).

| Device | Type | Connection in half P | W / L, um | Role |
|---|---|---|---|---|
| M_header_p | pfet_01v8_lvt | VIN to SP, gate DP | 20 / 0.35 | permission for A's rise |
| M_header_start_p | pfet_01v8_lvt | VIN to SP, gate RUN | 20 / 0.35 | bypasses the header while the ring starts |
| M_core_up_p | pfet_01v8_lvt | SP to AP, gate INP | 20 / 0.35 | core pull-up, boosted gate |
| M_latch_up_p | pfet_01v8_lvt | SP to AP, gate AN | 10 / 0.35 | latch between the core nodes |
| M_latch_keep_p | pfet_01v8_lvt | VIN to AP, gate AN | 1 / 0.35 | keeps the latch able to resolve with the header shut |
| M_core_down_p | nfet_01v8_lvt | AP to MP, gate INP, body PW | 10 / 0.35 | core pull-down, boosted gate |
| M_footer_p | nfet_01v8_lvt | MP to VSS, gate EN, body PW | 10 / 0.35 | permission for A's fall |
| M_footer_start_p | nfet_01v8_lvt | MP to VSS, gate START, body PW | 10 / 0.35 | bypasses the footer while the ring starts |
| M_regen_p | nfet_01v8_lvt | MP to VSS, gate OUTN, body PW | 10 / 0.35 | finishes A's fall once the twin's phase is high |
| M_latch_down_p | nfet_01v8_lvt | AP to VSS, gate AN, body PW | 20 / 0.35 | latch between the core nodes |
| M_delay_p | pfet_01v8_lvt | HN to YP, gate VDL, well HN | 1 / 1 | charges the delay node EP, the delay element |
| M_delay_gate_p | pfet_01v8_lvt | YP to EP, gate INP, well HN | 1 / 0.35 | lets EP charge only after INP falls |
| M_delay_reset_p | nfet_01v8_lvt | EP to VSS, gate INP, body PW | 1 / 0.35 | empties EP while INP is high |
| M_block_p | pfet_01v8_lvt | VIN to DP, gate INN | 2 / 0.35 | shuts the header while INN is low |
| M_permit_p | nfet_01v8_lvt | DP to LN, gate EP, p-well on LN | 4 / 0.35 | opens the header once EP is high, with its gate pulled below ground |
| C_bootstrap_high_p | ideal, 'cbootstrap' | AP to HP | | lifts H |
| C_bootstrap_low_p | ideal, 'cbootstrap' | AP to LP | | pushes L down |
| M_precharge_high_p | pfet_01v8_lvt | VIN to HP, gate INN, well HP | 20 / 1 | recharges H while A is low |
| M_start_high_p | pfet_01v8 | VIN to HP, gate HP, well HP | 1 / 0.5 | keeps H near VIN before the ring runs |
| M_precharge_low_p | nfet_01v8_lvt | LP to VSS, gate INN, p-well on LP | 10 / 0.35 | recharges L while A is high |
| M_start_low_p | pfet_01v8 | LP to VSS, gate VSS, well VIN | 1 / 0.5 | keeps L from rising far above VSS |
| M_out_high_p | pfet_01v8_lvt | HP to QP, gate AN, well HP | 30 / 0.35 | output inverter, high side |
| M_out_high_cut_p | pfet_01v8_lvt | QP to OUTP, gate OUTN, well HP | 30 / 0.35 | holds the high side off until the twin's phase has fallen |
| M_out_low_p | nfet_01v8_lvt | LP to OUTP, gate AN, p-well on LP | 10 / 0.35 | output inverter, low side |
| M_detect_p | pfet_01v8 | HP to DET, gate LN, well HP | 2 / 0.5 | start detector |

Half N is the mirror image, with P and N exchanged. The capacitors are ideal and take the design point's bootstrap capacitance for the corner's process (3.58 pF at ss, 4.15 pF at tt, 4.76 pF at ff), as in the first stage; we kept those values because no run here asked for others. The core, footer, regeneration, latch and reset nfets of both stages sit in one p-well over deep n-well, PW. The nets that go below ground are OUTP, OUTN, LP, LN, DP and DN. They touch only gates, capacitor plates, p+ diffusion in an n-well at or above VSS and nfets in their own p-wells on LP or LN, and the schematic marks them with `* below_ground`. A stage holds 488 um of transistor width, and the ring 1,011 um.

The ring adds the crossing, the start path's bias and detector logic, and a weak pull-down on VDL.

| Device | Type | Connection | W / L, um | Role |
|---|---|---|---|---|
| M_bias_switch | pfet_01v8_lvt | VIN to PWT, gate DET | 2 / 0.35 | feeds the divider until the detector fires |
| M_bias_upper, M_bias_lower, M_bias_lowest | pfet_01v8_lvt | diode-connected, each in its own n-well on its source, PWT to PW to VSS | 5 / 0.35 each | divider, PW at two thirds of VIN less the switch's drop |
| M_release | nfet_01v8_lvt | PW to VSS, gate DET | 2 / 0.35 | returns PW to VSS |
| M_start_up, M_start_down | pfet_01v8_lvt, nfet_01v8_lvt | inverter from DET to START | 0.42 / 1 and 4 / 0.35 | START, high while the ring starts |
| M_run_up, M_run_down | pfet_01v8_lvt, nfet_01v8_lvt | inverter from START to RUN | 2 / 0.35 each | RUN, low while the ring starts |
| M_detect_hold | nfet_01v8_lvt | DET to VSS, gate START | 0.42 / 4 | holds DET low until the detectors overcome it |
| M_detect_cap | nfet_01v8_lvt | gate on DET, the rest on VSS | 5 / 5 | keeps DET low while VIN ramps |
| M_vdl_pull_down_1 to 5 | nfet_01v8 | in series from VDL to VSS, gates on VIN | 0.42 / 15 each | pulls VDL towards the fast end while the amplifier is unpowered |

## How the stage works

At event A, INP falls to about -VIN and INN rises to about 2·VIN. Before the event the header of half P is shut, because its gate DP was pulled up to VIN by the block device while INN was low, and the footer of half N is shut, because its gate EP was emptied while INP was high. The inputs have moved but neither core node can, so nothing in the stage changes: the rails keep their charge and both phases hold. EP now charges from HN, which is still boosted, through the delay device, whose gate is VDL. When EP passes a threshold it opens half N's footer, so AN starts to fall through the core pull-down with its boosted gate, and it opens the permit device, which pulls DP towards LN. As AN falls, LN is pushed below ground and takes DP with it, so the header opens with its gate below ground, and AP rises through the core pull-up with its boosted gate. Half N's phase falls to LN as AP rises, half P's phase then goes to HP, and the regeneration device of half N, gated by that phase, finishes AN's fall. The two core nodes move together and at full drive, and the delay is the time EP takes to charge.

VDL therefore slows the ring by starving only the small delay node, not the node that kicks the bootstrap capacitors. Its sense is that VDL at VSS is the fast end, where the delay device has the whole boosted rail across its gate, and a higher VDL is slower. No nfet sits in series in the timing path with an unboosted gate: the footer's gate is EP, which charges from a high rail, and the core pull-down's gate is the boosted input. While VOUT is at 0 V the amplifier cannot drive VDL, and five long nfet_01v8 in series pull it towards VSS. They hold it near VSS only with the amplifier's output capacitance on VDL. With the ring's gates alone on it, the ramp of VIN and the delay devices lift VDL, and at ss, -20 C the ring then stops once its start path releases. The pull-down draws 9.0 nA at ff, 85 C, VIN 0.6 V with VDL at 0.8 V (the ring bench's stopped run, the current into VDL).

Each high rail is recharged under the twin's input, each low rail likewise, and each output's high side is in series with a device gated by the twin's phase, so the high side closes only after the twin's phase has fallen.

## Start path

Before anything is boosted an nfet_01v8_lvt carries 9.7 nA/um at ss, -20 C and 0.45 V where a pfet_01v8_lvt carries 153 nA/um. While the ring starts, the divider holds PW at about two thirds of VIN less the bias switch's drop (0.21 to 0.30 V at 0.45 V in the runs), which lifts the nfets' current several times. START is high, so each footer is bypassed, and RUN is low, so each header is bypassed, and the stage runs as the first design did, with its latch. A detector in each half pulls DET up from its high rail, with its gate on the twin's low rail, so it conducts once the difference between them passes about 0.76 V at tt (1.7·VIN at 0.45 V, for example a rail at 1.3·VIN with the twin's low rail at -0.4·VIN). M_detect_hold pulls DET down against it while START is high. Once DET passes the start inverter's trip, START falls, the hold lets go and DET rises to the rail's peak. The bias switch then shuts with its gate past its source, the release device takes PW to VSS, the bypasses open, and the stage runs on its delay element. DET has no path to VSS once START is low, so the detector draws nothing but leakage at no load, and it holds the ring released while it runs. The divider draws current only while the bias is on.

The bench prints the release as the time from which PW stays below 50 mV to the end of the run. `tests/test_ring_bench.py` sweeps the rail difference on the netlisted detector and hold at tt and finds DET at 0.2 V with 0.762 V across them, where a hand calculation from the device tables gives 0.69 V.

## Bench

`benches/ring.sp` runs the netlisted ring with the design point's two rectifier cells as its load. Each cell has the flying capacitors, gate-coupling capacitors and switch sizes of `design/pump.toml`, the phase's bottom-plate capacitance and the flying node's parasitic from its `[ratios]`, all capacitors ideal, and VOUT held at 1.0 V by a source with 5 uA drawn from it. The phase's capacitor is the point's whole phase parasitic, which already counts the gate-coupling capacitors' series load, and the cell draws those capacitors too, so the bench carries about 0.07 pF of each phase's 2.1 pF load twice, as it did for the first stage. Its 2 ns step was 5 to 10% off in the first stage's currents above 20 MHz (`doc/ring_currents.md`), and the second stage runs under 11 MHz, where one point of its sweeps agrees within 0.5% at a quarter of the step (Against VDL). VIN ramps from 0 V in 100 ns or 100 us, VDL is a source at 0 V, the fast end, and no source touches the ring itself. The deck writes the phases, the VIN current and, for a ring with a start path, PW to an ASCII raw file, and `pickup/ring/measure.py` reads it and gives the frequency, each phase's high and low level and 10-90% edges, the mean current from VIN, the phase between each stage's two outputs, the start time and the release. Every figure is taken over the last 20 us of the run. The start time is the first time at which every phase swings at least 90% of its settled swing over one period, and only a ring that passes the boost and anti-phase checks has one.

| Check | Limit |
|---|---|
| start | at most 200 us from the start of the ramp, a tenth of the start-up row's 2 ms |
| anti_phase_1, anti_phase_2 | 180 ± 20 degrees between a stage's two outputs |
| boost_high | every phase's high level at least 1.1·VIN |
| boost_low | every phase's low level at most -0.1·VIN |

`build/venv/bin/python -m pickup.ring.bench` runs every corner of `signoff/pump_full.toml` at VIN 0.45 V from both ramps and at 0.5 V and 0.6 V from the fast ramp, ss, -20 C at 0.4 V from both ramps, and ff, 85 C at 0.6 V with VDL at 0.8 V. `--attempts` starts each stage we tried, or those named, at tt, ss_cold and ff_hot.

## Results

The figures below come from `doc/ring_bench.md`, written by `python -m pickup.ring.bench` at commit f112f7e in 1,023 s on 4 workers. Its header says the commit had uncommitted changes, and the only one was the run's own log file, which we had put in the clone. These are the runs from VIN ramped to 0.45 V in 100 ns, with VDL at the fast end.

| Corner | Start, us | Release, us | Frequency, MHz | Lowest high, V | Highest low, V | Rise / fall of P1, ns | Current from VIN, uA | Phase 1 / 2, deg | Checks failed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5 | 4.8 | 1.123 | 0.518 | -0.108 | 310 / 204 | 7.03 | 177 / 199 | none |
| tt_cold | no start | 36.5 | 0.350 | 0.508 | -0.097 | 878 / 435 | 2.35 | 148 / 185 | start, anti_phase_1 |
| tt_hot | 1.2 | 1.5 | 2.837 | 0.511 | -0.152 | 99 / 95 | 18.14 | 180 / 180 | none |
| ss_cold | 72.9 | 74.9 | 0.128 | 0.516 | -0.153 | 2910 / 2253 | 0.86 | 181 / 182 | none in this run |
| ss_hot | 2.4 | 2.5 | 1.643 | 0.516 | -0.163 | 191 / 151 | 10.18 | 178 / 190 | none |
| ff_cold | 2.5 | held | 3.955 | 0.546 | -0.176 | 48 / 52 | 24.89 | 181 / 188 | none |
| ff_hot | no start | 1.9 | 4.046 | 0.494 | -0.125 | 61 / 67 | 29.83 | 180 / 180 | start, boost_high |

The ss_cold row is the bench's one nominal run. There the latch resolves on numerical noise, and with device mismatch the ring runs out of anti-phase, so it does not pass there (`ring:start`, `ring:symmetry`).

The full-speed frequency at ss, -20 C and 0.45 V is 0.128 MHz, where the design point asks for 2 MHz. The delay node charges through the 1 um delay device from a high rail that stands near 1.2·VIN under the rectifier's load, not near 2·VIN, so at VDL = 0 V the device has only about 0.5 V of drive and the ring spends most of each half period waiting. The first stage ran at 1.113 MHz there without a delay element of this kind. At ss, -20 C the ring starts in 72.9 us and releases its start path at 74.9 us. At tt, tt_hot and ss_hot it starts within 2.5 us and releases within 5 us. At ff_cold it starts and passes every check, but its detector never overcomes the hold, so it runs with the p-well biased and its delay element bypassed, which is `ring:start_release` in `signoff/pending`. At tt_cold the first stage's outputs settle 148 degrees apart after the release, and at ff_hot the lowest high level, 0.494 V, misses 1.1·VIN by 1 mV. The ring draws 7.0 uA from VIN at tt and 30 uA at ff, 85 C at full speed, against 18 and 79 uA for the first stage, because it runs four to five times slower.

From the 100 us ramp the stage starts at tt, tt_hot, ss_hot and ff_cold in 84 to 95 us from the beginning of the ramp. At ss, -20 C it releases at 168 us and then stops, at tt_cold it falls out of anti-phase as from the fast ramp, and at ff_hot it latches with every phase at a rail and never releases. From 0.5 V and the fast ramp it passes at tt, tt_hot, ss_hot, ff_cold and ff_hot and fails at ss, -20 C and tt_cold on its anti-phase. From a 100 us ramp to 0.5 V at ff, 85 C it latches with every phase at a rail and never releases PW. From 0.6 V it passes only at tt and ss_hot. For the stretch row at ss, -20 C and 0.4 V it rests with every phase near 0.10 V from both ramps and never leaves the start path. At ff, 85 C and 0.6 V with VDL at 0.8 V the ring starts, releases at 0.3 us and stops, with its phases at 0 V and 0.6 V, and draws 2.25 uA from VIN with its cells, while VDL's source delivers 9.0 nA. When VDL returns to 0 V it stays stopped, with its phases at rest between VSS and VIN, DET high and PW released.

The bench holds VOUT at 1.0 V, where the cells barely load the phases. With VOUT at 0 V, as at power-up, the ring does not start at tt from a 100 ns ramp to 0.5 V. Its phases park between the rails and PW is never released.

## Against VDL

`python -m pickup.ring.currents` runs the ring with its cells, the ring and the cells' input switches on separate VIN sources, VOUT held at 1.0 V, and VDL moved to each point after the start. At commit 72a748b we ran its sweeps at tt and 0.5 V and at ff, 85 C and 0.6 V and its search for 5 uA at tt and 0.5 V, but the slowest points needed 100 us and 500 us windows, and we stopped the run before it wrote `doc/ring_currents.md`, which therefore still holds the first stage. The table below gives ngspice's own means as the deck prints them, from the end of VDL's move to the end of the run, 20 us long or 100 us where that run finished too (tt at VDL 0.1 V to 0.3 V), so it has currents but no frequency, levels or phases.

| Corner | VIN, V | VDL, V | Ring from VIN, uA | Input switches from VIN, uA | Delivered, uA |
|---|---|---|---|---|---|
| tt | 0.5 | 0 | 18.09 | 0.38 | 0.387 |
| tt | 0.5 | 0.1 | 17.22 | 0.58 | 0.580 |
| tt | 0.5 | 0.2 | 9.46 | 0.56 | 0.568 |
| tt | 0.5 | 0.3 | 3.55 | 0.20 | 0.198 |
| tt | 0.5 | 0.4 | 1.69 | 0.02 | 0.004 |
| ff_hot | 0.6 | 0.2 | 159.0 | 17.47 | 17.51 |
| ff_hot | 0.6 | 0.35 | 125.7 | 11.81 | 11.76 |
| ff_hot | 0.6 | 0.5 | 53.79 | 0.83 | 0.852 |
| ff_hot | 0.6 | 0.65 | 8.02 | -0.08 | 0.007 |

The ring's current falls steadily as VDL rises, at both corners. At tt and 0.5 V the cells never deliver 5 uA: the most is 0.58 uA, at VDL 0.1 V, and at VDL 0 V, where the search stops because even there it is short of 5 uA, they deliver 0.387 uA for 18.47 uA from VIN, 4.2% efficiency. At ff, 85 C and 0.6 V the ring delivers 17.5 uA at VDL 0.2 V, crosses the plan's 0.275 uA no-load current between 0.5 V and 0.65 V, where it still draws 8 to 54 uA, and stopped at VDL 0.8 V it draws 2.25 uA with its cells (the ring bench's run). Without the frequencies and levels the run did not give, we cannot name the slowest point at which every phase stays boosted. The one point run again at a quarter of the step, ff, 85 C and VDL 0.2 V, agrees within 0.5% in the delivered current and 0.1% in the ring's.

## Attempts

Each stage we tried is in `benches/ring_attempts/` as a ring netlist that the bench can include. Attempts 1 to 13 are the first design's, with their starts in `doc/ring_attempts.md` (attempts 1 to 10) and `doc/ring_attempts_new.md` (11 to 13), and their record in the first stage's version of this document. Attempts 14 to 23 belong to this design. Their starts at tt, ss_cold and ff_hot from 0.45 V are in `doc/ring_attempts_second.md`, written by `python -m pickup.ring.bench --attempts` at commit 2076fbb in 5,246 s on 4 workers, while other runs shared the machine. All share the bench's load and the design point's capacitors. A ring is called static below when no phase crosses its mid level in the last 20 us of the 120 us run, and the release is the start path's.

| Ring | Stage | ss_cold, 0.45 V | tt, 0.45 V | ff_hot, 0.45 V |
|---|---|---|---|---|
| attempt14 | the first stage, unchanged | 1.11 MHz, -0.189 to 0.616 V, 203 and 181 degrees, fails anti_phase_1 | starts in 3.5 us, 5.35 MHz, -0.125 to 0.512 V | starts in 1.0 us, 20.4 MHz, -0.062 to 0.543 V |
| attempt15 | the first stage with its core and latch nfets in the forward-biased p-well, the divider, detector and release | 0.522 MHz, -0.023 to 0.686 V, 313 and 161 degrees, fails anti_phase_1, boost_low, released never | starts in 1.2 us, 5.33 MHz, -0.127 to 0.513 V, released at 2.2 us | starts in 0.9 us, 20.3 MHz, -0.062 to 0.543 V, released at 0.5 us |
| attempt16 | a permission header and footer released by a delay node, bypassed while the ring starts, and outputs cut off by the stage's own input | static, phases between 0.11 and 0.26 V, released at 13.7 us | static, phases between 0.03 and 0.69 V, released at 95.7 us | static, phases between 0.03 and 0.45 V, released never |
| attempt17 | 16 without the output cut-off devices | 0.427 MHz, -0.155 to 0.574 V, 147 and 229 degrees, fails anti_phase_1, anti_phase_2, released never | 4.09 MHz, -0.035 to 0.535 V, 180 and 180 degrees, fails boost_low, released never | static, phases between 0.09 and 0.45 V, released never |
| attempt18 | 17 with the first stage's precharges and a 1 um keeper on each core node | 0.252 MHz, -0.187 to 0.651 V, 23 and 41 degrees, fails anti_phase_1, anti_phase_2, released never | starts in 3.4 us, 5.14 MHz, -0.109 to 0.515 V, released never | starts in 1.7 us, 15.3 MHz, -0.079 to 0.542 V, released never |
| attempt19 | 18 with the header bypass driven by its own inverter | 0.568 MHz, -0.198 to 0.660 V, 235 and 183 degrees, fails anti_phase_1, released at 113.6 us | starts in 2.7 us, 5.18 MHz, -0.106 to 0.513 V, released never | starts in 1.3 us, 15.4 MHz, -0.079 to 0.542 V, released never |
| attempt20 | 19 with a low-threshold block device | 0.25 MHz, -0.033 to 0.655 V, 0 and 0 degrees, fails anti_phase_1, anti_phase_2, boost_low, released never | 3.27 MHz, -0.097 to 0.681 V, 150 and 186 degrees, fails anti_phase_1, released never | starts in 3.1 us, 12.9 MHz, -0.074 to 0.552 V, released never |
| attempt21 | 19 with the boost hold: regular-threshold start devices, 1 um long high-rail precharges and each output's high side behind a device gated by the twin's phase | static, phases between -0.18 and 0.50 V, released at 25.2 us | starts in 2.0 us, 4.15 MHz, -0.195 to 0.567 V, released never | starts in 1.0 us, 10.1 MHz, -0.152 to 0.535 V, released never |
| attempt22 | 21 with the start inverter skewed towards its nfet | 0.174 MHz, -0.192 to 0.541 V, 164 and 340 degrees, fails anti_phase_2, released at 77.6 us | 1.22 MHz, -0.073 to 0.495 V, 155 and 179 degrees, fails anti_phase_1, boost_high, released at 5.5 us | 4.06 MHz, -0.081 to 0.475 V, 180 and 180 degrees, fails boost_high, released at 2.4 us |
| attempt23 | 21 with a delay device of 8 um | static, phases between -0.19 and 0.50 V, released at 25.2 us | starts in 2.1 us, 4.28 MHz, -0.192 to 0.567 V, released never | starts in 1.1 us, 10.5 MHz, -0.149 to 0.535 V, released never |
| chosen | 22 with a low-threshold block device of 2 um | starts in 72.9 us, 0.128 MHz, -0.153 to 0.516 V, released at 74.9 us | starts in 2.5 us, 1.12 MHz, -0.108 to 0.518 V, released at 4.8 us | 4.05 MHz, -0.125 to 0.494 V, fails boost_high, released at 1.9 us |

The forward body bias alone (attempt 15) changes little at tt and ff_hot, where the first stage started already, and at ss, -20 C its detector never fires and the stage stays out of anti-phase. The first stages with a delay element rest, latch or lose their boost (attempts 16 and 17), because every device that waits on an input also waits at the symmetric rest, until the first stage's precharges and a small keeper let the latch resolve (attempt 18). From there on the ring starts at tt and ff_hot, but with a balanced start inverter the detector never overcomes its hold at those corners (attempts 18 to 21 and 23), so they pass on forward body bias with the delay element bypassed. Skewing the inverter releases them (attempt 22), and then the run mode shows its own weakness: with a regular-threshold block device the headers do not shut when the phases are only partly boosted, and the stage slows to 1.2 MHz at tt with one stage out of anti-phase. The chosen stage's low-threshold block device fixes tt and tt_hot but not the cold corners. At ss, -20 C every attempt of this design that released its start path either stops (16, 21, 23), runs out of anti-phase (19, 22) or runs at 0.128 MHz (the chosen one).

## What the stage still needs

The stage must start in every corner from 0.45 V, from both ramps, with one set of sizes, and it must run at the sizing's frequency at ss, -20 C. The second design does neither yet. What blocks each:

- **Full speed at ss, -20 C.** The delay device charges EP from a rail that the rectifier's load holds near 1.2·VIN, so with VDL at 0 V it has about 0.5 V of drive and carries a few nanoamperes at ss, -20 C, and the ring runs at 0.128 MHz. A wider device (attempt 23) stops there once released. The delay node needs a source that stays near 2·VIN under load, or a delay device that is short at the fast end only.
- **Release at ff_cold.** The detectors do not overcome their hold there, so the ring stays on forward body bias with its delay element bypassed. The hold and the start inverter were sized at tt and checked at four corners.
- **tt_cold and the slow ramps.** After the release at tt_cold one stage's outputs settle 148 degrees apart, and from the slow ramp the ring stops at ss, -20 C after its release and latches at ff_hot before it. In both the stage leaves its start mode while the rails are only partly boosted.
- **Start with VOUT at 0 V.** The ring has to start against its cells' load at a discharged output, where it now rests at tt and 0.5 V.
- **Restart after a stop.** The loop stops the ring at light load, and with DET high and PW released the start path cannot help it start again when VDL returns to 0 V.
- **The stopped ring's current.** Stopped at ff, 85 C and 0.6 V the ring draws 2.25 uA with its cells, over the no-load row on its own. A hand calculation from our drain-current tables at the run's node voltages puts most of it in the headers and their bypasses with their gates at VIN, the keepers and the start path's bias switch, whose gate DET sags 30 mV under VIN once the rails droop (`tests/test_ring_bench.py`, a listed miss). Each of those needs a gate past its source when off, a longer channel or a stack.

N stays at two, the design point's. We ran no other N here, because the rectifier's design point has two cells and the stage does not yet pass its checks at two. The bootstrap capacitors stay at the design point's values for the same reason.
