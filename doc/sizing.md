# Sizing of the rectifier

This is the first part of the pump's sizing. It chooses the rectifier's gating, reference, stage count, capacitors, switches and output capacitor for the least area that meets the specification in our model, before any of it is drawn. The design point below was found on ideal phases. The ring stage's model now replaces them, and on the stage's phases the same sizes no longer meet the output row at the worst point (The design point on the ring stage's phases). The second part (the ring's sizes, its delay lines, the loop, the load step and the budgets) is not built yet.

## The design point

`design/pump.toml` holds the design point and every figure this document quotes. We regenerate it with `build/venv/bin/python -m pickup.sizing.point`, which takes about ten minutes on 7 workers.

The rectifier is referenced to VIN, so it is the ×4 core, with two stages (N = 2). Each stage's pair of complementary boosted phases drives one cell of two flying capacitors, so the ring's four phases are 90 degrees apart. The design point is sized to a ring that reaches 2 MHz at ss/-20 C and VIN 0.45 V with 10 ns edges. That is the frequency need that the ring of part 2 must meet.

| Part | Choice | Size | ss/-20 C | tt/27 C | ff/85 C |
|---|---|---|---|---|---|
| flying capacitor, 4 | cap_mim_m3_2 stacked over cap_mim_m3_1 | 20 units of 5 um | 1.79 pF | 2.07 pF | 2.38 pF |
| bootstrap capacitor, 4 | stacked MIMs | 40 units | 3.58 pF | 4.15 pF | 4.76 pF |
| output switch's gate coupling, 4 | MIM alone | 4 units | 0.196 pF | 0.226 pF | 0.259 pF |
| input switch's gate coupling, 4 | MIM alone | 2 units | 0.098 pF | 0.113 pF | 0.130 pF |
| output capacitor, 1 | MIM over nfet_01v8_lvt | 63 units of 10 um | 63.7 pF | 65.2 pF | 66.8 pF |
| input switch, 4 | nfet_01v8_lvt, L 0.35 um | W 16 um | | | |
| output switch, 4 | pfet_01v8, L 0.35 um | W 10 um | | | |

The input switches' gates are the complementary phase coupled through their capacitor and clamped at VIN, and the output switches' gates the same clamped at VOUT. The coupling ratios come out at 0.61 (input) and 0.84 (output) at ss/-20 C, and 0.67 and 0.86 at ff/85 C. The input ratio is held down by the stress goal. Its gate reaches VIN plus the ratio times 3·VIN, against VSS under the switch, and at VIN 0.6 V a ratio above 0.77 would put it over 1.98 V.

### Results at the design point

All figures are the packet model's on the driver's phases, with the bootstrap capacitors in the charge path, from the run that wrote `design/pump.toml`.

| Corner | VOUT at 5 uA, VIN 0.45 V | VOUT at 5 uA, VIN 0.6 V | R_out at 0.45 V | Ripple of one no-load packet, 0.45 V / 0.6 V |
|---|---|---|---|---|
| ss/-20 C | 1.068 V | 1.422 V | 102 kOhm | 11.1 / 19.9 mV |
| tt/27 C | 1.112 V | 1.358 V | 82 kOhm | 12.2 / 19.5 mV |
| ff/85 C | 1.105 V | 1.281 V | 68 kOhm | 12.2 / 18.2 mV |

The output row asks for at least 0.92 V, and the design point must reach that plus the margin of 0.105 V, 1.025 V. The worst point, ss/-20 C at VIN 0.45 V and 5 uA, gives 1.068 V, 0.148 V over the row. With no load the same point opens to 1.578 V. VOUT above 1.08 V is the loop's business, since the ring runs at full speed only where the load needs it. The output capacitor is sized so that one packet at no load and VOUT 1.0 V moves VOUT by at most the 20 mV ripple limit at every corner and input. The load step of part 2 may ask for more.

| Check | Worst figure | Limit |
|---|---|---|
| largest voltage across two terminals of a switch, VIN 0.6 V, VOUT 0.92 V and 1.08 V | 1.925 V (ff/85 C, 0.92 V) | 1.98 V |
| the same in a start from 0 V | 1.976 V (ff/85 C, 0.6 V) | 1.98 V |
| lowest flying node in a start from 0 V (ss and ff at -20 C and 85 C, VIN 0.45 V and 0.6 V) | -0.283 V (ss/-20 C, 0.6 V) | -0.3 V |

The linear model of Seeman and Sanders gives R_SSL = 105 kOhm and R_FSL = 2.2 kOhm at the worst point, and an open-circuit voltage of 1.677 V. It predicts 1.153 V at 5 uA, 85 mV more than the packet model. The difference is charge that the input switch returns to VIN during the rising edge and that the output switch takes back from VOUT during the falling one. The linear model has no term for either.

### Area

| Part | Area, um2 |
|---|---|
| flying capacitors, 2 arrays of a pair | 5,895 |
| bootstrap capacitors, 2 arrays of a pair | 9,840 |
| output gate coupling, 2 arrays of a pair | 2,067 |
| input gate coupling, 4 arrays of one | 2,166 |
| output capacitor | 12,859 |
| compensation capacitor, the plan's 5 pF in stacked MIMs | 3,735 |
| switches | 251 |
| gate clamps and well selectors, 16 devices | 203 |
| ring devices and amplifier block, the plan's placeholders | 5,200 |
| wiring and spacing, the plan's 40% of the above | 16,886 |
| total | 59,102 |

The least-area point that meets the output, ripple and stress limits is estimated at 59,100 um2, over the area row's 50,000 um2. That estimate follows the plan's method, whose 40% allowance for wiring and spacing comes on top of arrays that already carry their dummy rings and trunks, so the layout may do better. It stands in `signoff/pending` as `miss:sizing:area`. The levers we see are a smaller unit for the gate-coupling capacitors, which are a few units each inside a full ring of 5 um dummies, and a higher frequency from the ring, since the capacitors scale with 1/f. The output capacitor is a fifth of the total because N = 2 makes large packets. In the search, four stages, which halve the packet, came out larger for their extra arrays.

### Margin and the model against a transient

The margin is fixed before the fault is looked at, in `design/margin.toml` (`build/venv/bin/python -m pickup.sizing.margin`). It compares the packet model with an ngspice transient of the whole rectifier on ideal phase sources at ss/-20 C, VIN 0.45 V and 2 MHz, at no load and 5 uA, and runs 8 fixed-seed mismatch samples of the 5 uA run in the kit's ss_mm section.

| Sizes | Model, no load / 5 uA | ngspice, no load / 5 uA | Droop, model over ngspice | Model minus ngspice at 5 uA |
|---|---|---|---|---|
| the plan's (N = 4, 1.25 pF, W 8 and 20 um) | 1.503 / 1.262 V | 1.531 / 1.289 V | 0.99 | -27 mV |
| an earlier design point (N = 2, 18 units, input coupling 2, W 16 and 10 um) | 1.708 / 1.332 V | 1.615 / 1.232 V | 0.98 | +100 mV |
| this design point | 1.714 / 1.375 V | 1.627 / 1.283 V | 0.98 | +92 mV |

The model's droop agrees with ngspice's within 2% at all three, so R_out is right. Its open-circuit level is not. It is 27 mV low on the plan's sizes and 92 to 100 mV high on the design points, whose input switches have weak coupled gates. The model holds each clamped gate exactly at its clamp, where ngspice's gate sits a little off it, and with a ratio of 0.6 that matters. The mismatch samples spread by 1.0 mV (one standard deviation). The margin is the largest error plus three standard deviations, rounded up to 5 mV, which gives 0.105 V. We found the error by iterating. Each margin, from the points measured so far, led the search to a new point with an error of its own, so the margin file keeps every earlier point's comparison and the margin never shrinks. The design point that the 0.105 V margin gives is 92 mV optimistic, inside it. ngspice's VOUT at the worst point with ideal phases, 1.283 V, is higher than the design point's 1.068 V because ideal phases carry no bootstrap capacitor.

### The half_flying_cap fault

With one of the four flying capacitors halved, the model gives 1.011 V at the worst point, a shift of -58 mV. The slow-switching estimate, 5 uA times (1/(2N))^2/(C f), is -87 mV (`tests/test_sizing_point.py` holds the two within a factor of 2). The shift is smaller than the margin, so the output row should not catch the fault. If the model's 92 mV optimism holds there too, the faulty pump would sit near 0.919 V, right at the limit, so the outcome is not certain. The fault stays under `unbuilt:fault:half_flying_cap` with the prediction.

## The design point on the ring stage's phases

The design point was searched on a driver that swings from -VIN to 2·VIN behind its bootstrap capacitor and is reset to those levels at every edge. The ring stage of `doc/ring.md` does not do that. Each half precharges a rail H to VIN and a rail L to VSS, kicks them by its core node's swing, and shares their charge with the phase and the rectifier's packet. We put that stage into the packet model and ran the design point once on it, without a new search.

Everything in this section is the ring's first stage. The second stage (`doc/ring.md`) replaced it in the schematics, but with its delay element it runs slower than the stage bench's 2 MHz drive at ss, -20 C (0.128 MHz in the ring there), so `design/stage.toml` and `design/real_phases.toml` were not measured again on it. That stands as `ring:stage_table` in `signoff/pending`.

### Swing model

A phase that joins a rail precharged to H0, kicked by a core swing A through the bootstrap capacitor Cb, with Cp of its own and a packet q into its flying capacitor on each edge, settles at

| Figure | Expression |
|---|---|
| swing | (Cb (H0 - L0 + 2 A) - 2 q) / (Cb + 2 Cp) |
| middle of the swing | (H0 + L0) / 2 |

With the plan's values (H0 = VIN, L0 = 0, A = VIN) the swing is (3·VIN·Cb - 2q)/(Cb + 2Cp), the plan's formula (Ring oscillator). Cp is the design point's phase parasitic plus the gates of the next stage's core and precharge devices on one input and the drains of the stage's output pair, taken from the device tables at the widths of the netlisted `xschem/ring_stage.sch`. It is 0.30 pF at tt. `pickup/sizing/stage.py` holds the model.

### Stage table

`benches/ring_stage.sp` runs one ring stage between two others, each driving one of the design point's rectifier cells with ideal capacitors, VOUT held at 1.0 V by a source, and the first stage driven from -VIN to 2·VIN at 2 MHz. The middle stage's cell delivers into a source of its own, so its current is measured alone. `python -m pickup.sizing.stage` runs it at every corner of the specification at VIN 0.45 V and 0.6 V and writes `design/stage.toml`, which took 198 s on 3 workers at commit 8c8e8fd. Each entry holds the phase's settled levels (read at the moments its input crosses its middle, just before the phase moves), its 10-90% edges, the packet (the flying capacitor's charge change over one high half), the stage's current from VIN and the cell's delivered current.

The plan's formula with the measured packet against the simulated levels, as `design/real_phases.toml` lists them from that table:

| Corner | VIN, V | Simulated levels, V | Swing, V | Plan's formula, V | Swing, V | Formula over simulation | Packet, pC | Edge, ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0.45 | -0.198 to 0.680 | 0.878 | -0.211 to 0.661 | 0.873 | -0.6% | 0.72 | 14.7 |
| tt | 0.6 | -0.214 to 0.823 | 1.037 | -0.205 to 0.805 | 1.010 | -2.6% | 1.33 | 9.1 |
| tt_cold | 0.45 | -0.200 to 0.691 | 0.891 | -0.220 to 0.670 | 0.889 | -0.2% | 0.69 | 25.6 |
| tt_cold | 0.6 | -0.215 to 0.825 | 1.039 | -0.205 to 0.805 | 1.010 | -2.8% | 1.33 | 11.0 |
| tt_hot | 0.45 | -0.186 to 0.676 | 0.862 | -0.216 to 0.666 | 0.882 | +2.4% | 0.70 | 11.1 |
| tt_hot | 0.6 | -0.194 to 0.819 | 1.012 | -0.211 to 0.811 | 1.021 | +0.9% | 1.30 | 8.2 |
| ss_cold | 0.45 | -0.200 to 0.672 | 0.872 | -0.251 to 0.701 | 0.952 | +9.1% | 0.43 | 104.9 |
| ss_cold | 0.6 | -0.214 to 0.819 | 1.032 | -0.198 to 0.798 | 0.995 | -3.6% | 1.15 | 20.3 |
| ss_hot | 0.45 | -0.194 to 0.675 | 0.869 | -0.206 to 0.656 | 0.863 | -0.7% | 0.62 | 15.3 |
| ss_hot | 0.6 | -0.213 to 0.817 | 1.030 | -0.198 to 0.798 | 0.997 | -3.2% | 1.14 | 9.6 |
| ff_cold | 0.45 | -0.199 to 0.687 | 0.886 | -0.218 to 0.668 | 0.886 | +0.0% | 0.83 | 12.8 |
| ff_cold | 0.6 | -0.208 to 0.829 | 1.036 | -0.211 to 0.811 | 1.022 | -1.3% | 1.53 | 8.2 |
| ff_hot | 0.45 | -0.148 to 0.668 | 0.816 | -0.242 to 0.692 | 0.933 | +14.4% | 0.70 | 9.8 |
| ff_hot | 0.6 | -0.135 to 0.817 | 0.952 | -0.241 to 0.841 | 1.083 | +13.7% | 1.37 | 8.0 |

The edge is the linear edge whose 10-90% time is the mean of the measured rise and fall. The formula holds the swing within 4% at eleven of the fourteen points. At ff, 85 C the low level sits 0.09 to 0.11 V above it, which we put down to leakage in the rails' devices at that corner. At ss, -20 C and 0.45 V the stage's edges take 57 and 111 ns against 5 and 18 ns at tt, and the formula is 9% high. The swing at the worst point is 0.87 V, inside the 0.78 to 0.91 V of the design review's hand analysis (Review of the ring stage change, item 1), and 0.48 V less than the ideal driver's 1.35 V.

The packet model takes the stage from this table. Each edge joins the phase to the other rail and kicks it, spread over the measured edge, and the bootstrap capacitor's charge carries over from edge to edge, so the sag under the packet is kept. The gate clamps catch at the phase's own extremes of the last period. The rails H0 and L0 are fitted to each entry, so that with a full VIN kick the model gives the measured levels at the measured packet. They stand for the incomplete precharge and core swing, and the charge sharing gives the swing at any other packet. Held out at tt, VIN 0.45 V and VOUT 1.3 V, where the packet is 0.39 pC instead of 0.72 pC, the fitted model gives the simulated levels within 20 mV (`tests/test_sizing_stage.py`). `design.Group` now takes the stage's phases by default, so the next search runs on them. The start from 0 V and the edge study keep the driver, since the table holds only settled levels at one edge.

### Output at the design point

`python -m pickup.sizing.real` runs the packet model at the design point's sizes on the stage's phases, at 2 MHz and, at the worst point, at the ring's own full-speed frequency there. It writes `design/real_phases.toml`, which took 164 s on 3 workers at commit 11c5ec7, and every figure of this section up to the ring's current comes from that file.

| Corner | VOUT at 5 uA, VIN 0.45 V | VOUT at 5 uA, VIN 0.6 V | R_out at 0.45 V |
|---|---|---|---|
| ss/-20 C | 0.581 V | 1.430 V | 194 kOhm |
| tt/27 C | 1.031 V | 1.472 V | 105 kOhm |
| ff/85 C | 0.997 V | 1.407 V | 91 kOhm |

At the worst point, ss/-20 C, VIN 0.45 V and 5 uA, the design point gives 0.581 V on the stage's phases, 0.339 V under the output row's 0.92 V and 0.444 V under the 1.025 V it must reach with the margin. The output row fails there. At the ring's own full-speed frequency at that corner, 1.113 MHz (`doc/ring_bench.md`), the pump never reaches 5 uA and VOUT collapses. At tt and ff/85 C the output at 0.45 V sits near 1.0 V, above the row but no longer with the margin at ff/85 C. At VIN 0.6 V every corner clears the row. The cause is the one the design review gave. The output switch's coupled gate gets 0.84 of a 0.87 V swing, about 0.73 V of drive, where the ideal driver gave it 1.13 V, and a pfet_01v8 at ss/-20 C conducts little with that.

The stage bench gives a second figure at the worst point. The middle stage's cell, times two for the two cells, delivers at each held VOUT:

| VOUT, V | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|
| ngspice, uA | 0.91 | 1.30 | 1.67 | 2.35 | 2.56 | 2.44 |
| packet model, uA | 5.42 | 4.90 | 4.38 | 3.84 | 3.28 | 2.69 |

On transistors the pump supplies at most 2.56 uA at ss/-20 C and 0.45 V, so at 5 uA it has no operating point at all. The model agrees within 10% at 1.0 V, where its rails were fitted, and is optimistic from 0.9 V down, by 28% there and a factor of six at 0.5 V. There the heavier packet stops the stage's core node short and the phase loses its low level (at VOUT 0.6 V the core node swings 0.11 V and the phase sits from 0.25 V to 0.61 V, against 0.34 V and -0.20 V to 0.67 V at 1.0 V, `design/real_phases.toml`), which fitted rails cannot follow. Both figures put the worst point far under the row. The model's error at low VOUT is listed as `miss:sizing:stage_model_ss_cold` and kept as a failing case in `tests/test_sizing_stage.py`.

### The ring's current

The efficiency and no-load rows need the ring's current from VIN at the frequency the loop would hold. `python -m pickup.ring.currents` runs the full ring of `xschem/ring.sch` with the design point's two cells, VOUT held at 1.0 V, the ring and the cells' input switches on separate VIN sources, and VDL moved after the start. It finds VDL by bisection on the delivered current and also runs fixed VDL values past the crossing. It writes `doc/ring_currents.md`, which took 2,637 s in 40 runs on 4 workers at commit 051934e.

| Point | Corner | VDL, V | Frequency, MHz | Ring from VIN, uA | Delivered, uA | Efficiency | Plan's budget |
|---|---|---|---|---|---|---|---|
| VIN 0.5 V, 5 uA asked | tt | 0 | 11.72 | 44.3 | 0.45 | 2.0% | 3.8 uA for the ring, 36% |
| | ss_cold | 0 | 3.10 | 10.3 | 0.13 | 2.5% | |
| | ff_hot | 0 | 34.81 | 163.9 | 2.59 | 3.1% | |
| VIN 0.6 V, no load (0.275 uA), start path on | ff_hot | 0.405 | 57.14 | 238.9 | 0.27 | | 0.3 uA for the running ring and 0.4 uA of leakage, 1.8 uA in all |
| the same, start path off | ff_hot | 0.407 | 56.49 | 237.4 | 0.28 | | |

Neither point is anywhere near its budget. At 0.5 V the ring never delivers 5 uA. Even at full speed its phases swing only 0.68 V at tt, against 0.88 V from the same stage at 2 MHz, which we take to be the stage running out of time at 11.7 MHz, and slowing it through VDL makes the swing smaller still. At tt and VDL 0.2 V it runs at 2.1 MHz, out of anti-phase with its low level at +0.065 V, draws 27.8 uA and delivers 5 nA. At ff, 85 C and 0.6 V the pump comes down to its no-load current at VDL 0.405 V only because the phases' low level has risen to 0.12 V, while the ring still runs at 57 MHz and draws 239 uA. Slowed further, with VDL from 0.45 V to 0.55 V, it runs at 3.6 down to 0.15 MHz, out of anti-phase or unboosted, and still draws 172 down to 73 uA while it delivers nothing. The start devices cost under 1% of it. VDL starves the core's rise and the latch's pull-up, which both move the core node that kicks the rails, and we read the lost boost as that. We have not yet traced where the current of a starved ring goes.

The stage bench shows what the same stage gives when its inputs arrive at 2 MHz with full swing. At tt and VIN 0.45 V each stage draws 11.4 uA and its cell delivers 2.49 uA into 1.0 V (`design/stage.toml`), so two stages would deliver 5.0 uA at about 40% efficiency, taking the input switches' current equal to the delivered current as the currents bench finds it. So we see the limit in the ring's frequency control rather than in the stage, since the control cannot hold the stage at a moderate frequency without taking its swing away. The ring's sizing (sizing part 2) has to give the ring a frequency control that keeps the boost, and the ring's layout issue draws it.

The whole search runs again on these phases in the sizing issue on the tiles. What it can buy back is swing, through larger bootstrap capacitors against the phase's load, and drive, through a ring that is faster at ss/-20 C than 1.1 MHz. The stage table is measured at 2 MHz, so a search that moves the frequency far from it needs the table measured again there.

## How the numbers are made

| File | Made by | What it holds |
|---|---|---|
| `pickup/tables/iv_*.txt` | `build/venv/bin/python -m pickup.tables.generate_iv` (deck `pickup/tables/iv.sp`) | drain current per um of the four transistors against gate, drain and body voltage at tt/27 C, ss/-20 C and ff/85 C, and their gate and drain capacitance |
| `pickup/tables/cv_*.txt` | `build/venv/bin/python -m pickup.tables.generate` | C(V) of the MOS capacitor parts (capacitor-array issue) |
| `design/arrays.toml` | `build/venv/bin/python -m pickup.sizing.arrays`, after `signoff run signoff/pump.toml` | each measured capacitor array's unit capacitance at each corner, plate parasitics, pitch and drawn area, and the switch cells' area per um |
| `design/margin.toml` | `build/venv/bin/python -m pickup.sizing.margin` | the model against ngspice on the plan's sizes, the mismatch spread, and the margin |
| `design/pump.toml` | `build/venv/bin/python -m pickup.sizing.point` | the design point and every figure in this document up to the ring stage's phases |
| `design/stage.toml` | `build/venv/bin/python -m pickup.sizing.stage`, after `make netlist` (deck `benches/ring_stage.sp`) | the ring stage's levels, edges, packet and currents at every corner, VIN 0.45 V and 0.6 V, 2 MHz |
| `design/real_phases.toml` | `build/venv/bin/python -m pickup.sizing.real` | the design point's output on the stage's phases, the stage bench's check at the worst point, and the swing model against the table |

Each generated file says so in its first line, with the commit it was made at.

The design point was searched on `design/arrays.toml` as made at commit 57077ae. We made that file again at commit 0686e00, after the MOS parts were redrawn for capm.10, and did not search again. Of what the point reads, the MIM over pfet kind changed (21% more capacitance a unit in a row pitch 17.5% taller), which the point does not use, and the nfet unit of COUT changed by 0.04%.

## The model

### Device tables

The tables give the drain current of nfet_01v8_lvt, nfet_01v8, pfet_01v8_lvt (L 0.35 um and 0.5 um) and pfet_01v8 at L 0.35 um, for 2 um fingers, from -0.6 V to 2.0 V of gate drive, 0 to 2.0 V across and, for the nfets, 0, 0.3 and 0.6 V of body bias. Two more tables hold single 1 um devices, on which the design review quoted its per-um figures. A 1 um pfet_01v8_lvt carries 0.46 uA/um where a 2 um finger carries 0.31 uA/um at the same bias, so the finger width matters and the model uses the width the switch cells draw. The current is the drain terminal's, so it holds the drain junction's leakage. The deck sets gmin to 1e-16 S, because ngspice's default of 1 pS across each junction is larger than a pfet_01v8's off current. Between grid points the model interpolates the logarithm of the current in gate and body voltage and the current itself in drain voltage. Outside the grid it holds the edge.

### Output impedance

`pickup/sizing/impedance.py` follows Seeman and Sanders. Every capacitor in the charge path carries one packet of each period's output charge, so each of the 2N flying and 2N bootstrap capacitors has a charge multiplier of 1/(2N), and

| Limit | Expression |
|---|---|
| slow switching | R_SSL = sum(a_i^2 / (C_i f)) = (1/C_f + 1/C_b) / (2 N f) for equal units |
| fast switching | R_FSL = sum(a_r^2 R_r / D_r), D_r the fraction of the period switch r conducts |
| output impedance | R_out = sqrt(R_SSL^2 + R_FSL^2) |
| open circuit | V_oc = V_rail + 3 VIN k, with V_rail = VIN (the ×4 core) or 0 (the ×3 core) |

k is the division of the driver's swing by the bootstrap capacitor against the phase node's load, and of the phase node's swing by the flying capacitor against its node's parasitic. With 50% duty a switch's term is 2 a^2 R, so a plain doubler has R_FSL = 8R and R_SSL = 1/(C f), the hand calculation in `tests/test_impedance.py`.

### Packet model

The linear model hides a switch that stops before its node reaches its target (design review, item 1), and a switch that conducts backwards while it should be off (item 11). `pickup/sizing/cell.py` therefore integrates one cell through whole periods in time, with both flying nodes, every switch read from the device tables at the voltages its terminals really have, and the flying capacitor's C(V). The driver is a square wave from -VIN to 2·VIN with linear edges, behind its bootstrap capacitor. The bootstrap capacitor is recharged while its output rests, so each packet's sag ends at the next edge. Each gate follows its coupling phase times its coupling ratio, clamped at VIN (input switch) or VOUT (output switch), or for the cross gating the other flying node. Each output switch's well sits at the higher of its node and VOUT, as a well selector of two small pfets gives it. Each step is implicit in the flying node and solved by Newton's method, with the switches' slope taken over 1 mV. Each edge and the two edge times after it take 40 steps, where the gates race the node, and the rest of a half period takes steps of 2.5 ns. A run whose last Newton correction exceeds 10 mV anywhere gives no figure, which fails every check. A run tallies the charge delivered to VOUT in the last period, the charge returned through a switch still on through its node's opposite edge, the reverse current of each switch while it should be off, each capacitor's voltage range, the lowest flying node and the largest voltage across any two terminals of a switch.

The output at a load is found by holding VOUT at seven points from 0.8 V to 1.6 V, taking each cell's charge a period, and interpolating where N·f·q falls to the load. The local slope there is the output impedance that the tables below give.

### Start from 0 V

For the gating choice and the junction goal, a cell starts with every node at 0 V and VOUT on its share of COUT with the 5 uA load that fades below 0.1 V. The phases rest at 0 V and take their full swing at the first edge. A real ring's swing grows over its first periods, with slower edges, so the start-up bench on the real ring settles the dip.

### Capacitors and area

`design/arrays.toml` gives each unit kind's measured capacitance at each corner (MIM alone, the stacked MIMs, MIM over pfet_01v8_lvt, MIM over nfet_01v8_lvt). For a MOS unit the model keeps the measured unit's MIM and wiring part and adds the gate area times the C(V) table at the voltage the unit really has. An array's area is its units' pitch plus one ring of dummy units and a border, which we fit to each measured array. It reproduces their drawn areas exactly and lets the search size arrays of any count. A switch costs the measured switch cells' area per um of width, and each small device (gate clamps and well selectors) half of the transmission gate's cell.

## Studies behind the choice

### Gating of the input switches

The search sweeps both gatings that deliver at the worst point, cross-coupled and coupled from the complementary phase, and keeps whichever gives the least area with every check met. The table gives each gating at the design point's sizes, with the lowest flying node from a 0 V start (the second review's case 2). A gating from the next stage's phase, the neighbouring choice, keeps each input switch on for a quarter period after its node's phase rises and returns the packet to VIN, so VOUT collapses. A single neighbouring phase is late at one edge or early at the other, so no such gating is free of overlap.

| Gating | VOUT at the worst point | R_out | Lowest node, ss/-20 C, 0.45 V | ss/-20 C, 0.6 V | ff/85 C, 0.45 V | ff/85 C, 0.6 V |
|---|---|---|---|---|---|---|
| cross-coupled | 1.073 V | 116 kOhm | -0.286 V | -0.297 V | -0.222 V | -0.225 V |
| coupled, clamped at VIN | 1.068 V | 102 kOhm | -0.278 V | -0.283 V | -0.222 V | -0.228 V |
| next stage's phase | collapses | | -0.287 V | -0.162 V | -0.219 V | -0.101 V |

Both working gatings keep their lowest node above -0.3 V at these sizes, and the coupled gating has the lower output impedance, so the rule of the plan picks it too. On the plan's sizes the cross-coupled gating gives the higher output (1.231 V against 1.077 V at 5 uA) and dips to -0.295 V, close to the goal. The dip is set by how fast the input switch catches its node when the phase falls from rest, so it grows with the flying capacitor against the switch.

### Devices

At the design point's sizes, with each input and output device in turn, VOUT at 5 uA and VIN 0.45 V is:

| Input switch | Output switch | ss/-20 C | ff/85 C |
|---|---|---|---|
| nfet_01v8_lvt | pfet_01v8 | 1.068 V | 1.105 V |
| nfet_01v8_lvt | pfet_01v8_lvt, L 0.5 um | 1.063 V | collapses |
| nfet_01v8 | pfet_01v8 | 1.043 V | 1.195 V |
| nfet_01v8 | pfet_01v8_lvt, L 0.5 um | 1.036 V | collapses |

A pfet_01v8_lvt output switch cannot stay off at ff/85 C with its gate at VOUT, which is design review item 11 at the design point. At VOUT 1.0 V the design point's switches pass back, over the whole rectifier:

| Corner | Output switches, 0.45 / 0.6 V | Input switches, 0.45 / 0.6 V |
|---|---|---|
| ss/-20 C | 1.5 fA / 44 fA | 0.9 pA / 9 pA |
| tt/27 C | 0.3 pA / 23 pA | 0.16 nA / 1.4 nA |
| ff/85 C | 0.16 nA / 4.0 nA | 7 nA / 46 nA |

### Edges

A switch still on through its node's opposite edge returns charge: the input switch into VIN while the phase rises, the output switch out of VOUT while it falls. The table gives the charge returned against the charge delivered in one period of one cell, at VOUT 1.0 V.

| Edge | ss/-20 C, 0.45 V | ss/-20 C, 0.6 V | ff/85 C, 0.45 V | ff/85 C, 0.6 V |
|---|---|---|---|---|
| 2 ns | 0.00 of 1.26 pC | 0.10 of 2.57 pC | 0.08 of 1.72 pC | 0.37 of 3.18 pC |
| 5 ns | 0.02 of 1.35 pC | 0.31 of 2.62 pC | 0.22 of 1.73 pC | 0.97 of 2.92 pC |
| 10 ns | 0.04 of 1.42 pC | 0.59 of 2.54 pC | 0.46 of 1.63 pC | 1.73 of 2.43 pC |
| 20 ns | 0.10 of 1.46 pC | 0.97 of 2.36 pC | 0.82 of 1.41 pC | 2.74 of 1.68 pC |
| 50 ns | 0.24 of 1.46 pC | 1.61 of 1.91 pC | 1.49 of 0.94 pC | 4.32 of 0.37 pC |
| 94 ns | 0.35 of 1.42 pC | 2.14 of 1.47 pC | 2.08 of 0.45 pC | 5.27 of -0.46 pC |

At the worst point the loss is small. At ff/85 C and VIN 0.6 V, where the gates are strongest, it is most of a packet even with 10 ns edges. There the pump has speed to spare and the loop slows the ring, so the loss shows as input current rather than as output. The efficiency and no-load budgets of part 2 must carry it, and the ring's edges must be as fast as its drivers allow.

### Capacitor choice

Each capacitor's voltage range over the cycle comes from the packet model at every corner, both inputs and VOUT at 0.92 V and 1.08 V. A MOS part under the MIM is allowed only where its capacitance over the range stays above half of its greatest at every corner and its n-well or diffusion stays at or above VSS. Among the allowed kinds the search takes the least area.

| Capacitor | Range | MOS part considered | Verdict |
|---|---|---|---|
| flying | X minus phase, 0.03 to 0.99 V | pfet_01v8_lvt, gate on the phase | no: its range crosses the C(V) knee, and X dips to -0.28 V from 0 V with its n-well on it |
| bootstrap | -0.6 to +0.6 V, changing sign | none | stacked MIMs |
| output gate coupling | gate minus phase, -0.30 to +0.41 V | none, the gate goes below VSS | MIM alone, 4 units |
| input gate coupling | gate minus phase, 0.36 to 1.22 V | pfet_01v8_lvt, gate on the phase, well on the gate | no: its range crosses the C(V) knee |
| output capacitor | VOUT in regulation, 0.92 to 1.08 V | nfet_01v8_lvt, gate on VOUT, the rest on VSS | MIM over nfet, 63 units |

The output capacitor passes through depletion once, while VOUT rises from 0 V, and the study judges it over the regulated range. Its measured array gives 50.7 pF in 10,567 um2, where stacked MIMs would need about 23,100 um2 for the same capacitance.

## Second simulations

Each kind of figure the model gives is compared once with ngspice, in `tests/test_sizing_model.py` and `tests/test_sizing_point.py`.

| Figure | Model | ngspice |
|---|---|---|
| one packet through a pfet_01v8 of 20 um gated by the other flying node, ss/-20 C (design review item 1) | 0.200 pC | 0.210 pC |
| reverse current of a 1 um pfet_01v8_lvt, L 0.5 um, gated at 0.81 V, ff/85 C (item 11) | 0.460 uA/um | 0.463 uA/um |
| one recharge half-cycle of a 20 um pfet_01v8_lvt at the same bias, 250 ns | 1.53 pC | 1.44 pC |
| lowest node from rest, cross-coupled cell, ss/-20 C, 0.45 V | -0.351 V | -0.374 V |
| the same, coupled cell | -0.227 V | -0.204 V |
| droop of the rectifier at the worst point, design point with ideal phases | 0.338 V | 0.344 V |

For the CI time budget (review of the changes, item 2), one ngspice run of the two-cell rectifier over 40 periods at 2 MHz takes 10 to 15 s of one core here, about 10 s of it loading the kit's library (`design/margin.toml`).

## What the model leaves out

| Left out | Where it is taken up |
|---|---|
| the ring's dynamics: the stage's rails are fitted at VOUT 1.0 V and 2 MHz, its edges linear | the stage bench at the worst point (The design point on the ring stage's phases) and the sizing issue on the tiles |
| the gate clamps' own dynamics: each gate sits exactly at its clamp | the margin, from the comparison with ngspice |
| the n-well's diode to the substrate, which neither the kit's models nor extraction carry | the junction goal of -0.3 V on every node with an n-type junction |
| the loop: every figure is at full speed, 2 MHz | sizing part 2 |
| wiring between blocks | the plan's 40% allowance, until the layout |
