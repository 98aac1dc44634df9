# Routed block

zd_periphery is a small register-file periphery built only from the row slices. It proves that every slice places, routes and passes the kit's DRC and LVS in a real block next to the kit's fill cells and power grid. OpenROAD-flow-scripts places and routes it on the ihp-sg13g2 platform (`make block`), and signoff's routed check runs DRC and LVS on `build/block/6_final.gds`.

## Design

A three-bit read or write address selects one of eight word lines, and a two-bit column address selects one of four bit lines for each of two read bits.

| part | slices | count |
|---|---|---|
| address select (read or write address) | zd_aoi22_1 | 3 |
| access enable | zd_aoi22_1 | 1 |
| address true and complement | zd_inv_2 | 6 |
| row enable, one for each half of the decoder | zd_nor4_1 | 2 |
| row decoder | zd_nand4_1 | 8 |
| word select | zd_inv_2 | 8 |
| word-line drivers on the output ports | zd_buf_2 | 8 |
| column-select drivers | zd_buf_2 | 2 |
| bit-line inverters ahead of the mux data pins | zd_inv_2 | 8 |
| read column select | zd_tgmux4_1 | 2 |
| read-data drivers | zd_inv_2 | 2 |

The mux data pins drive transmission-gate channels, so every bit line reaches them through an inverter and never straight from a port. The read and write enables must not be asserted together, because the address select would then OR the two addresses.

## Flow settings

| setting | value | reason |
|---|---|---|
| die, core | 0 0 140.64 147.42, 20.16 22.68 120.48 124.74 um | the platform's power ring wants a core of 100 um or more, 20 um inside the die; the core starts on a whole site and row |
| MAKE_TRACKS | `block/tracks.tcl` | the tech LEF's pitches with offset 0: Metal1, Metal3 and Metal5 at 0.42 um in y, Metal2 and Metal4 at 0.48 um in x, so every slice pin is on a Metal2 track and every row holds nine Metal3 tracks |
| PRE_FLOORPLAN_TCL | `block/dont_touch.tcl` | dont_touch on every zd_ instance, so that buffer removal and the resizer keep the slices; the rails are joined first, because global connection skips dont_touch instances |
| DONT_USE_CELLS | zd_* | repair uses kit cells only |
| DONT_BUFFER_PORTS | 1 | the slices drive the ports themselves |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the platform's list adds decap cells, whose Metal1 fails rule M1.b |
| ADDITIONAL_LEFS, _GDS, _TYP_LIBS, _SLOW_LIBS | the six row slices and both Liberty files | the column's GDS holds its own copies of two slices and is left out of the merge |
| OR_SEED | 42 | |
| SDC | 4.0 ns virtual clock, 20 % input and output delay, inputs driven by zd_buf_2, 24 fF on outputs | |

`make block` runs the flow in `build/block/`, copies `6_final.odb`, `6_final.gds` and `6_final.v` there, and then runs two checks with `python -m layout.block_check`. The first reads the track grids back from `2_floorplan.odb` (`block/read_tracks.tcl`) and requires Metal1 and Metal3 at 0.42 um and Metal2 at 0.48 um, each with offset 0. The second counts the instances of each row slice in `6_final.v` and requires at least two. Either exits non-zero on a miss and on a missing, empty or unreadable input. `tests/test_block_check.py` covers a case on each side of each limit.

## Results

From the clean-clone CI run of commit 340c91c on 2026-12-20, held to two cores with `taskset -c 0,1` and an empty HOME: the flow's own reports (`build/block/reports/` and `6_report.json`) and signoff's routed check on the same GDS.

| figure | value |
|---|---|
| instances | 50 slices, no kit logic cell; 2708 fill cells, no decap |
| instance area, utilization | 482.63 um2, 4.7 % of the core |
| worst setup slack | +1.17 ns at the slow corner (read_enable to word_line[1]) |
| routed check | passes: every row slice used as drawn, kit DRC clean, LVS matched (308 devices) |

The flow reports no power, since the block has no activity file.

## Run time

The budget is 9 minutes on 2 cores. `make block` with JOBS=2 (NUM_CORES=2) took 83 s from an empty `build/block/` in the CI run of commit 340c91c, and signoff's routed check 79 s. It is the `block` line of `build/ci_times.txt`. In the CI run of commit 845b5c0 the block took 302 s, because the detail router went round zd_tgmux4_1's select pins for many iterations: the upper Via2 landing of each lay within Mn.b of the Metal2 beside it. Commit 55fd491 moved the S1 line and the S0 pin clear of them (`doc/datasheet.md`, section Pins).
