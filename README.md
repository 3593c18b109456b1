# allpair-lvds-cells

A small row-based LVDS cell kit for IHP SG13G2, meant for a read-out link that must keep working under ion hits. Every layout is generated: Python 3.11 writes Magic 8.3 Tcl, Magic runs in batch with the kit's device generators and writes GDS and LEF, and KLayout Python adds the EXTBlock marker that Magic leaves off rppd resistors. Magic's `lef write -toplayer` keeps only the top layer of each net as pin shapes, so `lvdscells/lef.py` moves the full-width Metal1 rails from OBS into PIN VDD and PIN VSS and refuses a cell without them. Each cell has a SPICE schematic in `cells/`, which is the source of the device sizes.

## Cells

| cell | function | note | state |
|---|---|---|---|
| lvds_bias_1 | current bias: an OTA forces VDD/2 across an rppd reference with a three-bit trim (TRIM0 to TRIM2) and drives the BIAS track as the gate of the 4/1 um unit device | lvds_bias_1 current bias | layout, LEF, `bias` bench with the tester's trim search |
| lvds_term_100 | differential termination, two 50 ohm rppd halves with a centre tap CT | none | layout, LEF, functional Verilog, `term` bench |
| lvds_tx_1 | current-steering LVDS driver on VDDH 3.3 V: lv input buffer, two level shifters with cascoded lv pull-downs, an H-bridge of hv nMOS switches, a 3.5 mA hv pMOS source and a sink of BIAS units under replica-biased hv cascodes with a common-mode loop to 0.379 VDDH | lvds_tx_1 LVDS driver | schematic, `tx` and `tx_loop` benches and schematic sweep (the layout is the last part of build order step 2) |
| lvds_rx_1 | 1.2 V receiver: hv input pair with rppd loads and a fail-safe pair, a regenerative steering stage with cross-coupled loads, inverters driving the CVSL-style restore, and output inverters; Q high with equal inputs | lvds_rx_1 receiver | layout, LEF, functional Verilog, `rx` bench, schematic sweep |

The notes are in `doc/`, together with the row template and the design review. The rest of the plan (converter, tap, fill, decap, CPL buffer and the routed loop-back block) follows the build order below and is listed in `signoff/pending` until it is built.

## Build order

The plan builds the kit in nine steps. Rows of `signoff/pending` and the notes name these step numbers. The state is that of the repository as it stands.

| step | content | state |
|---|---|---|
| 1 | template, generator, lvds_term_100 and lvds_rx_1 through layout and `signoff run` in CI | built |
| 2 | lvds_bias_1 and lvds_tx_1, with the BIAS track in use | partly built (lvds_bias_1 with layout, lvds_tx_1 schematic only) |
| 3 | lvds_d2c_1, the characteriser, Liberty and Verilog, logic and arcs, and the swapped-input fault | not built (the receiver's swapped-input fault is already in `signoff/lvds.toml`) |
| 4 | lvds_fill_1 and lvds_fill_4, then the loop-back block through OpenROAD and the routed check | not built |
| 5 | datasheet benches for every cell and the loop-back | not built |
| 6 | hazard benches and their note | not built |
| 7 | upset study and spacing measurement | not built |
| 8 | tap, decap and the CPL buffer, added to the block | not built |
| 9 | PRBS source and the 1.2 V-only driver | not built |

## Using the cells

- Every cell sits on the site `lvds_site`, 0.48 by 15.12 um, and abuts any other in any flip (see the Row template note). The VSS and VDD rails are Metal1, 0.88 um wide and centred on the row edges, so they reach 0.44 um past each edge. The kit's standard cells have 0.44 um rails that reach 0.22 um past theirs, so a row of kit standard cells next to a row of these cells needs a spacer row between them.
- Each LEF declares its full-width Metal1 rails as PIN VDD (USE POWER) and PIN VSS (USE GROUND), and its Metal5 track as PIN BIAS. `block/row_power.tcl` checks that a row of them joins up (see below).
- BIAS is a Metal5 track at y = 7.56 um through every cell, and it joins only by abutment. One lvds_bias_1 drives a full row (the receiver's 11 units, the one unit of the driver's BIAS re-reference, and the track), so a row needs no gap. A cut track leaves the cells past it without bias.
- TRIM0 to TRIM2 are static and are driven from outside the cell, as the plan's loop-back block does (block pins, a fuse or register on a chip, the trim search in the bench). The code is the one that a test at 1.2 V and 25 C chose for the die (Trim section of the lvds_bias_1 current bias note). A global connection to VDD or VSS draws no metal, so it would leave the pins open.

### Row power check

`block/row_power.tcl` is the OpenROAD recipe that abuts one row of cells, joins VDD, VSS and BIAS by global connection, adds Metal1 followpins and a VDD and a VSS strap on Metal4 past the last cell, and runs `check_power_grid` on each of the three nets. It reads the kit's technology LEF from `PDK_ROOT`.

```
openroad -exit block/row_power.tcl
```

It writes `lvds_row.v` and `lvds_row.def` into the folder it runs in, prints `ROW_POWER VDD PASS` (or `FAIL`) and the same for VSS and BIAS, and exits 1 when a check fails. These variables change the row:

| variable | default | meaning |
|---|---|---|
| `ROW_CELLS` | every LEF in `ROW_LEF_DIR` except the site LEF `lvds_site.lef`, sorted by name | the cells of the row, from left to right, separated by spaces. An empty value is an error. |
| `ROW_LEF_DIR` | `lef/` of the repository | the folder that holds `lvds_site.lef` and the cell LEFs |
| `ROW_GAP_SITES` | 0 | empty sites between the first and the second cell. One empty site cuts the BIAS track, so the BIAS check must then fail. |

`tests/test_power_grid.py` runs the recipe on the committed LEF views.

## Set-up

`make .venv/bin/python` creates the Python venv `.venv` and installs the package into it, with klayout, pytest and pytest-xdist from PyPI. `make signoff` and `make test` run this step on first use, so on a fresh machine they are the only two commands needed.

The venv installs nothing else. The machine must provide:

- the kit `ihp-sg13g2` in the folder that `PDK_ROOT` names
- `signoff`, the project's sign-off command, on `PATH`
- Magic 8.3 with the kit's magicrc
- ngspice 45 with the kit's OSDI models
- OpenROAD (26Q2 was used), which `tests/test_power_grid.py` needs and fails without
- make
- Python 3.11

## Commands

| command | what it does |
|---|---|
| `make signoff` | builds every cell into `build/` and runs `signoff run signoff/lvds.toml` |
| `make test` | runs the project's own tests with pytest, one worker a core (pytest-xdist), the schematic sweeps of the receiver and the driver included |

The last line of `make signoff` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed has a row in `signoff/pending`, and it exits 0, so CI stays green while parts of the kit are still missing. `SIGNOFF FAIL` exits 1.

Results land in `build/gds` and `build/lef` (the cells), `build/signoff/lvds/netlists` (the extracted netlists that signoff simulates) and `build/signoff/lvds/report.json` (the verdict, every figure and every check with its items). signoff empties `build/signoff/lvds` at the start of each run, and `signoff extract signoff/lvds.toml CELL` writes one netlist to `build/extracted`.

Other targets: `make cells` builds the layouts only, and `make views` copies the LEF views from `build/lef` over the committed ones in `lef/` and rewrites the generated benches in `benches/` (`rx.sp`, `bias.sp`, `tx.sp`, `tx_loop.sp`) with `python -m lvdscells.benches`, when a change is meant. The driver's benches are not in `signoff/lvds.toml` yet, and `tests/test_tx_schematic.py` runs them on the schematics until the driver has a layout. `bash .ci/run` is what CI runs.

signoff's `lock` check compares `signoff/lvds.limits.toml` with the shared lock in `../shared/lock`. A clone outside this workspace has no such folder beside it, so the check has nothing to compare and prints N/A with that reason, which does not fail the run.

## Times

Each stage of `bash .ci/run` prints its wall time. The figures below are from `bash .ci/run` on a clean clone at a07a61f with an empty HOME, on 8 cores with no other load.

| stage | time |
|---|---|
| install (`make .venv/bin/python`) | 20 s |
| pytest (`make test`), 8 workers | 764 s |
| signoff (`make signoff`) | 654 s |
| whole CI run | about 24 minutes |

About half of the CPU time of `make test` goes into the 13 whole runs of the driver's `tx` bench in its schematic sweep (`tests/test_tx_schematic.py`), about 190 s each. The plan's budget for pytest is 6 minutes on 8 workers, and the row `kit:budget:pytest` of `signoff/pending` keeps it open.

## Layout of the repository

| path | content |
|---|---|
| `lvdscells/` | row template, Magic writer and runner, LEF pin step, two-row placer and router, resistor blocks, EXTBlock step, contact count, cell generators, bench generators (`lvdscells/benches/`) and the schematic sweeps that the tests run (`lvdscells/sweep.py`) |
| `block/` | OpenROAD Tcl of the routed loop-back block, which so far holds `row_power.tcl` (one abutted row of cells, with `check_power_grid` on VDD, VSS and BIAS) |
| `cells/` | schematics (`.spice`) and functional Verilog models |
| `lef/` | committed LEF views, equal to the built ones (`[[rebuilt]]`) |
| `benches/` | signoff benches, all written by `python -m lvdscells.benches` |
| `signoff/` | `lvds.toml`, the locked `lvds.limits.toml` and `pending` |
| `doc/` | notes on the row template, the bias cell, the driver and the receiver, and the design review |
| `tests/` | pytest, own inputs in `tests/cases`, fault patches in `tests/faults`, listed misses in `tests/misses.txt` |

The locked limits are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
