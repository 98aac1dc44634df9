import tomllib
from pathlib import Path

import pytest

from char import cells, passvoh
from char import static_current as bench
from char.spice import CharError, run
from zonedeck.netlist import read_cell

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tests" / "cases" / "deck" / "rules"
CASES = REPO / "tests" / "cases" / "static_current"
TYPICAL = bench.CONDITIONS[0]


def levels(condition, floor_na, dc_na):
    return bench.Levels(condition, floor_na, floor_na, floor_na / 2, dc_na, 500.0, 1045.0, 838.0)


# THRESHOLD

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("static_current")


@pytest.fixture(scope="module")
def measured(runs):
    return [bench.measure_levels(condition, runs / condition.name) for condition in bench.CONDITIONS]


def test_threshold_lies_between_floor_and_degraded_current_at_every_condition(measured):
    assert [row.condition for row in measured] == [condition.name for condition in bench.CONDITIONS]
    assert bench.largest_floor(measured).floor_na < bench.THRESHOLD_NA
    assert bench.smallest_degraded(measured).dc_na > bench.THRESHOLD_NA
    bench.check(measured)


# PASS LEVEL GAP
# signoff judges the pass_level_gap row only as a stretch row, so this stands in for it.

def gap_bound():
    rows = tomllib.loads((REPO / "signoff" / "zonedeck.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "pass_level_gap")
    return row["min"], row["max"]


@pytest.mark.parametrize("condition", [bench.CONDITIONS[0], bench.CONDITIONS[2]], ids=lambda c: c.name)
def test_pass_level_gap_within_its_bound_at_both_signoff_corners(measured, runs, condition):
    gap = passvoh.figures(runs / condition.name, condition.vdd, log="ngspice.log")["voh_gap_mv"]
    passvoh.check_gap(gap, *gap_bound())


@pytest.mark.parametrize("gap, fails", [(-0.1, True), (0.0, False), (200.0, False), (200.1, True)])
def test_pass_level_gap_just_past_each_bound(gap, fails):
    if fails:
        with pytest.raises(CharError, match="outside"):
            passvoh.check_gap(gap, *gap_bound())
    else:
        passvoh.check_gap(gap, *gap_bound())


def test_degraded_current_falls_from_its_step_value_to_its_operating_point(measured):
    for row in measured:
        assert row.node_10ns_mv < row.node_dc_mv
        assert row.tran_na > 10 * row.dc_na


@pytest.mark.parametrize("condition", [bench.CONDITIONS[0], bench.CONDITIONS[2]])
def test_floor_at_input_low_against_the_kit_liberty(measured, condition):
    # With the input at VSS no current flows in at the input pin, so the supply current is the whole
    # leakage that the kit's Liberty gives for that state.
    row = next(row for row in measured if row.condition == condition.name)
    cell = cells.kit_library(condition).cell("sg13g2_inv_1")
    state = next(group for group in cell.groups_of("leakage_power") if group.attribute("when") == "!A&Y")
    liberty_na = state.number("value") / condition.vdd * 1e-3  # pW / V = pA

    assert row.floor_low_na == pytest.approx(liberty_na, rel=0.15)


@pytest.mark.parametrize("first, second", [(0.48, 0.436), (0.436, 0.48)])
def test_largest_floor_in_either_order(first, second):
    rows = [levels("one", first, 2.0), levels("two", second, 2.0)]

    assert bench.largest_floor(rows).floor_na == 0.48


@pytest.mark.parametrize("first, second", [(2.07, 1.17), (1.17, 2.07)])
def test_smallest_degraded_current_in_either_order(first, second):
    rows = [levels("one", 0.1, first), levels("two", 0.1, second)]

    assert bench.smallest_degraded(rows).dc_na == 1.17


def test_picks_of_no_rows_fail():
    with pytest.raises(CharError):
        bench.largest_floor([])
    with pytest.raises(CharError):
        bench.smallest_degraded([])


def test_threshold_is_the_rounded_geometric_mean():
    assert bench.threshold(0.4795, 1.17) == 0.75
    with pytest.raises(CharError):
        bench.threshold(1.17, 1.17)


@pytest.mark.parametrize("floor_na, dc_na, fails", [
    (0.7499, 0.7501, False),
    (0.75, 2.0, True),
    (0.1, 0.75, True),
])
def test_check_just_past_the_threshold(floor_na, dc_na, fails):
    rows = [levels("one", floor_na, dc_na)]
    if fails:
        with pytest.raises(CharError, match="not (below|above) 0.75"):
            bench.check(rows, 0.75)
    else:
        bench.check(rows, 0.75)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CharError, match="no bench deck"):
        bench.passvoh_deck(TYPICAL, tmp_path / "passvoh.sp")


def test_deck_without_a_title_line_fails(tmp_path):
    (tmp_path / "passvoh.sp").write_text("\nvdd vdd 0 {vdd}\n")
    with pytest.raises(CharError, match="no title line"):
        bench.passvoh_deck(TYPICAL, tmp_path / "passvoh.sp")


# CASE BENCH

def ports(cell):
    settings = tomllib.loads((RULES / "settings.toml").read_text())[cell]
    return settings["inputs"], settings["outputs"]


def test_restorer_case_gives_a_reading_for_every_vector_and_receiver(tmp_path):
    inputs, outputs = ports("zd_case_restorer")

    readings = bench.case_currents(RULES / "zd_case_restorer.cir", "zd_case_restorer", inputs, outputs,
                                   TYPICAL, tmp_path)

    receivers = {"T": "M$7", "XB": "M$9", "X": "sg13g2_inv_1"}
    seen = {(tuple(sorted(r.vector.items())), r.receiver) for r in readings}
    assert len(readings) == len(seen) == 2 ** len(inputs) * len(receivers)
    for reading in readings:
        assert reading.inverter == receivers[reading.receiver]
        # The restorer pulls the tree node to a full level, so every receiver sits at its leakage.
        assert 0 < reading.dc_na < bench.THRESHOLD_NA
        assert min(abs(reading.node_dc_v), abs(reading.node_dc_v - TYPICAL.vdd)) < 0.01


def test_case_bench_agrees_with_the_threshold_bench(tmp_path):
    # One switch into an attached inv_1 is the threshold bench's own circuit at its DC operating point.
    figures = passvoh.read_figures(run(bench.passvoh_deck(TYPICAL), tmp_path / "bench"))
    readings = bench.case_currents(CASES / "zd_case_pass1.cir", "zd_case_pass1", ["A", "S"], ["Y"],
                                   TYPICAL, tmp_path / "case")

    by_vector = {(r.vector["A"], r.vector["S"]): r for r in readings}
    assert by_vector[True, True].dc_na == pytest.approx(figures["idd_dc_na"], rel=1e-3)
    assert by_vector[True, True].node_dc_v * 1e3 == pytest.approx(figures["voh_dc_mv"], abs=0.1)
    assert by_vector[False, True].dc_na == pytest.approx(figures["idd_floor_low_na"], rel=1e-3)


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
