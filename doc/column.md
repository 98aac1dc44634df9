# Decoder column

zd_col16 is segment 9 of a 256-row word-line decoder, tiled from the central slices. Row i is a zd_nand4_1 abutted to a zd_inv_2, and odd rows are flipped so that neighbours share their rails. Four predecode groups of four lines each run vertically on Metal2 beside the slices. Each row reaches one line of each group with a Metal3 jog onto its NAND4 pin. The NAND4 output reaches the inverter's input over Metal3, a short Metal2 riser on the shared slice edge and Metal3 again, and each word line leaves the inverter's output pin on Metal3 to the column's right edge.

`layout/column.py` generates the layout, the schematic and the LEF from one row table. The schematic (`cells/zd_col16.spice`, committed and compared with the rebuilt one by `signoff run`) is a netlist of 32 slice instances that includes the slices' own schematics. It is never taken from an extraction. The LEF (`lef/zd_col16.lef`) is CLASS BLOCK. It has pins on Metal2 (predecode lines and supply straps) and Metal3 (word lines), obstructions on Metal1 to Metal3, the gate area that each predecode line drives and the inverter's diffusion area on each word line.

## Floorplan

| item | x (um) | layer |
|---|---|---|
| VSS strap, 0.44 um wide | 0.48 | Metal2, Via1 to every VSS rail |
| VDD strap, 0.44 um wide | 1.44 | Metal2, Via1 to every VDD rail |
| predecode lines PA0 to PD3 | 2.40 to 9.60, at 0.48 um | Metal2 |
| zd_nand4_1 | 10.08 to 12.96 | slice |
| zd_inv_2 | 12.96 to 14.88 | slice |

The rails of the slices run on in Metal1 under the predecode lines to the straps. The rows start 0.42 um above the origin, so that the outer halves of the first and last rails lie inside the boundary and the Metal3 jogs stay on the 0.42 um track grid. The column is 14.88 um by 61.32 um (927.16 um2, signoff's `zd_col16.area_um2`). The rows alone are as wide as sg13g2_nand4_1 beside sg13g2_inv_2. The 16 lines, the two straps and the margin take 10.08 um.

Within a row the jogs use Metal3 tracks 2 to 5 (A on 2, C on 3, B on 4, D on 5, counted from the row's VSS rail). The NAND4-to-inverter link uses tracks 6 and 4, and the word line uses track 5 beside the inverter. Every row has its own eight tracks, so jogs of neighbouring rows never share a track.

## Row table and address

Group A carries address bits 1:0, B bits 3:2, C bits 5:4 and D bits 7:6. The segment is address bits 7:4 = 9, so every row takes line 1 of group C and line 2 of group D, and the other six lines of those groups pass the segment by.

| port | direction | use |
|---|---|---|
| PA0 to PA3, PB0 to PB3 | input | predecode lines of address bits 1:0 and 3:2; each line feeds four rows |
| PC0 to PC3, PD0 to PD3 | input | predecode lines of address bits 5:4 and 7:6; PC1 and PD2 feed all 16 rows |
| WL0 to WL15 | output | word lines, high for the selected row |
| VDD, VSS | supply | straps on Metal2 |

## Decode bench

`python -m char.decode` is the bench `decode` of `signoff/zd_col16.toml`. signoff runs it at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C on the extracted column. It drives the 16 predecode lines from ideal ramps with a 20-80 % transition of 0.0966 ns and loads every word line with 46.8 fF. Both values are the second points of the slices' Liberty index, so that a rise can be set beside the tables. The bench applies 161 states of 1 ns each:

- the segment's last address, to start from;
- an access sweep over the segment's 16 addresses in order;
- for each row, its address, then each group in turn moved to the next line and back.

A group move of A or B selects another row of the segment, and a move of C or D selects a row of another segment, where no word line of this column may rise. The expected word line of each state comes from the address that the predecode lines spell, never from the row table, so a row wired to the wrong line of a group that stays put during the sweep is still found.

At the end of each state every word line is read. A selected word line under 0.8 VDD or an unselected one over 0.2 VDD counts as one wrong word line. The rise of a word line that a state newly selects is the time from the middle of the predecode edge to 50 % of VDD on the word line. A rise that never comes counts as 1 ns, the whole state. The energy per access is VDD times the charge that the supply delivers over each of the 16 states of the access sweep, averaged. It holds one word line charged and one discharged, the NAND4 outputs that change and the short-circuit current. The predecode drivers are not counted.

## Specification

| row | bound | reason |
|---|---|---|
| wrong_wordlines | at most 0, every corner | locked (`signoff/zd_col16.limits.toml`) |
| wordline_rise_typ | at most 290 ps, typ_1p20V_25C | the same path of kit cells plus the 5 % delay goal |
| wordline_rise_slow | at most 448 ps, slow_1p08V_125C | as above |
| wordline_rise_fast | at most 199 ps, fast_1p32V_m40C | as above |
| energy_per_access | stretch, fJ | measured and printed |

The kit path is sg13g2_nand4_1 from input D, the slowest, into sg13g2_inv_2, which drives 46.8 fF. It is read from the kit's Liberty at each corner (276 ps, 427 ps and 190 ps), with the NAND4 loaded by sg13g2_inv_2's input capacitance and the inverter driven by the NAND4's output transition. Each rise row holds at its own corner, because its bound is that corner's kit path.

## Results

From `signoff run signoff/zd_col16.toml` on commit 87b0be8, 2026-12-20:

| corner | wrong word lines | slowest rise (ps) | bound (ps) | energy per access (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C | 0 | 272.40 | 290 | 92.11 |
| slow_1p08V_125C | 0 | 427.74 | 448 | 74.65 |
| fast_1p32V_m40C | 0 | 192.28 | 199 | 112.95 |

At typ and slow the slowest rise is one through input D, after group D moves back to the row's line. At fast it is an access that changes groups A and B together (row 11 to row 12), 3 ps slower than the slowest D rise there. From the same run's waveforms, the mean rise through each input agrees with the slices' own Liberty, read as the kit path above:

| corner | input | rises | mean (ps) | Liberty path (ps) | ratio |
|---|---|---|---|---|---|
| typ_1p20V_25C | A | 56 | 248.0 | 243.6 | 1.018 |
| typ_1p20V_25C | D | 16 | 263.7 | 262.0 | 1.006 |
| slow_1p08V_125C | A | 56 | 390.1 | 376.1 | 1.037 |
| slow_1p08V_125C | D | 16 | 426.0 | 412.5 | 1.033 |

The energy per access is 1.367 times 46.8 fF times VDD squared at both typ and slow. `tests/test_decode.py` runs the bench at typ_1p20V_25C and holds the access-sweep rises through A within 0.92 to 1.10 of that Liberty path, and the energy per access within 1.0 to 1.6 of the word line's C V^2. The same file covers the bench's arithmetic on made-up waveforms: a word line just either side of 0.8 VDD and 0.2 VDD, the slowest of two rises in either order, a rise that never comes, a missing word line, data that ends early and a garbled file.

## Fault

`tests/faults/col16_wrong_line.patch` moves row 11's group-D jog from line 2 to line 3 in the row table. Layout and schematic change together, so LVS passes. The decode bench must then count wrong word lines, and signoff's faults check holds it to failing spec:wrong_wordlines.

## Run time

The budget for the column's build and bench is 3 minutes on 2 cores. In a clean-clone CI run of commit 8f6a401 on 2026-12-20, held to two cores with `taskset -c 0,1`, `make column` took 1 s and the whole `signoff run signoff/zd_col16.toml` 141 s. Of that, the spec check (the bench at three corners, one ngspice process of one thread each) took 78 s and the fault 62 s. Build and bench together took 79 s. These are the `column build`, `signoff zd_col16` and `column bench` lines of `build/ci_times.txt`. On all eight cores of this machine (run of commit 3bd2330) the spec check took 31 s.
