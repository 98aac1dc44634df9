import json
import subprocess
from pathlib import Path

import klayout.rdb as rdb
import pytest
import z3

from tests.cases import deck_cases
from zonedeck import netlist, prove, switchlevel
from zonedeck.__main__ import Views, cell_ports, kit_views, main, read_settings
from zonedeck.rules import ONE, ZERO
from zonedeck.switchgraph import SwitchGraph

RULES = Path("tests/cases/deck/rules")
NETLIST_CASES = Path("tests/cases/deck/netlist")
EXPECTED = Path("tests/cases/kit_findings.expected")
KIT_NETLIST = Path("build/deck/library/library_top_extracted.cir")
SLICES = ["zd_inv_2", "zd_nand4_1", "zd_nor4_1", "zd_aoi22_1", "zd_buf_2", "zd_tgmux4_1"]


def run(tmp_path, *arguments):
    """Exit status and the JSON report of one deck run."""
    prefix = tmp_path / "report"
    status = main(list(map(str, arguments)) + ["--report", str(prefix)])
    report = json.loads(Path(f"{prefix}.json").read_text()) if Path(f"{prefix}.json").is_file() else None
    return status, report


def found(report):
    return sorted((finding["rule"], finding["net"]) for cell in report["cells"] for finding in cell["findings"])


def case(tmp_path, name, settings="settings.toml", engine="auto"):
    return run(tmp_path, "check", "--netlist", RULES / f"{name}.cir", "--cell", name,
               "--settings", RULES / settings, "--engine", engine)


def make(*targets):
    done = subprocess.run(["make", "--no-print-directory", *targets], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


@pytest.fixture(scope="session")
def kit_netlist():
    if not KIT_NETLIST.is_file():
        make("kit-deck")
    return KIT_NETLIST


@pytest.fixture(scope="session")
def slice_netlists():
    netlists = {name: Path(f"build/deck/{name}/{name}_extracted.cir") for name in SLICES}
    if not all(path.is_file() for path in netlists.values()):
        make("decks")
    return netlists


# RULE A
# A net that drives a gate or is an output port, at a level that no full-swing path gives.

FLAGGING_A = [
    ("zd_case_a_ppass", "settings.toml", [("a.low", "Y"), ("b.float", "Y")]),
    ("zd_case_a_ntree", "settings.toml", [("a.high", "T")]),
    ("zd_case_a_nport", "settings.toml", [("a.high", "X")]),
    ("zd_case_a_npand", "settings.toml", [("a.high", "T")]),
]



def test_select_without_its_restorer_is_flagged(tmp_path):
    """zd_case_restorer is clean; with its feedback pMOS M$5 taken out its tree node is degraded."""
    name = "zd_case_restorer"
    text = (RULES / f"{name}.cir").read_text().splitlines()
    kept = [line for line in text if not line.startswith("M$5 ")]
    assert len(kept) == len(text) - 1
    (tmp_path / f"{name}.cir").write_text("\n".join(kept) + "\n")
    for engine in ("enumeration", "z3"):
        status = main(["check", "--netlist", str(tmp_path / f"{name}.cir"), "--cell", name,
                       "--settings", str(RULES / "settings.toml"), "--engine", engine,
                       "--report", str(tmp_path / engine)])
        report = json.loads((tmp_path / f"{engine}.json").read_text())
        assert (status, found(report)) == (1, [("a.high", "T")])


# RULE B

FLAGGING_B = [
    ("zd_case_einv", "settings.toml", [("b.float", "Y")]),
    ("zd_case_einv", "inverted.toml", [("b.float", "Y")]),
    ("zd_case_pass_float", "settings.toml", [("a.high", "Y"), ("b.float", "Y")]),
    ("zd_case_tg_fight", "settings.toml", [("b.contention", "Y"), ("b.float", "Y")]),
    ("zd_case_tg_fight", "listed.toml", [("b.contention", "Y")]),
]

CLEAN = [
    ("zd_case_a_nand2", "settings.toml"),
    ("zd_case_einv", "listed.toml"),
    ("zd_case_restorer", "settings.toml"),
    ("zd_case_tglatch", "settings.toml"),
    ("zd_case_c2mos_latch", "settings.toml"),
    ("zd_case_tgmux2", "settings.toml"),
    ("zd_case_shared_select", "declared.toml"),
    ("zd_case_onehot", "declared.toml"),
]

FLAGGING_C = [
    ("zd_case_tg_tied", "settings.toml", [("a.high", "Y"), ("b.contention", "Y"), ("c.parallel", "A0|Y")]),
    ("zd_case_tg_series", "settings.toml", [("a.high", "Y"), ("a.low", "Y"), ("c.series", "K")]),
    ("zd_case_shared_select", "settings.toml",
     [("a.high", "Y"), ("a.low", "Y"), ("b.contention", "Y"), ("c.parallel", "A0|Y"), ("c.parallel", "A1|Y")]),
    ("zd_case_onehot", "settings.toml", [("b.contention", "Y"), ("b.float", "Y")]),
]


# The series form just past its limits: a third channel on the middle node, or the node a port.
SERIES_LIMITS = [
    ("zd_case_series_tapped", "settings.toml",
     [("a.high", "Y"), ("a.low", "Y"), ("b.contention", "K"), ("b.contention", "Y")]),
    ("zd_case_series_port", "settings.toml", [("a.high", "K"), ("a.high", "Y"), ("a.low", "Y"), ("b.float", "K")]),
]


@pytest.mark.parametrize("name, settings, expected", FLAGGING_A + FLAGGING_B + FLAGGING_C + SERIES_LIMITS)
@pytest.mark.parametrize("engine", ["enumeration", "z3"])
def test_flagging_case(tmp_path, name, settings, expected, engine):
    status, report = case(tmp_path, name, settings, engine)
    assert status == 1
    assert found(report) == expected


@pytest.mark.parametrize("name, settings", CLEAN)
@pytest.mark.parametrize("engine", ["enumeration", "z3"])
def test_clean_case(tmp_path, name, settings, engine):
    status, report = case(tmp_path, name, settings, engine)
    assert status == 0
    assert found(report) == []


def test_three_state_listing_prints_no_cleared_contention(tmp_path):
    _, report = case(tmp_path, "zd_case_tg_fight", "listed.toml")
    assert [finding["vector"] for finding in report["cells"][0]["findings"]] == ["A=0 B=1 S=1"]


def test_declarations_are_printed(tmp_path):
    _, report = case(tmp_path, "zd_case_onehot", "declared.toml")
    assert report["cells"][0]["declarations"] == "one-hot S0 S1 S2 S3"


# LOOP CUTS AND STRENGTHS

def graph_of(name, settings="settings.toml"):
    cell = netlist.read_cell(RULES / f"{name}.cir", name)
    ports, declarations, _ = cell_ports(name, cell, Views(), read_settings(RULES / settings))
    return SwitchGraph(cell, ports, declarations)


def test_restorer_is_weak_and_its_loop_is_cut():
    graph = graph_of("zd_case_restorer")
    assert [edge.name for edge in graph.edges if edge.weak] == ["M$5"]
    assert graph.cuts == ["T"]


def test_restorer_against_a_selected_low_keeps_only_the_consistent_state():
    graph = graph_of("zd_case_restorer")
    inputs = {"A0": False, "A1": True, "S": False}
    states = [switchlevel.evaluate_state(graph, inputs, {"T": level}) for level in (False, True)]
    kept = [state for state in states if switchlevel.consistent(state)]
    assert [state.cuts for state in kept] == [{"T": False}]
    assert kept[0].value("T") == ZERO and kept[0].value("XB") == ONE
    assert not kept[0].contention


def test_transmission_gate_latch_holds_both_levels_when_opaque():
    graph = graph_of("zd_case_tglatch")
    kept = [level for level in (False, True)
            if switchlevel.consistent(switchlevel.evaluate_state(graph, {"CLK": False, "D": False},
                                                                 {graph.cuts[0]: level}))]
    assert kept == [False, True]


# ENGINE LIMITS

def tree_case(tmp_path, depth, spares):
    name, text, settings = deck_cases.tree(depth, spares)
    (tmp_path / f"{name}.cir").write_text(text)
    (tmp_path / "settings.toml").write_text(settings)
    return name, ["check", "--netlist", tmp_path / f"{name}.cir", "--cell", name,
                  "--settings", tmp_path / "settings.toml"]


def test_ten_free_variables_are_enumerated(tmp_path):
    _, arguments = tree_case(tmp_path, 2, 4)
    status, report = run(tmp_path, *arguments)
    assert status == 0
    assert (report["cells"][0]["engine"], report["cells"][0]["free_variables"]) == ("enumeration", 10)


def test_eleven_free_variables_go_to_z3(tmp_path):
    _, arguments = tree_case(tmp_path, 3, 0)
    status, report = run(tmp_path, *arguments)
    assert status == 0
    assert (report["cells"][0]["engine"], report["cells"][0]["free_variables"]) == ("z3", 11)


def test_enumeration_past_its_bound_is_undecided(tmp_path):
    _, arguments = tree_case(tmp_path, 3, 0)
    status, report = run(tmp_path, *arguments, "--engine", "enumeration")
    assert status == 3
    assert "past the enumeration bound" in report["cells"][0]["undecided"]


def test_rlimit_too_small_is_undecided(tmp_path):
    _, arguments = tree_case(tmp_path, 3, 0)
    status, report = run(tmp_path, *arguments, "--rlimit", "50")
    assert status == 3
    assert "rlimit 50" in report["cells"][0]["undecided"]


def test_solver_keeps_the_costliest_query_in_either_order():
    flags = [z3.Bool(f"x{index}") for index in range(40)]
    small = [z3.Or(flags[:3])]
    large = [z3.AtMost(*flags, 5), z3.Or(flags[:20]), z3.Or(flags[20:]), z3.Xor(flags[0], flags[39])]
    alone = prove.Solver(prove.RLIMIT)
    alone(small)
    for order in ((small, large), (large, small)):
        solver = prove.Solver(prove.RLIMIT)
        for constraints in order:
            solver(constraints)
        assert solver.most > 10 * alone.most


# EXIT STATUS AND BAD INPUT

@pytest.mark.parametrize("arguments", [
    ["--netlist", NETLIST_CASES / "absent.cir", "--cell", "zd_case_einv"],
    ["--netlist", NETLIST_CASES / "unterminated.cir", "--cell", "zd_inv_2"],
    ["--netlist", RULES / "zd_case_einv.cir", "--cell", "zd_case_tgmux2"],
    ["--netlist", NETLIST_CASES / "resistor.cir", "--cell", "zd_inv_2"],
    ["tests/cases/deck/absent.gds"],
])
def test_bad_input_exits_2(tmp_path, arguments, capsys):
    assert main(["check", *map(str, arguments), "--settings", str(RULES / "settings.toml")]) == 2
    assert capsys.readouterr().err.startswith("zonedeck: ")


def test_listed_pin_without_a_net_exits_2(tmp_path):
    settings = tmp_path / "settings.toml"
    settings.write_text('[zd_case_tgmux2]\ninputs = ["A0", "A1", "S", "SEL"]\noutputs = ["XB"]\n')
    assert main(["check", "--netlist", str(RULES / "zd_case_tgmux2.cir"), "--cell", "zd_case_tgmux2",
                 "--settings", str(settings)]) == 2


def test_three_state_naming_no_input_exits_2(tmp_path):
    settings = tmp_path / "settings.toml"
    settings.write_text('[zd_case_einv]\ninputs = ["A", "EN"]\noutputs = ["Y"]\nthree_state = { Y = "!OE" }\n')
    assert main(["check", "--netlist", str(RULES / "zd_case_einv.cir"), "--cell", "zd_case_einv",
                 "--settings", str(settings)]) == 2


def test_cell_name_is_matched_without_case(tmp_path):
    status, report = case(tmp_path, "zd_case_tgmux2")
    assert status == 0 and report["cells"][0]["cell"] == "zd_case_tgmux2"


# MARKER DATABASE

def test_marker_database_holds_each_finding_on_its_devices(tmp_path):
    case(tmp_path, "zd_case_tg_tied")
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "report.lyrdb"))
    assert database.top_cell_name == "zd_case_tg_tied"
    items = list(database.each_item())
    assert sorted(database.category_by_id(item.category_id()).name() for item in items) == \
        ["a.high", "b.contention", "c.parallel"]
    parallel = next(item for item in items
                    if database.category_by_id(item.category_id()).name() == "c.parallel")
    boxes = [value.box() for value in parallel.each_value() if value.is_box()]
    assert sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in boxes) == \
        [(1.25, 0.85), (1.76, 2.81)]


# SLICES, KIT CELLS AND THE COLUMN

def test_every_slice_is_clean_in_both_engines(tmp_path, slice_netlists):
    for name, path in slice_netlists.items():
        for engine in ("enumeration", "z3"):
            status, report = run(tmp_path, "check", "--netlist", path, "--cell", name, "--engine", engine)
            assert (name, engine, status, found(report)) == (name, engine, 0, [])


def test_both_engines_agree_on_every_kit_cell(tmp_path, kit_netlist):
    answers = {}
    for engine in ("enumeration", "z3"):
        status, report = run(tmp_path, "library", "--netlist", kit_netlist, "--engine", engine)
        answers[engine] = (status, {cell["cell"]: (sorted((finding["rule"], finding["net"], tuple(finding["devices"]))
                                                          for finding in cell["findings"]),
                                                   cell["floating_stack_nets"], cell["undecided"])
                                    for cell in report["cells"]})
    assert len(answers["z3"][1]) == 80
    assert answers["enumeration"] == answers["z3"]


def test_kit_cells_with_keepers_and_ties_are_clean(tmp_path, kit_netlist):
    _, report = run(tmp_path, "library", "--netlist", kit_netlist)
    cells = {cell["cell"]: cell for cell in report["cells"]}
    for name in ("sg13g2_sighold", "sg13g2_tiehi", "sg13g2_tielo"):
        assert (cells[name]["findings"], cells[name]["undecided"]) == ([], None)


def read_expected():
    rows = []
    for line in EXPECTED.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rule, cell, net, devices, judged, *_ = line.split("\t")
            rows.append((rule, cell, net, devices))
    return sorted(rows)


def test_kit_findings_equal_the_expected_list(tmp_path, kit_netlist):
    status, report = run(tmp_path, "library", "--netlist", kit_netlist)
    assert status in (0, 1)
    produced = sorted((finding["rule"], cell["cell"], finding["net"], " ".join(finding["devices"]))
                      for cell in report["cells"] for finding in cell["findings"])
    assert produced == read_expected()


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_ebufn_2"])
def test_kit_cell_gives_the_same_findings_alone_and_in_the_library(tmp_path, kit_netlist, name):
    _, library = run(tmp_path, "library", "--netlist", kit_netlist)
    single_netlist = netlist.extract(kit_views()[0][0].parents[1] / "gds" / "sg13g2_stdcell.gds", name,
                                     tmp_path / "single")
    _, single = run(tmp_path, "check", "--netlist", single_netlist, "--cell", name)
    in_library = next(cell for cell in library["cells"] if cell["cell"] == name)
    alone = single["cells"][0]
    for key in ("findings", "free_variables", "floating_stack_nets", "undecided"):
        assert in_library[key] == alone[key]


def test_z3_decides_the_column(tmp_path):
    make("build/gds/zd_col16.gds", "build/lef/zd_col16.lef")
    status, report = run(tmp_path, "check", "build/gds/zd_col16.gds", "--run-dir", tmp_path / "column",
                         "--lef", "build/lef/zd_col16.lef", "--no-liberty", "--engine", "z3")
    assert status == 0
    assert (report["cells"][0]["engine"], report["cells"][0]["undecided"]) == ("z3", None)
