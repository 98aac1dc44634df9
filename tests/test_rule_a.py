import json
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from char import static_current as bench
from zonedeck import netlist, switchlevel
from zonedeck.__main__ import Views, cell_ports, main, read_settings
from zonedeck.rules import FLOAT, UNKNOWN
from zonedeck.switchgraph import SwitchGraph

REPO = Path(__file__).resolve().parents[1]
RULES = REPO / "tests" / "cases" / "deck" / "rules"
TABLE = tomllib.loads((REPO / "tests" / "cases" / "deck" / "rule_a.toml").read_text())
SETTINGS = tomllib.loads((RULES / "settings.toml").read_text())
TARGET_PCT = 90


def flagged_by_rule_a(name, folder):
    prefix = folder / "report"
    status = main(["check", "--netlist", str(RULES / f"{name}.cir"), "--cell", name,
                   "--settings", str(RULES / "settings.toml"), "--report", str(prefix)])
    assert status in (0, 1), name
    report = json.loads(Path(f"{prefix}.json").read_text())
    return any(finding["rule"].startswith("a.") for cell in report["cells"] for finding in cell["findings"])


def measure(name, condition, folder):
    ports = SETTINGS[name]
    return bench.case_currents(RULES / f"{name}.cir", name, ports["inputs"], ports["outputs"], condition, folder)


def floating_inputs(name):
    """(vector, net) pairs in which the switch-level model leaves a net at Z, or at X behind a Z."""
    cell = netlist.read_cell(RULES / f"{name}.cir", name)
    ports, declarations, _ = cell_ports(name, cell, Views(), read_settings(RULES / "settings.toml"))
    graph = SwitchGraph(cell, ports, declarations)
    states, undecided = switchlevel.states_of(graph)
    assert not undecided, name
    return {(tuple(sorted(state.inputs.items())), net) for state in states for net in graph.group_of
            if state.value(net) in (FLOAT, UNKNOWN)}


def judged(readings, floating):
    """Readings whose receiver input the deck drives to a level; a float is rule b's, not rule a's."""
    return [reading for reading in readings
            if (tuple(sorted(reading.vector.items())), reading.receiver) not in floating]


def worst(readings):
    """The reading of the largest DC current per um of its receiver's pMOS width."""
    if not readings:
        raise ValueError("no readings")
    return max(readings, key=lambda reading: reading.dc_na_um)


def vector_text(vector):
    return " ".join(f"{pin}={int(level)}" for pin, level in vector.items())


@pytest.fixture(scope="module")
def agreement(tmp_path_factory):
    runs = tmp_path_factory.mktemp("rule_a")
    names = [case["name"] for case in TABLE["case"]]
    jobs = [(name, condition) for name in names for condition in bench.CONDITIONS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        readings = dict(zip(jobs, pool.map(lambda job: measure(*job, runs / job[0] / job[1].name), jobs)))
    rows = []
    for name in names:
        flagged = flagged_by_rule_a(name, runs / name)
        floating = floating_inputs(name)
        for condition in bench.CONDITIONS:
            every = readings[(name, condition)]
            top = worst(judged(every, floating))
            rows.append({"case": name, "condition": condition.name, "flagged": flagged, "top": top,
                         "left_out": len(every) - len(judged(every, floating)),
                         "agrees": flagged == (top.dc_na_um > bench.THRESHOLD_NA_UM),
                         "agrees_with_floats": flagged == (worst(every).dc_na_um > bench.THRESHOLD_NA_UM)})
    return rows


def test_worst_reading_in_either_order():
    # 1.0 nA on 0.5 um is 2 nA/um, above 2.0 nA on 1.12 um.
    narrow = bench.Reading({"A": True}, "T", 1.0, 300.0, 1.0, "M$7", 0.5)
    wide = bench.Reading({"A": True}, "Y", 2.0, 500.0, 1.0, "sg13g2_inv_1", 1.12)
    assert worst([narrow, wide]) is narrow and worst([wide, narrow]) is narrow
    with pytest.raises(ValueError):
        worst([])


def test_floating_receiver_inputs_are_left_out():
    floating = floating_inputs("zd_case_pass_float")
    kept = bench.Reading({"A": True, "S": True}, "Y", 2.5, 500.0, 1.04, "M$3", 1.12)
    left = bench.Reading({"A": True, "S": False}, "Y", 1e4, 0.1, 0.6, "M$3", 1.12)
    assert judged([kept, left], floating) == [kept]
    assert judged([left, kept], floating) == [kept]


def test_every_case_has_its_designed_verdict(tmp_path):
    for case in TABLE["case"]:
        assert flagged_by_rule_a(case["name"], tmp_path / case["name"]) == (case["design"] == "flag"), case["name"]


def test_rule_a_agrees_with_static_current(agreement, capsys):
    misses = [row for row in agreement if not row["agrees"]]
    share = 100 * (len(agreement) - len(misses)) / len(agreement)
    with capsys.disabled():
        print(f"\nrule a against static current (threshold {bench.THRESHOLD_NA_UM:g} nA/um of receiver pMOS, "
              f"DC operating point, largest over the vectors in which the deck drives the receiver's input)")
        for row in agreement:
            top = row["top"]
            print(f"  {row['case']:<20} {row['condition']:<16} {'flagged' if row['flagged'] else 'clean':<8} "
                  f"{top.dc_na_um:>9.3g} nA/um DC ({top.dc_na:.3g} nA on {top.pmos_um:.3g} um) "
                  f"{top.tran_na:>9.3g} nA at 10 ns  {top.receiver} at {vector_text(top.vector)}, "
                  f"{row['left_out']} floating left out  {'agrees' if row['agrees'] else 'MISS'}")
        print(f"rule a agreement: {len(agreement) - len(misses)} of {len(agreement)}, {share:.0f} % "
              f"(target {TARGET_PCT} %)")
        counted = sum(row["agrees_with_floats"] for row in agreement)
        print(f"with the floating vectors counted as well: {counted} of {len(agreement)}")
        for row in misses:
            print(f"rule a miss: {row['case']} at {row['condition']}")
    listed = sorted((miss["case"], miss["condition"]) for miss in TABLE.get("miss", []))
    assert sorted((row["case"], row["condition"]) for row in misses) == listed
