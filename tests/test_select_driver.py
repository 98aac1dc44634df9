import math
import subprocess
import sys
from pathlib import Path

import pytest

from char import cells, function, liberty
from char import select_driver as driver
from char.spice import CharError

REPO = Path(__file__).resolve().parents[1]
EXTRACTED = REPO / "build" / "extracted"
MUX = function.parse("(!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)")
DATA = ["A0", "A1", "A2", "A3"]
SELECTS = ["S0", "S1"]

# A made-up inverter whose rise delay grows 2.0 ns/pF and fall delay 1.0 ns/pF at slew 0.1 ns
DRIVER_LIBERTY = """
library (cases) {
  cell (drv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.5"); index_2 ("0.001, 0.011"); values ("0.010, 0.030", "0.050, 0.070"); }
        cell_fall (t) { index_1 ("0.1, 0.5"); index_2 ("0.001, 0.011"); values ("0.008, 0.018", "0.040, 0.050"); }
      }
    }
  }
}
"""


def driver_cell(text=DRIVER_LIBERTY):
    return liberty.parse(text).cell("drv")


# SELECT STATES

@pytest.mark.parametrize("state, pin", [({"S0": 0, "S1": 0}, "A0"), ({"S0": 1, "S1": 0}, "A1"),
                                        ({"S0": 0, "S1": 1}, "A2"), ({"S0": 1, "S1": 1}, "A3")])
def test_selected_data_pin(state, pin):
    assert driver.selected(MUX, DATA, state) == pin


def test_state_that_passes_two_pins_fails():
    either = function.parse("A0|A1")
    with pytest.raises(CharError, match="passes 2 data pins"):
        driver.selected(either, ["A0", "A1"], {})


@pytest.mark.parametrize("select, old, new", [("S0", "A0", "A1"), ("S1", "A0", "A2")])
def test_trials_move_the_output_both_ways(select, old, new):
    rise, fall = driver.trials(MUX, DATA, SELECTS, select)
    assert (rise["old"], rise["new"]) == (old, new) == (fall["old"], fall["new"])
    assert rise["output_rise"] and not fall["output_rise"]
    assert (rise["levels"][old], rise["levels"][new]) == (0, 1)
    assert (fall["levels"][old], fall["levels"][new]) == (1, 0)
    for case in (rise, fall):
        assert all(case["levels"][pin] == 0 for pin in SELECTS)
        assert MUX.evaluate({**case["levels"], select: 1}) == case["output_rise"]
        assert MUX.evaluate({**case["levels"], select: 0}) != case["output_rise"]


# HAND ESTIMATE

def test_estimate_of_the_design_review_example():
    # 4 kohm and 8 fF: ln 2 x 32 ps
    assert driver.estimate(4e3, 8e-15) * 1e12 == pytest.approx(22.18, abs=0.01)


@pytest.mark.parametrize("resistance, capacitance", [(0, 8e-15), (4e3, 0), (-1, 8e-15)])
def test_estimate_refuses_a_value_that_is_not_positive(resistance, capacitance):
    with pytest.raises(CharError, match="positive"):
        driver.estimate(resistance, capacitance)


@pytest.mark.parametrize("edge, slope", [("rise", 2.0), ("fall", 1.0)])
def test_drive_resistance_takes_the_table_of_its_edge(edge, slope):
    # 2.0 ns/pF is 2 kohm of ln 2 R
    assert driver.drive_resistance(driver_cell(), edge) == pytest.approx(slope * 1e3 / math.log(2))


@pytest.mark.parametrize("order", [1, -1])
def test_drive_resistance_reads_the_fastest_slew_in_either_order(order):
    # The 0.5 ns row has a slope of 4 ns/pF; rows listed in either order give the 0.1 ns row's 2 ns/pF
    rows = ['"0.010, 0.030"', '"0.050, 0.090"'][::order]
    slews = '"0.1, 0.5"' if order == 1 else '"0.5, 0.1"'
    text = DRIVER_LIBERTY.replace('index_1 ("0.1, 0.5"); index_2 ("0.001, 0.011"); values ("0.010, 0.030", "0.050, 0.070")',
                                  f'index_1 ({slews}); index_2 ("0.001, 0.011"); values ({rows[0]}, {rows[1]})')
    assert driver.drive_resistance(driver_cell(text), "rise") == pytest.approx(2.0e3 / math.log(2))


def test_delay_that_falls_with_load_fails():
    text = DRIVER_LIBERTY.replace('"0.010, 0.030"', '"0.030, 0.010"')
    with pytest.raises(CharError, match="does not grow with load"):
        driver.drive_resistance(driver_cell(text), "rise")


def test_kit_inverter_resistance_is_kilohms():
    corner = cells.corners()[0]
    inverter = cells.kit_library(corner).cell("sg13g2_inv_1")
    # Step-input slopes of the kit's table at tt: about 4.1 and 3.4 kohm
    assert driver.drive_resistance(inverter, "rise") == pytest.approx(4.14e3, rel=0.02)
    assert driver.drive_resistance(inverter, "fall") == pytest.approx(3.37e3, rel=0.02)


# COMMAND

def run_bench(*arguments, tmp_path):
    command = [sys.executable, "-m", "char.select_driver", *arguments, "--runs", str(tmp_path / "runs")]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def test_slice_without_selects_fails(tmp_path):
    result = run_bench("zd_nand4_1", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "zd_nand4_1 has no selects" in result.stderr


def test_missing_driver_netlist_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "zd_tgmux4_1.spice").write_text((EXTRACTED / "zd_tgmux4_1.spice").read_text())
    result = run_bench("zd_tgmux4_1", "--netlists", str(netlists), tmp_path=tmp_path)
    assert result.returncode == 1
    assert "sg13g2_inv_1" in result.stderr


# BENCH AGAINST THE HAND ESTIMATE

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = cells.corners()[0]
    entry = {"selects": SELECTS, "data": DATA, "driver": "sg13g2_inv_1"}
    runs = tmp_path_factory.mktemp("select_driver")
    return driver.bench_slice("zd_tgmux4_1", entry, corner, EXTRACTED, runs, "ngspice")


def test_driver_adds_delay_on_every_select_arc(typical):
    assert sorted(typical["arcs"]) == ["S0-X-fall", "S0-X-rise", "S1-X-fall", "S1-X-rise"]
    for arc in typical["arcs"].values():
        assert arc["driven_ps"] > arc["ideal_ps"] > 0


def test_extra_delay_near_the_hand_estimate(typical):
    # ln 2 R_drive C_node against the bench, within a factor that a doubled R or C would break
    for name, arc in typical["arcs"].items():
        ratio = arc["extra_ps"] / arc["estimate_ps"]
        assert 0.6 < ratio < 1.6, f"{name}: bench {arc['extra_ps']:.1f} ps, estimate {arc['estimate_ps']:.1f} ps"
