# allpair-lvds-cells

A small row-based LVDS cell kit for IHP SG13G2, meant for a read-out link that must keep working under ion hits. Every layout is generated: Python 3.11 writes Magic 8.3 Tcl, Magic runs in batch with the kit's device generators and writes GDS and LEF, and a KLayout Python step adds the EXTBlock marker that Magic leaves off rppd resistors. Magic's `lef write -toplayer` keeps only the top layer of each net as pin shapes, so a Python step (`lvdscells/lef.py`) moves the full-width Metal1 rails back from OBS into PIN VDD and PIN VSS and refuses a cell without them. Each cell has a SPICE schematic in `cells/`, which is the source of the device sizes.

## Cells

| cell | function | state |
|---|---|---|
| lvds_term_100 | differential termination, two 50 ohm rppd halves with a centre tap CT | layout, LEF, functional Verilog, `term` bench |
| lvds_rx_1 | 1.2 V receiver: hv input pair with rppd loads and a fail-safe pair, a regenerative steering stage with cross-coupled loads, inverters driving the CVSL-style restore, and output inverters; Q high with equal inputs (doc/rx.rst) | layout, LEF, functional Verilog, `rx` bench, schematic sweep |

The rest of the plan (bias, driver, converter, tap, fill, decap, CPL buffer and the routed loop-back block) is listed in `signoff/pending` until it is built. Every cell sits on the 0.48 by 15.12 um site `lvds_site` (doc/template.rst).

## Set-up and use

On a fresh machine these two commands do all the set-up. Each creates the Python venv `.venv` on first use.

| command | what it does |
|---|---|
| `make signoff` | builds every cell into `build/` and runs `signoff run signoff/lvds.toml` |
| `make test` | runs the project's own tests (pytest) |

Other targets: `make cells` builds the layouts only, and `make views` copies the LEF views from `build/lef` over the committed ones in `lef/` when a change is meant. `bash .ci/run` is what CI runs.

## Tools

The machine must provide these on `PATH`, with `PDK_ROOT` pointing at the kit folder that holds `ihp-sg13g2`:

- `signoff`, the project's sign-off command. It is required. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- Magic 8.3 with the kit's magicrc, ngspice 45 with the kit's OSDI models, and make.
- OpenROAD (26Q2 was used) for `tests/test_power_grid.py`, which fails when it is missing.
- Python 3.11. The venv gets `klayout` and `pytest` from PyPI.

## Layout of the repository

| path | content |
|---|---|
| `lvdscells/` | row template, Magic writer and runner, LEF pin step, two-row placer and router, EXTBlock step, contact count, bench generator, cell generators |
| `block/` | OpenROAD Tcl of the routed loop-back block, which so far holds `row_power.tcl` (one abutted row of every cell, with `check_power_grid` on VDD, VSS and BIAS) |
| `cells/` | schematics (`.spice`) and functional Verilog models |
| `lef/` | committed LEF views, equal to the built ones (`[[rebuilt]]`) |
| `benches/` | signoff benches; `rx.sp` is written by `python -m lvdscells.benchgen` |
| `signoff/` | `lvds.toml`, the locked `lvds.limits.toml` and `pending` |
| `doc/` | template, receiver and design review notes |
| `tests/` | pytest, own inputs in `tests/cases`, fault patches in `tests/faults`, listed misses in `tests/misses.txt` |

The locked limits are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
