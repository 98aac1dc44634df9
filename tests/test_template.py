import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from zonedeck.template import InputError, check_cell

REPO = Path(__file__).resolve().parents[1]
GENERATOR = "tests.cases.template_cases"

PAST = {
    "width_off_grid": "width_grid",
    "vss_rail_narrow": "rail_vss",
    "vdd_rail_narrow": "rail_vdd",
    "vss_rail_wide": "rail_vss",
    "pin_off_track": "pin_track",
    "pin_track_zero": "pin_track",
    "pin_track_n": "pin_track",
    "pin_narrow": "pin_width",
    "pin_short": "pin_room",
    "pin_unlabelled": "pin_label",
    "m2_near_vss": "m2_keepout",
    "m2_near_vdd": "m2_keepout",
    "nwell_edge": "nwell",
    "psd_edge": "psd",
    "ntap_twice": "ntap",
    "ntap_missing": "ntap",
    "ptap_twice": "ptap",
    "ptap_missing": "ptap",
    "ntap_narrow": "ntap",
    "ptap_narrow": "ptap",
    "height_over": "height",
    "boundary_split": "boundary",
}

AT_LIMIT = [
    "rails_exact",
    "m2_at_vss_keepout",
    "m2_at_vdd_keepout",
    "taps_exact",
    "pin_width_exact",
    "pin_room_exact",
    "pin_odd_width",
]


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template_cases")
    subprocess.run([sys.executable, "-m", GENERATOR, str(folder)], cwd=REPO, check=True)
    return folder


def deck(*arguments):
    command = [sys.executable, "-m", "zonedeck.template", *map(str, arguments)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def rules_of(path):
    layout = read(path)
    (cell,) = layout.top_cells()
    return [finding.rule for finding in check_cell(layout, cell)]


# CLEAN SLICE

def test_clean_has_no_finding(cases):
    assert rules_of(cases / "clean.gds") == []


def test_clean_exits_zero(cases):
    result = deck(cases / "clean.gds")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "clean: clean\n"


# JUST PAST A LIMIT

@pytest.mark.parametrize("case", PAST)
def test_past_limit_gives_one_finding(cases, case):
    assert rules_of(cases / f"{case}.gds") == [PAST[case]]


@pytest.mark.parametrize("case", PAST)
def test_past_limit_exits_one(cases, case):
    result = deck(cases / f"{case}.gds")
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"{case}: {PAST[case]}: ")
    assert lines[1:] == [f"{case}: 1 finding"]


def test_finding_location_in_um(cases):
    layout = read(cases / "pin_off_track.gds")
    (finding,) = check_cell(layout, layout.top_cells()[0])
    assert finding.location == pytest.approx((0.355, 1.2, 0.615, 2.6))


# AT A LIMIT

@pytest.mark.parametrize("case", AT_LIMIT)
def test_at_limit_passes(cases, case):
    assert rules_of(cases / f"{case}.gds") == []
    result = deck(cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == f"{case}: clean\n"


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("missing.gds", "no such file"),
    ("garbled.gds", "cannot be read as GDS"),
    ("truncated.gds", "cannot be read as GDS"),
    ("empty.gds", "cannot be read as GDS"),
])
def test_unreadable_file_exits_two(cases, name, message):
    result = deck(cases / name)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"zonedeck.template: {cases / name}: {message}")


def test_unknown_cell_exits_two(cases):
    result = deck(cases / "clean.gds", "--cell", "zd_nosuch")
    assert result.returncode == 2
    assert "no cell named zd_nosuch" in result.stderr


def test_cell_without_boundary_exits_two(cases):
    result = deck(cases / "no_boundary.gds")
    assert result.returncode == 2
    assert "cell no_boundary has no prBoundary (189/4)" in result.stderr

    layout = read(cases / "no_boundary.gds")
    with pytest.raises(InputError):
        check_cell(layout, layout.cell("no_boundary"))


# TWO CELLS IN ONE FILE

@pytest.mark.parametrize("name, order", [
    ("pair_clean_first.gds", ["zd_clean", "zd_fault"]),
    ("pair_fault_first.gds", ["zd_fault", "zd_clean"]),
])
def test_two_cells_reported_apart(cases, name, order):
    layout = read(cases / name)
    assert [cell.name for cell in layout.top_cells()] == order

    result = deck(cases / name)
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert "zd_clean: clean" in lines
    assert "zd_fault: 1 finding" in lines
    faults = [line for line in lines if line.startswith("zd_fault: rail_vss: ")]
    assert len(faults) == 1
    assert len(lines) == 3


def test_cell_option_limits_the_check(cases):
    result = deck(cases / "pair_fault_first.gds", "--cell", "zd_clean")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "zd_clean: clean\n"
