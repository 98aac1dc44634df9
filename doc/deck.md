# Pass-network deck

The pass-network deck judges what was drawn. It reads the netlist that the kit's KLayout LVS deck extracts from a GDS (`run_lvs.py --net_only --run_mode=deep`, each call in its own run folder), never the schematic. Every net is a node of a switch graph, and every MOS channel is an edge labelled with its kind, gate net, W and L. Supplies are VDD and VSS, and input ports are driven to full rails unless the cell's deck settings declare them otherwise.

Rules b (floating node and contention) and c (transmission-gate pairing) are built. Rules a (degraded level) and d (chain length) are stated below but not built yet, and their rows stay in `signoff/pending` (`plan:deck:rule_a`, `plan:deck:rule_d`, `plan:deck:limits`).

## Use

| command | judges |
|---|---|
| `python -m zonedeck check GDS [--cell NAME]` | one cell, extracted from the GDS into `build/deck/NAME/` (or `--run-dir`) |
| `python -m zonedeck check --netlist FILE --cell NAME` | one cell of a netlist already in the form that `run_lvs.py` writes |
| `python -m zonedeck library [GDS]` | every cell of a library (sg13g2_stdcell by default) in one extraction |
| `python -m zonedeck library --netlist FILE` | every cell of a library netlist already extracted |

`--report PREFIX` writes `PREFIX.txt`, `PREFIX.json` and `PREFIX.lyrdb`. The text report has one line a cell with its verdict, engine, free variables, cut nets, declarations, floating stack nets and non-switch devices, then one line a finding (rule, cell, net, devices, vector). The marker database puts a box on every device of a finding, at the position that the extraction gives (`--spice_comments`), so the findings can be browsed over the layout in KLayout. `--corner` is taken for rule d and has no effect on rules b and c.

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

Rule b's three-state listing is taken from Liberty's `three_state` function of the pin, so a float is accepted only in the vectors where the driver is disabled. A float while the enable is asserted is a finding, and a listing never clears contention. Series stack nodes of static CMOS (nets that drive no gate and are no port) float by design, and they are reported as a count a cell, not as findings.

The series form of rule c is narrower than a plain reading of "an nMOS and a pMOS in series with complementary gates". That reading matches every clocked inverter, whose output is the node between its clocked pMOS and nMOS. Over sg13g2_stdcell it matches 17 cells (every latch, flip-flop and clock gate, and sg13g2_mux4_1), and the condition on the middle node clears all of them (`doc/kit_findings.md`).

Rule d computes, for each chain and each corner, the chain's own Elmore delay t = 0.69 * sum over nodes k of C_k * (R_1 + ... + R_k), with the node capacitances of that chain. From it the chain's R_eq C follows as t / (0.345 * n * (n + 1)), then m_opt = sqrt(t_buf / (0.345 * R_eq * C)) and n_max = floor(1.5 * m_opt). A heavily loaded chain therefore gets a shorter limit than a lightly loaded chain of the same count. The formulas are in `zonedeck/calc.py`, whose tests reproduce the worked examples of the reference "Pass-transistor logic and transmission gates" (sections "Levels passed by nMOS and pMOS", "Transmission gate" and "Delay of a pass-transistor chain").

## Test cases

The netlists in `tests/cases/deck/rules/` are written in the form that `run_lvs.py` extracts, with their ports in `settings.toml` and the variants in `listed.toml`, `inverted.toml` and `declared.toml`. `tests/test_deck.py` runs each in both engines.

| case | what it holds | verdict |
|---|---|---|
| zd_case_einv | clocked inverter with an output port | Y floats (b); clean with Y listed under !EN; flagged with the listing inverted (EN) |
| zd_case_pass_float | one nMOS pass switch into an inverter | the inverter input floats (b) |
| zd_case_tg_fight | two transmission gates on one select | contention and float (b); with the node listed, the contention stays |
| zd_case_restorer | nMOS-only select with a pMOS restorer | clean, with one cut net |
| zd_case_tglatch | transmission-gate latch | clean, with one cut net |
| zd_case_c2mos_latch | latch of clocked inverters | clean |
| zd_case_tgmux2 | transmission-gate 2:1 select with its own inverter | clean |
| zd_case_tg_tied | zd_case_tgmux2 with one pMOS on the nMOS select | pairing (c) and contention (b) |
| zd_case_tg_series | zd_case_tgmux2 with one gate drawn in series | series (c) |
| zd_case_series_tapped, zd_case_series_port | the series gate with a third channel on its middle node, or the node a port | no series finding; contention or float (b) |
| zd_case_shared_select | 2:1 select on outside selects S and SN | pairing (c) and contention (b); clean with S and SN declared complementary |
| zd_case_onehot | 4:1 select on one-hot selects | float and contention (b); clean with S0 to S3 declared one-hot |

`tests/cases/deck_cases.py` generates select trees for the engine limits: a 4:1 tree with four spare inverters (10 free variables, enumerated) and an 8:1 tree (11, sent to z3, and undecided under a resource count of 50 or with the enumeration forced).

## Stated limits

| limit | value | reason |
|---|---|---|
| enumeration bound | 10 free variables | covers every slice, every kit cell and the column; the largest kit cell, sg13g2_sdfbbp_1, has 6 inputs and 2 cut nets |
| z3 resource count a query | 1,000,000 | the most that one query spent over the kit, the slices, the column and the 8:1 tree case was 4,395 (sg13g2_sdfbbp_1), so the limit leaves room for trees much wider than any slice |
| static current of a degraded level (rule a) | not stated yet | waits for the restorer bench (`plan:deck:limits`) |
| Elmore agreement tolerance (rule d) | 0.2, locked in `signoff/zd_chains.limits.toml` | waits for the chain bench (`plan:deck:limits`) |

The resource figures come from the `most rlimit count of a query` field of the text report, in runs of `python -m zonedeck library --netlist build/deck/library/library_top_extracted.cir --engine z3` and `check --engine z3` on the slices (at most 1,225, zd_tgmux4_1), the column (649) and the case `zd_case_tree3_0` (1,145), at commit 45a8567.

## Run time

In the clean-clone CI run of commit 45a8567, held to two cores, the library mode over sg13g2_stdcell took 19 s with its extraction (budget 3 minutes) and 1.6 s for the analysis alone (budget 10 s). `make decks`, which extracts and judges the six slices one after another and runs the template deck beside it, took 57 s. These are the `kit deck`, `kit deck analysis` and `decks` lines of `build/ci_times.txt`.
