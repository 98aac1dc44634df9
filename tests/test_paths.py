import xml.etree.ElementTree as ElementTree

import pytest

from layout import build, paths
from tests.cases import slice_cases as cases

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


# KIT RUNNERS

@pytest.fixture(scope="module")
def inv_2(tmp_path_factory):
    return build.build("zd_inv_2", tmp_path_factory.mktemp("paths_slices"))


def categories(runs):
    (report,) = (runs / "zd_inv_2" / "drc").glob("*.lyrdb")
    items = ElementTree.parse(report).getroot().find("items")
    return [item.findtext("category").strip("'") for item in items.findall("item")]


@pytest.mark.kit
def test_drc_of_script_inv_2_is_clean(inv_2, tmp_path):
    count, _ = paths.count_drc("zd_inv_2", inv_2, runs=tmp_path)
    assert count == 0


@pytest.mark.kit
def test_drc_finds_one_planted_metal1_space(inv_2, tmp_path):
    planted = cases.metal1_spacing(inv_2, "zd_inv_2", tmp_path / "planted.gds")
    count, _ = paths.count_drc("zd_inv_2", planted, runs=tmp_path / "runs")
    assert count == 1
    assert categories(tmp_path / "runs") == ["M1.b"]


@pytest.mark.kit
def test_drc_of_garbled_gds_fails(inv_2, tmp_path):
    garbled = cases.truncated(inv_2, tmp_path / "garbled.gds")
    with pytest.raises(paths.CheckError, match="kit DRC failed"):
        paths.count_drc("zd_inv_2", garbled, runs=tmp_path / "runs")


@pytest.mark.kit
def test_lvs_of_script_inv_2_matches(inv_2, tmp_path):
    matched, counts, _ = paths.count_lvs("zd_inv_2", inv_2, runs=tmp_path)
    assert matched
    assert counts == {}


@pytest.mark.kit
def test_lvs_finds_a_moved_gate(inv_2, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "moved.spice", r"^(MN1 Y) A ", r"\1 G1 ")
    matched, counts, _ = paths.count_lvs("zd_inv_2", inv_2, runs=tmp_path / "runs",
                                         schematic=schematic)
    assert not matched
    assert counts["device"] >= 1
