# Pass-network deck

The pass-network deck judges what was drawn. On a GDS it reads the netlist that the kit's KLayout LVS deck extracts (`run_lvs.py --net_only --run_mode=deep`, each call in its own run folder), never the schematic. A netlist can also be given as it stands, so that signoff's extraction and a user's schematic netlist (CDL from a schematic tool, or an xschem netlist) are judged the same way. Every net is a node of a switch graph, and every MOS channel is an edge labelled with its kind, gate net, W and L. Supplies are VDD and VSS, and input ports are driven to full rails unless the cell's deck settings declare them otherwise.

Rules a (degraded level), b (floating node and contention) and c (transmission-gate pairing) are built. Rule d (chain length) is stated below but not built yet, and its rows stay in `signoff/pending` (`plan:deck:rule_d`, `plan:deck:limits` for its tolerance).

## Use

| command | judges |
|---|---|
| `python -m zonedeck check GDS [--cell NAME]` | one cell, extracted from the GDS into `build/deck/NAME/` (or `--run-dir`) |
| `python -m zonedeck check --netlist FILE --cell NAME` | one cell of a SPICE or CDL netlist: the kit's LVS extraction, signoff's extraction or a schematic netlist |
| `python -m zonedeck library [GDS]` | every cell of a library (sg13g2_stdcell by default) in one extraction |
| `python -m zonedeck library --netlist FILE` | every cell of a library netlist, extracted or schematic |

`--report PREFIX` writes `PREFIX.txt`, `PREFIX.json` and `PREFIX.lyrdb`. The text report has one line a cell with its verdict, engine, free variables, cut nets, declarations, floating stack nets, non-switch devices and the sources of its pin directions and three-state functions, then one line a finding (rule, cell, net, devices, vector). The marker database puts a box on every device of a finding, at the position that the extraction gives (`--spice_comments`), so the findings can be browsed over the layout in KLayout. `--corner` is taken for rule d and has no effect on rules a, b and c.

| exit status | meaning |
|---|---|
| 0 | every cell decided, no finding |
| 1 | every cell decided, some findings |
| 2 | bad input: a missing file, an unreadable netlist, a netlist whose circuit is not the cell asked for, an unknown device, a cell with no source of pin directions, a bad `*.PININFO` line, a pin with no net of its name, bad deck settings |
| 3 | undecided: a vector with no consistent state, a z3 query that returns unknown within its resource count, or the enumeration engine asked for more than its bound |

A MOS device is read from an M card, or from an X card that calls sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos, which is how signoff's extraction and the kit's xschem netlists write it (`X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ...`). Both forms give the same device. W, L, PS and PD are in um and AS and AD in um2, and a multiplier m scales W, AS, AD, PS and PD but not L, as KLayout's reader does for an M card. An X card of a MOS model must give W and L, because the kit's defaults are in its model subcircuits, which the deck does not read. A device keeps its card name in the report, so an X card reads X0 or XN3 and an M card M$5 or MN0.

Capacitors without a model between two nets (`Cw0 A VDD 1.7632e-16`, the wiring capacitance of signoff's extraction) are parasitics. They are left out of the switch graph and counted in the cell's report line (`non-switch devices 6 capacitors`) and in the JSON field `capacitors`. Diodes (dantenna, dpantenna, as D cards or X cards) and taps (ntap1, ptap1) are known non-switch devices and are named one by one. Every other device is unknown, including a capacitor with a model or a third node and an X card that calls a circuit the file does not define.

Circuit names are compared without case, because the reader returns them in upper case.

`make decks` runs the template deck and this deck over every slice and prints both verdicts on one line a slice, and `make deck-NAME` runs this deck on one slice. `make kit-deck` runs the library mode over sg13g2_stdcell into `build/deck/library/`.

## Ports and deck settings

Pin directions are taken from the first of these that holds the cell:

- the cell's deck settings (`inputs`, `outputs`, `inouts`),
- a LEF that names the cell (`--lef FILE`, or else the project's `lef/NAME.lef` or the kit's LEF, and the kit's LEF in library mode),
- the `*.PININFO` line of the cell's subcircuit in a CDL netlist (`*.PININFO A1:I A2:I B1:I X:O VDD:B VSS:B`).

`--no-lef` skips the LEF, so that a CDL netlist can be judged on its PININFO alone where a LEF would name the cell. A cell that none of the three covers is bad input. Every pin is matched to a net by name.

| PININFO letter | port |
|---|---|
| I | input |
| O | output |
| B | supply when the pin has one of the kit's supply names (VDD, VPWR and VCC at 1, VSS, VGND and GND at 0), otherwise inout |

A subcircuit has at most one PININFO line, and that line gives every pin of the subcircuit one direction. A second line, a line outside a subcircuit, a pin the subcircuit lacks, a pin left out and a letter other than I, O or B are bad input.

Three-state functions come from Liberty. The default is `lib/zonedeck_typ_1p20V_25C.lib`, or the kit's typical Liberty for kit cells and in library mode, and it applies only where it names the cell. A user's cell that it does not name has no three-state pin. A Liberty given with `--liberty` must name the cell. `--no-liberty` says that a cell has no Liberty view (the column), so none of its pins is three-state.

The cell's report line ends with where both came from, for example `directions from LEF lef/zd_tgmux4_1.lef, three-state from Liberty lib/zonedeck_typ_1p20V_25C.lib` or `directions from PININFO, three-state none (lib/zonedeck_typ_1p20V_25C.lib does not name the cell)`. The JSON report holds the same text in `directions` and `three_state`.

The deck settings file (`zonedeck/settings.toml`, or `--settings FILE`) holds a table per cell with these keys:

| key | meaning |
|---|---|
| inputs, outputs, inouts | port lists in place of the LEF's directions and of Liberty (used by the test cases) |
| three_state | pin = Liberty function under which the pin is high-impedance, added to the Liberty file's |
| complementary | pairs of input ports that are always at opposite levels |
| one_hot | groups of input ports of which exactly one is high |
| unconnected | pins that connect no device; the kit's LVS extraction has no net for them, and signoff's keeps one with wiring capacitance only |

Both engines judge only the vectors that meet every declaration, and the report prints the declarations it used. Without a declaration every input is free. An inout is driven like an input. A declared or listed pin that has no net of its name is bad input, and so is a pin listed as unconnected whose net reaches a device terminal. zd_col16's settings list its six pass-through predecode lines as unconnected.

## Switch-level model

An nMOS conducts when its gate is 1 and a pMOS when its gate is 0. A gate at X or Z leaves its channel undecided. The net values are then taken twice, once with undecided channels open and once with them closed, and a net that differs between the two is X. Nets are grouped by channel connection, with supplies and inputs as the group boundaries, and the groups are evaluated in order of their gate dependencies. A net takes the level of the sources that it reaches through conducting channels (a path never passes through another source), or Z when it reaches none.

Channels have two strengths. A device is weak when it is a keeper or feedback restorer (a pMOS from VDD or an nMOS from VSS whose gate is driven by a static inverter of its own drain net, where that drain is also an input or is driven by another channel) or when its gate is tied to its own source or drain (the tie cells' diode-connected devices, which conduct always and set their net weakly to their rail). A strong path overrides a weak one. Two levels over strong paths, or over weak paths with no strong one, make the net X and a contention finding. Weak against strong is no finding.

Where the gate dependencies of the groups form a loop (a restorer, a latch), the loop is cut at the smallest set of gate nets that leaves no loop, and each cut net becomes a free variable. A state counts only where every cut net computes its assumed value, or is left at Z and keeps it as stored charge. A vector with no such state is undecided, and a vector with several is judged in each.

Two engines evaluate this model. `zonedeck/switchlevel.py` enumerates every vector and every cut value for cells of up to 10 free variables (inputs and cut nets). `zonedeck/prove.py` encodes the same model in z3, with each net's level as an OR over every simple channel path to a source, and answers each check as a satisfiability query. Cells of more than 10 free variables go to z3. Each query runs in a fresh solver under a resource limit of 1,000,000 z3 resource counts (`--rlimit`), never a time limit, and an unknown answer is undecided, never a pass.

## Rules

| rule | flags | clean when |
|---|---|---|
| a, degraded level | a net that drives a gate or is an output port, and that for some vector is driven to 1 only through paths containing an nMOS switch (or to 0 only through paths containing a pMOS switch) | every such vector also has a full-swing path, or a feedback restorer ties the net to its rail |
| b, floating node | a net that drives a gate or is an output port, and for some judged state is at Z | the net is listed as three-state and its three-state function holds in that vector |
| b, contention | a net that reaches both levels over strong paths (or both over weak paths only) in some judged state | never, whatever the listing says |
| c, pairing | an nMOS and a pMOS between the same two signal nets whose gates are not at opposite levels in every judged state | the pair is in parallel and its gates are complementary in every judged state |
| c, series | an nMOS and a pMOS in series between two signal nets, with gates complementary in every judged state, whose middle node carries exactly those two channels, drives no gate and is no port (a transmission gate drawn in series) | the middle node carries another channel, drives a gate (a clocked inverter's output) or is a port |
| d, chain length | a chain between a restoring driver and a restoring receiver that is longer than its own limit, at either corner | n <= n_max of that chain |

Rule a judges the same nets as rule b. A full-swing path to 1 runs from VDD or an input at 1 over conducting pMOS channels alone, and a full-swing path to 0 from VSS or an input at 0 over conducting nMOS channels alone. A transmission gate whose pMOS conducts therefore passes a full 1, and a weak channel counts, so a feedback restorer that conducts in that state gives the full level. A net at 1 (or 0) in a judged state with no such path is a finding (`a.high`, or `a.low`), printed with that state's vector. Both engines take the full-swing paths from the same conducting channels as the net's level: the enumeration engine as a second reach over the pMOS (or nMOS) channels of the group, and z3 as an OR over the simple channel paths whose channels are all of that kind.

Rule b's three-state listing is taken from Liberty's `three_state` function of the pin, so a float is accepted only in the vectors where the driver is disabled. A float while the enable is asserted is a finding, and a listing never clears contention. Series stack nodes of static CMOS (nets that drive no gate and are no port) float by design, and they are reported as a count a cell, not as findings.

The series form of rule c is narrower than a plain reading of "an nMOS and a pMOS in series with complementary gates". That reading matches every clocked inverter, whose output is the node between its clocked pMOS and nMOS. Over sg13g2_stdcell it matches 17 cells (every latch, flip-flop and clock gate, and sg13g2_mux4_1), and the condition on the middle node clears all of them (`doc/kit_findings.md`).

Rule d computes, for each chain and each corner, the chain's own Elmore delay t = 0.69 * sum over nodes k of C_k * (R_1 + ... + R_k), with the node capacitances of that chain. From it the chain's R_eq C follows as t / (0.345 * n * (n + 1)), then m_opt = sqrt(t_buf / (0.345 * R_eq * C)) and n_max = floor(1.5 * m_opt). A heavily loaded chain therefore gets a shorter limit than a lightly loaded chain of the same count. The formulas are in `zonedeck/calc.py`, whose tests reproduce the worked examples of the reference "Pass-transistor logic and transmission gates" (sections "Levels passed by nMOS and pMOS", "Transmission gate" and "Delay of a pass-transistor chain").

## Static-current threshold

Rule a is held against the static current of the inverter that reads the net. At a full high input that current is the leakage of the receiver's pMOS, and with the input passed by one nMOS switch it is the current of the same pMOS partly on, so the current is taken per um of the receiver's drawn pMOS width. A degraded level is one at which that current, at the DC operating point, is above 0.67 nA/um. This is the project's one threshold for it, and it must lie between the leakage floor and the degraded current of every receiver that the deck judges. Today these are sg13g2_inv_1 (one pMOS of 1.12 um) and zd_inv_2 (two of 1.12 um).

The bench is `benches/passvoh.sp`, run for each receiver at three conditions by `make static-current` (`python -m char.static_current`), two ngspice processes at a time, each in its own folder under `build/char/static_current/`. The bench instantiates zd_inv_2 from `build/extracted/zd_inv_2.spice`. For sg13g2_inv_1 every zd_inv_2 instance is rewritten by port name in the port order of the kit's schematic netlist, which the deck then includes. Each operating point is taken with gmin 1e-12 S, stated in the deck, and the 10 ns value is read after the pass input's 50 % crossing. The leakage floor is the larger supply current of the two full input levels. The table is the output of `make static-current` in the clean-clone CI run of commit e0d19be.

| receiver | condition | floor, A = 1 (nA) | floor, A = 0 (nA) | floor (nA/um) | behind the switch, DC (nA) | behind the switch, DC (nA/um) | behind the switch, 10 ns (nA) | input, DC (mV) | input, 10 ns (mV) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | tt, 1.20 V, 25 C | 0.0451 | 0.0339 | 0.0402 | 2.48 | 2.21 | 529 | 1044.9 | 837.9 |
| sg13g2_inv_1 | ss, 1.20 V, 125 C | 0.480 | 0.134 | 0.428 | 2.07 | 1.85 | 444 | 1118.9 | 862.1 |
| sg13g2_inv_1 | ss, 1.08 V, 125 C | 0.436 | 0.123 | 0.389 | 1.17 | 1.05 | 341 | 1023.3 | 750.5 |
| zd_inv_2 | tt, 1.20 V, 25 C | 0.0901 | 0.0625 | 0.0402 | 7.44 | 3.32 | 1457 | 1029.3 | 824.4 |
| zd_inv_2 | ss, 1.20 V, 125 C | 0.958 | 0.266 | 0.428 | 5.68 | 2.54 | 1220 | 1103.1 | 846.2 |
| zd_inv_2 | ss, 1.08 V, 125 C | 0.872 | 0.244 | 0.389 | 3.06 | 1.36 | 957 | 1009.5 | 733.8 |

The largest floor is 0.428 nA/um (ss, 1.20 V, 125 C, the same for both receivers to three digits) and the smallest degraded DC current is 1.05 nA/um (sg13g2_inv_1 at ss, 1.08 V, 125 C). The threshold is their geometric mean to two digits. The floors per um of the two receivers agree at every condition. zd_inv_2 draws 1.3 to 1.5 times the degraded current per um of sg13g2_inv_1, with its input 14 to 16 mV lower. In DC the passed node creeps up to within 57 to 171 mV of VDD, so the DC current is a few nA where the 10 ns value is hundreds.

The command fails, and so does `tests/test_static_current.py`, when the floor of any receiver reaches the threshold or its degraded DC current falls to it. The receivers are the list `RECEIVERS` in `char/static_current.py`, and the inner inverter of zd_npmux4_1, whose pMOS may be as narrow as 0.15 um, is to be added to it (design review DR24). Note that the current of a degraded 0 flows through the receiver's nMOS, and it is divided by the pMOS width all the same. Both receivers have 0.66 um of nMOS per um of pMOS.

The floors with the input at VSS are held within 15 % of Liberty's leakage for that state by the same test. For sg13g2_inv_1 the kit's Liberty gives 36.3 pA at tt and 125 pA at ss, 1.08 V (7 % and 2 % above the bench), and for zd_inv_2 the project's `lib/` gives 62.5 pA and 244 pA (within 0.1 %).

## Rule a against static current

`tests/test_rule_a.py` runs the deck and a case bench over the rule-a cases of `tests/cases/deck/rule_a.toml`, five drawn to be flagged and five drawn to be clean. The case bench (`char.static_current.case_currents`) writes the case's channels as sg13_lv devices, moves the pMOS of every inverter that reads an inner net onto its own supply, and hangs an sg13g2_inv_1 on every output port. It then takes every input vector at the DC operating point and, for the 10 ns value, steps every input from its complement at 1 ns. Each receiver current is divided by that receiver's pMOS width, which is the sum of the cell's own inner-inverter pMOS channels or the 1.12 um of an attached sg13g2_inv_1. A (case, condition) agrees when the largest DC current per um is above the threshold exactly where rule a flags the case. Vectors in which the deck leaves the receiver's input at Z, or at X behind a Z, are left out, because that current is rule b's float and not a degraded level.

The test prints a line for each (case, condition). In the clean-clone CI run of commit e0d19be, where `make check` runs `tests/test_rule_a.py` and prints its table, 29 of the 30 (case, condition) pairs agree (97 %, against a target of 90 %). With the floating vectors counted, 26 agree. The one miss stays in the table as a listed row:

| case | condition | rule a | largest DC current | why |
|---|---|---|---|---|
| zd_case_c2mos_latch | ss, 1.08 V, 125 C | clean | 5.43 uA/um (6.09 uA on 1.12 um) | in hold (D = 0, CLK = 0) the operating point is the latch's metastable point, with M at 0.55 V and QB at 0.53 V; 10 ns after the step both inverters are at their leakage |

The flagged cases draw 0.929 nA/um (zd_case_a_ppass at tt, 1.04 nA on 1.12 um) to 35.2 nA/um (zd_case_a_ntree at ss, 1.20 V) at their worst vector, and the clean ones at most 0.428 nA/um outside the miss. `tests/test_rule_a.py` also holds each case to the verdict that it was drawn for, and both engines give the same rule-a findings on each in `tests/test_deck.py`.

## Pass level beside the calculator

The passvoh bench of `signoff/zonedeck.toml` drives zd_inv_2 through one sg13_lv_nmos switch (W 0.74 um, L 0.13 um) whose gate and drain are at VDD. It reads the level at the inverter's input at the DC operating point and 10 ns after the drain steps from 0 to VDD in 50 ps. The same device with its gate tied to its drain gives the constant-current threshold (I_crit = 100 nA W/L, 569 nA) for VSB from 0 to 1.0 V in 0.1 V steps, together with its gate voltage at I_crit / 10. A second copy of the switch and zd_inv_2 holds the passed node at levels from 0.4 to 1.0 V in 50 mV steps, and the imaginary part of the node's admittance at 1 MHz gives its capacitance at each level. The post script `char/passvoh.py` fits VT0, gamma and 2PhiF to the eleven thresholds by least squares, evaluates `zonedeck.calc.pass_voh` at the corner's VDD, and prints the gap and its creep estimate at every signoff run. The figures are the post script's output in the `signoff run signoff/zonedeck.toml` of the clean-clone CI run of commit e0d19be (`build/signoff/zonedeck/spec/passvoh/` of that run), on signoff's extraction of zd_inv_2.

| figure | post script name | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| VT0 (mV) | vt0_mv | 415.9 | 404.4 |
| gamma (V^0.5) | gamma | 0.194 | 0.187 |
| 2PhiF (mV) | two_phi_f_mv | 674 | 552 |
| fit error (mV rms) | fit_rms_mv | 0.009 | 0.014 |
| level at the DC operating point (mV) | voh_dc_mv (bench) | 1029.3 | 1009.5 |
| level 10 ns after the step (mV) | voh_10ns_mv (bench) | 824.4 | 733.8 |
| pass_voh of the fitted threshold (mV) | voh_calc_mv | 714.8 | 612.7 |
| gap, simulated less calculated (mV) | voh_gap_mv | 109.6 | 121.1 |
| switch slope n vT below I_crit (mV) | slope_mv | 34.9 | 40.6 |
| dVT/dVSB at pass_voh | dvt_dvsb | 0.082 | 0.087 |
| node capacitance over the creep (fF) | c_creep_ff | 5.58 | 5.63 |
| subthreshold creep estimate of the gap (mV) | creep_mv | 109.9 | 121.5 |

The calculator gives the level at which the switch current has fallen to I_crit, so the node goes on charging in subthreshold. After a time t it has risen by about n vT ln(1 + t I_crit / (C n vT)) / (1 + dVT/dVSB), with t = 10 ns. Each input is taken at pass_voh: n vT is the switch's gate swing over the decade below I_crit divided by ln 10, interpolated to VSB = pass_voh, and dVT/dVSB is the slope of the fitted threshold there. C is the mean of the held node's capacitance between pass_voh and the 10 ns level, and it includes the input of zd_inv_2. The estimate comes within 0.5 mV of the simulated gap at both corners. `tests/test_static_current.py` holds it within 20 % of the gap at both corners on the zd_inv_2 runs of `make static-current`, which use the same bench and `build/extracted/zd_inv_2.spice`, so a factor of 2 in either figure fails.

The row pass_level_gap binds with `cell = "zd_inv_2"` and holds the gap between 0 and 200 mV at both corners. A negative gap means a swapped edge or sense, and one above 200 mV a fit or calculator that no longer describes the switch. In the run named above the row passed (`PASS spec 1 of 1 items passed`), at 109.6 mV and 121.1 mV.

## Switch table

Rule d takes its switch resistance, node capacitance coefficients and buffer delay from `zonedeck/data/switch.csv`. `make switch-table` writes it with `python -m char.switch`, which runs `benches/switch.sp` once at every corner of `signoff/zd_chains.limits.toml`, one ngspice process per corner and two at a time. zd_inv_2 is taken from `build/extracted/zd_inv_2.spice`, so the table is made after `make extract`, and `make check` rebuilds it and fails when it differs from the committed file. Values are rounded to four significant digits. An ngspice error, a failed measure, or a figure that is missing, not finite or not above zero stops the run and leaves the table as it was. `zonedeck/switchtable.py` reads the table for rule d and refuses a missing, garbled or incomplete one.

The switches are the level-one pass gates of zd_tgmux4_1: sg13_lv_nmos with W = 0.74 um, sg13_lv_pmos with W = 1.12 um (the A2 and A3 gates; A0 and A1 have 0.98 um), both with L = 0.13 um, and the transmission gate of the two in parallel. Drain and source take the shared diffusion that our layout draws between two level-one gates, as the kit's LVS extraction of zd_tgmux4_1 gives it (net n23): AD = 0.1406 um2 and PD = 1.12 um for the nMOS, 0.2128 um2 and 1.50 um for the pMOS. Every bench device has `pre_layout=0`, as signoff's extraction writes it, because the kit's default of 1 widens the model's overlap and charge lengths to stand in for layout parasitics that rule d takes from the extraction instead.

- R_eq, per edge. A 1 ps step on the far terminal charges (rise) or discharges (fall) 20 fF through the switch, with the gate held on. R_eq is the voltage across the switch over its current at the instant the load crosses VDD/2. The nMOS rise and the pMOS fall are degraded-level edges and are reported as well.
- Junction and overlap. Drain and source of one device are tied to a node that is ramped from 0 to VDD, with the gate at its off rail, and the capacitance is the charge drawn over the swing divided by VDD. Beside a device of the switch's geometry, one has 1 um2 more AD, one 2 um more PD and one twice the width. The width step holds the overlap of both sides, so cov is half of it per um.
- Channel. The width step is repeated with the gate at its on rail, and the difference per um2 of drawn channel is cox, so that a conducting switch adds cox * W * L / 2 to each node beside it. This is what the on bias adds over the whole swing, not the oxide capacitance, and it comes out at 2 to 3 fF/um2. Most of the gate-side charge of a node is in cov.
- cin_zd_inv_2, the input of zd_inv_2 on the same ramp, its output loaded by a second zd_inv_2.
- t_buf. A zd_inv_2 drives four transmission gates into a zd_inv_2 pair, whose output drives four more into a zd_inv_2. t_buf is the time from the chain end's 50 % crossing to the pair output's, named by the pair output's edge, and tbuf is the mean of the two edges.

The committed table below was written by `make switch-table`, and the `switch table` step of the clean-clone CI run of commit db23b90 rebuilt it byte for byte.

| figure | unit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---:|---:|---:|
| req_nmos_rise | kohm | 99.28 | 204 | 42.14 |
| req_nmos_fall | kohm | 2.371 | 3.953 | 1.606 |
| req_pmos_rise | kohm | 3.099 | 4.819 | 1.977 |
| req_pmos_fall | kohm | 100.3 | 217 | 39.47 |
| req_tg_rise | kohm | 2.998 | 4.702 | 1.881 |
| req_tg_fall | kohm | 2.31 | 3.874 | 1.538 |
| cj_area_nmos | fF/um2 | 0.8269 | 0.9557 | 0.7314 |
| cj_perimeter_nmos | fF/um | 0.02214 | 0.0257 | 0.01957 |
| cov_nmos | fF/um | 0.4689 | 0.4609 | 0.4749 |
| cox_nmos | fF/um2 | 2.575 | 2.138 | 3.085 |
| cj_area_pmos | fF/um2 | 0.7217 | 0.8424 | 0.6346 |
| cj_perimeter_pmos | fF/um | 0.02987 | 0.03152 | 0.02789 |
| cov_pmos | fF/um | 0.329 | 0.3267 | 0.3311 |
| cox_pmos | fF/um2 | 2.051 | 1.74 | 2.399 |
| cin_zd_inv_2 | fF | 6.05 | 5.813 | 6.3 |
| tbuf_rise | ps | 92.99 | 149.4 | 58.07 |
| tbuf_fall | ps | 73.23 | 120.8 | 47.87 |
| tbuf | ps | 83.11 | 135.1 | 52.97 |

`tests/test_switch.py` holds the table at tt against the decks of `tests/cases/switch/`. A node between two conducting transmission gates gets 0.679 fF of junction, 1.431 fF of overlap and 0.546 fF of half channels from the table, 2.656 fF in all, and an ngspice run of the same node ramped together with both far ends draws 2.591 fF over the swing (`node.sp`). The test holds the two within 25 %. The step response of one transmission gate into 50 fF (`step.sp`) gives t50 = 101.5 ps on the rise and 87.76 ps on the fall, and the single-pole formula t50 / (0.69 * 50 fF) gives 2.941 kohm and 2.544 kohm, against the table's 2.998 kohm and 2.310 kohm. The test holds each ratio between 0.6 and 1.6 and the edges in the same order, and the nMOS alone in the order of its degraded rise. A second netlist of the t_buf path (`pair.sp`), its crossings measured in Python, gives the table's t_buf on both edges. It is the same circuit, so it checks the measurement and the naming of the edges, not the circuit. cin_zd_inv_2 equals the characterised pin capacitance of zd_inv_2's A in `lib/zonedeck_typ_1p20V_25C.lib` (6.051 fF).

With a chain node of this table, m_opt = sqrt(t_buf / (0.345 * R_eq * C)) is 5.8 to 5.9 on both edges at every corner, so n_max is 8 everywhere. `tests/test_switch.py` holds round(m_opt) of the slow corner (6) within n_max at tt and ss and twice it (12) past n_max, as the dropped-buffer fault needs (design review DR8).

## Test cases

The netlists in `tests/cases/deck/rules/` are written in the form that `run_lvs.py` extracts, with their ports in `settings.toml` and the variants in `listed.toml`, `inverted.toml` and `declared.toml`. `tests/test_deck.py` runs each in both engines.

| case | what it holds | verdict |
|---|---|---|
| zd_case_a_ppass | one pMOS pass switch into an inverter | degraded 0 (a); the input floats at S = 1 (b) |
| zd_case_a_ntree | nMOS-only 4:1 select of two levels into an inverter | degraded 1 on the tree node (a); the inner nodes drive no gate and are not judged |
| zd_case_a_nport | nMOS-only 2:1 select whose tree node is the output port | degraded 1 on the port (a) |
| zd_case_a_npand | pass-transistor AND (B passed at A = 1, VSS at A = 0) into an inverter | degraded 1 (a) |
| zd_case_a_nand2 | static CMOS NAND2 into an inverter | clean |
| zd_case_einv | clocked inverter with an output port | Y floats (b); clean with Y listed under !EN; flagged with the listing inverted (EN) |
| zd_case_pass_float | one nMOS pass switch into an inverter | degraded 1 (a); the inverter input floats at S = 0 (b) |
| zd_case_tg_fight | two transmission gates on one select | contention and float (b); with the node listed, the contention stays |
| zd_case_restorer | nMOS-only select with a pMOS restorer | clean, with one cut net; with the restorer taken out, degraded 1 (a) |
| zd_case_tglatch | transmission-gate latch | clean, with one cut net |
| zd_case_c2mos_latch | latch of clocked inverters | clean |
| zd_case_tgmux2 | transmission-gate 2:1 select with its own inverter | clean |
| zd_case_tg_tied | zd_case_tgmux2 with one pMOS on the nMOS select | pairing (c), contention (b) and degraded 1 (a) |
| zd_case_tg_series | zd_case_tgmux2 with one gate drawn in series | series (c), degraded 1 and 0 (a) |
| zd_case_series_tapped, zd_case_series_port | the series gate with a third channel on its middle node, or the node a port | no series finding; contention or float (b), degraded levels (a) |
| zd_case_shared_select | 2:1 select on outside selects S and SN | pairing (c), contention (b) and degraded levels (a); clean with S and SN declared complementary |
| zd_case_onehot | 4:1 select on one-hot selects | float and contention (b); clean with S0 to S3 declared one-hot |

`tests/cases/deck_cases.py` generates select trees for the engine limits: a 4:1 tree with four spare inverters (10 free variables, enumerated) and an 8:1 tree (11, sent to z3, and undecided under a resource count of 50 or with the enumeration forced).

## Stated limits

| limit | value | reason |
|---|---|---|
| enumeration bound | 10 free variables | covers every slice, every kit cell and the column; the largest kit cell, sg13g2_sdfbbp_1, has 6 inputs and 2 cut nets |
| z3 resource count a query | 1,000,000 | the most that one query spent over the kit, the slices, the column and the 8:1 tree case was 4,419 (sg13g2_sdfbbp_1), so the limit leaves room for trees much wider than any slice |
| static current of a degraded level (rule a) | 0.67 nA per um of the receiver's pMOS width, at the DC operating point | between the largest leakage floor of sg13g2_inv_1 and zd_inv_2 (0.428 nA/um) and their smallest current behind an nMOS switch (1.05 nA/um), section Static-current threshold |
| Elmore agreement tolerance (rule d) | 0.2, locked in `signoff/zd_chains.limits.toml` | waits for the chain bench (`plan:deck:limits`) |

The resource figures come from the `most rlimit count of a query` field of the text report, in runs of `python -m zonedeck library --netlist build/deck/library/library_top_extracted.cir --engine z3` and `check --engine z3` on the slices (at most 1,407, zd_tgmux4_1), the column (897) and the case `zd_case_tree3_0` (1,350), with rule a, at commit c815d0d.

## Run time

In the clean-clone CI run of commit e0d19be, held to two cores, the library mode over sg13g2_stdcell took 17 s with its extraction (budget 3 minutes) and 3.5 s for the analysis of rules a, b and c alone (budget 10 s), up from 2.2 s at commit db23b90 because liberty-parser reads the kit's Liberty (see below). `make decks`, which extracts and judges the six slices one after another and runs the template deck beside it, took 45 s. These are the `kit deck`, `kit deck analysis` and `decks` lines of `build/ci_times.txt`.

| step | time | budget | from |
|---|---|---|---|
| passvoh bench at both corners, inside `signoff run signoff/zonedeck.toml` | 76 s | 2 minutes | `passvoh bench` line of `build/ci_times.txt`, CI run of e0d19be |
| `make switch-table` at three corners | 14 s | 3 minutes | `switch table` line, CI run of e0d19be |
| `make static-current`, two receivers at three conditions | 16 s | none of its own | `static current` line, CI run of e0d19be |
| rule-a current runs in pytest | 43.5 s (the agreement run of `tests/test_rule_a.py`) and 14.6 s (the threshold runs of `tests/test_static_current.py`) | 2 minutes | the set-up times of those tests in pytest's `--durations` list, CI run of e0d19be |

Three-state functions are read with liberty-parser, the Liberty reader of LibreCell, which lclayout already needs and which `pyproject.toml` pins. It is slower than the tokenizer that the deck carried before it. Importing the reader and reading the kit's typical Liberty once takes 3.4 s in a fresh process with liberty-parser (commit e0d19be) against 0.58 s with the former tokenizer at commit 7ebd8fa, each the median of five runs held to one core, the two sets run one after the other, of

    python -c "import sys, time; start = time.perf_counter(); from zonedeck.ports import read_liberty_three_state; read_liberty_three_state(sys.argv[1], 'sg13g2_ebufn_2'); print(time.perf_counter() - start)" $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

About 1 s of it is the import of sympy, which liberty-parser brings in, so the reader is imported only by a run that reads Liberty. A file is read once a process, so the library mode pays it once for all 80 cells.
