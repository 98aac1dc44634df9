import tomllib
from pathlib import Path

import pytest

from char import cells, liberty, passvoh
from char import static_current as bench
from char.spice import CharError
from zonedeck.netlist import read_cell

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tests" / "cases" / "deck" / "rules"
CASES = REPO / "tests" / "cases" / "static_current"
TYPICAL = bench.CONDITIONS[0]
SIGNOFF_CORNERS = [bench.CONDITIONS[0], bench.CONDITIONS[2]]
KIT_INV = next(receiver for receiver in bench.RECEIVERS if receiver.cell == "sg13g2_inv_1")
ZD_INV = bench.BENCH_RECEIVER


def levels(receiver, pmos_um, floor_na, dc_na):
    return bench.Levels("typ_1p20V_25C", receiver, pmos_um, floor_na, floor_na, floor_na / 2, dc_na, 500.0, 1045.0, 838.0)


# THRESHOLD

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("static_current")


@pytest.fixture(scope="module")
def measured(runs):
    return bench.measure_all(runs)


def test_threshold_separates_every_receiver_at_every_condition(measured):
    assert [(row.receiver, row.condition) for row in measured] == [
        (receiver.cell, condition.name) for receiver in bench.RECEIVERS for condition in bench.CONDITIONS]
    assert bench.largest_floor(measured).floor_na_um < bench.THRESHOLD_NA_UM
    assert bench.smallest_degraded(measured).dc_na_um > bench.THRESHOLD_NA_UM
    bench.check(measured)


def test_receiver_pmos_widths():
    assert bench.pmos_width(bench.netlist_of(KIT_INV), "sg13g2_inv_1") == pytest.approx(1.12)
    assert bench.pmos_width(bench.netlist_of(ZD_INV), "zd_inv_2") == pytest.approx(2.24)


def test_degraded_current_falls_from_its_step_value_to_its_operating_point(measured):
    for row in measured:
        assert row.node_10ns_mv < row.node_dc_mv
        assert row.tran_na > 10 * row.dc_na


@pytest.mark.parametrize("receiver", [KIT_INV, ZD_INV], ids=lambda receiver: receiver.cell)
@pytest.mark.parametrize("condition", SIGNOFF_CORNERS, ids=lambda condition: condition.name)
def test_floor_at_input_low_against_liberty(measured, receiver, condition):
    # With the input at VSS no current flows in at the input pin, so the supply current is the whole
    # leakage that Liberty gives for that state: the kit's for its cell, the project's for a slice.
    row = next(row for row in measured if (row.receiver, row.condition) == (receiver.cell, condition.name))
    if receiver.netlist is None:
        library = cells.kit_library(condition)
    else:
        library = liberty.parse((REPO / "lib" / f"zonedeck_{condition.name}.lib").read_text())
    group = library.cell(receiver.cell)
    state = next(state for state in group.groups_of("leakage_power") if state.attribute("when").startswith("!A"))
    liberty_na = state.number("value") / condition.vdd * 1e-3  # pW / V = pA

    assert row.floor_low_na == pytest.approx(liberty_na, rel=0.15)


# PASS LEVEL AGAINST ITS CREEP ESTIMATE

@pytest.mark.parametrize("condition", SIGNOFF_CORNERS, ids=lambda condition: condition.name)
def test_creep_estimate_accounts_for_the_pass_level_gap(measured, runs, condition):
    # The zd_inv_2 runs are signoff's passvoh bench as it stands, and the post script's figures are read
    # from the same folder. A factor of 2 in either figure falls outside 20 %.
    figures = passvoh.figures(runs / ZD_INV.cell / condition.name, condition.vdd, log="ngspice.log")

    assert figures["voh_gap_mv"] > 0
    assert figures["creep_mv"] == pytest.approx(figures["voh_gap_mv"], rel=0.2)


# PICKERS AND CHECK

@pytest.mark.parametrize("order", [1, -1])
def test_largest_floor_is_taken_per_um(order):
    # 0.48 nA on 1.12 um is 0.429 nA/um, 0.90 nA on 2.24 um is 0.402 nA/um.
    rows = [levels("sg13g2_inv_1", 1.12, 0.48, 2.0), levels("zd_inv_2", 2.24, 0.90, 4.0)][::order]

    assert bench.largest_floor(rows).receiver == "sg13g2_inv_1"


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_degraded_current_is_taken_per_um(order):
    # 1.17 nA on 1.12 um is 1.045 nA/um, 2.0 nA on 2.24 um is 0.893 nA/um.
    rows = [levels("sg13g2_inv_1", 1.12, 0.1, 1.17), levels("zd_inv_2", 2.24, 0.1, 2.0)][::order]

    assert bench.smallest_degraded(rows).receiver == "zd_inv_2"


def test_picks_of_no_rows_fail():
    with pytest.raises(CharError):
        bench.largest_floor([])
    with pytest.raises(CharError):
        bench.smallest_degraded([])
    with pytest.raises(CharError):
        bench.check([], 0.67)


def test_threshold_is_the_rounded_geometric_mean():
    assert bench.threshold(0.4286, 1.045) == 0.67
    with pytest.raises(CharError):
        bench.threshold(1.045, 1.045)


@pytest.mark.parametrize("floor_na, dc_na, fails", [
    (1.3398, 1.3402, False),
    (1.34, 4.0, True),
    (0.2, 1.34, True),
])
def test_check_just_past_the_threshold(floor_na, dc_na, fails):
    # 2 um of pMOS: 1.34 nA is exactly 0.67 nA/um.
    rows = [levels("sg13g2_inv_1", 1.12, 0.1, 4.0), levels("zd_inv_2", 2.0, floor_na, dc_na)]
    if fails:
        with pytest.raises(CharError, match=r"zd_inv_2 at .* not (below|above) 0.67 nA/um"):
            bench.check(rows, 0.67)
    else:
        bench.check(rows, 0.67)


# RECEIVER SWAP

def test_every_bench_receiver_is_swapped_by_port_name():
    text = bench.receiver_bench(bench.DECK.read_text(), "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"],
                                ["A", "Y", "VDD", "VSS"])

    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert not any(words[-1] == "zd_inv_2" for words in instances)
    swapped = {words[0]: words[1:] for words in instances if words[-1] == "sg13g2_inv_1"}
    assert swapped["xinv_step"] == ["out_step", "node_step", "inv_step", "0", "sg13g2_inv_1"]
    assert swapped["xfloor_low"] == ["out_low", "0", "floor_low", "0", "sg13g2_inv_1"]
    assert len(swapped) == 5


@pytest.mark.parametrize("text, ports, message", [
    ("* bench\nxinv a y vdd zd_inv_2\n", ["Y", "A", "VDD", "VSS"], "does not have 4 nets"),
    ("* bench\nxinv a y vdd 0 sg13g2_inv_1\n", ["Y", "A", "VDD", "VSS"], "instantiates no zd_inv_2"),
    ("* bench\nxinv a y vdd 0 zd_inv_2\n", ["Y", "B", "VDD", "VSS"], "has ports"),
])
def test_bad_receiver_swap_fails(text, ports, message):
    with pytest.raises(CharError, match=message):
        bench.receiver_bench(text, "sg13g2_inv_1", ports, ["A", "Y", "VDD", "VSS"])


def test_missing_receiver_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no netlist"):
        bench.passvoh_deck(TYPICAL, bench.Inverter("zd_inv_2", tmp_path / "zd_inv_2.spice"))


@pytest.mark.parametrize("body, message", [
    ("", "holds no circuit"),
    (".subckt zd_inv_9 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n", "has no pMOS"),
    (".subckt zd_inv_9 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1.1x2u l=0.13u\n.ends\n", "never defines"),
])
def test_missing_or_garbled_pmos_width_fails(tmp_path, body, message):
    netlist = tmp_path / "zd_inv_9.spice"
    netlist.write_text(body)
    with pytest.raises(CharError, match=message):
        bench.pmos_width(netlist, "zd_inv_9")


def test_pmos_width_counts_multipliers_and_units(tmp_path):
    netlist = tmp_path / "zd_inv_9.spice"
    netlist.write_text(".subckt zd_inv_9 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=500n l=0.13u m=2\n"
                       "X1 Y A VDD VDD\n+ sg13_lv_pmos w=0.15u l=0.13u\n.ends\n")

    assert bench.pmos_width(netlist, "zd_inv_9") == pytest.approx(1.15)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CharError, match="no bench deck"):
        bench.passvoh_deck(TYPICAL, KIT_INV, tmp_path / "passvoh.sp")


def test_deck_without_a_title_line_fails(tmp_path):
    (tmp_path / "passvoh.sp").write_text("\nxinv a y vdd 0 zd_inv_2\n")
    with pytest.raises(CharError, match="no title line"):
        bench.passvoh_deck(TYPICAL, KIT_INV, tmp_path / "passvoh.sp")


@pytest.mark.parametrize("ngspice, message", [("ngspice_passvoh_garbled.py", "unparsed figure line"),
                                              ("ngspice_meas_failed.py", "measure failed")])
def test_garbled_bench_output_or_failed_measure_fails(tmp_path, ngspice, message):
    with pytest.raises(CharError, match=message):
        bench.measure_levels(TYPICAL, ZD_INV, tmp_path, ngspice=str(CASES / ngspice))


def test_no_workers_fails(tmp_path):
    with pytest.raises(CharError, match="jobs"):
        bench.measure_all(tmp_path, jobs=0)


# CASE BENCH

def ports(cell):
    settings = tomllib.loads((RULES / "settings.toml").read_text())[cell]
    return settings["inputs"], settings["outputs"]


def test_restorer_case_gives_a_reading_for_every_vector_and_receiver(tmp_path):
    inputs, outputs = ports("zd_case_restorer")

    readings = bench.case_currents(RULES / "zd_case_restorer.cir", "zd_case_restorer", inputs, outputs,
                                   TYPICAL, tmp_path)

    receivers = {"T": ("M$7", 0.64), "XB": ("M$9", 1.12), "X": ("sg13g2_inv_1", 1.12)}
    seen = {(tuple(sorted(r.vector.items())), r.receiver) for r in readings}
    assert len(readings) == len(seen) == 2 ** len(inputs) * len(receivers)
    for reading in readings:
        inverter, pmos_um = receivers[reading.receiver]
        assert reading.inverter == inverter
        assert reading.pmos_um == pytest.approx(pmos_um)
        # The restorer pulls the tree node to a full level, so every receiver sits at its leakage.
        assert 0 < reading.dc_na_um < bench.THRESHOLD_NA_UM
        assert min(abs(reading.node_dc_v), abs(reading.node_dc_v - TYPICAL.vdd)) < 0.01


def test_case_bench_agrees_with_the_threshold_bench(measured, tmp_path):
    # One switch into an attached inv_1 is the threshold bench's own circuit at its DC operating point.
    row = next(row for row in measured if (row.receiver, row.condition) == (KIT_INV.cell, TYPICAL.name))
    readings = bench.case_currents(CASES / "zd_case_pass1.cir", "zd_case_pass1", ["A", "S"], ["Y"],
                                   TYPICAL, tmp_path)

    by_vector = {(r.vector["A"], r.vector["S"]): r for r in readings}
    assert by_vector[True, True].dc_na == pytest.approx(row.dc_na, rel=1e-3)
    assert by_vector[True, True].node_dc_v * 1e3 == pytest.approx(row.node_dc_mv, abs=0.1)
    assert by_vector[False, True].dc_na == pytest.approx(row.floor_low_na, rel=1e-3)
    assert by_vector[True, True].dc_na_um == pytest.approx(row.dc_na_um, rel=1e-3)


def test_receivers_skip_inverters_that_read_an_input(tmp_path):
    cell = read_cell(RULES / "zd_case_restorer.cir", "zd_case_restorer")

    found = bench.receivers(cell, ["A0", "A1", "S"], ["X"])

    assert [(r.net, r.output, r.pmos) for r in found] == [("T", "XB", ("M$7",)), ("XB", "X", ("M$9",)),
                                                           ("X", None, ())]


@pytest.mark.parametrize("netlist, message", [
    (RULES / "zd_case_missing.cir", "no netlist"),
    (CASES / "zd_case_restorer_garbled.cir", "cannot read"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, netlist, message):
    with pytest.raises(CharError, match=message):
        bench.case_currents(netlist, "zd_case_restorer", ["A0", "A1", "S"], ["X"], TYPICAL, tmp_path)


def test_unknown_port_fails(tmp_path):
    with pytest.raises(CharError, match="no port"):
        bench.case_currents(RULES / "zd_case_restorer.cir", "zd_case_restorer", ["A0", "A1", "SEL"], ["X"],
                            TYPICAL, tmp_path)


@pytest.mark.parametrize("ngspice, message", [("ngspice_garbled.py", "unparsed"),
                                              ("ngspice_meas_failed.py", "measure failed")])
def test_garbled_output_or_failed_measure_fails(tmp_path, ngspice, message):
    with pytest.raises(CharError, match=message):
        bench.case_currents(RULES / "zd_case_restorer.cir", "zd_case_restorer", ["A0", "A1", "S"], ["X"],
                            TYPICAL, tmp_path, ngspice=str(CASES / ngspice))
