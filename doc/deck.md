# Pass-network deck

The pass-network deck judges what was drawn. It reads the netlist that the kit's KLayout LVS deck extracts from a GDS (`run_lvs.py --net_only --run_mode=deep`, each call in its own run folder), never the schematic. Every net is a node of a switch graph, and every MOS channel is an edge labelled with its kind, gate net, W and L. Supplies are VDD and VSS, and input ports are driven to full rails unless the cell's deck settings declare them otherwise.

Rules a (degraded level), b (floating node and contention) and c (transmission-gate pairing) are built. Rule d (chain length) is stated below but not built yet, and its rows stay in `signoff/pending` (`plan:deck:rule_d`, `plan:deck:limits` for its tolerance).

## Use

| command | judges |
|---|---|
| `python -m zonedeck check GDS [--cell NAME]` | one cell, extracted from the GDS into `build/deck/NAME/` (or `--run-dir`) |
| `python -m zonedeck check --netlist FILE --cell NAME` | one cell of a netlist already in the form that `run_lvs.py` writes |
| `python -m zonedeck library [GDS]` | every cell of a library (sg13g2_stdcell by default) in one extraction |
| `python -m zonedeck library --netlist FILE` | every cell of a library netlist already extracted |

`--report PREFIX` writes `PREFIX.txt`, `PREFIX.json` and `PREFIX.lyrdb`. The text report has one line a cell with its verdict, engine, free variables, cut nets, declarations, floating stack nets and non-switch devices, then one line a finding (rule, cell, net, devices, vector). The marker database puts a box on every device of a finding, at the position that the extraction gives (`--spice_comments`), so the findings can be browsed over the layout in KLayout. `--corner` is taken for rule d and has no effect on rules a, b and c.

| exit status | meaning |
|---|---|
| 0 | every cell decided, no finding |
| 1 | every cell decided, some findings |
| 2 | bad input: a missing file, an unreadable netlist, a netlist whose circuit is not the cell asked for, an unknown device, a pin with no net of its name, bad deck settings |
| 3 | undecided: a vector with no consistent state, a z3 query that returns unknown within its resource count, or the enumeration engine asked for more than its bound |

Circuit names are compared without case, because the reader returns them in upper case. Diodes (dantenna, dpantenna) and taps (ntap1, ptap1) are known non-switch devices and are named in the cell's report line. Any other device that is not an sg13_lv or sg13_hv MOS is unknown.

`make decks` runs the template deck and this deck over every slice and prints both verdicts on one line a slice, and `make deck-NAME` runs this deck on one slice. `make kit-deck` runs the library mode over sg13g2_stdcell into `build/deck/library/`.

## Ports and deck settings

Port directions come from LEF (the project's `lef/NAME.lef`, or the kit's LEF for kit cells) and three-state functions from Liberty (`lib/zonedeck_typ_1p20V_25C.lib`, or the kit's typical Liberty), matched to nets by name. `--no-liberty` says that a cell has no Liberty view (the column), so none of its pins is three-state. The deck settings file (`zonedeck/settings.toml`, or `--settings FILE`) holds a table per cell with these keys:

| key | meaning |
|---|---|
| inputs, outputs, inouts | port lists in place of the LEF's directions (used by the test cases) |
| three_state | pin = Liberty function under which the pin is high-impedance, added to the Liberty file's |
| complementary | pairs of input ports that are always at opposite levels |
| one_hot | groups of input ports of which exactly one is high |
| unconnected | pins that connect no device, so the extraction has no net for them |

Both engines judge only the vectors that meet every declaration, and the report prints the declarations it used. Without a declaration every input is free. An inout is driven like an input. A declared or listed pin that has no net of its name is bad input. zd_col16's settings list its six pass-through predecode lines as unconnected.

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

Rule a is held against the static current of the inverter that reads the net. A degraded level is one at which that current, at the DC operating point, is above 0.75 nA. This is the project's one threshold for it, and it lies between the kit inverter's leakage at full input levels and its current with its input passed by one nMOS switch. The bench is `benches/passvoh.sp` with the kit's schematic netlist of sg13g2_inv_1, run at three conditions by `make static-current` (`python -m char.static_current`). The table is that command's output at commit c815d0d. Each operating point is taken with gmin 1e-12 S, stated in the deck, and the 10 ns value is read after the pass input's 50 % crossing. The leakage floor is the larger supply current of the two full input levels.

| condition | floor, A = 1 (nA) | floor, A = 0 (nA) | behind the switch, DC (nA) | behind the switch, 10 ns (nA) | input, DC (mV) | input, 10 ns (mV) |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 25 C | 0.0451 | 0.0339 | 2.48 | 529 | 1044.9 | 837.9 |
| ss, 1.20 V, 125 C | 0.480 | 0.134 | 2.07 | 444 | 1118.9 | 862.1 |
| ss, 1.08 V, 125 C | 0.436 | 0.123 | 1.17 | 341 | 1023.3 | 750.5 |

The largest floor is 0.48 nA (ss, 1.20 V, 125 C) and the smallest degraded DC current is 1.17 nA (ss, 1.08 V, 125 C), and the threshold is their geometric mean to two digits. In DC the passed node creeps up to within 57 to 155 mV of VDD, so the DC current is a few nA where the 10 ns value is hundreds. The command fails, and so does `tests/test_static_current.py`, when a floor reaches the threshold or a degraded DC current falls to it. The floors with the input at VSS agree with the kit's Liberty leakage of sg13g2_inv_1 for that state (36.3 pA at tt and 125 pA at ss, 1.08 V) within 7 %, which the same test holds.

## Rule a against static current

`tests/test_rule_a.py` runs the deck and a case bench over the rule-a cases of `tests/cases/deck/rule_a.toml`, five drawn to be flagged and five drawn to be clean. The case bench (`char.static_current.case_currents`) writes the case's channels as sg13_lv devices, moves the pMOS of every inverter that reads an inner net onto its own supply, and hangs an sg13g2_inv_1 on every output port. It then takes every input vector at the DC operating point and, for the 10 ns value, steps every input from its complement at 1 ns. A (case, condition) agrees when the largest DC receiver current is above the threshold exactly where rule a flags the case. Vectors in which the deck leaves the receiver's input at Z, or at X behind a Z, are left out, because that current is rule b's float and not a degraded level.

The test prints a line for each (case, condition), and in the clean-clone CI run of commit db23b90 29 of the 30 (case, condition) pairs agree (97 %, against a target of 90 %). With the floating vectors counted, 26 agree. The one miss stays in the table as a listed row:

| case | condition | rule a | largest DC current | why |
|---|---|---|---|---|
| zd_case_c2mos_latch | ss, 1.08 V, 125 C | clean | 6.1 uA | in hold (D = 0, CLK = 0) the operating point is the latch's metastable point, with M at 0.55 V and QB at 0.53 V; 10 ns after the step both inverters are at their leakage |

The flagged cases draw 1.04 nA (zd_case_a_ppass at tt) to 39 nA (zd_case_a_ntree at ss, 1.20 V) at their worst vector, and the clean ones at most 0.48 nA outside the miss. `tests/test_rule_a.py` also holds each case to the verdict that it was drawn for, and both engines give the same rule-a findings on each in `tests/test_deck.py`.

## Pass level beside the calculator

The passvoh bench of `signoff/zonedeck.toml` drives the kit's sg13g2_inv_1 through one sg13_lv_nmos switch (W 0.74 um, L 0.13 um) whose gate and drain are at VDD. It reads the level at the inverter's input at the DC operating point and 10 ns after the drain steps from 0 to VDD in 50 ps. The same device with its gate tied to its drain gives the constant-current threshold (100 nA W/L) for VSB from 0 to 1.0 V in 0.1 V steps. The post script `char/passvoh.py` fits VT0, gamma and 2PhiF to those eleven points by least squares and evaluates `zonedeck.calc.pass_voh` at the corner's VDD. The figures are from the `signoff run signoff/zonedeck.toml` of the clean-clone CI run of commit db23b90 (`build/signoff/zonedeck/spec/passvoh/` of that run), on signoff's extraction of sg13g2_inv_1.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| VT0 (mV) | 415.9 | 404.4 |
| gamma (V^0.5) | 0.194 | 0.187 |
| 2PhiF (mV) | 674 | 553 |
| fit error (mV rms) | 0.008 | 0.014 |
| level at the DC operating point (mV) | 1046.2 | 1025.0 |
| level 10 ns after the step (mV) | 842.2 | 755.1 |
| pass_voh of the fitted threshold (mV) | 714.8 | 612.7 |
| gap, simulated less calculated (mV) | 127.4 | 142.5 |
| subthreshold creep estimate of the gap (mV) | 124 | 138 |

The calculator gives the level at which the switch current has fallen to the threshold criterion, where the switch still carries 569 nA, so the node goes on charging in subthreshold. After a time t it has risen by about n vT ln(1 + t I_crit / (C n vT)) / (1 + dVT/dVSB). With n vT from the switch's own slope below I_crit (33.8 mV at tt, 39.6 mV at ss), C from a 1 MHz AC analysis of the node over the creep (3.2 fF and 3.35 fF) and dVT/dVSB from the fit (0.082 and 0.087), this gives 124 mV and 138 mV, within 5 mV of the simulated gap at both corners. These inputs came from scratch ngspice runs that are not committed.

The row pass_level_gap holds the gap between 0 and 200 mV. A negative gap means a swapped edge or sense, and one above 200 mV a fit or calculator that no longer describes the switch. signoff binds no row to a bench that holds only kit cells, so the row is a stretch row that is printed at every run, and `tests/test_static_current.py` holds the same bound at both corners on the kit's schematic netlist (`plan:spec:pass_level_gap` in `signoff/pending`).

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
| static current of a degraded level (rule a) | 0.75 nA at the DC operating point | between the largest leakage floor of sg13g2_inv_1 (0.48 nA) and its smallest current behind an nMOS switch (1.17 nA), section Static-current threshold |
| Elmore agreement tolerance (rule d) | 0.2, locked in `signoff/zd_chains.limits.toml` | waits for the chain bench (`plan:deck:limits`) |

The resource figures come from the `most rlimit count of a query` field of the text report, in runs of `python -m zonedeck library --netlist build/deck/library/library_top_extracted.cir --engine z3` and `check --engine z3` on the slices (at most 1,407, zd_tgmux4_1), the column (897) and the case `zd_case_tree3_0` (1,350), with rule a, at commit c815d0d.

## Run time

In the clean-clone CI run of commit db23b90, held to two cores, the library mode over sg13g2_stdcell took 19 s with its extraction (budget 3 minutes) and 2.2 s for the analysis of rules a, b and c alone (budget 10 s). `make decks`, which extracts and judges the six slices one after another and runs the template deck beside it, took 53 s. These are the `kit deck`, `kit deck analysis` and `decks` lines of `build/ci_times.txt`.

| step | time | budget | from |
|---|---|---|---|
| passvoh bench at both corners, inside `signoff run signoff/zonedeck.toml` | 46 s | 2 minutes | `passvoh bench` line of `build/ci_times.txt`, CI run of db23b90 |
| `make switch-table` at three corners | 8 s | 3 minutes | `switch table` line, CI run of db23b90 |
| `make static-current` at three conditions | 13.4 s | none of its own | `time taskset -c 0,1 make static-current` at c815d0d |
| rule-a current runs in pytest | 30.6 s (`tests/test_rule_a.py`) and 16.0 s (`tests/test_static_current.py`) | 2 minutes | `time taskset -c 0,1 python -m pytest -q` on each file at c815d0d |
