# Pickup

Pickup is a regulated switched-capacitor charge pump on SKY130 and the Python library of layout primitives it is drawn with. The pump takes 0.45 V to 0.6 V from a harvester and gives a regulated 1.0 V at up to 5 uA, with area pushed hardest. The library draws current mirrors, differential pairs, switch cells, common-centroid capacitor arrays with dummies and guard rings, and the pump will be built only from those.

So far the library has its device generation, drawing helpers, the mirror and the guard ring. Everything else stands in `signoff/pending`.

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
2. `make layout` runs `python3 -m pickup`. It reads each cell's sizes from its netlist, draws every device the cells need in one Magic process into `build/devices/`, places and wires them with klayout.db and writes `build/gds/CELL.gds`. Each cell must then pass our own drawing checks (5 nm grid, least metal area, port labels on metal, one closed guard ring on the body port) before signoff sees it.
3. `signoff run signoff/pump.toml` judges DRC, LVS and extraction of every listed cell, and the specification's rows.

Device sizes are written in one place, the schematic. A layout generator refuses a schematic that is not the cell its name says.

## Cells

| Cell | Primitive | Devices |
|---|---|---|
| `mirror_nlvt_w2_l1_f4_r1x4` | NMOS mirror 1:4 | nfet_01v8_lvt, 2 um fingers, L 1 um, 4 input and 16 output fingers, 2 dummies |
| `mirror_plvt_w2_l1_f4_r1x4` | PMOS mirror 1:4 | pfet_01v8_lvt, same sizes |
| `mirror_n_w0p5_l0p35_f4_r1x1` | NMOS mirror 1:1 | nfet_01v8, 0.5 um fingers at the shortest allowed L of 0.35 um, 4 fingers a side, 2 dummies |
| `guardring_ptap_w4_h4` | p-tap ring around a 4 um by 4 um box | none |
| `guardring_ntap_w4_h4` | n-tap ring in an n-well around a 4 um by 4 um box | none |
| `pump` | the assembled pump | not drawn yet |

A mirror is one row of fingers on a shared diffusion. Fingers pair up on a shared drain, the input's pairs are spread evenly among the output's, and a dummy finger with its gate on the source sits at each end. The drains and the source run on metal2 rails below the row, the gates on a metal1 bus above it. Each primitive draws its own guard ring, a p-tap ring for NMOS and an n-tap ring in an n-well for PMOS.

The signoff configuration is split in three. `signoff/pump.toml` and `signoff/pump_full.toml` include the locked limits (`pump.limits.toml`, `pump_full.limits.toml`) and `signoff/library.toml`, which holds the cells and paths that both share.

## Layout

| Folder | Holds |
|---|---|
| `pickup/` | `tech.py`, `draw.py`, `magic.py`, `netlist.py`, `checks.py`, `cells.py` and `primitives/` |
| `xschem/` | one schematic per cell |
| `signoff/` | configurations, the locked limits and `pending` |
| `benches/` | ngspice decks; `mim_stack_density.sp` measures the MIM alone and stacked |
| `tests/` | pytest, with our own inputs in `tests/cases/` |
| `doc/` | `design_review.rst`, the project's table of the design review |
