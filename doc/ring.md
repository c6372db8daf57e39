# Ring oscillator stage

The ring is two differential bootstrapped stages with the second crossed into the first, so its four phases P1, N1, P2 and N2 are 90 degrees apart and each drives one side of a rectifier cell. This document describes the stage drawn at schematic level in `xschem/ring_stage.sch` and the ring in `xschem/ring.sch`, what they do with the design point's rectifier as their load, and every stage we tried on the way. The stage does not start at ss, -20 C from any input we tried, and it does not start at tt, -20 C either. The output row at ss_cold therefore stands unmet in `signoff/pending`, and the sizing cannot yet be put on real phases.

## The stage

Each half of a stage has a core inverter from VIN, two bootstrap capacitors that lift a high rail H and push down a low rail L, and an output pair that connects the phase to one of its own rails. The output pairs of the two halves are gated by each other's phase, so they form a latch whose supply rails swap each time the core nodes swap. The phase of a half is high when its core node A is high, which makes each half inverting from its input to its phase.

| Device | Half P | Connection | Size, um | Role |
|---|---|---|---|---|
| M_delay | pfet_01v8_lvt | VIN to S, gate VDL | W 200, 20 fingers, L 0.35 | current-starving delay device |
| M_core_up | pfet_01v8_lvt | S to A, gate IN | W 20, L 0.35 | core inverter |
| M_core_down | nfet_01v8_lvt | A to VSS, gate IN | W 10, L 0.35 | core inverter |
| C_bootstrap_high | ideal, 'cbootstrap' | A to H | | lifts H to about 2·VIN |
| C_bootstrap_low | ideal, 'cbootstrap' | A to L | | pushes L to about -VIN |
| M_precharge_high | pfet_01v8_lvt | VIN to H, gate OUT, well on H | W 5, L 0.35 | recharges H while the phase is low |
| M_start_high | pfet_01v8_lvt | VIN to H, gate H | W 1, L 0.35 | keeps H near VIN before the ring runs |
| M_precharge_low | pfet_01v8_lvt | L to VSS, gate the twin's OUT, well on VIN | W 5, L 0.35 | recharges L while the twin phase is low |
| M_start_low | pfet_01v8_lvt | L to VSS, gate VSS, well on VIN | W 1, L 0.35 | keeps L from rising far above VSS |
| M_out_high | pfet_01v8_lvt | H to OUT, gate the twin's OUT, well on H | W 21 (20 in half N), 4 fingers, L 0.35 | output latch, high side |
| M_out_low | nfet_01v8_lvt | L to OUT, gate the twin's OUT, p-well on L | W 10, 2 fingers, L 0.35 | output latch, low side |

Half P's M_out_high is 5% wider than half N's, so that a stage at rest resolves its latch the same way every time. The capacitors are ideal and take the design point's bootstrap capacitance for the corner's process (3.58 pF at ss, 4.15 pF at tt, 4.76 pF at ff). The layout replaces each one with a tile of its own and keeps its name. M_out_low and L carry a node that goes to about -VIN, so M_out_low sits in its own p-well over deep n-well with the p-well on L. Every other node below ground touches only gates, capacitor plates and p+ diffusion in an n-well at or above VSS. The schematic marks OUTP, OUTN, LP and LN with `* below_ground`.

The ring adds the crossing and a pull-down of five nfet_01v8 of W 0.42 um and L 15 um in series from VDL to VSS, their gates on VIN. It holds VDL low while VOUT is at 0 V and the amplifier cannot drive it, and draws 9.0 nA at ff, 85 C, VIN 0.6 V with VDL at 0.8 V (a DC run of the stack alone). One nfet_01v8 of L 20 um cannot be used, because at the ss corner its model bin stops ngspice with a negative Pclm.

The stage holds 545 um of transistor width, 400 um of it in the two delay devices, and the ring 1,092 um with the pull-down.

## How the stage works

With the ring running and boosted, half P's input falls to about -VIN and its core node A rises from VSS to VIN. Its H was recharged to VIN while A was low, so H rises to about 2·VIN, and its L, recharged to VSS, rises to about VIN. The twin half's A falls at the same time, taking its H to VIN and its L to about -VIN. The output latch now has its high side on the higher H and its low side on the lower L, so OUTP flips to H and OUTN to L. Because the outputs are a latch, the two phases of a stage can never rest equal, and because the differential loop of the crossed ring has an odd number of inversions, the ring has no state in which every stage can rest. That is what the earlier stages lacked (Attempts below).

## Bench

`benches/ring.sp` runs the netlisted ring with the design point's two rectifier cells as its load. Each cell has the flying capacitors, gate-coupling capacitors and switch sizes of `design/pump.toml`, the phase's bottom-plate capacitance and the flying node's parasitic from its `[ratios]`, all capacitors ideal, and VOUT held at 1.0 V by a source with 5 uA drawn from it. VIN ramps from 0 V in 100 ns or 100 us, VDL is a source at 0 V, and no source touches the ring itself. The deck writes the phases and the VIN current to an ASCII raw file, and `pickup/ring/measure.py` reads it and gives the frequency, each phase's high and low level and 10-90% edges, the mean current from VIN, the phase between each stage's two outputs and the start time. Every figure is taken over the last 20 us of the run. The start time is the first time at which every phase swings at least 90% of its settled swing over one period, and only a ring that passes the boost and anti-phase checks has one. Any other ring reports an infinite start time.

| Check | Limit |
|---|---|
| start | at most 200 us from the start of the ramp, a tenth of the start-up row's 2 ms |
| anti_phase_1, anti_phase_2 | 180 ± 20 degrees between a stage's two outputs |
| boost_high | every phase's high level at least 1.1·VIN |
| boost_low | every phase's low level at most -0.1·VIN |

`build/venv/bin/python -m pickup.ring.bench` runs every corner of `signoff/pump_full.toml` at VIN 0.45 V from both ramps and at 0.5 V and 0.6 V from the fast ramp, ss, -20 C at 0.4 V from both ramps, and ff, 85 C at 0.6 V with VDL at 0.8 V. It writes `doc/ring_bench.md`, about 25 minutes on 8 cores. `--attempts` starts each stage we tried at tt, ss_cold and ff_hot and writes `doc/ring_attempts.md`.

## Results

The figures below come from `doc/ring_bench.md`, written by `python -m pickup.ring.bench` at commit b28c072 with the changes of this issue not yet committed. No corner passes every check at VIN 0.45 V, so no run has a start time. The slow ramp gives the same figures as the fast one within a few percent wherever the ring runs, and the same rest where it does not.

| Corner | What the ring does from 0 V, VIN 0.45 V | Frequency, MHz | Lowest high, V | Highest low, V | Rise / fall of P1, ns | Current from VIN, uA | Phase 1 / 2, deg |
|---|---|---|---|---|---|---|---|
| tt | runs differentially, low side not boosted | 1.577 | 0.529 | 0.155 | 121 / 162 | 2.32 | 181 / 180 |
| tt_cold | rests, every phase near 0.32 V | 0 | 0.316 | 0.321 | | 0.03 | |
| tt_hot | runs boosted but irregularly | 3.061 | 0.670 | -0.066 | 599 / 2627 | 6.84 | 247 / 242 |
| ss_cold | rests, every phase near 0.26 V | 0 | 0.262 | 0.263 | | 0.00 | |
| ss_hot | runs differentially, low side not boosted | 1.971 | 0.522 | 0.173 | 102 / 135 | 2.60 | 181 / 180 |
| ff_cold | runs differentially, low side not boosted | 1.620 | 0.533 | 0.145 | 114 / 157 | 2.56 | 169 / 176 |
| ff_hot | runs boosted but irregularly | 3.434 | 0.738 | -0.094 | 488 / 589 | 14.97 | 204 / 288 |

At ss, -20 C the ring also rests from 0.5 V, 0.6 V and the stretch row's 0.4 V (near 0.22 V), from both ramps at 0.4 V. At tt, -20 C it rests from 0.5 V and runs differentially from 0.6 V at 1.84 MHz, low side at -0.040 V. At 0.6 V the ring runs at 7.1 MHz at tt and 13.5 MHz at ff, 85 C, where it passes every check but the start's (its swing differs from period to period, so no period reaches 90% of the window's). At ff, 85 C and 0.6 V with VDL at 0.8 V it slows to 0.21 MHz with phases between 0.42 and 0.57 V, and VDL's source delivers 9.0 nA, nearly all of it into the pull-down.

Where the stage runs, its high rail boosts by 0.07 to 0.08 V at 0.45 V and its low rail not at all, because M_precharge_low is a pfet whose gate, the twin phase, falls only to about 0.15 V and so cannot pull L to VSS. The design point assumes phases from -VIN to 2·VIN; the stage gives 0.16 to 0.53 V at tt.

## Attempts

Each stage we tried is in `benches/ring_attempts/` as a ring netlist that the bench can include, and `doc/ring_attempts.md` holds their starts at tt, ss_cold and ff_hot from 0.45 V, written by `python -m pickup.ring.bench --attempts` at commit b28c072 with the changes of this issue not yet committed. All share the chosen stage's load and capacitors and a 200 um delay device. The core inverter is 20 um of pfet and 10 um of nfet in all but attempt 6, where it is 40 and 20 um. A ring is called static below when no phase crosses its mid level in the last 20 us of the 120 us run.

| Ring | Stage | ss_cold, 0.45 V | tt, 0.45 V | ff_hot, 0.45 V |
|---|---|---|---|---|
| attempt1 | latch between the core nodes, output pair gated by the twin's core node, H recharged by a pfet and L by an nfet, both gated by the half's own phase (the first reference of the plan) | static, 0.26 to 0.35 V | 1.42 MHz in anti-phase, 0.27 to 0.37 V | static near 0.35 V |
| attempt2 | as 1, with H recharged by an nfet gated by the twin's H, L by a pfet gated by the twin's L, and diode-connected start devices on both rails | static, 0.14 to 0.51 V | static near 0.11 V | 11.4 MHz in anti-phase, 0.28 to 0.42 V |
| attempt3 | as 1, with L recharged by a pfet gated by the twin phase and diode-connected start devices on both rails | 0.56 MHz in anti-phase (181 and 179 degrees), 0.29 to 0.54 V | 9.7 MHz in anti-phase, 0.31 to 0.61 V | 0.77 MHz, both halves in phase |
| attempt4 | as 3 without the start devices and with the latch's pull-ups behind the delay device | 0.19 MHz, 171 and 173 degrees, 0.25 to 0.46 V | 8.5 MHz in anti-phase, 0.37 to 0.63 V | 0.41 MHz, both halves in phase |
| attempt5 | as 4 with L recharged by an nfet gated by its own phase | static near 0.21 V | static near 0.24 V | static near 0.34 V |
| attempt6 | output inverter gated by the stage's input, an output latch of half its width, both rails recharged under the twin input | static near 0.26 V | static, each stage's two phases equal | static, each stage's two phases equal |
| attempt7 | the chosen stage with both rails recharged under the twin input, L by an nfet | static near 0.24 to 0.27 V | static, 0 to 0.50 V | 0.42 MHz, 232 and 233 degrees |
| attempt8 | the chosen stage with an nfet from L to VSS gated by VIN (W 10, L 1) | static, 0 to 0.41 V | static, 0 to 0.42 V | static, 0.02 to 0.45 V |
| attempt9 | attempt 8 with H recharged under the twin input and no pfet start device on L | static, 0 to 0.49 V | static, 0 to 0.46 V | static, 0 to 0.45 V |
| attempt10 | attempt 9 with H recharged through a second pfet gated by its own phase | static, 0.22 to 0.33 V | static, 0 to 0.58 V | static, 0 to 0.45 V |
| chosen | output latch on the half's own rails, H recharged under its own phase, L under the twin phase, diode-connected start devices | static near 0.26 V | 1.58 MHz in anti-phase, 0.16 to 0.53 V | 3.4 MHz, boosted, 204 and 288 degrees |

So ten stages besides the chosen one failed to start at ss, -20 C and 0.45 V, and the chosen one fails there too. The best figure reached at that corner is attempt 3's, a differential oscillation at 0.56 MHz whose phases swing from 0.29 to 0.54 V with no negative level, against the design point's 2 MHz from -0.45 to 0.9 V. It fails at ff_hot, where both halves of a stage run in phase, which is why it is not the chosen stage.

Three more runs of the chosen stage with a longer window were made at ss, -20 C while we looked for the cause, with scratch decks that are not kept. With the nfet on L of attempt 8, the ring left its rest after about 40 us and ran as a relaxation oscillator with 40 to 50 us between transitions, phases between 0 and 0.48 V, until 150 us. With that device released after 60 us by an ideal source, which no signed-off stage may hold, it came back to rest. The chosen stage alone rested for the whole of a 300 us run.

## What the stage still needs

At ss, -20 C and 0.45 V, before anything is boosted, every gate sees at most VIN, and an nfet_01v8_lvt then carries 19 nA per um at L 0.35 um against the pfet_01v8_lvt's 153 nA (`benches/start_devices_ss_cold.sp` and the plan's device table). Each core node carries two bootstrap capacitors, 7.2 pF, so a 10 um pull-down needs about 17 us to move it by VIN, and the stages settle at a point where their core nodes, rails and phases all sit a few tenths of a volt above VSS. There the output latch's two rails are within 0.07 V of each other, so it has no gain, and the ring rests. Where a start device holds the low rail at VSS (attempts 7 to 10), the ring leaves that point but its latch then holds a static state, because a core node that starts mid-rail gives its rail a kick well short of VIN. Where a start device makes it run (attempt 8 in a longer run), the high rail's precharge, gated by a phase that is still low, holds H at VIN while its core node rises, so no boost builds. Stages whose output pair is gated by the twin core node (attempts 1 to 5) run at ss, -20 C but never boost their low side, and at ff, 85 C they fall into a mode with both halves in phase.

A stage that starts there needs a pull-down on its core nodes that does not rely on VIN of gate drive on an nfet_01v8_lvt, released once the rails are boosted. We looked at two candidates with `benches/start_devices_*.sp` and built neither.

| Candidate | ss, -20 C, VIN 0.45 V | ff, 85 C, VIN 0.6 V | Why not yet |
|---|---|---|---|
| the core pull-down (nfet_01v8_lvt, W 10 um) in its own p-well with the p-well forward-biased to VIN | 3.29 uA against 0.19 uA, 97 pA into the p-well | 15.7 uA into the p-well | the p-well current alone breaks the no-load row |
| nfet_03v3_nvt, W 1 um, L 0.5 um, turned off by a boosted negative rail | 62.5 uA at VIN on its gate, 3.7 uA at 0 V | 107 uA and 26.7 uA | not one of the plan's four transistors; it adds thick-oxide and native layers that no cell has been signed off with, and it is on at 0 V, so its off state rests on the boost it is meant to start |

Both change the stage beyond the plan, and the plan asks for a review of a changed stage before it is built. Until then the ring's start at ss, -20 C stands unmet, with attempt 3's 0.56 MHz unboosted oscillation as the best figure, in the output row's line of `signoff/pending`. The layout issue draws the chosen stage, replacing each ideal capacitor by its tile, and the model issue cannot yet put the design point on measured phases at ss, -20 C.
