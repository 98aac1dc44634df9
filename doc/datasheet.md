# Datasheet

zonedeck's slices are row cells on the kit's CoreSite, 3.78 um high and a whole number of 0.48 um sites wide. They abut the kit's cells in either order and flip. Their signal pins are on Metal2 at the tech LEF's track positions (x = k * 0.48 um), where the kit's cells have their pins on Metal1.

## Area

The slice figures in the last column are signoff's `CELL.area_um2`, from `signoff run signoff/zonedeck.toml` on commit 9d24a23 on 2026-12-20. The kit cells' widths are read from `sg13g2_stdcell.lef`, and their areas are width times 3.78 um.

| cell | width (um) | sites | area (um2) | area bar (um2) | signoff area figure (um2) |
|---|---|---|---|---|---|
| zd_inv_2 | 1.92 | 4 | 7.258 | 9.072 | 7.2576 |
| sg13g2_inv_1 | 1.44 | 3 | 5.443 | | |
| sg13g2_inv_2 | 1.92 | 4 | 7.258 | | |
| zd_nand4_1 | 2.88 | 6 | 10.886 | 12.701 | 10.886 |
| sg13g2_nand4_1 | 2.88 | 6 | 10.886 | | |
| zd_nor4_1 | 2.88 | 6 | 10.886 | 12.701 | 10.886 |
| sg13g2_nor4_1 | 2.88 | 6 | 10.886 | | |
| zd_aoi22_1 | 2.88 | 6 | 10.886 | 12.701 | 10.886 |
| sg13g2_a22oi_1 | 2.88 | 6 | 10.886 | | |
| zd_buf_2 | 2.40 | 5 | 9.072 | 10.887 | 9.072 |
| sg13g2_buf_2 | 2.40 | 5 | 9.072 | | |
| zd_tgmux4_1 | 8.64 | 18 | 32.659 | 39.917 | 32.659 |
| sg13g2_mux4_1 | 10.08 | 21 | 38.102 | | |

Five slices come out at their kit cell's width, one site inside their area bar. zd_tgmux4_1 is 18 sites wide, three sites narrower than sg13g2_mux4_1, but two sites over the aim of 16 sites, and `signoff/pending` keeps the row `plan:area:zd_tgmux4_1` for it.

The tree select is drawn with straight select poly. Each of its three two-input stages has the columns data | gate | middle | gate | data, and the nMOS and pMOS of one transmission gate sit on different gates, so each data net has its nMOS at one outer column and its pMOS at the other. The two data nets of a stage must cross each other and the middle node's strap. With two metal layers that takes a third vertical path beside the middle node: one data net (Q) crosses in Metal2, and the other (P) runs in Metal1 from its nMOS column to a spare column between the middle and the outer column, up that column and along the top of the pMOS row to its pMOS column. Ten gate columns at the contacted pitch of 0.51 um with four diffusion breaks of 0.51 um span 7.14 um between the outer contact columns, which with the diffusion ends and 0.105 um to each cell edge is 7.65 um, the 16 sites of the plan. The spare columns add 0.17 um to each level-one stage (0.34 um on each side of a Metal1 line, M1.b) and 0.22 um to level two, whose spare column also holds n01's Via1 (0.365 um on each side of a Via1 landing). The A01 stage keeps 0.71 um instead of 0.51 um between its left and middle columns, so that n01's Via1 on the middle node stays Mn.b away from the S0 pin on track 1. The columns then span 7.90 um, and the cell needs 8.41 um, which rounds up to 18 sites.

## Pins

Pins are 0.72 um to 0.95 um long, each holding two Via2 landings on neighbouring Metal3 tracks (y = 0.42 j). Pins on neighbouring tracks, and an input beside the output, do not overlap in y. Every output joins its nMOS and pMOS drains in Metal1, so the output pin needs no more length than its access.

| slice | pin | direction | Metal2 track k | x (um) | y (um) |
|---|---|---|---|---|---|
| zd_inv_2 | A | input | 1 | 0.48 | 1.11 to 1.83 |
| zd_inv_2 | Y | output | 2 | 0.96 | 1.95 to 2.67 |
| zd_nand4_1 | Y | output | 1 | 0.48 | 2.37 to 3.09 |
| zd_nand4_1 | A | input | 2 | 0.96 | 0.69 to 1.41 |
| zd_nand4_1 | B | input | 3 | 1.44 | 1.53 to 2.25 |
| zd_nand4_1 | C | input | 4 | 1.92 | 0.69 to 1.41 |
| zd_nand4_1 | D | input | 5 | 2.40 | 1.53 to 2.25 |
| zd_nor4_1 | A | input | 1 | 0.48 | 1.11 to 1.83 |
| zd_nor4_1 | B | input | 2 | 0.96 | 1.95 to 2.67 |
| zd_nor4_1 | C | input | 3 | 1.44 | 1.11 to 1.83 |
| zd_nor4_1 | D | input | 4 | 1.92 | 1.95 to 2.67 |
| zd_nor4_1 | Y | output | 5 | 2.40 | 0.69 to 1.41 |
| zd_aoi22_1 | A2 | input | 1 | 0.48 | 1.53 to 2.25 |
| zd_aoi22_1 | A1 | input | 2 | 0.96 | 0.69 to 1.41 |
| zd_aoi22_1 | B1 | input | 3 | 1.44 | 1.53 to 2.25 |
| zd_aoi22_1 | Y | output | 4 | 1.92 | 2.37 to 3.09 |
| zd_aoi22_1 | B2 | input | 5 | 2.40 | 1.11 to 1.83 |
| zd_buf_2 | A | input | 2 | 0.96 | 1.53 to 2.25 |
| zd_buf_2 | X | output | 3 | 1.44 | 0.69 to 1.41 |
| zd_tgmux4_1 | A1 | input | 1 | 0.48 | 0.69 to 1.41 |
| zd_tgmux4_1 | S0 | input | 1 | 0.48 | 2.37 to 3.09 |
| zd_tgmux4_1 | A0 | input | 3 | 1.44 | 0.46 to 1.41 |
| zd_tgmux4_1 | A2 | input | 6 | 2.88 | 0.69 to 1.41 |
| zd_tgmux4_1 | A3 | input | 8 | 3.84 | 0.46 to 1.41 |
| zd_tgmux4_1 | S1 | input | 11 | 5.28 | 1.53 to 2.25 |
| zd_tgmux4_1 | X | output | 17 | 8.16 | 1.53 to 2.25 |

In zd_nand4_1 input A drives the nMOS next to the output and D the one next to VSS. In zd_nor4_1 A drives the pMOS at the VDD end of the stack and D the one next to the output, as in sg13g2_nor4_1, so that each arc is set beside the same stack position. In zd_aoi22_1, A1 and B1 drive the nMOS next to the output.

zd_tgmux4_1 carries more Metal2 than its pins. Each level-one stage joins its Q data net across the stage at y = 1.45 um (the A01 stage steps up to 1.72 um past the A1 pin), and level two joins n23 at y = 1.085 um. s0b runs from its inverter to the A23 stage's gate pad at y = 1.95 um, S0 from its pin to the select inverter at 2.36 um, n23 to level two at 2.77 um, n01 at 2.77 um and then 3.19 um, S1 from its inverter to level two's gate pad at 1.60 um, and the tree node to the output stage at 2.36 um. The LEF lists all of it as obstruction. Two pins share track 1: A1 sits low, under its stage's Q line, and S0 above it. S0 sits at the top of its track and the S1 line runs at 1.60 um, so that the upper Via2 landing of each select pin keeps Mn.b from the Metal2 beside it and the router reaches both pins straight. The P data nets A0 and A3 reach their pins through Metal1 low in the nMOS row, and their pins start at 0.46 um, so that the Via1 lies below both Via2 landings.

### Antenna figures of the tree select's data pins

The data pins A0 to A3 of zd_tgmux4_1 drive transistor channels and no gate. `layout/lef.py` writes an input's gate area from the schematic where it drives gates, and the diffusion area on its net, traced from its Metal2 label in the layout, where it reaches diffusion. A0 to A3 therefore carry `ANTENNADIFFAREA` 0.9066, 0.8994, 0.8228 and 0.7582 and no `ANTENNAGATEAREA`. Each data net holds one outer column of its level-one stage in each row: 0.54 um (A01 stage) or 0.34 um (A23 stage) from the diffusion edge to the gate at the left column, and 0.51 um from the gate to the diffusion edge at the right column, times the row's width (0.74 um nMOS, 0.98 um or 1.12 um pMOS). The router's antenna check then sees a diode on the pin, which is what the layout has, and no gate oxide on it. An input that reaches neither a gate nor diffusion is refused. `tests/test_lef.py` checks the figure against the hand calculation and the refusal.

## Devices

| slice | nMOS | pMOS |
|---|---|---|
| zd_inv_2 | 2 x 0.74 um / 0.13 um in parallel | 2 x 1.12 um / 0.13 um in parallel |
| zd_nand4_1 | 4 x 0.74 um / 0.13 um in series | 4 x 1.12 um / 0.13 um in parallel |
| zd_nor4_1 | 4 x 0.74 um / 0.13 um in parallel | 4 x 1.12 um / 0.13 um in series |
| zd_aoi22_1 | 2 stacks of 2 x 0.74 um / 0.13 um | 2 parallel pairs of 1.12 um / 0.13 um in series |
| zd_buf_2 | 0.64 um, then 2 x 0.74 um / 0.13 um | 1.00 um, then 2 x 1.12 um / 0.13 um |
| zd_tgmux4_1 | S0 inverter 0.32 um, S1 inverter 0.62 um, level one 0.74 um, level two 0.42 um, inner inverter 0.74 um, output inverter 0.74 um, all / 0.13 um | S0 inverter 0.50 um, S1 inverter 0.84 um, level one 0.98 um (A0, A1) and 1.12 um (A2, A3), level two 0.88 um, inner inverter 0.76 um, output inverter 1.12 um, all / 0.13 um |

The devices are sg13_lv_nmos and sg13_lv_pmos. The first five slices are sized as their kit cells.

zd_tgmux4_1's sizing is ours. Its output inverter has the drive of sg13g2_mux4_1's output stage (0.74 um / 1.12 um), so the two cells' load tables are comparable. With straight select poly no poly pad sits between the rows, so the devices may use the full row height (0.74 um nMOS, 1.12 um pMOS), and the other sizes were chosen by a sweep of schematic netlists on our bench, then checked on the extraction. The select arcs are the reason for each size:

- The S1 arcs wait for s1b to turn off the old path and turn on the new one, and then for the tree node to charge through level two and two inverters. The S1 inverter (0.62 um / 0.84 um) and the inner inverter (0.74 um / 0.76 um) are as large as S1's pin capacitance and the tree node allow, and level two is small in nMOS (0.42 um / 0.88 um), which keeps the tree node light: the tree rises through the pMOS on the S1 rise arcs.
- Level one uses the full row for its nMOS (0.74 um), and the A23 stage also for its pMOS (1.12 um). n01 and n23 then hold more charge, which the tree node shares when level two switches, and the data arcs stay 9 % to 19 % faster than the kit cell's at P2.
- The S0 inverter is small (0.32 um / 0.50 um). S0 and s0b switch against each other across the inverter's gate and through the long S0 and s0b wires, so each fF of that inverter's gate counts nearly twice in S0's pin capacitance, and the S0 arcs have the margin for a slower s0b.

The sizes, the drawing and the wiring together leave S1 to X at P1 10 % to 13 % slower than the kit cell's, which the row `plan:delay:zd_tgmux4_1` keeps open. The kit cell's level two drives its output inverter directly, and ours has the inner inverter between the tree node and the output inverter; no size within the rows made up for that stage in the sweep.

## Select arcs

Neither select arc has a `when` condition, so each entry must be that of the slowest side state, and that state changes with the select slew. On a slow S1 rise the old path's pMOS (gate S1) and nMOS (gate s1b) stay on until S1 is near VDD and fight the newly selected level. With the old path's data at 1 and the new path's at 0, that is the slowest state of S1 to X fall at 1.263 and 2.5074 ns, while a falling S1 is the slowest at 329.4 ps. `make side-states` runs every side state of S0 and S1 to X at the two slowest slews and at the lightest and heaviest loads, at both corners, with a time step of its own (1 ps plus 60 ps per pF). It fails unless each Liberty delay and transition lies within 5 % or 2 ps of the slowest state's. In the clean-clone CI run of commit de2f244 it passed all 32 rows, with delays within 4.9 ps (0.4 %, at 0.3 pF) and transitions within 1.3 ps.

The Liberty's transition is that of the slowest state, as signoff's arcs check compares it. At 1 fF and 2.5074 ns another state's output edge is slower, by up to 14.7 ps in the same run (40.2 ps against 25.5 ps for S1 to X rise at slow_1p08V_125C), so STA can take the next stage's input edge as faster than some states give it.

The select arcs of zd_tgmux4_1 (S0 and S1 to X) are characterised as signoff's arcs check re-simulates them, with a straight ramp from an ideal source on every pin. In use, a data pin is held by a gate that has its own resistance, and a select edge makes that gate charge the tree nodes that the newly selected path connects. The datasheet therefore gives, beside the Liberty's select arcs, the extra select-to-output delay when every data pin is held by sg13g2_inv_1, the weakest driver that this datasheet allows on a data pin. It comes from `python -m char.select_driver` at the middle grid point of the slice's own table at both corners, and is set beside the hand estimate ln 2 R_drive C_node of design review case S4. R_drive is sg13g2_inv_1's switching resistance, from its delay slope over its two smallest loads at its fastest input slew in the kit's Liberty, and C_node is the charge that the newly selected pin's ideal source delivers over the select edge, over VDD. `tests/test_select_driver.py` holds the bench's extra delay within 0.6 to 1.6 times the estimate on every select arc at the typical corner.

## Decoder column

zd_col16 tiles 16 rows of zd_nand4_1 and zd_inv_2 with four predecode groups beside them (`doc/column.md`). It is a CLASS BLOCK of 14.88 um by 61.32 um (927.16 um2), and its rows are as wide as sg13g2_nand4_1 beside sg13g2_inv_2. Its decode bench loads every word line with 46.8 fF and drives the predecode lines with 0.0966 ns edges. The figures come from `signoff run signoff/zd_col16.toml` on commit 87b0be8, 2026-12-20. The bound of each rise is the same path of kit cells, as the kit's Liberty gives it at that corner, plus 5 %.

| corner | wrong word lines | slowest word-line rise (ps) | bound (ps) | energy per access (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C | 0 | 272.40 | 290 | 92.11 |
| slow_1p08V_125C | 0 | 427.74 | 448 | 74.65 |
| fast_1p32V_m40C | 0 | 192.28 | 199 | 112.95 |

## Characterisation

The Liberty files `lib/zonedeck_typ_1p20V_25C.lib` and `lib/zonedeck_slow_1p08V_125C.lib` and the Verilog models `cells/NAME.v` are generated by `make views`, which runs `python -m char` on the netlists that `signoff extract` writes. The same run characterises the kit cells that each slice is set beside, from their own `signoff extract` netlists, so slice and kit cell come from one bench. CI characterises the slices again and `signoff run` holds the committed Liberty to the rebuilt one.

| item | value |
|---|---|
| corners | typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C) |
| models | the kit's `cornerMOSlv.lib`, sections mos_tt and mos_ss, with the kit's `.spiceinit` |
| input waveform | a straight ramp, whose 20 % to 80 % time is the index slew, so the whole ramp lasts slew / 0.6 |
| thresholds | delay at 50 %, slew from 20 % to 80 %, slew_derate_from_library 1 |
| input slew index | 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns, five of the kit's seven values |
| load index | five of the seven loads of the kit cell of the same drive, both ends kept: 0.001 to 0.3 pF for drive 1 and 0.001 to 0.6 pF for drive 2 |
| side states | every side state that lets the input switch the output runs at every input slew at the middle load, and each slew row of the delay, transition and energy tables is taken from the slowest state of that row |
| pin capacitance | charge drawn from the input source over the whole edge at the middle grid point, over VDD, for each input edge; `capacitance` is the mean of the two |
| leakage | power delivered by every source at the DC operating point, for every input state; `cell_leakage_power` is the mean |
| internal energy | energy from VDD over the window, less leakage and less the load's C VDD^2 on an output rise. The leakage is the VDD current at the DC operating point before the edge until the input's 50 % point, and at the DC operating point of the new input state after it |
| Verilog delays | `cell_rise` and `cell_fall` at the middle grid point of the typical Liberty |

A window first ends 1 ns plus 60 ns per pF of load after the input ramp. When it ends, the output must lie within 2 % of its rail and the current drawn from VDD must be back at the leakage after the edge. The current counts as back when its excess over that leakage, held for one output time constant (the 20 % to 80 % transition over ln 4, as for a single RC), carries at most 0.1 fC, which is about 0.1 fJ. A point whose current is not back is run again with twice the time after the ramp at the same time step, so its delay and transition do not change. A subthreshold tail that outlasts the output's time constant, such as the inner nodes of a four-high stack draw at slow_1p08V_125C, is cut off once it lies under that bound. The time step is at most a 400th of the first window, and every output edge must hold at least ten time steps between its 20 % and 80 % crossings. A point with fewer is run again with the step limited to a twentieth of the transition just measured. The characteriser fails if three further runs leave a point short of time steps or above leakage. ngspice runs with `method=gear`, because the trapezoidal method rings on the supply current after a fast input edge and shifted the internal energy at heavy loads by several fJ. Charges are integrated by ngspice on 1 fF, and each integrator has 1 Tohm to ground. Without that DC path the operating point of zd_tgmux4_1, whose data sources carry leakage currents at DC, failed in gmin and source stepping. At the operating point an integrator holds its source's DC current times 1 Tohm, so the charge drawn from VDD is what the 1 fF gained plus the integral of the integrator's voltage over 1 Tohm. Without the second term the leakage before the edge would not be counted. An input's charge is what its integrator gained over the window, which leaves out the input's DC current before the edge. The 1 ms time constant moves it by less than 1e-4 over a window of tens of ns.

`python -m char.toggle` (`make toggle-energy`, a step of `make check`) compares each row of `char/toggle.toml` with a figure that needs no window. ngspice toggles the row's pin every 100 ns on the extracted netlist with the arc's side state held, at a time step of at most a 20th of the input ramp. Once two periods agree within 1 %, a period's energy from VDD, less both levels' DC leakage and the load's C VDD^2, is the internal energy of the rise and the fall edge together. The Liberty's rise_power plus fall_power must lie within a factor of 1.35 of it, the bar that signoff's arcs check sets on a pin's energy. The rows are zd_nor4_1's pin A at 329.4 ps and 0.3 pF at both corners and pin D at the middle grid point at slow_1p08V_125C. Run as `python -m char.toggle --jobs 2` on commit d94ee32, with the Liberty of the characterisation run named below, the Liberty gave 0.999, 1.020 and 0.999 of the toggle (8.987 against 8.998 fJ, 11.166 against 10.947 fJ and 5.407 against 5.413 fJ).

Internal energy per edge follows the definition above, which gives the output fall of an inverter a small negative energy at fast input edges (the rising input pushes charge back into VDD through the pMOS gate capacitance). The kit's tables split the same energy evenly between the edges, so the comparison below uses the energy per transition, the mean of rise and fall, which does not depend on the split.

## Timing, pins, leakage and energy

The figures below come from the run that they name. The goals beside the same-drive kit cell are one-sided: input capacitance and delay at most 5 % above the kit cell's, at P1, P2 and P3, and energy per transition and leakage at or under it. A lighter pin or a faster arc is no miss, and no wiring was added to move toward the kit's figure. The second generated table names only what lies above its goal.

- zd_inv_2, zd_nor4_1 and zd_buf_2 meet every goal at both corners. Their short, staggered pins brought zd_inv_2's A from 11 % over sg13g2_inv_2 to 1 % (design review DR16).
- zd_nand4_1's pins lie within 3 % (from 24 % to 31 % over sg13g2_nand4_1 before the pins were shortened) and its arcs within 5 %, except B and D to Y fall at P1 at the slow corner (5.5 % and 5.0 % over). Its energy per transition lies 4.6 % to 6.7 % above the kit cell's on every pin at both corners.
- zd_aoi22_1's pins and its arcs at P2 and P3 lie within the goal, but B2 to Y is 6 % to 7 % slower at P1, and the energy per transition of A2 (1.3 % to 1.6 %) and B2 (9.0 % to 10.1 %) lies above the kit cell's.
- zd_tgmux4_1 is a different circuit from sg13g2_mux4_1, whose data inputs drive gates. Our data pins drive pass-gate channels, so their capacitance is the charge of the tree nodes on the selected path, 13.8 fF to 15.3 fF against 2.6 fF to 3.0 fF. S0 and S1 lie within the goal, the data arcs are faster than the kit cell's, and S1 to X is 10 % to 13 % slower at P1. It leaks 21 % (typical) and 7 % (slow) less than sg13g2_mux4_1, and its energy per transition is about half.

The misses stay open in `signoff/pending` (`plan:pins:zd_tgmux4_1:capacitance`, the `plan:delay:*` rows and the `plan:energy:*` rows).

sg13g2_inv_1 is shown at its own grid points, which have the same slews and half the loads of the drive-2 cells, so it sees the same electrical effort. zd_buf_2 is set beside it edge by edge at the output, so its rise is compared with the inverter's rise.

On our bench the kit cells come out mostly faster than the kit's own tables. The simple gates (inverters, buffer, NAND4, NOR4, AOI22) lie between 14 % faster and 11 % slower at P1, P2 and P3, and sg13g2_mux4_1's arcs between 1 % faster and 54 % slower, most on its select arcs at P1, where our slowest side state is set beside the kit's table without a `when` condition. Kit-cell pin capacitance lies 27 % below to 43 % above the kit's figures, and leakage 1 % to 12 % below. The kit's tables were not made from these extracted netlists, and their input waveform is not stated in the Liberty. `tests/test_char.py` holds sg13g2_inv_1's fall delay at 96.6 ps and 180 fF within 10 % of the kit's value, where the kit's rise delay lies 20 % above it.

<!-- Generated by python -m char.datasheet from the runs it names; edit the generator, not these lines. -->

Figures were made by these characterisation runs:

- `python -m char zd_inv_2 zd_nand4_1 zd_nor4_1 zd_aoi22_1 zd_buf_2 zd_tgmux4_1 sg13g2_inv_1 sg13g2_inv_2 sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_a22oi_1 sg13g2_buf_2 sg13g2_mux4_1 --jobs 8`, started 2026-12-21 12:39 UTC on commit 291966c: zd_inv_2 (typ_1p20V_25C), sg13g2_inv_2 (typ_1p20V_25C), sg13g2_inv_1 (typ_1p20V_25C), zd_inv_2 (slow_1p08V_125C), sg13g2_inv_2 (slow_1p08V_125C), sg13g2_inv_1 (slow_1p08V_125C), zd_nand4_1 (typ_1p20V_25C), sg13g2_nand4_1 (typ_1p20V_25C), zd_nand4_1 (slow_1p08V_125C), sg13g2_nand4_1 (slow_1p08V_125C), zd_nor4_1 (typ_1p20V_25C), sg13g2_nor4_1 (typ_1p20V_25C), zd_nor4_1 (slow_1p08V_125C), sg13g2_nor4_1 (slow_1p08V_125C), zd_aoi22_1 (typ_1p20V_25C), sg13g2_a22oi_1 (typ_1p20V_25C), zd_aoi22_1 (slow_1p08V_125C), sg13g2_a22oi_1 (slow_1p08V_125C), zd_buf_2 (typ_1p20V_25C), sg13g2_buf_2 (typ_1p20V_25C), sg13g2_inv_1 (typ_1p20V_25C), zd_buf_2 (slow_1p08V_125C), sg13g2_buf_2 (slow_1p08V_125C), sg13g2_inv_1 (slow_1p08V_125C), zd_tgmux4_1 (typ_1p20V_25C), sg13g2_mux4_1 (typ_1p20V_25C), zd_tgmux4_1 (slow_1p08V_125C), sg13g2_mux4_1 (slow_1p08V_125C)

Slice against kit cell, both from our bench (slice over kit, less one, means over pins and arcs):

| slice | kit cell | corner | delay at P2 | input capacitance | leakage | energy per transition |
|---|---|---|---|---|---|---|
| zd_inv_2 | sg13g2_inv_2 | typ_1p20V_25C | 0 % | +1 % | 0 % | -3 % |
| zd_inv_2 | sg13g2_inv_1 | typ_1p20V_25C | 0 % | +95 % | +100 % | +66 % |
| zd_inv_2 | sg13g2_inv_2 | slow_1p08V_125C | 0 % | +1 % | 0 % | -4 % |
| zd_inv_2 | sg13g2_inv_1 | slow_1p08V_125C | -1 % | +95 % | +100 % | +63 % |
| zd_nand4_1 | sg13g2_nand4_1 | typ_1p20V_25C | 0 % | +1 % | 0 % | +5 % |
| zd_nand4_1 | sg13g2_nand4_1 | slow_1p08V_125C | 0 % | +1 % | 0 % | +6 % |
| zd_nor4_1 | sg13g2_nor4_1 | typ_1p20V_25C | 0 % | -3 % | 0 % | -3 % |
| zd_nor4_1 | sg13g2_nor4_1 | slow_1p08V_125C | 0 % | -3 % | 0 % | -3 % |
| zd_aoi22_1 | sg13g2_a22oi_1 | typ_1p20V_25C | 0 % | -11 % | 0 % | -2 % |
| zd_aoi22_1 | sg13g2_a22oi_1 | slow_1p08V_125C | 0 % | -11 % | 0 % | -3 % |
| zd_buf_2 | sg13g2_buf_2 | typ_1p20V_25C | -3 % | +2 % | 0 % | -10 % |
| zd_buf_2 | sg13g2_inv_1 | typ_1p20V_25C | -1 % | 0 % | +188 % | +402 % |
| zd_buf_2 | sg13g2_buf_2 | slow_1p08V_125C | -2 % | +2 % | 0 % | -11 % |
| zd_buf_2 | sg13g2_inv_1 | slow_1p08V_125C | +9 % | 0 % | +188 % | +380 % |
| zd_tgmux4_1 | sg13g2_mux4_1 | typ_1p20V_25C | -9 % | +214 % | -21 % | -46 % |
| zd_tgmux4_1 | sg13g2_mux4_1 | slow_1p08V_125C | -12 % | +225 % | -7 % | -50 % |

Against the same-drive kit cell, each input pin's capacitance and each arc edge's delay at P1, P2 and P3 may lie at most 5 % above the kit cell's, and the energy per transition at P2 and the mean leakage at most at the kit cell's. Only what lies above its goal is named:

| slice | kit cell | corner | pins above +5 % | delays above +5 % | energy per transition above the kit's | leakage above the kit's |
|---|---|---|---|---|---|---|
| zd_inv_2 | sg13g2_inv_2 | typ_1p20V_25C | none | none | none | none |
| zd_inv_2 | sg13g2_inv_2 | slow_1p08V_125C | none | none | none | none |
| zd_nand4_1 | sg13g2_nand4_1 | typ_1p20V_25C | none | none | A 3.72 fJ against 3.51 fJ, B 4.31 fJ against 4.07 fJ, C 4.86 fJ against 4.65 fJ, D 5.42 fJ against 5.18 fJ | none |
| zd_nand4_1 | sg13g2_nand4_1 | slow_1p08V_125C | none | B to Y fall at P1 +5.5 %, D to Y fall at P1 +5.0 % | A 3.09 fJ against 2.89 fJ, B 3.56 fJ against 3.34 fJ, C 3.98 fJ against 3.78 fJ, D 4.42 fJ against 4.19 fJ | none |
| zd_nor4_1 | sg13g2_nor4_1 | typ_1p20V_25C | none | none | none | none |
| zd_nor4_1 | sg13g2_nor4_1 | slow_1p08V_125C | none | none | none | none |
| zd_aoi22_1 | sg13g2_a22oi_1 | typ_1p20V_25C | none | B2 to Y rise at P1 +7.4 %, B2 to Y fall at P1 +7.2 % | A2 5.79 fJ against 5.71 fJ, B2 3.96 fJ against 3.60 fJ | none |
| zd_aoi22_1 | sg13g2_a22oi_1 | slow_1p08V_125C | none | B2 to Y rise at P1 +6.3 %, B2 to Y fall at P1 +5.9 % | A2 4.71 fJ against 4.65 fJ, B2 3.20 fJ against 2.94 fJ | none |
| zd_buf_2 | sg13g2_buf_2 | typ_1p20V_25C | none | none | none | none |
| zd_buf_2 | sg13g2_buf_2 | slow_1p08V_125C | none | none | none | none |
| zd_tgmux4_1 | sg13g2_mux4_1 | typ_1p20V_25C | A0 +410.8 %, A1 +386.4 %, A2 +436.8 %, A3 +388.8 % | S1 to X rise at P1 +12.6 %, S1 to X fall at P1 +10.3 % | none | none |
| zd_tgmux4_1 | sg13g2_mux4_1 | slow_1p08V_125C | A0 +435.3 %, A1 +407.8 %, A2 +460.9 %, A3 +409.4 % | S1 to X rise at P1 +11.2 %, S1 to X fall at P1 +10.9 % | none | none |

### zd_inv_2 beside sg13g2_inv_2 and sg13g2_inv_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_inv_2 and sg13g2_inv_2 at loads 1, 129.6, 360 fF; sg13g2_inv_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_inv_2 | our bench | 0.0163 | 0.3296 | 0.5449 | 0.0088 | 0.2773 | 0.7251 |
| A to Y rise | sg13g2_inv_2 | our bench | 0.0166 | 0.3298 | 0.5452 | 0.0090 | 0.2775 | 0.7254 |
| A to Y rise | sg13g2_inv_2 | kit Liberty | 0.0179 | 0.3625 | 0.5624 | 0.0100 | 0.3098 | 0.7294 |
| A to Y rise | sg13g2_inv_1 | our bench | 0.0192 | 0.3312 | 0.5468 | 0.0118 | 0.2780 | 0.7268 |
| A to Y rise | sg13g2_inv_1 | kit Liberty | 0.0206 | 0.3633 | 0.5635 | 0.0126 | 0.3104 | 0.7306 |
| A to Y fall | zd_inv_2 | our bench | 0.0154 | 0.2995 | 0.4445 | 0.0069 | 0.2125 | 0.5386 |
| A to Y fall | sg13g2_inv_2 | our bench | 0.0156 | 0.2997 | 0.4446 | 0.0070 | 0.2127 | 0.5389 |
| A to Y fall | sg13g2_inv_2 | kit Liberty | 0.0173 | 0.3365 | 0.4674 | 0.0083 | 0.2572 | 0.5440 |
| A to Y fall | sg13g2_inv_1 | our bench | 0.0178 | 0.3004 | 0.4462 | 0.0090 | 0.2138 | 0.5398 |
| A to Y fall | sg13g2_inv_1 | kit Liberty | 0.0199 | 0.3372 | 0.4677 | 0.0104 | 0.2576 | 0.5440 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_inv_2 | our bench | 6.05 | 3.09 |
| A | sg13g2_inv_2 | our bench | 5.98 | 3.20 |
| A | sg13g2_inv_2 | kit Liberty | 5.67 | 3.03 |
| A | sg13g2_inv_1 | our bench | 3.10 | 1.86 |
| A | sg13g2_inv_1 | kit Liberty | 2.87 | 1.70 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_inv_2 | our bench | 116.0 | 75.0 | 157.0 |
| sg13g2_inv_2 | our bench | 116.0 | 75.0 | 157.0 |
| sg13g2_inv_2 | kit Liberty | 126.0 | 87.1 | 164.8 |
| sg13g2_inv_1 | our bench | 58.0 | 37.5 | 78.5 |
| sg13g2_inv_1 | kit Liberty | 63.0 | 43.5 | 82.5 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_inv_2 and sg13g2_inv_2 at loads 1, 129.6, 360 fF; sg13g2_inv_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_inv_2 | our bench | 0.0216 | 0.4421 | 0.8325 | 0.0120 | 0.4103 | 1.1208 |
| A to Y rise | sg13g2_inv_2 | our bench | 0.0219 | 0.4425 | 0.8328 | 0.0125 | 0.4108 | 1.1212 |
| A to Y rise | sg13g2_inv_2 | kit Liberty | 0.0241 | 0.4874 | 0.8494 | 0.0132 | 0.4338 | 1.1253 |
| A to Y rise | sg13g2_inv_1 | our bench | 0.0263 | 0.4447 | 0.8353 | 0.0181 | 0.4127 | 1.1236 |
| A to Y rise | sg13g2_inv_1 | kit Liberty | 0.0282 | 0.4885 | 0.8503 | 0.0179 | 0.4353 | 1.1264 |
| A to Y fall | zd_inv_2 | our bench | 0.0203 | 0.4026 | 0.7154 | 0.0096 | 0.3286 | 0.8933 |
| A to Y fall | sg13g2_inv_2 | our bench | 0.0207 | 0.4029 | 0.7157 | 0.0099 | 0.3289 | 0.8937 |
| A to Y fall | sg13g2_inv_2 | kit Liberty | 0.0237 | 0.4594 | 0.7392 | 0.0112 | 0.3667 | 0.8992 |
| A to Y fall | sg13g2_inv_1 | our bench | 0.0244 | 0.4050 | 0.7180 | 0.0143 | 0.3302 | 0.8956 |
| A to Y fall | sg13g2_inv_1 | kit Liberty | 0.0276 | 0.4603 | 0.7401 | 0.0149 | 0.3678 | 0.9004 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_inv_2 | our bench | 5.81 | 2.45 |
| A | sg13g2_inv_2 | our bench | 5.74 | 2.54 |
| A | sg13g2_inv_2 | kit Liberty | 5.34 | 2.45 |
| A | sg13g2_inv_1 | our bench | 2.98 | 1.51 |
| A | sg13g2_inv_1 | kit Liberty | 2.70 | 1.44 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_inv_2 | our bench | 606.8 | 263.6 | 950.0 |
| sg13g2_inv_2 | our bench | 606.8 | 263.6 | 950.0 |
| sg13g2_inv_2 | kit Liberty | 612.9 | 270.3 | 955.4 |
| sg13g2_inv_1 | our bench | 303.5 | 131.9 | 475.0 |
| sg13g2_inv_1 | kit Liberty | 306.5 | 135.3 | 477.8 |

### zd_nand4_1 beside sg13g2_nand4_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_nand4_1 and sg13g2_nand4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_nand4_1 | our bench | 0.0268 | 0.3387 | 0.5544 | 0.0210 | 0.2860 | 0.7363 |
| A to Y rise | sg13g2_nand4_1 | our bench | 0.0261 | 0.3380 | 0.5537 | 0.0197 | 0.2849 | 0.7351 |
| A to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0273 | 0.3702 | 0.5693 | 0.0193 | 0.3168 | 0.7381 |
| A to Y fall | zd_nand4_1 | our bench | 0.0586 | 0.6636 | 1.4868 | 0.0571 | 0.7160 | 1.9048 |
| A to Y fall | sg13g2_nand4_1 | our bench | 0.0563 | 0.6613 | 1.4847 | 0.0541 | 0.7129 | 1.9018 |
| A to Y fall | sg13g2_nand4_1 | kit Liberty | 0.0571 | 0.6976 | 1.4985 | 0.0510 | 0.7228 | 1.9061 |
| B to Y rise | zd_nand4_1 | our bench | 0.0295 | 0.3416 | 0.5572 | 0.0239 | 0.2889 | 0.7397 |
| B to Y rise | sg13g2_nand4_1 | our bench | 0.0285 | 0.3407 | 0.5563 | 0.0227 | 0.2878 | 0.7385 |
| B to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0312 | 0.3749 | 0.5739 | 0.0227 | 0.3201 | 0.7433 |
| B to Y fall | zd_nand4_1 | our bench | 0.0691 | 0.6709 | 1.4964 | 0.0571 | 0.7160 | 1.9048 |
| B to Y fall | sg13g2_nand4_1 | our bench | 0.0660 | 0.6679 | 1.4933 | 0.0541 | 0.7129 | 1.9018 |
| B to Y fall | sg13g2_nand4_1 | kit Liberty | 0.0712 | 0.7012 | 1.5101 | 0.0511 | 0.7196 | 1.9072 |
| C to Y rise | zd_nand4_1 | our bench | 0.0311 | 0.3444 | 0.5601 | 0.0266 | 0.2914 | 0.7428 |
| C to Y rise | sg13g2_nand4_1 | our bench | 0.0303 | 0.3437 | 0.5594 | 0.0253 | 0.2902 | 0.7416 |
| C to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0334 | 0.3790 | 0.5778 | 0.0259 | 0.3232 | 0.7471 |
| C to Y fall | zd_nand4_1 | our bench | 0.0753 | 0.6676 | 1.5022 | 0.0571 | 0.7160 | 1.9048 |
| C to Y fall | sg13g2_nand4_1 | our bench | 0.0728 | 0.6651 | 1.4998 | 0.0541 | 0.7129 | 1.9018 |
| C to Y fall | sg13g2_nand4_1 | kit Liberty | 0.0792 | 0.6923 | 1.5163 | 0.0510 | 0.7179 | 1.9050 |
| D to Y rise | zd_nand4_1 | our bench | 0.0321 | 0.3471 | 0.5631 | 0.0289 | 0.2938 | 0.7457 |
| D to Y rise | sg13g2_nand4_1 | our bench | 0.0310 | 0.3461 | 0.5620 | 0.0277 | 0.2927 | 0.7445 |
| D to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0342 | 0.3822 | 0.5801 | 0.0286 | 0.3257 | 0.7493 |
| D to Y fall | zd_nand4_1 | our bench | 0.0789 | 0.6642 | 1.5060 | 0.0571 | 0.7160 | 1.9048 |
| D to Y fall | sg13g2_nand4_1 | our bench | 0.0757 | 0.6611 | 1.5027 | 0.0541 | 0.7129 | 1.9018 |
| D to Y fall | sg13g2_nand4_1 | kit Liberty | 0.0830 | 0.6849 | 1.5188 | 0.0510 | 0.7167 | 1.9063 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_nand4_1 | our bench | 3.36 | 3.72 |
| A | sg13g2_nand4_1 | our bench | 3.42 | 3.51 |
| A | sg13g2_nand4_1 | kit Liberty | 2.87 | 3.19 |
| B | zd_nand4_1 | our bench | 3.12 | 4.31 |
| B | sg13g2_nand4_1 | our bench | 3.10 | 4.07 |
| B | sg13g2_nand4_1 | kit Liberty | 3.01 | 4.03 |
| C | zd_nand4_1 | our bench | 3.06 | 4.86 |
| C | sg13g2_nand4_1 | our bench | 3.01 | 4.65 |
| C | sg13g2_nand4_1 | kit Liberty | 3.03 | 4.87 |
| D | zd_nand4_1 | our bench | 3.05 | 5.42 |
| D | sg13g2_nand4_1 | our bench | 2.95 | 5.18 |
| D | sg13g2_nand4_1 | kit Liberty | 3.00 | 5.69 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_nand4_1 | our bench | 80.2 | 34.7 | 314.1 |
| sg13g2_nand4_1 | our bench | 80.2 | 34.7 | 314.1 |
| sg13g2_nand4_1 | kit Liberty | 91.6 | 47.5 | 329.7 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_nand4_1 and sg13g2_nand4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_nand4_1 | our bench | 0.0385 | 0.4569 | 0.8474 | 0.0333 | 0.4275 | 1.1389 |
| A to Y rise | sg13g2_nand4_1 | our bench | 0.0373 | 0.4557 | 0.8462 | 0.0311 | 0.4254 | 1.1367 |
| A to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0383 | 0.4985 | 0.8603 | 0.0294 | 0.4461 | 1.1395 |
| A to Y fall | zd_nand4_1 | our bench | 0.0963 | 1.0315 | 2.4480 | 0.0960 | 1.1802 | 3.1371 |
| A to Y fall | sg13g2_nand4_1 | our bench | 0.0918 | 1.0272 | 2.4438 | 0.0902 | 1.1745 | 3.1313 |
| A to Y fall | sg13g2_nand4_1 | kit Liberty | 0.0917 | 1.0626 | 2.4562 | 0.0844 | 1.1805 | 3.1355 |
| B to Y rise | zd_nand4_1 | our bench | 0.0425 | 0.4613 | 0.8517 | 0.0375 | 0.4323 | 1.1439 |
| B to Y rise | sg13g2_nand4_1 | our bench | 0.0408 | 0.4596 | 0.8501 | 0.0354 | 0.4302 | 1.1418 |
| B to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0441 | 0.5048 | 0.8664 | 0.0346 | 0.4512 | 1.1461 |
| B to Y fall | zd_nand4_1 | our bench | 0.1122 | 1.0494 | 2.4645 | 0.0960 | 1.1802 | 3.1371 |
| B to Y fall | sg13g2_nand4_1 | our bench | 0.1064 | 1.0437 | 2.4587 | 0.0902 | 1.1745 | 3.1313 |
| B to Y fall | sg13g2_nand4_1 | kit Liberty | 0.1132 | 1.0815 | 2.4773 | 0.0846 | 1.1745 | 3.1335 |
| C to Y rise | zd_nand4_1 | our bench | 0.0450 | 0.4654 | 0.8562 | 0.0414 | 0.4365 | 1.1484 |
| C to Y rise | sg13g2_nand4_1 | our bench | 0.0435 | 0.4641 | 0.8549 | 0.0392 | 0.4344 | 1.1463 |
| C to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0473 | 0.5103 | 0.8722 | 0.0393 | 0.4558 | 1.1511 |
| C to Y fall | zd_nand4_1 | our bench | 0.1217 | 1.0541 | 2.4753 | 0.0960 | 1.1802 | 3.1371 |
| C to Y fall | sg13g2_nand4_1 | our bench | 0.1169 | 1.0494 | 2.4707 | 0.0902 | 1.1744 | 3.1313 |
| C to Y fall | sg13g2_nand4_1 | kit Liberty | 0.1256 | 1.0826 | 2.4899 | 0.0845 | 1.1732 | 3.1334 |
| D to Y rise | zd_nand4_1 | our bench | 0.0463 | 0.4694 | 0.8607 | 0.0449 | 0.4405 | 1.1526 |
| D to Y rise | sg13g2_nand4_1 | our bench | 0.0444 | 0.4677 | 0.8589 | 0.0427 | 0.4384 | 1.1505 |
| D to Y rise | sg13g2_nand4_1 | kit Liberty | 0.0483 | 0.5147 | 0.8768 | 0.0434 | 0.4599 | 1.1554 |
| D to Y fall | zd_nand4_1 | our bench | 0.1273 | 1.0575 | 2.4823 | 0.0960 | 1.1802 | 3.1371 |
| D to Y fall | sg13g2_nand4_1 | our bench | 0.1212 | 1.0516 | 2.4762 | 0.0902 | 1.1745 | 3.1313 |
| D to Y fall | sg13g2_nand4_1 | kit Liberty | 0.1315 | 1.0829 | 2.4965 | 0.0845 | 1.1765 | 3.1334 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_nand4_1 | our bench | 3.24 | 3.09 |
| A | sg13g2_nand4_1 | our bench | 3.30 | 2.89 |
| A | sg13g2_nand4_1 | kit Liberty | 2.71 | 2.71 |
| B | zd_nand4_1 | our bench | 3.00 | 3.56 |
| B | sg13g2_nand4_1 | our bench | 2.98 | 3.34 |
| B | sg13g2_nand4_1 | kit Liberty | 2.82 | 3.33 |
| C | zd_nand4_1 | our bench | 2.94 | 3.98 |
| C | sg13g2_nand4_1 | our bench | 2.89 | 3.78 |
| C | sg13g2_nand4_1 | kit Liberty | 2.84 | 3.96 |
| D | zd_nand4_1 | our bench | 2.92 | 4.42 |
| D | sg13g2_nand4_1 | our bench | 2.83 | 4.19 |
| D | sg13g2_nand4_1 | kit Liberty | 2.81 | 4.62 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_nand4_1 | our bench | 178.7 | 34.2 | 1899.9 |
| sg13g2_nand4_1 | our bench | 178.7 | 34.2 | 1899.9 |
| sg13g2_nand4_1 | kit Liberty | 184.4 | 39.2 | 1910.8 |

### zd_nor4_1 beside sg13g2_nor4_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_nor4_1 and sg13g2_nor4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_nor4_1 | our bench | 0.1038 | 0.9246 | 2.2277 | 0.0820 | 1.1047 | 2.9503 |
| A to Y rise | sg13g2_nor4_1 | our bench | 0.1059 | 0.9265 | 2.2296 | 0.0849 | 1.1076 | 2.9532 |
| A to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1159 | 0.9508 | 2.2483 | 0.0811 | 1.1116 | 2.9557 |
| A to Y fall | zd_nor4_1 | our bench | 0.0250 | 0.3119 | 0.4583 | 0.0197 | 0.2241 | 0.5533 |
| A to Y fall | sg13g2_nor4_1 | our bench | 0.0254 | 0.3123 | 0.4587 | 0.0203 | 0.2246 | 0.5538 |
| A to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0295 | 0.3557 | 0.4834 | 0.0225 | 0.2703 | 0.5605 |
| B to Y rise | zd_nor4_1 | our bench | 0.1000 | 0.9276 | 2.2239 | 0.0820 | 1.1047 | 2.9503 |
| B to Y rise | sg13g2_nor4_1 | our bench | 0.1029 | 0.9304 | 2.2268 | 0.0849 | 1.1076 | 2.9532 |
| B to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1110 | 0.9542 | 2.2441 | 0.0811 | 1.1106 | 2.9571 |
| B to Y fall | zd_nor4_1 | our bench | 0.0253 | 0.3101 | 0.4561 | 0.0185 | 0.2221 | 0.5507 |
| B to Y fall | sg13g2_nor4_1 | our bench | 0.0259 | 0.3106 | 0.4567 | 0.0191 | 0.2225 | 0.5512 |
| B to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0302 | 0.3533 | 0.4825 | 0.0209 | 0.2681 | 0.5599 |
| C to Y rise | zd_nor4_1 | our bench | 0.0912 | 0.9284 | 2.2148 | 0.0820 | 1.1047 | 2.9503 |
| C to Y rise | sg13g2_nor4_1 | our bench | 0.0926 | 0.9298 | 2.2159 | 0.0849 | 1.1076 | 2.9532 |
| C to Y rise | sg13g2_nor4_1 | kit Liberty | 0.0976 | 0.9542 | 2.2297 | 0.0811 | 1.1146 | 2.9571 |
| C to Y fall | zd_nor4_1 | our bench | 0.0248 | 0.3080 | 0.4538 | 0.0164 | 0.2199 | 0.5480 |
| C to Y fall | sg13g2_nor4_1 | our bench | 0.0251 | 0.3082 | 0.4540 | 0.0170 | 0.2204 | 0.5486 |
| C to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0292 | 0.3489 | 0.4788 | 0.0180 | 0.2654 | 0.5561 |
| D to Y rise | zd_nor4_1 | our bench | 0.0726 | 0.9154 | 2.1976 | 0.0819 | 1.1047 | 2.9503 |
| D to Y rise | sg13g2_nor4_1 | our bench | 0.0773 | 0.9201 | 2.2030 | 0.0848 | 1.1076 | 2.9532 |
| D to Y rise | sg13g2_nor4_1 | kit Liberty | 0.0713 | 0.9395 | 2.2068 | 0.0806 | 1.1085 | 2.9556 |
| D to Y fall | zd_nor4_1 | our bench | 0.0226 | 0.3053 | 0.4511 | 0.0138 | 0.2176 | 0.5451 |
| D to Y fall | sg13g2_nor4_1 | our bench | 0.0236 | 0.3063 | 0.4521 | 0.0143 | 0.2178 | 0.5456 |
| D to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0255 | 0.3443 | 0.4747 | 0.0146 | 0.2617 | 0.5519 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_nor4_1 | our bench | 3.00 | 5.49 |
| A | sg13g2_nor4_1 | our bench | 2.98 | 5.61 |
| A | sg13g2_nor4_1 | kit Liberty | 2.99 | 6.24 |
| B | zd_nor4_1 | our bench | 3.05 | 4.77 |
| B | sg13g2_nor4_1 | our bench | 3.13 | 4.92 |
| B | sg13g2_nor4_1 | kit Liberty | 3.00 | 5.23 |
| C | zd_nor4_1 | our bench | 3.16 | 4.06 |
| C | sg13g2_nor4_1 | our bench | 3.20 | 4.17 |
| C | sg13g2_nor4_1 | kit Liberty | 2.97 | 4.25 |
| D | zd_nor4_1 | our bench | 3.32 | 3.29 |
| D | sg13g2_nor4_1 | our bench | 3.64 | 3.49 |
| D | sg13g2_nor4_1 | kit Liberty | 2.83 | 3.09 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_nor4_1 | our bench | 90.8 | 61.3 | 149.9 |
| sg13g2_nor4_1 | our bench | 90.8 | 61.3 | 149.9 |
| sg13g2_nor4_1 | kit Liberty | 99.8 | 69.5 | 174.1 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_nor4_1 and sg13g2_nor4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to Y rise | zd_nor4_1 | our bench | 0.1596 | 1.4298 | 3.4965 | 0.1279 | 1.7148 | 4.5787 |
| A to Y rise | sg13g2_nor4_1 | our bench | 0.1629 | 1.4330 | 3.4997 | 0.1326 | 1.7194 | 4.5833 |
| A to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1762 | 1.4647 | 3.5225 | 0.1250 | 1.7164 | 4.5866 |
| A to Y fall | zd_nor4_1 | our bench | 0.0367 | 0.4243 | 0.7385 | 0.0331 | 0.3506 | 0.9176 |
| A to Y fall | sg13g2_nor4_1 | our bench | 0.0375 | 0.4250 | 0.7391 | 0.0341 | 0.3515 | 0.9185 |
| A to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0420 | 0.4861 | 0.7656 | 0.0355 | 0.3892 | 0.9270 |
| B to Y rise | zd_nor4_1 | our bench | 0.1549 | 1.4268 | 3.4903 | 0.1279 | 1.7148 | 4.5787 |
| B to Y rise | sg13g2_nor4_1 | our bench | 0.1596 | 1.4313 | 3.4951 | 0.1326 | 1.7194 | 4.5833 |
| B to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1699 | 1.4610 | 3.5145 | 0.1251 | 1.7168 | 4.5866 |
| B to Y fall | zd_nor4_1 | our bench | 0.0372 | 0.4212 | 0.7346 | 0.0309 | 0.3469 | 0.9136 |
| B to Y fall | sg13g2_nor4_1 | our bench | 0.0382 | 0.4222 | 0.7356 | 0.0319 | 0.3478 | 0.9145 |
| B to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0431 | 0.4826 | 0.7628 | 0.0329 | 0.3857 | 0.9247 |
| C to Y rise | zd_nor4_1 | our bench | 0.1424 | 1.4180 | 3.4761 | 0.1279 | 1.7148 | 4.5787 |
| C to Y rise | sg13g2_nor4_1 | our bench | 0.1447 | 1.4201 | 3.4780 | 0.1326 | 1.7194 | 4.5833 |
| C to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1508 | 1.4481 | 3.4931 | 0.1252 | 1.7163 | 4.5856 |
| C to Y fall | zd_nor4_1 | our bench | 0.0362 | 0.4177 | 0.7306 | 0.0273 | 0.3429 | 0.9093 |
| C to Y fall | sg13g2_nor4_1 | our bench | 0.0366 | 0.4182 | 0.7311 | 0.0282 | 0.3438 | 0.9102 |
| C to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0414 | 0.4768 | 0.7567 | 0.0281 | 0.3806 | 0.9185 |
| D to Y rise | zd_nor4_1 | our bench | 0.1148 | 1.3918 | 3.4487 | 0.1278 | 1.7148 | 4.5787 |
| D to Y rise | sg13g2_nor4_1 | our bench | 0.1228 | 1.3997 | 3.4575 | 0.1325 | 1.7194 | 4.5833 |
| D to Y rise | sg13g2_nor4_1 | kit Liberty | 0.1125 | 1.4150 | 3.4564 | 0.1246 | 1.7174 | 4.5866 |
| D to Y fall | zd_nor4_1 | our bench | 0.0324 | 0.4132 | 0.7260 | 0.0232 | 0.3384 | 0.9044 |
| D to Y fall | sg13g2_nor4_1 | our bench | 0.0340 | 0.4149 | 0.7278 | 0.0241 | 0.3392 | 0.9053 |
| D to Y fall | sg13g2_nor4_1 | kit Liberty | 0.0357 | 0.4698 | 0.7498 | 0.0226 | 0.3753 | 0.9118 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_nor4_1 | our bench | 2.87 | 4.42 |
| A | sg13g2_nor4_1 | our bench | 2.85 | 4.53 |
| A | sg13g2_nor4_1 | kit Liberty | 2.78 | 4.93 |
| B | zd_nor4_1 | our bench | 2.92 | 3.87 |
| B | sg13g2_nor4_1 | our bench | 3.00 | 4.00 |
| B | sg13g2_nor4_1 | kit Liberty | 2.81 | 4.17 |
| C | zd_nor4_1 | our bench | 3.04 | 3.33 |
| C | sg13g2_nor4_1 | our bench | 3.07 | 3.42 |
| C | sg13g2_nor4_1 | kit Liberty | 2.78 | 3.38 |
| D | zd_nor4_1 | our bench | 3.20 | 2.70 |
| D | sg13g2_nor4_1 | our bench | 3.53 | 2.88 |
| D | sg13g2_nor4_1 | kit Liberty | 2.68 | 2.53 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_nor4_1 | our bench | 443.0 | 206.7 | 988.3 |
| sg13g2_nor4_1 | our bench | 443.0 | 206.7 | 988.3 |
| sg13g2_nor4_1 | kit Liberty | 448.0 | 209.2 | 995.9 |

### zd_aoi22_1 beside sg13g2_a22oi_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_aoi22_1 and sg13g2_a22oi_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A1 to Y rise | zd_aoi22_1 | our bench | 0.0564 | 0.5288 | 1.1151 | 0.0382 | 0.5502 | 1.4727 |
| A1 to Y rise | sg13g2_a22oi_1 | our bench | 0.0591 | 0.5301 | 1.1175 | 0.0408 | 0.5527 | 1.4752 |
| A1 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0540 | 0.5450 | 1.1229 | 0.0342 | 0.5580 | 1.4771 |
| A1 to Y fall | zd_aoi22_1 | our bench | 0.0416 | 0.4288 | 0.8038 | 0.0328 | 0.3814 | 1.0036 |
| A1 to Y fall | sg13g2_a22oi_1 | our bench | 0.0435 | 0.4298 | 0.8050 | 0.0333 | 0.3816 | 1.0038 |
| A1 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0445 | 0.4733 | 0.8225 | 0.0333 | 0.4133 | 1.0088 |
| A2 to Y rise | zd_aoi22_1 | our bench | 0.0626 | 0.5358 | 1.1213 | 0.0442 | 0.5570 | 1.4799 |
| A2 to Y rise | sg13g2_a22oi_1 | our bench | 0.0622 | 0.5338 | 1.1198 | 0.0464 | 0.5592 | 1.4820 |
| A2 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0614 | 0.5521 | 1.1266 | 0.0415 | 0.5641 | 1.4811 |
| A2 to Y fall | zd_aoi22_1 | our bench | 0.0457 | 0.4234 | 0.8062 | 0.0328 | 0.3813 | 1.0036 |
| A2 to Y fall | sg13g2_a22oi_1 | our bench | 0.0451 | 0.4220 | 0.8046 | 0.0333 | 0.3816 | 1.0038 |
| A2 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0484 | 0.4553 | 0.8219 | 0.0331 | 0.4022 | 1.0098 |
| B1 to Y rise | zd_aoi22_1 | our bench | 0.0424 | 0.5249 | 1.1004 | 0.0381 | 0.5503 | 1.4729 |
| B1 to Y rise | sg13g2_a22oi_1 | our bench | 0.0509 | 0.5334 | 1.1083 | 0.0464 | 0.5592 | 1.4820 |
| B1 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0570 | 0.5727 | 1.1297 | 0.0492 | 0.5802 | 1.4947 |
| B1 to Y fall | zd_aoi22_1 | our bench | 0.0298 | 0.4155 | 0.7913 | 0.0286 | 0.3759 | 0.9968 |
| B1 to Y fall | sg13g2_a22oi_1 | our bench | 0.0353 | 0.4111 | 0.7947 | 0.0300 | 0.3770 | 0.9981 |
| B1 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0393 | 0.4436 | 0.8116 | 0.0306 | 0.3991 | 1.0036 |
| B2 to Y rise | zd_aoi22_1 | our bench | 0.0485 | 0.5314 | 1.1063 | 0.0441 | 0.5570 | 1.4799 |
| B2 to Y rise | sg13g2_a22oi_1 | our bench | 0.0452 | 0.5274 | 1.1031 | 0.0404 | 0.5523 | 1.4748 |
| B2 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0489 | 0.5630 | 1.1185 | 0.0414 | 0.5705 | 1.4813 |
| B2 to Y fall | zd_aoi22_1 | our bench | 0.0339 | 0.4098 | 0.7934 | 0.0286 | 0.3758 | 0.9968 |
| B2 to Y fall | sg13g2_a22oi_1 | our bench | 0.0317 | 0.4172 | 0.7931 | 0.0300 | 0.3771 | 0.9981 |
| B2 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0346 | 0.4610 | 0.8119 | 0.0310 | 0.4107 | 1.0036 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A1 | zd_aoi22_1 | our bench | 3.09 | 5.17 |
| A1 | sg13g2_a22oi_1 | our bench | 4.28 | 5.27 |
| A1 | sg13g2_a22oi_1 | kit Liberty | 3.10 | 4.54 |
| A2 | zd_aoi22_1 | our bench | 3.07 | 5.79 |
| A2 | sg13g2_a22oi_1 | our bench | 3.06 | 5.71 |
| A2 | sg13g2_a22oi_1 | kit Liberty | 3.10 | 5.33 |
| B1 | zd_aoi22_1 | our bench | 3.29 | 3.37 |
| B1 | sg13g2_a22oi_1 | our bench | 3.22 | 4.16 |
| B1 | sg13g2_a22oi_1 | kit Liberty | 3.04 | 4.42 |
| B2 | zd_aoi22_1 | our bench | 3.16 | 3.96 |
| B2 | sg13g2_a22oi_1 | our bench | 3.57 | 3.60 |
| B2 | sg13g2_a22oi_1 | kit Liberty | 3.02 | 3.59 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_aoi22_1 | our bench | 125.3 | 70.5 | 199.1 |
| sg13g2_a22oi_1 | our bench | 125.3 | 70.5 | 199.1 |
| sg13g2_a22oi_1 | kit Liberty | 138.9 | 86.7 | 210.4 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_aoi22_1 and sg13g2_a22oi_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A1 to Y rise | zd_aoi22_1 | our bench | 0.0849 | 0.7825 | 1.7382 | 0.0589 | 0.8532 | 2.2845 |
| A1 to Y rise | sg13g2_a22oi_1 | our bench | 0.0897 | 0.7854 | 1.7430 | 0.0633 | 0.8576 | 2.2888 |
| A1 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0811 | 0.7996 | 1.7452 | 0.0533 | 0.8514 | 2.2880 |
| A1 to Y fall | zd_aoi22_1 | our bench | 0.0649 | 0.6284 | 1.3114 | 0.0534 | 0.6264 | 1.6554 |
| A1 to Y fall | sg13g2_a22oi_1 | our bench | 0.0682 | 0.6304 | 1.3135 | 0.0548 | 0.6271 | 1.6558 |
| A1 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0680 | 0.6783 | 1.3296 | 0.0539 | 0.6408 | 1.6607 |
| A2 to Y rise | zd_aoi22_1 | our bench | 0.0940 | 0.7929 | 1.7479 | 0.0675 | 0.8634 | 2.2952 |
| A2 to Y rise | sg13g2_a22oi_1 | our bench | 0.0936 | 0.7901 | 1.7465 | 0.0715 | 0.8670 | 2.2988 |
| A2 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0914 | 0.8100 | 1.7525 | 0.0635 | 0.8611 | 2.2953 |
| A2 to Y fall | zd_aoi22_1 | our bench | 0.0710 | 0.6313 | 1.3180 | 0.0534 | 0.6264 | 1.6554 |
| A2 to Y fall | sg13g2_a22oi_1 | our bench | 0.0700 | 0.6290 | 1.3154 | 0.0548 | 0.6271 | 1.6558 |
| A2 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0740 | 0.6709 | 1.3339 | 0.0538 | 0.6365 | 1.6621 |
| B1 to Y rise | zd_aoi22_1 | our bench | 0.0637 | 0.7625 | 1.7138 | 0.0588 | 0.8534 | 2.2846 |
| B1 to Y rise | sg13g2_a22oi_1 | our bench | 0.0768 | 0.7757 | 1.7264 | 0.0714 | 0.8670 | 2.2988 |
| B1 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0851 | 0.8183 | 1.7495 | 0.0745 | 0.8766 | 2.3144 |
| B1 to Y fall | zd_aoi22_1 | our bench | 0.0451 | 0.6056 | 1.2893 | 0.0468 | 0.6162 | 1.6436 |
| B1 to Y fall | sg13g2_a22oi_1 | our bench | 0.0538 | 0.6104 | 1.2978 | 0.0494 | 0.6185 | 1.6459 |
| B1 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0589 | 0.6518 | 1.3157 | 0.0492 | 0.6300 | 1.6517 |
| B2 to Y rise | zd_aoi22_1 | our bench | 0.0728 | 0.7723 | 1.7230 | 0.0673 | 0.8633 | 2.2952 |
| B2 to Y rise | sg13g2_a22oi_1 | our bench | 0.0685 | 0.7668 | 1.7182 | 0.0627 | 0.8569 | 2.2881 |
| B2 to Y rise | sg13g2_a22oi_1 | kit Liberty | 0.0734 | 0.8045 | 1.7337 | 0.0635 | 0.8619 | 2.2947 |
| B2 to Y fall | zd_aoi22_1 | our bench | 0.0513 | 0.6081 | 1.2955 | 0.0468 | 0.6162 | 1.6436 |
| B2 to Y fall | sg13g2_a22oi_1 | our bench | 0.0484 | 0.6087 | 1.2925 | 0.0494 | 0.6185 | 1.6459 |
| B2 to Y fall | sg13g2_a22oi_1 | kit Liberty | 0.0515 | 0.6583 | 1.3107 | 0.0494 | 0.6349 | 1.6519 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A1 | zd_aoi22_1 | our bench | 2.97 | 4.21 |
| A1 | sg13g2_a22oi_1 | our bench | 4.16 | 4.33 |
| A1 | sg13g2_a22oi_1 | kit Liberty | 2.92 | 3.76 |
| A2 | zd_aoi22_1 | our bench | 2.95 | 4.71 |
| A2 | sg13g2_a22oi_1 | our bench | 2.94 | 4.65 |
| A2 | sg13g2_a22oi_1 | kit Liberty | 2.88 | 4.37 |
| B1 | zd_aoi22_1 | our bench | 3.17 | 2.74 |
| B1 | sg13g2_a22oi_1 | our bench | 3.10 | 3.38 |
| B1 | sg13g2_a22oi_1 | kit Liberty | 2.85 | 3.56 |
| B2 | zd_aoi22_1 | our bench | 3.03 | 3.20 |
| B2 | sg13g2_a22oi_1 | our bench | 3.45 | 2.94 |
| B2 | sg13g2_a22oi_1 | kit Liberty | 2.86 | 2.95 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_aoi22_1 | our bench | 555.1 | 83.8 | 1252.9 |
| sg13g2_a22oi_1 | our bench | 555.1 | 83.8 | 1252.9 |
| sg13g2_a22oi_1 | kit Liberty | 562.9 | 91.0 | 1261.3 |

### zd_buf_2 beside sg13g2_buf_2 and sg13g2_inv_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_buf_2 and sg13g2_buf_2 at loads 1, 129.6, 360 fF; sg13g2_inv_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to X rise | zd_buf_2 | our bench | 0.0475 | 0.3285 | 0.5792 | 0.0134 | 0.2685 | 0.7277 |
| A to X rise | sg13g2_buf_2 | our bench | 0.0511 | 0.3369 | 0.5845 | 0.0147 | 0.2694 | 0.7286 |
| A to X rise | sg13g2_buf_2 | kit Liberty | 0.0561 | 0.3444 | 0.6012 | 0.0149 | 0.2725 | 0.7380 |
| A to X rise | sg13g2_inv_1 | our bench | 0.0192 | 0.3312 | 0.5468 | 0.0118 | 0.2780 | 0.7268 |
| A to X rise | sg13g2_inv_1 | kit Liberty | 0.0206 | 0.3633 | 0.5635 | 0.0126 | 0.3104 | 0.7306 |
| A to X fall | zd_buf_2 | our bench | 0.0522 | 0.2988 | 0.4864 | 0.0142 | 0.2030 | 0.5435 |
| A to X fall | sg13g2_buf_2 | our bench | 0.0564 | 0.3084 | 0.4928 | 0.0158 | 0.2044 | 0.5448 |
| A to X fall | sg13g2_buf_2 | kit Liberty | 0.0610 | 0.3170 | 0.5082 | 0.0158 | 0.2073 | 0.5511 |
| A to X fall | sg13g2_inv_1 | our bench | 0.0178 | 0.3004 | 0.4462 | 0.0090 | 0.2138 | 0.5398 |
| A to X fall | sg13g2_inv_1 | kit Liberty | 0.0199 | 0.3372 | 0.4677 | 0.0104 | 0.2576 | 0.5440 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_buf_2 | our bench | 3.10 | 9.35 |
| A | sg13g2_buf_2 | our bench | 3.04 | 10.38 |
| A | sg13g2_buf_2 | kit Liberty | 2.62 | 10.11 |
| A | sg13g2_inv_1 | our bench | 3.10 | 1.86 |
| A | sg13g2_inv_1 | kit Liberty | 2.87 | 1.70 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_buf_2 | our bench | 166.8 | 144.6 | 189.1 |
| sg13g2_buf_2 | our bench | 166.8 | 144.6 | 189.1 |
| sg13g2_buf_2 | kit Liberty | 181.5 | 160.5 | 202.6 |
| sg13g2_inv_1 | our bench | 58.0 | 37.5 | 78.5 |
| sg13g2_inv_1 | kit Liberty | 63.0 | 43.5 | 82.5 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_buf_2 and sg13g2_buf_2 at loads 1, 129.6, 360 fF; sg13g2_inv_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A to X rise | zd_buf_2 | our bench | 0.0731 | 0.4814 | 0.8895 | 0.0213 | 0.4141 | 1.1252 |
| A to X rise | sg13g2_buf_2 | our bench | 0.0793 | 0.4927 | 0.8978 | 0.0234 | 0.4155 | 1.1266 |
| A to X rise | sg13g2_buf_2 | kit Liberty | 0.0843 | 0.5082 | 0.9193 | 0.0233 | 0.4191 | 1.1359 |
| A to X rise | sg13g2_inv_1 | our bench | 0.0263 | 0.4447 | 0.8353 | 0.0181 | 0.4127 | 1.1236 |
| A to X rise | sg13g2_inv_1 | kit Liberty | 0.0282 | 0.4885 | 0.8503 | 0.0179 | 0.4353 | 1.1264 |
| A to X fall | zd_buf_2 | our bench | 0.0785 | 0.4482 | 0.7833 | 0.0225 | 0.3345 | 0.9009 |
| A to X fall | sg13g2_buf_2 | our bench | 0.0854 | 0.4607 | 0.7928 | 0.0251 | 0.3366 | 0.9031 |
| A to X fall | sg13g2_buf_2 | kit Liberty | 0.0903 | 0.4766 | 0.8111 | 0.0246 | 0.3393 | 0.9099 |
| A to X fall | sg13g2_inv_1 | our bench | 0.0244 | 0.4050 | 0.7180 | 0.0143 | 0.3302 | 0.8956 |
| A to X fall | sg13g2_inv_1 | kit Liberty | 0.0276 | 0.4603 | 0.7401 | 0.0149 | 0.3678 | 0.9004 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A | zd_buf_2 | our bench | 2.99 | 7.25 |
| A | sg13g2_buf_2 | our bench | 2.93 | 8.12 |
| A | sg13g2_buf_2 | kit Liberty | 2.45 | 7.97 |
| A | sg13g2_inv_1 | our bench | 2.98 | 1.51 |
| A | sg13g2_inv_1 | kit Liberty | 2.70 | 1.44 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_buf_2 | our bench | 873.3 | 688.1 | 1058.5 |
| sg13g2_buf_2 | our bench | 873.3 | 688.1 | 1058.5 |
| sg13g2_buf_2 | kit Liberty | 882.3 | 697.5 | 1067.1 |
| sg13g2_inv_1 | our bench | 303.5 | 131.9 | 475.0 |
| sg13g2_inv_1 | kit Liberty | 306.5 | 135.3 | 477.8 |

### zd_tgmux4_1 beside sg13g2_mux4_1

#### typ_1p20V_25C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_tgmux4_1 and sg13g2_mux4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A0 to X rise | zd_tgmux4_1 | our bench | 0.1039 | 0.3987 | 0.6284 | 0.0161 | 0.2682 | 0.7281 |
| A0 to X rise | sg13g2_mux4_1 | our bench | 0.1408 | 0.4429 | 0.6833 | 0.0290 | 0.2737 | 0.7321 |
| A0 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1375 | 0.4429 | 0.6879 | 0.0270 | 0.2756 | 0.7376 |
| A0 to X fall | zd_tgmux4_1 | our bench | 0.1141 | 0.3811 | 0.5406 | 0.0165 | 0.2020 | 0.5432 |
| A0 to X fall | sg13g2_mux4_1 | our bench | 0.1683 | 0.4450 | 0.6303 | 0.0340 | 0.2163 | 0.5502 |
| A0 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1601 | 0.4405 | 0.6279 | 0.0315 | 0.2172 | 0.5548 |
| A1 to X rise | zd_tgmux4_1 | our bench | 0.1104 | 0.4025 | 0.6326 | 0.0161 | 0.2682 | 0.7281 |
| A1 to X rise | sg13g2_mux4_1 | our bench | 0.1376 | 0.4416 | 0.6807 | 0.0286 | 0.2736 | 0.7320 |
| A1 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1331 | 0.4414 | 0.6855 | 0.0266 | 0.2754 | 0.7375 |
| A1 to X fall | zd_tgmux4_1 | our bench | 0.1093 | 0.3805 | 0.5384 | 0.0164 | 0.2019 | 0.5432 |
| A1 to X fall | sg13g2_mux4_1 | our bench | 0.1714 | 0.4456 | 0.6321 | 0.0341 | 0.2164 | 0.5503 |
| A1 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1618 | 0.4401 | 0.6285 | 0.0317 | 0.2173 | 0.5547 |
| A2 to X rise | zd_tgmux4_1 | our bench | 0.1057 | 0.4012 | 0.6305 | 0.0159 | 0.2681 | 0.7281 |
| A2 to X rise | sg13g2_mux4_1 | our bench | 0.1443 | 0.4489 | 0.6882 | 0.0296 | 0.2740 | 0.7320 |
| A2 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1425 | 0.4526 | 0.6949 | 0.0276 | 0.2756 | 0.7375 |
| A2 to X fall | zd_tgmux4_1 | our bench | 0.1197 | 0.3863 | 0.5449 | 0.0165 | 0.2020 | 0.5432 |
| A2 to X fall | sg13g2_mux4_1 | our bench | 0.1765 | 0.4549 | 0.6404 | 0.0346 | 0.2173 | 0.5505 |
| A2 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1699 | 0.4543 | 0.6405 | 0.0324 | 0.2183 | 0.5546 |
| A3 to X rise | zd_tgmux4_1 | our bench | 0.1112 | 0.4016 | 0.6326 | 0.0160 | 0.2682 | 0.7281 |
| A3 to X rise | sg13g2_mux4_1 | our bench | 0.1416 | 0.4475 | 0.6857 | 0.0292 | 0.2739 | 0.7320 |
| A3 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1384 | 0.4506 | 0.6923 | 0.0273 | 0.2756 | 0.7374 |
| A3 to X fall | zd_tgmux4_1 | our bench | 0.1092 | 0.3819 | 0.5389 | 0.0165 | 0.2020 | 0.5432 |
| A3 to X fall | sg13g2_mux4_1 | our bench | 0.1795 | 0.4558 | 0.6423 | 0.0347 | 0.2173 | 0.5505 |
| A3 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1716 | 0.4535 | 0.6409 | 0.0324 | 0.2182 | 0.5546 |
| S0 to X rise | zd_tgmux4_1 | our bench | 0.1730 | 0.4828 | 0.7030 | 0.0161 | 0.2680 | 0.7281 |
| S0 to X rise | sg13g2_mux4_1 | our bench | 0.1879 | 0.4820 | 0.7353 | 0.0296 | 0.2738 | 0.7320 |
| S0 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1205 | 0.4360 | 0.6772 | 0.0272 | 0.2763 | 0.7375 |
| S0 to X fall | zd_tgmux4_1 | our bench | 0.1892 | 0.4659 | 0.6218 | 0.0166 | 0.2017 | 0.5432 |
| S0 to X fall | sg13g2_mux4_1 | our bench | 0.2181 | 0.4924 | 0.6869 | 0.0347 | 0.2170 | 0.5505 |
| S0 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1478 | 0.4406 | 0.6205 | 0.0323 | 0.2194 | 0.5544 |
| S1 to X rise | zd_tgmux4_1 | our bench | 0.1057 | 0.3680 | 0.6328 | 0.0159 | 0.2680 | 0.7281 |
| S1 to X rise | sg13g2_mux4_1 | our bench | 0.0939 | 0.3724 | 0.6376 | 0.0271 | 0.2723 | 0.7318 |
| S1 to X rise | sg13g2_mux4_1 | kit Liberty | 0.0713 | 0.3544 | 0.6207 | 0.0247 | 0.2767 | 0.7375 |
| S1 to X fall | zd_tgmux4_1 | our bench | 0.1182 | 0.3560 | 0.5506 | 0.0164 | 0.2016 | 0.5432 |
| S1 to X fall | sg13g2_mux4_1 | our bench | 0.1071 | 0.3724 | 0.5735 | 0.0325 | 0.2150 | 0.5501 |
| S1 to X fall | sg13g2_mux4_1 | kit Liberty | 0.0871 | 0.3485 | 0.5502 | 0.0287 | 0.2193 | 0.5541 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A0 | zd_tgmux4_1 | our bench | 13.77 | 6.33 |
| A0 | sg13g2_mux4_1 | our bench | 2.70 | 12.79 |
| A0 | sg13g2_mux4_1 | kit Liberty | 2.78 | 15.36 |
| A1 | zd_tgmux4_1 | our bench | 14.35 | 6.32 |
| A1 | sg13g2_mux4_1 | our bench | 2.95 | 12.71 |
| A1 | sg13g2_mux4_1 | kit Liberty | 2.76 | 15.86 |
| A2 | zd_tgmux4_1 | our bench | 15.32 | 6.32 |
| A2 | sg13g2_mux4_1 | our bench | 2.85 | 13.29 |
| A2 | sg13g2_mux4_1 | kit Liberty | 2.78 | 18.64 |
| A3 | zd_tgmux4_1 | our bench | 14.76 | 6.31 |
| A3 | sg13g2_mux4_1 | our bench | 3.02 | 13.20 |
| A3 | sg13g2_mux4_1 | kit Liberty | 2.84 | 15.92 |
| S0 | zd_tgmux4_1 | our bench | 5.31 | 11.83 |
| S0 | sg13g2_mux4_1 | our bench | 5.98 | 20.34 |
| S0 | sg13g2_mux4_1 | kit Liberty | 8.25 | 3.79 |
| S1 | zd_tgmux4_1 | our bench | 4.21 | 9.34 |
| S1 | sg13g2_mux4_1 | our bench | 4.03 | 13.31 |
| S1 | sg13g2_mux4_1 | kit Liberty | 5.02 | 6.80 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_tgmux4_1 | our bench | 328.9 | 195.1 | 454.0 |
| sg13g2_mux4_1 | our bench | 416.1 | 292.6 | 529.1 |
| sg13g2_mux4_1 | kit Liberty | 465.0 | 346.8 | 578.4 |

#### slow_1p08V_125C

P1, P2 and P3 are the input slews 18.6, 329.4, 96.6 ps, with zd_tgmux4_1 and sg13g2_mux4_1 at loads 1, 64.8, 180 fF.

Delay and output slew (ns):

| arc | cell | from | delay P1 | delay P2 | delay P3 | slew P1 | slew P2 | slew P3 |
|---|---|---|---|---|---|---|---|---|
| A0 to X rise | zd_tgmux4_1 | our bench | 0.1683 | 0.5788 | 0.9697 | 0.0250 | 0.4146 | 1.1259 |
| A0 to X rise | sg13g2_mux4_1 | our bench | 0.2321 | 0.6598 | 1.0700 | 0.0465 | 0.4238 | 1.1328 |
| A0 to X rise | sg13g2_mux4_1 | kit Liberty | 0.2215 | 0.6624 | 1.0658 | 0.0429 | 0.4248 | 1.1384 |
| A0 to X fall | zd_tgmux4_1 | our bench | 0.1864 | 0.5585 | 0.8751 | 0.0265 | 0.3340 | 0.9009 |
| A0 to X fall | sg13g2_mux4_1 | our bench | 0.2679 | 0.6724 | 1.0176 | 0.0539 | 0.3541 | 0.9112 |
| A0 to X fall | sg13g2_mux4_1 | kit Liberty | 0.2486 | 0.6645 | 1.0015 | 0.0492 | 0.3533 | 0.9160 |
| A1 to X rise | zd_tgmux4_1 | our bench | 0.1795 | 0.5850 | 0.9775 | 0.0251 | 0.4145 | 1.1259 |
| A1 to X rise | sg13g2_mux4_1 | our bench | 0.2268 | 0.6568 | 1.0651 | 0.0459 | 0.4235 | 1.1325 |
| A1 to X rise | sg13g2_mux4_1 | kit Liberty | 0.2120 | 0.6591 | 1.0602 | 0.0424 | 0.4246 | 1.1381 |
| A1 to X fall | zd_tgmux4_1 | our bench | 0.1777 | 0.5569 | 0.8702 | 0.0265 | 0.3340 | 0.9009 |
| A1 to X fall | sg13g2_mux4_1 | our bench | 0.2731 | 0.6738 | 1.0212 | 0.0542 | 0.3543 | 0.9115 |
| A1 to X fall | sg13g2_mux4_1 | kit Liberty | 0.2520 | 0.6647 | 1.0036 | 0.0496 | 0.3535 | 0.9162 |
| A2 to X rise | zd_tgmux4_1 | our bench | 0.1708 | 0.5827 | 0.9728 | 0.0249 | 0.4146 | 1.1259 |
| A2 to X rise | sg13g2_mux4_1 | our bench | 0.2396 | 0.6701 | 1.0798 | 0.0475 | 0.4242 | 1.1326 |
| A2 to X rise | sg13g2_mux4_1 | kit Liberty | 0.2315 | 0.6780 | 1.0789 | 0.0440 | 0.4251 | 1.1382 |
| A2 to X fall | zd_tgmux4_1 | our bench | 0.1966 | 0.5658 | 0.8829 | 0.0266 | 0.3341 | 0.9009 |
| A2 to X fall | sg13g2_mux4_1 | our bench | 0.2826 | 0.6893 | 1.0354 | 0.0551 | 0.3558 | 0.9116 |
| A2 to X fall | sg13g2_mux4_1 | kit Liberty | 0.2674 | 0.6871 | 1.0237 | 0.0508 | 0.3550 | 0.9155 |
| A3 to X rise | zd_tgmux4_1 | our bench | 0.1809 | 0.5841 | 0.9779 | 0.0249 | 0.4145 | 1.1259 |
| A3 to X rise | sg13g2_mux4_1 | our bench | 0.2354 | 0.6670 | 1.0753 | 0.0470 | 0.4240 | 1.1325 |
| A3 to X rise | sg13g2_mux4_1 | kit Liberty | 0.2232 | 0.6742 | 1.0735 | 0.0434 | 0.4249 | 1.1381 |
| A3 to X fall | zd_tgmux4_1 | our bench | 0.1781 | 0.5589 | 0.8710 | 0.0265 | 0.3341 | 0.9009 |
| A3 to X fall | sg13g2_mux4_1 | our bench | 0.2876 | 0.6914 | 1.0391 | 0.0553 | 0.3558 | 0.9116 |
| A3 to X fall | sg13g2_mux4_1 | kit Liberty | 0.2693 | 0.6866 | 1.0247 | 0.0510 | 0.3549 | 0.9154 |
| S0 to X rise | zd_tgmux4_1 | our bench | 0.2822 | 0.7081 | 1.0929 | 0.0250 | 0.4146 | 1.1259 |
| S0 to X rise | sg13g2_mux4_1 | our bench | 0.3093 | 0.7373 | 1.1529 | 0.0475 | 0.4242 | 1.1326 |
| S0 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1953 | 0.6483 | 1.0466 | 0.0432 | 0.4252 | 1.1381 |
| S0 to X fall | zd_tgmux4_1 | our bench | 0.3039 | 0.6904 | 1.0030 | 0.0267 | 0.3341 | 0.9009 |
| S0 to X fall | sg13g2_mux4_1 | our bench | 0.3511 | 0.7632 | 1.1083 | 0.0552 | 0.3558 | 0.9116 |
| S0 to X fall | sg13g2_mux4_1 | kit Liberty | 0.2338 | 0.6601 | 0.9896 | 0.0507 | 0.3556 | 0.9160 |
| S1 to X rise | zd_tgmux4_1 | our bench | 0.1671 | 0.5557 | 0.9777 | 0.0248 | 0.4145 | 1.1259 |
| S1 to X rise | sg13g2_mux4_1 | our bench | 0.1503 | 0.5658 | 0.9878 | 0.0436 | 0.4229 | 1.1320 |
| S1 to X rise | sg13g2_mux4_1 | kit Liberty | 0.1112 | 0.5320 | 0.9557 | 0.0394 | 0.4259 | 1.1377 |
| S1 to X fall | zd_tgmux4_1 | our bench | 0.1880 | 0.5495 | 0.8883 | 0.0264 | 0.3341 | 0.9009 |
| S1 to X fall | sg13g2_mux4_1 | our bench | 0.1696 | 0.5729 | 0.9234 | 0.0519 | 0.3545 | 0.9109 |
| S1 to X fall | sg13g2_mux4_1 | kit Liberty | 0.1654 | 0.5687 | 0.9245 | 0.0483 | 0.3532 | 0.9148 |

Input pins:

| pin | cell | from | capacitance (fF) | energy per transition at P2 (fJ) |
|---|---|---|---|---|
| A0 | zd_tgmux4_1 | our bench | 13.85 | 4.76 |
| A0 | sg13g2_mux4_1 | our bench | 2.59 | 10.36 |
| A0 | sg13g2_mux4_1 | kit Liberty | 2.56 | 12.22 |
| A1 | zd_tgmux4_1 | our bench | 14.43 | 4.76 |
| A1 | sg13g2_mux4_1 | our bench | 2.84 | 10.29 |
| A1 | sg13g2_mux4_1 | kit Liberty | 2.54 | 9.79 |
| A2 | zd_tgmux4_1 | our bench | 15.39 | 4.76 |
| A2 | sg13g2_mux4_1 | our bench | 2.74 | 10.81 |
| A2 | sg13g2_mux4_1 | kit Liberty | 2.56 | 12.59 |
| A3 | zd_tgmux4_1 | our bench | 14.83 | 4.76 |
| A3 | sg13g2_mux4_1 | our bench | 2.91 | 10.74 |
| A3 | sg13g2_mux4_1 | kit Liberty | 2.62 | 10.05 |
| S0 | zd_tgmux4_1 | our bench | 6.52 | 8.90 |
| S0 | sg13g2_mux4_1 | our bench | 6.29 | 17.64 |
| S0 | sg13g2_mux4_1 | kit Liberty | 7.82 | 5.36 |
| S1 | zd_tgmux4_1 | our bench | 4.11 | 7.25 |
| S1 | sg13g2_mux4_1 | our bench | 3.92 | 10.19 |
| S1 | sg13g2_mux4_1 | kit Liberty | 4.73 | 5.37 |

Leakage over every input state:

| cell | from | mean (pW) | lowest state (pW) | highest state (pW) |
|---|---|---|---|---|
| zd_tgmux4_1 | our bench | 2165.2 | 621.1 | 3177.3 |
| sg13g2_mux4_1 | our bench | 2322.7 | 966.1 | 3394.4 |
| sg13g2_mux4_1 | kit Liberty | 2353.5 | 997.6 | 3423.6 |

Select arcs with every data pin held by sg13g2_inv_1 instead of an ideal source, for a rising select with the other select and the two unselected data pins low, at slew 329.4 ps and load 64.8 fF, from `python -m char.select_driver`, started 2026-12-21 12:39 UTC on commit 291966c. Other side states and a falling select add more delay than this table gives.

| corner | arc | newly selected pin | ideal sources (ps) | held by the driver (ps) | extra (ps) | R_drive (kohm) | C_node (fF) | ln 2 R_drive C_node (ps) | extra over estimate |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | S0 to X, X fall | A1 | 372.8 | 403.6 | 30.7 | 3.37 | 12.04 | 28.1 | 1.09 |
| typ_1p20V_25C | S0 to X, X rise | A1 | 480.9 | 511.6 | 30.7 | 4.14 | 15.83 | 45.5 | 0.68 |
| typ_1p20V_25C | S1 to X, X fall | A2 | 350.1 | 361.0 | 10.8 | 3.37 | 5.61 | 13.1 | 0.83 |
| typ_1p20V_25C | S1 to X, X rise | A2 | 368.0 | 381.7 | 13.7 | 4.14 | 6.46 | 18.5 | 0.74 |
| slow_1p08V_125C | S0 to X, X fall | A1 | 565.3 | 611.8 | 46.5 | 5.48 | 11.86 | 45.1 | 1.03 |
| slow_1p08V_125C | S0 to X, X rise | A1 | 705.2 | 753.5 | 48.3 | 6.43 | 15.46 | 69.0 | 0.70 |
| slow_1p08V_125C | S1 to X, X fall | A2 | 530.3 | 547.1 | 16.8 | 5.48 | 5.40 | 20.5 | 0.82 |
| slow_1p08V_125C | S1 to X, X rise | A2 | 555.7 | 577.5 | 21.8 | 6.43 | 6.20 | 27.7 | 0.79 |

<!-- End of the generated part. -->

