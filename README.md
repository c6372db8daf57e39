# Pickup

Pickup is a regulated switched-capacitor charge pump on SKY130 and the Python library of layout primitives it is drawn with. The pump takes 0.45 V to 0.6 V from a harvester and gives a regulated 1.0 V at up to 5 uA, with area pushed hardest. The library draws current mirrors, differential pairs, switch cells, common-centroid capacitor arrays with dummies and guard rings, and the pump will be built only from those.

So far the library has its device generation, drawing helpers, the mirror, the differential pair, the switches and the guard ring. Everything else stands in `signoff/pending`.

## Set-up

On a fresh machine, from the repository's root:

    make
    make test

`make` installs the Python packages that are missing into `build/venv`, netlists every schematic, draws every layout and runs `signoff run signoff/pump.toml`. `make test` runs the tests. CI runs both through `.ci/run`.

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
| `pump` | the assembled pump | not drawn yet |

A cell's name carries its sizes: the device, the finger width after `w`, L after `l` and the fingers after `f` (the input's for a mirror, a side's for a pair, each device's for a switch). A switch's name also carries, after `i`, the largest current it must carry in uA, because no schematic holds it.

A mirror is one row of fingers on a shared diffusion. Fingers pair up on a shared drain, the input's pairs are spread evenly among the output's, and a dummy finger with its gate on the source sits at each end. The drains and the source run on metal2 rails below the row, the gates on a metal1 bus above it. Each primitive draws its own guard ring, a p-tap ring for NMOS and an n-tap ring in an n-well for PMOS.

A differential pair is drawn in two rows, ABBA over BAAB, counted in drain-sharing pairs of fingers. The second row is mirrored above the first, so the two rows' gate buses face each other across a channel, and each row has a dummy finger on the tail at both ends. Each row holds as many A pairs as B pairs, and the second row is the first with A and B exchanged, so the two devices share a centroid in both directions. We chose two rows over one row of ABBA at every finger count. In one row both of A's outer pairs sit beside the dummies and both of B's sit inside, while in two rows each device has as many pairs at the ends of a row as the other. At 8, 16, 24 and 32 fingers a side the second-order gradient terms cancel as well, and at the other counts only the cross term of x and y is left. A side therefore needs a multiple of 4 fingers, from 4 to 32, and the generator refuses any other count.

Each row's drains and tail run on metal2 rails below it and its gates on two metal2 buses above it, reached from each gate pad by a metal1 stub. The first row puts A's drain rail and gate bus nearest the devices, the second puts B's, so each side has the same length of wire and the same number of vias. Metal3 links at the sides join the two rows' rails and buses, the tail at both sides. Magic's extraction agrees. In `signoff extract signoff/pump.toml diffpair_plvt_w3_l2_f8`, DA and DB each have 2.42 fF of wiring capacitance to the well and 5.33 fF to the tail, and INA and INB each 5.44 fF to the well and 3.04 fF to the tail.

A switch is one row of fingers with source and drain contacts alternating, its gates on a metal1 bus and its source and drain on metal2 straps below the row. A strap is made as wide as the switch's current needs at 2.8 mA per um of metal width, and never narrower than a rail. A contact between two fingers carries two fingers' share through one via1, which may carry 0.29 mA, so a switch whose current needs more is refused and needs more fingers. Both limits are the kit's average-current figures at 90 C, stated once in `pickup/tech.py`, and we hold a switch's largest current to them, not its average. The transmission gate puts its PMOS, in its own n-tap ring, to the right of its NMOS in its p-tap ring, on the same two straps.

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
| `pickup/` | `tech.py`, `draw.py`, `magic.py`, `netlist.py`, `checks.py`, `cells.py` and `primitives/` |
| `xschem/` | one schematic per cell |
| `signoff/` | configurations, the locked limits and `pending` |
| `benches/` | ngspice decks; `mim_stack_density.sp` measures the MIM alone and stacked, `diffpair_tail.sp` the input pairs' source voltage |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | `design_review.rst`, the project's table of the design review |
