# allpair-lvds-cells

A small row-based LVDS cell kit for IHP SG13G2, meant for a read-out link that must keep working under ion hits. Every layout is generated: Python 3.11 writes Magic 8.3 Tcl, Magic runs in batch with the kit's device generators and writes GDS and LEF, and KLayout Python adds the EXTBlock marker that Magic leaves off rppd resistors. Magic's `lef write -toplayer` keeps only the top layer of each net as pin shapes, so `lvdscells/lef.py` moves the full-width Metal1 rails from OBS into PIN VDD and PIN VSS and refuses a cell without them. Each cell has a SPICE schematic in `cells/`, which is the source of the device sizes.

## Cells

| cell | function | state |
|---|---|---|
| lvds_bias_1 | current bias: an OTA forces VDD/2 across an rppd reference with a three-bit trim (TRIM0 to TRIM2) and drives the BIAS track as the gate of the 4/1 um unit device (doc/bias.rst) | layout, LEF, `bias` bench with the tester's trim search |
| lvds_term_100 | differential termination, two 50 ohm rppd halves with a centre tap CT | layout, LEF, functional Verilog, `term` bench |
| lvds_tx_1 | current-steering LVDS driver on VDDH 3.3 V: lv input buffer, two level shifters with cascoded lv pull-downs, an H-bridge of hv nMOS switches, a 3.5 mA hv pMOS source and a sink of BIAS units under replica-biased hv cascodes with a common-mode loop to 0.379 VDDH (doc/tx.rst) | schematic, `tx` and `tx_loop` benches, schematic sweep; layout next |
| lvds_rx_1 | 1.2 V receiver: hv input pair with rppd loads and a fail-safe pair, a regenerative steering stage with cross-coupled loads, inverters driving the CVSL-style restore, and output inverters; Q high with equal inputs (doc/rx.rst) | layout, LEF, functional Verilog, `rx` bench, schematic sweep |

The rest of the plan (converter, tap, fill, decap, CPL buffer and the routed loop-back block) is listed in `signoff/pending` until it is built.

## Using the cells

- Every cell sits on the site `lvds_site`, 0.48 by 15.12 um, and abuts any other in any flip (doc/template.rst). The VSS and VDD rails are Metal1, 0.88 um wide and centred on the row edges. That is twice the 0.44 um rails of the kit's standard cells, so a row of kit standard cells next to a row of these cells needs a spacer row between them.
- Each LEF declares its full-width Metal1 rails as PIN VDD (USE POWER) and PIN VSS (USE GROUND), and its Metal5 track as PIN BIAS. `block/row_power.tcl` is the OpenROAD recipe that abuts one row of every cell, joins VDD, VSS and BIAS by global connection and runs `check_power_grid` on each.
- BIAS is a Metal5 track at y = 7.56 um through every cell, and it joins only by abutment. One lvds_bias_1 drives a full row (the receiver's nine units, the driver's units and the track), so a row needs no gap: a cut track leaves the cells past it without bias.
- TRIM0 to TRIM2 are static. The block ties each to VDD or VSS through global connections, with the code that a test at 1.2 V and 25 C chose for the die (trim table in doc/bias.rst).

## Set-up and use

On a fresh machine these two commands do all the set-up. Each creates the Python venv `.venv` on first use.

| command | what it does | time on 8 cores |
|---|---|---|
| `make signoff` | builds every cell into `build/` and runs `signoff run signoff/lvds.toml` | about 12 minutes |
| `make test` | runs the project's own tests (pytest), the driver's schematic sweep included | about 16 minutes |

The times are those of `bash .ci/run` on a clean clone (708 s for signoff before the driver's sweep was added, which does not change it, and 960 s for the tests, with about 20 s more for the venv); the whole CI run takes about 29 minutes. The last line of `make signoff` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed has a row in `signoff/pending`, and it exits 0, so CI stays green while parts of the kit are still missing. `SIGNOFF FAIL` exits 1.

Results land in `build/gds` and `build/lef` (the cells), `build/signoff/lvds/netlists` (the extracted netlists that signoff simulates) and `build/signoff/lvds/report.json` (the verdict, every figure and every check with its items). signoff empties `build/signoff/lvds` at the start of each run, and `signoff extract signoff/lvds.toml CELL` writes one netlist to `build/extracted`.

Other targets: `make cells` builds the layouts only, and `make views` copies the LEF views from `build/lef` over the committed ones in `lef/` and rewrites the generated benches in `benches/` (`rx.sp`, `bias.sp`, `tx.sp`, `tx_loop.sp`), when a change is meant. The driver's benches are not in `signoff/lvds.toml` yet; `tests/test_tx_schematic.py` runs them on the schematics until the driver has a layout. `bash .ci/run` is what CI runs.

signoff's `lock` check compares `signoff/lvds.limits.toml` with the shared lock in `../shared/lock`. A clone outside this workspace has no such folder beside it, so the check has nothing to compare and prints N/A with that reason, which does not fail the run.

## Tools

The machine must provide these on `PATH`, with `PDK_ROOT` pointing at the kit folder that holds `ihp-sg13g2`:

- `signoff`, the project's sign-off command. It is required. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.
- Magic 8.3 with the kit's magicrc, ngspice 45 with the kit's OSDI models, and make.
- OpenROAD (26Q2 was used) for `tests/test_power_grid.py`, which fails when it is missing.
- Python 3.11. The venv gets `klayout` and `pytest` from PyPI.

## Layout of the repository

| path | content |
|---|---|
| `lvdscells/` | row template, Magic writer and runner, LEF pin step, two-row placer and router, resistor blocks, EXTBlock step, contact count, bench generator, cell generators |
| `block/` | OpenROAD Tcl of the routed loop-back block, which so far holds `row_power.tcl` (one abutted row of every cell, with `check_power_grid` on VDD, VSS and BIAS) |
| `cells/` | schematics (`.spice`) and functional Verilog models |
| `lef/` | committed LEF views, equal to the built ones (`[[rebuilt]]`) |
| `benches/` | signoff benches, all written by `python -m lvdscells.benchgen` (the driver's part is `lvdscells/txbench.py`) |
| `signoff/` | `lvds.toml`, the locked `lvds.limits.toml` and `pending` |
| `doc/` | template, bias, driver, receiver and design review notes |
| `tests/` | pytest, own inputs in `tests/cases`, fault patches in `tests/faults`, listed misses in `tests/misses.txt` |

The locked limits are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
