# zonedeck

zonedeck is a small library of decoder slices for the IHP SG13G2 process, and a set of KLayout QA decks for pass-transistor and wide-gate slices. It is meant for register-file periphery designers who draw pitch-matched decoder slices and want them to sit in the kit's rows beside the kit's own cells.

Each slice is a row cell on the kit's CoreSite (3.78 um high, a whole number of 0.48 um sites wide) with its signal pins on Metal2 tracks. Its schematic is written directly in SPICE in `cells/` and never derived from the layout, and its layout is drawn from source by a KLayout Python script on every build. No GDS is committed.

| slice | function | width | kit cell beside it |
|---|---|---|---|
| zd_inv_2 | Y = !A | 1.92 um (4 sites) | sg13g2_inv_2 (and sg13g2_inv_1) |
| zd_nand4_1 | Y = !(A & B & C & D) | 2.88 um (6 sites) | sg13g2_nand4_1 |
| zd_nor4_1 | Y = !(A \| B \| C \| D) | 2.88 um (6 sites) | sg13g2_nor4_1 |
| zd_aoi22_1 | Y = !((A1 & A2) \| (B1 & B2)) | 2.88 um (6 sites) | sg13g2_a22oi_1 |
| zd_buf_2 | X = A | 2.40 um (5 sites) | sg13g2_buf_2 (and sg13g2_inv_1) |
| zd_tgmux4_1 | X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0), transmission-gate tree | 8.64 um (18 sites) | sg13g2_mux4_1 |

These are the six central slices of the plan. They are characterised at typ_1p20V_25C and slow_1p08V_125C by our own ngspice runs, and `doc/datasheet.md` sets them beside the kit's cells.

zd_col16 is a 16-row word-line decoder segment tiled from zd_nand4_1 and zd_inv_2, with four predecode groups beside the rows (`doc/column.md`). It is generated from one row table by `layout/column.py` and signed off on its own with `signoff/zd_col16.toml`, whose decode bench runs at the typical corner and both extremes. `block/` holds a small register-file periphery that uses every row slice at least twice, which OpenROAD-flow-scripts places and routes (`make block`). The pass-network deck (`doc/deck.md`) checks the extracted netlist of every slice and of every sg13g2_stdcell cell for floating nodes, contention and broken transmission gates (rules b and c). Its rules for degraded levels and long pass chains, the study benches and the other slices of the plan are not built yet. `signoff/pending` lists every one of them.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, two commands do everything, each creating the Python environment in `.venv` on its first run:

| command | what it does |
|---|---|
| `make` | draws every slice into `build/gds/`, writes its LEF into `build/lef/`, prints the verdicts of the template deck and the pass-network deck for each slice, and generates the column's layout, schematic and LEF |
| `make check` | rebuilds the slices and the column from source, runs `signoff extract`, characterises the slices into `build/lib/` and runs the select-driver bench, checks the committed Verilog models against the committed Liberty, runs the block through the flow (`make block`), runs `make paths`, extracts sg13g2_stdcell once and runs the pass-network deck over it (`make kit-deck`), runs both decks over every slice (`make decks`, which must pass), runs the tests, then `signoff run signoff/zonedeck.toml` and `signoff run signoff/zd_col16.toml`, and writes the wall time of each step to `build/ci_times.txt` |

`make block` runs OpenROAD-flow-scripts (under `$FLOW_HOME`) on `block/` in its own folder `build/block/`, leaves `6_final.odb` and `6_final.gds` there for signoff's routed check, and checks the routing tracks of the floorplan and that every row slice is still in the routed netlist. `make column` generates zd_col16 and validates its signoff configuration. `make paths` runs lclayout on every slice, has `signoff run --only drc,lvs` judge each layout that lclayout makes under a configuration of their own, and rewrites `doc/layout_paths.md` from signoff's report. `make views` characterises the slices and their kit cells in one run, runs the select-driver bench of zd_tgmux4_1 (`python -m char.select_driver`) and rewrites `lib/`, the Verilog models in `cells/` and the generated tables of `doc/datasheet.md`. `python -m zonedeck check GDS` runs the pass-network deck on one cell, `python -m zonedeck check --netlist FILE --cell NAME` on a netlist already extracted by the kit's LVS deck, and `python -m zonedeck library` on the whole of sg13g2_stdcell. Each writes a text, JSON and KLayout marker report with `--report PREFIX` and exits 0 when clean, 1 with findings, 2 on bad input and 3 when undecided. `make deck-NAME` runs it on one slice and `make kit-deck` on the kit library. `JOBS` sets how many ngspice processes run at a time (2 by default), each in its own folder under `build/char/`. CI runs `.ci/run`, which installs the system packages it needs, calls `make check` and prints `signoff/pending` and `build/ci_times.txt`.

## Tools the project needs

- The IHP SG13G2 kit (ihp-sg13g2) under `$PDK_ROOT`, with its KLayout DRC and LVS decks, and `$PYTHON_EXE` naming a Python with the klayout module, which runs the kit's `run_lvs.py` for the pass-network deck.
- KLayout, Magic, Netgen and ngspice on `PATH`, and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (OpenROAD and Yosys on `PATH`) for `make block`.
- `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, and no release is cut while that list holds a row.
- The system's Python 3 (3.11 or newer) with `venv`; the Makefile builds `.venv` from `/usr/bin/python3` unless `PYTHON_BASE` names another. lclayout routes differently under different Python versions, so `doc/layout_paths.md` holds only for the interpreter that wrote it, and `make check` fails when the rebuilt report differs. The Python packages are pinned in `pyproject.toml` and are installed from PyPI by the Makefile. Every named package (klayout, lclayout, networkx, z3-solver, numpy, pytest) is served there under its own name.

## Layout

| folder | holds |
|---|---|
| tech/ | the slice template and the lclayout technology file, `sg13g2_slice.py` |
| cells/ | schematics, generated Verilog models, stored lclayout placements |
| layout/ | drawing helpers and scripts, finish step, LEF writer, lclayout driver, column generator, block checks |
| block/ | Verilog, SDC, flow configuration, track file and hooks of the routed block |
| char/ | the characteriser, the Liberty and Verilog writers and the datasheet tables |
| zonedeck/ | the template deck, the pass-network deck (netlist reader, switch graph, enumeration and z3 engines, rules, reports), its deck settings and the pass-transistor calculators |
| lef/ | committed LEF, rebuilt and compared by `signoff run` |
| lib/ | generated Liberty, one file a corner, rebuilt and compared by `signoff run` |
| signoff/ | the locked limits copies, `zonedeck.toml`, `zd_col16.toml` and `pending` |
| tests/ | pytest tests, with the inputs that we write in `tests/cases/` and the fault patches in `tests/faults/` |
| doc/ | datasheet, column, block, layout paths, pass-network deck, kit findings, design review |

The locked part of the specification, `signoff/*.limits.toml`, is a set of copies kept equal to the locked originals and never edited here. `signoff/zd_chains.limits.toml` waits for the chain cases of rule d.
