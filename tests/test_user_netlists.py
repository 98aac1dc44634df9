import os
from pathlib import Path

import pytest

from tests.test_deck import kit_netlist, make, read_expected, run  # kit_netlist is a fixture
from zonedeck.__main__ import main
from zonedeck.ports import pininfo_ports
from zonedeck.netlist import read_cell

CDL_CASES = Path("tests/cases/cdl")
NETLIST_CASES = Path("tests/cases/deck/netlist")
OWN_LIBERTY = "lib/zonedeck_typ_1p20V_25C.lib"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SCHEMATICS = {"cdl": KIT / "cdl" / "sg13g2_stdcell.cdl", "xschem": KIT / "spice" / "sg13g2_stdcell.spice"}
KIT_LEF_SHOWN = "LEF $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SIGNOFF_SLICES = ["zd_inv_2", "zd_tgmux4_1"]


def judged(report):
    """What the judgement of one cell holds, apart from device names and where its ports came from."""
    cell = report["cells"][0]
    return (cell["engine"], cell["free_variables"], cell["cuts"], cell["floating_stack_nets"], cell["undecided"],
            sorted((finding["rule"], finding["net"], finding["vector"]) for finding in cell["findings"]))


def check(tmp_path, netlist, cell, *arguments):
    return run(tmp_path, "check", "--netlist", netlist, "--cell", cell, *arguments)


# SIGNOFF'S EXTRACTION, X CARDS AND WIRING CAPACITANCE

@pytest.fixture(scope="module")
def signoff_netlists():
    paths = {name: Path(f"build/extracted/{name}.spice") for name in SIGNOFF_SLICES}
    if not all(path.is_file() for path in paths.values()):
        make("extract")
    return paths


@pytest.mark.parametrize("name", SIGNOFF_SLICES)
def test_signoff_extraction_is_judged_as_its_gds(tmp_path, signoff_netlists, name):
    make(f"build/gds/{name}.gds")
    wiring = sum(1 for line in signoff_netlists[name].read_text().splitlines() if line.startswith("Cw"))

    # One extraction a slice: z3 judges the netlist that the enumeration run extracted from the GDS.
    status, from_gds = run(tmp_path, "check", f"build/gds/{name}.gds", "--run-dir", tmp_path / "run",
                           "--engine", "enumeration")
    answers = {"enumeration": (status, judged(from_gds))}
    status, from_gds = check(tmp_path, tmp_path / "run" / f"{name}_extracted.cir", name, "--engine", "z3")
    answers["z3"] = (status, judged(from_gds))

    for engine, answer in answers.items():
        status, from_signoff = check(tmp_path, signoff_netlists[name], name, "--engine", engine)
        assert (engine, status, judged(from_signoff)) == (engine, *answer)
        assert (from_signoff["cells"][0]["capacitors"], from_signoff["cells"][0]["non_switch_devices"]) == (wiring, [])


@pytest.mark.parametrize("engine", ["enumeration", "z3"])
def test_x_card_case_is_clean_with_its_capacitors_counted(tmp_path, capsys, engine):
    status, report = check(tmp_path, NETLIST_CASES / "x_cards.cir", "zd_case_xcards", "--engine", engine)
    assert (status, judged(report)[1:]) == (0, (1, [], 0, None, []))
    assert (report["cells"][0]["capacitors"], report["cells"][0]["directions"]) == (3, "PININFO")
    assert "non-switch devices 3 capacitors, directions from PININFO" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("x_unknown_model.cir", "calls circuit SG13_LVT_PMOS, which it never defines"),
    ("x_three_nodes.cir", "with 3 nodes"),
    ("modelled_capacitor.cir", "unknown class CAP_CMIM"),
    ("bulk_capacitor.cir", "unknown class CAP3"),
])
def test_unknown_device_on_a_card_exits_2(tmp_path, capsys, name, message):
    status, report = check(tmp_path, NETLIST_CASES / name, "zd_inv_2")
    assert (status, report) == (2, None)
    assert message in capsys.readouterr().err


# PININFO

@pytest.mark.parametrize("engine", ["enumeration", "z3"])
def test_slice_schematic_is_judged_the_same_from_pininfo_and_from_its_lef(tmp_path, engine):
    schematic = Path("cells/zd_tgmux4_1.spice")
    _, with_lef = check(tmp_path, schematic, "zd_tgmux4_1", "--engine", engine)
    _, without_lef = check(tmp_path, schematic, "zd_tgmux4_1", "--engine", engine, "--no-lef")
    assert judged(without_lef) == judged(with_lef)
    assert with_lef["cells"][0]["directions"] == "LEF lef/zd_tgmux4_1.lef"
    assert without_lef["cells"][0]["directions"] == "PININFO"

    # A copy under a name that no LEF and no Liberty of ours holds
    renamed = tmp_path / "zd_case_mux.cdl"
    renamed.write_text(schematic.read_text().replace("zd_tgmux4_1", "zd_case_mux"))
    _, copy = check(tmp_path, renamed, "zd_case_mux", "--engine", engine)
    assert judged(copy) == judged(with_lef)
    assert (copy["cells"][0]["directions"], copy["cells"][0]["three_state"]) == \
        ("PININFO", f"none ({OWN_LIBERTY} does not name the cell)")


@pytest.mark.parametrize("engine", ["enumeration", "z3"])
def test_clocked_inverter_is_judged_the_same_from_pininfo_and_from_a_lef(tmp_path, engine):
    netlist, lef, liberty = (CDL_CASES / f"zd_case_einv.{suffix}" for suffix in ("cdl", "lef", "lib"))
    runs = {"pininfo": [], "lef": ["--lef", lef], "pininfo, liberty": ["--liberty", liberty],
            "lef, liberty": ["--lef", lef, "--liberty", liberty]}
    answers = {}
    for name, arguments in runs.items():
        status, report = check(tmp_path, netlist, "zd_case_einv", "--engine", engine, *arguments)
        answers[name] = (status, judged(report))
    assert answers["pininfo"] == answers["lef"]
    assert answers["pininfo"][0] == 1
    assert answers["pininfo"][1][-1] == [("b.float", "Y", "A=0 EN=0")]
    assert answers["pininfo, liberty"] == answers["lef, liberty"]
    assert answers["pininfo, liberty"][0] == 0


def test_report_line_says_where_the_directions_came_from(tmp_path, capsys):
    netlist = CDL_CASES / "zd_case_einv.cdl"
    check(tmp_path, netlist, "zd_case_einv", "--lef", CDL_CASES / "zd_case_einv.lef",
          "--liberty", CDL_CASES / "zd_case_einv.lib")
    check(tmp_path, netlist, "zd_case_einv", "--no-liberty")
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("zd_case_einv:")]
    assert lines[0].endswith("directions from LEF tests/cases/cdl/zd_case_einv.lef, "
                             "three-state from Liberty tests/cases/cdl/zd_case_einv.lib)")
    assert lines[1].endswith("directions from PININFO, three-state none (no Liberty))")


def test_bidirectional_pins_are_supplies_by_name_and_else_inouts(tmp_path):
    cell = read_cell(CDL_CASES / "signal_holder.cdl", "zd_case_hold")
    found = pininfo_ports(cell.directions)
    assert (found.inputs, found.outputs, found.inouts, found.supplies) == ([], [], ["SH"], {"VPWR": "1", "VGND": "0"})
    status, report = check(tmp_path, CDL_CASES / "signal_holder.cdl", "zd_case_hold")
    assert (status, report["cells"][0]["free_variables"]) == (0, 1)


@pytest.mark.parametrize("name, message", [
    ("pininfo_unknown_pin.cdl", "line 3: *.PININFO names pin Z, which .SUBCKT ZD_CASE_EINV lacks"),
    ("pininfo_unknown_letter.cdl", "line 3: pin EN has unknown direction T"),
    ("pininfo_twice.cdl", "has two *.PININFO lines (lines 3, 4)"),
    ("pininfo_missing_pin.cdl", "gives no direction for pin EN"),
    ("pininfo_no_letter.cdl", "entry A is not PIN:DIRECTION"),
    ("pininfo_outside.cdl", "line 2: *.PININFO outside any .SUBCKT"),
    ("no_directions.cdl", "no pin directions: no LEF names it"),
])
def test_bad_pininfo_exits_2(tmp_path, capsys, name, message):
    status, report = check(tmp_path, CDL_CASES / name, "zd_case_einv")
    assert (status, report) == (2, None)
    assert message in capsys.readouterr().err


def test_no_lef_without_pininfo_exits_2(tmp_path, capsys):
    status, _ = check(tmp_path, NETLIST_CASES / "cells.cir", "zd_inv_2", "--no-lef")
    assert status == 2
    assert "LEF not read (--no-lef), its subcircuit has no *.PININFO line" in capsys.readouterr().err


def test_no_lef_and_lef_together_exit_2():
    with pytest.raises(SystemExit) as stop:
        main(["check", "--netlist", str(CDL_CASES / "zd_case_einv.cdl"), "--cell", "zd_case_einv",
              "--no-lef", "--lef", str(CDL_CASES / "zd_case_einv.lef")])
    assert stop.value.code == 2


def test_given_liberty_without_the_cell_exits_2(tmp_path, capsys):
    status, _ = check(tmp_path, CDL_CASES / "zd_case_einv.cdl", "zd_case_einv", "--liberty", OWN_LIBERTY)
    assert status == 2
    assert "has no cell zd_case_einv" in capsys.readouterr().err


# THE KIT'S SCHEMATIC NETLISTS

def outline(cell):
    """A kit cell's judgement without names that differ between schematic and layout."""
    return (cell["free_variables"], len(cell["cuts"]), cell["floating_stack_nets"], cell["undecided"],
            sorted((finding["rule"], finding["net"]) for finding in cell["findings"]))


@pytest.fixture(scope="module")
def extraction_outlines(kit_netlist, tmp_path_factory):
    status, report = run(tmp_path_factory.mktemp("extraction"), "library", "--netlist", kit_netlist)
    assert status in (0, 1)
    return {cell["cell"]: outline(cell) for cell in report["cells"]}


@pytest.mark.parametrize("schematic, arguments, directions", [
    ("cdl", [], KIT_LEF_SHOWN),
    ("cdl", ["--no-lef"], "PININFO"),
    ("xschem", [], KIT_LEF_SHOWN),
])
def test_kit_schematic_findings_equal_the_expected_list(tmp_path, extraction_outlines, schematic, arguments,
                                                        directions):
    status, report = run(tmp_path, "library", "--netlist", KIT_SCHEMATICS[schematic], *arguments)
    assert status in (0, 1)
    assert {cell["directions"] for cell in report["cells"]} == {directions}

    # The schematic names its devices otherwise than the extraction, so devices are not compared.
    produced = sorted((finding["rule"], cell["cell"], finding["net"])
                      for cell in report["cells"] for finding in cell["findings"])
    assert produced == sorted(row[:3] for row in read_expected())
    assert {cell["cell"]: outline(cell) for cell in report["cells"]} == extraction_outlines


def test_kit_xschem_netlist_without_lef_exits_2(tmp_path, capsys):
    status, _ = run(tmp_path, "library", "--netlist", KIT_SCHEMATICS["xschem"], "--no-lef")
    assert status == 2
    assert "has no *.PININFO line" in capsys.readouterr().err


# PINS THAT CONNECT NO DEVICE

def test_pin_listed_unconnected_may_keep_a_net_with_no_device(tmp_path):
    status, report = check(tmp_path, NETLIST_CASES / "pass_through.cir", "zd_case_pass_through",
                           "--settings", NETLIST_CASES / "pass_through.toml")
    assert (status, report["cells"][0]["free_variables"]) == (0, 1)


def test_pin_listed_unconnected_that_connects_a_device_exits_2(tmp_path, capsys):
    settings = tmp_path / "settings.toml"
    settings.write_text((NETLIST_CASES / "pass_through.toml").read_text().replace('["P"]', '["A"]'))
    status, _ = check(tmp_path, NETLIST_CASES / "pass_through.cir", "zd_case_pass_through", "--settings", settings)
    assert status == 2
    assert "pin A is listed as unconnected but connects a device" in capsys.readouterr().err


def test_column_from_signoff_extraction_is_clean(tmp_path):
    netlist = Path("build/extracted/zd_col16.spice")
    if not netlist.is_file():
        make("extract")
    make("build/lef/zd_col16.lef")
    status, report = check(tmp_path, netlist, "zd_col16", "--lef", "build/lef/zd_col16.lef", "--no-liberty")
    assert (status, report["cells"][0]["undecided"]) == (0, None)
