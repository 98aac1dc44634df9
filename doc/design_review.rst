Design review
=============

The plan was reviewed once before any design work, and the findings below carry the review's IDs (DR1 to DR11). A second review of the plan added the cases S1 to S6, a review of the changes for the central set, the block, the column and the deck core added DR12 to DR16, a review of the changes for the tree select, rules a and d and the dense block added DR17 to DR21, and a review of the changes for the deck repairs and the rest of the set added DR22 to DR28. Each row gives the failing case, its severity, the fix that the plan takes, and the test or run that covers it. Where the part is not built yet, the row names its line in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A loop cut with both values and one strength reports the clean zd_npmux4_1 (S1 = S0 = 0, A0 = 0, restorer gate assumed 0) as contention, so the restorer fault has no passing copy. sg13g2_sighold and the tie cells give the same false finding.
     - blocks
     - Two channel strengths, with restorers, keepers and diode-connected devices weak. Only strong against strong is contention, and a cut value counts only where the loop reproduces it.
     - ``zonedeck/switchgraph.py`` marks keepers, restorers and diode-connected devices weak, and ``zonedeck/switchlevel.py`` keeps a cut value only where the loop gives it back. ``tests/test_deck.py``: the case ``zd_case_restorer`` (an nMOS-only select with a pMOS restorer) is clean in both engines, its restorer is the only weak device, and with S = 0 and A0 = 0 only the state with the tree node at 0 and no contention is kept; sg13g2_sighold, sg13g2_tiehi and sg13g2_tielo are clean in the library run; ``zd_case_tg_fight`` (two selected transmission gates at opposite levels) gives contention.
   * - DR2
     - Rule d's node capacitance leaves out the switches' own gate capacitance, so the Elmore estimate is about 4 times low and m_opt about 2 times high.
     - wrong result
     - Node C adds the overlap of every channel and half the channel capacitance of each conducting switch, fitted by the switch bench.
     - The switch bench measures the overlap of every channel (cov) and what the on bias adds over the swing (cox, half of it on each side of a conducting switch) at every corner of the chain lock, into ``zonedeck/data/switch.csv`` (``doc/deck.md``, section Switch table). ``tests/test_switch.py`` holds a node between two conducting transmission gates, 2.656 fF from the table, against an ngspice charge-over-swing run of that node (2.591 fF at tt) within 25 %. The chain agreement run waits for the chain cases: ``plan:bench:chain``, ``plan:deck:rule_d``.
   * - DR3
     - One exit code for findings, undecided proofs and bad input stops ``make check`` on the kit library's expected findings, or lets an undecided proof pass.
     - blocks
     - Exit 0 clean, 1 findings, 2 bad input, 3 undecided or limit hit. Kit findings are held against a committed list.
     - ``python -m zonedeck`` exits 0, 1, 2 or 3. ``tests/test_deck.py`` has a case for each: clean and flagging rule cases, a missing, a garbled, a wrong-circuit and an unknown-device netlist, a missing GDS and a pin with no net (2), and an 8:1 tree under a resource count too small for it and past the enumeration bound (3). The kit's findings are held against ``tests/cases/kit_findings.expected`` (``doc/kit_findings.md``). The template deck keeps 0, 1 and 2 apart, and ``tests/test_template.py`` covers each code and a garbled and a missing GDS.
   * - DR4
     - The column as a cell of the library configuration gets logic, liberty and arcs checks it cannot have, and 16 rows of arcs do not fit the budget.
     - blocks
     - The column has its own configuration of kind analog with a decode bench.
     - ``signoff run signoff/zd_col16.toml`` in ``make check``: kind analog with drc, lvs, pex, a CLASS BLOCK LEF and the decode bench at three corners, and no Liberty. It passed whole on commit 87b0be8 (``doc/column.md``).
   * - DR5
     - lclayout's single gate grid cannot meet the 0.51 um contacted pitch on the 0.48 um template, so a NAND4 comes out 4.80 um wide.
     - costly
     - An area bar per slice (the kit cell plus one site), judged by signoff's goals. A slice that misses it with lclayout is drawn by a klayout.db script at the kit's pitch, and ``doc/layout_paths.md`` records lclayout's result.
     - ``signoff run`` goals for zd_inv_2 and zd_nand4_1; ``make paths``, in which ``signoff run --only drc,lvs`` judges lclayout's layouts under a configuration of their own (``tests/test_paths.py`` reads its report: a DRC count, an LVS result, garbled reports). The template deck does not repeat the area bar, because signoff judges it.
   * - DR6
     - 7 x 7 tables at two corners with one ngspice process a point do not fit the budget.
     - blocks
     - 5 x 5 tables on a subset of the kit's index values, one ngspice process a (arc, edge), side states compared at one load in each slew row.
     - ``char/``: tables on positions 1, 2, 4, 6 and 7 of the kit's seven index values. An (arc, edge) with one side state is one ngspice process stepping all 25 points. One with several runs every state at every slew at the middle load in one process and sweeps each slew row with that row's slowest state in a second (``tests/test_char.py`` picks each row's slowest state in either order), and ``make side-states`` holds the select arcs to every state at the two slowest slews (row F1). Comparing every state at every grid point instead (``python -m char zd_tgmux4_1 zd_aoi22_1 --jobs 8`` on commit e3744bd) took 2,227 CPU-seconds for those two cells at both corners, against 696 for the row choice (the same two cells with ``--jobs 6`` on commit 0303544). Its delays lie within 1.6 ps of the row choice's (zd_aoi22_1, B2 to Y fall at 2.5074 ns and 1 fF), and within 0.3 ps for zd_tgmux4_1. Where two states lie within a picosecond of each other in delay, their transitions can still differ: zd_aoi22_1's B1 to Y fall transition at 2.5074 ns and 1 fF is 319.5 ps from the row's state and 264.9 ps from the point's. The ``characterise`` line of ``build/ci_times.txt`` gives the wall time of the six central slices at both corners: 409 s with two workers in the clean-clone CI run of commit de2f244, against 327 s in that of commit 340c91c, before the side states were compared in every row, and ``make side-states`` took 247 s more. By the CPU-seconds above, zd_tgmux4_1 and zd_aoi22_1 make about 350 s of it. The four slices still to come (zd_oai22_1, zd_nand3_1, zd_npmux4_1, zd_predec8_1) are, by their inputs, devices and side states, about one more mux and two more four-input gates, so all ten slices are estimated at about 13 min on 2 cores, a minute over the 12-minute budget. The figure is measured again when they land, and the plan changes there if it misses.
   * - DR7
     - One run_lvs.py per kit cell costs 84 start-ups, and without --run_dir two workers share one output file.
     - costly
     - One extraction of a generated top cell holding all kit cells, an own --run_dir per call, and a netlist of the wrong circuit refused.
     - ``python -m zonedeck library`` places every sg13g2_stdcell cell apart in a generated top cell and extracts it in one run of run_lvs.py, each call with its own ``--run_dir`` and its exit status checked. ``make kit-deck`` is CI's step for it, and ``build/ci_times.txt`` gives its wall time (``kit deck``) and the analysis alone (``kit deck analysis``): 17 s and 3.5 s (rules a, b and c) in the clean-clone CI run of commit e0d19be on two cores. ``tests/test_deck.py`` refuses a netlist whose circuit is not the cell asked for (exit 2). ``make paths`` no longer calls run_drc.py or run_lvs.py: signoff judges lclayout's layouts.
   * - DR8
     - n_max = floor(2 m_opt) puts the dropped-buffer segment on the limit, so the chain fault escapes for about half of all m_opt.
     - wrong result
     - n_max = floor(1.5 m_opt) at each corner, chain16 buffered every round(m_opt) of the slower corner.
     - ``tests/test_switch.py`` reads ``zonedeck/data/switch.csv`` and holds round(m_opt) of the slow corner (6, for a chain node of the table on either edge) within n_max (8) at tt and ss, and twice it past n_max. The rule d cases at n_max and n_max + 1 wait for the rule: ``plan:deck:rule_d``, ``plan:fault:chain16_buffer_dropped``.
   * - DR9
     - A degraded node's static current depends on what holds it down, so a bench with the unselected inputs high reports leakage for a flagged case.
     - wrong result
     - The figure is the DC operating point with the selected input high and every unselected input low, gmin stated, with the 10 ns transient value beside it.
     - The threshold of rule a is defined this way (``doc/deck.md``, section Static-current threshold): ``make static-current`` measures sg13g2_inv_1 and zd_inv_2 at the DC operating point with gmin 1e-12 S and 10 ns after the step, at tt 1.2 V, ss 1.2 V and ss 1.08 V, and ``tests/test_static_current.py`` holds 0.67 nA per um of receiver pMOS width between the largest floor and the smallest degraded DC current of both. The rule-a agreement run (``tests/test_rule_a.py``) takes every vector of each case, selected inputs high and unselected ones low among them, at the same operating point. The restorer bench waits for zd_npmux4_1: ``plan:bench:restorer``.
   * - DR10
     - Pins at 0.24 + k 0.48 um miss the tech LEF's Metal2 tracks, and slice Metal2 near the rails clashes with the power grid's 2.2 x 0.44 um Metal2 pads (Mn.e).
     - blocks
     - Pins at k 0.48 um with 1 <= k <= n - 1, and no Metal2 within 0.46 um of a rail centre line.
     - ``zonedeck/template.py`` with the cases ``pin_off_track`` (5 nm off), ``m2_near_vss`` and ``m2_near_vdd`` (0.455 um from the rail centre) and ``pin_track_zero`` and ``pin_track_n`` in ``tests/test_template.py``. The routed block's DRC is signoff's routed check (DR13).
   * - DR11
     - An enumeration bound of 6 sends zd_npmux4_1 to z3 alone, so the two engines are never compared on the only slice with a restorer loop.
     - wrong result
     - Bound 10, with z3 run on every slice and kit cell as well.
     - Bound 10 in ``zonedeck/switchlevel.py``. ``tests/test_deck.py`` holds both engines to the same findings, stack-node counts and decisions on every slice, on all 80 kit cells with devices and on every rule case, has z3 decide zd_col16 from its extracted layout, and sends a 10-variable case to enumeration and an 11-variable case to z3. No slice has a restorer loop yet (zd_npmux4_1 is not built); the restorer case ``zd_case_restorer`` and the kit's latches and flip-flops (up to 8 free variables with 2 cut nets) are judged by both.

Second review
-------------

These cases were found by reading the plan. Every one of them held for the plan as written, and each fix is now part of the description of the part it touches (``doc/deck.md`` for the deck, ``doc/column.md`` for the column and ``doc/datasheet.md`` for the select arcs). None of these parts is built yet, so no simulation was run for any of them. For S6 the case's arithmetic was worked again as a hand calculation, and it holds.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - ID
     - failing case
     - fix
     - covered by
   * - S1
     - Rule a looks only at nets that drive a gate. An nMOS-only select whose tree node is the output port itself leaves the cell at VDD - VT and the deck exits 0.
     - Rule a also judges output ports. A test case in ``tests/cases`` holds such a select.
     - Rule a judges gate nets and output ports (``zonedeck/rules.py``). ``tests/test_deck.py``: ``zd_case_a_nport``, an nMOS-only 2:1 select whose tree node is the output port X, gives a.high on X in both engines, and ``tests/test_rule_a.py`` measures an sg13g2_inv_1 on that port at 4.9 nA to 16 nA at the DC operating point.
   * - S2
     - The column bench drives only the 16 addresses of one segment, so a row wired to the wrong line of a group that stays high throughout passes LVS and the bench.
     - For each row, each predecode group is moved to another line and back. The expected word lines come from the address, and those edges count in the slowest rise.
     - ``char/decode.py``: after the access sweep, each row's address and every group moved to the next line and back, the expected word line taken from the address that the lines spell. ``tests/test_decode.py`` checks that every row gets every move and that moves of C and D select no row of the segment. The fault ``col16_wrong_line`` (row 11 on the wrong line of group D) is caught by spec:wrong_wordlines in ``signoff run signoff/zd_col16.toml``.
   * - S3
     - Listing a net as three-state clears its float in every vector, also where its enable is asserted, and can hide contention on it.
     - The listing carries the three_state condition from Liberty. A float is accepted only where that condition holds, and contention is never cleared.
     - Rule b takes the ``three_state`` function from Liberty (or the deck settings) and accepts a float only in the vectors where it holds. ``tests/test_deck.py``: ``zd_case_einv`` is clean with Y listed under !EN, flagged with the listing inverted (EN) and flagged unlisted; ``zd_case_tg_fight`` with its node listed still gives the contention.
   * - S4
     - Select-to-output arcs of both tree selects are measured with ideal sources on the data pins, so the data driver's resistance (about 22 ps for 4 kohm and 8 fF) is never in the Liberty.
     - Select arcs hold the data pins through the weakest driver the datasheet allows, and the datasheet states it. Where signoff's arcs check cannot do the same, a row starting with 'tool:' stays open.
     - zd_tgmux4_1: its Liberty keeps the select arcs as signoff's arcs check re-simulates them (ideal sources), and ``python -m char.select_driver`` gives the extra delay with every data pin held by sg13g2_inv_1 at the middle grid point at both corners, in ``doc/datasheet.md``. In the run that ``doc/datasheet.md`` names, the extra is 10.8 ps to 48.3 ps, within 0.68 to 1.09 times ln 2 R_drive C_node, and ``tests/test_select_driver.py`` holds it within 0.6 to 1.6 times the estimate. The 'tool:' row and zd_npmux4_1's bench are ``plan:characterisation:select_driver``.
   * - S5
     - The deck cannot be told that select ports are complementary or one-hot, so correct shared-select cells fail rule c and rule b at the users.
     - Deck settings declare complementary and one-hot input ports. Both engines judge only vectors that meet the declarations, and the report prints them.
     - Deck settings declare complementary pairs and one-hot groups, both engines judge only the vectors that meet them, and the report prints them. ``tests/test_deck.py``: ``zd_case_shared_select`` (S and SN from outside) is flagged by rule c without a declaration and clean with S and SN declared complementary, and ``zd_case_onehot`` is flagged by rule b without a declaration and clean with S0 to S3 declared one-hot.
   * - S6
     - Rule d judges a fixed switch count per corner. Five switches with four times the node capacitance (RC = 40 ps, t_buf = 50 ps) give m_opt = 1.9 and a limit of 2, yet 5 <= 5 passes. As a hand calculation, the unbuffered chain takes 0.69 x 40 x 15 = 414 ps against 193 + 100 = 293 ps split 2-2-1.
     - For each chain and corner, m_opt comes from that chain's own Elmore sum, with R_eq C = t / (0.345 n (n + 1)).
     - Not built yet: ``plan:deck:rule_d``.

Review of the changes for the central set
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - The column's energy per access as a spec row with no bound stops ``signoff validate``, so ``signoff run`` on the column fails.
     - blocks
     - The energy row has stretch = true and its unit. The column's corners and wrong_wordlines max 0 are in the locked ``signoff/zd_col16.limits.toml``, and the Makefile validates the column's configuration before the bench.
     - ``make column`` runs ``signoff validate signoff/zd_col16.toml`` after the generator, and ``make check`` runs it ahead of the column's signoff run. The energy row has stretch = true and unit fJ, and lock passes for zd_col16 in ``signoff run signoff/zd_col16.toml``.
   * - DR13
     - The platform's track file misses our Metal2 pin grid, the flow removes or swaps zd_buf_2 and other slices, and its fill cells include decaps.
     - blocks
     - Our own track file with the tech LEF's pitches, dont_touch on every zonedeck instance before floorplan, fill cells only, and Makefile checks of the tracks and of every row slice in the routed netlist.
     - ``make block`` (``block/block.mk``): ``block/tracks.tcl`` is MAKE_TRACKS, ``block/dont_touch.tcl`` is PRE_FLOORPLAN_TCL and joins the slices' rails before the flag (global connection skips dont_touch instances), FILL_CELLS is sg13g2_fill_1 and sg13g2_fill_2. The target then reads the tracks back from ``2_floorplan.odb`` and counts every row slice in ``6_final.v`` with ``python -m layout.block_check``, whose cases are in ``tests/test_block_check.py``. signoff's routed check (DRC and LVS of ``6_final.gds``) passes in ``signoff run signoff/zonedeck.toml``.
   * - DR14
     - In the library extraction every kit circuit has VSS as its only pin and upper-case names, so rule b floods every kit cell.
     - wrong result
     - Flatten inside each cell's own circuit, take ports, directions and three-state pins by net name from the kit's LEF and Liberty, compare names without case.
     - ``zonedeck/netlist.py`` flattens inside each cell's circuit only and compares circuit names without case, and the library mode takes ports, directions and three-state pins by net name from the kit's LEF and Liberty, exiting 2 when a listed pin has no net. ``tests/test_deck.py`` holds sg13g2_inv_1 and sg13g2_ebufn_2 to the same findings, free variables and stack-node counts in library mode as in single-cell mode, and ``tests/test_netlist.py`` covers the flattening and the case of names.
   * - DR15
     - Rule c's series form matches every clocked inverter, which 17 kit cells have.
     - wrong result
     - The series form is flagged only where the middle node carries exactly those two channels, drives no gate and is no port.
     - ``zonedeck/rules.py``. The clocked-inverter latch case ``zd_case_c2mos_latch`` and the transmission-gate latch ``zd_case_tglatch`` are clean, ``zd_case_tg_series`` is flagged, and the fault ``tg_series`` (zd_tgmux4_1's n01 gate drawn in series, its middle node with two channels) is caught in ``signoff run signoff/zonedeck.toml``. Over sg13g2_stdcell the plain series form matches 17 cells and the narrowed one none (``doc/kit_findings.md``).
   * - DR16
     - Short pins alone cannot bring the input capacitance within 5 % of the kit cell's, and the pins cannot move apart at the kit's width.
     - costly
     - Short pins staggered in y, one staggered pin measured before the rest are redrawn, and a miss kept on the pending list with its figures.
     - One staggered pin was measured first (zd_inv_2's A at 1.11 um to 1.83 um, Y at 1.95 um to 2.67 um): 6.05 fF against sg13g2_inv_2's 5.98 fF at typical, from 6.65 fF with full-height pins. The same-bench pin capacitance of all six central slices beside their kit cells is in ``doc/datasheet.md``, from the run it names. The goal is one-sided, and only zd_tgmux4_1's data pins, which drive pass-gate channels, lie more than 5 % above the kit cell's: ``plan:pins:zd_tgmux4_1:capacitance``.

Review of the changes for the tree select, rules a and d, and the dense block
-----------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR17
     - The chain lock has three corners but the switch table only tt and ss, so the estimates at ff come out 27 % to 47 % high and no chain agrees there.
     - blocks
     - The switch bench runs at every corner of the chain lock, and ``zonedeck/data/switch.csv`` has a row set for each.
     - ``make switch-table`` runs the switch bench at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, read from ``signoff/zd_chains.limits.toml``, and ``tests/test_switch.py`` holds that ``zonedeck/data/switch.csv`` has a row set for every corner of that file. The chain bench at ff waits for the chain cases: ``plan:bench:chain``.
   * - DR18
     - R_eq from one switch's step response, the single-pole factor 0.69 and t_buf of a sharp-edged buffer make a 16-stage rise 22 % fast at tt and 24 % at ss, outside the locked 20 % tolerance.
     - blocks
     - R_eq per edge at mid-swing, the driver's resistance as the first term of the sum, t_buf of a buffer fed by a chain end, and six chains a corner.
     - Not built yet: ``plan:bench:chain``, ``plan:deck:rule_d``.
   * - DR19
     - A pass-VOH bench of a bare sg13_lv_nmos instantiates none of the configuration's cells, and signoff stops with an error.
     - blocks
     - The pass switch drives a receiver inverter, which also gives rule a's static current in the same run. The receiver is zd_inv_2, a cell of the configuration, so that the row binds.
     - ``benches/passvoh.sp`` drives zd_inv_2, a cell of the library's configuration, through the switch and runs at tt and ss in ``signoff run signoff/zonedeck.toml`` (``doc/deck.md``, section Pass level beside the calculator). Its row pass_level_gap names the cell and binds, and the same run gives the static current of the receiver. An earlier form drove sg13g2_inv_1, to which signoff binds no row.
   * - DR20
     - The floorplan hook stops when no zd_ instance exists, so the kit twin of the block cannot run, and without dont_touch the flow strips the twin's buffers and resizes its kit cells.
     - blocks
     - The generator writes the list of swapped instances, the hook sets dont_touch on it in both builds and fails only on an empty list, and each routed netlist is checked for every listed instance.
     - Not built yet: ``plan:block:generated``, ``plan:block:kit_twin``. Today's block keeps the hook of DR13.
   * - DR21
     - chain16_buf buffered every round(m_opt) leaves a short last segment, so dropping the last pair gives a segment that rule d passes and the fault escapes.
     - wrong result
     - The fault drops an interior pair that joins two full segments, and a test drops every interior pair and holds the joined segment above n_max at tt and ss.
     - Not built yet: ``plan:fault:chain16_buffer_dropped``.

Review of the changes for the deck repairs and the rest of the set
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - DR22
     - A keeper three times the pass width gives no finding, because a feedback keeper fights only in a transition, which the static model never judges.
     - blocks
     - A keeper check of its own, which evaluates every vector in which a strong path drives the keeper's drain to the other rail with the keeper on, and flags it where the resistance ratio taken at the kit's mos_sf corner is not met.
     - Not built yet: ``plan:deck:keeper``.
   * - DR23
     - A transmission-gate latch whose feedback is taken from the wrong side is undecided today, and with X allowed at the cut it would pass every rule, since an all-X state is always consistent.
     - wrong result
     - A gate or output net at X in a judged state is a finding, contention where two strong paths fight and ``b.unstable`` otherwise.
     - Not built yet: ``plan:deck:ternary``.
   * - DR24
     - The restorer bench's slice-current excess is negative with the restorer, and a single 0.75 nA threshold misses the current of an unrestored inner inverter with a narrow pMOS.
     - blocks
     - The bench measures the inner inverter's own current through a 0 V source in series with its pMOS source, and the threshold is stated per um of the receiver's pMOS width.
     - The receiver part: the rule-a threshold is stated per um of the receiver's pMOS width (0.67 nA/um, ``doc/deck.md``, section Static-current threshold). ``make static-current`` measures sg13g2_inv_1 and zd_inv_2 at tt 1.2 V, ss 1.2 V and ss 1.08 V and fails when the threshold stops separating the leakage floor from the degraded current of either, and ``tests/test_static_current.py`` (``test_threshold_separates_every_receiver_at_every_condition``) holds the same over the list of receivers, which zd_npmux4_1's inner inverter joins when it is built. The rule-a agreement run divides each case's receiver current by that receiver's pMOS width. The restorer bench waits for zd_npmux4_1: ``plan:bench:restorer``.
   * - DR25
     - ``signoff extract`` writes its devices as X cards, which the deck's reader refused, so a bench that finds the restorer with the deck could not run.
     - blocks
     - The reader takes X cards that call the sg13 MOS models as devices, and the restorer bench prints the number of restorers found under a binding row of exactly 1.
     - The reader part: ``zonedeck/netlist.py`` reads an X card that calls sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos as that MOS device, and wiring capacitors as parasitics. ``tests/test_user_netlists.py`` (``test_signoff_extraction_is_judged_as_its_gds``) judges signoff's extracted netlists of zd_inv_2 and zd_tgmux4_1 in both engines and holds them to the verdict, free variables, cuts, floating stack nets and findings of the same GDS, and holds the kit's xschem netlist, written in X cards, to ``tests/cases/kit_findings.expected``. The restorer bench and its row wait for zd_npmux4_1: ``plan:bench:restorer``.
   * - DR26
     - The pass-level margin of the nMOS-pass select is +88 mV at ss 125 C but negative at ss and sf at -40 C, so a slice sized at slow_1p08V_125C fails to restore at cold corners.
     - wrong result
     - The margin is measured at 1.08 V over ss and sf at -40 C and 125 C, read 1 ns after the input crossing, and the least is stated beside the fight margin.
     - Not built yet: ``plan:slice:zd_npmux4_1``.
   * - DR27
     - zd_predec8_1 holds two NAND4 stacks where the path sg13g2_nand4_1 into sg13g2_nor2_1 holds one, so a leakage goal against that path could never be met.
     - costly
     - Delay against the path, and area, energy and leakage against the three cells that its area bar counts.
     - Not built yet: ``plan:slice:zd_predec8_1``.
   * - DR28
     - The kit twin of the dense block stops in global placement (RSZ-3006), because the kit Liberty's default_max_fanout of 8 asks for fanout repair on nets of 16 loads that dont_touch forbids.
     - blocks
     - The generator keeps every net at 8 loads or fewer in both builds, and our Liberty states the kit's library defaults.
     - Not built yet: ``plan:block:generated``, ``plan:block:kit_twin``.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - zd_tgmux4_1's select tables took the middle point's side state, so S1 to X fall was 24 % optimistic at slow edges.
     - wrong result
     - Each slew row's slowest state, and a step bounded by the output edge.
     - ``make side-states``
   * - F2
     - zd_nor4_1's energy took the supply current at the window's end as leakage while its pMOS stack still charged the load: -20.2 against 9.0 fJ toggled.
     - wrong result
     - Leakage from operating points; windows end at leakage.
     - ``make toggle-energy``
   * - F3
     - The select-driver table named neither its select edge nor its side state; other states and a falling select add more, so a data-pin driver sized from it falls short.
     - misleading
     - Its sentence names both.
     - ``tests/test_datasheet.py``
