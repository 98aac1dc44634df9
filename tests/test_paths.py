import json
import tomllib
from pathlib import Path

import pytest

from layout import paths

BAR = 2.40
STEP = 0.005


def outcome(width=BAR, drc_errors=0, lvs_matched=True, status="layout"):
    lclayout = {"status": status, "width_um": width, "reason": "no route"}
    return paths.Outcome("zd_inv_2", BAR, lclayout, drc_errors=drc_errors, lvs_matched=lvs_matched)


# PATH DECISION

def test_clean_at_the_bar_takes_lclayout():
    assert outcome().path == "lclayout"


def test_clean_under_the_bar_takes_lclayout():
    assert outcome(width=BAR - STEP).path == "lclayout"


def test_one_step_over_the_bar_takes_script():
    assert outcome(width=BAR + STEP).path == "script"


def test_one_drc_error_takes_script():
    assert outcome(drc_errors=1).path == "script"


def test_drc_not_counted_takes_script():
    assert outcome(drc_errors=None).path == "script"


def test_lvs_not_matched_takes_script():
    assert outcome(lvs_matched=False).path == "script"


def test_no_layout_takes_script():
    assert outcome(status="error").path == "script"


def test_lclayout_result_without_status_fails():
    garbled = paths.Outcome("zd_inv_2", BAR, {"width_um": BAR}, drc_errors=0, lvs_matched=True)
    with pytest.raises(KeyError):
        garbled.path


def test_lclayout_layout_without_width_fails():
    garbled = paths.Outcome("zd_inv_2", BAR, {"status": "layout"}, drc_errors=0, lvs_matched=True)
    with pytest.raises(KeyError):
        garbled.path


# WIDTH BARS

def test_width_bars_hand_calculation():
    bars = paths.width_bars(["zd_inv_2", "zd_nand4_1"])
    assert bars["zd_inv_2"] == pytest.approx(round(9.072 / 3.78, 2))  # 2.40
    assert bars["zd_nand4_1"] == pytest.approx(round(12.701 / 3.78, 2))  # 3.36
    assert bars == {"zd_inv_2": 2.4, "zd_nand4_1": 3.36}


def test_slice_without_area_bar_fails():
    with pytest.raises(paths.CheckError, match="has no area bar zd_missing_1.area_um2"):
        paths.width_bars(["zd_inv_2", "zd_missing_1"])


def test_garbled_limits_fail(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[goal]\nfigure = \"zd_inv_2.area_um2\"\n")
    monkeypatch.setattr(paths, "LIMITS", limits)
    with pytest.raises(paths.CheckError, match="cannot read"):
        paths.width_bars(["zd_inv_2"])


# SIGNOFF'S REPORT
# tests/cases/paths/report.json is written in the shape of signoff's report.json: zd_inv_2 clean, zd_nand4_1
# with two drc items of 2 and 3 markers and one lvs finding.

CASE = Path(__file__).parent / "cases" / "paths" / "report.json"
NAMES = ["zd_inv_2", "zd_nand4_1"]


def report():
    return json.loads(CASE.read_text())


def test_drc_markers_add_up_and_lvs_findings_are_kept():
    # 0 for the clean slice, 2 + 3 = 5 for the other
    assert paths.judged(report(), NAMES) == {"zd_inv_2": (0, True, ""),
                                             "zd_nand4_1": (5, False, "the ports Y and VDD are shorted")}


def test_lvs_finding_without_text_is_no_match():
    case = report()
    case["checks"]["lvs"]["items"][2]["text"] = ""
    assert paths.judged(case, NAMES)["zd_nand4_1"] == (5, False, "zd_nand4_1")


def test_one_drc_marker_takes_script():
    case = report()
    case["checks"]["drc"]["items"][1:] = [{"name": "zd_nand4_1/M1.b", "status": "fail", "text": "KLayout: 1 of 'M1.b'"}]
    case["checks"]["lvs"]["items"][2] = {"name": "zd_nand4_1", "status": "pass", "text": "match"}
    errors, matched, _ = paths.judged(case, NAMES)["zd_nand4_1"]
    assert (errors, matched) == (1, True)
    assert outcome(drc_errors=errors, lvs_matched=matched).path == "script"


def garbled(change):
    case = report()
    change(case)
    return case


@pytest.mark.parametrize("change, message", [
    (lambda case: case["checks"]["drc"]["items"][1].update(text="2 markers"), "unparsed drc item zd_nand4_1/M1.d"),
    (lambda case: case["checks"]["drc"]["items"][0].update(status="error"), "drc of zd_inv_2 is error"),
    (lambda case: case["checks"]["lvs"].update(status="error"), "lvs check is error"),
    (lambda case: case["checks"].pop("lvs"), "no lvs check"),
    (lambda case: case["checks"]["drc"].pop("seconds"), "no drc check"),
    (lambda case: case["checks"]["lvs"]["items"].pop(2), "no lvs item zd_nand4_1, only zd_nand4_1/port_order"),
    (lambda case: case["checks"]["drc"]["items"].pop(0), "no drc item for zd_inv_2"),
    (lambda case: case.update(name="zonedeck"), "not that of lclayout_paths"),
    (lambda case: case.pop("version"), "no version"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(paths.CheckError, match=message):
        paths.judged(garbled(change), NAMES)


def test_unreadable_report_fails(tmp_path):
    truncated = tmp_path / "report.json"
    truncated.write_text(CASE.read_text()[:200])
    with pytest.raises(paths.CheckError, match="cannot read"):
        paths.read_report(truncated)
    with pytest.raises(paths.CheckError, match="cannot read"):
        paths.read_report(tmp_path / "missing.json")


# SIGNOFF'S CONFIGURATION

def test_config_names_each_layout_with_its_schematic_port_order(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "CONFIG", tmp_path / "signoff.toml")
    paths.write_config(["zd_inv_2", "zd_aoi22_1"])
    config = tomllib.loads((tmp_path / "signoff.toml").read_text())
    assert config["name"] == paths.JUDGED
    assert config["include"] == "signoff/zonedeck.limits.toml"
    assert config["library"]["layout"] == "build/lclayout/{cell}/{cell}.gds"
    assert [(cell["name"], cell["ports"]) for cell in config["cell"]] == [
        ("zd_inv_2", "A Y VDD VSS"), ("zd_aoi22_1", "A1 A2 B1 B2 Y VDD VSS")]


def test_config_of_a_slice_without_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "CONFIG", tmp_path / "signoff.toml")
    with pytest.raises(paths.CheckError, match="zd_missing_1"):
        paths.write_config(["zd_missing_1"])
