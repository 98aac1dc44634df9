import subprocess
import sys
from pathlib import Path

import pytest

from char import sides

REPO = Path(__file__).resolve().parents[1]
PS = 1e-12


def row(states, table_delay, table_slew):
    return sides.Row("typ_1p20V_25C", "S1", "X", "fall", 2.5074, 0.001,
                     [(label, delay * PS, slew * PS) for label, delay, slew in states],
                     table_delay * PS, table_slew * PS)


# TOLERANCE

@pytest.mark.parametrize("table, passed", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_five_percent_above_two_ps(table, passed):
    assert sides.within(table * PS, 100 * PS) is passed


@pytest.mark.parametrize("table, passed", [(21.9, True), (22.1, False), (18.1, True), (17.9, False)])
def test_two_ps_above_five_percent(table, passed):
    assert sides.within(table * PS, 20 * PS) is passed


# THE SLOWEST STATE

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_is_taken_in_either_order(order):
    states = [("S1 fall", 371.9, 17.2), ("S1 rise", 460.8, 30.0)][::order]
    checked = row(states, 460.0, 30.5)
    assert checked.slowest[0] == "S1 rise"
    assert checked.passed


@pytest.mark.parametrize("order", [1, -1])
def test_table_of_the_faster_state_misses_in_either_order(order):
    states = [("S1 fall", 371.9, 17.2), ("S1 rise", 460.8, 30.0)][::order]
    checked = row(states, 371.9, 17.2)
    assert not checked.passed
    assert checked.delay_error == pytest.approx(-88.9 * PS)


def test_slew_is_judged_on_the_slowest_state():
    checked = row([("S0 rise a", 672.6, 18.3), ("S0 rise b", 660.0, 30.1)], 672.2, 24.1)
    assert not checked.passed
    assert checked.slew_error == pytest.approx(5.8 * PS)


def test_report_names_a_miss():
    text = sides.report([row([("S1 rise", 460.8, 30.0)], 371.9, 21.0), row([("S1 rise", 460.8, 30.0)], 460.8, 30.0)])
    assert "MISS" in text and "1 of 2 rows" in text


# THE COMMAND ON BAD INPUT

def run_sides(*arguments, tmp_path):
    command = [sys.executable, "-m", "char.sides", *arguments, "--runs", str(tmp_path / "runs")]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def test_missing_liberty_fails(tmp_path):
    result = run_sides("--lib", str(tmp_path / "none"), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_liberty_fails(tmp_path):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        (tmp_path / f"zonedeck_{corner}.lib").write_text("library (zonedeck) { cell (zd_tgmux4_1) { area : ; }\n")
    result = run_sides("--lib", str(tmp_path), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_cell_without_selects_fails(tmp_path):
    result = run_sides("zd_inv_2", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "has no selects" in result.stderr

