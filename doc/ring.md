# Ring oscillator stage

The ring is two differential bootstrapped stages with the second crossed into the first, so its four phases P1, N1, P2 and N2 are 90 degrees apart and each drives one side of a rectifier cell. This document describes the stage drawn at schematic level in `xschem/ring_stage.sch` and the ring in `xschem/ring.sch`, what they do with the design point's rectifier as their load, and every stage we tried on the way. From 0.45 V the chosen stage starts at tt, ss_hot and ff_hot. At ss, -20 C it runs boosted but not in clean anti-phase, so the bench gives it no start time there, and at tt and ff with -20 C it does not start. No stage we tried starts in every corner, so the output row at ss_cold stands unmet in `signoff/pending`.

## The stage

Each half of a stage has a core inverter from VIN behind its delay device, a latch to the twin half's core node, two bootstrap capacitors that lift a high rail H and push down a low rail L, and an output inverter gated by the twin's core node that connects the phase to H or L. The rails are recharged under the twin half's input, which switches before the core nodes do, so a rail's precharge is off before its core node moves. The phase of a half follows its own core node, which makes each half inverting from its input to its phase.

| Device | Type | Connection in half P | Size, um | Role |
|---|---|---|---|---|
| M_delay | pfet_01v8_lvt | VIN to S, gate VDL | W 200, 20 fingers | current-starving delay device |
| M_core_up | pfet_01v8_lvt | S to A, gate IN | W 20, 4 fingers | core inverter |
| M_core_down | nfet_01v8_lvt | A to VSS, gate IN | W 10, 2 fingers | core inverter |
| M_latch_up | pfet_01v8_lvt | S to A, gate the twin's A | W 30 | latch between the core nodes |
| M_latch_down | nfet_01v8_lvt | A to VSS, gate the twin's A | W 60 | latch between the core nodes |
| C_bootstrap_high | ideal, 'cbootstrap' | A to H | | lifts H to about 2·VIN |
| C_bootstrap_low | ideal, 'cbootstrap' | A to L | | pushes L to about -VIN |
| M_precharge_high | pfet_01v8_lvt | VIN to H, gate the twin's IN, well on H | W 10 | recharges H while A is low |
| M_start_high | pfet_01v8_lvt | VIN to H, gate H | W 1 | keeps H near VIN before the ring runs |
| M_precharge_low | nfet_01v8_lvt | L to VSS, gate the twin's IN, p-well on L | W 10 | recharges L while A is high |
| M_start_low | pfet_01v8_lvt | L to VSS, gate VSS, well on VIN | W 1 | keeps L from rising far above VSS |
| M_out_high | pfet_01v8_lvt | H to OUT, gate the twin's A, well on H | W 20, 4 fingers | output inverter, high side |
| M_out_low | nfet_01v8_lvt | L to OUT, gate the twin's A, p-well on L | W 10, 2 fingers | output inverter, low side |

Every length is 0.35 um. Both halves are alike. The capacitors are ideal and take the design point's bootstrap capacitance for the corner's process (3.58 pF at ss, 4.15 pF at tt, 4.76 pF at ff). The layout replaces each one with a tile of its own and keeps its name. L goes to about -VIN, so M_precharge_low and M_out_low each sit in their own p-well over deep n-well with the p-well on L. Every other node below ground touches only gates, capacitor plates and p+ diffusion in an n-well at or above VSS. The schematic marks OUTP, OUTN, LP and LN with `* below_ground`.

The ring adds the crossing and a pull-down of five nfet_01v8 of W 0.42 um and L 15 um in series from VDL to VSS, their gates on VIN. It holds VDL low while VOUT is at 0 V and the amplifier cannot drive it, and draws 9.0 nA at ff, 85 C, VIN 0.6 V with VDL at 0.8 V (a DC run of the stack alone). One nfet_01v8 of L 20 um cannot be used, because at the ss corner its model bin stops ngspice with a negative Pclm.

A stage holds 744 um of transistor width, 400 um of it in the two delay devices and 180 um in the latch, and the ring 1,490 um with the pull-down.

## How the stage works

With the ring running and boosted, half P's input falls to about -VIN while half N's rises to about 2·VIN. Half N's rising input turns half P's H precharge off and its L precharge on, and pulls half N's core node down through its core nfet with boosted drive. Half P's core pfet raises A through the delay device, and the latch completes the swap. A rising lifts half P's H from VIN to about 2·VIN while its L is held at VSS, and half N's falling core node pushes its L, recharged to VSS a half period before, to about -VIN. Half P's output inverter is gated by half N's core node, now low, so OUTP goes to H, and OUTN goes to half N's L.

The latch is what starts the ring. Before anything is boosted, its 60 um pull-down and 30 um pull-up set the core nodes to full levels, so each output inverter sees a full swing on its gate and each rail a full kick, where in the stages without it (Attempts below) the core nodes settled a few tenths of a volt above VSS and nothing could gain. We sized it so that an unboosted input does not flip it through the weak core nfet alone, while the core pfet on the rising side can, after which the latch's own pull-down finishes the other side. We did not run a separate check of that balance. Its pull-up sits behind the delay device, so VDL starves the whole rise.

The stage has no deliberate asymmetry. From an exactly symmetric 0 V start its latch resolves on ngspice's numerical noise, and in silicon on mismatch. The sizes were found by a short sweep of the latch and precharge widths (attempts 12 and 13 are two of its points), and neighbouring sizes give different corners, so the stage is not yet robust to its own sizing.

## Bench

`benches/ring.sp` runs the netlisted ring with the design point's two rectifier cells as its load. Each cell has the flying capacitors, gate-coupling capacitors and switch sizes of `design/pump.toml`, the phase's bottom-plate capacitance and the flying node's parasitic from its `[ratios]`, all capacitors ideal, and VOUT held at 1.0 V by a source with 5 uA drawn from it. The phase's capacitor is the point's whole phase parasitic, which already counts the gate-coupling capacitors' series load, and the cell draws those capacitors too, so the bench carries about 0.07 pF of each phase's 2.1 pF load twice. The stage bench of the sizing (`benches/ring_stage.sp`) takes it out, and this bench keeps it until its next full run, so that its table stays comparable. Its 2 ns step is coarse for the fastest rings. On the currents bench (`doc/ring_currents.md`) a 0.5 ns step moved the delivered current by 5 to 10% against 2 ns, and 0.25 ns agreed with 0.5 ns within 2%, so the figures above 20 MHz here carry that much error. VIN ramps from 0 V in 100 ns or 100 us, VDL is a source at 0 V, and no source touches the ring itself. The deck writes the phases and the VIN current to an ASCII raw file, and `pickup/ring/measure.py` reads it and gives the frequency, each phase's high and low level and 10-90% edges, the mean current from VIN, the phase between each stage's two outputs and the start time. Every figure is taken over the last 20 us of the run. The start time is the first time at which every phase swings at least 90% of its settled swing over one period, and only a ring that passes the boost and anti-phase checks has one. Any other ring reports an infinite start time.

| Check | Limit |
|---|---|
| start | at most 200 us from the start of the ramp, a tenth of the start-up row's 2 ms |
| anti_phase_1, anti_phase_2 | 180 ± 20 degrees between a stage's two outputs |
| boost_high | every phase's high level at least 1.1·VIN |
| boost_low | every phase's low level at most -0.1·VIN |

`build/venv/bin/python -m pickup.ring.bench` runs every corner of `signoff/pump_full.toml` at VIN 0.45 V from both ramps and at 0.5 V and 0.6 V from the fast ramp, ss, -20 C at 0.4 V from both ramps, and ff, 85 C at 0.6 V with VDL at 0.8 V. It writes `doc/ring_bench.md`, which took 3,778 s on 4 workers while another run shared the machine. `--attempts` starts each stage we tried, or those named, at tt, ss_cold and ff_hot and writes `doc/ring_attempts.md` or the file given with `--out`.

## Results

The figures below come from `doc/ring_bench.md`, written by `python -m pickup.ring.bench` at commit c08c875 in 3,778 s on 4 workers. These are the runs from VIN ramped to 0.45 V in 100 ns.

| Corner | Start, us | Frequency, MHz | Lowest high, V | Highest low, V | Rise / fall of P1, ns | Current from VIN, uA | Phase 1 / 2, deg | Checks failed |
|---|---|---|---|---|---|---|---|---|
| tt | 3.5 | 5.353 | 0.512 | -0.125 | 51.1 / 40.3 | 18.35 | 180 / 180 | none |
| tt_cold | no start | 0.548 | 0.378 | 0.033 | 952.7 / 2248.5 | 2.58 | 95 / 230 | start, anti_phase_1, anti_phase_2, boost_high, boost_low |
| tt_hot | no start | 17.543 | 0.571 | -0.036 | 10.2 / 18.4 | 55.87 | 180 / 180 | start, boost_low |
| ss_cold | no start | 1.113 | 0.616 | -0.189 | 1055.5 / 395.5 | 3.41 | 203 / 181 | start, anti_phase_1 |
| ss_hot | 3.1 | 10.891 | 0.588 | -0.097 | 19.9 / 30.3 | 32.36 | 180 / 180 | none |
| ff_cold | no start | 2.080 | 0.437 | 0.443 | 27.0 / 133.9 | 7.54 | 268 / 37 | start, anti_phase_1, anti_phase_2, boost_high, boost_low |
| ff_hot | 1.0 | 20.353 | 0.543 | -0.062 | 9.1 / 15.2 | 79.42 | 180 / 180 | none |

The stage passes every check at tt, ss_hot and ff_hot, with its phases from -0.06 to -0.13 V up to 0.51 to 0.59 V. At ss, -20 C it runs at 1.1 MHz from -0.19 to 0.62 V, but the first stage's two phases are 203 degrees apart and its swing changes from period to period, so it fails the anti-phase check and has no start time. At tt, 85 C its low level reaches only -0.036 V against -0.045 V asked. At tt and ff with -20 C the two halves fall out of anti-phase at 0.45 V, and both start cleanly from 0.5 V (ff_cold) or run there with a start time missing (tt_cold).

From the 100 us ramp the stage starts at ss_hot and ff_hot (98.7 us and 97.0 us from the beginning of the ramp) and fails at tt, where it falls into the same out-of-phase mode as at tt_cold, and at ss_cold and tt_cold as from the fast ramp. For the stretch row at ss, -20 C and 0.4 V it starts from the fast ramp in 86 us at 0.19 MHz, from -0.135 to 0.456 V, and not from the slow one. From 0.5 V and 0.6 V it starts at tt, tt_hot (0.5 V), ss_hot (0.5 V) and ff_cold and ff_hot, at up to 54 MHz. At ff, 85 C and 0.6 V with VDL at 0.8 V the ring stops, all phases at VIN, and VDL's source delivers 9.0 nA, nearly all of it into the pull-down.

The current from VIN is 18 uA at tt and 79 uA at ff, 85 C from 0.45 V at full speed, with VOUT held at 1.0 V, which is far above what the ring may take at its working frequency. The loop sets that frequency through VDL, and the delay lines' range and the ring's share of the budgets belong to the sizing's second part.

## Attempts

Each stage we tried is in `benches/ring_attempts/` as a ring netlist that the bench can include. Their starts at tt, ss_cold and ff_hot from 0.45 V are in `doc/ring_attempts.md` for attempts 1 to 10, written by `python -m pickup.ring.bench --attempts` from the code and netlists of commit ca8367f before it was committed (its header names b28c072 with uncommitted changes), and in `doc/ring_attempts_new.md` for attempts 11 to 13, written at commit 09166dd. All share the chosen stage's load and capacitors and a 200 um delay device. The core inverter is 20 um of pfet and 10 um of nfet in all but attempt 6, where it is 40 and 20 um. A ring is called static below when no phase crosses its mid level in the last 20 us of the 120 us run.

| Ring | Stage | ss_cold, 0.45 V | tt, 0.45 V | ff_hot, 0.45 V |
|---|---|---|---|---|
| attempt1 | latch between the core nodes, output pair gated by the twin's core node, H recharged by a pfet and L by an nfet, both gated by the half's own phase (the first reference of the plan) | static, 0.26 to 0.35 V | 1.42 MHz in anti-phase, 0.27 to 0.37 V | static near 0.35 V |
| attempt2 | as 1, with H recharged by an nfet gated by the twin's H, L by a pfet gated by the twin's L, and diode-connected start devices on both rails | static, 0.14 to 0.51 V | static near 0.11 V | 11.4 MHz in anti-phase, 0.28 to 0.42 V |
| attempt3 | as 1, with L recharged by a pfet gated by the twin phase and diode-connected start devices on both rails | 0.56 MHz in anti-phase (181 and 179 degrees), 0.29 to 0.54 V | 9.7 MHz in anti-phase, 0.31 to 0.61 V | 0.77 MHz, both halves in phase |
| attempt4 | as 3 without the start devices and with the latch's pull-ups behind the delay device | 0.19 MHz, 171 and 173 degrees, 0.25 to 0.46 V | 8.5 MHz in anti-phase, 0.37 to 0.63 V | 0.41 MHz, both halves in phase |
| attempt5 | as 4 with L recharged by an nfet gated by its own phase | static near 0.21 V | static near 0.24 V | static near 0.34 V |
| attempt6 | output inverter gated by the stage's input, an output latch of half its width, both rails recharged under the twin input | static near 0.26 V | static, each stage's two phases equal | static, each stage's two phases equal |
| attempt7 | attempt 11 with both rails recharged under the twin input, L by an nfet | static near 0.24 to 0.27 V | static, 0 to 0.50 V | 0.42 MHz, 232 and 233 degrees |
| attempt8 | attempt 11 with an nfet from L to VSS gated by VIN (W 10, L 1) | static, 0 to 0.41 V | static, 0 to 0.42 V | static, 0.02 to 0.45 V |
| attempt9 | attempt 8 with H recharged under the twin input and no pfet start device on L | static, 0 to 0.49 V | static, 0 to 0.46 V | static, 0 to 0.45 V |
| attempt10 | attempt 9 with H recharged through a second pfet gated by its own phase | static, 0.22 to 0.33 V | static, 0 to 0.58 V | static, 0 to 0.45 V |
| attempt11 | output latch on the half's own rails gated by the twin phase, H recharged under its own phase, L under the twin phase, diode-connected start devices (the chosen stage of commit ca8367f) | static near 0.25 V | 1.52 MHz in anti-phase, 0.15 to 0.53 V | 4.1 MHz, boosted, 223 and 272 degrees |
| attempt12 | latch between the core nodes of 20 um up and 40 um down, output inverter gated by the twin's core node, both rails recharged under the twin input, diode-connected start devices | starts in 21 us, 0.81 MHz in anti-phase, -0.15 to 0.56 V | 1.30 MHz, out of anti-phase, 0.44 to 0.46 V | 12.6 MHz, boosted, 98 and 254 degrees |
| attempt13 | as 12 with the latch's pull-up behind the delay device and both precharges 10 um wide | 0.52 MHz, -0.17 to 0.54 V, 127 and 203 degrees | starts in 12.4 us, 4.4 MHz, -0.11 to 0.52 V | 17.5 MHz in anti-phase, low level 0.019 V |
| chosen | as 13 with a latch of 30 um up and 60 um down | 1.11 MHz, -0.19 to 0.62 V, 203 and 181 degrees | starts in 3.5 us, 5.35 MHz, -0.13 to 0.51 V | starts in 1.0 us, 20.4 MHz, -0.06 to 0.54 V |

Attempts 1 to 11 have no latch that sets their core nodes to full levels before the ring runs. None of them starts at ss, -20 C and 0.45 V, and most rest there with every node a few tenths of a volt above VSS, where nothing has gain. Attempts 12 and 13 and the chosen stage add that latch. Attempt 12 starts at ss, -20 C in 21 us and passes every check there, which is the best figure reached at that corner, but it does not start at tt or ff_hot. The chosen stage starts at tt and ff_hot and runs boosted at ss_cold without passing its anti-phase check. The three differ only in the latch's and precharges' widths, so within this family the corners trade against each other and no size we tried holds all three.

While looking for the cause we also ran scratch decks that are not kept. With an nfet from L to VSS gated by VIN on attempt 11 (attempt 8), the ring left its rest at ss, -20 C after about 40 us and ran unboosted with 40 to 50 us between transitions until 150 us. A sweep of the latch widths and precharge widths of attempts 12 and 13 at tt, ss_cold and ff_hot gave the sizes of the chosen stage, and its neighbours changed which corners start.

## What the stage still needs

The stage must start in every corner from 0.45 V, both ramps, with one set of sizes. It does at tt, ss_hot and ff_hot. At ss, -20 C it runs boosted with its stages 203 and 181 degrees apart and a swing that changes from period to period, and at tt, -20 C and ff, -20 C its two halves fall out of anti-phase. The stage has no deliberate asymmetry, and where an exactly symmetric start resolves on numerical noise, the mode the ring falls into may also depend on it. Neighbouring sizes move the failing corners around (Attempts), so the next step is to understand the out-of-phase mode at the cold corners rather than to sweep further.

At ss, -20 C and 0.45 V, before anything is boosted, an nfet_01v8_lvt carries 19 nA per um at L 0.35 um (`benches/start_devices_ss_cold.sp`) against the pfet_01v8_lvt's 153 nA, which is why the chosen stage's latch pull-down is 60 um. We looked at two stronger pull-downs and built neither.

| Candidate | ss, -20 C, VIN 0.45 V | ff, 85 C, VIN 0.6 V | Why not |
|---|---|---|---|
| the core pull-down (nfet_01v8_lvt, W 10 um) in its own p-well, forward-biased to VIN | 3.29 uA against 0.19 uA, 97 pA into the p-well | 15.7 uA into the p-well | the p-well current alone breaks the no-load row |
| nfet_03v3_nvt, W 1 um, L 0.5 um | 62.5 uA at VIN on its gate, 3.7 uA at 0 V | 107 uA and 26.7 uA | not one of the plan's four transistors, it adds thick-oxide and native layers that no cell has been signed off with, and it is on at 0 V |

The stage's current from VIN at full speed (18 uA at tt, 79 uA at ff, 85 C) and its latch's share of it go to the sizing's second part, with the delay lines that set the working frequency. The layout issue draws the chosen stage, replacing each ideal capacitor by its tile, and the model issue can put the design point on measured phases at tt, ss_hot and ff_hot but not yet at ss, -20 C.
